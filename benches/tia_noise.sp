* ----------------------------------------------------------------------------
* tia_noise.sp    TIA input-referred current noise
* ----------------------------------------------------------------------------
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.param vdd=1.8 code=0 rcal=20k

* supply and bias
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias

* code bits through kit buffers
vc0    c0a   0    {vdd*(code-2*floor(code/2))}
vc1    c1a   0    {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2a   0    {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3a   0    {vdd*floor(code/8)}
xbuf0  c0a 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1  c1a 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2  c2a 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3  c3a 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2

* TIA with the resonator's sense impedance and the loop's loads
xtia   snsp snsn outp outn c0 c1 c2 c3 ib_tia vdd 0 tia
xres   drvp drvn snsp snsn bvd_resonator noisy=0
rdrvp  drvp  vdrv 10k
rdrvn  drvn  vdrv 10k
vdrv   vdrv  0    {vdd-0.1}

* The limiter drives a resonator of its own, so the loop stays open.
xlim   outp outn limp limn dlp dln ib_lim idrv vdd 0 limiter
xresl  dlp dln vgnd vgnd bvd_resonator noisy=0
vgnd   vgnd  0    {0.555*vdd}
xpkd   outp outn pk rep ib_pkd vdd 0 peakdet
xref   rep thlo thhi idrv ib_ref vdd 0 vref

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
