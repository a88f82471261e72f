cd /work/main/build/signoff/antler.sim.loop_start/spec/loop_start/tt && stdbuf -oL ngspice -b /work/main/build/signoff/antler.sim.loop_start/spec/loop_start/tt/run.sp
