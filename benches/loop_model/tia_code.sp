* ----------------------------------------------------------------------------
* tia_code.sp    TIA transimpedance, phase and noise against code
* ----------------------------------------------------------------------------
.param code=0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias
xdlo   ib_cmplo ib_cmplo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhi   ib_cmphi ib_cmphi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsl   ib_slc   ib_slc   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode  c0 c1 c2 c3 vdd 0 code_bits code={code}

* ----------------------------------------------------------------------------
* TIA between the resonator's sense ports and the loop's loads
* ----------------------------------------------------------------------------
* The drive ports sit behind kit resistors of the limiter's stage-2 load
* length, as in the open-loop chain, so the summing nodes see the same
* resonator impedance on both sides of the agreement.
vsrc   src   0    {vdd-0.1}
xrsp   src   dinp 0 sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}
xrsn   src   dinn 0 sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}
cwsp   dinp  0    10f
cwsn   dinn  0    10f
xres   dinp dinn snsp snsn bvd_resonator rm=300k q=20 noisy=0

xtia   snsp snsn outp outn c0 c1 c2 c3 ib_tia vdd 0 tia
xload  outp outn ib_lim ib_pkd ib_ref vdd 0 tia_loads
cwop   outp  0    5f
cwon   outn  0    5f

* The N source draws its current out of snsn, so with equal magnitudes the
* differential input is i_d = i_p - i_n.
iip    0     snsp dc 0 ac 1
iin    snsn  0    dc 0 ac 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Noise at code 0
* ----------------------------------------------------------------------------
* With the P source alone, i_d = i_p, so the input noise is that of i_d.
op
noise v(outp, outn) iip lin 1 10meg 10meg
let in_diff_pa_rthz = 1e12*inoise_spectrum
echo "in_diff_pa_rthz = $&in_diff_pa_rthz"
setplot const

* ----------------------------------------------------------------------------
* Transimpedance at every code
* ----------------------------------------------------------------------------
alter iip acmag = 0.5
alter iin acmag = 0.5
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  save outp outn
  ac lin 1 10meg 10meg
  let vd = v(outp) - v(outn)
  let zt_ohm = mag(vd)
  let zt_deg = 180/3.14159265*ph(vd)
  echo "zt_ohm_$c = $&zt_ohm"
  echo "zt_deg_$c = $&zt_deg"
  setplot const
end
.endc
.end
