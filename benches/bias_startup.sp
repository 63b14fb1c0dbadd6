bias start-up: enable step and supply ramps with the chain's loads

* a: enable step with the supply up
va vdda 0 pwl(0 0 5u {vdd})
vena ena 0 pwl(0 0 40u 0 40.1u {vdd})
xa vdda 0 ena enba nba pba vcma oka vcmfa bias

* b: supply ramp from zero in 10 us, EN tied to VDD
vb vddb 0 pwl(0 0 10u {vdd})
xb vddb 0 vddb enbb nbb pbb vcmb okb vcmfb bias

* c: slow supply ramp, 5 ms to full VDD, EN tied to VDD
vc vddc 0 pwl(0 0 5m {vdd})
xc vddc 0 vddc enbc nbc pbc vcmc okc vcmfc bias

* chain loads: unit fixtures for the mirror gates, 20 NMOS units on NBIAS and
* 6 PMOS units on PBIAS; in a their drains are on rails of their own at the
* far end of V_DS, so their current stays apart and gives the copy ratio
vfna fna 0 {vdd}
vfpa fpa 0 {vdd}
xlna fna nba 0 0 sg13_lv_nmos w=40u l=10u ng=20
xlpa 0 pba fpa fpa sg13_lv_pmos w=12u l=10u ng=6
* one unit each at V_DS = 0.3 V, the near end
vfna3 fna3 0 0.3
vfpa3 fpa3 0 {vdd - 0.3}
xlna3 fna3 nba 0 0 sg13_lv_nmos w=2u l=10u ng=1
xlpa3 fpa3 pba fpa fpa sg13_lv_pmos w=2u l=10u ng=1
rla vcma 0 20meg
cla vcma 0 1p
xlnb vddb nbb 0 0 sg13_lv_nmos w=40u l=10u ng=20
xlpb 0 pbb vddb vddb sg13_lv_pmos w=12u l=10u ng=6
rlb vcmb 0 20meg
clb vcmb 0 1p
xlnc vddc nbc 0 0 sg13_lv_nmos w=40u l=10u ng=20
xlpc 0 pbc vddc vddc sg13_lv_pmos w=12u l=10u ng=6
rlc vcmc 0 20meg
clc vcmc 0 1p
* digital loads on ENB and BIAS_OK
cea enba 0 20f
coa oka 0 10f

* gm/I references: the core device and both units deep in weak inversion at
* I_B/100, copied from a diode so that they sit in saturation
vrn rn 0 {vdd}
irc gc 0 2.5n
xrdc gc gc rn rn sg13_lv_pmos w=100u l=2u ng=10
xrc 0 gc rn rn sg13_lv_pmos w=100u l=2u ng=10
irn rn gn 2.5n
xrdn gn gn 0 0 sg13_lv_nmos w=2u l=10u ng=1
xrn rn gn 0 0 sg13_lv_nmos w=2u l=10u ng=1
irp gp 0 2.5n
xrdp gp gp rn rn sg13_lv_pmos w=2u l=10u ng=1
xrp 0 gp rn rn sg13_lv_pmos w=2u l=10u ng=1

* bench temperature as a node
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.option method=gear reltol=1e-4
.control
save v(vdda) v(ena) v(oka) v(nba) v(vcma) v(xa.wcm) v(xa.srb) i(va) i(vfna) i(vfpa) i(vfna3) i(vfpa3) v(okb) v(vddc) v(okc) v(nbc) v(tk)
save @n.xa.xmn1.nsg13_lv_nmos[ids] @n.xb.xmn1.nsg13_lv_nmos[ids]
save @n.xa.xmp1.nsg13_lv_pmos[gm] @n.xa.xmp1.nsg13_lv_pmos[ids] @n.xa.xmp2_0.nsg13_lv_pmos[gm] @n.xa.xmp2_0.nsg13_lv_pmos[ids]
save @n.xa.xmn1.nsg13_lv_nmos[gm] @n.xa.xmp3.nsg13_lv_pmos[gm] @n.xa.xmp3.nsg13_lv_pmos[ids]
save @n.xrc.nsg13_lv_pmos[gm] @n.xrc.nsg13_lv_pmos[ids] @n.xrn.nsg13_lv_nmos[gm] @n.xrn.nsg13_lv_nmos[ids] @n.xrp.nsg13_lv_pmos[gm] @n.xrp.nsg13_lv_pmos[ids]
tran 0.2u 5.2m 0 1u uic
* a uniform time grid: values at a time are read by index
linearize
let dt = 0.2u
let fail = 1e6
let ten = 40.05u
let k30 = floor(30u / dt)
let k39 = floor(39u / dt)
let k350 = floor(350u / dt)
let k380 = floor(380u / dt)
let k400 = floor(400u / dt)
let k51 = floor(5.1m / dt)
let tk_now = v(tk)[0]
let ut = 1.380649e-23 * tk_now / 1.602176634e-19
let inom = 250e-9 * tk_now / 300

* final core current, and a check that it is steady
let iba = @n.xa.xmn1.nsg13_lv_nmos[ids]
let ibb = @n.xb.xmn1.nsg13_lv_nmos[ids]
let ibfa = iba[$&k400]
let ibfb = ibb[$&k400]
let steady_a = abs(iba[$&k380] - ibfa) lt 0.01 * ibfa and ibfa gt 0.3 * inom and ibfa lt 3 * inom
let steady_b = abs(ibb[$&k380] - ibfb) lt 0.01 * ibfb and ibfb gt 0.3 * inom and ibfb lt 3 * inom

