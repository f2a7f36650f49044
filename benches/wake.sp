espgmc wake-up, code 31 unless set, 200 mV held
.include circuits/espgmc_biquad2.spice
.include circuits/espgmc.spice

vdd vdd 0 {vdd}

* enables at 0.05, 3.05 (after 1 us off), 5.055, 7.075 and 9.125 us (5, 20 and 50 ns gaps)
ven en 0 pwl(0 0 50n 0 50.1n {vdd}
+ 2.05u {vdd} 2.0501u 0 3.05u 0 3.0501u {vdd}
+ 5.05u {vdd} 5.0501u 0 5.055u 0 5.0551u {vdd}
+ 7.055u {vdd} 7.0551u 0 7.075u 0 7.0751u {vdd}
+ 9.075u {vdd} 9.0751u 0 9.125u 0 9.1251u {vdd})

* 200 mV differential held through every enable, 200 ohm source
.param vicm=1.0
vip sp 0 {vicm + 0.1}
vin sn 0 {vicm - 0.1}
rsp sp inp 200
rsn sn inn 200

* trim code, bit k on vdd when set
.param code=31
vt0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

xdut inp inn outp outn en t0 t1 t2 t3 t4 vdd 0 espgmc
clp outp 0 150f
cln outn 0 150f

.control
set num_threads=1
tran 1n 11.13u
meas tran supply_on avg i(vdd) from=4.55u to=5.05u
meas tran supply_off avg i(vdd) from=2.55u to=3.05u
let power_mw = -supply_on * v(vdd)[0] * 1000
let powerdown_ua = -supply_off * 1e6
echo "power_mw = $&power_mw"
echo "powerdown_ua = $&powerdown_ua"
let out = v(outp) - v(outn)
wrdata wake.txt out v(en)
.endc
.end
