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

The table lists the figures measured so far. Each comes from the schematic.

| row | figure | corner | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 9.992 MHz | tt | loop_start | met |
| startup_lock_cycles | 75.5 cycles | tt, no mismatch | loop_start | met at tt |
| startup_amplitude | 0.588 Vpp | tt, no mismatch | loop_start | met at tt |
| supply_current | 0.516 mA | tt | loop_start, from the transient | met |
| tia_transimpedance | 111.0 dBohm | tt | tia_ac | met at tt |
| tia_tuning_range | 12.8 dB | tt | tia_ac | met at tt |
| tia_input_noise | 0.165 pA/rtHz | tt | tia_noise | met at tt |
| bias_startup_time | 0.03 to 0.39 us | tt, ss_cold, ff_hot at -40 and 85 C | bias_start | met |

The figures come from `signoff sim` runs of 2026-12-22 on the schematic.

Every row that is not met, and every part not yet built, is listed in `signoff/pending`.

## 2. Use

    make loop    # whole loop at tt
    make test    # unit tests, then signoff run signoff/antler.toml

The project needs the installed `signoff` command. Only a run whose last line is SIGNOFF PASS is
signed off.
