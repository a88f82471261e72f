* ----------------------------------------------------------------------------
* tia_stepoffset.sp    TIA output offset after code steps with signal
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.param vdd=1.8 peak=1
.csparam supply={vdd} peak={peak}

* supply and bias
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias

* code bits through kit buffers
* The control block writes every PWL below, so that each code edge falls on
* a peak of the output swing.
vc0    c0a   0    dc 0 pwl(0 0 1 0)
vc1    c1a   0    dc 0 pwl(0 0 1 0)
vc2    c2a   0    dc 0 pwl(0 0 1 0)
vc3    c3a   0    dc 0 pwl(0 0 1 0)
xbuf0  c0a 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1  c1a 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2  c2a 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3  c3a 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2

* TIA with the resonator's sense impedance and the loop's loads
xtia   snsp snsn outp outn c0 c1 c2 c3 ib_tia vdd 0 tia
xsrc   snsp snsn 0 tia_source
xload  outp outn ib_lim ib_pkd ib_ref vdd 0 tia_loads

* Differential input current, i_d = i_p - i_n. The ac sources give the
* transimpedance. In the transient, i_d is 1 uA times the in-phase envelope
* (ei) and quadrature envelope (eq) of a 10 MHz carrier. Each envelope moves
* linearly over whole periods only, which leaves the feedback capacitors with
* no net charge from the source.
iip    0     snsp dc 0 ac  0.5
iin    0     snsn dc 0 ac -0.5
vei    ei    0    dc 0 pwl(0 0 1 0)
veq    eq    0    dc 0 pwl(0 0 1 0)
bip    0     snsp i =  0.5u*(v(ei)*cos(2*pi*10e6*time) - v(eq)*sin(2*pi*10e6*time))
bin    0     snsn i = -0.5u*(v(ei)*cos(2*pi*10e6*time) - v(eq)*sin(2*pi*10e6*time))

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Transimpedance at each code
* ----------------------------------------------------------------------------
setplot const
let zre = vector(16)*0
let zim = vector(16)*0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = supply*($c - 2*floor($c/2))
  let bit1 = supply*(floor($c/2) - 2*floor($c/4))
  let bit2 = supply*(floor($c/4) - 2*floor($c/8))
  let bit3 = supply*floor($c/8)
  set bit0 = "$&bit0"
  set bit1 = "$&bit1"
  set bit2 = "$&bit2"
  set bit3 = "$&bit3"
  alter vc0 dc = $bit0
  alter vc1 dc = $bit1
  alter vc2 dc = $bit2
  alter vc3 dc = $bit3
  save outp outn
  ac lin 1 10meg 10meg
  let zt = v(outp) - v(outn)
  let zr = real(zt)
  let zi = imag(zt)
  set zrs = "$&zr"
  set zis = "$&zi"
  setplot const
  let zre[$c] = $zrs
  let zim[$c] = $zis
end
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
let zt_dbohm = db(sqrt(zre^2 + zim^2))
print zt_dbohm

* ----------------------------------------------------------------------------
* Code sequence and stimulus
* ----------------------------------------------------------------------------
* Code 0 to 15 and back, one step every 16 clocks as the calibrator steps,
* each on a peak of outp - outn (peak=1) or of outn - outp (peak=-1). Step k
* (1 to 30) falls at tstep[k], and tstep[0] is one interval before the first.
let omega   = 2*pi*10e6
let spacing = 1.6u
let tfirst  = 2u
let codes   = 15 - abs(15 - vector(31))
let tstep   = tfirst + (vector(31) - 1)*spacing
let tstop   = tstep[30] + spacing

* The envelope sets 0.3 V of peak differential output at the code in force,
* with the peak at every multiple of 100 ns, so that every step carries about
* the swing at which the calibrator steps, whatever the code. It rises over
* the first five periods and moves to the next code's value over the period
* that follows each step.
let zmag2 = zre^2 + zim^2
let are   =  1e6*0.3*peak*zre/zmag2
let aim   = -1e6*0.3*peak*zim/zmag2
let env_i = vector(124)*0
let env_q = vector(124)*0
let env_i[2] = 500n
let env_i[3] = are[0]
let env_q[2] = 500n
let env_q[3] = aim[0]
let k = 1
while k le 30
  let n = 4*k
  let before = codes[k - 1]
  let after  = codes[k]
  let env_i[n]     = tstep[k] + 2n
  let env_i[n + 1] = are[before]
  let env_i[n + 2] = tstep[k] + 102n
  let env_i[n + 3] = are[after]
  let env_q[n]     = tstep[k] + 2n
  let env_q[n + 1] = aim[before]
  let env_q[n + 2] = tstep[k] + 102n
  let env_q[n + 3] = aim[after]
  let k = k + 1
end
alter @vei[pwl] = env_i
alter @veq[pwl] = env_q

