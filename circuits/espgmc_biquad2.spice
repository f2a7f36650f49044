.subckt espgmc_biquad2 INP INN OUTP OUTN B0 B1 B2 B3 B4 VBN VBC VBP VCM CML PD VDD VSS

* two-integrator loop, X = (XP XN), Y = (OUTP OUTN)
xgin INP INN XP XN CMCX VBN VBC VBP VDD VSS espgmc_gmin   ; input, scaled for the dc loss of the filter
xgfwd XP XN OUTP OUTN CMCY VBN VBC VBP VDD VSS espgmc_gm   ; x to y integrator
xgfb OUTP OUTN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gm   ; y to x, crossed for negative feedback
xgq XP XN XN XP CMCX VBN VBC VBP VDD VSS espgmc_gmq2   ; damping, 1/Q2 = 1.848

* common mode
xcmx XP XN VCM CMCX VBN CML PD VDD VSS espgmc_cmfb
xcmy OUTP OUTN VCM CMCY VBN CML PD VDD VSS espgmc_cmfb

* trim banks
xtrimx XP XN B0 B1 B2 B3 B4 botxp0 botxp1 botxp2 botxp3 botxp4 botxn0 botxn1 botxn2 botxn3 botxn4 VSS espgmc_trim
xtrimy OUTP OUTN B0 B1 B2 B3 B4 botyp0 botyp1 botyp2 botyp3 botyp4 botyn0 botyn1 botyn2 botyn3 botyn4 VSS espgmc_trim

* fixed capacitance, equal total on all four nodes
xmosxp VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=66.7 l=2 ad=19.343 as=19.343 pd=133.98 ps=133.98   ; gate oxide, short l keeps the channel resistance low
xmosxn VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=66.7 l=2 ad=19.343 as=19.343 pd=133.98 ps=133.98
xmosyp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=110.7 l=2 ad=32.103 as=32.103 pd=221.98 ps=221.98   ; y carries fewer device terminals
xmosyn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=110.7 l=2 ad=32.103 as=32.103 pd=221.98 ps=221.98
cwxp XP VSS 20f   ; wire estimate
cwxn XN VSS 20f   ; wire estimate
cwyp OUTP VSS 20f   ; wire estimate
cwyn OUTN VSS 20f   ; wire estimate
cwcx CMCX VSS 157f   ; wire estimate, as extracted in the first section
cwcy CMCY VSS 95f   ; wire estimate, as extracted in the first section
cwcml CML VSS 146f   ; wire estimate, as extracted in the first section

* bottom-plate estimates, from the extraction of the drawn first section
* Each depends on the state of its bit, so it sits on the bank port and not on the node.
cbxp0 botxp0 VSS 6.3f
ctxp0 botxp0 XP 2.1f
cbxp1 botxp1 VSS 7.1f
ctxp1 botxp1 XP 3.8f
cbxp2 botxp2 VSS 13.2f
ctxp2 botxp2 XP 6.9f
cbxp3 botxp3 VSS 20f
ctxp3 botxp3 XP 15.3f
cbxp4 botxp4 VSS 31.8f
ctxp4 botxp4 XP 31.8f
cbxn0 botxn0 VSS 8.2f
ctxn0 botxn0 XN 2.1f
cbxn1 botxn1 VSS 10.2f
ctxn1 botxn1 XN 3.6f
cbxn2 botxn2 VSS 10.7f
ctxn2 botxn2 XN 7.7f
cbxn3 botxn3 VSS 18.6f
ctxn3 botxn3 XN 15.8f
cbxn4 botxn4 VSS 32.4f
ctxn4 botxn4 XN 32f
cbyp0 botyp0 VSS 6.3f
ctyp0 botyp0 OUTP 2.1f
cbyp1 botyp1 VSS 7.1f
ctyp1 botyp1 OUTP 3.8f
cbyp2 botyp2 VSS 13.2f
ctyp2 botyp2 OUTP 6.9f
cbyp3 botyp3 VSS 20f
ctyp3 botyp3 OUTP 15.3f
cbyp4 botyp4 VSS 31.8f
ctyp4 botyp4 OUTP 31.8f
cbyn0 botyn0 VSS 8.2f
ctyn0 botyn0 OUTN 2.1f
cbyn1 botyn1 VSS 10.2f
ctyn1 botyn1 OUTN 3.6f
cbyn2 botyn2 VSS 10.7f
ctyn2 botyn2 OUTN 7.7f
cbyn3 botyn3 VSS 18.6f
ctyn3 botyn3 OUTN 15.8f
cbyn4 botyn4 VSS 32.4f
ctyn4 botyn4 OUTN 32f

.ends espgmc_biquad2
