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

The table lists the figures measured so far, all on the schematic. Worst-case figures come from
the clean-clone `.ci/run` of 2026-12-22 (`signoff run`, corners tt, ss_cold and ff_hot); the
loop figures come from `signoff sim ... loop_start --corner tt` of the same day.

| row | figure | corners | bench | status |
|---|---|---|---|---|
| loop_oscillates_typical | 9.992 MHz | tt | loop_start | met |
| startup_lock_cycles | 75.5 cycles | tt, no mismatch | loop_start | met at tt, fails at ss_cold |
| startup_amplitude | 0.588 Vpp | tt, no mismatch | loop_start | met at tt, fails at ss_cold |
| supply_current | 0.516 mA | tt, from the transient | loop_start | met |
| tia_transimpedance | 109.4 dBohm worst | all three | tia_ac | met |
| tia_tuning_range | 11.8 dB worst | all three | tia_ac | met |
| tia_input_noise | 0.183 pA/rtHz worst | all three | tia_noise | met |
| vref_phase_margin | 65.2 deg worst | all three | vref_loop | met |
| bias_startup_time | 0.39 us worst | all three, -40 and 85 C | bias_start | met |
| bias_startup_current | 7.44 uA worst | all three, -40 and 85 C | bias_start | met |
| detector window | 0.448 to 0.668 Vpp, ratio 1.347 worst | all three, 1.62 and 1.98 V, -40 and 85 C | det_trip | met |

Every row that is not met, and every part not yet built, is listed in `signoff/pending`.

## 2. Use

    make loop    # whole loop at tt
    make test    # unit tests, then signoff run signoff/antler.toml

The project needs the installed `signoff` command. Only a run whose last line is SIGNOFF PASS is
signed off.
