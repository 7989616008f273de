cd /work/hebvco && signoff run signoff/hebvco.toml --only =spec --out build/signoff/hebvco/faults/coil_halves_uncoupled/run -j 1
