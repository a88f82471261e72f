* ----------------------------------------------------------------------------
* tia_codestep.sp    Summing-node common mode across code steps
* ----------------------------------------------------------------------------
.include ../cells/tia_core.spice
.include ../cells/tia.spice
.include ../cells/bias.spice
.include ../cells/limiter.spice
.include ../cells/peakdet.spice
.include ../cells/vref.spice
.include models/bvd_resonator.spice
.include models/tia_bench.spice
.param vdd=1.8

* supply and bias
vsup   sup   0    {vdd}
rsup   sup   vdd  1
xbias  vdd 0 ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias

* code 0 to 15 and back to 0, one step a microsecond from 2 us
vc0    c0a   0    pwl(0 0
+ 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd}
+ 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0
+ 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0 10u 0 10.001u {vdd}
+ 11u {vdd} 11.001u 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0
+ 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0 16u 0 16.001u {vdd}
+ 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0
+ 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0 22u 0 22.001u {vdd}
+ 23u {vdd} 23.001u 0 24u 0 24.001u {vdd} 25u {vdd} 25.001u 0
+ 26u 0 26.001u {vdd} 27u {vdd} 27.001u 0 28u 0 28.001u {vdd}
+ 29u {vdd} 29.001u 0 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0)
vc1    c1a   0    pwl(0 0
+ 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd}
+ 9u {vdd} 9.001u 0 11u 0 11.001u {vdd} 13u {vdd} 13.001u 0
+ 15u 0 15.001u {vdd} 18u {vdd} 18.001u 0 20u 0 20.001u {vdd}
+ 22u {vdd} 22.001u 0 24u 0 24.001u {vdd} 26u {vdd} 26.001u 0
+ 28u 0 28.001u {vdd} 30u {vdd} 30.001u 0)
vc2    c2a   0    pwl(0 0
+ 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 13u 0 13.001u {vdd}
+ 20u {vdd} 20.001u 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0)
vc3    c3a   0    pwl(0 0
+ 9u 0 9.001u {vdd} 24u {vdd} 24.001u 0)
xbuf0  c0a 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1  c1a 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2  c2a 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3  c3a 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2

* TIA with the resonator's sense impedance and the loop's loads
xtia   snsp snsn outp outn c0 c1 c2 c3 ib_tia vdd 0 tia
xsrc   snsp snsn 0 tia_source
xload  outp outn ib_lim ib_pkd ib_ref vdd 0 tia_loads

.control
set num_threads=1
save snsp snsn outp outn
tran 1n 32u 0 5n
linearize v(snsp) v(snsn) v(outp) v(outn)
let cm = (v(snsp) + v(snsn))/2

* level before the first step
* The level must hold still up to the first step before any move is read
* against it. The offset is taken against the output common mode, where the
* shorted units sit.
let lead  = (time gt 0.5u) * (time lt 1.95u)
let early = (time gt 0.5u) * (time lt 0.6u)
let late  = (time gt 1.85u) * (time lt 1.95u)
let drift = mean(late*cm)/mean(late) - mean(early*cm)/mean(early)
let cm_lead_drift_mv  = 1e3*drift
let cm_lead_offset_mv = 1e3*mean(lead*(cm - (v(outp) + v(outn))/2))/mean(lead)

* Move on each step. The level before a step is averaged from 250 to 50 ns
* ahead of it and the level after from 400 to 600 ns behind it, past the
* switching and the recovery of the common-mode loop (about 100 ns). Both
* windows are far shorter than the pseudo-resistors' time constant, several
* microseconds.
let move      = vector(31)*0
let excursion = vector(31)*0
let short     = 0
let n = 1
while n le 30
  let tstep  = 1u + n*1u
  let before = (time gt tstep - 250n) * (time lt tstep - 50n)
  let after  = (time gt tstep + 400n) * (time lt tstep + 600n)
  let settle = (time gt tstep) * (time lt tstep + 400n)
  if (abs(mean(before)*length(before) - 200) gt 1) or (abs(mean(after)*length(after) - 200) gt 1)
    let short = short + 1
  end
  let level = mean(before*cm)/mean(before)
  let move[n] = mean(after*cm)/mean(after) - level
  let excursion[n] = maximum(settle*abs(cm - level))
  let n = n + 1
end
print 1e3*move

* worst step
let worst = 1
let n = 2
while n le 30
  if abs(move[n]) gt abs(move[worst])
    let worst = n
  end
  let n = n + 1
end
let cm_worst_step       = worst
let cm_excursion_max_mv = 1e3*maximum(excursion)
let cm_step_max_mv      = 1e3*abs(move[worst])

* The figure fails on a short window or a level that drifts before the steps.
if (short gt 0) or (abs(drift) gt 1m)
  echo "tia_codestep: $&short short windows, lead-in drift $&cm_lead_drift_mv mV"
  let cm_step_max_mv = 1000
end
echo "cm_lead_drift_mv = $&cm_lead_drift_mv"
echo "cm_lead_offset_mv = $&cm_lead_offset_mv"
echo "cm_worst_step = $&cm_worst_step"
echo "cm_excursion_max_mv = $&cm_excursion_max_mv"
echo "cm_step_max_mv = $&cm_step_max_mv"

* ngspice puts gmin (1 pS) across every junction. The op is repeated with gmin
* at 1 fS and the shift of the summing-node level printed, to show that the
* pseudo-resistors set that level and gmin does not.
let cm_start = cm[0]
set cm_start = $&cm_start
option gmin=1e-15
op
let cm_op_leak_shift_mv = 1e3*((v(snsp) + v(snsn))/2 - $cm_start)
echo "cm_op_leak_shift_mv = $&cm_op_leak_shift_mv"
.endc
.end
