cmfb: phase margin of the common-mode loop at node X2

vdd vdd 0 {vdd}

* bias
ven en 0 {vdd}
xbias en vbn vbc vbp vcm vbb pd vdd 0 espgmc_bias

* input transconductor driven at the input common mode
vinp inp 0 1.0
vinn inn 0 1.0

* node X2: gm1, gm3 and the damping transconductor, all on XP XN
xcmfb xp xn vcm cmcdrive vbn pd vdd 0 espgmc_cmfb
xgm1 inp inn xp xn cmc vbn vbc vbp vdd 0 espgmc_gm
xgm3 vcm vcm xp xn cmc vbn vbc vbp vdd 0 espgmc_gm
xgmq2 xn xp xp xn cmc vbn vbc vbp vdd 0 espgmc_gmq2

* node capacitance of the biquad
cxp xp 0 2.5p
cxn xn 0 2.5p
* wire estimate
ccmc cmc 0 10f

* loop broken on the cmc line, Tian's voltage and current injection
vinject cmcdrive cmc dc 0 ac 0
iinject 0 cmc dc 0 ac 0

.control
set num_threads=1
op
let cm_offset = (v(xp) + v(xn))/2 - v(vcm)
let cm_offset_mv = 1000*cm_offset
print cm_offset_mv

alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 10k 3g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 10k 3g

* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv = -ac1.v(cmcdrive)/ac1.v(cmc)
let ti = -ac2.i(vinject)/(ac2.i(vinject) + 1)
let loop = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let freq = real(ac2.frequency)

* first unity crossing, interpolated on log frequency
let n = length(gain)
let k = 0
let found = 0
let phase_margin_deg = 0
let crossover_mhz = 0
while k < n - 1
  if found = 0
    if gain[k] >= 1
      if gain[k+1] < 1
        let a = log10(gain[k])/(log10(gain[k]) - log10(gain[k+1]))
        let phase_margin_deg = 180 + phase[k] + a*(phase[k+1] - phase[k])
        let crossover_mhz = 1e-6*10^(log10(freq[k]) + a*(log10(freq[k+1]) - log10(freq[k])))
        let found = 1
      end
    end
  end
  let k = k + 1
end

* a loop that never crosses unity or holds the wrong common mode has no margin
if found = 0
  let phase_margin_deg = 0
  echo no unity crossing of the loop gain
end
let dc_loop_gain = gain[0]
print dc_loop_gain crossover_mhz phase_margin_deg
.endc

.end
