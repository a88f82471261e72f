* ----------------------------------------------------------------------------
* tia_thd.sp    TIA differential THD at 0.7 Vppd
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.param vdd=1.8 code=0 iamp=1u

* supply and bias
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias

* code bits through kit buffers
xcode  c0 c1 c2 c3 vdd 0 code_bits code={code}

* TIA with the resonator's sense impedance and the loop's loads
xtia   snsp snsn outp outn c0 c1 c2 c3 ib_tia vdd 0 tia
xsrc   snsp snsn 0 tia_source
xload  outp outn ib_lim ib_pkd ib_ref vdd 0 tia_loads

* Differential input current, i_d = i_p - i_n. The ac sources give the
* transimpedance. The sine ramps up linearly over five whole periods, so the
* feedback capacitors, whose only DC path is the pseudo-resistors, are left
* with no net charge. A sine switched on at full amplitude left a differential
* output offset as large as the swing, which the pseudo-resistors hold for
* milliseconds.
iip    0     snsp dc 0 ac  0.5
iin    0     snsn dc 0 ac -0.5
bip    0     snsp i = {iamp/2}*min(time/500n, 1)*sin(2*pi*10e6*time)
bin    0     snsn i = {-iamp/2}*min(time/500n, 1)*sin(2*pi*10e6*time)

.control
set num_threads=1

* drive for 0.7 Vppd from the transimpedance
save outp outn
ac lin 1 10meg 10meg
let zt_dbohm = db(v(outp) - v(outn))
let iamp = 0.35/mag(v(outp) - v(outn))
set iamp = $&iamp
echo "zt_dbohm = $&zt_dbohm"

* Distortion over ten periods from 1.5 us, once the peak detector has
* settled, with 200 points a period (a quarter of that step moves the figure
* by under 0.01 dB). At most one correction of the drive follows, from the
* measured fundamental.
set thd = 0
set vppd = 0
set npts = 0
repeat 2
  alterparam iamp = $iamp
  reset
  save outp outn
  tran 100p 2.5u 0 100p
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let omega = 2*pi*10e6
  let h = time[1] - time[0]
  let win = (time gt 1.5u - h/2) * (time lt 2.5u - h/2)
  let npts = mean(win)*length(win)
  let amp = vector(10)*0
  let k = 1
  while k le 9
    let ck = mean(win*vd*cos(k*omega*time))/mean(win)
    let sk = mean(win*vd*sin(k*omega*time))/mean(win)
    let amp[k] = 2*sqrt(ck^2 + sk^2)
    let k = k + 1
  end
  let hsum = 0
  let k = 2
  while k le 9
    let hsum = hsum + amp[k]^2
    let k = k + 1
  end
  let thd = db(sqrt(hsum)/amp[1])
  let vppd = 2*amp[1]
  set thd = $&thd
  set vppd = $&vppd
  set npts = $&npts
  echo "drive $iamp A, $vppd Vppd, THD $thd dBc"
  if abs(vppd/0.7 - 1) le 0.02
    break
  end
  let iamp = $iamp*0.7/vppd
  set iamp = $&iamp
end

* The figure fails when the window is not exactly ten periods or the drive
* missed 0.7 Vppd by more than 2%.
let h2_dbc = db(amp[2]/amp[1])
let h3_dbc = db(amp[3]/amp[1])
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
echo "vout_vppd = $vppd"
if (abs($npts - 10000) gt 0.5) or (abs($vppd/0.7 - 1) gt 0.02)
  echo "tia_thd: window of $npts points or amplitude $vppd Vppd out of range"
  set thd = 0
end
echo "thd_dbc = $thd"
.endc
.end
