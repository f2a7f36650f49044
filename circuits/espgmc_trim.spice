.subckt espgmc_trim P N B0 B1 B2 B3 B4 BP0 BP1 BP2 BP3 BP4 BN0 BN1 BN2 BN3 BN4 VSS

* positive side
xsp0 BP0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; ron*c under 1/(100 w0) at ss_cold
xcp0_0 P BP0 sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26   ; lsb unit larger, it makes up for the off-state share of its bottom plate
xsp1 BP1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; scaled with its bit
xcp1_0 P BP1 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp1_1 P BP1 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xsp2 BP2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; scaled with its bit
xcp2_0 P BP2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp2_1 P BP2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp2_2 P BP2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp2_3 P BP2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xsp3 BP3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; scaled with its bit
xcp3_0 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_1 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_2 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_3 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_4 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_5 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_6 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp3_7 P BP3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xsp4 BP4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; scaled with its bit
xcp4_0 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_1 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_2 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_3 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_4 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_5 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_6 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_7 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_8 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_9 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_10 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_11 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_12 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_13 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_14 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcp4_15 P BP4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96

* negative side
xsn0 BN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; ron*c under 1/(100 w0) at ss_cold
xcn0_0 N BN0 sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26
xsn1 BN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; scaled with its bit
xcn1_0 N BN1 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn1_1 N BN1 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xsn2 BN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; scaled with its bit
xcn2_0 N BN2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn2_1 N BN2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn2_2 N BN2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn2_3 N BN2 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xsn3 BN3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; scaled with its bit
xcn3_0 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_1 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_2 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_3 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_4 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_5 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_6 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn3_7 N BN3 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xsn4 BN4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; scaled with its bit
xcn4_0 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_1 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_2 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_3 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_4 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_5 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_6 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_7 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_8 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_9 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_10 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_11 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_12 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_13 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_14 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96
xcn4_15 N BN4 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96

.ends espgmc_trim
