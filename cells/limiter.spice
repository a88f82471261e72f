* ----------------------------------------------------------------------------
* limiter.spice    Two-stage resistively loaded limiter
* ----------------------------------------------------------------------------

* stage-2 load length
* loop_open's drive source takes this length too, so that it keeps standing
* for the drive's output resistance when the loads change.
.param limiter_load_l = 14

.subckt limiter inp inn limp limn drvp drvn ib idrv vdd vss

* input coupling
* Top plates face the pair gates, so the bottom-plate parasitic hangs on the
* TIA outputs and not on the gates.
xccp  gp    inp   sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                              $ 0.9 pF, eleven times the 80 fF gate load
xccn  gn    inn   sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrgp1 ib    rgp1  vss   sky130_fd_pr__res_high_po_0p35 l=200                                        $ 4 x 0.2 MOhm, corner 200 kHz, 0.8 us
xrgp2 rgp1  rgp2  vss   sky130_fd_pr__res_high_po_0p35 l=200
xrgp3 rgp2  rgp3  vss   sky130_fd_pr__res_high_po_0p35 l=200
xrgp4 rgp3  gp    vss   sky130_fd_pr__res_high_po_0p35 l=200
xrgn1 ib    rgn1  vss   sky130_fd_pr__res_high_po_0p35 l=200
xrgn2 rgn1  rgn2  vss   sky130_fd_pr__res_high_po_0p35 l=200
xrgn3 rgn2  rgn3  vss   sky130_fd_pr__res_high_po_0p35 l=200
xrgn4 rgn3  gn    vss   sky130_fd_pr__res_high_po_0p35 l=200

* input common mode
* The bias current runs through a replica of one pair device over a resistor,
* so the stage-1 tail sits at about that resistor's drop whatever the
* threshold. The drop is PTAT, as the tail's saturation voltage is.
xmcm  ib    ib    vcms  vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ half a pair device at about half its current
xrcm  vcms  vss   vss   sky130_fd_pr__res_high_po_0p35 l=25                                         $ 25.8 kOhm, tail 0.27 V, 0.2 V at ss_cold

* bias mirrors, 10 uA per unit
* Both tails follow idrv, which is Vref over R, so the first stage swing and the
* drive hold over temperature. A PTAT first stage let the drive fall 10% cold.
xmt1  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ stage 1 tail, 2:1 from idrv
xmt2  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt3  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt4  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmd0  idrv  idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ idrv diode, 2 units
xmd1  idrv  idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt5  tail2 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ stage 2 tail, 1:1 with idrv
xmt6  tail2 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58

* stage 1
xm1   limn  gp    tail1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ moderate inversion, gm/Id 22 at 20 uA
xm2   limp  gn    tail1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr1   vdd   limn  vss   sky130_fd_pr__res_high_po_0p35 l=25.2                                       $ 26 kOhm, 1 V swing at 40 uA, stage 2 tail keeps 0.4 V at ss_cold
xr2   vdd   limp  vss   sky130_fd_pr__res_high_po_0p35 l=25.2

* phase network
* A lag-lead section on the stage-1 outputs and a pole at the stage-2 gates.
* The lag peaks near 10 MHz, so it moves only about 8 degrees when the poly
* and MIM corners move every time constant by +-20%. Two plain poles moved 20.
xrzp  limp  zp    vss   sky130_fd_pr__res_high_po_0p35 l=20.6                                       $ 21.5 kOhm, sets the zero
xrzn  limn  zn    vss   sky130_fd_pr__res_high_po_0p35 l=20.6
xc1   zp    zn    sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4                                          $ 316 fF across the pair
xr7   limp  rcp   vss   sky130_fd_pr__res_high_po_0p35 l=160                                        $ 160 kOhm
xr8   limn  rcn   vss   sky130_fd_pr__res_high_po_0p35 l=160
xc2   rcp   rcn   sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3                                            $ 40 fF, with the stage-2 gates; trims the lag

* stage 2
* The swing is idrv times the load, and idrv is Vref over a matched res_high_po,
* so the drive holds over the poly corner only while these loads keep w=0.35.
xm3   drvn  rcp   tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ near weak inversion for a sharp limit
xm4   drvp  rcn   tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr5   vdd   drvn  vss   sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}                           $ 15.1 kOhm, sets 0.70 Vppd fundamental
xr6   vdd   drvp  vss   sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwgp  gp    vss   2f
cwgn  gn    vss   2f
cwlp  limp  vss   5f
cwln  limn  vss   5f
cwzp  zp    vss   2f
cwzn  zn    vss   2f
cwcp  rcp   vss   2f
cwcn  rcn   vss   2f
cwdp  drvp  vss   10f
cwdn  drvn  vss   10f

.ends limiter
