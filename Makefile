# katsar build and runs

SIGNOFF  ?= signoff
CONFIG   := signoff/katsar.toml
CORNER   ?= tt
IVERILOG ?= iverilog -g2012
PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

RTL := $(wildcard rtl/*.sv)
BENCHES := cal dc power comp trim offset agree model dac bootstrap gate sampling logic flow

.PHONY: all setup rtl benches layout layout-png main test signoff pending crossed linearity clean $(BENCHES)

all: setup rtl benches layout

# tools: installs what Debian gives, checks the rest
setup:
	@tools/setup

# controller for d_cosim
rtl: build/rtl/katsar_cosim.vvp

build/rtl/katsar_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s katsar_cosim -o $@ $(RTL)

# controller with each bench loop, one Icarus simulation a deck
benches: build/bench/cal_cosim.vvp build/bench/dc_cosim.vvp build/bench/offset_cosim.vvp

build/bench/%_cosim.vvp: benches/%_cosim.sv benches/%_loop.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_cosim -o $@ $^

# comparator core in Magic; the script writes the GDS only when Magic's own DRC is clean
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null
	@test -s $@

# picture of the core for the documents
layout-png: build/layout/comparator.gds
	$(KLAYOUT) -zz -r tools/layout_png.py

# main job: calibration and eight conversions of the whole converter at typical
main: all
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

# project tests
test: all
	tclsh tests/run_tests.tcl

# one bench at one corner, e.g. make trim CORNER=ss_1v08_0c
$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# whole sign-off, as CI runs it
signoff: all
	$(SIGNOFF) run signoff/comparator.toml
	$(SIGNOFF) run $(CONFIG)

# crossed corners, outside CI: each block's shortest bench
crossed: all
	tclsh tools/crossed.tcl

# DNL and INL of a long model record, outside CI: the model bench at one corner, then 2^17 conversions
linearity: all
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/linearity/bench
	tclsh model/linearity.tcl build/linearity/bench/spec/model/$(CORNER)/model_params.txt build/linearity/$(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
