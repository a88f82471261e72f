scratch resonator check
.include ../benches/models/bvd_resonator.spice
vd drvp 0 dc 0 ac 1
ve drvn 0 dc 0 ac -1
xr drvp drvn snsp 0 bvd_resonator
xm 0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
ac lin 201 9.5meg 10.5meg
meas ac pk max mag(i(ve)) 
let ip = mag(i(vd))
meas ac fpk when ip=0 
print pk
.endc
.end
