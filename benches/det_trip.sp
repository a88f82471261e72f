* ----------------------------------------------------------------------------
* det_trip.sp    Window detector trip amplitudes on a slow AM ramp
* ----------------------------------------------------------------------------
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice

* amplitude triangle in Vppd from 1 us, and the input's DC differential offset
.param a0    = 0.40
.param a1    = 0.72
.param slope = 0.03e6
.param vos   = 0

* supply
vsup  vsup  0     {vdd}
rsup  vsup  vdd   2

* bias, unused outputs into diode loads
xbias vdd   0     ibt   ibm   ibk   ibr  ibl ibh ibs bias
xdt   ibt   ibt   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm   ibm   ibm   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds   ibs   ibs   0     0     sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TIA stand-in, AM sine at 0.555 vdd through its output resistance
bamp  amp   0     v={a1}-abs({a1}-{a0}-{slope}*max(time-1u,0))
bsp   sp    0     v=0.555*{vdd} + {vos}/2 + 0.25*v(amp)*sin(2*3.14159265*10e6*time)
bsn   sn    0     v=0.555*{vdd} - {vos}/2 - 0.25*v(amp)*sin(2*3.14159265*10e6*time)
rsp   sp    inp   3k
rsn   sn    inn   3k

* detector chain with the limiter idrv termination
* The 0 V source reads the net current from vref into rep.
xpk   inp   inn   pk    rep   ibk  vdd 0 peakdet
vrep  rep   repv  0
xvr   repv  thlo  thhi  idrv  ibr  vdd 0 vref
xmd0  idrv  idrv  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1  idrv  idrv  0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo   thlo  pk    below ibl   vdd  0 comparator
xhi   pk    thhi  above ibh   vdd  0 comparator
cblo  below 0     5f
cbhi  above 0     5f

* half-supply reference for the edges
rmid1 vdd   mid   100k
rmid2 mid   0     100k

.control
set num_threads=1

* Each trip is the mean of its rising and falling crossings, which cancels the
* comparator and detector lag to first order. Both crossings are printed.
foreach offset 0 0.03
  alterparam vos = $offset
  reset
  save v(below) v(above) v(mid) v(amp) i(vrep)
  tran 1n 23u 0 1n

  * start state, below high and above low
  meas tran below_start find v(below) at=0.9u
  meas tran above_start find v(above) at=0.9u
  meas tran rep_current avg i(vrep) from=2u to=3u

  * crossings on the way up and down
  meas tran tlo_up when v(below)=v(mid) fall=1
  meas tran thi_up when v(above)=v(mid) rise=1
  meas tran thi_dn when v(above)=v(mid) fall=1
  meas tran tlo_dn when v(below)=v(mid) rise=1
  meas tran lo_up find v(amp) at=tlo_up
  meas tran hi_up find v(amp) at=thi_up
  meas tran hi_dn find v(amp) at=thi_dn
  meas tran lo_dn find v(amp) at=tlo_dn
  let alo = (lo_up + lo_dn)/2
  let ahi = (hi_up + hi_dn)/2
  if $offset eq 0
    let trip_lo_vppd = alo
    let trip_hi_vppd = ahi
    let trip_ratio = ahi/alo
    let rep_current_na = 1e9*rep_current
    print below_start above_start rep_current_na trip_lo_vppd trip_hi_vppd trip_ratio
    set lo_clean = $&alo
    set hi_clean = $&ahi
  else
    let move_lo = 100*abs(alo/$lo_clean - 1)
    let move_hi = 100*abs(ahi/$hi_clean - 1)
    let offset_move_pct = move_lo
    if move_hi gt move_lo
      let offset_move_pct = move_hi
    end
    print offset_move_pct
  end
  destroy all
end
.endc
.end
