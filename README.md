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

The table lists the figures of the clean-clone `.ci/run` of 2026-12-23 on commit fc5c59f
(`signoff run` on `signoff/tia.toml`, SIGNOFF PASS, and on `signoff/antler.toml`, SIGNOFF OPEN),
with the TIA core simulated from its extracted layout and every other block from its schematic,
over the corners tt, ss_cold and ff_hot, with four fixed-seed mismatch samples where the row asks
for them. A worst figure names the corner and sample where it falls.

| row | worst figure | where | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 10.018 MHz | tt | loop_start | met |
| loop_oscillates | 9.994 to 10.049 MHz | every corner, no mismatch | loop_start | met |
| startup_lock_cycles | 120.5 cycles (91.5 to 120.5 over fifteen runs) | tt sample 3 | loop_start | met |
| startup_amplitude | 0.519 to 0.655 Vppd | ff_hot sample 4 | loop_start | met |
| supply_current | 0.552 mA, from the transient | tt, no mismatch | loop_start | met |
| tia_transimpedance | 108.24 dBOhm, extracted | ss_cold | tia_ac | met |
| tia_tuning_range | 12.12 dB, extracted | ff_hot | tia_ac | met |
| tia_input_noise | 0.172 pA/rtHz, extracted | ff_hot | tia_noise | met |
| tia_thd | -48.6 dBc, extracted | ff_hot, code 0 | tia_thd | met |
| tia_phase_margin | 77.5 deg, worst of 16 codes, extracted | ss_cold | tia_loop | met |
| tia_cmfb_phase_margin | 56.3 deg, extracted | ff_hot | tia_loop | met |
| vref_phase_margin | 62.4 deg | ss_cold | vref_loop | met |
| bias_startup_time | 0.39 us | ss_cold, -40 C | bias_start | met |
| bias_startup_current | 7.44 uA | ss_cold, -40 C | bias_start | met |
| loop_gain_code0 (project) | 6.49 | ss_cold | loop_open | met |
| loop_phase_code0, loop_phase_code15 (project) | -10.3 and -6.8 deg | ss_cold | loop_open | met |
| tia_output_offset (project) | 7.3 mV | ss_cold sample 3 | loop_start | met |
| summing_node_level (project) | -0.9 to +0.2 mV | ff_hot sample 1 | loop_start | met |
| tia_servo_phase_margin (project) | 76.4 deg | tt | tia_loop | met |
| tia_code_step_cm (project) | 10.7 mV | ff_hot | tia_codestep | met |
| tia_code_step_max (project) | 1.78 dB, extracted | ss_cold | tia_ac | met |
| tia_code_monotonic (project) | 0.44 dB, extracted | ff_hot | tia_ac | met |
| tia_code_step_offset (project) | 201.5 mV against 10, extracted (133 to 202 over six runs) | ss_cold, positive peak | tia_stepoffset | open |
| startup_lock_cycles_rm100k (project) | 192.5 and 219.5 cycles at ss_cold and tt, no lock at ff_hot within 27 us (283.5 cycles over 34 us, `signoff sim`) | ff_hot | loop_start at Rm 100 kOhm | open |
| startup_amplitude_rm100k (project) | 0.582 to 0.631 Vppd | ss_cold | loop_start at Rm 100 kOhm | met |
| tia_output_offset_rm100k (project) | 14.4 to 48.5 mV against 10 (24.7 mV at ss_cold) | ff_hot | loop_start at Rm 100 kOhm | open |
| limiter_drive_swing (project) | 0.640 to 0.718 Vppd | ss_cold, ff_hot | limiter_drive | met |
| cosim_lock_code, cosim_lock_clock (project) | code 2, 97.53 clocks | every corner | cosim_check | met |
| model_agreement | 1.14 deg, model against the whole-chain deck | ss_cold | loop_model | met |
| lock_range (stretch) | 1, Rm 100 to 300 kOhm at Q 20 and Q 10,000 | every corner, model | loop_model | met |
| feedthrough_residual (stretch) | 38.51 dB | ss_cold, model | loop_model | met |
| calibrator_bench, calibrator_bench_checks | 0 failures in 24 cases, 437,080 comparisons | no corner | calibrator_sim | met |
| calibrator_reset | 0 unknown output bits over 210 checks | no corner | calibrator_reset | met |
| calibrator_routed, calibrator_setup_slack, calibrator_hold_slack | 0 violations, 77.5 ns and 0.160 ns | slow and fast with a 5% derate | calibrator_flow | met |
| detector window (project) | 0.453 to 0.648 Vppd, ratio 1.378 | every corner, 1.62 and 1.98 V, -40 and 85 C | det_trip | met |
| detector window, mismatch (project) | 0.459 to 0.650 Vppd, ratio 1.380 | tt, four samples | det_trip | met |
| detector_offset_rejection (project) | 0.35% | ss_cold, -40 C, 1.62 V | det_trip | met |
| noise_method_calibration (project) | within 0.0002% | every corner | tia_noise | met |

