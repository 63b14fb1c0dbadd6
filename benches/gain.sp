preamplifier gain, noise and operating point
.include spice/preamp.spice
.option method=gear reltol=1e-4
.param bias_scale=1 vcm_step=0.056 follower_step=0.14 vcm_hold=0

vdd vdd 0 {vdd}
vmeter vdd vdd_preamp 0
ven en 0 {vdd}
venb enb 0 0
vcal cal 0 pwl(0 0 300u 0 300.01u {vdd})

* Bias fixture: 70 mV*T/300 K across a 280 k rhigh sets I_B, so I_B*R tracks the
* resistor corner like the constant-gm core; F sources copy it into one
* diode-connected unit each, as the bias cell's line outputs do.
bptat ptat 0 v = 0.07*(temper+273.15)/300.15*bias_scale
xbias_resistor ptat bias_sense 0 rhigh w=0.5e-6 l=86.37e-6 b=0 m=1
vbias_sense bias_sense 0 0
fnbias vdd nbias vbias_sense 1
xnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=10u ng=1
fpbias pbias 0 vbias_sense 1
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=10u ng=1

* VCM and VCM_FOLLOWER as the bias cell makes them: VCM_FOLLOWER a stage-1 pair replica's
* V_GS at I_B plus a PTAT step of follower_step at 300 K (R_CM2), VCM a second replica on it
* plus vcm_step (R_CM1), each behind the bias cell's output impedance; vcm_hold > 0 fixes VCM
fwcm vdd wcm vbias_sense 1
xwcm wcm wcm 0 0 sg13_lv_nmos w=22.5u l=1u ng=2
bvcm_follower vcm_follower_source 0 v = v(wcm) + {follower_step}*(temper + 273.15)/300.15
rcm_follower vcm_follower_source vcm_follower 300k
fvcmr vdd vcmr vbias_sense 1
xvcmr vcmr vcmr vcm_follower_source 0 sg13_lv_nmos w=22.5u l=1u ng=2
bvcm vcm_source 0 v = vcm_hold > 0 ? vcm_hold : v(vcmr) + {vcm_step}*(temper + 273.15)/300.15
rcm vcm_source vcm 100k

* coil: floating source, 150 ohm loss resistance a side (Q = 20 with 7.6 mH)
vsig signal_p signal_n dc 0 ac 1 sin(0 1m 125k)
rcoil_p signal_p inp 150
rcoil_n signal_n inn 150

xdut inp inn outp outn vcm vcm_follower nbias pbias cal en enb vdd_preamp 0 preamp

* real next stage, squaring (X = Y)
xmultiplier outp outn outp outn product_p product_n nbias en vdd 0 multiplier

.control
set noaskquit

* operating point
op
let kelvin = v(ptat)*300.15/0.07
let ut = 1.380649e-23*kelvin/1.602176634e-19
let current_ua = i(vmeter)*1e6
let bias_na = i(vbias_sense)*1e9
let vcm_v = v(vcm)
let vcmf_v = v(vcm_follower)
let nbias_v = v(nbias)
let pbias_v = v(vdd) - v(pbias)
let drop1_mv = (v(vdd) - (v(xdut.stage1_p) + v(xdut.stage1_n))/2)*1000
let drop2_mv = (v(vdd) - (v(xdut.stage2_p) + v(xdut.stage2_n))/2)*1000
let tail1_mv = v(xdut.xstage1.tail)*1000
let tail2_mv = v(xdut.xstage2.tail)*1000
let pair1_mv = ((v(xdut.stage1_p) + v(xdut.stage1_n))/2 - v(xdut.xstage1.common))*1000
let pair2_mv = ((v(xdut.stage2_p) + v(xdut.stage2_n))/2 - v(xdut.xstage2.common))*1000
let source_mv = (v(vdd) - (v(xdut.xfollower.mirror_p) + v(xdut.xfollower.mirror_n))/2)*1000
let gates_v = (v(xmultiplier.g1) + v(xmultiplier.g2))/2
let tail1_ua = @n.xdut.xstage1.xm3.nsg13_lv_nmos[ids]*1e6
let tail2_ua = @n.xdut.xstage2.xm3.nsg13_lv_nmos[ids]*1e6
let follower_ua = (abs(@n.xdut.xfollower.xm5.nsg13_lv_pmos[ids]) + abs(@n.xdut.xfollower.xm6.nsg13_lv_pmos[ids]))*1e6
let gmut1 = @n.xdut.xstage1.xm1.nsg13_lv_nmos[gm]*ut/@n.xdut.xstage1.xm1.nsg13_lv_nmos[ids]
let gmut2 = @n.xdut.xstage2.xm1.nsg13_lv_nmos[gm]*ut/@n.xdut.xstage2.xm1.nsg13_lv_nmos[ids]
echo "fixture: I_B $&bias_na nA, NBIAS $&nbias_v V, PBIAS V_SG $&pbias_v V, VCM $&vcm_v V, VCM_FOLLOWER $&vcmf_v V"
echo "current_ua = $&current_ua"
echo "drop1_mv = $&drop1_mv"
echo "drop2_mv = $&drop2_mv"
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
echo "follower_ua = $&follower_ua"
echo "tail1_mv = $&tail1_mv"
echo "tail2_mv = $&tail2_mv"
echo "pair1_mv = $&pair1_mv"
echo "pair2_mv = $&pair2_mv"
echo "follower_source_mv = $&source_mv"
echo "gates_v = $&gates_v"
echo "gmut_stage1 = $&gmut1"
echo "gmut_stage2 = $&gmut2"
set gmut1 = "$&gmut1"
set gmut2 = "$&gmut2"
set ut = "$&ut"
set vcm_v = "$&vcm_v"

