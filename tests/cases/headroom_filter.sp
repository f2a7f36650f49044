* two cells of the filter, cut down
.subckt espgmc_gm INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58   ; pair
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=6 l=28
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
.ends espgmc_gm
.subckt espgmc_cmfb P N VCM CMC VBN PD VDD VSS
xtaila tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xclampp P PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends espgmc_cmfb
.subckt espgmc INP INN OUTP OUTN EN VDD VSS
xg INP INN XP XN CMC VBN VBC VBP VDD VSS espgmc_gm
xg2 XP XN YP YN CMC VBN VBC VBP VDD VSS espgmc_gm
xcm XP XN VCM CMC VBN PD VDD VSS espgmc_cmfb
.ends espgmc
