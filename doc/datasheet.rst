antler-sustain datasheet
========================

1. Description
--------------

antler-sustain is the sustaining amplifier of a 10 MHz MEMS-referenced clock in SKY130, for 1.62 to
1.98 V and -40 to 85 C. The resonator's two halves are read by a fully differential
capacitive-feedback TIA and driven in antiphase by a two-stage limiter, so the resonator's
feedthrough cancels to the halves' matching. The TIA's feedback is a fixed 40 fF plus a binary bank
of 10, 20, 40 and 80 fF a half, set by a 4-bit code, with code 0 giving the most gain. The limiter
fixes the drive swing and an RC network between its stages turns the loop phase to zero at
resonance, so the TIA amplitude is the drive times Zf over Rm and follows the code. A full-wave peak
detector and two comparators report whether that amplitude lies below, inside or above a window of
0.46 to 0.635 Vpp differential, and a start-up calibrator in SystemVerilog steps the code once after
power-up and locks. A slicer turns the limiter output into the CMOS clock at four flip-flop clock
pins. A beta-multiplier reference biases every block.

::

    resonator -> tia -> limiter -> slicer -> clk (4 x sky130_fd_sc_hd__dfxtp_1)
         ^                 |
         +---- drvp/drvn --+      tia -> peakdet -> 2 comparators -> calibrator -> code

2. Pins
-------

The analog macro (`cells/antler_sustain.spice`) has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - pin
     - direction
     - function
   * - snsp, snsn
     - in
     - resonator sense ports, the TIA's summing nodes
   * - drvp, drvn
     - out
     - resonator drive, antiphase, about 0.7 Vpp differential
   * - code0 to code3
     - in
     - TIA gain code from the calibrator, CMOS levels
   * - below, above
     - out
     - window comparator flags, CMOS levels
   * - clk
     - out
     - 10 MHz CMOS clock, sized for four dfxtp_1 clock pins and 10 fF of wire
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The calibrator (`logic/calibrator.sv`) is synthesised with the SoC's logic and has these ports.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - port
     - direction
     - function
   * - clk
     - in
     - 10 MHz clock from the SoC, asynchronous to the oscillator
   * - rst_n
     - in
     - active-low reset, released at the end of the supply ramp
   * - below, above
     - in
     - detector flags, synchronised inside by two flip-flops each
   * - settle[3:0]
     - in
     - check interval select (section 5), static
   * - code[3:0]
     - out
     - TIA gain code, 0 after reset
   * - locked
     - out
     - asserted after two in-window checks in a row, held until reset
   * - fail
     - out
     - asserted on a failed calibration (section 5), held until reset

3. Operating conditions
-----------------------

The figures of section 4 hold over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - range
     - corners simulated
   * - supply
     - 1.62 to 1.98 V
     - 1.62 V (ss_cold), 1.8 V (tt), 1.98 V (ff_hot)
   * - temperature
     - -40 to 85 C
     - -40 C (ss_cold), 27 C (tt), 85 C (ff_hot)
   * - resonator motional resistance
     - 100 to 300 kOhm
     - 300 kOhm, and 100 kOhm for the project's own rows
   * - resonator quality factor
     - 20 to 10,000
     - 20 on transistors, up to 10,000 in the calibrator's testbench
   * - feedthrough per half
     - 30 fF, halves matched to 2%
     -
   * - calibrator clock
     - 10 MHz
     -

4. Electrical characteristics
-----------------------------

The table gives each row's worst figure at each corner. Where a row is bounded on both sides, the
range over its runs is given. Rows with mismatch take four fixed-seed samples. The TIA core is
simulated from its capacitance-only extraction, and the other blocks from their schematics.

.. include:: datasheet_figures.rst

The logic and flow rows have no corner and are listed under tt. model_agreement compares the
model's loop phase at 10 MHz, at codes 0 and 15, with the loop_model bench's run of the whole
chain opened at the drive (section 8), not with the closed loop.

Three rows are not met and are listed as such in the sign-off (extracted TIA, clean-clone CI on
commit 2f25fe9, 2026-12-24). A code step at the peak of the swing leaves up to 13.7 mV of output
offset 16 clocks later at ff_hot and 13.5 mV at ss_cold (4.0 mV at tt; tia_code_step_offset, against
10 mV): each bank unit is switched on both plates and leaves the summing node only after the TIA has
settled, but it still takes the summing node's own swing at that instant, and the bench's steps, all
at one phase, add up. At Rm 100 kOhm the loop does not lock at ff_hot within the 27 us run (283.5
cycles over 34 us on the earlier bank, against 250), since the calibrator moves the code by one a
check and ff_hot needs at least twelve steps there; the output offset after lock at Rm 100 kOhm is
0.8 to 1.4 mV. At Rm 300 kOhm one of the four fixed-seed mismatch samples reads 10.0 to 11.2 mV of
output offset after lock at every corner (tia_output_offset, against 10 mV), the tail that the
100-sample start-up also showed.

5. Calibration
--------------

