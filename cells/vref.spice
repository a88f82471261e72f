* ----------------------------------------------------------------------------
* vref.spice    Vbe plus PTAT reference, drive current, thresholds
* ----------------------------------------------------------------------------
.subckt vref rep thlo thhi idrv ib vdd vss
xcore rep   thlo  thhi  idrv  vr    vr    ib    vdd   vss   vref_core
.ends vref

* ----------------------------------------------------------------------------
* vref_core    Reference with the OTA loop open
* ----------------------------------------------------------------------------
* The OTA input gate (vs) comes out apart from the node that drives it (vr),
* so vref_loop can break the loop without a probe inside the cell. The vref
* cell joins them.
.subckt vref_core rep thlo thhi idrv vr vs ib vdd vss

* bias mirrors, 1 uA units
xmb0  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ ib diode, long for 1 uA units
xmb1  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb2  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb3  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb4  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb5  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb6  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb7  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb8  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmb9  ib    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn0  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 5 uA to the pfet mirror
xmn1  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn3  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn4  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt0  tail  ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ OTA tail, 2 uA
xmt1  tail  ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp0  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ PTAT pfet mirror diode
xmp1  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp2  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp3  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp4  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58

* vbe
xmq0  ve    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 5 uA PTAT into the PNP
xmq1  ve    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmq2  ve    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmq3  ve    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmq4  ve    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xq1   vss   vss   ve    sky130_fd_pr__pnp_05v5_W0p68L0p68

* ota
* The input pair is nfet because ve reaches 0.88 V cold and the pfet threshold
* is near 1 V.
xm1   od    vs    tail  vss sky130_fd_pr__nfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ tail stays above 0.15 V at ve 0.6 V hot
xm2   pg    ve    tail  vss sky130_fd_pr__nfet_01v8 w=4 l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
xm3   od    od    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xm4   pg    od    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xcc   pg    vr    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                            $ 200 fF Miller, splits the pg and vr poles

* vbe over r, matched to the limiter load
* The units are long so that the threshold unit copies them within 1%, and lvt
* because a long pfet_01v8 would need pg below the OTA's range at 1.62 V.
xmr0  vr    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.8 uA CTAT units, long for matching
xmr1  vr    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2  vr    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr3  vr    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr0  vr    vr1   vss   sky130_fd_pr__res_high_po_0p35 l=10.7   $ six limiter load units
xrr1  vr1   vr2   vss   sky130_fd_pr__res_high_po_0p35 l=10.7
xrr2  vr2   vr3   vss   sky130_fd_pr__res_high_po_0p35 l=10.7
xrr3  vr3   vr4   vss   sky130_fd_pr__res_high_po_0p35 l=10.7
xrr4  vr4   vr5   vss   sky130_fd_pr__res_high_po_0p35 l=10.7
xrr5  vr5   vss   vss   sky130_fd_pr__res_high_po_0p35 l=10.7

* drive current, CTAT plus PTAT
xmd0  idrv  pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 11 uA CTAT
xmd1  idrv  pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2  idrv  pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3  idrv  pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme0  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 8 uA PTAT, flat sum
xme1  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xme2  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xme3  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xme4  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xme5  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xme6  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xme7  idrv  pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58

* thresholds above rep
* Two chain units feed a two-unit nfet diode, and both the source into thhi
* and the return at rep are one-unit copies of it, so rep takes only the
* copies' mismatch.
* The PTAT part enters at the tap and leaves at thlo, so it sets thhi only.
* thlo-rep is then a fixed share of Vbe and thhi-thlo adds a PTAT part,
* which tracks the detector's deficit and gain over temperature.
xmc0  cd    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two chain units, halved below
xmc1  cd    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc0  cd    cd    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=20  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long, 0.25% match at 2.8 uA
xnc3  cd    cd    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=20  ad=1.16 as=1.16 pd=8.58  ps=8.58
xnc1  rep   cd    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=20  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ return at rep
xnc2  cx    cd    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=20  ad=1.16 as=1.16 pd=8.58  ps=8.58
xpc0  cx    cx    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long, low output conductance
xpc1  thhi  cx    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnp   px    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1 uA PTAT
xpp0  px    px    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ strong inversion mirror
xpp1  ta    px    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp2  py    px    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=16  ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp0  py    py    vss   vss sky130_fd_pr__nfet_01v8 w=3 l=16  ad=0.87 as=0.87 pd=6.58  ps=6.58
xnp1  thlo  py    vss   vss sky130_fd_pr__nfet_01v8 w=3 l=16  ad=0.87 as=0.87 pd=6.58  ps=6.58
xra1  thhi  ta    vss   sky130_fd_pr__res_high_po_0p35 l=2.54                                   $ CTAT only
xra2  ta    thlo  vss   sky130_fd_pr__res_high_po_0p35 l=5.32                                   $ CTAT and PTAT
xrb0  thlo  rb0   vss   sky130_fd_pr__res_high_po_0p35 l=17.63                                  $ CTAT only, two by two for area
xrb1  rb0   rep   vss   sky130_fd_pr__res_high_po_0p35 l=17.63
xrb2  thlo  rb1   vss   sky130_fd_pr__res_high_po_0p35 l=17.63
xrb3  rb1   rep   vss   sky130_fd_pr__res_high_po_0p35 l=17.63

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwpg  pg    vss   5f
cwvr  vr    vss   5f
cwid  idrv  vss   20f
cwtl  thlo  vss   10f
cwth  thhi  vss   10f

.ends vref_core
