* ----------------------------------------------------------------------------
* tia_bench.spice    Feed and loads of the TIA benches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Static code bits through kit buffers
* ----------------------------------------------------------------------------
.subckt code_bits c0 c1 c2 c3 vdd vss code=0
vc0    c0a   vss  {vdd*(code-2*floor(code/2))}
vc1    c1a   vss  {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2a   vss  {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3a   vss  {vdd*floor(code/8)}
xbuf0  c0a vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1  c1a vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2  c2a vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3  c3a vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
.ends code_bits

* ----------------------------------------------------------------------------
* Resonator sense ports on the summing nodes
* ----------------------------------------------------------------------------
* The drive ports return to a quiet level through the limiter's output
* resistance, so the summing nodes see the resonator's impedance.
.subckt tia_source snsp snsn vss
xres   drvp drvn snsp snsn bvd_resonator noisy=0
rdrvp  drvp  vdrv 11k
rdrvn  drvn  vdrv 11k
vdrv   vdrv  vss  {vdd-0.1}
.ends tia_source

* ----------------------------------------------------------------------------
* Next stages on the TIA outputs
* ----------------------------------------------------------------------------
* The limiter drives a resonator of its own, so the loop stays open.
.subckt tia_loads outp outn ib_lim ib_pkd ib_ref vdd vss
xlim   outp outn limp limn dlp dln ib_lim idrv vdd vss limiter
xresl  dlp dln vgnd vgnd bvd_resonator noisy=0
vgnd   vgnd  vss  {0.555*vdd}
xpkd   outp outn pk rep ib_pkd vdd vss peakdet
xref   rep thlo thhi idrv ib_ref vdd vss vref
.ends tia_loads
