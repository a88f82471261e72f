* ----------------------------------------------------------------------------
* limiter_drive.sp    Limiter drive swing, lag and gain at 10 MHz
* ----------------------------------------------------------------------------
.include ../cells/limiter.spice
.include ../cells/vref.spice
.include ../cells/peakdet.spice
.include ../cells/bias.spice
.include ../cells/slicer.spice
.include models/bvd_resonator.spice
.include models/flop_load.spice

.param vin = 0.6
.param rtia = 3k

* supply
vsup  vsup  0     {vdd}
rsup  vsup  vdd   2
vlim  vdd   vdl   0

* bias and reference, unused bias outputs into diode loads
xbias vdd   0     ibt   ib    ibk   ibr  ibl ibh ibs bias
xvr   rep   thlo  thhi  idrv  ibr   vdd  0   vref
xdt   ibt   ibt   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl   ibl   ibl   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdh   ibh   ibh   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TIA stand-in, 0.6 Vppd at 0.555 vdd through its output resistance
vcm   cm    0     {0.555*vdd}
vsp   sp    cm    dc 0 sin(0 {vin/4}  10meg) ac  0.5
vsn   sn    cm    dc 0 sin(0 {-vin/4} 10meg) ac -0.5
rsp   sp    inp   {rtia}
rsn   sn    inn   {rtia}

* limiter with resonator, slicer and detector loads
vidrv idrv  idrl  0
xlim  inp   inn   limp limn drvp drvn ib idrl vdl 0 limiter
xres  drvp  drvn  cm   cm   bvd_resonator
xslc  limp  limn  clk  ibs  vdd  0 slicer
xff   clk   vdd   0    flop_load
xpk   inp   inn   pk   rep  ibk  vdd  0 peakdet

.save v(inp) v(inn) v(limp) v(limn) v(drvp) v(drvn) i(vlim) i(vidrv) v(xlim.tail1) v(ib)

.control
set num_threads=1

* operating point
op
let tail1_v = v(xlim.tail1)
let input_cm_v = v(ib)
print tail1_v input_cm_v

* small-signal gain at 10 MHz
ac lin 1 10meg 10meg
let gain = v(drvp,drvn)/v(inp,inn)
let gain_ss = mag(gain)
let gain_lag_deg = -180/3.14159265*ph(gain)
print gain_ss gain_lag_deg

* large signal, ten periods after the resonator settles
tran 0.2n 2.5u 1.5u 0.2n
meas tran idd avg i(vlim) from=1.5u to=2.5u
meas tran idrv_a avg i(vidrv) from=1.5u to=2.5u
let idrv_ua = 1e6*idrv_a
print idrv_ua
let current_ua = 1e6*idd + 10 + idrv_ua
print current_ua
linearize v(inp) v(inn) v(drvp) v(drvn) v(limp) v(limn)

* fundamentals, positive phase is lag
let w  = 2*3.14159265*10e6
let vc = cos(w*time)
let vs = sin(w*time)
let vi = v(inp)-v(inn)
let vo = v(drvp)-v(drvn)
let vl = v(limp)-v(limn)
let zi = 2*mean(vi*vc) + j(2*mean(vi*vs))
let zo = 2*mean(vo*vc) + j(2*mean(vo*vs))
let zl = 2*mean(vl*vc) + j(2*mean(vl*vs))
let in_vppd    = 2*mag(zi)
let drive_vppd = 2*mag(zo)
let lim_vppd   = 2*mag(zl)
let lag_deg    = 180/3.14159265*ph(zo/zi)
print in_vppd drive_vppd lim_vppd lag_deg
.endc
.end
