espgmc dc gain, code 16
.include circuits/espgmc_biquad2.spice
.include circuits/espgmc.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* +-50 mV differential step at 1 us, 200 ohm source
.param vicm=1.0
vip sp 0 pwl(0 {vicm + 0.025} 1u {vicm + 0.025} 1.0001u {vicm - 0.025})
vin sn 0 pwl(0 {vicm - 0.025} 1u {vicm - 0.025} 1.0001u {vicm + 0.025})
rsp sp inp 200
rsn sn inn 200

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

xdut inp inn outp outn en t0 t1 t2 t3 t4 vdd 0 espgmc
clp outp 0 150f
cln outn 0 150f

.control
set num_threads=1
tran 2n 2u
let out = v(outp) - v(outn)
meas tran out_high avg out from=0.8u to=1u
meas tran out_low avg out from=1.8u to=2u
let gain = (out_high - out_low) / 0.1
let input_cm_v = (v(inp)[length(time) - 1] + v(inn)[length(time) - 1]) / 2
let gain_db = 20 * log10(abs(gain))
echo "gain_db = $&gain_db"
echo "input_cm_v = $&input_cm_v"
.endc
.end
