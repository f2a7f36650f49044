.subckt espgmc_cmref VCM VBN VBC VBP CML PD VDD VSS

* replica, half of one side of espgmc_gm
xtail src VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; 4 tail fingers
xpair drn VCM src VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; 4 pair fingers
xcas rep VBC drn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; 4 cascode fingers
xrfix VDD fix VSS sky130_fd_pr__res_high_po w=3 l=21   ; 3 finger resistors
xfix rep VBP fix VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   ; 3 load fingers
xrcm VDD cm VSS sky130_fd_pr__res_high_po w=1 l=28   ; 1 finger resistor
xcm rep CMR cm VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=1.5 ad=3.77 as=3.77 pd=26.58 ps=26.58   ; 1 cmc load finger

* amplifier at zero error
* A device-for-device copy of espgmc_cmfb with both inputs on VCM, without the node clamps.
* It is written out because a listed cell that held another would carry a second copy of it.
xasenp VDD VCM aep VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xasenn VDD VCM aen VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xarsenp aep atail VSS sky130_fd_pr__res_high_po w=1 l=10
xarsenn aen atail VSS sky130_fd_pr__res_high_po w=1 l=10
xarefp agate VCM afp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xarefn agate VCM afn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xarrefp afp atail VSS sky130_fd_pr__res_high_po w=1 l=30
xarrefn afn atail VSS sky130_fd_pr__res_high_po w=1 l=30
xataila atail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xatailb atail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xargate VDD agate VSS sky130_fd_pr__res_high_po w=0.35 l=26
xalevel agate CML VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xafollow VDD agate CMR VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xasink CMR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xainvp apdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xainvn apdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xaclampc CMR apdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master
* The replica node is the loop's slow node, set by xcc with xrz for a zero near the crossover.
* xcc returns to VCM, so the replica node rises with VCM after an enable. Returned to VSS it
* would wait about 100 ns for the cmc load to charge it, with CML held at the top of its range
* and every node pair far above VCM.
* The level sinks span about 1.3 to 10 uA over the corners, and xmo takes a fixed share of the
* mirror so that the pair stays away from its ends over that span. The loop gain is kept low
* (long pair, one tail finger) so that xcc stays small and the replica keeps up with the
* nodes after an enable.
xmt mt VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; one tail finger
xma VDD rep mt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; strong inversion, lvt for the tail's headroom
xmb md VCM mt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd md md VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmm CML md VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdl CML CML VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; as each level sink
xmo CML VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=2 ad=1.044 as=1.044 pd=7.78 ps=7.78   ; a quarter of a tail finger
xrz rep cz VSS sky130_fd_pr__res_high_po w=1 l=25
xcc cz VCM sky130_fd_pr__cap_mim_m3_1 w=26 l=26   ; about 1.4 pF, bottom plate on vcm

* parasitic estimates
cbc VCM VSS 100f   ; bottom-plate estimate of xcc

* power-down clamps
xqc CML PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr rep PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; starts every enable alike, as the nodes

.ends espgmc_cmref
