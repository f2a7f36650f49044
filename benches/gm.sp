espgmc unit transconductor with the bias block

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
xbias en vbn vbc vbp vcm vbb pd vdd 0 espgmc_bias

* line loads of the filter
xlbn1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=600 l=2 ad=174 as=174 pd=1200.58 ps=1200.58
xlbn2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=600 l=2 ad=174 as=174 pd=1200.58 ps=1200.58
xlbc1 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58
xlbc2 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58
xlbp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=525 l=2 ad=152.25 as=152.25 pd=1050.58 ps=1050.58
xlbp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=525 l=2 ad=152.25 as=152.25 pd=1050.58 ps=1050.58
xlbb 0 vbb 0 0 sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* +-5 mV differential steps through 200 ohm per side
* The cells that set omega0 take their inputs from a node at VCM and their cascode gate from
* VBC. The input cell of the first section sits at the transimpedance stage's 1.0 V with its
* own cascode line; input_cell picks which of the two is measured.
vstep step 0 pwl(0 5m 1.5u 5m 1.5001u -5m)
ebp sp vcm step 0 1
ebn sn vcm step 0 -1
rsp sp inp 200
rsn sn inn 200
ebp1 sp1 fix step 0 1
ebn1 sn1 fix step 0 -1
vfix fix 0 1.0
rsp1 sp1 inp1 200
rsn1 sn1 inn1 200
xinput vbn vbci pd vdd 0 espgmc_vbci
.param input_cell=0
vpick pick 0 {input_cell}

* outputs held at vcm, cmc on the fixed load line
xdut inp inn outp outn vbp vbn vbc vbp vdd 0 espgmc_gm
vop outp hp 0
von outn hn 0
ehp hp 0 vcm 0 1
ehn hn 0 vcm 0 1
xfirst inp1 inn1 outp1 outn1 vbp vbn vbci vbp vdd 0 espgmc_gm
vop1 outp1 hp1 0
von1 outn1 hn1 0
ehp1 hp1 0 vcm 0 1
ehn1 hn1 0 vcm 0 1

* degeneration resistor copy
* Sixteen units in four strings of four average out the copy's own mismatch.
ir 0 r1 50u
xr1 r1 r2 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr2 r2 r3 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr3 r3 r4 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr4 r4 0 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr5 r1 r6 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr6 r6 r7 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr7 r7 r8 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr8 r8 0 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr9 r1 r10 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr10 r10 r11 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr11 r11 r12 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr12 r12 0 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr13 r1 r14 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr14 r14 r15 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr15 r15 r16 0 sky130_fd_pr__res_high_po w=4 l=17.7
xr16 r16 0 0 sky130_fd_pr__res_high_po w=4 l=17.7

.control
set num_threads=1
save v(pick) v(inp) v(inn) v(inp1) v(inn1) v(r1) i(vop) i(von) i(vop1) i(von1) v(vcm) v(xbias.rs)
tran 1n 3u
let pick = v(pick)[0]
let idiff = (1 - pick) * (i(vop) - i(von)) + pick * (i(vop1) - i(von1))
let vdiff = (1 - pick) * (v(inp) - v(inn)) + pick * (v(inp1) - v(inn1))
let vin = (1 - pick) * v(inp) + pick * v(inp1)
meas tran ihigh avg idiff from=1.2u to=1.5u
meas tran ilow avg idiff from=2.7u to=3u
meas tran vhigh avg vdiff from=1.2u to=1.5u
meas tran vlow avg vdiff from=2.7u to=3u
meas tran vr avg v(r1) from=2.7u to=3u
meas tran vin_cm avg vin from=2.7u to=3u

* gm is the current into one output per volt of differential input
let gm_us = 1e6 * abs(ihigh - ilow) / (2 * (vhigh - vlow))
let r_ohm = vr / 50u
let gm_r = 1e-6 * gm_us * r_ohm
let vcm_v = v(vcm)[length(time) - 1]
let vrs_mv = 1e3 * v(xbias.rs)[length(time) - 1]
let input_cm_v = vin_cm + 0.005
echo "gm_us = $&gm_us"
echo "r_ohm = $&r_ohm"
echo "gm_r = $&gm_r"
echo "vcm_v = $&vcm_v"
echo "input_cm_v = $&input_cm_v"
echo "vrs_mv = $&vrs_mv"
.endc
.end
