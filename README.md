# antler-sustain

antler-sustain is the sustaining amplifier of a 10 MHz MEMS-referenced clock in SKY130. A fully
differential capacitive-feedback TIA with a 4-bit feedback bank reads the resonator, a two-stage
limiter with an RC phase network drives it in antiphase, a window detector and a SystemVerilog
calibrator set the gain code at start-up, and a slicer clocks four flip-flops. A beta-multiplier
bias feeds every block.

    resonator -> tia -> limiter -> slicer -> clk (4 x dfxtp_1)
         ^                 |
         +---- drvp/drvn --+      tia -> peakdet -> 2 comparators -> calibrator -> code

## 1. Results

The table lists the figures of the clean-clone `.ci/run` of 2026-12-23 (`signoff run` on
`signoff/tia.toml`, SIGNOFF PASS, and on `signoff/antler.toml`, SIGNOFF OPEN), with the TIA core
simulated from its extracted layout and every other block from its schematic, over the corners tt, ss_cold and ff_hot, with four fixed-seed mismatch samples where the
row asks for them. A worst figure names the corner and sample where it falls.

| row | worst figure | where | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 10.016 MHz | tt | loop_start | met |
| loop_oscillates | 9.996 to 10.048 MHz | every corner, no mismatch | loop_start | met |
| startup_lock_cycles | 75.5 cycles in all five tt runs; ss_cold nominal, ss_cold samples 3 and 4 and ff_hot sample 3 never lock | ss_cold | loop_start | open |
| startup_amplitude | 0.385 Vppd, every other run 0.40 to 0.60 | ss_cold sample 1 | loop_start | open |
| supply_current | 0.517 mA, from the transient | tt, no mismatch | loop_start | met |
| tia_transimpedance | 107.54 dBOhm, extracted | ss_cold | tia_ac | met |
| tia_tuning_range | 11.85 dB, extracted | ff_hot | tia_ac | met |
| tia_input_noise | 0.175 pA/rtHz, extracted | ff_hot | tia_noise | met |
| tia_thd | -48.3 dBc, extracted | ff_hot, code 0 | tia_thd | met |
| tia_phase_margin | 78.4 deg, worst of 16 codes, extracted | ss_cold | tia_loop | met |
| tia_cmfb_phase_margin | 60.0 deg, extracted | ff_hot | tia_loop | met |
| vref_phase_margin | 65.2 deg | ff_hot | vref_loop | met |
| bias_startup_time | 0.39 us | ss_cold, -40 C | bias_start | met |
| bias_startup_current | 7.44 uA | ss_cold, -40 C | bias_start | met |
| loop_gain_code0 (project) | 5.24 | ss_cold | loop_open | met |
| loop_phase_code0, loop_phase_code15 (project) | -8.9 and -5.0 deg | ss_cold | loop_open | met |
| tia_output_offset (project) | 47.6 mV, 5 of 12 runs over 10 mV; 3.3 to 7.5 mV in the five tt runs | ff_hot sample 2 | loop_start | open |
| summing_node_level (project) | -56.8 mV, 1 of 12 runs outside; -23 to +7 mV at tt and ss_cold | ff_hot sample 4 | loop_start | open |
| tia_servo_phase_margin (project) | 89.9 deg | ss_cold | tia_loop | met |
| tia_code_step_cm (project) | 18.7 mV | ff_hot | tia_codestep | met |
| detector window (project) | 0.448 to 0.668 Vppd, ratio 1.347 | every corner, 1.62 and 1.98 V, -40 and 85 C | det_trip | met |
| noise_method_calibration (project) | within 0.0002% | every corner | tia_noise | met |

The corner crossings are recorded in `doc/sweeps.rst`. The clean-clone run took 18.8 minutes on
8 cores (110 CPU minutes), and one `loop_start` run with the extracted TIA takes 6.9 CPU minutes.

Every row that is not met, and every part not yet built, is listed in `signoff/pending`.

The TIA core is drawn by `layout/tia_core.tcl` from the kit's device generators and signed off on
its own in `signoff/tia.toml`, with zero DRC errors in KLayout and Magic and an LVS match against
`cells/tia_core.spice`. Its capacitance-only extraction replaces the schematic in
`signoff/antler.toml`. The table compares the extracted core with its schematic at tt, from
`signoff sim signoff/antler.toml BENCH --corner tt --samples 0` with and without `--schematic`,
run on 2026-12-23. The schematic no longer carries estimated wire loads, so its column has none.

| figure | schematic | extracted | bench |
|---|---|---|---|
| zt_code0_dbohm | 111.15 | 108.79 | tia_ac |
| tuning_db | 13.01 | 12.13 | tia_ac |
| pm_min_deg | 85.7 | 82.1 | tia_loop |
| cmfb_pm_min_deg | 72.2 | 64.7 | tia_loop |
| servo_pm_min_deg | 89.2 | 91.2 | tia_loop |
| gain_10mhz_code0 | 7.50 | 4.90 | tia_loop |

In `signoff/tia.toml` the extracted transimpedance at code 0 reads 108.79 dBOhm at tt, 107.54 at
ss_cold and 109.86 at ff_hot against the specification's 106.

## 2. Use

    make layout  # TIA core GDS into build/layout
    make loop    # whole loop at tt
    make test    # unit tests, then signoff run on signoff/tia.toml and signoff/antler.toml

The project needs the installed `signoff` command, and Magic and netgen for the layout. Only a run whose last line is SIGNOFF PASS is
signed off.
