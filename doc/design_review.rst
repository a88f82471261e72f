.. ----------------------------------------------------------------------------
.. design_review.rst    Findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

Design review
=============

1. Scope
--------

The plan of antler-sustain was reviewed four times by readers who had no part in it. The first
round worked cases through the plan by hand, the second read the first whole-loop simulation at
every corner, and the third recomputed the revised plan's budgets from the kit's mismatch
coefficients. The fourth ran the loop with the drawn and extracted TIA core on a clean clone,
read the extraction for the couplings of the bank's plates and drive lines, and ran the loop at
the low end of the motional-resistance range. Each finding below is a failing case that was shown, not suspected. The plan carries
every fix. The last column says what covers the finding in this tree today; a finding whose cover
is not built yet is open and stands in ``signoff/pending``. Figures in the covers come from
the clean-clone CI of 2026-12-23, with the TIA core simulated from its extracted layout, unless
another run is named; the covers of R24 to R26 also quote the clean-clone CI of 2026-12-24 on
the two-plate bank.

2. First round, by calculation
------------------------------

The first round found the following faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - At ss_cold the code-0 amplitude was about 0.36 Vppd, under the lower trip, so the loop
       would never arm. At ff_hot about 1.1 Vppd needed four code steps and lock at 158 cycles.
       The drive swing was PTAT and the RC loss and Cf moved with the corners.
     - RC network between the limiter's stages, so the output stage limits after it. Output tail
       idrv = Vref / R with R matched to the load. Typical code-0 amplitude 0.65 Vppd.
     - ``limiter_drive`` row ``limiter_drive_swing`` at every corner (R28); ``loop_start`` at
       every corner with four mismatch samples, lock at 79.5 to 110.5 cycles and 0.498 to
       0.636 Vppd
   * - R2
     - serious
     - An off bank plate parked at vss and switched onto the 1.0 V summing node pulled the input
       common mode down 60 to 175 mV a step, and the pseudo-resistor needs over 15 us to restore
       it. Buffer skew on a 7 to 8 step adds glitch codes.
     - Off plates return to the common-mode reference. Break-before-make switches. All four bits
       change on one clock edge.
     - ``tia_codestep`` (summing-node common mode at most 20 mV a step, up and down; 8.3 to
       11.6 mV over the corners on the extracted core);
       ``loop_start``. Idle units now have both plates parked on the output common mode
       (section 6).
   * - R3
     - serious
     - The full-wave peak detector reads low by a PTAT deficit (about 50 mV at 27 C), so a
       temperature-stable threshold trips at amplitudes that move -7.5% to +6% over temperature
       and leave the 0.4 to 0.7 Vppd window.
     - Thresholds from the PNP reference less a PTAT part sized to the deficit. Follower,
       replica and comparator devices sized from the kit's mismatch. Their gate load counted in
       the TIA's.
     - ``det_trip`` at -40 and 85 C and 1.62 and 1.98 V (window inside 0.4 to 0.7 Vppd, ratio at
       least 1.3); ``startup_amplitude``
   * - R4
     - serious
     - The noise bench counted the motional resistors' own noise (0.235 pA/rtHz a half at
       300 kOhm), and the differential current was not defined, so the verdict rested on a
       factor of 2.
     - i_d = i_p - i_n, so v_d / i_d is the transimpedance of each half. Motional resistors
       noiseless in the bench. TIA budget 0.15 pA/rtHz.
     - ``tia_noise`` with its calibration case (a known resistor reads sqrt(4kT/R) within 2%)
   * - R5
     - serious
     - The model took the RC network from nominal values while its lag moves +5 and -7 degrees
       with the poly and MIM corners, so the agreement row fails on that term alone.
     - The model's limiter and RC figures come from a run at the same corner loaded by the
       resonator. The transistor side comes from its own open-loop run of the whole chain.
     - ``loop_model`` at every corner (model_agreement): 0.99 to 1.14 degrees
   * - R6
     - serious
     - At Q = 10,000 the envelope needs about 11,000 clocks to reach the lower trip, but a
       1,024-clock timeout flagged fail first and froze code 0.
     - Start-up timeout of 65,536 clocks. The model reports time to threshold against Q.
     - ``logic/calibrator.sv`` has the 65,536-clock timeout. ``calibrator_sim`` case at Q =
       10,000 (settle 11) arms and locks at code 2, and below stuck high fails at clock 65,536
   * - R7
     - serious
     - A reset while the loop oscillates leaves below low, so an edge-armed calibrator never
       checks. A glitch on below while the bias settles arms the checks early.
     - Idle 32 clocks after reset. Synchronisers reset to below = 1. Arm on the level (below
       low on two clocks). Fail judged only at checks and by the timeout.
     - ``loop_start`` at every corner, and the ``calibrator_sim`` cases of a below glitch
       during the idle and of a reset while oscillating, both of which lock
   * - R8
     - minor
     - The two comparators shared one 10 uA bias output and split it about 53/47.
     - Seven bias outputs, one for each comparator.
     - ``cells/bias.spice`` and ``cells/antler_sustain.spice`` (seven outputs, one a
       comparator); ``det_trip`` biases each comparator from its own output
   * - R9
     - minor
     - With 14 fF of feedback parasitic the code-0 transimpedance at cap high was 108.0 dBOhm
       and the tuning range at cap low 11.2 dB, short of the plan though inside the rows.
     - Parasitic feedback capacitance at code 0 at most 8 fF. Margins stated at the cap corners.
     - ``tia_ac`` at ss_cold and ff_hot
   * - R10
     - minor
     - The RC network moves +5/-7 degrees, the limiter +-3.5 and the TIA +-2, so a +-10 degree
       loop-phase budget cannot hold. The pull stays within 0.52% at Q = 20.
     - Loop-phase budget of +-12 degrees.
     - ``loop_start`` clock_mhz at every corner, 9.996 to 10.050 MHz

