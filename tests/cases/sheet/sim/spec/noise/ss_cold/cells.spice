* espgmc_biquad1, extracted by Magic
.subckt espgmc_biquad1 a b
.ends
