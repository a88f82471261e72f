Design failures
===============

Notes 12 to 22 quote schematic figures from `signoff sim` runs of the bench they name, at the
corner they name, on 2026-12-22, and from the clean-clone `.ci/run` of that day. Figures marked as
from a copy of a bench come from a run of that copy, which is not kept.

1. Bias supply sensitivity. The first beta multiplier moved 1.4% per 100 mV because of DIBL in the
   8x nfet. An nfet cascode with its own low-voltage gate bias brought it to 0.2% per 100 mV.
2. TIA folding sources. The pfet_01v8 needs about 1.2 V of gate drive at 110 uA, so the folding
   source and cascode did not fit under 1.8 V. Both now use pfet_01v8_lvt.
3. TIA common mode. The CMFB pairs in strong inversion left the output 60 mV below vcm. Wider
   pairs in moderate inversion cut the error to about 35 mV.
4. Slicer headroom. An nfet pair into a pfet mirror had no headroom at vdd - 0.3 V input common
   mode. The pair now folds into pfet cascodes.
5. loop_start noise step. inoise_spectrum is a scalar at one frequency, so indexing it failed and
   the injected noise kept its default. The index was removed.
6. Single-pole RC in the limiter. One pole near 60 degrees gave only 58 degrees of large-signal
   lag, because a limited square wave crosses zero ahead of its fundamental. Two tapered RC
   sections now set the lag.
7. Peak-detector replica. Averaging two followers through 50 kOhm drew more AC current than the
   1 uA bias, so the replica peak-detected. One follower now sits on the common mode, taken
   through 2 x 0.5 MOhm.
8. Reference headroom. An OTA driving pfet sources into a 1.2 V node left its output below its
   tail at ss_cold, because the pfet threshold is near 1 V. The OTA now has nfet inputs at Vbe.
9. Drive amplitude at ss_cold. With stage 1 fed from the PTAT bias the drive fell 10%. Both limiter
   tails now mirror idrv.
10. Detector settling. A 0.5 uA droop on 9 pF left 7.7 mV after 800 ns. It is now 1 uA on 7.4 pF,
    with the thresholds fitted again.
11. Calibrator co-simulation. A .noise analysis before the transient left the calibrator idle.
    ngspice sets a circuit up again for every analysis after its first, which makes d_cosim start
    a second Icarus instance, and Icarus runs only once in a process. loop_start now takes the
    noise in a circuit without the calibrator and runs the transient as the first analysis of a
    copy that adds it.
12. TIA cascode halves. The nfet cascodes differed between halves (w = 10 against w = 4), so the
    halves' output impedance differed in a fully differential core. Both are now w = 10.
13. Reference loop probe. The 0 V loop-break source of the stability bench sat inside the vref
    cell. The cell now wraps vref_core, whose OTA input gate is a port of its own, and the probe
    sits in the bench. The TIA is split the same way for its two loops.
14. CMFB margin at ff_hot. tia_loop gives 39.7 degrees at code 15. The CMFB diode drives the gates
    of both wide folding sources, which puts a pole at 100 to 150 MHz, next to the common-mode
    crossover at 136 MHz. On a copy of the bench, 20 uA CMFB tails, diodes twice as wide and
    l = 1 sense pairs gave 58.8 degrees at ff_hot, but left the CMFB tail further in triode at
    ss_cold. The change is not applied yet, because the CMFB and its reference are reworked for
    the ss_cold common-mode oscillation.
15. THD bench start. A sine switched on at full amplitude left a differential output offset as
    large as the swing, held by the pseudo-resistors, which gave h2 of -47 dBc. The drive now
    ramps up over five whole periods and leaves no net charge on Cf.
16. Summing-node DC level. The pseudo-resistors pass about 1 fA, far less than the bank switches'
    junction leakage (about 1 pA at 85 C) and ngspice's gmin (1 pS a junction), so the operating
    point of the summing nodes is set by leakage and gmin, not by the circuit. With gmin at 1 fS
    they settle at 0.77 V at tt and 0.45 V at ff_hot, where the input pair's tail leaves
    saturation. Open: the circuit must set this level itself.
17. THD at ss_cold, code 15. tia_thd reads -23 dBc. The summing nodes sit at 0.81 V, so the input
    pair's tail is in triode (55 mV) and each half runs at 28 uA instead of 60 uA. Open, with the
    summing-node level.
18. Code step at ff_hot. tia_codestep reads 33.4 mV. The summing nodes start 192 mV below vcm, so
    each bank unit switched in carries its plate's charge from vcm and the common mode ratchets
    toward vcm. Holding the summing nodes at vcm through 1 GOhm on a copy of the bench cut the
    worst step to 10.4 mV. Open, with the summing-node level.
