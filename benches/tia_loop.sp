* ----------------------------------------------------------------------------
* tia_loop.sp    TIA differential, common-mode and servo loop margins
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.param code=0

* ----------------------------------------------------------------------------
* TIA core with its supply, bias, code bits, resonator and loop loads
* ----------------------------------------------------------------------------
.subckt loaded_tia inp inn gp gn cmc cmg svp svn srp srn

vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias

* code bits through kit buffers
xcode  c0 c1 c2 c3 vdd 0 code_bits code={code}

* TIA core with the resonator's sense impedance and the loop's loads
xtia   inp inn gp gn outp outn cmc cmg svp svn srp srn c0 c1 c2 c3 ib_tia vdd 0 tia_core
xsrc   inp inn 0 tia_source
xload  outp outn ib_lim ib_pkd ib_ref vdd 0 tia_loads
.ends loaded_tia

* ----------------------------------------------------------------------------
* Differential loop, a probe in each half driven in antiphase
* ----------------------------------------------------------------------------
* The common-mode and servo loops stay closed by passing one net to each
* pair of loop-break ports.
xdm    sp    sn    gp    gn    cmx   cmx   dsp   dsn   dsp   dsn   loaded_tia
vxp    sp    gp    dc 0 ac 0
vxn    sn    gn    dc 0 ac 0 180
ixp    0     sp    dc 0 ac 0
ixn    0     sn    dc 0 ac 0 180

* ----------------------------------------------------------------------------
* Common-mode loop, probe from the CMFB diode to the folding-source gates
* ----------------------------------------------------------------------------
* The differential loop stays closed by passing one net to each summing node
* and its pair gate. Each copy has its own supply and shares no net with the
* others, so each sweep serves every loop.
xcm    cp    cn    cp    cn    cmc   cmg   csp   csn   csp   csn   loaded_tia
vxc    cmc   cmg   dc 0 ac 0
ixc    0     cmc   dc 0 ac 0

* ----------------------------------------------------------------------------
* Output servo loop, a probe in each half from the low-pass to the
* pseudo-resistors, driven in antiphase
* ----------------------------------------------------------------------------
xsv    qp    qn    qp    qn    qmx   qmx   svp   svn   srp   srn   loaded_tia
vxsp   svp   srp   dc 0 ac 0
vxsn   svn   srn   dc 0 ac 0 180
ixsp   0     svp   dc 0 ac 0
ixsn   0     svn   dc 0 ac 0 180

.control
set num_threads=1

* results by code
* Every margin starts at -999, so a code that is never measured fails.
setplot new
set results = $curplot
let codes = vector(16)
foreach loop dm p n cm sv
  let pm_{$loop}  = codes*0 - 999
  let fu_{$loop}  = codes*0
  let dc_{$loop}  = codes*0
  let g10_{$loop} = codes*0
