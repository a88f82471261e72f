* ----------------------------------------------------------------------------
* tia_core.spice    TIA core, CMFB, servo and gain bank
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* tia_core    Amplifier, CMFB, servo and feedback with every loop open
* ----------------------------------------------------------------------------
* The pair gates (gp, gn), the folding-source gates (cmg) and the servo's far
* ends (srp, srn) come out apart from the nets that drive them, so tia_loop
* can break the differential, common-mode and servo loops without a probe
* inside the cell. The tia cell joins them.
.subckt tia_core inp inn gp gn outp outn cmc cmg svp svn srp srn code0 code1 code2 code3 ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb0  ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA reference diode, low density for tail headroom
xmb1  pb    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA into the pfet reference
xmb2  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pfet reference diode
xmb3  vbp   ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA for the pfet cascode bias
xmb4  vbp   vbp   pbs   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.46 as=0.46 pd=3.78 ps=3.78   $ cascode replica at the same current density
xrb6  vdd   pbs   vss        sky130_fd_pr__res_high_po_0p35 l=32                                      $ 0.35 V of headroom for the folding sources
xmb5  vbn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA for the nfet cascode bias
xmb6  vbn   vbn   nbs   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode replica at the same current density
xrb7  nbs   vss   vss        sky130_fd_pr__res_high_po_0p35 l=23                                      $ 0.25 V of headroom for the sinks
xmb7  pbf   ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA for the fixed folding bias
xmb8  xf    pbf   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5  ad=0.64 as=0.64 pd=5.18 ps=5.18   $ fixed folding diode
xmb9  pbf   vbp   xf    vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode at the output branch density gives the diode the folding sources' Vsd

