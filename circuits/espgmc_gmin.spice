.subckt espgmc_gmin INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58   ; 8 pair fingers, gm/id near 18
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=4 l=16.7   ; 3.5% above the unit gm, returns the dc loss of both sections and the buffer

* split tails
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6   ; 8 tail fingers, 0.15 V overdrive at l = 2 um
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6

* cascodes
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58   ; 8 cascode fingers, raise the node resistance
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* fixed loads
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=6 l=21   ; 6 finger resistors of 7.5 kohm, 0.15 V drop
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=6 l=21
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6   ; 6 load fingers, lvt for headroom
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6

* common-mode controlled loads
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=2 l=28   ; 2 finger resistors
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=2 l=28
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=26 l=1.5 ad=7.54 as=7.54 pd=52.58 ps=52.58   ; short, so the cmc line stays light for the common-mode loop
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=26 l=1.5 ad=7.54 as=7.54 pd=52.58 ps=52.58

.ends espgmc_gmin
