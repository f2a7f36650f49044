espgmc_bias start-up from a supply ramp and from power-down

* the supply ramps in 10 us with en following it, en then falls at 11 us and rises again at 12 us
.param toff=11u ten=12u
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ven en 0 pwl(0 0 10u {vdd} {toff} {vdd} {toff+0.1n} 0 {ten} 0 {ten+0.1n} {vdd})

xbias en vbn vbc vbp vcm vbb pd vdd vss espgmc_bias

* line loads
* The bins stop near 1000 um, so each load is split in equal halves or thirds.
xlbn1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 ad=174 as=174 pd=1200.58 ps=1200.58
xlbn2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 ad=174 as=174 pd=1200.58 ps=1200.58
xlbc1 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58
xlbc2 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58
xlbc3 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58
xlbp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=525 l=2 ad=152.25 as=152.25 pd=1050.58 ps=1050.58
xlbp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=525 l=2 ad=152.25 as=152.25 pd=1050.58 ps=1050.58
xlbb vss vbb vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xlcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

.control
set num_threads=1
save v(vdd) v(en) v(vbn) v(vbc) v(vbp) v(vcm) v(vbb) v(xbias.rs) v(xbias.tail) v(xbias.bst) i(vdd)
tran 0.1n 13u 0 0.5n
let t_en = 12e-6
let n = length(time) - 1

* reference as the voltage across the multiplier resistor, then the lines and the supply
wrdata startup.txt v(xbias.rs) v(en) v(vbn) v(vbc) v(vbp) v(vcm) v(vbb) v(vdd)
let after = time gt t_en

* wake boost pulse
let boosting = (v(xbias.bst) gt 0.5 * v(en)) * after
let boost_ns = (vecmax(boosting * time) - vecmin(boosting * time + (1 - boosting))) * 1e9

* supply current, 300 ns windows before the edge and at the end of the run
let off_window = (time gt t_en - 310n) * (time lt t_en - 10n)
let on_window = time gt time[n] - 300n
let idd_off_ua = -1e6 * mean(i(vdd) * off_window) / mean(off_window)
let idd_on_ua = -1e6 * mean(i(vdd) * on_window) / mean(on_window)

* final line voltages
let vrs_mv = 1e3 * v(xbias.rs)[n]
let vbn_v = v(vbn)[n]
let vbc_v = v(vbc)[n]
let vbp_v = v(vbp)[n]
let vcm_v = v(vcm)[n]
let vbb_v = v(vbb)[n]
let tail_vds_v = v(xbias.tail)[n]

print boost_ns
print idd_on_ua idd_off_ua vrs_mv vbn_v vbc_v vbp_v vcm_v vbb_v tail_vds_v
.endc
.end
