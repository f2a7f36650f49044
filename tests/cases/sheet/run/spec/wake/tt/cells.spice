.subckt espgmc_gm a b
.ends
