cd /work/main/build/signoff/antler.sim.loop_start/spec/loop_start/tt_sample_3 && stdbuf -oL ngspice -b /work/main/build/signoff/antler.sim.loop_start/spec/loop_start/tt_sample_3/run.sp
