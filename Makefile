# ----------------------------------------------------------------------------
# Makefile    Build and check antler-sustain
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk

COSIM  := build/cosim/calibrator_cosim.vvp
LAYOUT := build/layout/tia_core.gds
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout loop test crossings mismatch clean plots

all: $(COSIM) $(LAYOUT)

layout: $(LAYOUT)

$(COSIM): benches/models/calibrator_cosim.sv logic/calibrator.sv
	mkdir -p build/cosim
	iverilog -g2012 -s calibrator_cosim -o $@ $^

# Magic exits 0 even when the script stops on an error, so the log's closing
# line is checked.
$(LAYOUT): layout/tia_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/tia_core.log 2>&1
	grep -q '^tia_core: ' build/layout/tia_core.log || { tail -20 build/layout/tia_core.log; exit 1; }
	test -f $@

# Whole loop at the typical corner
loop: $(COSIM) $(LAYOUT)
	signoff sim signoff/antler.toml loop_start --corner tt --samples 0

# Corner crossings, each block's shortest bench and the whole loop (outside CI).
# loop_start runs twice at each crossing, at Rm 300 kOhm over 18 us and, for
# the rm100k rows, at Rm 100 kOhm over 27 us, two ngspice side by side.
CROSSINGS       := ss_cold_high_vdd ff_hot_low_vdd ff_rc_high ss_rc_low
CROSSING_BENCHES := bias_start tia_ac tia_loop vref_loop loop_open det_trip loop_start

crossings: $(COSIM) $(LAYOUT)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1; \
	  done; \
	done

# 100-sample mismatch of the detector and the whole loop at tt (outside CI)
mismatch: $(COSIM) $(LAYOUT)
	mkdir -p build/mismatch
	signoff sim signoff/antler.toml det_trip --corner tt --samples 100 \
	  --out build/mismatch/det_trip > build/mismatch/det_trip.txt 2>&1
	signoff sim signoff/antler.toml loop_start --corner tt --samples 100 \
	  --out build/mismatch/loop_start > build/mismatch/loop_start.txt 2>&1

# Datasheet plots into doc/, from runs under build/plots (outside CI)
plots: $(COSIM) $(LAYOUT)
	python3 doc/plots.py

# Unit tests, then both sign-off runs
test: $(COSIM) $(LAYOUT)
	python3 -m pytest -q tests
	signoff run signoff/tia.toml
	signoff run signoff/antler.toml

clean:
	rm -rf build
