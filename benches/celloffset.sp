espgmc input-referred offset of each cell type with the bias block

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
xbias en vbn vbc vbp vcm vbb pd vdd 0 espgmc_bias

* inputs at vcm through 200 ohm per side, +5 mV differential from 1.5 us
ecm cm 0 vcm 0 1
vstep d 0 pwl(0 0 1.5u 0 1.5001u 5m)

esp_gm sp_gm cm d 0 0.5
esn_gm sn_gm cm d 0 -0.5
rsp_gm sp_gm ip_gm 200
rsn_gm sn_gm in_gm 200
esp_gq1 sp_gq1 cm d 0 0.5
esn_gq1 sn_gq1 cm d 0 -0.5
rsp_gq1 sp_gq1 ip_gq1 200
rsn_gq1 sn_gq1 in_gq1 200
esp_gq2 sp_gq2 cm d 0 0.5
esn_gq2 sn_gq2 cm d 0 -0.5
rsp_gq2 sp_gq2 ip_gq2 200
rsn_gq2 sn_gq2 in_gq2 200
esp_buf sp_buf cm d 0 0.5
esn_buf sn_buf cm d 0 -0.5
rsp_buf sp_buf ip_buf 200
rsn_buf sn_buf in_buf 200

* transconductors, outputs held at vcm, cmc on the fixed load line
xgm ip_gm in_gm op_gm on_gm vbp vbn vbc vbp vdd 0 espgmc_gm
vop_gm op_gm cm 0
von_gm on_gm cm 0
xgq1 ip_gq1 in_gq1 op_gq1 on_gq1 vbp vbn vbc vbp vdd 0 espgmc_gmq1
vop_gq1 op_gq1 cm 0
von_gq1 on_gq1 cm 0
xgq2 ip_gq2 in_gq2 op_gq2 on_gq2 vbp vbn vbc vbp vdd 0 espgmc_gmq2
vop_gq2 op_gq2 cm 0
von_gq2 on_gq2 cm 0

* buffer into the limiting amplifier input
xbuf ip_buf in_buf outp outn vbb vdd 0 espgmc_buffer
clp outp 0 150f
cln outn 0 150f

.control
set num_threads=1
save i(vop_gm) i(von_gm) i(vop_gq1) i(von_gq1) i(vop_gq2) i(von_gq2) v(outp) v(outn) v(d)
tran 1n 3u
meas tran drive_high avg v(d) from=2.7u to=3u

* offset is the input that nulls the differential output
let igm = (i(vop_gm) - i(von_gm)) / 2
meas tran gm_zero avg igm from=1.2u to=1.5u
meas tran gm_step avg igm from=2.7u to=3u
let gm_offset_mv = -1e3 * gm_zero * drive_high / (gm_step - gm_zero)

let igq1 = (i(vop_gq1) - i(von_gq1)) / 2
meas tran gq1_zero avg igq1 from=1.2u to=1.5u
meas tran gq1_step avg igq1 from=2.7u to=3u
let gmq1_offset_mv = -1e3 * gq1_zero * drive_high / (gq1_step - gq1_zero)

let igq2 = (i(vop_gq2) - i(von_gq2)) / 2
meas tran gq2_zero avg igq2 from=1.2u to=1.5u
meas tran gq2_step avg igq2 from=2.7u to=3u
let gmq2_offset_mv = -1e3 * gq2_zero * drive_high / (gq2_step - gq2_zero)

let vbuf = v(outp) - v(outn)
meas tran buf_zero avg vbuf from=1.2u to=1.5u
meas tran buf_step avg vbuf from=2.7u to=3u
let buffer_offset_mv = -1e3 * buf_zero * drive_high / (buf_step - buf_zero)
let buffer_gain = (buf_step - buf_zero) / drive_high

echo "gm_offset_mv = $&gm_offset_mv"
echo "gmq1_offset_mv = $&gmq1_offset_mv"
echo "gmq2_offset_mv = $&gmq2_offset_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "buffer_gain = $&buffer_gain"
.endc
.end
