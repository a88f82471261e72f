* ----------------------------------------------------------------------------
* bias.spice    Beta-multiplier current reference
* ----------------------------------------------------------------------------
.subckt bias vdd vss ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc

* core
xmn1  n1  n1  vss vss sky130_fd_pr__nfet_01v8 w=40  l=1 nf=4  ad=5.8  as=8.7  pd=41.16 ps=61.74  $ W/L 40, weak inversion at 5 uA
xmn2  x   n1  src vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9  $ 8 x mn1, n Vt ln 8 across r1
xmc2  n2  cas x   vss sky130_fd_pr__nfet_01v8 w=40  l=1 nf=4  ad=5.8  as=8.7  pd=41.16 ps=61.74  $ cascode, keeps DIBL of mn2 off the supply
xmp1  n1  n2  vdd vdd sky130_fd_pr__pfet_01v8 w=16  l=2 nf=2  ad=2.32 as=4.64 pd=20.58 ps=41.16  $ W/L 8 keeps n2 high at ss_cold
xmp2  n2  n2  vdd vdd sky130_fd_pr__pfet_01v8 w=16  l=2 nf=2  ad=2.32 as=4.64 pd=20.58 ps=41.16
xr1   src vss vss     sky130_fd_pr__res_high_po_0p35 l=12.5                              $ about 13 kOhm for 5 uA

* cascode bias
xmp3  cas n2  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=2       ad=1.16 as=1.16 pd=8.58  ps=8.58   $ quarter of the core current
xmc3  cas cas vss vss sky130_fd_pr__nfet_01v8 w=1   l=4       ad=0.29 as=0.29 pd=2.58  ps=2.58   $ about 0.8 V, leaves mn2 0.1 V

* start-up
xms1  st1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8      ad=0.12 as=0.12 pd=1.42  ps=1.42   $ stacked pull-up, about 0.5 uA
xms2  st2 vss st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8      ad=0.12 as=0.12 pd=1.42  ps=1.42
xms3  st  vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8      ad=0.12 as=0.12 pd=1.42  ps=1.42
xms4  st  n1  vss vss sky130_fd_pr__nfet_01v8 w=20  l=1       ad=5.8  as=5.8  pd=41.16 ps=41.16  $ sinks 4 x the pull-up once n1 is up
xms5  n2  st  vss vss sky130_fd_pr__nfet_01v8 w=1   l=1       ad=0.29 as=0.29 pd=2.58  ps=2.58   $ pulls the pfet gates out of the zero state

* outputs
xmo1a ib_tia   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo1b ib_tia   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo2a ib_lim   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo2b ib_lim   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo3a ib_pkd   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo3b ib_pkd   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo4a ib_ref   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo4b ib_ref   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo5a ib_cmplo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo5b ib_cmplo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo6a ib_cmphi n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo6b ib_cmphi n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo7a ib_slc   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
xmo7b ib_slc   n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=20.58 ps=41.16
.ends bias
