* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include cells.spice
.subckt tia_switch bit inp inn plp pln vcm vdd vss
xi1n  bitb  bit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p  bitb  bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n  bitd  bitb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.8  ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p  bitd  bitb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.8  ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n  bitdb bitd  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p  bitdb bitd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpon  inp   bitd  plp   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpop  inp   bitdb plp   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfn  vcm   bitb  plp   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfp  vcm   bit   plp   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnon  inn   bitd  pln   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnop  inn   bitdb pln   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfn  vcm   bitb  pln   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfp  vcm   bit   pln   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tia_switch
.subckt antler_sustain snsp snsn drvp drvn code0 code1 code2 code3 below above clk vdd vss
xbias  vdd vss ib_tia ib_lim ib_pkd ib_ref ib_cmplo ib_cmphi ib_slc bias
xtia   snsp snsn outp outn code0 code1 code2 code3 ib_tia vdd vss tia
xlim   outp outn limp limn drvp drvn ib_lim idrv vdd vss limiter
xslc   limp limn clk ib_slc vdd vss slicer
xpkd   outp outn pk rep ib_pkd vdd vss peakdet
xref   rep thlo thhi idrv ib_ref vdd vss vref
xcmplo thlo pk below ib_cmplo vdd vss comparator
xcmphi pk thhi above ib_cmphi vdd vss comparator
cwoutp outp vss 5f
cwoutn outn vss 5f
cwlimp limp vss 5f
cwlimn limn vss 5f
cwdrvp drvp vss 10f
cwdrvn drvn vss 10f
cwclk  clk  vss 10f
.ends antler_sustain
.subckt bvd_resonator drvp drvn snsp snsn rm=300k q=20 f0=10meg mis=0.02 cft=30f noisy=1
rmp  drvp mp1  r={rm}           noisy={noisy}
lmp  mp1  mp2  {q*rm/(6.283185307*f0)}
cmp  mp2  snsp {1/(6.283185307*f0*q*rm)}
rmn  drvn mn1  r={rm*(1+mis)}   noisy={noisy}
lmn  mn1  mn2  {(1+mis)*q*rm/(6.283185307*f0)}
cmn  mn2  snsn {1/((1+mis)*6.283185307*f0*q*rm)}
cfpp drvp snsp {cft}
cfpn drvp snsn {cft}
cfnn drvn snsn {cft*(1+mis)}
cfnp drvn snsp {cft*(1+mis)}
.ends bvd_resonator
.subckt flop_load clk vdd vss
xff0  clk d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xinv0 q0  vss vss vdd vdd d0    sky130_fd_sc_hd__inv_1
xff1  clk d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xinv1 q1  vss vss vdd vdd d1    sky130_fd_sc_hd__inv_1
xff2  clk d2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xinv2 q2  vss vss vdd vdd d2    sky130_fd_sc_hd__inv_1
xff3  clk d3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xinv3 q3  vss vss vdd vdd d3    sky130_fd_sc_hd__inv_1
.ends flop_load
.param vdd=1.8 gnoise={0.48e-12/sqrt(2*5n)}
vsup   sup   0    pwl(0 0 1u {vdd})
rsup   sup   vdd  1
xdut   snsp snsn drvp drvn code0 code1 code2 code3 below above clk vdd 0 antler_sustain
xres   drvp drvn snsp snsn bvd_resonator rm=300k q=20
xload  clk vdd 0 flop_load
vnz    nz    0    dc 0 trrandom(2 5n 0 1 0)
ginj   snsn  snsp nz 0 {gnoise}
vclk   clkc  0    pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
vrst   rst_n 0    pwl(0 0 1u 0 1.001u {vdd})
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f                             t_rise=1n t_fall=1n)
.model calibrator d_cosim simulation="ivlng" sim_args=["./cosim3783"]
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
let tlock = 1000*100n
meas tran tlock when v(locked)=0.9 rise=1
let lock_cycles = tlock/100n
echo "lock_cycles = $&lock_cycles"
meas tran tten trig v(clk) val=0.9 rise=1 td=16u targ v(clk) val=0.9 rise=11 td=16u
let clock_mhz = 10/tten/1e6
echo "clock_mhz = $&clock_mhz"
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran amp_vppd pp vdiff from=16u to=18u
meas tran isup avg i(vsup) from=16u to=18u
let idd_ma = -isup*1e3
echo "idd_ma = $&idd_ma"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
