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
xmn0  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 4 uA to the pfet mirror
xmn1  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn3  pb    ib    vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp0  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=10  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong inversion, 0.4% match
xmp1  nd    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=10  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 2 uA into the sink diode
xnd0  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode of eight 0.25 uA sink units
xnd1  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd6  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd7  nd    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-wave peak followers
* Each follower sits in an isolated p-well tied to its source, so the held
* level follows the gate peak without body effect.
xfp   vdd   inp   hp    hp  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 10 um2, light gate load on the TIA
xfn   vdd   inn   hn    hn  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsp   hp    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.25 uA droop
xsn   hn    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xchp  hp    vss   sky130_fd_pr__cap_mim_m3_1 w=18 l=18                                            $ with the level-shift gate, settles in 8 clocks
xchn  hn    vss   sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* hold coupling
* The capacitor between the hold nodes shares each half's recharge with the
* other node, so the droop between peaks is that of a full-wave detector, while
* the two held levels stay apart at DC and a differential offset cancels in
* their mean.
xchd  hp    hn    sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                            $ 4 pF, about 6 mV droop between peaks

* replica followers on the input common mode
xra   inp   cm    vss   sky130_fd_pr__res_high_po_0p35 l=500                                  $ 0.5 MOhm, light load on the TIA
xrb   inn   cm    vss   sky130_fd_pr__res_high_po_0p35 l=500
xcm   cm    vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                            $ 450 fF, filters the second harmonic
xfr0  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ sixteen units, each at the follower current
xfr1  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr2  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr3  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr4  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr5  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr6  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr7  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr8  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr9  vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr10 vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr11 vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr12 vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr13 vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr14 vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfr15 vdd   cm    hr    hr  sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsr0  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr3  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr4  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr5  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr6  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr7  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr8  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr9  hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr10 hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr11 hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr12 hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr13 hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr14 hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr15 hr    nd    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58
xchr  hr    vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                            $ 450 fF, quiet replica level

* level shift
* The pfet followers lift both paths by the same Vgs, so the comparators get
* nfet inputs, and they keep the averaging current and the threshold return
* off the hold capacitors and the replica.
xlp   dp    hp    sp    sp  sky130_fd_pr__pfet_01v8_lvt w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58 $ 1600 um2, own n-well
xln   dn    hn    sn    sn  sky130_fd_pr__pfet_01v8_lvt w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58
xlr0  dr    hr    rep   rep sky130_fd_pr__pfet_01v8_lvt w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58
xlr1  dr    hr    rep   rep sky130_fd_pr__pfet_01v8_lvt w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58
xup0  sp    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=10  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA each
xup1  sn    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=10  ad=2.32 as=2.32 pd=16.58 ps=16.58
xup2  rep   pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=10  ad=2.32 as=2.32 pd=16.58 ps=16.58
xup3  rep   pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=10  ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up keepers
* A level-shift follower that starts with its source below its gate stays off,
* because its gate and n-well capacitance lifts the hold node with the source
* faster than the 0.25 uA sink can pull it down. Each follower's drain current
* is therefore compared with 1 uA, and a follower carrying less pulls its gate
* node down until it conducts. In normal operation the keepers are off.
xdp   dp    dp    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ drain sense, lvt for the shift's headroom
xdn   dn    dn    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdr0  dr    dr    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdr1  dr    dr    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkp0  kp    dp    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 uA against 1 uA
xkn0  kn    dn    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkr0  kr    dr    vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkp1  kp    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=10  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1 uA reference
xkn1  kn    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=10  ad=0.58 as=0.58 pd=4.58  ps=4.58
xkr1  kr    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=10  ad=0.58 as=0.58 pd=4.58  ps=4.58
xkp2  hp    kp    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ pull-down, off in operation
xkn2  hn    kn    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
xkr2  hr    kr    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58

* mean of the two shifted peaks
xrp   sp    pk    vss   sky130_fd_pr__res_high_po_0p35 l=26                                   $ 28 kOhm
xrn   sn    pk    vss   sky130_fd_pr__res_high_po_0p35 l=26

* ----------------------------------------------------------------------------
* wire loads (estimated, drop when drawn)
* ----------------------------------------------------------------------------
cwpk  pk    vss   10f
cwrp  rep   vss   10f

.ends peakdet
