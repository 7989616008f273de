cd /work/hebvco/build/signoff/hebvco/spec/tune/slow && stdbuf -oL ngspice -b run.sp
