.subckt espgmc INP INN OUTP OUTN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

xbias EN VBN VBC VBP VCM VBB PD VDD VSS espgmc_bias
xinput VBN VBCI PD VDD VSS espgmc_vbci
xcmref VCM VBN VBC VBP CML PD VDD VSS espgmc_cmref
xsection1 INP INN Y1P Y1N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBC VBCI VBP VCM CML PD VDD VSS espgmc_biquad1   ; high q first, so the low-q section filters its peaked noise
xsection2 Y1P Y1N Y2P Y2N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VBC VBP VCM CML PD VDD VSS espgmc_biquad2
xbuffer Y2P Y2N OUTP OUTN VBB VDD VSS espgmc_buffer

* bias line routing
cwvbn VBN VSS 200f   ; wire estimate
cwvbc VBC VSS 200f   ; wire estimate
cwvbci VBCI VSS 100f   ; wire estimate
cwvbp VBP VSS 200f   ; wire estimate
cwvcm VCM VSS 100f   ; wire estimate
cwcml CML VSS 100f   ; wire estimate
cwvbb VBB VSS 50f   ; wire estimate
cwpd PD VSS 100f   ; wire estimate

.ends espgmc