* settling: last time the core current is outside 10% of its final value
let outa = (abs(iba / ibfa - 1) gt 0.1) * (time lt 400u) * time
let outb = (abs(ibb / ibfb - 1) gt 0.1) * (time lt 400u) * time
let start_en_us = (vecmax(outa) - ten) * 1e6
let start_ramp_us = vecmax(outb) * 1e6
if steady_a = 0
  let start_en_us = fail
end
if steady_b = 0
  let start_ramp_us = fail
end
let start_us = start_en_us
if start_ramp_us gt start_us
  let start_us = start_ramp_us
end
echo "start_us = $&start_us"
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"

* operating point after the enable step
let ib_na = ibfa * 1e9
let vrb = v(vdda)[$&k400] - v(xa.srb)[$&k400]
let ibrb_ratio = vrb / (ut * ln(8))
let vcm_v = v(vcma)[$&k400]
let vgs_v = v(nba)[$&k400]
echo "ib_na = $&ib_na"
echo "ibrb_ratio = $&ibrb_ratio"
let vcm_step_v = vcm_v - v(xa.wcm)[$&k400]
echo "vcm_v = $&vcm_v"
echo "vcm_step_v = $&vcm_step_v"
echo "vgs_v = $&vgs_v"

* copies against the core current, at V_DS = VDD and at 0.3 V
let ncopy_ratio = abs(i(vfna)[$&k400]) / (20 * ibfa)
let ncopy03_ratio = abs(i(vfna3)[$&k400]) / ibfa
let pcopy03_ratio = abs(i(vfpa3)[$&k400]) / ibfa
let pcopy_ratio = (abs(i(vfpa)[$&k400]) - abs(i(vfpa3)[$&k400])) / (6 * ibfa)
echo "ncopy_ratio = $&ncopy_ratio"
echo "ncopy03_ratio = $&ncopy03_ratio"
echo "pcopy_ratio = $&pcopy_ratio"
echo "pcopy03_ratio = $&pcopy03_ratio"

* gm/I times U_T, and inversion coefficient (1 - g) / g^2 with g against
* the same device at I_B/100
let wc = @n.xrc.nsg13_lv_pmos[gm][$&k400] / abs(@n.xrc.nsg13_lv_pmos[ids][$&k400])
let wn = @n.xrn.nsg13_lv_nmos[gm][$&k400] / @n.xrn.nsg13_lv_nmos[ids][$&k400]
let wp = @n.xrp.nsg13_lv_pmos[gm][$&k400] / abs(@n.xrp.nsg13_lv_pmos[ids][$&k400])
let gi_p1 = @n.xa.xmp1.nsg13_lv_pmos[gm][$&k400] / abs(@n.xa.xmp1.nsg13_lv_pmos[ids][$&k400])
let gi_p2 = @n.xa.xmp2_0.nsg13_lv_pmos[gm][$&k400] / abs(@n.xa.xmp2_0.nsg13_lv_pmos[ids][$&k400])
let gi_n1 = @n.xa.xmn1.nsg13_lv_nmos[gm][$&k400] / ibfa
let gi_p3 = @n.xa.xmp3.nsg13_lv_pmos[gm][$&k400] / abs(@n.xa.xmp3.nsg13_lv_pmos[ids][$&k400])
let gmi_ut_p1 = gi_p1 * ut
let gmi_ut_p2 = gi_p2 * ut
let gmi_ut_n1 = gi_n1 * ut
let gmi_ut_p3 = gi_p3 * ut
let g = gi_p1 / wc
let ic_p1 = (1 - g) / g^2
let g = gi_p2 / wc
let ic_p2 = (1 - g) / g^2
let g = gi_n1 / wn
let ic_n1 = (1 - g) / g^2
let g = gi_p3 / wp
let ic_p3 = (1 - g) / g^2
echo "gmi_ut_p1 = $&gmi_ut_p1"
echo "gmi_ut_p2 = $&gmi_ut_p2"
echo "gmi_ut_n1 = $&gmi_ut_n1"
echo "gmi_ut_p3 = $&gmi_ut_p3"
echo "ic_p1 = $&ic_p1"
echo "ic_p2 = $&ic_p2"
echo "ic_n1 = $&ic_n1"
echo "ic_p3 = $&ic_p3"

* supply current of the cell, on and off
let i_on_ua = -mean(i(va)[$&k350,$&k400]) * 1e6
let off_na = -mean(i(va)[$&k30,$&k39]) * 1e9
echo "i_on_ua = $&i_on_ua"
echo "off_na = $&off_na"

* BIAS_OK after the enable step: first time above VDD/2
let bias_ok_us = fail
let tok = vecmin(time + 1 * ((v(oka) lt 0.5 * v(vdda)) + (time lt ten)))
if tok lt 1
  let bias_ok_us = (tok - ten) * 1e6
end
let bias_ok_off_v = vecmax(v(oka)[floor(10u / dt),$&k39])
let bias_ok_on_v = vecmin(v(oka)[floor(300u / dt),$&k400])
echo "bias_ok_us = $&bias_ok_us"
echo "bias_ok_off_v = $&bias_ok_off_v"
echo "bias_ok_on_v = $&bias_ok_on_v"

* BIAS_OK on the slow ramp: supply at its last rise through VDD/2
let okr = v(okc) - 0.5 * v(vddc)
let bias_ok_vdd_v = fail
let klast = vecmax((okr lt 0) * (time lt 5m) * time) / dt
if okr[$&k51] gt 0
  let bias_ok_vdd_v = v(vddc)[klast + 1]
end
let bias_ok_headroom_v = bias_ok_vdd_v - v(nbc)[$&k51]
echo "bias_ok_vdd_v = $&bias_ok_vdd_v"
echo "bias_ok_headroom_v = $&bias_ok_headroom_v"
.endc
.end
