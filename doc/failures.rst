Design failures
===============

Notes 12 to 22 quote schematic figures from `signoff sim` runs of the bench they name, at the
corner they name, on 2026-12-22, and from the clean-clone `.ci/run` of that day. Notes 23 to 26
quote runs without mismatch made on 2026-12-23. Notes 38 to 45 quote runs on the drawn TIA core
made on 2026-12-23, each named in its note. Notes 48 to 55 come from the detector rework's
own runs on 2026-12-23, on the schematic TIA. Notes 56 to 58 quote `signoff sim
signoff/antler.toml loop_start` (and the benches named) with the drawn TIA core, three corners and
four mismatch samples each, on 2026-12-23. Notes 59 to 61 quote a review pass's own single-thread
schematic decks and then `signoff run signoff/antler.toml` in the work tree on 2026-12-23 (drawn
TIA core). Note 62 quotes `signoff sim` runs of tia_ac and loop_start on 2026-12-23, each named
in the note. Notes 64 to 73 quote `signoff sim` runs of 2026-12-23 without mismatch, on the
extracted core unless a note says schematic, and copies of the benches for the trials. Notes 74
to 77 quote `signoff sim` runs of 2026-12-24 without mismatch, on the schematic unless a note
says extracted, and copies of tia_stepoffset with more nodes saved for the probes. Figures marked as from a copy of a bench come from a
run of that copy, which is not kept.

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
23. Limiter phase over corners. With the limiter AC-coupled and the two tapered RC sections kept,
    loop_open at code 0 read -8.3 degrees at tt, -17.2 at ss_cold and +2.8 at ff_hot (no
    mismatch). The phase from the TIA output to the drive moved from -89.7 degrees to -98.8 and
    -79.2, because each section sat near 40 degrees, where a pole's phase moves most with its time
    constant, and the poly and MIM corners move every RC product by +21% and -20%. The network is
    now a lag-lead section across the stage-1 outputs and a pole at the stage-2 gates. Its lag
    peaks near 10 MHz, so the same path reads -87.0, -90.0 and -82.5 degrees.
24. Loop gain of the first flat network. With 22 kOhm stage-1 loads, a 24 um input pair and
    0.55 pF coupling capacitors, a copy of loop_open gave a loop gain of 3.98 at ss_cold. The
    wider pair's 80 fF gate load took 13% through the coupling divider, and the flat network loses
    more than two plain poles. The stage-1 loads are now 26 kOhm (1 V swing, with the stage-2 tail
    still at 0.42 V at ss_cold) and the coupling capacitors 0.9 pF, which gives 5.40 at ss_cold.
25. Loop phase at ss_cold, code 15. With the limiter's lag centred on the TIA's phase at tt, a copy
    of loop_open read +13.7 degrees at ss_cold and code 15. The TIA's own phase there is 100.9
    degrees against 84.6 at tt, because its input pair's tail sits at 59 mV with the summing nodes
    at 0.81 V. At ss_cold and 1.98 V it is 84.5 degrees. The limiter's lag was raised by 2.8
    degrees, so the row reads +10.9. Once the TIA keeps its tail saturated at 1.62 V, xr7 and xr8
    at l=160 take 3 degrees of that lag back out (copy of loop_open, every corner).
26. Whole loop at ss_cold. loop_start at ss_cold without mismatch now oscillates (9.9995 MHz,
    0.49 Vppd from 16 to 18 us) but never locks. From about 3.5 us the TIA output common mode sits
    at 0.44 to 0.46 V against vcm at 0.90 V, while the summing nodes stay at 0.89 V, so pk sits
    0.11 V below rep and below never falls (a copy of the run with the detector nodes saved).
    Open, with the TIA's common-mode loop.
27. Pseudo-resistor size with no model. A pfet_01v8 of w = 0.42 and l = 20 stops ngspice at ss
    ("Pclm is not positive"), and the tia_ac run at ss_cold still printed figures (7.5 dB of
    tuning). The pseudo-resistors use l = 16, which every corner accepts.
28. Pseudo-resistor gate bias. A replica pfet_01v8 with its body on vdd could not carry its
    tens of nA with its source on vcm, because the threshold is near 1 V before the body effect,
    so the gate bias sat at vss. The replica and each pseudo-resistor now sit in wells of their
    own, tied to their sources.
29. CMFB margin with the averaged sense. With the whole folding current under the CMFB,
    tia_loop gave 36.7 degrees at tt and 26.9 at ff_hot, code 15 (codes 0 and 15 only). The diode
    pole at the folding-source gates sat near the 100 MHz crossover. Each folding source is now
    70 uA from a fixed diode, whose cascode gives it the sources' Vsd, and 30 uA that the CMFB
    trims, so the CMFB drives a third of the gate. tia_loop gives 53.8 degrees or more at every
    corner and code. The trimmed share must cover the spread between the fixed part and the
    current the branch needs, and a fifth was too little at ss_cold and ff_hot.
