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
* Bank, 1, 2, 4 and 8 units of 10 fF a side, both plates switched
* ----------------------------------------------------------------------------
* Each unit's bottom plate (pa) meets its output and its top plate (pb) its
* summing node, each through a transmission gate. An off unit has both plates
* parked on cms, the output common mode, so it holds no charge and its plates
* load neither the summing node nor the output with feedback. The summing
* node keeps its charge through every step. A bit going in joins the summing
* node with an uncharged plate before its bottom plate leaves cms for the
* output. A bit going out moves its bottom plate from the output to cms while
* its top plate still holds the summing node's charge, and only then takes the
* top plate off. The two halves' bottom plates reach cms at once from opposite
* sides of the swing, so their charges cancel there. A top plate that left the
* summing node at the swing's peak with its bottom plate on the output would
* take the peak times the unit with it (Design failures, note 66).
xcp0_0  pbp0  pap0   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn0_0  pbn0  pan0   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs0    code0 pbp0 pbn0 cms on0 onb0 ao0 aob0 ka0 kab0 vdd vss tia_switch
xp0n   inp   on0   pbp0  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0p   inp   onb0  pbp0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0n   inn   on0   pbn0  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0p   inn   onb0  pbn0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0pn  outp  ao0   pap0  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ output side, alike the summing side: the two in series set the bank's phase
xa0pp  outp  aob0  pap0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0nn  outn  ao0   pan0  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0np  outn  aob0  pan0  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq0pn  cms   ka0   pap0  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ bottom-plate park, minimum size like the top-plate parks
xq0pp  cms   kab0  pap0  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq0nn  cms   ka0   pan0  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq0np  cms   kab0  pan0  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcp1_0  pbp1  pap1   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp1_1  pbp1  pap1   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_0  pbn1  pan1   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_1  pbn1  pan1   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs1    code1 pbp1 pbn1 cms on1 onb1 ao1 aob1 ka1 kab1 vdd vss tia_switch
xp1n   inp   on1   pbp1  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, as its plate's parasitic sets the offset a step leaves
xp1p   inp   onb1  pbp1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1n   inn   on1   pbn1  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1p   inn   onb1  pbn1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1pn  outp  ao1   pap1  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1pp  outp  aob1  pap1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1nn  outn  ao1   pan1  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1np  outn  aob1  pan1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1pn  cms   ka1   pap1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1pp  cms   kab1  pap1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1nn  cms   ka1   pan1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1np  cms   kab1  pan1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcp2_0  pbp2  pap2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_1  pbp2  pap2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_2  pbp2  pap2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_3  pbp2  pap2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_0  pbn2  pan2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_1  pbn2  pan2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_2  pbn2  pan2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_3  pbn2  pan2   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs2    code2 pbp2 pbn2 cms on2 onb2 ao2 aob2 ka2 kab2 vdd vss tia_switch
xp2n   inp   on2   pbp2  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2p   inp   onb2  pbp2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2n   inn   on2   pbn2  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2p   inn   onb2  pbn2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2pn  outp  ao2   pap2  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2pp  outp  aob2  pap2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2nn  outn  ao2   pan2  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2np  outn  aob2  pan2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2pn  cms   ka2   pap2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2pp  cms   kab2  pap2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2nn  cms   ka2   pan2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2np  cms   kab2  pan2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcp3_0  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_1  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_2  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_3  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_4  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_5  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_6  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp3_7  pbp3  pap3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_0  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_1  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_2  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_3  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_4  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_5  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_6  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn3_7  pbn3  pan3   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs3    code3 pbp3 pbn3 cms on3 onb3 ao3 aob3 ka3 kab3 vdd vss tia_switch
xp3n   inp   on3   pbp3  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, about 5 kOhm at ss_cold with the summing nodes near 0.85 V
xp3p   inp   onb3  pbp3  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3n   inn   on3   pbn3  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3p   inn   onb3  pbn3  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3pn  outp  ao3   pap3  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3pp  outp  aob3  pap3  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3nn  outn  ao3   pan3  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3np  outn  aob3  pan3  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3pn  cms   ka3   pap3  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3pp  cms   kab3  pap3  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3nn  cms   ka3   pan3  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3np  cms   kab3  pan3  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends tia_core

* ----------------------------------------------------------------------------
* tia_switch    Four-phase drive and parking of one bank bit
* ----------------------------------------------------------------------------
* b1, b2 and b3 are the bit through three delay stages. From the four, each
* plate's two gates are break-before-make and the plates move in order:
*   bit rising:  pb leaves the park (b0), pb meets the summing node (b1),
*                pa leaves the park (b2), pa meets the output (b3);
*   bit falling: pa leaves the output (b0), pa meets the park (b1),
*                pb leaves the summing node (b2), pb meets the park (b3).
* So on = b1 or b2, ao = b0 and b3, the pa park = not (b1 and b2) and the pb
* park = not (b0 or b3). The middle stage is fast on a rising bit and slow on
* a falling one (tt, ss_cold, ff_hot, schematic): a rising bit's plates reach
* the output 11, 14 and 11 ns after its edge, and a falling bit's top plate
* leaves 44, 76 and 32 ns after it. Every plate that moves on a code step
* with or against the swing kicks the summing node, so a falling bit's top
* plate leaves only after its own bottom plate has reached the park and after
* every rising bit has reached the output, and the TIA has settled both
* kicks; it then takes no more than the summing node's own swing.
.subckt tia_switch bit pbp pbn prk on onb ao aob ka kab vdd vss

* delay stages, each a slow inverter into gate loads and a restoring one
xd1n  s1    bit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long devices into gate loads set 4 to 12 ns
xd1p  s1    bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26   $ half the length of the nfet for a similar rise
xc1n  vss   s1    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nfet and pfet gate loads, so the load holds over the swing
xc1p  vdd   s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1n  b1    s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe1p  b1    s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n  s2    b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ short: a rising bit reaches the output within 11 to 15 ns
xd2p  s2    b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4    ad=0.24 as=0.24 pd=2.26 ps=2.26   $ long: a falling bit waits 27 to 65 ns before its top plate leaves
xc2n  vss   s2    vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four times the load
xc2p  vdd   s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2n  b2    s2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2p  b2    s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n  s3    b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p  s3    b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xc3n  vss   s3    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3p  vdd   s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3n  b3    s3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe3p  b3    s3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* summing-node enable, b1 or b2
xg1n  onb   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2n  onb   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1p  onb   b1    gp1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg2p  gp1   b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg3n  on    onb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg3p  on    onb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ drives four switch gates

* output enable, b0 and b3
xh1n  aob   bit   hn1   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh2n  hn1   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh1p  aob   bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh2p  aob   b3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh3n  ao    aob   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh3p  ao    aob   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ drives four switch gates

* pa park, not (b1 and b2), driven like the enables above: each enable line
* carries 60 to 100 fF of wiring in the drawn core, and a slow edge there would
* let a plate's two gates overlap
xk1n  ka    b1    kn1   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk2n  kn1   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk1p  ka    b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk2p  ka    b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk3n  kab   ka    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk3p  kab   ka    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* pb park, not (b0 or b3)
xm1p  kb    bit   mp1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm2p  mp1   b3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm1n  kb    bit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2n  kb    b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3n  kbb   kb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3p  kbb   kb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* top-plate parks, minimum size: they carry only the charge of the summing
* node's swing, and what they inject lands on the top plate
xqbp  prk   kb    pbp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbpb prk   kbb   pbp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbn  prk   kb    pbn   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbnb prk   kbb   pbn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tia_switch
