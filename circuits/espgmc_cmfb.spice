.subckt espgmc_cmfb P N VCM CMC VBN CML PD VDD VSS

* sense legs
* The sense and reference legs are lvt alike. At ff and 85 C the standard device's vgs left the
* tail about 45 mV above vdsat, and the lvt step gives it about 0.11 V more.
xsenp VDD P ep VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; wide, the node pair sets the tail voltage
xsenn VDD N en VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsenp ep tail VSS sky130_fd_pr__res_high_po w=1 l=10   ; differential range and loop gain
xrsenn en tail VSS sky130_fd_pr__res_high_po w=1 l=10

* reference legs
* The reference legs carry about a sixth of the tail at balance and all of it when the
* nodes are low, so the follower gate falls about 0.8 V on a wake and slews the nodes.
xrefp gate VCM fp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefn gate VCM fn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrrefp fp tail VSS sky130_fd_pr__res_high_po w=1 l=30   ; a sixth of the tail at balance
xrrefn fn tail VSS sky130_fd_pr__res_high_po w=1 l=30

* tail
xtaila tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; two tail fingers
xtailb tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* level shift
* The gate pole sets the phase margin of the X loops. Twice the tail current into half the
* resistance keeps the level and the loop gain and doubles the pole frequency.
xrgate VDD gate VSS sky130_fd_pr__res_high_po w=0.35 l=26
* The level sink is a copy of the cml diode in espgmc_cmref, whose loop puts the replica node
* on vcm, so every amplifier's zero-error level follows what the cmc loads need.
xlevel gate CML VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cmc driver
* The follower keeps the cmc line pole near 60 MHz on the heaviest node (about 15 load gates).
* It is short and wide because its lower vgs at ff leaves the level sink room with xrgate
* at its full length, which keeps the amplifier's gain.
xfollow VDD gate CMC VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xsink CMC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; two tail fingers, pull cmc down from its clamp

* power-down clamps
xinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; logic only, no current path
xinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampc CMC pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; off while enabled
xclampp P PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; small, little load on the node
xclampn N PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends espgmc_cmfb