Two points were checked and found sound: the loop phase closes at zero with each TIA half
inverting from its input to its same-named output, and the lock count n0 + 16 (k + 2) is right.

3. Second round, on the first simulated loop
--------------------------------------------

The second round ran the first whole loop at every corner and with mismatch. Its findings are
measured. Sections 6 and 7 say how the repairs were built and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R11
     - serious
     - At ss_cold the TIA's common mode oscillates at 2.39 MHz through the parked bank plates
       on the common-mode reference, and the DC-coupled limiter's stage-1 tail sits at 88 mV,
       so the chain's loop gain is 0.15 and nothing grows.
     - Reference impedance at most a tenth of the parked plates' from 1 to 20 MHz. CMFB sense
       linear over the swing. Limiter AC-coupled with its own input common mode.
     - ``tia_loop`` CMFB margin at every code and corner (56.8 degrees worst); ``loop_open``
       loop gain at code 0 at least 4 at every corner (6.21 worst); ``loop_start`` at ss_cold
       locks in all five runs
   * - R12
     - serious
     - At ff_hot the TIA output's DC differential offset grows from +25 to +114 mV after the
       first code step, and the limiter latches at 11 us. The summing nodes sit 0.3 V above the
       output common mode.
     - AC coupling into the limiter. The cause of the summing-node level removed. Offset at
       most 10 mV and summing nodes within 50 mV of the output common mode.
     - ``loop_start`` rows ``tia_output_offset`` (4.0 mV worst) and ``summing_node_level``
       (-1.6 to +1.1 mV) at every corner and sample
   * - R13
     - serious
     - At tt with mismatch the loop oscillates at 0.60 Vppd but the calibrator never arms,
       because threshold current returns through rep and moves it 20 mV (0.12 Vppd of window).
     - Replica and peak followers at equal current. No net current into rep. Larger detector
       gain.
     - ``det_trip`` mismatch rows (0.459 to 0.650 Vppd, ratio 1.380 or more); ``loop_start``
       samples lock at every corner; 100-sample run in ``doc/sweeps.rst``
   * - R14
     - serious
     - At Q = 10,000 the checks 16 and 32 clocks after arming read a still-rising amplitude in
       the window and lock at code 0, which settles at 0.80 Vppd.
     - A settle input that doubles the check interval up to 16,384 clocks. The model judges
       lock on the settled amplitude.
     - ``calibrator_sim`` at Q = 10,000 locks at code 2 with settle 11, and the same case with
       settle 0 is kept to show the lock at code 0 at 0.464 Vppd. ``lock_range`` (model, lock
       judged on the settled amplitude) reads 1 at every corner
   * - R15
     - serious
     - A comparator chattering near a threshold is missed or seen at every check by the phase
       of one clock.
     - Each flag judged over the second half of its interval.
     - ``calibrator_sim`` cases with above and below toggling every clock and every 8 clocks,
       in both phases against the checks
   * - R16
     - minor
     - The TIA's nfet cascodes differed between halves (w = 10 against w = 4).
     - Both halves alike, device for device.
     - ``cells/tia_core.spice`` (both cascodes w = 10); the drawn TIA's LVS
   * - R17
     - minor
     - A results table called start-up met at tt while three of four mismatch samples never
       locked.
     - Each figure names its corner, its sample set and the run that made it.
     - ``README.md`` results table

