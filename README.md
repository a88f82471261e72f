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
| loop_oscillates_typical | 9.98 MHz | tt | loop_start (run of 2026-12-22) | oscillates, lock not reached |
| startup_amplitude | 0.633 Vpp | tt | loop_start (run of 2026-12-22) | not locked |
| supply_current | 0.52 mA | tt | loop_start (run of 2026-12-22) | measured from the transient |
| bias_startup_time | 0.03 to 0.39 us | all, -40 and 85 C | bias_start | met |

Every row that is not met, and every part not yet built, is listed in `signoff/pending`.

## 2. Use

    make loop    # whole loop at tt
    make test    # unit tests, then signoff run signoff/antler.toml

The project needs the installed `signoff` command. Only a run whose last line is SIGNOFF PASS is
signed off.
