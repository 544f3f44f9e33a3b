cd /work/main/build/signoff/birpipe.sim.scratch/spec/scratch/tt && stdbuf -oL ngspice -b /work/main/build/signoff/birpipe.sim.scratch/spec/scratch/tt/run.sp
