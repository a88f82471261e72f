* ----------------------------------------------------------------------------
* loop_open.sp    Loop gain and phase of the chain opened at the drive
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include ../cells/bias.spice
.include ../cells/slicer.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.include models/flop_load.spice
.param vdd=1.8 code=0

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias
xdlo   ib_cmplo ib_cmplo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhi   ib_cmphi ib_cmphi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref   rep thlo thhi idrv ib_ref vdd 0 vref

* ----------------------------------------------------------------------------
* Drive source
* ----------------------------------------------------------------------------
* The source sits at the drive's DC level behind the limiter's output
* resistance, drawn at the length of the limiter's stage-2 loads.
vsrc   src   0    {vdd-0.1}
vsrcp  srcp  src  dc 0 ac  0.5
vsrcn  srcn  src  dc 0 ac -0.5
xrsp   srcp  dinp 0 sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}
xrsn   srcn  dinn 0 sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}
cwsp   dinp  0    10f
cwsn   dinn  0    10f

* ----------------------------------------------------------------------------
* Resonator, TIA, limiter
* ----------------------------------------------------------------------------
xres   dinp dinn snsp snsn bvd_resonator rm=300k q=20
xcode  c0 c1 c2 c3 vdd 0 code_bits code={code}
xtia   snsp snsn outp outn c0 c1 c2 c3 ib_tia vdd 0 tia
xpkd   outp outn pk rep ib_pkd vdd 0 peakdet
xlim   outp outn limp limn drvp drvn ib_lim idrv vdd 0 limiter
cwop   outp  0    5f
cwon   outn  0    5f

* ----------------------------------------------------------------------------
* Loads of the limiter
* ----------------------------------------------------------------------------
xslc   limp limn clk ib_slc vdd 0 slicer
xff    clk vdd 0 flop_load
xresl  drvp drvn vgnd vgnd bvd_resonator rm=300k q=20
vgnd   vgnd  0    {0.555*vdd}
cwlp   limp  0    5f
cwln   limn  0    5f
cwdp   drvp  0    10f
cwdn   drvn  0    10f

.control
set num_threads=1
save outp outn drvp drvn xlim.tail1 snsp snsn

* ----------------------------------------------------------------------------
* Code 0
* ----------------------------------------------------------------------------
op
let tail1_code0_v = v(xlim.tail1)
let tia_cm_code0_v = (v(outp) + v(outn))/2
let sum_cm_code0_v = (v(snsp) + v(snsn))/2
print tail1_code0_v tia_cm_code0_v sum_cm_code0_v

* Loop gain is v(drvp, drvn) over the 1 V differential source. Its phase is
* positive when the drive leads the source, and zero closes the loop in phase.
* The phases from the source to the TIA output and from there to the drive
* are printed apart for the model.
ac lin 3 9.9meg 10.1meg
let loop = v(drvp) - v(drvn)
let loop_mag = mag(loop)
let loop_deg = 180/3.14159265*cph(loop)
meas ac loop_gain_code0 find loop_mag at=10meg
meas ac loop_phase_code0_deg find loop_deg at=10meg
let tia = v(outp) - v(outn)
let tia_deg = 180/3.14159265*cph(tia)
let lim_deg = loop_deg - tia_deg
meas ac tia_phase_code0_deg find tia_deg at=10meg
meas ac lim_phase_code0_deg find lim_deg at=10meg

* ----------------------------------------------------------------------------
* Code 15
* ----------------------------------------------------------------------------
alterparam code=15
reset
save outp outn drvp drvn xlim.tail1 snsp snsn
op
let tail1_code15_v = v(xlim.tail1)
let tia_cm_code15_v = (v(outp) + v(outn))/2
print tail1_code15_v tia_cm_code15_v

ac lin 3 9.9meg 10.1meg
let loop15 = v(drvp) - v(drvn)
let loop15_mag = mag(loop15)
let loop15_deg = 180/3.14159265*cph(loop15)
meas ac loop_gain_code15 find loop15_mag at=10meg
meas ac loop_phase_code15_deg find loop15_deg at=10meg
let tia15 = v(outp) - v(outn)
let tia15_deg = 180/3.14159265*cph(tia15)
let lim15_deg = loop15_deg - tia15_deg
meas ac tia_phase_code15_deg find tia15_deg at=10meg
meas ac lim_phase_code15_deg find lim15_deg at=10meg
.endc
.end
