cd /work/hebvco/build/signoff/hebvco/drc && klayout -b -r sky130A.lydrc