4. Third round, on the revised plan
-----------------------------------

The third round recomputed the revised plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R18
     - serious
     - The detector's 3-sigma offset (5.4 mV) at 0.17 mV per mVpp is 6.9% of the lower trip,
       and the window ratio falls to 1.23.
     - Comparator pair and mirror of at least 400 um2. Detector gain near the full-wave limit.
       Each trip within +-5% in quadrature.
     - ``det_trip`` mismatch rows; ``make mismatch`` (``doc/sweeps.rst``)
   * - R19
     - serious
     - The pseudo-resistors carry the output swing and their mismatch rectifies it, giving 12 to
       30 mV of differential offset sigma.
     - Pseudo-resistors' far ends on a slow DC servo. Amplitude read so that an offset cancels.
     - ``loop_start`` offset row (4.0 mV worst); ``det_trip`` with a 30 mV offset (0.35% worst
       move)
   * - R20
     - serious
     - The detector droops 6.8 mV between peaks, so at ss_cold the first check can see below
       at code 0, and the effective window is narrower than a code step.
     - Above counts on any clock of the half-interval, below only on every clock. A reversing
       step flags fail.
     - ``calibrator_sim`` cases: a chattering below at code 0 locks, and a sequence
       straddling the window fails at its second check
   * - R21
     - minor
     - Both outputs' parked plates load the reference with 363 fF at cap high, so a 3 pF bypass
       is only eight times it.
     - At least 3.7 pF, or a buffer.
     - The idle units no longer hang on the reference (section 6), which keeps a 2 pF bypass;
       ``tia_loop`` CMFB margin
   * - R22
     - minor
     - The bank switch is make-before-break on a falling bit.
     - Break-before-make on both edges.
     - ``cells/tia_core.spice`` (each switch closes only while the bit and its delayed copy
       agree); ``tia_codestep`` steps down as well as up
   * - R23
     - minor
     - A pseudo-resistor of 100 MOhm moves 160 fF by 4 mV/us at most, so the summing-node level
       after power-up comes from charge sharing during the ramp.
     - The circuit sets the summing-node level before the calibrator arms.
     - A power-on reset ties each summing node and servo node to its output until 0.8 to 2.3 us
       after the bias starts; ``loop_start`` row ``summing_node_level``, -1.6 to +1.1 mV over
       every corner and sample

5. Fourth round, on the drawn core
----------------------------------

