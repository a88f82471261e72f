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
simulated from its extracted layout and every other block from its schematic, over the corners
tt, ss_cold and ff_hot, with four fixed-seed mismatch samples where the row asks for them. A worst
figure names the corner and sample where it falls.

| row | worst figure | where | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 10.018 MHz | tt | loop_start | met |
| loop_oscillates | 9.996 to 10.050 MHz | every corner, no mismatch | loop_start | met |
| startup_lock_cycles | 110.5 cycles (79.5 to 110.5 over fifteen runs) | ss_cold sample 4 | loop_start | met |
| startup_amplitude | 0.498 to 0.636 Vppd | ss_cold sample 1, tt sample 4 | loop_start | met |
| supply_current | 0.552 mA, from the transient | tt, no mismatch | loop_start | met |
| tia_transimpedance | 107.73 dBOhm, extracted | ss_cold | tia_ac | met |
| tia_tuning_range | 11.95 dB, extracted | ff_hot | tia_ac | met |
| tia_input_noise | 0.172 pA/rtHz, extracted | ff_hot | tia_noise | met |
| tia_thd | -48.9 dBc, extracted | ff_hot, code 0 | tia_thd | met |
| tia_phase_margin | 77.0 deg, worst of 16 codes, extracted | ss_cold | tia_loop | met |
| tia_cmfb_phase_margin | 56.8 deg, extracted | ff_hot | tia_loop | met |
| vref_phase_margin | 62.4 deg | ss_cold | vref_loop | met |
| bias_startup_time | 0.39 us | ss_cold, -40 C | bias_start | met |
| bias_startup_current | 7.44 uA | ss_cold, -40 C | bias_start | met |
| loop_gain_code0 (project) | 6.21 | ss_cold | loop_open | met |
| loop_phase_code0, loop_phase_code15 (project) | -9.0 and -5.8 deg | ss_cold | loop_open | met |
| tia_output_offset (project) | 4.0 mV | tt sample 3 | loop_start | met |
| summing_node_level (project) | -1.6 to +1.1 mV | ff_hot sample 1 | loop_start | met |
| tia_servo_phase_margin (project) | 76.7 deg | tt | tia_loop | met |
| tia_code_step_cm (project) | 11.6 mV | ff_hot | tia_codestep | met |
| tia_code_step_max (project) | 3.04 dB against 2, extracted (schematic 1.84) | ff_hot | tia_ac | open |
| tia_code_monotonic (project) | -0.20 dB against 0.1, extracted (schematic 0.46) | ff_hot | tia_ac | open |
| detector window (project) | 0.453 to 0.648 Vppd, ratio 1.378 | every corner, 1.62 and 1.98 V, -40 and 85 C | det_trip | met |
| detector window, mismatch (project) | 0.459 to 0.650 Vppd, ratio 1.380 | tt, four samples | det_trip | met |
| detector_offset_rejection (project) | 0.35% | ss_cold, -40 C, 1.62 V | det_trip | met |
| noise_method_calibration (project) | within 0.0002% | every corner | tia_noise | met |

The corner crossings and the 100-sample mismatch runs are recorded in `doc/sweeps.rst`. The
clean-clone run took 13.6 minutes on 8 cores (101 CPU minutes). One `loop_start` run with the
extracted TIA took 4.3 CPU minutes (`signoff sim` at tt, one core, under `/usr/bin/time`, on an
otherwise idle machine).

Every row that is not met, and every part not yet built, is listed in `signoff/pending`.

The TIA core is drawn by `layout/tia_core.tcl` from the kit's device generators and signed off on
its own in `signoff/tia.toml`, with zero DRC errors in KLayout and Magic and an LVS match against
`cells/tia_core.spice`. Its capacitance-only extraction replaces the schematic in
`signoff/antler.toml`. The table compares the extracted core with its schematic at tt, from
`signoff sim signoff/antler.toml BENCH --corner tt --samples 0` with and without `--schematic`,
run on 2026-12-23.

| figure | schematic | extracted | bench |
|---|---|---|---|
| zt_code0_dbohm | 111.25 | 109.00 | tia_ac |
| tuning_db | 13.09 | 12.23 | tia_ac |
| pm_min_deg | 83.1 | 80.4 | tia_loop |
| cmfb_pm_min_deg | 48.8 | 62.5 | tia_loop |
| servo_pm_min_deg | 73.0 | 76.7 | tia_loop |
| gain_10mhz_code0 | 9.51 | 5.63 | tia_loop |

The extracted core carries 10.7 fF of parasitic feedback a half at code 0, against the 8 fF the
design allows, and its code steps are uneven (Design failures, note 62).

## 2. Use

    make layout  # TIA core GDS into build/layout
    make loop    # whole loop at tt
    make test    # unit tests, then signoff run on signoff/tia.toml and signoff/antler.toml

The project needs the installed `signoff` command, and Magic and netgen for the layout. Only a run whose last line is SIGNOFF PASS is
signed off.