After reset the code is 0 and the calibrator idles 32 clocks while the bias and detector settle. It
arms when below reads low on two consecutive clocks, then waits one interval and checks at the end
of every interval. A check above the window raises the code by one, one below lowers it, and the
second in-window check in a row asserts locked. Above counts if it was set on any clock of the
interval's second half, and below only if it was set on every one of them, so a comparator that
chatters near a threshold is judged alike at every check. Fail is asserted above the window at code
15, below it at code 0, with both flags at once, on a check that reverses the previous step, or when
the calibrator has not armed 65,536 clocks after reset. Code, locked and fail then hold until reset.

The interval follows the settle input, as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - settle
     - interval (clocks)
     - use
   * - 0
     - 16
     - default, Q 20 and below (verified at Q 20 on transistors)
   * - n (1 to 9)
     - 16 x 2^n
     - Q above 20. A resonator settles in about 5 Q / pi clocks, so choose the first interval
       above that
   * - 10 to 15
     - 16,384
     - Q 10,000 (locks at code 2 on the settled amplitude in calibrator_sim)

With settle 0 and Q 10,000 the calibrator locks at code 0 while the envelope is still rising
through the window (0.464 Vppd at the check), and code 0 later settles at 0.80 Vppd. A resonator of
high Q therefore needs its settle set by the SoC.

6. Start-up
-----------

From a 1 us supply ramp at Rm 300 kOhm and Q 20 the loop oscillates and locks in 92.5 to 123.5
cycles over the three corners and four mismatch samples each (clean-clone CI on commit 2f25fe9,
extracted TIA), at 0.501 to 0.597 Vppd, against 150
cycles and 0.4 to 0.7 Vppd. Over 100 mismatch samples at tt every sample locked, in 79.5 to 122.5
cycles, with the calibrator as it was before its flag rules and settle input were added (Sweeps
outside CI, section 2). That sweep has not been run on the revised calibrator. The figure below shows the TIA output and the code at tt.

.. image:: startup.png

The transimpedance falls by 0.45 to 1.94 dB a code at every corner, as the following figure shows.

.. image:: transimpedance.png

7. Layout
---------

The TIA core (folded cascode, CMFB, feedback bank with its switches, pseudo-resistors and servo) is
drawn by `layout/tia_core.tcl` from the kit's device generators, 198.6 by 676.4 um. It is DRC clean
in KLayout and Magic and matches its schematic in netgen. Each half's feedback bank is drawn apart
from the device rows, one column of units a bit above a cluster of its own eight switches, and the
halves' feedback blocks are mirror images line for line. The reset lines rst and rstb, which switch
once at power-up, couple 1.45 and 2.19 fF more into inn than into inp. Idle units have both plates parked on the output common
mode, so the code-0 parasitic feedback is the direct coupling alone, 3.44 fF a half in the
extraction of `signoff run signoff/tia.toml` (clean-clone CI on commit 2f25fe9, 2026-12-24). The
other blocks are not drawn.

.. image:: tia_layout.png

8. Phase noise and Allan deviation
----------------------------------

The model (`model/`, run by the loop_model bench) estimates the phase noise in Leeson's form from
the TIA's .noise at 10 MHz and the motional resistors' thermal noise, with the loaded Q of the
resonator behind the limiter's output impedance. The estimate leaves out the limiter, the
detector, the bias and any upconverted flicker noise, and the Allan deviation counts the white
frequency noise alone, so both are lower bounds. The table gives the estimate at Rm 300 kOhm from
the loop_model runs of the clean-clone CI on commit 2f25fe9 (2026-12-24) at each corner (model, fed
by the extracted TIA).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - estimate
     - tt
     - ss_cold
     - ff_hot
   * - L(1 kHz), Q 20 (dBc/Hz)
     - -81.1
     - -81.5
     - -81.0
   * - L(1 kHz), Q 10,000 (dBc/Hz)
     - -128.4
     - -128.7
     - -128.3
   * - Allan deviation at 1 s, Q 20
     - 8.8e-9
     - 8.5e-9
     - 8.9e-9
   * - Allan deviation at 1 s, Q 10,000
     - 1.8e-11
     - 1.7e-11
     - 1.8e-11

.. image:: phase_noise.png

The model also gives the frequency pulling of the loop phase at the settled amplitude, +482,
-1895 and +3594 ppm at Q 20 and +0.96, -3.79 and +7.19 ppm at Q 10,000 (tt, ss_cold, ff_hot). Its
loop phase is that of the chain opened at the drive, which counts the limiter's output divider
twice. That phase lags the closed loop's, so these figures give the pull too low. At Q 20 the
closed loop itself runs at 10.01, 9.986 and 10.04 MHz (loop_start without mismatch, clean-clone
CI on commit 2f25fe9, extracted TIA).

9. Plots
--------

The PNGs of this datasheet are drawn by `doc/plots.py`, which runs the benches it names with
`signoff sim` at the corners in each plot's title (tt, Rm 300 kOhm for the start-up) and keeps only
the images.
