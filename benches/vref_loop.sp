* ----------------------------------------------------------------------------
* vref_loop.sp    Phase margin of the reference V-to-I loop
* ----------------------------------------------------------------------------
.include ../cells/vref.spice
.include ../cells/peakdet.spice
.include ../cells/bias.spice

* supply
vsup  vsup  0     {vdd}
rsup  vsup  vdd   2

* bias, unused outputs into diode loads
xbias vdd   0     ibt   ibm   ibk   ibr  ibl ibh ibs bias
xdt   ibt   ibt   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm   ibm   ibm   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl   ibl   ibl   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdh   ibh   ibh   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds   ibs   ibs   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector at the TIA common mode for the replica level
vcm   cm    0     {0.555*vdd}
rsp   cm    inp   3k
rsn   cm    inn   3k
xpk   inp   inn   pk    rep   ibk  vdd 0 peakdet

* reference core with the limiter idrv termination and comparator gates
xvr   rep   thlo  thhi  idrv  vr   vs   ibr  vdd 0 vref_core
xmd0  idrv  idrv  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1  idrv  idrv  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctlo  thlo  0     4p
cthi  thhi  0     4p

* Tian probe, OTA input gate against the node that drives it
vloop vr    vs    dc 0 ac 0
iinj  0     vr    dc 0 ac 0

.control
set num_threads=1

* voltage injection
alter vloop acmag=1
ac dec 40 1k 1g
let vx1 = v(vr)
let ix1 = i(vloop)

* current injection
alter vloop acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let vx2 = v(vr)
let ix2 = i(vloop)

* loop gain and margin
let t     = -1/(1-1/(2*(ac1.ix1*vx2-ac1.vx1*ix2)+ac1.vx1+ix2))
let t_db  = db(t)
let t_deg = 180/3.14159265*cph(t)
meas ac dc_gain_db find t_db at=1k
meas ac dc_phase_deg find t_deg at=1k
meas ac f_unity when t_db=0 fall=1
meas ac ph_unity find t_deg at=f_unity
let pm_deg = 180 + ph_unity
print dc_gain_db dc_phase_deg f_unity pm_deg
.endc
.end
