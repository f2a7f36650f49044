.subckt espgmc_cmfb P N VCM CMC VBN PD VDD VSS

* sense legs
* wide, so the node pair sets the tail voltage
xsenp VDD P ep VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsenn VDD N en VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* degeneration for the differential swing and the loop gain
xrsenp ep tail VSS sky130_fd_pr__res_high_po w=1 l=20
xrsenn en tail VSS sky130_fd_pr__res_high_po w=1 l=20

* reference legs
* The reference legs carry about a sixth of the tail at balance and all of it when the
* nodes are low, so the follower gate falls about 0.8 V on a wake and slews the nodes.
xrefp gate VCM fp VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrefn gate VCM fn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrrefp fp tail VSS sky130_fd_pr__res_high_po w=1 l=60
xrrefn fn tail VSS sky130_fd_pr__res_high_po w=1 l=60

* one tail finger
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate load, trimmed for zero node offset at tt
* narrow, to keep its parasitic pole above the loop crossover
xrgate VDD gate VSS sky130_fd_pr__res_high_po w=0.35 l=66

* cmc driver
* The follower keeps the cmc line pole near 60 MHz on the heaviest node (about 15 load gates).
xfollow VDD gate CMC VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* two tail fingers, pull cmc down from its clamp
xsink CMC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down clamps
xinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampc CMC pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, to add little capacitance to the integrating nodes
xclampp P PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn N PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends espgmc_cmfb
