# ----------------------------------------------------------------------------
# Makefile    Build and check antler-sustain
# ----------------------------------------------------------------------------

COSIM := build/cosim/calibrator_cosim.vvp

.PHONY: all loop test crossings mismatch clean

all: $(COSIM)

$(COSIM): benches/models/calibrator_cosim.sv logic/calibrator.sv
	mkdir -p build/cosim
	iverilog -g2012 -s calibrator_cosim -o $@ $^

# Whole loop at the typical corner
loop: $(COSIM)
	signoff sim signoff/antler.toml loop_start --corner tt --samples 0

# Corner crossings, each block's shortest bench and the whole loop (outside CI)
CROSSINGS       := ss_cold_high_vdd ff_hot_low_vdd ff_rc_high ss_rc_low
CROSSING_BENCHES := bias_start tia_ac tia_loop vref_loop loop_open det_trip loop_start

crossings: $(COSIM)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1; \
	  done; \
	done

# 100-sample mismatch of the detector and the whole loop at tt (outside CI)
mismatch: $(COSIM)
	mkdir -p build/mismatch
	signoff sim signoff/antler.toml det_trip --corner tt --samples 100 \
	  --out build/mismatch/det_trip > build/mismatch/det_trip.txt 2>&1
	signoff sim signoff/antler.toml loop_start --corner tt --samples 100 \
	  --out build/mismatch/loop_start > build/mismatch/loop_start.txt 2>&1

# Unit tests, then the whole sign-off run
test: $(COSIM)
	python3 -m pytest -q tests
	signoff run signoff/antler.toml

clean:
	rm -rf build
