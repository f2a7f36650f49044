.subckt espgmc_bias EN VBN VBC VBP VCM VBB PD VDD VSS

* enable
xpdn PD EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives every clamp gate
xpdp PD EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives every clamp gate
xonn on PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos clamps and timer
xonp on PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, low leakage in power-down

* beta multiplier
* The core is a scaled copy of the pair finger (l = 0.5 um, 20 uA per 15 um) with its drains held near
* the pair's 0.3 V by cascodes, so gm R of the core and of every pair follow the same device.
xm1 d1 nm VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 4 pf
xm2 d2 nm rs VSS sky130_fd_pr__nfet_01v8 w=720 l=0.5 ad=208.8 as=208.8 pd=1440.58 ps=1440.58 $ k = 12, from a simulated gm r
xc1 nm vc d1 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xc2 pm vc d2 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrs1 rs rs1 VSS sky130_fd_pr__res_high_po w=4 l=17.7 $ 12 units of the degeneration resistor, 3 in series, 4 strings
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs3 rs2 VSS VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs4 rs rs4 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs6 rs5 VSS VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs7 rs rs7 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs9 rs8 VSS VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs10 rs rs10 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=4 l=17.7
xrs12 rs11 VSS VSS sky130_fd_pr__res_high_po w=4 l=17.7
xr3 VDD s3 VDD sky130_fd_pr__res_high_po w=4 l=14 $ 4 lf, 0.1 V of degeneration leaves xc2 in saturation at 1.62 V, slow and cold
xm3 nm pm s3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr4 VDD s4 VDD sky130_fd_pr__res_high_po w=4 l=14
xm4 pm pm s4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias
xrv VDD sv VDD sky130_fd_pr__res_high_po w=1 l=14
xmv vc pm sv VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 lf
xdv vc vc VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ puts the core drains near 0.3 V

* start-up
* The enable edge couples kick high, xsu then pulls pm and nm together until nm turns xss on.
* Nothing holds kick up afterwards, so the branch draws no current once the multiplier runs.
xcs kick on sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, kick reaches 0.8 vdd
xsu pm kick nm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kick strength
xsr kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsv pm kick vc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the cascode gates with the core
xss kick nm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the kick once nm passes threshold

* distribution lines
xrfn VDD sfn VDD sky130_fd_pr__res_high_po w=3 l=14
xfn ng pm sfn VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 3 lf
xng ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 60 uA, wide enough to avoid narrow-width shift
xfp pg ng VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpg pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA, boost and replica sources

* vbn
xrsn VDD ssn VDD sky130_fd_pr__res_high_po w=12 l=14
xsn VBN pm ssn VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 12 lf
xdn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=2 ad=52.2 as=52.2 pd=360.6 ps=360.6 $ 12 tf

* vbb
xrsb VDD ssb VDD sky130_fd_pr__res_high_po w=2 l=14
xsb VBB pm ssb VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 lf
xdb VBB VBB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 tf

* vbp
xkp VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 11 if, trimmed for drain voltage
xrp VDD sp VDD sky130_fd_pr__res_high_po w=11 l=21 $ 11 lf resistors
xdp VBP VBP sp VDD sky130_fd_pr__pfet_01v8_lvt w=275 l=2 ad=79.75 as=79.75 pd=550.6 ps=550.6 $ 11 lf

* vbc
* The sources run near weak inversion because vbc leaves them about 0.25 V at ss_cold.
xkc pc ng VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 if
xpc pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low overdrive
* Standard-threshold switches cut the lvt sources that leak into their diodes in power-down.
xesc esc PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsc VBC pc esc VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ 4 if, trimmed for drain voltage
xdc VBC VBC xc VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 4 cf
xlc xc xc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ puts cf source near 0.58 V

* vcm replica
* The amplifier moves vcm until the replica tail drain sits at tref, 85 mV above the tail's
* vdsat fast and hot at 1.62 V and up to 115 mV slow and cold.
xcr VDD VBC xr VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 cf
xpr xr VCM tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 pf, gate on vcm, where the cmfb bench cuts the loop
xtr tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 tf
* The former divider drew 6 uA from vbn, and the cells' tail and load currents are balanced
* with it: without it every tail runs 2.5% higher and the cmc loads lose 40 mV, fast and hot.
xrb1 VBN rb VSS sky130_fd_pr__res_high_po w=0.5 l=105.6 $ vbn bleed, as the former divider
xrb2 rb VSS VSS sky130_fd_pr__res_high_po w=0.5 l=59.2

* vcm target
* xgd is a tail copy at the tail density, xgr adds I R, and the lvt xga at the tail density
* over the tail copy xgb leaves tref at I R plus the std-lvt threshold step less xga's body
* effect. The I R grows with temperature by less than the tails' vdsat, so the margin is
* largest cold.
xrgs VDD sgs VDD sky130_fd_pr__res_high_po w=2 l=14 $ 2 lf resistors
xgs g pm sgs VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 lf, its mismatch moves tref
xgr g gd VSS sky130_fd_pr__res_high_po w=4 l=48 $ margin, about 0.16 V at 27 C
xgd gd gd VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 tf at 2 lf
xga VDD g tref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 tf, lvt
xgb tref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 tf

