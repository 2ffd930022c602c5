# katsar build and runs

SIGNOFF ?= signoff
CONFIG  := signoff/katsar.toml
IVERILOG ?= iverilog -g2012

RTL := $(wildcard rtl/*.sv)

.PHONY: all rtl benches main test signoff pending clean

all: rtl benches

# controller for d_cosim
rtl: build/rtl/katsar_cosim.vvp

build/rtl/katsar_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s katsar_cosim -o $@ $(RTL)

# controller with each bench loop, one Icarus simulation a deck
benches: build/bench/cal_cosim.vvp build/bench/dc_cosim.vvp

build/bench/%_cosim.vvp: benches/%_cosim.sv benches/%_loop.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_cosim -o $@ $^

clean:
	rm -rf build