The fourth round found the following faults, each measured on the extraction or in a run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R24
     - serious
     - On the extracted core at tt the transimpedance falls 2.92 dB from code 0 to 1, rises
       0.09 dB from code 11 to 12 and falls only 0.06 dB from 13 to 14. Each plate carries
       4.8 to 10.8 fF to its output and 5.6 to 10.1 fF to the next bit's plate, so a plate
       switched in adds its own wiring to the feedback and bit 0 weighs about two units. Where
       a step exceeds the window's ratio the code hunts, and 14 of 94 samples of the 100-sample
       start-up never locked.
     - Each bit's units in one group beside its own switches, with plate nets a few um long,
       bounded by vss and kept clear of output, summing-node and other plate tracks. The
       feedback block is placed explicitly, not through the row channels. Common centroid
       across the bank is dropped, because units drawn alike hold each bit within about 10%
       of its weight.
     - ``tia_ac`` rows ``tia_code_step_max`` and ``tia_code_monotonic`` at every corner on the
       extracted core, with every step printed, and the 100-sample start-up (``make
       mismatch``). Met on the redrawn core: steps of 0.44 to 1.78 dB, falling at every code at
       every corner, and all 100 samples locked in 79.5 to 122.5 cycles (Sweeps outside CI,
       section 2). The code-0 parasitic feedback was 6.6 fF a half. On the two-plate bank of
       section 6 the steps are 0.45 to 1.94 dB, falling at every code, and the code-0 parasitic
       feedback is the 3.44 fF of direct coupling (clean-clone CI on commit 2f25fe9); the
       100-sample start-up has not been run on it
   * - R25
     - serious
     - The extracted drive lines of bit 0 couple 1.82 fF (on0) and 2.98 fF (onb0) into inp but
       0.57 and 0.47 fF into inn, and bit 3 is alike. Each bit edge puts about 2.3 fC of
       differential charge on Cf, 38 mV at the output. At Rm 100 kOhm the output offset read
       -113 mV after the step from code 0 to 1 and -225 mV after 1 to 2, and still +54 to
       +75 mV at lock. ``tia_codestep`` applied no signal and read only the common mode, and
       the offset row is read long after the last step.
     - The halves are mirror images, every code, reset and drive line included. Drive lines
       cross the summing nodes at right angles or under a vss shield. Each bit edge puts under
       0.3 fC of differential charge on the feedback.
     - ``tia_codestep`` with a 0.6 Vppd signal and each bit edge up and down at the swing's
       peak, differential offset 16 clocks later at most 10 mV at every corner (project row
       ``tia_code_step_offset``, bench ``tia_stepoffset``). On the redrawn bank of 2026-12-23
       the row read 142 to 202 mV, because a unit switched out at the peak took its share of
       the swing off the summing node; three attempts did not meet it (Design failures, notes 64
       and 66 to 68). The bank is now switched on both plates with an ordered switch-out
       (section 6), and the row reads 3.97 mV at tt, 13.49 at ss_cold and 13.74 at ff_hot
       (clean-clone CI on commit 2f25fe9). Open: each top plate still leaves with the summing
       node's own swing, and the bench's steps, all at one phase, add it up (notes 74 to 76).
       The bank's drive lines couple alike into both summing nodes to 0.08 fF
   * - R26
     - serious
     - No run covered the low end of the motional-resistance range. At Rm 100 kOhm and tt the
       TIA clips at 1.45 to 1.6 Vppd at code 0, the calibrator steps every 16 clocks up to
       code 7, and the loop locks at 187.5 cycles, after the 18 us bench has ended. At ss_cold
       it locks at code 5 at 159.5 cycles.
     - ``loop_start`` takes the motional resistance and the run's length as parameters, with
       rows at Rm 100 kOhm.
     - ``loop_start`` rows at Rm 100 kOhm at every corner, lock inside the window within 250
       cycles and output offset at most 10 mV after lock (project rows). The offset after lock
       is met on the two-plate bank, 0.81 to 1.36 mV (clean-clone CI on commit 2f25fe9), against
       14.4 to 48.5 mV before. Open: tt locks at 235.5 and ss_cold at 192.5 cycles, and ff_hot
       does not lock within 27 us (283.5 cycles over 34 us on the earlier bank), which one code
       a check cannot bring under 266 with the specification's bank. Three attempts are
       recorded for the lock row (Design failures, notes 65 and 69)
   * - R27
     - minor
     - At tt the loop settles at code 0 at 0.637 Vppd against an upper trip of 0.636 to
       0.644 Vppd, so whether a check sees above is decided by the phase of the one clock on
       which the calibrator samples it.
     - The calibrator's flag rules of R15 and R20. With every step under 2 dB either outcome
       locks inside the window.
     - ``calibrator_sim`` chatter cases. ``loop_start`` at every corner and sample locks at
       0.498 to 0.636 Vppd
   * - R28
     - minor
     - ``limiter_drive`` ran under no row, so R1's cover gave no figure. ``loop_open``'s source
       resistors (l = 10.4) no longer matched the limiter's stage-2 loads (l = 14) that they
       stand for.
     - A row on the drive swing at every corner. The source drawn at the size of the loads.
     - ``limiter_drive`` row ``limiter_drive_swing``, 0.54 to 0.74 Vppd, read 0.640 at ss_cold,
       0.679 at tt and 0.718 at ff_hot (``signoff sim``, schematic, no mismatch, 2026-12-23).
       ``loop_open``'s source takes the loads' length from one parameter of the limiter's
       netlist, and its code-0 loop gain at tt reads 6.81 against 6.90 with l = 10.4
       (``signoff sim``, extracted core, no mismatch, 2026-12-23)
   * - R29
     - minor
     - The model and the chain opened at the drive count the limiter's output divider twice,
       so their phase lags the closed loop's and the model's pulling reads low.
     - Stated beside loop_start's frequencies.
     - Datasheet, sections 4 and 8

