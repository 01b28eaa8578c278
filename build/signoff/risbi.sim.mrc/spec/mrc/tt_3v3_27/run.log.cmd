cd /work/main/build/signoff/risbi.sim.mrc/spec/mrc/tt_3v3_27 && stdbuf -oL ngspice -b /work/main/build/signoff/risbi.sim.mrc/spec/mrc/tt_3v3_27/run.sp