* Each bit ramps over 2 ns centred on the step time, and the kit buffers give
* it its real edge. A 1 ns ramp stopped the ff_hot run with peak=-1 on a
* timestep too small at the step from 3 to 4.
let code_pwl = vector(122)*0
let bit = 0
while bit le 3
  let level = supply*(floor(codes/2^bit) - 2*floor(codes/2^(bit + 1)))
  let code_pwl[1] = level[0]
  let k = 1
  while k le 30
    let n = 4*k - 2
    let code_pwl[n]     = tstep[k] - 1n
    let code_pwl[n + 1] = level[k - 1]
    let code_pwl[n + 2] = tstep[k] + 1n
    let code_pwl[n + 3] = level[k]
    let k = k + 1
  end
  if bit eq 0
    alter @vc0[pwl] = code_pwl
  end
  if bit eq 1
    alter @vc1[pwl] = code_pwl
  end
  if bit eq 2
    alter @vc2[pwl] = code_pwl
  end
  if bit eq 3
    alter @vc3[pwl] = code_pwl
  end
  let bit = bit + 1
end

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
set tstop = "$&tstop"
save outp outn
tran 0.5n $tstop 0 1n
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let h  = time[1] - time[0]

* ----------------------------------------------------------------------------
* Offset 16 clocks after each step
* ----------------------------------------------------------------------------
* Window k is the two periods that end 1 ns before step k + 1 (or before the
* end), so offset[k] is the mean 16 clocks after step k and offset[0] the
* lead-in. The output's fundamental in each window gives the swing and its
* phase at the next step, which shows that the step fell on the peak.
* The figure is the offset itself, not its change across the step, because
* the calibrator steps every 16 clocks in one direction and the offsets that
* its steps leave add up as they do here.
let offset = vector(31)*0
let swing  = vector(31)*0
let phase  = vector(31)*0
let short  = 0
let k = 0
while k le 30
  let tnext = tstep[k] + spacing
  let win = (time gt tnext - 201n - h/2) * (time lt tnext - 1n - h/2)
  if abs(mean(win)*length(win) - 200n/h) gt 0.5
    let short = short + 1
  end
  let offset[k] = mean(win*vd)/mean(win)
  let inphase    = peak*mean(win*vd*cos(omega*(time - tnext)))/mean(win)
  let quadrature = peak*mean(win*vd*sin(omega*(time - tnext)))/mean(win)
  let swing[k] = 4*sqrt(inphase^2 + quadrature^2)
  if inphase gt 0
    let phase[k] = 180/pi*atan(-quadrature/inphase)
  else
    let phase[k] = 180
  end
  let k = k + 1
end

* lead-in drift
let early = (time gt 0.8u - h/2) * (time lt 1.0u - h/2)
let step_offset_lead_mv = 1e3*offset[0]
let step_offset_drift_mv = 1e3*(offset[0] - mean(early*vd)/mean(early))

* per-step table
let change = vector(31)*0
let k = 1
while k le 30
  let change[k] = offset[k] - offset[k - 1]
  let k = k + 1
end
let offset_mv = 1e3*offset
let change_mv = 1e3*change
print codes offset_mv change_mv swing phase

* worst step
let worst = 1
let k = 2
while k le 30
  if abs(offset[k]) gt abs(offset[worst])
    let worst = k
  end
  let k = k + 1
end
let step_offset_worst_step = worst
let step_offset_worst_from = codes[worst - 1]
let step_offset_worst_to   = codes[worst]
let step_offset_max_mv     = 1e3*abs(offset[worst])

* stimulus checks
* Windows 0 to 29 each precede a step, and every one must show 0.6 Vppd
* within 3% with its peak within 10 degrees of the step.
let before_step = vector(31) lt 30
let swing_low  = minimum(swing + (1 - before_step))
let swing_high = maximum(swing*before_step)
let phase_max  = maximum(abs(phase)*before_step)
let step_swing_min_vppd = swing_low
let step_swing_max_vppd = swing_high
let step_phase_max_deg  = phase_max

* The figure fails on a short window, a drifting lead-in or a stimulus that
* missed its swing or its peak.
let valid = (abs(step_offset_drift_mv) le 0.5) and (swing_low ge 0.582) and (swing_high le 0.618) and (phase_max le 10)
if (short gt 0) or not valid
  echo "tia_stepoffset: $&short short windows, lead-in drift $&step_offset_drift_mv mV, swing $&swing_low to $&swing_high Vppd, phase $&phase_max deg"
  let step_offset_max_mv = 1000
end
echo "step_offset_lead_mv = $&step_offset_lead_mv"
echo "step_offset_drift_mv = $&step_offset_drift_mv"
echo "step_swing_min_vppd = $&step_swing_min_vppd"
echo "step_swing_max_vppd = $&step_swing_max_vppd"
echo "step_phase_max_deg = $&step_phase_max_deg"
echo "step_offset_worst_step = $&step_offset_worst_step"
echo "step_offset_worst_from = $&step_offset_worst_from"
echo "step_offset_worst_to = $&step_offset_worst_to"
echo "step_offset_max_mv = $&step_offset_max_mv"
rusage traniter tranpoints
.endc
.end
