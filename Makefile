# katsar build and runs

SIGNOFF  ?= signoff
CONFIG   := signoff/katsar.toml
CORNER   ?= tt
IVERILOG ?= iverilog -g2012

RTL := $(wildcard rtl/*.sv)
BENCHES := cal dc power comp trim offset dac bootstrap gate logic

.PHONY: all setup rtl benches main test signoff pending clean $(BENCHES)

all: setup rtl benches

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
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
