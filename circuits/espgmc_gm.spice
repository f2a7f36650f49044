.subckt espgmc_gm INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair, 8 pair fingers per side
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
* degeneration for gm = 1/(r + 2/gm) = 393 us
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=2 l=8.5

* split tails at 0.15 V overdrive, 8 tail fingers each
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* cascodes, 8 fingers
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* fixed loads, 6 fingers per side, resistor of 28 squares per finger
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=6 l=28
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=6 l=28
* 6 load fingers on vbp
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* common-mode controlled loads, 2 fingers per side
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=2 l=28
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=2 l=28
* 2 load fingers on cmc
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends espgmc_gm