* gains at the carrier
ac lin 1 125k 125k
let pins = mag(v(inp) - v(inn))
let gain_gates = mag(v(xmultiplier.g1) - v(xmultiplier.g2))/pins
let gain_stage1 = mag(v(xdut.stage1_p) - v(xdut.stage1_n))/mag(v(xdut.coupled1_p) - v(xdut.coupled1_n))
let gain_stage2 = mag(v(xdut.stage2_p) - v(xdut.stage2_n))/mag(v(xdut.coupled2_p) - v(xdut.coupled2_n))
let gain_preamp = mag(v(xdut.stage2_p) - v(xdut.stage2_n))/pins
echo "gain_gates = $&gain_gates"
echo "gain_stage1 = $&gain_stage1"
echo "gain_stage2 = $&gain_stage2"
echo "gain_preamp = $&gain_preamp"
set gain_gates = "$&gain_gates"

* high-pass corner: first rise through the half-power level, interpolated in log f
ac dec 40 100 10meg
let gg = mag(v(xmultiplier.g1) - v(xmultiplier.g2))/mag(v(inp) - v(inn))
let f = real(frequency)
let half_power = vecmax(gg)/sqrt(2)
let points = length(gg)
let k = 0
while k < points
  if gg[k] >= half_power
    break
  end
  let k = k + 1
end
if k > 0 and k < points
  let below = k - 1
  let share = (half_power - gg[below])/(gg[k] - gg[below])
  let f_hp_khz = exp(ln(f[below]) + share*(ln(f[k]) - ln(f[below])))/1000
  echo "f_hp_khz = $&f_hp_khz"
else
  echo "f_hp_khz = nan"
end

* input-referred noise
noise v(xmultiplier.g1, xmultiplier.g2) vsig lin 1 125k 125k
let noise_in_nv = inoise_spectrum*1e9
echo "noise_in_nv = $&noise_in_nv"

* 1 mV peak carrier, CAL released then set at 300 us
tran 40n 600u 0 40n
let vgates = v(xmultiplier.g1) - v(xmultiplier.g2)
let vpins = v(inp) - v(inn)
let open_window = (time ge 260u) and (time le 300u)
let shut_window = (time ge 560u) and (time le 600u)
let high0 = vecmax(vgates*open_window - (1 - open_window))
let low0 = vecmin(vgates*open_window + (1 - open_window))
let high1 = vecmax(vgates*shut_window - (1 - shut_window))
let low1 = vecmin(vgates*shut_window + (1 - shut_window))
let pin_high = vecmax(vpins*open_window - (1 - open_window))
let pin_low = vecmin(vpins*open_window + (1 - open_window))
if mean(open_window) > 0.01 and mean(shut_window) > 0.01 and high0 > low0 and high1 > low1 and pin_high > pin_low
  let peak_mv = (high0 - low0)/2*1000
  let pin_mv = (pin_high - pin_low)/2*1000
  let tran_to_ac = peak_mv/(pin_mv*$gain_gates)
  let cal_rejection_db = 20*log10((high0 - low0)/(high1 - low1))
  echo "pins peak in the transient: $&pin_mv mV"
  echo "tran_gates_mv = $&peak_mv"
  echo "tran_to_ac = $&tran_to_ac"
  echo "cal_rejection_db = $&cal_rejection_db"
else
  echo "tran_gates_mv = nan"
  echo "tran_to_ac = nan"
  echo "cal_rejection_db = nan"
end

* Inversion coefficient from the fall of gm/I against its deep weak-inversion value,
* taken with every current scaled by 1/100 (EKV: gm n U_T/I = 2/(1 + sqrt(1 + 4 IC))).
* VCM is held, since n of the pair moves with its source voltage.
alterparam bias_scale=0.01
alterparam vcm_hold=$vcm_v
reset
op
let ratio1 = $gmut1/(@n.xdut.xstage1.xm1.nsg13_lv_nmos[gm]*$ut/@n.xdut.xstage1.xm1.nsg13_lv_nmos[ids])
let ratio2 = $gmut2/(@n.xdut.xstage2.xm1.nsg13_lv_nmos[gm]*$ut/@n.xdut.xstage2.xm1.nsg13_lv_nmos[ids])
let ic1 = ((2/ratio1 - 1)^2 - 1)/4
let ic2 = ((2/ratio2 - 1)^2 - 1)/4
echo "ic_stage1 = $&ic1"
echo "ic_stage2 = $&ic2"
.endc
.end