The drive row's limits follow from the amplitude plan. Code 0 at Rm 300 kOhm must reach the
0.46 Vppd lower trip with the lowest code-0 transimpedance (108.24 dBOhm at ss_cold, 258 kOhm),
so the drive must be at least 0.54 Vppd. Code 15 at Rm 100 kOhm must stay under the 0.635 Vppd
upper trip with the highest code-15 transimpedance (98.66 dBOhm at ff_hot, 86 kOhm), so the drive
must be at most 0.74 Vppd. Both transimpedances come from ``tia_ac`` on the redrawn extracted
core (``signoff sim``, no mismatch, 2026-12-23).

6. Departures from the plan
---------------------------

The repairs were built with four departures from the plan.

* Each bank unit is switched on both plates instead of hanging from its output, and an idle
  unit has both plates parked on the output common-mode sense node (cms) instead of one plate on
  the common-mode reference. A unit parked on a fixed level holds the output's instantaneous
  swing and brings it into the summing node when it is switched in, and a unit that hangs from
  its output takes its share of the swing (up to Cu/(Cf - Cu) of the peak) off the summing node
  when it is switched out. Three delay stages per bit order the plates: a unit going in joins
  the summing node uncharged before its bottom plate meets the output, within 11 to 14 ns of
  the edge, and a unit going out moves its bottom plate to cms and takes its top plate off only
  32 to 76 ns after the edge, once the TIA has settled the kicks of every plate that moved, so
  the top plate takes only the summing node's own swing (Design failures, notes 74 to 76). The
  idle plates no longer add to the feedback at code 0. An earlier form of this departure shorted
  each idle unit to its own output, which fixed the switch-in but not the switch-out.
* The CMFB senses the output common mode through equal resistors bridged by capacitors, and
  trims 30 uA of each folding source while a cascoded diode sets the other 70 uA. The CMFB
  diodes are cascoded alike. The sense carries no differential swing, so it cannot rectify it.
