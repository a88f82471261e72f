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

The table lists the figures measured so far, all on the schematic, from the clean-clone `.ci/run`
(`signoff run signoff/antler.toml`) of 2026-12-22 over the corners tt, ss_cold and ff_hot, with four
fixed-seed mismatch samples where the row asks for them. A worst figure names the corner where it
falls.

| row | figure | where | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 9.984 MHz | tt | loop_start | met |
| loop_oscillates | 9.984 MHz at tt, 10.046 at ff_hot, no mismatch | no clock at ss_cold | loop_start | open |
| startup_lock_cycles | 75.5 cycles at tt, 91.5 at ff_hot, no mismatch; 75.5 to 91.5 in tt sample 4 and ff_hot samples 1 to 4 | tt samples 1 to 3 and every ss_cold run never lock | loop_start | open |
| startup_amplitude | 0.627 Vppd at tt, 0.633 at ff_hot, no mismatch; 0.605 in tt sample 4 | ff_hot samples 1 to 3 end at 0.77 to 0.78 Vppd | loop_start | open |
| supply_current | 0.519 mA, from the transient | tt, no mismatch | loop_start | met |
| tia_transimpedance | 109.4 dBOhm | ss_cold | tia_ac | met |
| tia_tuning_range | 11.8 dB | ss_cold | tia_ac | met |
| tia_input_noise | 0.183 pA/rtHz | ss_cold | tia_noise | met |
| tia_thd | -40.3 dBc at tt code 0, -23.0 at ss_cold code 15 | ss_cold | tia_thd | open |
| tia_phase_margin | 73.2 deg, worst of 16 codes | ss_cold | tia_loop | met |
| tia_cmfb_phase_margin | 58.9 deg at tt, 39.7 at ff_hot code 15 | ff_hot | tia_loop | open |
| vref_phase_margin | 65.2 deg | ff_hot | vref_loop | met |
| bias_startup_time | 0.39 us | ss_cold, -40 C | bias_start | met |
| bias_startup_current | 7.44 uA | ss_cold, -40 C | bias_start | met |
| tia_code_step_cm (project) | 16.7 mV at tt, 33.4 at ff_hot | ff_hot | tia_codestep | open |
| detector window (project) | 0.448 to 0.668 Vppd, ratio 1.347 | every corner, 1.62 and 1.98 V, -40 and 85 C | det_trip | met |
| noise_method_calibration (project) | within 0.0002% | every corner | tia_noise | met |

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
