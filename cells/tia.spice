* ----------------------------------------------------------------------------
* tia.spice    Capacitive-feedback differential TIA with gain bank
* ----------------------------------------------------------------------------
.subckt tia inp inn outp outn code0 code1 code2 code3 ib vdd vss
xcore inp inn inp inn outp outn cmc cmc code0 code1 code2 code3 ib vdd vss tia_core
.ends tia

* ----------------------------------------------------------------------------
* tia_core    Amplifier, CMFB and feedback with both loops open
* ----------------------------------------------------------------------------
* The pair gates (gp, gn) and the folding-source gates (cmg) come out apart
* from the nets that drive them, so tia_loop can break the differential and
* common-mode loops without a probe inside the cell. The tia cell joins them.
.subckt tia_core inp inn gp gn outp outn cmc cmg code0 code1 code2 code3 ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb0  ib    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 10 uA reference diode
xmb1  pb    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 10 uA into the pfet reference
xmb2  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pfet reference diode
xmb3  vbp   ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA for the pfet cascode bias
xmb4  vbp   vbp   pbs   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.46 as=0.46 pd=3.78 ps=3.78   $ cascode replica at the same current density
xrb6  vdd   pbs   vss        sky130_fd_pr__res_high_po_0p35 l=32                                      $ 0.35 V of headroom for the folding sources
xmb5  vbn   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA for the nfet cascode bias
xmb6  vbn   vbn   nbs   vss  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode replica at the same current density
xrb7  nbs   vss   vss        sky130_fd_pr__res_high_po_0p35 l=23                                      $ 0.25 V of headroom for the sinks

* ----------------------------------------------------------------------------
* Common-mode reference, 0.555 vdd
* ----------------------------------------------------------------------------
xrt1  vdd   rt1   vss        sky130_fd_pr__res_high_po_0p35 l=50   $ four units over five gives 0.556
xrt2  rt1   rt2   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrt3  rt2   rt3   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrt4  rt3   vcm   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrb1  vcm   rb1   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrb2  rb1   rb2   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrb3  rb2   rb3   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrb4  rb3   rb4   vss        sky130_fd_pr__res_high_po_0p35 l=50
xrb5  rb4   vss   vss        sky130_fd_pr__res_high_po_0p35 l=50
xcvcm vcm   vss              sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ bypass holds vcm while bank plates switch

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xm1   fn    gp    tail  vss  sky130_fd_pr__nfet_01v8 w=16  l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ 60 uA near weak inversion, small gate for loop gain
xm2   fp    gn    tail  vss  sky130_fd_pr__nfet_01v8 w=16  l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmt   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8 w=24  l=1    ad=6.96 as=6.96 pd=48.6 ps=48.6   $ 12 x reference, 120 uA

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
xm3   fn    cmg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=22  l=0.5  ad=6.38 as=6.38 pd=44.6 ps=44.6   $ 110 uA, set by the CMFB diode
xm4   fp    cmg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=22  l=0.5  ad=6.38 as=6.38 pd=44.6 ps=44.6
xm5   outp  vbp   fn    vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ pfet cascode
xm6   outn  vbp   fp    vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm7   outp  vbn   sn    vss  sky130_fd_pr__nfet_01v8 w=10  l=0.3  ad=2.9  as=2.9  pd=20.6 ps=20.6   $ nfet cascode
xm8   outn  vbn   sp    vss  sky130_fd_pr__nfet_01v8 w=10  l=0.3  ad=2.9  as=2.9  pd=20.6 ps=20.6
xm9   sn    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 40 uA sink
xm10  sp    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* The pair halves whose gates sit on vcm feed the diode that sets the folding
* sources, so a rising output common mode cuts their current.
xmc1  cmd   outp  cta   vss  sky130_fd_pr__nfet_01v8 w=3   l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58   $ moderate inversion, gain against range
xmc2  cmc   vcm   cta   vss  sky130_fd_pr__nfet_01v8 w=3   l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc3  cmc   vcm   ctb   vss  sky130_fd_pr__nfet_01v8 w=3   l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc4  cmd   outn  ctb   vss  sky130_fd_pr__nfet_01v8 w=3   l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc5  cta   ib    vss   vss  sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA tail
xmc6  ctb   ib    vss   vss  sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc7  cmc   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5  ad=0.7  as=0.7  pd=5.38 ps=5.38   $ folding sources run 9 times its current
xmc8  cmd   cmd   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Pseudo-resistors
* ----------------------------------------------------------------------------
xmrp1 prp   outp  outp  outp sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42   $ off at zero Vgs, far above 100 MOhm
xmrp2 prp   inp   inp   inp  sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn1 prn   outn  outn  outn sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn2 prn   inn   inn   inn  sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42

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
xcp0_0  plp0  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn0_0  pln0  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs0    code0 inp inn plp0 pln0 vcm vdd vss tia_switch

xcp1_0  plp1  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp1_1  plp1  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_0  pln1  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn1_1  pln1  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs1    code1 inp inn plp1 pln1 vcm vdd vss tia_switch

xcp2_0  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_1  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_2  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcp2_3  plp2  outp   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_0  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_1  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_2  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xcn2_3  pln2  outn   sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xs2    code2 inp inn plp2 pln2 vcm vdd vss tia_switch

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
xs3    code3 inp inn plp3 pln3 vcm vdd vss tia_switch

* ----------------------------------------------------------------------------
* Wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwip  inp   vss  4f
cwin  inn   vss  4f
cwop  outp  vss  6f
cwon  outn  vss  6f
cwfb1 outp  inp  1f
cwfb2 outn  inn  1f
.ends tia_core

* ----------------------------------------------------------------------------
* tia_switch    Break-before-make switches of one bank bit
* ----------------------------------------------------------------------------
* A plate goes to its summing node when the bit is set and to vcm when it is
* clear. The return switch follows the bit at once and the summing-node switch
* through a slow inverter, so on a rising bit the plate leaves vcm first.
.subckt tia_switch bit inp inn plp pln vcm vdd vss
xi1n  bitb  bit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p  bitb  bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n  bitd  bitb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.8  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow stage delays the summing-node switch
xi2p  bitd  bitb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.8  ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n  bitdb bitd  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p  bitdb bitd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* P side
xpon  inp   bitd  plp   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ with the pfet under 5 kOhm at ss_cold
xpop  inp   bitdb plp   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfn  vcm   bitb  plp   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ return carries no signal, minimum size
xpfp  vcm   bit   plp   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* N side
xnon  inn   bitd  pln   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop  inn   bitdb pln   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfn  vcm   bitb  pln   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfp  vcm   bit   pln   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tia_switch