end
let cm_share = codes*0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  save sp sn cmc svp svn vxp#branch vxn#branch vxc#branch vxsp#branch vxsn#branch

  * voltage injection
  alter vxp acmag=1
  alter vxn acmag=1
  alter vxc acmag=1
  alter vxsp acmag=1
  alter vxsn acmag=1
  ac dec 20 1m 10g
  set vplot = $curplot
  let vp = v(sp)
  let ip = i(vxp)
  let vn = -v(sn)
  let in = -i(vxn)
  let vc = v(cmc)
  let ic = i(vxc)
  let vsv = (v(svp) - v(svn))/2
  let isv = (i(vxsp) - i(vxsn))/2
  let share = mag((v(sp)+v(sn))/(v(sp)-v(sn)))

  * current injection
  alter vxp acmag=0
  alter vxn acmag=0
  alter vxc acmag=0
  alter vxsp acmag=0
  alter vxsn acmag=0
  alter ixp acmag=1
  alter ixn acmag=1
  alter ixc acmag=1
  alter ixsp acmag=1
  alter ixsn acmag=1
  ac dec 20 1m 10g
  set iplot = $curplot
  let vp = v(sp)
  let ip = i(vxp)
  let vn = -v(sn)
  let in = -i(vxn)
  let vc = v(cmc)
  let ic = i(vxc)
  let vsv = (v(svp) - v(svn))/2
  let isv = (i(vxsp) - i(vxsn))/2

  * Tian loop gains, T = -D/(D - 1), written so that D = 0 needs no division
  * Differential probe values are the mean of the two halves with the N half's
  * sign turned, so each half sees a unit injection.
  let vd1  = ({$vplot}.vp + {$vplot}.vn)/2
  let id1  = ({$vplot}.ip + {$vplot}.in)/2
  let vd2  = (vp + vn)/2
  let id2  = (ip + in)/2
  let dn_dm = 2*(id1*vd2-vd1*id2)+vd1+id2
  let dn_p  = 2*({$vplot}.ip*vp-{$vplot}.vp*ip)+{$vplot}.vp+ip
  let dn_n  = 2*({$vplot}.in*vn-{$vplot}.vn*in)+{$vplot}.vn+in
  let dn_cm = 2*({$vplot}.ic*vc-{$vplot}.vc*ic)+{$vplot}.vc+ic
  let dn_sv = 2*({$vplot}.isv*vsv-{$vplot}.vsv*isv)+{$vplot}.vsv+isv
  foreach loop dm p n cm sv
    let t_$loop = -dn_$loop/(dn_$loop - 1)
  end

  * unity crossings
  * A loop gain counts only if it starts above unity near zero phase and ends
  * below it. Every crossing between is judged, with the phase interpolated
  * between the two points around it, and the worst one is kept.
  let f     = real(frequency)
  let n     = length(f)
  let fa    = f[0,n-2]
  let fb    = f[1,n-1]
  let at10m = abs(f/10e6 - 1) lt 1e-6
  foreach loop dm p n cm sv
    * A loop gain of exactly zero reads -600 dB, a crossing that can only
    * lower the margin, where db() of it would stop the run.
    let t_db  = db(mag(t_$loop) + 1e-30)
    let t_deg = 180/pi*cph(t_$loop)
    let a     = t_db[0,n-2]
    let b     = t_db[1,n-1]
    let flip  = abs((a gt 0) - (b gt 0))
    let frac  = flip*a/(a - b + (a eq b))
    let pa    = t_deg[0,n-2]
    let pb    = t_deg[1,n-1]
    let pm    = vecmin(flip*(180 + pa + frac*(pb - pa)) + (1 - flip)*1e3)
    let valid = (t_db[0] gt 0) and (t_db[n-1] lt 0) and (abs(t_deg[0]) lt 30) and (vecmax(flip) gt 0)
    let {$results}.pm_{$loop}[$code]  = valid*pm + (1 - valid)*(-999)
    let {$results}.fu_{$loop}[$code]  = vecmin(flip*fa*(fb/fa)^frac + (1 - flip)*1e30)
    let {$results}.dc_{$loop}[$code]  = t_db[0]
    let {$results}.g10_{$loop}[$code] = vecmax(at10m*mag(t_$loop))
  end
  let {$results}.cm_share[$code] = 20*log10(vecmax({$vplot}.share))

  setplot $results
  destroy $vplot $iplot
end

setplot $results
print pm_dm pm_p pm_n pm_cm pm_sv
print fu_dm fu_cm fu_sv dc_dm dc_cm dc_sv g10_dm cm_share

* worst codes
let pm_min_deg         = vecmin(pm_dm)
let cmfb_pm_min_deg    = vecmin(pm_cm)
let servo_pm_min_deg   = vecmin(pm_sv)
let pm_worst_code      = vecmin(codes + 100*(pm_dm gt pm_min_deg))
let cmfb_pm_worst_code = vecmin(codes + 100*(pm_cm gt cmfb_pm_min_deg))
let servo_pm_worst_code = vecmin(codes + 100*(pm_sv gt servo_pm_min_deg))
print pm_min_deg pm_worst_code cmfb_pm_min_deg cmfb_pm_worst_code
print servo_pm_min_deg servo_pm_worst_code

* Each half's own margin and the common-mode share of the probe response show
* whether the antiphase injection stays differential.
let pm_halves_split_deg = vecmax(abs(pm_p - pm_n))
let dm_cm_share_db      = vecmax(cm_share)
print pm_halves_split_deg dm_cm_share_db

* end codes, loop gain at the lowest frequency (1 mHz) as dc
let pm_code0_deg            = pm_dm[0]
let pm_code15_deg           = pm_dm[15]
let dc_gain_code0_db        = dc_dm[0]
let dc_gain_code15_db       = dc_dm[15]
let f_unity_code0_mhz       = fu_dm[0]/1e6
let f_unity_code15_mhz      = fu_dm[15]/1e6
let gain_10mhz_code0        = g10_dm[0]
let cmfb_pm_code0_deg       = pm_cm[0]
let cmfb_pm_code15_deg      = pm_cm[15]
let cmfb_dc_gain_code0_db   = dc_cm[0]
let cmfb_dc_gain_code15_db  = dc_cm[15]
let cmfb_f_unity_code0_mhz  = fu_cm[0]/1e6
let cmfb_f_unity_code15_mhz = fu_cm[15]/1e6
print pm_code0_deg pm_code15_deg dc_gain_code0_db dc_gain_code15_db
print f_unity_code0_mhz f_unity_code15_mhz gain_10mhz_code0
print cmfb_pm_code0_deg cmfb_pm_code15_deg cmfb_dc_gain_code0_db cmfb_dc_gain_code15_db
print cmfb_f_unity_code0_mhz cmfb_f_unity_code15_mhz
let servo_f_unity_code0_khz  = fu_sv[0]/1e3
let servo_f_unity_code15_khz = fu_sv[15]/1e3
print servo_f_unity_code0_khz servo_f_unity_code15_khz
.endc
.end
