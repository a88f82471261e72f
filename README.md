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

The table lists the figures of the clean-clone `.ci/run` of 2026-12-24 on commit 2f25fe9
(`signoff run` on `signoff/tia.toml`, SIGNOFF PASS, and on `signoff/antler.toml`, SIGNOFF OPEN),
with the TIA core simulated from its extracted layout and every other block from its schematic,
over the corners tt, ss_cold and ff_hot, with four fixed-seed mismatch samples where the row asks
for them. A worst figure names the corner and sample where it falls.

| row | worst figure | where | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 10.01 MHz | tt | loop_start | met |
| loop_oscillates | 9.986 to 10.04 MHz | every corner, no mismatch | loop_start | met |
| startup_lock_cycles | 123.5 cycles (92.5 to 123.5 over fifteen runs) | ff_hot sample 2 | loop_start | met |
| startup_amplitude | 0.501 to 0.597 Vppd | tt | loop_start | met |
| supply_current | 0.552 mA, from the transient | tt, no mismatch | loop_start | met |
| tia_transimpedance | 108.62 dBOhm, extracted | ss_cold | tia_ac | met |
| tia_tuning_range | 12.74 dB, extracted | ff_hot | tia_ac | met |
| tia_input_noise | 0.182 pA/rtHz, extracted | ff_hot | tia_noise | met |
| tia_thd | -48.3 dBc, extracted | ss_cold and ff_hot | tia_thd | met |
| tia_phase_margin | 74.0 deg, worst of 16 codes, extracted | ss_cold | tia_loop | met |
| tia_cmfb_phase_margin | 60.6 deg, extracted | ff_hot | tia_loop | met |
| vref_phase_margin | 62.4 deg | ss_cold | vref_loop | met |
| bias_startup_time | 0.39 us | ss_cold, -40 C | bias_start | met |
| bias_startup_current | 7.44 uA | ss_cold, -40 C | bias_start | met |
| loop_gain_code0 (project) | 6.78 | ss_cold | loop_open | met |
| loop_phase_code0, loop_phase_code15 (project) | -11.8 and -6.3 deg | ss_cold | loop_open | met |
| tia_output_offset (project) | 11.19 mV against 10 (10.03 to 11.19 for sample 1, 0.89 to 3.40 for the others) | ss_cold sample 1 | loop_start | open |
| summing_node_level (project) | -0.2 to +1.8 mV | ss_cold | loop_start | met |
| tia_servo_phase_margin (project) | 74.7 deg | tt | tia_loop | met |
| tia_code_step_cm (project) | 10.9 mV | ff_hot | tia_codestep | met |
| tia_code_step_max (project) | 1.94 dB, extracted | tt | tia_ac | met |
| tia_code_monotonic (project) | 0.45 dB, extracted | ff_hot | tia_ac | met |
| tia_code_step_offset (project) | 13.74 mV against 10, extracted (3.83 to 13.74 over six runs; 142 to 202 on the earlier bank) | ff_hot, negative peak | tia_stepoffset | open |
| startup_lock_cycles_rm100k (project) | 192.5 and 235.5 cycles at ss_cold and tt, no lock at ff_hot within 27 us (283.5 cycles over 34 us on the earlier bank, `signoff sim`) | ff_hot | loop_start at Rm 100 kOhm | open |
| startup_amplitude_rm100k (project) | 0.580 to 0.633 Vppd | ss_cold | loop_start at Rm 100 kOhm | met |
| tia_output_offset_rm100k (project) | 0.81 to 1.36 mV | tt | loop_start at Rm 100 kOhm | met |
| limiter_drive_swing (project) | 0.640 to 0.718 Vppd | ss_cold, ff_hot | limiter_drive | met |
| cosim_lock_code, cosim_lock_clock (project) | code 2, 97.53 clocks | every corner | cosim_check | met |
| model_agreement | 1.15 deg, model against the chain opened at the drive | ss_cold | loop_model | met |
| lock_range (stretch) | 1, Rm 100 to 300 kOhm at Q 20 and Q 10,000 | every corner, model | loop_model | met |
| feedthrough_residual (stretch) | 38.51 dB | ss_cold, model | loop_model | met |
| calibrator_bench, calibrator_bench_checks | 0 failures in 24 cases, 437,080 comparisons | no corner | calibrator_sim | met |
| calibrator_reset | 0 unknown output bits over 210 checks | no corner | calibrator_reset | met |
| calibrator_routed, calibrator_setup_slack, calibrator_hold_slack | 0 violations, 77.5 ns and 0.160 ns | slow and fast with a 5% derate | calibrator_flow | met |
| detector window (project) | 0.453 to 0.648 Vppd, ratio 1.378 | every corner, 1.62 and 1.98 V, -40 and 85 C | det_trip | met |
| detector window, mismatch (project) | 0.459 to 0.650 Vppd, ratio 1.380 | tt, four samples | det_trip | met |
| detector_offset_rejection (project) | 0.35% | ss_cold | det_trip | met |
| noise_method_calibration (project) | within 0.0002% | every corner | tia_noise | met |

The rows at Rm 100 kOhm run without mismatch. The corner crossings and the 100-sample mismatch runs
are recorded in `doc/sweeps.rst`. In the 100-sample start-up at tt on the bank of 2026-12-23 every
sample locked, in 79.5 to 122.5 cycles, and five read 10.0 to 11.25 mV of output offset. That sweep
ran before the calibrator's revision and before the bank was switched on both plates, and has not
been run again. The clean-clone run on 2f25fe9 took 37.2 minutes on 8 cores (223 CPU minutes of
user time), with nothing else running, against 28.9 minutes on the earlier bank; the difference was
not broken down by bench. The clean-clone run on a26310d, which changed documents alone and gave
a datasheet table identical to 2f25fe9's, took 54.9 minutes (315 CPU minutes of user time), also
with nothing else running on the machine. The cause of the slower run was not looked into. Both runs are over the 30-minute
aim. loop_model took 2.85 CPU minutes at tt (`signoff sim`, one core, under `/usr/bin/time`).

Every row that is not met, and every part not yet built, is listed in `signoff/pending`. The bank is
now switched on both plates, with an ordered switch-out, so a code step no longer takes a unit's
share of the swing off the summing node (Design failures, notes 74 to 76): tia_code_step_offset fell
from 142 to 202 mV to 3.97 to 13.74 mV, and tia_output_offset_rm100k from up to 48.5 mV to 1.36 mV,
which meets it. tia_code_step_offset stays open at ss_cold and ff_hot after four recorded attempts,
since each top plate still leaves with the summing node's own swing. At ff_hot and Rm 100 kOhm the
calibrator needs at least twelve steps of one code each, so that lock cannot come before cycle 266
with the specification's bank and sequence. tia_output_offset is open for mismatch sample 1 alone,
which reads 10.0 to 11.2 mV at every corner after the bank's new drive devices changed the
fixed-seed draws (note 77).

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
