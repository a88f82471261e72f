* ----------------------------------------------------------------------------
* comparator.spice    Continuous-time comparator with CMOS output
* ----------------------------------------------------------------------------
.subckt comparator inp inn out ib vdd vss

* bias, 5 uA units
xmb0  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ ib diode, two units
xmb1  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmb2  pbc   ib    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp0  pbc   pbc   vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp1  tail  pbc   vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 5 uA tail
xmp2  o2    pbc   vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 5 uA second-stage load

* input pair
* Inputs sit near 0.3 V at 1.62 V and -40 C, so the pair is pfet and short.
xm1   od    inp   tail  vdd sky130_fd_pr__pfet_01v8 w=40 l=1  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ W L 40 um2 for 0.9 mV sigma
xm2   o1    inn   tail  vdd sky130_fd_pr__pfet_01v8 w=40 l=1  ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3   od    od    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xm4   o1    od    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58

* gain stage
xm5   o2    o1    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  $ two units at 5 uA match the load density
xm6   o2    o1    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58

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
