cd /work/hebvco/build/signoff/hebvco/spec/tune/typical && stdbuf -oL ngspice -b run.sp
