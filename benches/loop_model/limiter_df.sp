* ----------------------------------------------------------------------------
* limiter_df.sp    Limiter gain, phase network and describing function
* ----------------------------------------------------------------------------
.param vin=0.05 rtia=3k

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias
xdt    ib_tia   ib_tia   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlo   ib_cmplo ib_cmplo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhi   ib_cmphi ib_cmphi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref   rep thlo thhi idrv ib_ref vdd 0 vref

* ----------------------------------------------------------------------------
* TIA stand-in at the loop's output common mode
* ----------------------------------------------------------------------------
vcm    cm    0    {0.555*vdd}
vsp    sp    cm   dc 0 sin(0 {vin/4}  10meg) ac  0.5
vsn    sn    cm   dc 0 sin(0 {-vin/4} 10meg) ac -0.5
rsp    sp    inp  {rtia}
rsn    sn    inn  {rtia}
xpkd   inp inn pk rep ib_pkd vdd 0 peakdet
cwop   inp   0    5f
cwon   inn   0    5f

* ----------------------------------------------------------------------------
* Limiter with its loads in the loop
* ----------------------------------------------------------------------------
* The resonator's sense ports sit on the TIA's summing nodes, which are
* quiet, so here they return to the common mode.
xlim   inp inn limp limn drvp drvn ib_lim idrv vdd 0 limiter
xslc   limp limn clk ib_slc vdd 0 slicer
xff    clk vdd 0 flop_load
xres   drvp drvn cm cm bvd_resonator rm=300k q=20
cwlp   limp  0    5f
cwln   limn  0    5f
cwdp   drvp  0    10f
cwdn   drvn  0    10f
iop    0     drvp dc 0 ac 0
ion    drvn  0    dc 0 ac 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Small signal at 10 MHz
* ----------------------------------------------------------------------------
op
save inp inn limp limn drvp drvn xlim.rcp xlim.rcn
ac lin 1 10meg 10meg
let vi = v(inp) - v(inn)
let vl = v(limp) - v(limn)
let vr = v(xlim.rcp) - v(xlim.rcn)
let vo = v(drvp) - v(drvn)
let gain_re = real(vo/vi)
let gain_im = imag(vo/vi)
let stage1_re = real(vl/vi)
let stage1_im = imag(vl/vi)
let rc_re = real(vr/vl)
let rc_im = imag(vr/vl)
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"
echo "stage1_re = $&stage1_re"
echo "stage1_im = $&stage1_im"
echo "rc_re = $&rc_re"
echo "rc_im = $&rc_im"

* Output impedance with the input quiet, the resonator still on the drive
alter vsp acmag = 0
alter vsn acmag = 0
alter iop acmag = 0.5
alter ion acmag = 0.5
ac lin 1 10meg 10meg
let zo = v(drvp) - v(drvn)
let zload_re = real(zo)
let zload_im = imag(zo)
echo "zload_re = $&zload_re"
echo "zload_im = $&zload_im"
alter iop acmag = 0
alter ion acmag = 0
setplot const

* ----------------------------------------------------------------------------
* Describing function
* ----------------------------------------------------------------------------
* Each amplitude runs 1.6 us and its waveforms are written over the last six
* periods, when the resonator's load current has mostly settled. The model
* takes the fundamentals from these files.
set wr_singlescale
set wr_vecnames
foreach a 0.05 0.1 0.2 0.4 0.8 1.6
  alterparam vin = $a
  reset
  save inp inn drvp drvn
  tran 0.2n 1.6u 1.0u 0.2n
  linearize v(inp) v(inn) v(drvp) v(drvn)
  wrdata df_$a v(inp) v(inn) v(drvp) v(drvn)
  setplot const
end
.endc
.end