* A power-on reset, timed by a small current into 0.5 pF, ties the summing nodes and the servo
  nodes to their outputs, shorts the outputs together and holds the pseudo-resistor gate bias
  low until 0.8 to 2.3 us after the bias starts.
* The pseudo-resistors are 25.8 MOhm at tt, 76.6 at ss_cold and 24.4 at ff_hot (schematic
  operating point) against the plan's 100 MOhm or more. Their pole with Cf sits near 140 kHz at
  tt rather than under 40 kHz. It adds under 1 degree at 10 MHz, and tia_noise reads 0.172
  pA/rtHz at worst, against the plan's TIA budget of 0.15 and the specification's 0.25.

A review pass that had no part in the circuit work read the first three departures and the
fourth's netlist against the specification and the plan on 2026-12-23, by hand and with short
single-thread schematic decks of its own. It found no failing row of the specification, and the
failing cases against the plan's budgets or this document's own text listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - case
     - finding
     - state
   * - parasitic feedback
     - With the idle plates on the outputs every fF between a plate and its summing node is
       feedback at code 0. The drawn core carried 11.0 fF a half against 8 fF, so the
       code-0 transimpedance at cap high falls about 1.1 dB, under the plan's 108 dBOhm.
     - open, ``tia_feedback_parasitic`` (section 7)
   * - falling edge
     - The text said only the plate parasitic carries the swing. A unit switched out takes
       its share of the swing, 46 mV differential at ff_hot on a 1 to 2 step.
     - text corrected; offset cleared by the faster pseudo-resistors (Design failures, note
       58)
   * - CMFB trim at ss_cold
     - The uncascoded CMFB diodes gave 2.1:1 for 3:1, and 4 of 24 ss mismatch seeds put
       the CMFB out of range.
     - fixed (note 59)
   * - output short in reset
     - 84 kOhm at ss_cold, so the loop reached 0.41 Vppd before release.
     - fixed (note 60)
   * - release timing
     - The servo nodes lag the outputs, so the summing nodes left the reset 86 mV low at
       ff_hot. On supply ramps of 20 and 100 us the reset releases at 1.44 and 1.25 V, before
       the supply is up, and the summing nodes end the ramp 57 and 71 mV low.
     - servo nodes tied to the outputs in reset (note 61); the slow ramps are open
       (section 7)
   * - pseudo-resistance
     - 24 to 77 MOhm breaks the plan's 100 MOhm rule and was not listed as a departure.
     - listed above

7. Open findings
----------------

The following cases remain open.

* Parasitic feedback of the drawn core. The extraction carries 10.7 fF a half at code 0 against
  the 8 fF budget of R9 (Design failures, notes 41 to 45). The rows it protects are met, with
  107.73 dBOhm at ss_cold against 106. It stands in ``signoff/pending``.
* Code steps of the drawn bank. Each plate carries wiring coupling to its output and to the next
  bit's plate, which joins the feedback when the plate is switched in. The extracted transimpedance
  falls 2.9 dB from code 0 to 1 and rises on two steps, against 1.8 dB and a fall at every step on
  the schematic. A step larger than the window's ratio makes the calibrator hunt, which was seen
  at one crossing and in the first runs of the 100-sample loop_start (Design failures, note 62).
  The rows ``tia_code_step_max`` and ``tia_code_monotonic`` stand in ``signoff/pending``.
* Slow supply ramps. The reset is timed from the bias start, so on ramps much slower than 1 us it
  releases before the supply is up, and the summing nodes then follow the output level through
  the pseudo-resistors (a few us) rather than from the reset. No row of the specification is
  judged on a slow ramp, and a release held by the SoC's own reset would need a new port.
* Output common mode. After lock the output common mode reads 6 to 62 mV above vcm at ss_cold,
  20 to 70 mV at tt and 58 to 108 mV at ff_hot. The
  CMFB pair then runs well off balance at ff_hot, and the cause of the spread has not been
  worked out. Every row that depends on the output level is met.