The rows at Rm 100 kOhm run without mismatch. The corner crossings and the 100-sample mismatch
runs are recorded in `doc/sweeps.rst`. In the 100-sample start-up at tt on the redrawn core every
sample locked, in 79.5 to 122.5 cycles, and five read 10.0 to 11.25 mV of output offset. That
sweep ran before the calibrator's revision and has not been run again. The
clean-clone run took 33.4 minutes on 8 cores (184 CPU minutes), while three more loop_start runs shared the machine for part of it, and loop_model took 2.3 to 2.7 CPU minutes a corner. One `loop_start` run with the
extracted TIA took 3.7 CPU minutes at Rm 300 kOhm (`signoff sim` at tt, one core, under
`/usr/bin/time`), and one at Rm 100 kOhm over 27 us took 5.6 to 6.8 CPU minutes over the three
corners.

Every row that is not met, and every part not yet built, is listed in `signoff/pending`. The
three open rows at the bottom of the table each have three recorded attempts in Design failures
(notes 64 to 69). At ff_hot and Rm 100 kOhm the calibrator needs at least twelve steps of one
code each, so that lock cannot come before cycle 266 with the specification's bank and sequence.

The TIA core is drawn by `layout/tia_core.tcl` from the kit's device generators and signed off on
its own in `signoff/tia.toml`, with zero DRC errors in KLayout and Magic and an LVS match against
`cells/tia_core.spice`. Each half's feedback bank is drawn apart from the device rows, one column of
units a bit above a cluster of its own eight switches, so no top plate runs beside an output or
another bit's plate. Its capacitance-only extraction replaces the schematic in
`signoff/antler.toml`. Idle units are parked on both plates, so in the extraction the code-0
parasitic feedback is only the direct coupling, 3.44 fF a half against the 8 fF the design allows.
The bank's drive lines (on, onb, ao, aob, ka and kab of each bit) couple alike into both summing
nodes to 0.08 fF; the reset lines do not, with 0.65 and 0.55 fF from rst and rstb into inp against
2.10 and 2.74 fF into inn (2.31 and 1.48 fF in the earlier drawing), and they switch only once, at
power-up (Design failures, notes 63 and 74).

## 2. Use

    make layout  # TIA core GDS into build/layout
    make loop    # whole loop at tt
    make test    # unit tests, then signoff run on signoff/tia.toml and signoff/antler.toml
    make plots   # datasheet plots into doc/, from runs under build/plots

`make plots` also needs matplotlib, which CI does not install. The datasheet is `doc/datasheet.rst`. The calibrator's test cases in `tests/cases/` are written by
`python3 model/calibrator_cases.py tests/cases`.

The project needs the installed `signoff` command, and Magic and netgen for the layout. Only a run whose last line is SIGNOFF PASS is
signed off.
