* ----------------------------------------------------------------------------
* loop_start.sp    Whole loop from a supply ramp
* ----------------------------------------------------------------------------
.include ../cells/antler_sustain.spice
.include models/bvd_resonator.spice
.include models/flop_load.spice
.param vdd=1.8 gnoise={0.48e-12/sqrt(2*5n)}

* ----------------------------------------------------------------------------
* Supply, 1 us ramp
* ----------------------------------------------------------------------------
vsup   sup   0    pwl(0 0 1u {vdd})
rsup   sup   vdd  1

* ----------------------------------------------------------------------------
* Sustaining amplifier, resonator and clock load
* ----------------------------------------------------------------------------
xdut   snsp snsn drvp drvn code0 code1 code2 code3 below above clk vdd 0 antler_sustain
xres   drvp drvn snsp snsn bvd_resonator rm=300k q=20
xload  clk vdd 0 flop_load

* Start-up noise. A seeded Gaussian sequence drives a transconductor into the
* summing nodes with 0.48 pA/rtHz, the input noise that a .noise run of this
* deck gave at 10 MHz and tt. The co-simulated calibrator runs only once per
* ngspice process, so the .noise run can't precede the transient here.
vnz    nz    0    dc 0 trrandom(2 5n 0 1 0)
ginj   snsn  snsp nz 0 {gnoise}

* ----------------------------------------------------------------------------
* Calibrator, co-simulated
* ----------------------------------------------------------------------------
vclk   clkc  0    pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
vrst   rst_n 0    pwl(0 0 1u 0 1.001u {vdd})

.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=1n t_fall=1n)
.model calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator_cosim.vvp"]

ain    [above below rst_n clkc] [above_d below_d rst_n_d clk_d] to_logic
acal   [above_d below_d rst_n_d clk_d] [fail_d locked_d code3_d code2_d code1_d code0_d] calibrator
aout   [fail_d locked_d code3_d code2_d code1_d code0_d] [fail locked code3_a code2_a code1_a code0_a] to_analog

xbuf0  code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1  code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2  code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3  code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

.control
set num_threads=1

save clk locked xdut.outp xdut.outn vsup#branch
tran 0.5n 18u 0 1n

* lock
* A loop that never locks reads 1000 cycles, so its row fails rather than
* losing the run's other figures.
let tlock = 1000*100n
meas tran tlock when v(locked)=0.9 rise=1
let lock_cycles = tlock/100n
echo "lock_cycles = $&lock_cycles"

* clock and amplitude after lock
meas tran tten trig v(clk) val=0.9 rise=1 td=16u targ v(clk) val=0.9 rise=11 td=16u
let clock_mhz = 10/tten/1e6
echo "clock_mhz = $&clock_mhz"
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran amp_vppd pp vdiff from=16u to=18u

* supply current after lock
meas tran isup avg i(vsup) from=16u to=18u
let idd_ma = -isup*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
