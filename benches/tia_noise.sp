* ----------------------------------------------------------------------------
* tia_noise.sp    TIA input-referred current noise
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.param vdd=1.8 code=0 rcal=20k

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

* Calibration circuit. A resistor from a second summing node to its reference
* makes current noise of density sqrt(4kT/rcal), read through the same method.
iical  0     cal  dc 0 ac 1
rcal   cal   calref {rcal}
vcal   calref 0   {0.555*vdd}
ccal   cal   calo 45f
ecal   calo  calref calref cal 1000

* Input current into the P side alone, so i_d = i_p and v_d / i_d is the
* transimpedance of each half.
iip    0     snsp dc 0 ac 1
bkt    kt4   0    v = 4*1.380649e-23*(temper+273.15)


.control
set num_threads=1
op
let kt4 = v(kt4)
set kt4 = $&kt4

* TIA at code 0
noise v(outp, outn) iip lin 1 10meg 10meg
let in_diff_pa_rthz = inoise_spectrum*1e12
echo "in_diff_pa_rthz = $&in_diff_pa_rthz"

* calibration resistor
setplot const
noise v(calo) iical lin 1 10meg 10meg
let cal_in_pa_rthz = inoise_spectrum*1e12
echo "cal_in_pa_rthz = $&cal_in_pa_rthz"
let cal_expected_pa_rthz = 1e12*sqrt($kt4/20e3)
echo "cal_expected_pa_rthz = $&cal_expected_pa_rthz"
let cal_error_pct = 100*(cal_in_pa_rthz/cal_expected_pa_rthz - 1)
echo "cal_error_pct = $&cal_error_pct"
.endc
.end