30. Bank switches at ss_cold. The transmission gates of regular devices measured 190 kOhm at
    ss_cold and 7.4 kOhm at tt with the summing nodes near 0.85 V, because the pfet_01v8
    threshold is near 1.1 V cold, and tia_ac read 10.77 dB of tuning at ss_cold. The summing-node
    switches are now lvt, w = 4 for the two large bits and w = 2 for the others (about 5 kOhm for
    the largest at ss_cold). tia_ac gives 12.7 dB at every corner. The two small bits later went
    to w = 1 to cut their plates' parasitic.
31. Floating node inside a pseudo-resistor. Two pseudo-resistor pfets in series had their well on
    the node between them. Its only DC path was the two devices, and when the gate bias settled
    0.55 V downwards after reset that node went to -1.2 V. The drain junctions then conducted and
    pulled the summing nodes 65 mV below the output common mode (loop_start at tt, nodes saved).
    Each side now has one device with its well on the summing node, and the reset holds the gate
    bias at vss, so it settles from the conducting side within a few hundred ns.
32. Offset after a code step (the cause of the growing offset in the second review). A bank unit
    parked on a fixed level holds the output's instantaneous swing. Switched in mid-cycle, it
    leaves a differential offset of up to the swing times its share of Cf, which the servo
    removes only over tens of us. loop_start at ff_hot read 52.5 mV after two steps. Idle units
    are now shorted to their own output, so they hold no charge, and the same run reads 0.04 mV.
    A later run at ff_hot, with the lock at another phase, read 44 mV, so that cure alone is not
    enough (note 33).
33. Offset from the reset. The loop began to oscillate while the reset still held the summing
    nodes, and the swing through the switches left about 8 mV of differential offset at release,
    which the servo holds for tens of us. The reset now also shorts the outputs together, so
    the loop starts at release. loop_start (no mismatch) reads 2.0 mV at tt and 12.5 mV at
    ff_hot, where the lock follows two code steps. Open at ff_hot and ss_cold.
34. Limiter lag with the repaired TIA. With the TIA's tail saturated at 1.62 V, loop_open read
    -8.3 to +1.7 degrees over the corners. xr7 and xr8 at l = 160 take 3 degrees of lag out, so it
    reads -5.4 to +5.1 degrees, and the loop gain at code 0 rises to 6.1 to 8.2.
35. Lock at ss_cold. With the repaired TIA, loop_start at ss_cold (no mismatch) oscillated at
    0.48 Vppd at code 0, on the lower trip, so the first step up fell below the window and the
    code hunted between 0 and 1 until the run ended. The drive load is now l = 11.2 (0.56 Vppd
    fundamental), and the same run locks at 107.5 cycles at 0.52 Vppd.
36. Servo at ss_cold. The pseudo-resistor gate bias bottoms out at vss at ss_cold, where the
    summing nodes sit near 0.83 V and the pfet_01v8 threshold is near 1 V, so with l = 16 the
    resistance rose to 1.2 GOhm and a code step's offset stayed 30 mV at 16 us (loop_start,
    no mismatch). With l = 4 and the replica four times wider it is 226 MOhm at ss_cold, 126 at
    tt and 160 at ff_hot (operating point), and the same runs read 14.5, 3.0 and 9.5 mV.
37. Detector rework in the loop. A rework of the window detector (half-wave holds read as their
    mean, a matched threshold return, 400 um2 comparators) met det_trip on its own, but in
    loop_start at tt no run locked (nominal and four samples). With the nodes saved, pk rose to
    0.94 V above rep while the TIA swung 0.64 Vppd, against about 0.09 V in det_trip, and above
    stayed set, so the code climbed and the offset reached 125 mV. The cause was not found in this
    work, so the rework was taken out again and the previous detector stands, with R13, R18 and
    R19's detector part open.
38. Wells of the pseudo-resistor row. The first placement put the wells of the two pseudo-resistor
    pairs over the replica's own well. Magic then found a pfet of l = 0 and every replica finger
    shorted to one well (`signoff extract signoff/tia.toml tia_core`). The groups of a row are now
    placed with their wells at least 1.27 um apart.
39. Short units at the smallest pitch. The kit's generator leaves the upper gate pad of a unit
    with l of 0.35 um or less at 0.071 um2, under the m1 minimum of 0.083 um2, and a via1 with its
    m2 widened on both ends came within 0.125 um of the gate via of a w = 0.42 um unit (`signoff
    run signoff/tia.toml --only drc`). Each unit now carries an m1 patch on that pad, and every via1
    widens its m1 and m2 along the strip or across the gate pad only.
