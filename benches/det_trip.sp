* ----------------------------------------------------------------------------
* det_trip.sp    Window detector trip amplitudes on a slow AM ramp
* ----------------------------------------------------------------------------
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice

* amplitude ramp in Vppd, starting after 1 us
.param a0    = 0.38
.param slope = 0.05e6

* supply
vsup  vsup  0     {vdd}
rsup  vsup  vdd   2

* bias, unused outputs into diode loads
xbias vdd   0     ibt   ibm   ibk   ibr  ibl ibh ibs bias
xdt   ibt   ibt   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm   ibm   ibm   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds   ibs   ibs   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TIA stand-in, AM sine at 0.555 vdd through its output resistance
bsp   sp    0     v=0.555*{vdd} + 0.25*({a0}+{slope}*max(time-1u,0))*sin(2*3.14159265*10e6*time)
bsn   sn    0     v=0.555*{vdd} - 0.25*({a0}+{slope}*max(time-1u,0))*sin(2*3.14159265*10e6*time)
rsp   sp    inp   3k
rsn   sn    inn   3k

* detector chain with the limiter idrv termination
xpk   inp   inn   pk    rep   ibk  vdd 0 peakdet
xvr   rep   thlo  thhi  idrv  ibr  vdd 0 vref
xmd0  idrv  idrv  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1  idrv  idrv  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo   thlo  pk    below ibl   vdd  0 comparator
xhi   pk    thhi  above ibh   vdd  0 comparator
cblo  below 0     5f
cbhi  above 0     5f

* half-supply reference for the edges
rmid1 vdd   mid   100k
rmid2 mid   0     100k

.save v(below) v(above) v(mid) v(pk) v(rep) v(thlo) v(thhi)

.control
set num_threads=1
tran 1n 8u

* start state, below high and above low
meas tran below_start find v(below) at=0.9u
meas tran above_start find v(above) at=0.9u
print below_start above_start

* trip times to amplitudes
meas tran tlo when v(below)=v(mid) fall=1
meas tran thi when v(above)=v(mid) rise=1
let trip_lo_vppd = 0.38 + 0.05e6*(tlo-1u)
let trip_hi_vppd = 0.38 + 0.05e6*(thi-1u)
let trip_ratio   = trip_hi_vppd/trip_lo_vppd
print trip_lo_vppd trip_hi_vppd trip_ratio
.endc
.end
