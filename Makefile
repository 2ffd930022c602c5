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

# bench-side loops for d_cosim
benches: build/bench/cal_loop.vvp build/bench/dc_loop.vvp

build/bench/%.vvp: benches/%.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $<

clean:
	rm -rf build