40. MIM top plates. A via4 or m4 drawn over a top plate splits the generator's plate contact into
    pieces narrower than 0.32 um, and a via4's own m5 is under the 1.6 um m5 minimum (`signoff run
    signoff/tia.toml --only drc`). Column straps and via4 landings now sit between the plates, and
    each m5 exit covers both of its via4s.
41. Summing node to output in the arrays. With one m3 sheet under each array, the extracted core
    held 6.36 fF from each summing node to its output, against the 1 fF of the estimated wire
    load. Magic gives each 10 fF unit 0.54 fF between its plates beyond the device itself, so the
    four fixed units bring 2.2 fF of it. Narrow m3 straps in place of the sheet cut it to 4.9 fF.
42. Bank plates at code 0. Once the idle units were shorted to their outputs, every fF between a
    plate and its summing node became feedback at code 0. The first layout of the merged schematic
    held 25.8 fF (P half) and 33.9 fF (N half) of such coupling, mostly between the stubs of each
    bank switch's two sides, and the extracted transimpedance at code 0 fell to 105.86 dBOhm at tt
    and 104.98 at ss_cold (`signoff run signoff/tia.toml --only spec`). The bank switches now take
    their summing node down and their plate up, and the arrays' spines stop in the top channels.
    The coupling is 7.8 and 8.4 fF and the row reads 108.20 dBOhm at tt and 107.01 at ss_cold.
43. Dummy ring on the output. With the feedback arrays' ring of dummies shorted to the output,
    each output carried 134 fF (P) and 142 fF (N) of extracted capacitance, and each summing node
    6.8 fF directly to its output, 2.9 fF of which went through the ring. The ring
    now sits on vss and the output leaves between the ring's first two rows. The outputs carry 115
    and 122 fF, each summing node 3.9 and 4.1 fF directly to its output and 8.2 and 7.7 fF to the
    bank plates, and `signoff run signoff/tia.toml` reads 108.59 dBOhm at tt and 107.35 at ss_cold.
    With the ring moved, the summing nodes hold 3.85 and 4.0 fF directly to their outputs, so each half
    carries 12.0 and 11.7 fF of parasitic feedback at code 0 against the 8 fF that the design
    allows. Of that, each fixed 10 fF unit brings 0.54 fF, and each w = 4 um nfet bank switch
    0.66 fF between its own drain and source strips (each alone, extracted by Magic). Open.
44. Pseudo-resistor wells. Each pseudo-resistor's well is its summing node. With a tap ring
    around each well the summing nodes carried 67.1 and 64.6 fF of extracted capacitance, and a copy
    of the layout script with those two rings left unconnected showed 20 fF of it in the wells.
    Each well is now bare, with an n-tap at each end, because one tap left the far end of the
    16 um device more than 15 um from it (LU.3 in Magic's rules). The summing nodes carry 57.1 and
    54.7 fF, and `signoff run signoff/tia.toml` reads 108.63 dBOhm at tt, 107.40 at ss_cold and
    109.67 at ff_hot.
45. Reset short between the outputs. Placed at the middle of the bank switch rows, the reset
    switches that short the outputs raised the P half's summing node to output capacitance from
    3.9 to 5.3 fF, while the N half's stayed at 3.9 fF (`signoff extract signoff/tia.toml
    tia_core`). They now sit at the end of the bank drive rows, and both halves hold 3.9 fF
    directly and 7.2 and 7.1 fF to the plates, 11.0 fF of parasitic feedback at code 0 against the
    8 fF that the design allows. The outputs carry 139 fF each, 23 fF more, and `signoff run
    signoff/tia.toml` reads 108.79 dBOhm at tt, 107.54 at ss_cold and 109.86 at ff_hot. Open.
46. Loop-gain arithmetic. tia_loop at tt stopped once on "argument out of range for divide" at
    code 1, where the Tian expression -1/(1 - 1/D) met D = 0 at one frequency, and then on db()
    of an exact zero; the rerun at the same commit did not repeat it. The gain is now written as
    -D/(D - 1), and a gain of exactly zero reads -600 dB, which can only add a crossing and lower
    the margin.
47. Rows judged at one corner. The project rows tia_output_offset and summing_node_level had
    `samples = 4` and no `corners` key, and signoff judged them at tt only, so a work-tree run
    passed them while ff_hot samples read up to 47.6 mV. Both rows now name all three corners,
    and the clean-clone CI judges twelve runs each.
48. Detector gate load on the TIA. The full-wave followers (two 40 um2 gates at 1 uA into one hold
    capacitor) drew 38.6 nA of third harmonic from an ideal 0.7 Vppd drive at tt, which set
    tia_thd at tt, code 0, to -40.3 dBc. A scratch deck of the detector alone showed the
    harmonic grows with the gate area and roughly with the square of the droop each follower
    replaces per period. The followers are now 10 um2 at 0.25 uA with about 6 mV droop between
    peaks: 8.7 nA at tt, 7.4 nA at ss_cold and 10.2 nA at ff_hot, against 38.6, 87.4 and 23.0
    nA before, and tia_thd at tt, code 0 reads -50.4 dBc.
49. Level shift headroom. A pfet_01v8 follower needs about 1.0 V of Vgs at 2 uA, so the level
    shift put pk near 1.51 V at ss_cold and 1.62 V, its current source left saturation and the
    detector gain fell to 0.16 mV per mVpp (scratch deck, ss_cold). The level shift is now
    pfet_01v8_lvt in its own n-well, which leaves pk near 1.0 V at every corner.
50. Sink model bin. nfet_01v8 at w=0.42 and l=20 stopped the ss run with a negative Pclm in its
    model bin (scratch deck, ss_cold). The sinks are now w=1 and l=20.
51. Return of the threshold current. The first matched return at rep missed the source by 67 nA at
    tt and 121 nA at -40 C, from the output conductance of w=8, l=12 copies at different drain
    voltages (scratch deck, tt). Long nfet copies and lvt pfet copies bring it to -26 to +31 nA
    over the det_trip corners (det_trip, tt, ss_cold, ff_hot, no samples).
52. Half-wave hold settling. Two half-wave holds of 4 pF at 0.25 uA drooped 6 mV a period, but a
    log-law detector settles with a time constant of n UT over the droop rate, 0.56 us here, and
    the detector lagged the bench ramp by about 3 mV. Faster droop on each node alone raised the
    third-harmonic load (21 nA at 16 mV a period). A 4 pF capacitor between the two hold nodes
    now shares every recharge, so the detector settles a 0.12 Vppd step to within 3% in 800 ns
    with about 6 mV droop between peaks (scratch step deck, tt).
53. Averaging lag at pk. The comparators' 400 um2 gates load pk with 1.4 to 3.9 pF (the larger
    value with the pair in triode), so 50 kOhm averaging resistors behind 2 uA followers left 16%
    of a step after 800 ns (scratch step deck, tt). The resistors are now 28 kOhm behind 4 uA
    followers.
54. Trip read on a ramp. On a single 0.02 Vppd/us ramp det_trip read both trips about 3% high,
    because the comparator integrates a small overdrive on its first-stage output and the
    detector lags. det_trip now ramps up and down at 0.03 Vppd/us and takes each trip as the
    mean of its two crossings, within 0.5% of the static trip (det_trip, tt).
55. Level-shift latch at start-up. In loop_start at tt the TIA outputs stepped to 1.06 V at
    0.98 us, before the detector's bias was up, so the hold nodes sat above the level-shift
    followers' sources and the followers were off. Their 1600 um2 gates then carried the hold
    nodes and the replica up with the 4 uA pull-ups, pk-rep reached 1.1 V, and above stayed set
    for more than 4 us, so the calibrator stepped the code at once (loop_start, tt, no samples,
    with the detector nodes saved: no lock within 18 us). Each follower's drain current is now
    compared with 1 uA, and a follower that carries less pulls its own gate node down. In a
    scratch start-up deck with the same common-mode step, pk-rep settles within 3 us at tt and
    ff_hot and within 4 us at ss_cold.
56. Detector rework in the loop, again. With the start-up keepers of note 55 the rework no longer
    latches: loop_start at tt locks in all five runs (83.5 to 99.5 cycles) and at ff_hot in all
    five (75.5 to 77.5 cycles), and det_trip meets its rows with four mismatch samples. Note 37's
    failure was the level-shift latch of note 55, met in the loop before the keepers were added.
    At ss_cold no run locked: the loop settled at 0.39 to 0.43 Vppd at code 0, under the lower
    trip of about 0.46 Vppd, so below never cleared and the calibrator never armed (note 57).
57. Amplitude at code 0 against the window. The drawn TIA's transimpedance is lower than the
    schematic's, and at ss_cold the loop at code 0 and Rm = 300 kOhm ran at 0.39 to 0.43 Vppd,
    against 0.52 at tt and 0.60 at ff_hot. Code 0 is the largest gain, so that amplitude must
    reach the lower trip at every corner, while code 15 (3.9 times less Zf) at Rm = 100 kOhm
    must stay under the upper trip: the code-0 amplitude at 300 kOhm must lie between about 0.46
    and 0.83 Vppd. The stage-2 loads are now l = 14 (0.64 to 0.72 Vppd of drive in
    limiter_drive, against 0.56 before), and the runs at code 0 read 0.48 to 0.63 Vppd.
58. Offset after a code step, and the summing-node level at ff_hot. Note 36's pseudo-resistors
    of 126 to 226 MOhm against 50 to 90 fF of feedback gave the output's DC an estimated time constant of 6
    to 20 us. A code step at another phase than the output's zero crossing leaves an offset: by
    charge conservation on the summing node, a unit switched out takes its share of the
    instantaneous swing with it (up to Cu/(Cf - Cu) of the peak), and a unit switched in brings
    its plate's parasitic charge. At ff_hot the summing nodes also sat 41 to 58 mV under the
    output common mode at code 0, with no step at all, which fits the junction leakage of the
    summing node times the pseudo-resistance. With l = 1 in place of 4 (W/L four times larger)
    both shrank about fourfold: after the code steps that the larger drive now brings at ff_hot,
    the offset reads at most 7.6 mV over the twelve runs of ss_cold and ff_hot and 5.3 mV at
    tt, and the summing-node level -15 to -1 mV. The servo's margin is 77.9 degrees or more
    (tia_loop), and the TIA noise reads 0.172 pA/rtHz worst (tia_noise).
59. Trim of the folding sources at ss_cold. The CMFB diodes sat at 0.81 V of Vsd against 0.25 V
    on the trimmed sources, so the 3:1 mirror gave 2.1:1 at ss_cold. The fixed part then
    supplied 48.8 of the 76.4 uA the branch needs, the CMFB pair ran at 84% on one side, and the
    output common mode sat 70 mV under vcm. In 4 of 24 ss mismatch seeds at -40 C and 1.62 V the
    pair ran at 96 to 98% and the input pair's tail left saturation (review pass, operating
    points). Each CMFB diode now has a cascode like the fixed diode's, and the output common mode
    after lock reads 6 to 62 mV above vcm at ss_cold over five runs (loop_start).
60. Output short during reset. The reset's output short was two minimum transmission gates of 84
    kOhm at ss_cold, so the loop kept a gain of 7.2 with the reset held and reached 0.41 Vppd
    before release, which left 7.2 mV of output offset 3 us later (review pass, closed-loop deck
    at ss_cold, code 0). The short is now w = 8, which holds the loop to 0.3 mVpp in the same
    deck. Each output then carries 165 to 167 fF of extracted capacitance, against 139 fF
    before (`signoff extract signoff/tia.toml tia_core`).
61. Servo nodes at release. The servo nodes lag the outputs by their 0.4 us low-pass, so at
    ff_hot the summing nodes left the reset 86 mV under the output common mode (review pass, 1 us
    ramp). The reset now also ties each servo node to its output. After lock the summing-node
    level reads -1.6 to +1.1 mV over the fifteen runs, and the output offset 4.0 mV at most
    (loop_start).
62. Code steps of the drawn bank. At ff_hot_low_vdd (a crossing) loop_start stepped from code 0
    to 1, fell below the window, stepped back and locked only at 139.5 cycles (scratch copy of
    the run with the code and flags saved). The fundamental fell from 0.664 to 0.472 Vppd on
    that step while the drive held at 0.686 Vppd, a ratio of 1.41 against the window's 1.40
    there. tia_ac swept over every code on the extracted core reads 2.96 dB from code 0 to 1
    and rises from code 5 to 6 and from 11 to 12, while the schematic steps by 1.77 dB at most
    and falls at every code. In the extraction each plate carries 4.5 to 12 fF to its output
    and 4.7 to 10 fF to the plate of the next bit. A plate that is switched in adds its
    coupling to the output and to every idle plate to the feedback, so bit 0 weighs about two
    units. The first 32 runs of a 100-sample loop_start at tt, stopped when this was found,
    held three that locked late or not at all (samples 7, 8 and 25). tia_ac now prints the
    largest and smallest step between adjacent codes, judged against 2 dB and 0.1 dB. Two
    layout trials did not meet them. Spacing the plate tracks by a free track cut the P half's
    coupling between bits 0 and 1 from 5.6 to 3.0 fF but raised the code-0 feedback to 12.2 fF,
    and grouping each bit's summing and return switches side by side (branch bank) moved the
    largest step at tt from 2.92 to 2.68 dB. Open.
63. Feedback block redrawn. Each half's bank is now drawn beside its own summing-node bus, one
    column of units a bit above a cluster of its four switches (summing and return, n and p),
    with the plate joined inside the cluster and run straight up to its column. The rows hold
    no bank switch any more, and no plate enters a channel. In the extraction (`signoff run
    signoff/tia.toml`, 2026-12-23) the plates of bits 0 to 3 carry 1.87, 2.66, 4.24 and 7.38
    fF to their output and 0.36, 0.35, 1.21 and 1.21 fF to their summing node, and no plate
    couples more than 0.1 fF to another. About 0.79 fF of each plate's coupling to the output
    grows with its unit count, so it scales every weight alike. The code-0 parasitic feedback
    is 3.45 fF direct and 3.13 fF through the idle plates, 6.6 fF a half against the 8 fF the
    design allows, and both halves read alike to 0.01 fF. Every drive line couples 0.5 to 0.7
    fF to each summing node. The largest split between the halves is 0.21 fF, on onb0, about
    0.4 fC on a bit-0 edge before the opposite split of rob0 takes 0.2 fC of it back. tia_ac
    on the extracted core steps 1.72 to 1.78 dB from code 0 to 1 and 0.44 to 0.47 dB at the
    smallest step, falling at every code at tt, ss_cold and ff_hot. The tuning range is 12.12
    dB at ff_hot, its lowest, and the code-0 transimpedance 108.24 dBOhm at ss_cold.
64. Offset after a code step at the swing's peak. With a 0.6 Vppd signal and every bit edge on
    a peak of the output (tia_stepoffset, extracted core, no mismatch, 2026-12-23), the output
    offset read 16 clocks after the steps of a sweep from code 0 to 15 and back reaches 168.7 mV
    at tt, 201.5 mV at ss_cold and 142.3 mV at ff_hot, largest after the steps between codes 7
    and 8 (clean-clone CI). The summing node integrates the input current, so a change of Cf at
    the peak of the swing keeps the integrated charge and moves the output's DC by the peak
    times the change of Cf over the new Cf. A unit switched out does this on its own (note 66
    separates the two directions). The pseudo-resistors clear the offset far more slowly than
    16 clocks at the upper codes. A trial in the schematic parked each plate on its own servo node, at the summing
    node's DC level, for the dead time of a rising bit (a NOR of the bit's inverse and its
    delayed copy, and a transmission gate from plate to servo node). With the slow stage at l =
    3 the worst offset at tt fell from 147.4 to 58.6 mV, and at l = 10 it rose to 118.3 mV
    (tia_stepoffset, schematic, tt), since a step with bits going out and in drops Cf for the
    whole dead time. The units switched out still leave their share, so the row needs code
    steps near the output's zero crossing or a much faster servo after each step. The trial is
    not drawn and not in the product. Notes 67 and 68 record the second and third attempts.
    Open.
65. Start-up at Rm 100 kOhm. On the redrawn core (loop_start at rm = 100k over 27 us, extracted,
    no mismatch, 2026-12-23) tt locks at 219.5 cycles at code 9 and ss_cold at 176.5 cycles at
    code 6, both at 0.63 to 0.64 Vppd, but ff_hot is still stepping at code 13 when the run
    ends. The even bank steps by 1.72 dB at most, so the clipped code-0 amplitude at ff_hot
    needs about twelve steps of 16 clocks after arming near cycle 65, where the uneven bank of
    the earlier drawing reached code 10 at 235.5 cycles. The output offset after lock reads
    14.4 mV at tt and 22.5 mV at ss_cold, from the steps that land at an arbitrary phase (note
    64). Run over 34 us (extracted, ff_hot), the loop locks at 283.5 cycles at code 13, at
    0.604 Vppd, with 10.0 mV of output offset. The schematic over 34 us locks at 315.5 cycles at
    code 15. Each check moves the code by one, so with arming near cycle 42 at the earliest
    (the 1 us ramp and the 32-clock idle) and two in-window checks, k steps lock no sooner than
    cycle 42 + 16 (k + 2). Code 0 at Rm 100 kOhm and cap low needs Cf raised about 3.8 times to
    bring 2.4 Vppd under 0.635, which is 12 units of 8.2 fF even with no parasitic feedback, so
    ff_hot cannot lock before cycle 266 with the bank and step sequence of the specification.
    The uneven bank of the first drawing reached code 10 at 235.5 cycles only because its steps
    were larger than tia_code_step_max allows, and the precharge trial of note 64 leaves the
    lock cycles unchanged (note 69). Open, with three attempts recorded.
66. One bit at a time, at the peak. A copy of tia_stepoffset stepped 0, 1, 0, 8, 0 every 3 us
    at the swing's peak, with the servo nodes saved (schematic, tt). The output offset averaged
    over each period reads -12 mV after bit 0 or bit 3 is switched in, whatever its size, and
    -73 mV after bit 0 and -565 mV after bit 3 is switched out, against -64 and -515 mV from
    the peak times the unit over the new Cf. So a unit switched in from its output is clean
    within a few fC, and a unit switched out leaves its share of the swing. At code 0 the servo
    brings -565 mV back to -99 mV within 1.2 us, but its rate falls as Cf grows, so at codes 8
    and up the offsets of a sweep add up. A unit that hangs from its output cannot leave the
    summing node without taking its charge, so a switch-out is clean only at the output's zero
    crossing, or with a bank whose units switch on their output side first.
67. Code retimed to the output crossing (second attempt on tia_code_step_offset). A copy of
    tia_stepoffset passed each bit through a sky130_fd_sc_hd__dfxtp_1 clocked by a second
    slicer on the TIA outputs, so that every bit changes at a rising zero crossing, with the
    envelope ramp moved to that crossing (schematic, tt). The slicer's edge trails the crossing
    by 2.4 to 2.8 ns, 10 degrees at 10 MHz, which leaves about a fifth of each switch-out's
    charge. The worst offset read 113.1 mV with positive peaks, and with negative peaks the
    stimulus missed its swing window (0.50 to 0.72 Vppd) because retimed bits pulsed for half a
    period away from their steps. The trial is not pursued without an edge placed ahead of
    the crossing.
68. Faster servo (third attempt on tia_code_step_offset). Twice the pseudo-resistors' W/L
    (w = 1.68, l = 1, about half of the 25 to 80 MOhm over the corners) read 151.1
    mV worst against 147.4 mV (tia_stepoffset, schematic, tt), with the input noise at 0.129
    pA/rtHz (tia_noise, schematic, tt). At Rm 100 kOhm the output offset after lock read 12.4
    mV against 10.3 mV for the unchanged schematic (loop_start at tt over 27 us). The steps'
    own charge sets the figure, so the servo's resistance is not the lever. Not kept.
69. Precharge in the loop at Rm 100 kOhm. Note 64's precharge trial (slow stage l = 3) run in
    loop_start at Rm 100 kOhm (schematic) read 2.8 mV of output offset after lock at tt over
    27 us (10.3 mV unchanged), 10.9 mV at ss_cold over 34 us (11.9 mV unchanged) and 4.8 mV at
    ff_hot over 34 us (3.1 mV unchanged), with lock cycles equal to the unchanged schematic at
    each corner. The trial is not drawn. Note 73 gives the cause of the offset that stays at
    ss_cold.
70. Calibrator testbench in Icarus. A case statement on a string compared wrongly in Icarus 13
    (vvp reported an operand width mismatch), and $isunknown read every clock as unknown. The
    testbench uses an if chain with == and the test (^vector) !== 1'bx instead
    (calibrator_sim, 2026-12-23).
71. Model decks in ngspice. The mean of a linearized record taken with both end points leaked the
    drive's 1.66 V DC into its common-mode fundamental (2.3 mVpp read against 0.34 mVpp), so
    the limiter deck now writes its waveforms and the model takes fundamentals in Python over
    whole periods. `alterparam` does not take an indexed vector, and `wrdata df_$a.txt` reads
    `a.txt` as the variable's name, so the deck loops over the values with foreach and writes
    files without an extension (loop_model, 2026-12-23).
72. Model against transistors. The model's loop phase leads the whole-chain deck by 0.99 to 1.14
    degrees at every corner (loop_model, 2026-12-23), inside the 5 degrees of model_agreement.
    The cause of the common lead is not found. The model treats the detector as ideal and the
    TIA as linear, and at Rm 100 kOhm it locks at code 10 at tt where loop_start locks at
    code 9.
73. Offset after lock at Rm 100 kOhm, ss_cold. With the revised calibrator, loop_start at ss_cold
    over 34 us (extracted, waveform written) steps to code 7 by 16 us and locks at 192.5 cycles.
    The output offset, averaged over each period, is -120 mV after the step from 3 to 4 (bits 0
    and 1 out), -76 mV a microsecond after the last step, and then decays with a time constant
    of about 8 us, to -21 mV at 27 us and -10 mV at 31 to 33 us. So the offset the row reads is
    the residue of the switch-outs (note 66), and the servo at ss_cold and code 7 needs about
    16 us to bring it under 10 mV. Twice the pseudo-resistors' W/L moved the figure over 34 us
    from 13.3 to 11.7 mV in the schematic (loop_start at ss_cold, code 9 there), so the
    pseudo-resistors alone do not set that time constant. tia_output_offset_rm100k stays open,
    with three attempts recorded (notes 68, 69 and this one).
74. Bank switched on both plates (fourth attempt on tia_code_step_offset). Note 66 shows that a unit
    hung from its output takes its share of the swing off the summing node when it is switched out.
    Each unit now has a transmission gate on each plate: its bottom plate meets the output, its top
    plate the summing node, and an idle unit has both plates parked on one node, so it holds no
    charge. A bit going out first moves its bottom plate from the output to the park while its top
    plate still belongs to the summing node, whose charge is kept, and only then takes the top plate
    off. Three delay stages per bit order the four gates. Runs of tia_stepoffset (schematic, peak
    -1) led to the drawn version. Parked on each half's servo node (srp), the worst offset read 36.6
    mV at tt, of opposite sign with peak 1, which points to the bottom plates bringing their swing
    into the servo node's 0.4 pF. Parked on cms, where the two halves' plates arrive from opposite
    sides of the swing and cancel, it read 15.5 mV; a probe of the step from 8 to 7 showed the
    summing nodes still 10 mV apart from the kick of the bottom plate's move when the top plate
    left, 4 ns later. With 13 to 32 ns between the two moves it read 2.5 mV at tt and 10.4 mV at
    ss_cold. Idle plates no longer hang on the outputs, so in the extraction the code-0 parasitic
    feedback is the 3.4 fF of direct coupling a half, against 6.6 fF before, and the code-0
    transimpedance at ss_cold rose from 108.24 to 108.62 dBOhm (signoff/tia.toml, 2026-12-24). The
    core grew from 142.6 by 559.2 um to 198.6 by 676.4 um, with 343 devices (LVS). Note 76 gives the
    drawn version's figures.
75. Offset left by the summing node's own swing. With the switch-out ordered (note 74), a top plate
    leaves with the summing node's instantaneous swing against the park, about 10 mV differential at
    ss_cold in the schematic, so a step leaves up to the unit over the remaining feedback times that
    swing: 2.5 mV at ss_cold for bit 2 going out at code 12 (tia_stepoffset, schematic), where 40 fF
    times 10 mV over 150 fF predicts 2.7 mV. In tia_stepoffset every step falls at the same phase,
    so the steps of the downward sweep add: at ss_cold a probe of the whole sweep shows the offset
    falling by only 0.2 to 1.8 mV in the 1.6 us between steps, and it reaches -10.4 mV after the
    step from 4 to 3. Trials that did not lower it (schematic, worst at ss_cold and tt): bottom-
    plate parks sized like the bit's switches, 12.8 and 5.4 mV, since with the minimum-size park the
    bottom plates of bit 3 were still 8 mV apart when the top plates left (probe, step from 8 to 7),
    which cancelled part of the summing nodes' 10 mV; twice the pseudo-resistors' W/L, 11.0 and 2.8
    mV; pseudo-resistors and replica of pfet_01v8_lvt, 25.9 and 8.4 mV; half the pseudo-resistors'
    W/L, 10.1 and 2.3 mV. None is kept. A top plate that left through a resistance well above its
    unit's reactance at 10 MHz would take the summing node's mean instead of its swing; that is not
    built.
76. Step offsets of the drawn two-plate bank. The first drawing read 14.2 to 21.9 mV at every corner
    (the tia_stepoffset runs of a `signoff run signoff/antler.toml` in the work tree of commit
    5ee59ec, 2026-12-24, extracted, stopped before its end). A probe of its step from 7 to 8 at tt
    (copy of tia_stepoffset, extracted) showed the top plates of bits 0 to 2 leaving at 36 to 38 ns,
    just as bit 3's bottom plate reached the output and kicked the summing nodes 30 mV apart: the
    middle delay stage is slower on a falling bit, so a falling bit's switch-out met a rising bit's
    switch-in. Driving the park gates like the other enables (each enable line carries 60 to 100 fF
    of wiring) and 4 to 12 ns short stages left it at 17.8 mV at tt and 20.9 at ff_hot. The middle
    stage is now fast on a rising bit and slow on a falling one, so a rising bit reaches the output
    11 to 14 ns after the edge and a falling bit's top plate leaves 32 to 76 ns after it (schematic
    delay chain). tia_stepoffset then reads 4.0 mV at tt, 13.5 at ss_cold and 13.7 at ff_hot
    (`signoff sim`, extracted), and 6.0 mV at ss_cold on the schematic. At ss_cold and ff_hot the
    steps with bits going out leave 4 to 8 mV each, with the sign of the swing's phase when the top
    plate leaves, and the sweep adds them as in note 75. loop_start at Rm 100 kOhm and tt reads 1.4
    mV of output offset after lock at 235.5 cycles (`signoff sim`, extracted). tia_code_step_offset
    stays open.
77. Split figure in the model's log. In the clean-clone CI on commit c12a6db (2026-12-24) loop_model
    at ff_hot stopped on a missing zt_ohm_11: ngspice's notes on gmin stepping, written to stderr,
    landed in the middle of the echoed line in the log that both streams shared. model/spice.py now
    writes stderr to a file of its own and looks for errors in both. The same run read
    tia_output_offset at 10.77, 11.19 and 10.03 mV for mismatch sample 1 at tt, ss_cold and ff_hot,
    against 7.1 mV at most in the work-tree run of commit 5ee59ec, with no code step at ss_cold: the
    added devices of the bank's drive take other fixed-seed draws, and this draw falls in the tail
    that the 100-sample start-up showed (5 of 100 samples at 10.0 to 11.25 mV, doc/sweeps.rst). Its
    cause within the core is not worked out; the row stands in signoff/pending.
