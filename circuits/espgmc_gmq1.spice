.subckt espgmc_gmq1 INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58   ; 6 pair fingers, gm/id near 18
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=4 l=21.05   ; 0.765 gm less the node losses, q1 = 1.307

* split tails
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6   ; 6 tail fingers, 0.15 V overdrive at l = 2 um
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6

* cascodes
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58   ; 6 cascode fingers, raise the node resistance
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* fixed loads
* Fixed and controlled loads split the tail three to one as in the unit cell, so the cell
* needs the same cmc level as the replica in espgmc_cmref at every corner.
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=4.5 l=21   ; 4.5 finger resistors, 0.15 V drop
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=4.5 l=21
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=112.5 l=2 ad=32.625 as=32.625 pd=225.58 ps=225.58   ; 4.5 load fingers, lvt for headroom
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=112.5 l=2 ad=32.625 as=32.625 pd=225.58 ps=225.58

* common-mode controlled loads
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=1.5 l=28   ; 1.5 finger resistors
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=1.5 l=28
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58   ; short, so the cmc line stays light for the common-mode loop
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58

.ends espgmc_gmq1
