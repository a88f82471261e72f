* ----------------------------------------------------------------------------
* peakdet.spice    Full-wave peak detector with replica level
* ----------------------------------------------------------------------------
.subckt peakdet inp inn pk rep ib vdd vss

* bias, 1 uA units
xmb0  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ ib diode, ten units
xmb1  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb2  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb3  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb4  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb5  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb6  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb7  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb8  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb9  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58

* peak followers
xm1   vdd   inp   pk    vss sky130_fd_pr__nfet_01v8 w=20 l=2   ad=5.8 as=5.8 pd=40.58 ps=40.58  $ W L 40 um2 for 0.5 mV sigma
xm2   vdd   inn   pk    vss sky130_fd_pr__nfet_01v8 w=20 l=2   ad=5.8 as=5.8 pd=40.58 ps=40.58
xms1  pk    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 1 uA droop, settles in 8 clocks
xch   pk    vss   sky130_fd_pr__cap_mim_m3_1 w=61 l=61                                            $ 7.4 pF, 1.5% ripple

* replica follower on the input common mode
xra   inp   cm    vss   sky130_fd_pr__res_high_po_0p35 l=500                                  $ 0.5 MOhm, light load on the TIA
xrb   inn   cm    vss   sky130_fd_pr__res_high_po_0p35 l=500
xcm   cm    vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                            $ 450 fF, filters the second harmonic
xm3   vdd   cm    rep   vss sky130_fd_pr__nfet_01v8 w=20 l=2   ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to the peak followers
xmr   rep   ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 1 uA, always on

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwpk  pk    vss   10f
cwrp  rep   vss   10f

.ends peakdet
