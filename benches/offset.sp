espgmc output offset, codes 0 and 31
.include circuits/espgmc_biquad2.spice
.include circuits/espgmc.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* zero differential input, 200 ohm source
vip sp 0 1.0
vin sn 0 1.0
rsp sp inp 200
rsn sn inn 200

.param trim_high=0
vt0 t0 0 {trim_high*vdd}
vt1 t1 0 {trim_high*vdd}
vt2 t2 0 {trim_high*vdd}
vt3 t3 0 {trim_high*vdd}
vt4 t4 0 {trim_high*vdd}

xdut inp inn outp outn en t0 t1 t2 t3 t4 vdd 0 espgmc
clp outp 0 150f
cln outn 0 150f

.control
set num_threads=1
tran 2n 1u
let out = v(outp) - v(outn)
meas tran offset_code0 avg out from=0.8u to=1u
let offset_mv = offset_code0 * 1000
echo "offset_mv = $&offset_mv"

alterparam trim_high=1
reset
tran 2n 1u
let code31_bit4 = v(t4)[length(time) - 1]
print code31_bit4
let out = v(outp) - v(outn)
meas tran offset_code31 avg out from=0.8u to=1u
let offset_trimmed_mv = offset_code31 * 1000
echo "offset_trimmed_mv = $&offset_trimmed_mv"
.endc
.end
