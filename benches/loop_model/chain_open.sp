* ----------------------------------------------------------------------------
* chain_open.sp    Whole chain opened at the drive, transistors
* ----------------------------------------------------------------------------
.param code=0

* ----------------------------------------------------------------------------
* Supply and code bits
* ----------------------------------------------------------------------------
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xcode  c0 c1 c2 c3 vdd 0 code_bits code={code}

* ----------------------------------------------------------------------------
* Drive source
* ----------------------------------------------------------------------------
* The source stands for the limiter's output behind kit resistors of its
* stage-2 load length.
vsrc   src   0    {vdd-0.1}
vsrcp  srcp  src  dc 0 ac  0.5
vsrcn  srcn  src  dc 0 ac -0.5
xrsp   srcp  dinp 0 sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}
xrsn   srcn  dinn 0 sky130_fd_pr__res_high_po_0p35 l={limiter_load_l}
cwsp   dinp  0    10f
cwsn   dinn  0    10f

* ----------------------------------------------------------------------------
* Sustaining amplifier as the top level joins it
* ----------------------------------------------------------------------------
xres   dinp dinn snsp snsn bvd_resonator rm=300k q=20
xdut   snsp snsn drvp drvn c0 c1 c2 c3 below above clk vdd 0 antler_sustain
xff    clk vdd 0 flop_load
xresl  drvp drvn vgnd vgnd bvd_resonator rm=300k q=20
vgnd   vgnd  0    {0.555*vdd}

.control
set num_threads=1

* Loop gain is v(drvp, drvn) over the 1 V differential source, positive
* phase when the drive leads.
foreach c 0 15
  alterparam code = $c
  reset
  save drvp drvn
  ac lin 1 10meg 10meg
  let loop = v(drvp) - v(drvn)
  let loop_gain = mag(loop)
  let loop_deg = 180/3.14159265*ph(loop)
  echo "chain_gain_$c = $&loop_gain"
  echo "chain_deg_$c = $&loop_deg"
  setplot const
end
.endc
.end
