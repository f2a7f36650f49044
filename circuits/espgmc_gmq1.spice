.subckt espgmc_gmq1 INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair, 6 pair fingers per side
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
* degeneration trimmed for 0.765 of the unit gm
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=2 l=10.2

* split tails at 0.15 V overdrive, 6 tail fingers each
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* cascodes, 6 fingers
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* fixed loads, 4 fingers per side, resistor of 28 squares per finger
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=4 l=28
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=4 l=28
* 4 load fingers on vbp
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* common-mode controlled loads, 2 fingers per side
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=2 l=28
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=2 l=28
* 2 load fingers on cmc
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends espgmc_gmq1
