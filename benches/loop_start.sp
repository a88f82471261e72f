* ----------------------------------------------------------------------------
* loop_start.sp    Whole loop from a supply ramp
* ----------------------------------------------------------------------------
.include ../cells/antler_sustain.spice
.include models/bvd_resonator.spice
.include models/flop_load.spice
.param vdd=1.8 gprobe=1u fhp=1meg rm=300k tstop=18u dump=0
.csparam supply={vdd} fhp={fhp} tstop={tstop} dump={dump}

* ----------------------------------------------------------------------------
* Supply, 1 us ramp
* ----------------------------------------------------------------------------
vsup   sup   0    pwl(0 0 1u {vdd})
rsup   sup   vdd  1

* ----------------------------------------------------------------------------
* Sustaining amplifier, resonator and clock load
* ----------------------------------------------------------------------------
xdut   snsp snsn drvp drvn code0 code1 code2 code3 below above clk vdd 0 antler_sustain
xres   drvp drvn snsp snsn bvd_resonator rm={rm} q=20
xload  clk vdd 0 flop_load

* Start-up noise. A seeded Gaussian sequence drives a transconductor into the
* summing nodes, and its gain is set from the noise run at this point. The
* high-pass keeps the sequence's low-frequency part, which the circuit does
* not make, from walking the summing nodes through the pseudo-resistors.
vnz    nz    0    dc 0 ac 1 trrandom(2 5n 0 1 0)
chp    nz    nzh  {1/(6.283185307*fhp*1k)}
rhp    nzh   0    1k noisy=0
ginj   snsn  snsp nzh 0 {gprobe}

* ----------------------------------------------------------------------------
* Calibrator, co-simulated
* ----------------------------------------------------------------------------
* The calibrator instance is added by loop_start_calibrated.cir. Without it,
* the undriven code and flag nets read 0, as after reset.
vclk   clkc  0    pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
vrst   rst_n 0    pwl(0 0 1u 0 1.001u {vdd})

.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=1n t_fall=1n)
.model calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator_cosim.vvp"]

ain    [above below rst_n clkc] [above_d below_d rst_n_d clk_d] to_logic
aout   [fail_d locked_d code3_d code2_d code1_d code0_d] [fail locked code3_a code2_a code1_a code0_a] to_analog

xbuf0  code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1  code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2  code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3  code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* The calibrated copy includes this deck, so this block runs again while that
* copy loads. It then does nothing.
if $?calibrated = 0
set calibrated

* ----------------------------------------------------------------------------
* Start-up noise at code 0
* ----------------------------------------------------------------------------
* The supply is held at vdd, so that the noise is taken at the loop's DC
* operating point with code 0.
alter vsup dc = $&supply
noise v(xdut.outp, xdut.outn) vnz lin 1 10meg 10meg
let noise_pa_rthz = 1e12*inoise_spectrum*@ginj[gain]/sqrt(1 + (fhp/10meg)^2)
echo "noise_pa_rthz = $&noise_pa_rthz"

* The density is referred to vnz, ahead of the high-pass, so the gain that
* restores it needs no correction for the filter.
let injection = inoise_spectrum*@ginj[gain]/sqrt(2*5n)
set injection = $&injection

* ----------------------------------------------------------------------------
* Start-up transient with the calibrator
* ----------------------------------------------------------------------------
* d_cosim starts Icarus once per ngspice process, and every analysis after a
* circuit's first sets that circuit up again, which would start it twice. So
* the transient runs as the first analysis of a copy with the calibrator.
source benches/loop_start_calibrated.cir
alter ginj gain = $injection

* KLU takes about a sixth off the transient's CPU time. It is kept out of the
* noise run, which it breaks.
option klu
save clk locked code0 code1 code2 code3 xdut.outp xdut.outn snsp snsn vsup#branch
set tstop = "$&tstop"
tran 0.5n $tstop 0 1n

* lock
* A loop that never locks reads 1000 cycles, so its row fails rather than
* losing the run's other figures.
let tlock = 1000*100n
meas tran tlock when v(locked)=0.9 rise=1
let lock_cycles = tlock/100n
echo "lock_cycles = $&lock_cycles"

* code at the end of the run
let last = length(time) - 1
let final_code = (v(code0)[last] gt supply/2) + 2*(v(code1)[last] gt supply/2) + 4*(v(code2)[last] gt supply/2) + 8*(v(code3)[last] gt supply/2)
echo "final_code = $&final_code"

* clock and amplitude after lock
* Every figure below is read over the last 2 us of the run.
let tlate = tstop - 2u
set tlate = "$&tlate"
meas tran tten trig v(clk) val=0.9 rise=1 td=$tlate targ v(clk) val=0.9 rise=11 td=$tlate
let clock_mhz = 10/tten/1e6
echo "clock_mhz = $&clock_mhz"
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran amp_vppd pp vdiff from=$tlate to=$tstop

* TIA output offset and summing-node level after lock
* Each is a mean over exactly 19 clock periods, so the signal drops out. Over
* a fixed 2 us the leftover part of a period read up to 5 mV of offset.
let out_cm = (v(xdut.outp) + v(xdut.outn))/2
let sum_cm = (v(snsp) + v(snsn))/2
meas tran tfirst when v(clk)=0.9 rise=1 td=$tlate
meas tran tlast when v(clk)=0.9 rise=20 td=$tlate
meas tran out_offset avg vdiff from=$&tfirst to=$&tlast
meas tran out_level avg out_cm from=$&tfirst to=$&tlast
meas tran sum_level avg sum_cm from=$&tfirst to=$&tlast
let tia_offset_mv = 1e3*abs(out_offset)
let sum_level_mv  = 1e3*(sum_level - out_level)
echo "tia_offset_mv = $&tia_offset_mv"
echo "sum_level_mv = $&sum_level_mv"

* supply current after lock
meas tran isup avg i(vsup) from=$tlate to=$tstop
let idd_ma = -isup*1e3
echo "idd_ma = $&idd_ma"

* waveform for the datasheet's start-up plot, only when asked (dump=1)
if dump > 0
  wrdata startup.txt vdiff v(code0) v(code1) v(code2) v(code3) v(locked)
end

* run statistics
rusage traniter tranpoints accept rejected
end
.endc
.end