* ----------------------------------------------------------------------------
* Common-mode reference, 0.555 vdd
* ----------------------------------------------------------------------------
* The divider is low enough in impedance to settle vcm within 1 us of the
* ramp's end.
xrt1  vdd   rt1   vss        sky130_fd_pr__res_high_po_0p35 l=20   $ four units over five gives 0.556
xrt2  rt1   rt2   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrt3  rt2   rt3   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrt4  rt3   vcm   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrb1  vcm   rb1   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrb2  rb1   rb2   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrb3  rb2   rb3   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrb4  rb3   rb4   vss        sky130_fd_pr__res_high_po_0p35 l=20
xrb5  rb4   vss   vss        sky130_fd_pr__res_high_po_0p35 l=20
xcvcm vcm   vss              sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF, quiet reference for the CMFB

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xm1   fn    gp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ 60 uA near weak inversion, small gate for loop gain, lvt for tail headroom
xm2   fp    gn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmt   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8 w=48  l=1    ad=13.9 as=13.9 pd=96.6 ps=96.6   $ 12 x reference, 120 uA

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* Each folding source is a fixed 70 uA and a 30 uA part that the CMFB trims,
* so the CMFB diode pole sits far above the common-mode crossover.
xm3   fn    pbf   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=30.8 l=0.5 ad=5.1  as=5.1  pd=35.8 ps=35.8   $ 70 uA, seven times the fixed diode
xm4   fp    pbf   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=30.8 l=0.5 ad=5.1  as=5.1  pd=35.8 ps=35.8
xm3c  fn    cmg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.5  ad=1.28 as=1.28 pd=9.58 ps=9.58   $ 30 uA, three times the CMFB diode
xm4c  fp    cmg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.5  ad=1.28 as=1.28 pd=9.58 ps=9.58
xm5   outp  vbp   fn    vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ pfet cascode
xm6   outn  vbp   fp    vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm7   outp  vbn   sn    vss  sky130_fd_pr__nfet_01v8 w=10  l=0.3  ad=2.9  as=2.9  pd=20.6 ps=20.6   $ nfet cascode
xm8   outn  vbn   sp    vss  sky130_fd_pr__nfet_01v8 w=10  l=0.3  ad=2.9  as=2.9  pd=20.6 ps=20.6
xm9   sn    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=16  l=1    ad=4.64 as=4.64 pd=32.6 ps=32.6   $ 40 uA sink
xm10  sp    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=16  l=1    ad=4.64 as=4.64 pd=32.6 ps=32.6

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* The output common mode is averaged by equal resistors, each bridged by a
* capacitor above about 20 kHz, so the pair sees no differential swing and cannot
* rectify it. The pair half on vcm feeds the diode that sets the folding
* sources, so a rising output common mode cuts their current.
xrcp1 outp  cr1   vss        sky130_fd_pr__res_high_po_0p35 l=125  $ 250 kOhm a side, light load at 10 MHz
xrcp2 cr1   cms   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrcn1 outn  cr2   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrcn2 cr2   cms   vss        sky130_fd_pr__res_high_po_0p35 l=125
xccp  cms   outp             sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8   $ 30 fF, flat sense above the RC corner
xccn  cms   outn             sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xmc1  cmd   cms   cta   vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6   $ weak inversion, tail stays saturated at ss_cold
xmc2  cmc   vcm   cta   vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
xmc5  cta   ib    vss   vss  sky130_fd_pr__nfet_01v8     w=8   l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 20 uA tail
xmc7  xc7   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5  ad=0.64 as=0.64 pd=5.18 ps=5.18   $ trimmed sources run three times its current
xmc8  xc8   cmd   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5  ad=0.64 as=0.64 pd=5.18 ps=5.18
xmc7c cmc   vbp   xc7   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascoded like the fixed diode, so the 3:1 holds at ss_cold
xmc8c cmd   vbp   xc8   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output DC servo
* ----------------------------------------------------------------------------
* Each pseudo-resistor returns its summing node to a 400 kHz low-pass copy of
* its own output, so it carries a few mV of signal and no rectified swing.
xrsp1 outp  sv1   vss        sky130_fd_pr__res_high_po_0p35 l=125  $ 1 MOhm a side in eight units
xrsp2 sv1   sv2   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsp3 sv2   sv3   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsp4 sv3   sv4   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsp5 sv4   sv5   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsp6 sv5   sv6   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsp7 sv6   sv7   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsp8 sv7   svp   vss        sky130_fd_pr__res_high_po_0p35 l=125
xcsp  svp   vss              sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF
xrsn1 outn  sw1   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn2 sw1   sw2   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn3 sw2   sw3   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn4 sw3   sw4   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn5 sw4   sw5   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn6 sw5   sw6   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn7 sw6   sw7   vss        sky130_fd_pr__res_high_po_0p35 l=125
xrsn8 sw7   svn   vss        sky130_fd_pr__res_high_po_0p35 l=125
xcsn  svn   vss              sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ----------------------------------------------------------------------------
* Pseudo-resistors
* ----------------------------------------------------------------------------
* One subthreshold pfet a side, its gate held one replica Vsg below cms, sets
* 25 to 80 MOhm over the corners. That clears the offset a code step leaves
* within a few us, and its pole with Cf stays under 150 kHz. The replica sits
* on cms, the summing nodes' own level, because the CMFB leaves the outputs
* up to about 110 mV off vcm and each 35 mV there would triple the resistance. The
* pfet_01v8 threshold is near 1 V, so each device and the replica sit in
* wells of their own to shed the body effect. At ss_cold the gate may bottom
* out at vss, which only raises the resistance.
* The gate node moves slowly on the replica's tens of nA, and any later move
* couples into the summing nodes. So the reset holds it at vss with the
* replica cut off from cms, and on release it rises to its level from the
* conducting side within a few hundred ns.
xmrb1 vgr   ib    vrb   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=17  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ two in series, tens of nA drawn from cms
xmrb2 vrb   ib    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=17  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs  rs    rst   cms   cms  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts the replica off during reset
xmrr  vgr   vgr   rs    cms  sky130_fd_pr__pfet_01v8     w=64   l=0.5 ad=18.6 as=18.6 pd=129  ps=129    $ replica, weak inversion
xmrh  vgr   rst   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds the gate low during reset
xmrp  inp   vgr   srp   inp  sky130_fd_pr__pfet_01v8     w=0.84 l=1   ad=0.24 as=0.24 pd=2.26 ps=2.26   $ W/L a 150th of the replica's: tens of MOhm, so a step's offset clears in a few us
xmrn  inn   vgr   srn   inn  sky130_fd_pr__pfet_01v8     w=0.84 l=1   ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Power-on reset of the summing nodes
* ----------------------------------------------------------------------------
* A pseudo-resistor moves the summing nodes by only a few mV/us, so the ramp's
* coupling would set their level. Until a small current has charged cpor past
* the inverter threshold, 0.8 to 2.3 us after the bias starts and after vcm
* has settled, each summing node and servo node is tied to its output and the
* outputs to each other. Without a stiff output short the loop starts during
* reset, and the swing rectified in the summing-node switches leaves a
* differential offset at release.
xmpc  pc    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 0.13 to 0.33 uA
xcpor pc    vss              sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF
xmr1n rst   pc    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, little crowbar on the slow edge
xmr1p rst   pc    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2n rstb  rst   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2p rstb  rst   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsp1 inp   rst   srp   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, little charge on release
xmsp2 inp   rstb  srp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn1 inn   rst   srn   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn2 inn   rstb  srn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmso1 outp  rst   outn  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ a few kOhm, so the loop cannot start during reset at ss_cold
xmso2 outp  rstb  outn  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmvp1 outp  rst   svp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ servo nodes start at the output level
xmvp2 outp  rstb  svp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvn1 outn  rst   svn   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvn2 outn  rstb  svn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Fixed feedback, 4 x 10 fF a side
* ----------------------------------------------------------------------------
xcfp1 inp   outp              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfp2 inp   outp              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfp3 inp   outp              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfp4 inp   outp              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn1 inn   outn              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn2 inn   outn              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn3 inn   outn              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcfn4 inn   outn              sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08

