* ----------------------------------------------------------------------------
* slicer.spice    Differential-to-CMOS clock slicer
* ----------------------------------------------------------------------------
.subckt slicer inp inn clk ib vdd vss

* bias
xmb    ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes 10 uA from bias
xmbp   pb   ib   vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb   pb   pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc   pc   ib   vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA for the cascode gate
xmpc   pc   pc   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58 ps=1.58  $ low W/L drops pc to leave the sources 0.2 V

* input pair
* Limiter outputs sit near vdd - 0.3 V, so the pair folds into pfet
* cascodes instead of driving a pfet mirror it has no headroom for.
xmt1   tail ib   vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 2 x 10 uA
xmt2   tail ib   vss  vss sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1   f1   inp  tail vss sky130_fd_pr__nfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2   f2   inn  tail vss sky130_fd_pr__nfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folded cascode
xms1a  f1   pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA per side, equal to the tail
xms1b  f1   pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2a  f2   pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2b  f2   pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1   m1   pc   f1   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2   out  pc   f2   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1   m1   m1   vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2   out  m1   vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock drivers
xmn3   mid  out  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3   mid  out  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xmn4   clk  mid  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four clock pins and wire
xmp4   clk  mid  vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cw1    out  vss  2f
cw2    clk  vss  10f
.ends slicer
