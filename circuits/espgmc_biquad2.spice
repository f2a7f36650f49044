.subckt espgmc_biquad2 INP INN OUTP OUTN B0 B1 B2 B3 B4 VBN VBC VBP VCM PD VDD VSS

* two-integrator loop, X = (XP XN), Y = (OUTP OUTN)
xgin INP INN XP XN CMCX VBN VBC VBP VDD VSS espgmc_gm   ; input, dc gain gm1/gm3
xgfwd XP XN OUTP OUTN CMCY VBN VBC VBP VDD VSS espgmc_gm   ; x to y integrator
xgfb OUTP OUTN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gm   ; y to x, crossed for negative feedback
xgq XP XN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gmq2   ; damping, 1/Q2 = 1.848

* common mode
xcmx XP XN VCM CMCX VBN PD VDD VSS espgmc_cmfb
xcmy OUTP OUTN VCM CMCY VBN PD VDD VSS espgmc_cmfb

* trim banks
xtrimx XP XN B0 B1 B2 B3 B4 botxp0 botxp1 botxp2 botxp3 botxp4 botxn0 botxn1 botxn2 botxn3 botxn4 VSS espgmc_trim
xtrimy OUTP OUTN B0 B1 B2 B3 B4 botyp0 botyp1 botyp2 botyp3 botyp4 botyn0 botyn1 botyn2 botyn3 botyn4 VSS espgmc_trim

* fixed capacitance, equal total on all four nodes
xmosxp VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=56.7 l=2 ad=16.443 as=16.443 pd=113.98 ps=113.98   ; gate oxide, short l keeps the channel resistance low
xmosxn VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=56.7 l=2 ad=16.443 as=16.443 pd=113.98 ps=113.98
xmosyp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=100.7 l=2 ad=29.203 as=29.203 pd=201.98 ps=201.98   ; y carries fewer device terminals
xmosyn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=100.7 l=2 ad=29.203 as=29.203 pd=201.98 ps=201.98
xmimxp XP VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6   ; fixed mim, does not follow the mos corners
xmimxn XN VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xmimyp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xmimyn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
cwxp XP VSS 20f   ; wire estimate
cwxn XN VSS 20f   ; wire estimate
cwyp OUTP VSS 20f   ; wire estimate
cwyn OUTN VSS 20f   ; wire estimate
cwcx CMCX VSS 10f   ; wire estimate
cwcy CMCY VSS 10f   ; wire estimate

* bottom-plate estimates, counted only while a bit is off
cbxp0 botxp0 VSS 2f
cbxp1 botxp1 VSS 4f
cbxp2 botxp2 VSS 8f
cbxp3 botxp3 VSS 16f
cbxp4 botxp4 VSS 32f
cbxn0 botxn0 VSS 2f
cbxn1 botxn1 VSS 4f
cbxn2 botxn2 VSS 8f
cbxn3 botxn3 VSS 16f
cbxn4 botxn4 VSS 32f
cbyp0 botyp0 VSS 2f
cbyp1 botyp1 VSS 4f
cbyp2 botyp2 VSS 8f
cbyp3 botyp3 VSS 16f
cbyp4 botyp4 VSS 32f
cbyn0 botyn0 VSS 2f
cbyn1 botyn1 VSS 4f
cbyn2 botyn2 VSS 8f
cbyn3 botyn3 VSS 16f
cbyn4 botyn4 VSS 32f

.ends espgmc_biquad2