* ----------------------------------------------------------------------------
* Bank, 1, 2, 4 and 8 units of 10 fF a side, bottom plates on the output
* ----------------------------------------------------------------------------
* An off unit is shorted to its own output, never parked on vss or a fixed
* level. It then holds no charge, and the servo keeps the summing nodes at the
* output level, so switching it in moves none. A unit parked on a fixed level
* holds the output's instantaneous swing, and switching it in mid-cycle leaves
* a differential offset of up to the swing times its share of Cf.
xcp0_0  plp0  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn0_0  pln0  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs0    code0 plp0 pln0 outp outn on0 onb0 vdd vss tia_switch
xp0n   inp   on0   plp0  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0p   inp   onb0  plp0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0n   inn   on0   pln0  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0p   inn   onb0  pln0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcp1_0  plp1  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp1_1  plp1  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_0  pln1  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_1  pln1  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs1    code1 plp1 pln1 outp outn on1 onb1 vdd vss tia_switch
xp1n   inp   on1   plp1  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, as its plate's parasitic sets the offset a step leaves
xp1p   inp   onb1  plp1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1n   inn   on1   pln1  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1p   inn   onb1  pln1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcp2_0  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_1  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_2  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_3  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_0  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_1  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_2  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_3  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs2    code2 plp2 pln2 outp outn on2 onb2 vdd vss tia_switch
xp2n   inp   on2   plp2  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2p   inp   onb2  plp2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2n   inn   on2   pln2  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2p   inn   onb2  pln2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xcp3_0  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_1  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_2  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_3  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_4  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_5  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_6  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_7  plp3  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_0  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_1  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_2  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_3  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_4  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_5  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_6  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_7  pln3  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs3    code3 plp3 pln3 outp outn on3 onb3 vdd vss tia_switch
xp3n   inp   on3   plp3  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, about 5 kOhm at ss_cold with the summing nodes near 0.85 V
xp3p   inp   onb3  plp3  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3n   inn   on3   pln3  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3p   inn   onb3  pln3  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tia_core

* ----------------------------------------------------------------------------
* tia_switch    Break-before-make drive and return of one bank bit
* ----------------------------------------------------------------------------
* A plate goes to its summing node when the bit is set and to its own output
* when it is clear. bitd is the bit through a slow stage. The summing-node
* switches (in tia_core, sized per bit) close only while both are high and
* the return switches only while both are low, so on either edge the plate
* leaves one node before it meets the other.
.subckt tia_switch bit plp pln outp outn on onb vdd vss

* delayed bit
xi1n  bitb  bit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p  bitb  bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n  bitd  bitb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.8  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow stage sets the dead time
xi2p  bitd  bitb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.8  ad=0.24 as=0.24 pd=2.26 ps=2.26

* summing-node enable, bit and bitd
xa1n  onb   bit   an    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2n  an    bitd  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1p  onb   bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2p  onb   bitd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3n  on    onb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3p  on    onb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ drives four switch gates

* return enable, neither bit nor bitd
xo1p  ro    bit   op    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xo2p  op    bitd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xo1n  ro    bit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2n  ro    bitd  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3n  rob   ro    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3p  rob   ro    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* returns to the outputs
xpfn  outp  ro    plp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ shorts a unit, carries no current, minimum size
xpfp  outp  rob   plp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfn  outn  ro    pln   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfp  outn  rob   pln   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tia_switch
