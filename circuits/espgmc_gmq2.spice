.subckt espgmc_gmq2 INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair, 15 pair fingers per side
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58
* degeneration trimmed for 1.848 of the unit gm
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=4 l=9.35

* split tails at 0.15 V overdrive, 15 tail fingers each
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58

* cascodes, 15 fingers
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58

* fixed loads, 11 fingers per side, resistor of 28 squares per finger
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=11 l=28
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=11 l=28
* 11 load fingers on vbp
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.58 ps=220.58

* common-mode controlled loads, 4 fingers per side
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=4 l=28
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=4 l=28
* 4 load fingers on cmc
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends espgmc_gmq2
