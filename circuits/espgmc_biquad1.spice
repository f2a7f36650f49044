.subckt espgmc_biquad1 INP INN OUTP OUTN B0 B1 B2 B3 B4 VBN VBC VBCI VBP VCM CML PD VDD VSS

* two-integrator loop, X = (XP XN), Y = (OUTP OUTN)
xgin INP INN XP XN CMCX VBN VBCI VBP VDD VSS espgmc_gm   ; input, its cascode gate follows the input common mode range
xgfwd XP XN OUTP OUTN CMCY VBN VBC VBP VDD VSS espgmc_gm   ; x to y integrator
xgfb OUTP OUTN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gm   ; y to x, crossed for negative feedback
xgq XP XN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gmq1   ; damping, 1/Q1 = 0.765

* common mode
xcmx XP XN VCM CMCX VBN CML PD VDD VSS espgmc_cmfb
xcmy OUTP OUTN VCM CMCY VBN CML PD VDD VSS espgmc_cmfb

* trim banks
xtrimx XP XN B0 B1 B2 B3 B4 botxp0 botxp1 botxp2 botxp3 botxp4 botxn0 botxn1 botxn2 botxn3 botxn4 VSS espgmc_trim
xtrimy OUTP OUTN B0 B1 B2 B3 B4 botyp0 botyp1 botyp2 botyp3 botyp4 botyn0 botyn1 botyn2 botyn3 botyn4 VSS espgmc_trim

* fixed capacitance, equal total on all four nodes
xmosxp VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=59.9 l=2 ad=17.371 as=17.371 pd=120.38 ps=120.38   ; gate oxide, short l keeps the channel resistance low
xmosxn VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=59.9 l=2 ad=17.371 as=17.371 pd=120.38 ps=120.38
xmosyp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=83.5 l=2 ad=24.215 as=24.215 pd=167.58 ps=167.58   ; y carries fewer device terminals
xmosyn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=83.5 l=2 ad=24.215 as=24.215 pd=167.58 ps=167.58

.ends espgmc_biquad1
