.subckt espgmc_biquad1 INP INN OUTP OUTN B0 B1 B2 B3 B4 VBN VBC VBP VCM PD VDD VSS

* two-integrator loop, X = (XP XN), Y = (OUTP OUTN)
xgin INP INN XP XN CMCX VBN VBC VBP VDD VSS espgmc_gm   ; input, dc gain gm1/gm3
xgfwd XP XN OUTP OUTN CMCY VBN VBC VBP VDD VSS espgmc_gm   ; x to y integrator
xgfb OUTP OUTN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gm   ; y to x, crossed for negative feedback
xgq XP XN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gmq1   ; damping, 1/Q1 = 0.765

* common mode
xcmx XP XN VCM CMCX VBN PD VDD VSS espgmc_cmfb
xcmy OUTP OUTN VCM CMCY VBN PD VDD VSS espgmc_cmfb

* trim banks
xtrimx XP XN B0 B1 B2 B3 B4 botxp0 botxp1 botxp2 botxp3 botxp4 botxn0 botxn1 botxn2 botxn3 botxn4 VSS espgmc_trim
xtrimy OUTP OUTN B0 B1 B2 B3 B4 botyp0 botyp1 botyp2 botyp3 botyp4 botyn0 botyn1 botyn2 botyn3 botyn4 VSS espgmc_trim

* fixed capacitance, equal total on all four nodes
xmosxp VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=47.3 l=2 ad=13.717 as=13.717 pd=95.18 ps=95.18   ; gate oxide, short l keeps the channel resistance low
xmosxn VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=47.3 l=2 ad=13.717 as=13.717 pd=95.18 ps=95.18
xmosyp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=70.3 l=2 ad=20.387 as=20.387 pd=141.18 ps=141.18   ; y carries fewer device terminals
xmosyn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=70.3 l=2 ad=20.387 as=20.387 pd=141.18 ps=141.18
xmimxp XP VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6   ; fixed mim, does not follow the mos corners
xmimxn XN VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xmimyp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xmimyn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

.ends espgmc_biquad1
