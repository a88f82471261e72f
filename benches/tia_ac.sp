* ----------------------------------------------------------------------------
* tia_ac.sp    TIA transimpedance against code
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.param vdd=1.8 code=0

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

* differential input current, i_d = i_p - i_n = 1
iip    0     snsp dc 0 ac 0.5
iin    0     snsn dc 0 ac -0.5

.control
set num_threads=1
save outp outn
ac lin 3 9.9meg 10.1meg
let vd = v(outp) - v(outn)
let zdb0 = db(vd)
let ph0 = 180/3.14159265*cph(vd)
meas ac zt_code0_dbohm find zdb0 at=10meg
meas ac phase_code0_deg find ph0 at=10meg
set zt0 = $&zt_code0_dbohm

alterparam code=15
reset
save outp outn
ac lin 3 9.9meg 10.1meg
let vd15 = v(outp) - v(outn)
let zdb15 = db(vd15)
meas ac zt_code15_dbohm find zdb15 at=10meg
let tuning_db = $zt0 - zt_code15_dbohm
echo "tuning_db = $&tuning_db"

* steps between adjacent codes
* The calibrator hunts if one step moves the amplitude by more than the
* window's ratio, and each bit's plate wiring adds its own parasitic.
set prev = $zt0
set step_max = -100
set step_min = 100
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  save outp outn
  ac lin 1 10meg 10meg
  let ztk = db(v(outp) - v(outn))
  let step = $prev - ztk
  echo "step_db_$c = $&step"
  if step > $step_max
    set step_max = "$&step"
  end
  if step < $step_min
    set step_min = "$&step"
  end
  set prev = "$&ztk"
end
echo "step_max_db = $step_max"
echo "step_min_db = $step_min"
.endc
.end
