.subckt espgmc_gmq2 INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58   ; 15 pair fingers, gm/id near 18
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=4 l=9.1   ; 1.848 gm, q2 = 0.541

* split tails
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=225 l=2 ad=65.25 as=65.25 pd=450.6 ps=450.6   ; 15 tail fingers, 0.15 V overdrive at l = 2 um
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=225 l=2 ad=65.25 as=65.25 pd=450.6 ps=450.6

* cascodes
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58   ; 15 cascode fingers, raise the node resistance
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=225 l=0.5 ad=65.25 as=65.25 pd=450.58 ps=450.58

* fixed loads
* Fixed and controlled loads split the tail three to one as in the unit cell, so the cell
* needs the same cmc level as the replica in espgmc_cmref at every corner.
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=11.25 l=21   ; 11.25 finger resistors, 0.15 V drop
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=11.25 l=21
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=281.25 l=2 ad=81.5625 as=81.5625 pd=563.08 ps=563.08   ; 11.25 load fingers, lvt for headroom
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=281.25 l=2 ad=81.5625 as=81.5625 pd=563.08 ps=563.08

* common-mode controlled loads
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=3.75 l=28   ; 3.75 finger resistors
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=3.75 l=28
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=48.75 l=1.5 ad=14.1375 as=14.1375 pd=98.08 ps=98.08   ; 3.75 load fingers, a quarter of the current
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=48.75 l=1.5 ad=14.1375 as=14.1375 pd=98.08 ps=98.08

.ends espgmc_gmq2
