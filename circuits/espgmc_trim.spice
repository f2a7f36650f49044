.subckt espgmc_trim P N B0 B1 B2 B3 B4 VSS

* positive side
xsp0 botp0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; ron*c under 1/(100 w0) at ss_cold
xcp0_0 P botp0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   ; 35 fF unit, 4.2 um square
cbotp0 botp0 VSS 2f   ; bottom plate and wire estimate
xsp1 botp1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; scaled with its bit
xcp1_0 P botp1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp1_1 P botp1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotp1 botp1 VSS 4f   ; bottom plate and wire estimate
xsp2 botp2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; scaled with its bit
xcp2_0 P botp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp2_1 P botp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp2_2 P botp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp2_3 P botp2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotp2 botp2 VSS 8f   ; bottom plate and wire estimate
xsp3 botp3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; scaled with its bit
xcp3_0 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_1 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_2 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_3 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_4 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_5 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_6 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp3_7 P botp3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotp3 botp3 VSS 16f   ; bottom plate and wire estimate
xsp4 botp4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; scaled with its bit
xcp4_0 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_1 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_2 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_3 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_4 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_5 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_6 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_7 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_8 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_9 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_10 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_11 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_12 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_13 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_14 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp4_15 P botp4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotp4 botp4 VSS 32f   ; bottom plate and wire estimate

* negative side
xsn0 botn0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; ron*c under 1/(100 w0) at ss_cold
xcn0_0 N botn0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   ; 35 fF unit, 4.2 um square
cbotn0 botn0 VSS 2f   ; bottom plate and wire estimate
xsn1 botn1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; scaled with its bit
xcn1_0 N botn1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn1_1 N botn1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotn1 botn1 VSS 4f   ; bottom plate and wire estimate
xsn2 botn2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; scaled with its bit
xcn2_0 N botn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_1 N botn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_2 N botn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn2_3 N botn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotn2 botn2 VSS 8f   ; bottom plate and wire estimate
xsn3 botn3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; scaled with its bit
xcn3_0 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_1 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_2 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_3 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_4 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_5 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_6 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn3_7 N botn3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotn3 botn3 VSS 16f   ; bottom plate and wire estimate
xsn4 botn4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; scaled with its bit
xcn4_0 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_1 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_2 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_3 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_4 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_5 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_6 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_7 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_8 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_9 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_10 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_11 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_12 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_13 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_14 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcn4_15 N botn4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
cbotn4 botn4 VSS 32f   ; bottom plate and wire estimate

.ends espgmc_trim
