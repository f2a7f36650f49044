.subckt espgmc_vbci VBN VBCI PD VDD VSS

* reference current
xref gp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; 2 tf, 40 uA
xcutd swd PD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; matches xcut
xdiode gp gp swd VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; standard vt, low leakage in power-down

* level
* The input pair's source follows the transimpedance stage's common mode, so its cascode gate sits
* 0.1 V above VBC to keep the pair out of triode at a 1.1 V input.
xcut sw PD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; off in power-down
xsource VBCI gp sw VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; as xdiode, weak inversion leaves it 0.15 V at 1.62 V
xcasc VBCI VBCI xr VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; 2 cf at the cascodes' density
xrlift xr xl VSS sky130_fd_pr__res_high_po w=2 l=14.4   ; 0.1 V at 40 uA
xlift xl xl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as the vbc stack, source of the cf near 0.58 V

* power-down clamp
xclamp VBCI PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends espgmc_vbci
