.subckt espgmc_gmq1 INP INN OUTP OUTN CMC VBN VBC VBP VDD VSS

* input pair
xinp drn INP sp VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58   ; 6 pair fingers, gm/id near 18
xinn drp INN sn VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xrdeg sp sn VSS sky130_fd_pr__res_high_po w=2 l=10.2   ; 0.765 gm less the node losses, q1 = 1.307

* split tails
xtailp sp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; 6 tail fingers, 0.15 V overdrive
xtailn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* cascodes
xcasp OUTP VBC drp VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58   ; 6 cascode fingers, raise the node resistance
xcasn OUTN VBC drn VSS sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* fixed loads
xrfixp VDD fixp VSS sky130_fd_pr__res_high_po w=4 l=28   ; 4 finger resistors of 10 kohm, 0.2 V drop
xrfixn VDD fixn VSS sky130_fd_pr__res_high_po w=4 l=28
xfixp OUTP VBP fixp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; 4 load fingers, lvt for headroom
xfixn OUTN VBP fixn VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* common-mode controlled loads
xrcmp VDD cmp VSS sky130_fd_pr__res_high_po w=2 l=28   ; 2 finger resistors
xrcmn VDD cmn VSS sky130_fd_pr__res_high_po w=2 l=28
xcmp OUTP CMC cmp VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 2 load fingers, about a quarter of the current
xcmn OUTN CMC cmn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends espgmc_gmq1
