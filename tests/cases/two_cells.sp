.subckt espgmc_biquad1 INP INN OUTP OUTN VSS
r1 XP VSS 1k
r2 XN VSS 1k
.ends espgmc_biquad1
.subckt espgmc_biquad2 INP INN OUTP OUTN VSS
r1 XP VSS 1k
r2 XN VSS 1k
.ENDS