* vcm amplifier
* The pmos pair takes the replica tail and tref directly (0.2 to 0.3 V inputs) with its sources
* near 0.95 V, so a common-source stage with miller compensation lifts vcm to about 1 V.
xat at pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xaa da tail at VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2, the largest share of the offset
xab o1 tref at VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xma da da VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vgs keeps the pair saturated, fast and hot
xmb o1 da VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xos VCM o1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ xmb's current per square at 30 uA, light gate
xol VCM pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 uA
* A fast rise pulls o1 up through xcc with vcm, so xos takes over before vcm passes its value.
xrz o1 cz VSS sky130_fd_pr__res_high_po w=2 l=25 $ zero into the left half plane
xcc cz VCM sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.85 pF, bottom plate on vcm
xqz cz PD VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties xcc in power-down, short gaps start like long ones

* wake timer
* xcd charges from a copy of a reference unit, so the boost lasts C/I like the line charge and
* does not start counting until the multiplier runs (about 45 ns at ss, 0 C and 1.62 V).
xte et PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cuts the timer source in power-down
xrte et st VDD sky130_fd_pr__res_high_po w=1 l=14 $ as xrv
xtc td pm st VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 lf, as xmv
xcd td VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pF, boost ends near 100 ns at tt and 150 ns at ss_cold
xtd td PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets xcd in under 1 ns
xtn tdn td VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp tdn td VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 bstb on bx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 bx tdn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1 bstb on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 bstb tdn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsn bst bstb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the boost switches
xbsp bst bstb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, low leakage in power-down

* Each boost branch is a copy of its line reference at four times the current, joined to the
* line by a switch. The switch carries almost no current when the line has settled and opens
* before the branch current stops, so the line does not step.

* vbn boost
xgnn pnb bst pg VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnp pnb bstb pg VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn pnb bst VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, turns off after xwn opens
* xsnb is held below four times xsn because vbn must never sit above its final value while
* the nodes rise from VSS. The tails would then hold the node common mode down, and a 5 mV
* excess costs 4% of wake at ss_cold. The pg mirror gains up to 10% at 1.98 V, so this runs
* at 0.85 to 0.96 of four times xsn, and vbn settles in about 5 ns when xwn opens.
xsnb enb pnb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 14 times xpg (3 lf), 3.5 times xsn
xenb enb on bn VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt and wide, a standard switch starves xsnb at 1.62 V
xdnb bn bn VSS VSS sky130_fd_pr__nfet_01v8 w=720 l=2 ad=208.8 as=208.8 pd=1441 ps=1441 $ four times xdn
xwn bn bst VBN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 mA while slewing

* vbb boost
xgbn pbb bst pg VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbp pbb bstb pg VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhb pbb bst VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, turns off after xwb opens
xsbb ebb pbb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8/3 of xpg, so four times xsb
xebb ebb on bb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xenb
xdbb bb bb VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ four times xdb
xwb bb bst VBB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp boost
* Keep xkpb, xrpb and xdpb exactly N = 4 times xkp, xrp and xdp.
xgpn nmb bst ng VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpp nmb bstb ng VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp nmb bstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, turns off after the switch opens
xkpb bp nmb VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ four times xkp
xrpb VDD spb VDD sky130_fd_pr__res_high_po w=44 l=21 $ four times xrp
xdpb1 bp bp spb VDD sky130_fd_pr__pfet_01v8_lvt w=550 l=2 ad=159.5 as=159.5 pd=1101 ps=1101 $ four times xdp in two halves, the bins stop near 1000 um
xdpb2 bp bp spb VDD sky130_fd_pr__pfet_01v8_lvt w=550 l=2 ad=159.5 as=159.5 pd=1101 ps=1101
xwpn bp bst VBP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vbp runs from vdd to 0.5 V
xwpp bp bstb VBP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vbp runs from vdd to 0.5 V

* vbc boost
xgcn pcb bst pc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcp pcb bstb pc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhc pcb bst VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, turns off after the switch opens
xecb ecb PD VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four times xesc
xscb bc pcb ecb VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=0.5 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ four times xsc
xdcb bc bc xcb VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ four times xdc
xlcb xcb xcb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four times xlc
xwcn bc bst VBC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ passes vbc below 1 V
xwcp bc bstb VBC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes vbc near 1.35 V

* power-down clamps
xqn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF line in about 5 ns
xqc VBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 pF line
xqb VBB PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 pF line
xqm VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light line
xqp VBP on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 pF line
xqpm pm on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqpc pc on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqpg pg on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqnm nm PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqng ng PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* parasitic estimates
cwn VBN VSS 300f $ wire estimate
cwc VBC VSS 300f $ wire estimate
cwp VBP VSS 300f $ wire estimate
cwb VBB VSS 100f $ wire estimate
cwm VCM VSS 100f $ wire estimate
cwd PD VSS 100f $ wire estimate
cbp on VSS 10f $ bottom-plate estimate of xcs
cbc VCM VSS 60f $ bottom-plate estimate of xcc
.ends espgmc_bias
