* ----------------------------------------------------------------------------
* bias_start.sp    Bias start-up from a supply ramp
* ----------------------------------------------------------------------------
.include ../cells/bias.spice

* supply, 0 to vdd in 1 us
vsup  sup 0   pwl(0 0 1u {vdd})
rsup  sup vdd 10

* bias with seven block inputs
xbias vdd 0 tia lim pkd ref cmplo cmphi slc bias
vsense slc slcm dc 0

.subckt block_input ib vss
xmd  ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends block_input

xin1 tia   0 block_input
xin2 lim   0 block_input
xin3 pkd   0 block_input
xin4 ref   0 block_input
xin5 cmplo 0 block_input
xin6 cmphi 0 block_input
xin7 slcm  0 block_input

.control
set num_threads=1
save i(vsense) i(vsup)
tran 2n 6u 0 5n

* final value
meas tran iend avg i(vsense) from=5.5u to=6u
meas tran iddend avg i(vsup) from=5.5u to=6u
let iref_ua = iend*1e6
let idd_ua  = -iddend*1e6
let ibias_ua = idd_ua - 7*iref_ua

* last exit from the 5% band
* A failed meas keeps its old value, so tlow starts 1 ms late and a missing
* crossing reads as a settling time near 1000 us. A current that never rose
* is forced to 1000 us as well.
let tlow  = 1e-3
let thigh = 0
let ilow  = 0.95*iend
let ihigh = 1.05*iend
meas tran tlow  when i(vsense)=ilow  cross=last
meas tran thigh when i(vsense)=ihigh cross=last
let tlast = tlow
if thigh > tlow
  let tlast = thigh
end
let settle_us = (tlast - 1u)*1e6
if settle_us < 0
  let settle_us = 0
end
if iref_ua < 1
  let settle_us = 1000
end

echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
