.subckt espgmc_buffer INP INN OUTP OUTN VBB VDD VSS

* followers
xfp VDD INP OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58   ; lvt and short l lift the output to about 0.4 V
xfn VDD INN OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58   ; body on source, so no body effect on gain

* sinks
xsp OUTP VBB VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6   ; 10 tail fingers, 200 uA
xsn OUTN VBB VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6   ; 10 tail fingers, 200 uA

.ends espgmc_buffer
