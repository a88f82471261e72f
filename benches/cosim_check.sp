* ----------------------------------------------------------------------------
* cosim_check.sp    Calibrator co-simulation check, plain ngspice
* ----------------------------------------------------------------------------
.param vdd=1.8

* supply
vsup  sup 0   dc {vdd}
rsup  sup vdd 10

* clock and reset
vclk  clk   0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
vrst  rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

* window flags
* Below falls during the idle count, so arming must wait for its end. Above
* holds for two checks and the loop should then lock at code 2.
vbelow below 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vabove above 0 pwl(0 0 2u 0 2.001u {vdd} 8u {vdd} 8.001u 0)

* calibrator
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=1n t_fall=1n)
.model calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator_cosim.vvp"]

ain   [above below rst_n clk] [above_d below_d rst_n_d clk_d] to_logic
acal  [above_d below_d rst_n_d clk_d] [fail_d locked_d code3_d code2_d code1_d code0_d] calibrator
aout  [fail_d locked_d code3_d code2_d code1_d code0_d] [fail locked code3_a code2_a code1_a code0_a] to_analog

* code buffers
xbuf0 code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1 code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2 code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3 code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f

.control
set num_threads=1
save code0 code1 code2 code3 locked fail
tran 0.5n 11.5u 0 2n

* code steps and lock
* No measure has a default value, so a step or lock that never comes leaves
* its vector undefined and the lines that use it void the run.
meas tran t_code1 when v(code0)=0.9 rise=1
meas tran t_code2 when v(code1)=0.9 rise=1
meas tran t_lock  when v(locked)=0.9 rise=1

* idle and final state
let code = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9) + 8*(v(code3) gt 0.9)
meas tran code_idle find code at=5.5u
meas tran code_end  find code at=11.4u
meas tran fail_max  max v(fail)

let code1_us   = t_code1*1e6
let code2_us   = t_code2*1e6
let lock_us    = t_lock*1e6
let lock_clock = (t_lock - 1u)/100n
echo "code_idle = $&code_idle"
echo "code1_us = $&code1_us"
echo "code2_us = $&code2_us"
echo "lock_us = $&lock_us"
echo "lock_clock = $&lock_clock"
echo "code_end = $&code_end"
echo "fail_max = $&fail_max"
.endc
.end
