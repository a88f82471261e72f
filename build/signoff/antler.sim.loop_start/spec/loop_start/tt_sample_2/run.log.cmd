cd /work/main/build/signoff/antler.sim.loop_start/spec/loop_start/tt_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/antler.sim.loop_start/spec/loop_start/tt_sample_2/run.sp
