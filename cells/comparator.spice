* ----------------------------------------------------------------------------
* comparator.spice    Continuous-time comparator with CMOS output
* ----------------------------------------------------------------------------
.subckt comparator inp inn out ib vdd vss

* bias, 5 uA units
xmb0  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ ib diode, two units
xmb1  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmt   tail  ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 5 uA tail
xml   o2    ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 5 uA second-stage load

* input pair and mirror
* Both inputs sit near 1 V after the detector's level shift, so the pair is
* nfet. The mirror is lvt to leave the pair in saturation at 1.62 V.
xm1   od    inp   tail  vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 400 um2, 0.24 mV pair sigma
xm2   o1    inn   tail  vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3   od    od    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2, strong inversion
xm4   o1    od    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gain stage
xm5   o2    o1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ small gate on o1

* output buffer
xi1p  o3    o2    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xi1n  o3    o2    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p  o4    o3    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xi2n  o4    o3    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p  out   o4    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the bridge and route
xi3n  out   o4    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwo1  o1    vss   2f
cwot  out   vss   10f

.ends comparator
