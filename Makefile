# ----------------------------------------------------------------------------
# Makefile    Build and check antler-sustain
# ----------------------------------------------------------------------------

COSIM := build/cosim/calibrator_cosim.vvp

.PHONY: all loop test clean

all: $(COSIM)

$(COSIM): benches/models/calibrator_cosim.sv logic/calibrator.sv
	mkdir -p build/cosim
	iverilog -g2012 -s calibrator_cosim -o $@ $^

# Whole loop at the typical corner
loop: $(COSIM)
	signoff sim signoff/antler.toml loop_start --corner tt --samples 0

# Unit tests, then the whole sign-off run
test: $(COSIM)
	python3 -m pytest -q tests
	signoff run signoff/antler.toml

clean:
	rm -rf build