19. CMFB rectification. At tt and code 0 the output common mode carries 80 mV at 20 MHz and drops
    56 mV at DC, and vcm ripples 27 mV, because its bypass is 0.5 pF against the 3.7 pF that the
    parked plates need. Open.
20. White start-up stimulus. The seeded sequence was white down to DC, about 70 times the loop's
    own noise at 100 kHz, and the pseudo-resistors integrated it into a 73 mV output offset and a
    drifting amplitude. A 1 MHz high-pass ahead of the injection brought the offset to 2 mV.
21. Ramped supply in the noise run. A dc value on the ramped supply source also set the
    transient's starting point. The noise circuit alone now alters the supply to vdd.
22. Transient accuracy. A 2 ns maximum step moved the amplitude by 1.1% and trtol = 7 stopped the
    transient at 3.15 us, so loop_start keeps a 1 ns step and the default trtol. KLU takes about a
    sixth off its time.
23. Detector gate load on the TIA. The full-wave followers (two 40 um2 gates at 1 uA into one hold
    capacitor) drew 38.6 nA of third harmonic from an ideal 0.7 Vppd drive at tt, which set
    tia_thd at tt, code 0, to -40.3 dBc. A scratch deck of the detector alone showed the
    harmonic grows with the gate area and roughly with the square of the droop each follower
    replaces per period. The followers are now 10 um2 at 0.25 uA with about 6 mV droop between
    peaks: 8.7 nA at tt, 7.4 nA at ss_cold and 10.2 nA at ff_hot, against 38.6, 87.4 and 23.0
    nA before, and tia_thd at tt, code 0 reads -50.4 dBc.
24. Level shift headroom. A pfet_01v8 follower needs about 1.0 V of Vgs at 2 uA, so the level
    shift put pk near 1.51 V at ss_cold and 1.62 V, its current source left saturation and the
    detector gain fell to 0.16 mV per mVpp (scratch deck, ss_cold). The level shift is now
    pfet_01v8_lvt in its own n-well, which leaves pk near 1.0 V at every corner.
25. Sink model bin. nfet_01v8 at w=0.42 and l=20 stopped the ss run with a negative Pclm in its
    model bin (scratch deck, ss_cold). The sinks are now w=1 and l=20.
26. Return of the threshold current. The first matched return at rep missed the source by 67 nA at
    tt and 121 nA at -40 C, from the output conductance of w=8, l=12 copies at different drain
    voltages (scratch deck, tt). Long nfet copies and lvt pfet copies bring it to -26 to +31 nA
    over the det_trip corners (det_trip, tt, ss_cold, ff_hot, no samples).
27. Half-wave hold settling. Two half-wave holds of 4 pF at 0.25 uA drooped 6 mV a period, but a
    log-law detector settles with a time constant of n UT over the droop rate, 0.56 us here, and
    the detector lagged the bench ramp by about 3 mV. Faster droop on each node alone raised the
    third-harmonic load (21 nA at 16 mV a period). A 4 pF capacitor between the two hold nodes
    now shares every recharge, so the detector settles a 0.12 Vppd step to within 3% in 800 ns
    with about 6 mV droop between peaks (scratch step deck, tt).
28. Averaging lag at pk. The comparators' 400 um2 gates load pk with 1.4 to 3.9 pF (the larger
    value with the pair in triode), so 50 kOhm averaging resistors behind 2 uA followers left 16%
    of a step after 800 ns (scratch step deck, tt). The resistors are now 28 kOhm behind 4 uA
    followers.
29. Trip read on a ramp. On a single 0.02 Vppd/us ramp det_trip read both trips about 3% high,
    because the comparator integrates a small overdrive on its first-stage output and the
    detector lags. det_trip now ramps up and down at 0.03 Vppd/us and takes each trip as the
    mean of its two crossings, within 0.5% of the static trip (det_trip, tt).
30. Level-shift latch at start-up. In loop_start at tt the TIA outputs stepped to 1.06 V at
    0.98 us, before the detector's bias was up, so the hold nodes sat above the level-shift
    followers' sources and the followers were off. Their 1600 um2 gates then carried the hold
    nodes and the replica up with the 4 uA pull-ups, pk-rep reached 1.1 V, and above stayed set
    for more than 4 us, so the calibrator stepped the code at once (loop_start, tt, no samples,
    with the detector nodes saved: no lock within 18 us). Each follower's drain current is now
    compared with 1 uA, and a follower that carries less pulls its own gate node down. In a
    scratch start-up deck with the same common-mode step, pk-rep settles within 3 us at tt and
    ff_hot and within 4 us at ss_cold.
