* ----------------------------------------------------------------------------
* limiter.spice    Two-stage resistively loaded limiter
* ----------------------------------------------------------------------------
.subckt limiter inp inn limp limn drvp drvn ib idrv vdd vss

* bias mirrors, 10 uA per unit
* Both tails follow idrv, which is Vref over R, so the first stage swing and the
* drive hold over temperature. A PTAT first stage let the drive fall 10% cold.
xmb0  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ terminates ib
xmt1  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ stage 1 tail, 2:1 from idrv
xmt2  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt3  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt4  tail1 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmd0  idrv  idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ idrv diode, 2 units
xmd1  idrv  idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt5  tail2 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ stage 2 tail, 1:1 with idrv
xmt6  tail2 idrv  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58

* stage 1
xm1   limn  inp   tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ weak inversion for gain, small gate load on the TIA
xm2   limp  inn   tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr1   vdd   limn  vss   sky130_fd_pr__res_high_po_0p35 l=14                                         $ 14.9 kOhm, 0.6 V swing at 40 uA
xr2   vdd   limp  vss   sky130_fd_pr__res_high_po_0p35 l=14

* phase network
* Two tapered sections give about 80 degrees for half the loss of a single pole,
* and the second section's high impedance keeps it from loading the first.
xr3   limp  rap   vss   sky130_fd_pr__res_high_po_0p35 l=30                                         $ 31 kOhm
xr4   limn  ran   vss   sky130_fd_pr__res_high_po_0p35 l=30
xc1   rap   ran   sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                                $ 162 fF across the pair
xr7   rap   rcp   vss   sky130_fd_pr__res_high_po_0p35 l=80                                         $ 81 kOhm
xr8   ran   rcn   vss   sky130_fd_pr__res_high_po_0p35 l=80
xc2   rcp   rcn   sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6                                            $ 63 fF, trims the lag

* stage 2
* The swing is idrv times the load, and idrv is Vref over a matched res_high_po,
* so the drive holds over the poly corner only while these loads keep w=0.35.
xm3   drvn  rcp   tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide for a sharp limit at low input
xm4   drvp  rcn   tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr5   vdd   drvn  vss   sky130_fd_pr__res_high_po_0p35 l=10.4                                       $ 11.3 kOhm, sets 0.52 Vppd fundamental
xr6   vdd   drvp  vss   sky130_fd_pr__res_high_po_0p35 l=10.4

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwlp  limp  vss   5f
cwln  limn  vss   5f
cwap  rap   vss   2f
cwan  ran   vss   2f
cwcp  rcp   vss   2f
cwcn  rcn   vss   2f
cwdp  drvp  vss   10f
cwdn  drvn  vss   10f

.ends limiter
