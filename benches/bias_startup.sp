bias start-up: enable step and supply ramps with the chain's loads

* a: enable step with the supply up
va vdda 0 pwl(0 0 5u {vdd})
vena ena 0 pwl(0 0 40u 0 40.1u {vdd})
xa vdda 0 ena enba nba pba vcma oka bias

* b: supply ramp from zero in 10 us, EN tied to VDD
vb vddb 0 pwl(0 0 10u {vdd})
xb vddb 0 vddb enbb nbb pbb vcmb okb bias

* c: slow supply ramp, 5 ms to full VDD, EN tied to VDD
vc vddc 0 pwl(0 0 5m {vdd})
xc vddc 0 vddc enbc nbc pbc vcmc okc bias

* chain loads: mirror gates as unit devices, 20 on NBIAS and 6 on PBIAS,
* drains on a separate rail at the same level so their current stays apart
vfxa fxa 0 {vdd}
xlna fxa nba 0 0 sg13_lv_nmos w=800u l=2u ng=80
xlpa 0 pba fxa fxa sg13_lv_pmos w=240u l=2u ng=24
rla vcma 0 20meg
cla vcma 0 1p
xlnb vddb nbb 0 0 sg13_lv_nmos w=800u l=2u ng=80
xlpb 0 pbb vddb vddb sg13_lv_pmos w=240u l=2u ng=24
rlb vcmb 0 20meg
clb vcmb 0 1p
xlnc vddc nbc 0 0 sg13_lv_nmos w=800u l=2u ng=80
xlpc 0 pbc vddc vddc sg13_lv_pmos w=240u l=2u ng=24
rlc vcmc 0 20meg
clc vcmc 0 1p
* digital loads on ENB and BIAS_OK
cea enba 0 20f
coa oka 0 10f

* gm/I references: unit devices deep in weak inversion at I_B/100, copied
* from a diode so that they sit in saturation
vrn rn 0 {vdd}
irn rn gn 2.5n
xrdn gn gn 0 0 sg13_lv_nmos w=40u l=2u ng=4
xrn rn gn 0 0 sg13_lv_nmos w=40u l=2u ng=4
irp gp 0 2.5n
xrdp gp gp rn rn sg13_lv_pmos w=40u l=2u ng=4
xrp 0 gp rn rn sg13_lv_pmos w=40u l=2u ng=4

* bench temperature as a node
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.option method=gear reltol=1e-4
.control
save v(vdda) v(ena) v(oka) v(nba) v(vcma) v(xa.srb) i(va) v(okb) v(vddc) v(okc) v(nbc) v(tk)
save @n.xa.xmn1.nsg13_lv_nmos[ids] @n.xb.xmn1.nsg13_lv_nmos[ids]
save @n.xa.xmn1.nsg13_lv_nmos[gm] @n.xa.xmn2_0.nsg13_lv_nmos[gm] @n.xa.xmn2_0.nsg13_lv_nmos[ids]
save @n.xa.xmp3.nsg13_lv_pmos[gm] @n.xa.xmp3.nsg13_lv_pmos[ids] @n.xa.xmp4.nsg13_lv_pmos[gm] @n.xa.xmp4.nsg13_lv_pmos[ids]
save @n.xrn.nsg13_lv_nmos[gm] @n.xrn.nsg13_lv_nmos[ids] @n.xrp.nsg13_lv_pmos[gm] @n.xrp.nsg13_lv_pmos[ids]
tran 0.2u 5.2m 0 1u uic

let fail = 1e6
let ten = 40.05e-6
let tend = 400e-6
let iba = @n.xa.xmn1.nsg13_lv_nmos[ids]
let ibb = @n.xb.xmn1.nsg13_lv_nmos[ids]
let gmn1 = @n.xa.xmn1.nsg13_lv_nmos[gm]
let gmn2 = @n.xa.xmn2_0.nsg13_lv_nmos[gm]
let idn2 = @n.xa.xmn2_0.nsg13_lv_nmos[ids]
let gmp3 = @n.xa.xmp3.nsg13_lv_pmos[gm]
let idp3 = @n.xa.xmp3.nsg13_lv_pmos[ids]
let gmp4 = @n.xa.xmp4.nsg13_lv_pmos[gm]
let idp4 = @n.xa.xmp4.nsg13_lv_pmos[ids]
let gmrn = @n.xrn.nsg13_lv_nmos[gm] / @n.xrn.nsg13_lv_nmos[ids]
let gmrp = @n.xrp.nsg13_lv_pmos[gm] / abs(@n.xrp.nsg13_lv_pmos[ids])
let okr = v(okc) - 0.5 * v(vddc)

* a failed meas keeps the value set here
foreach m ibfa ibfa2 ibfb ibfb2 vrb vgs vcm_v gn1 gn2 in2 gp3 ip3 gp4 ip4 grn grp ion ioff okoff okon vgsc vokc
  let $m = 0
end
let tok = -1
let tokc = -1

* final core current, and a check that it is steady
meas tran ibfa find iba at=400u
meas tran ibfa2 find iba at=380u
meas tran ibfb find ibb at=400u
meas tran ibfb2 find ibb at=380u
let tk_now = v(tk)[0]
let inom = 250e-9 * tk_now / 300
let steady_a = abs(ibfa2 - ibfa) lt 0.01 * ibfa and ibfa gt 0.3 * inom and ibfa lt 3 * inom
let steady_b = abs(ibfb2 - ibfb) lt 0.01 * ibfb and ibfb gt 0.3 * inom and ibfb lt 3 * inom

* settling: last time the core current is outside 10% of its final value
let outa = (abs(iba / ibfa - 1) gt 0.1) * (time lt tend) * time
let outb = (abs(ibb / ibfb - 1) gt 0.1) * (time lt tend) * time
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
let ut = 1.380649e-23 * tk_now / 1.602176634e-19
meas tran vrb find v(xa.srb) at=400u
meas tran vgs find v(nba) at=400u
meas tran vcm_v find v(vcma) at=400u
let ibrb_ratio = vrb / (ut * ln(8))
echo "ib_na = $&ib_na"
echo "ibrb_ratio = $&ibrb_ratio"
echo "vcm_v = $&vcm_v"
echo "vgs_v = $&vgs"

* gm/I times U_T, and inversion coefficient (1 - g) / g^2 with g against
* the same unit device at I_B/100
meas tran gn1 find gmn1 at=400u
meas tran gn2 find gmn2 at=400u
meas tran in2 find idn2 at=400u
meas tran gp3 find gmp3 at=400u
meas tran ip3 find idp3 at=400u
meas tran gp4 find gmp4 at=400u
meas tran ip4 find idp4 at=400u
meas tran grn find gmrn at=400u
meas tran grp find gmrp at=400u
let wn = grn
let wp = grp
let gmi_n1 = gn1 / ibfa * ut
let gmi_n2 = gn2 / in2 * ut
let gmi_p3 = gp3 / abs(ip3) * ut
let gmi_p4 = gp4 / abs(ip4) * ut
let g_n1 = gn1 / ibfa / wn
let g_n2 = gn2 / in2 / wn
let g_p3 = gp3 / abs(ip3) / wp
let g_p4 = gp4 / abs(ip4) / wp
let ic_n1 = (1 - g_n1) / g_n1^2
let ic_n2 = (1 - g_n2) / g_n2^2
let ic_p3 = (1 - g_p3) / g_p3^2
let ic_p4 = (1 - g_p4) / g_p4^2
echo "gmi_ut_n1 = $&gmi_n1"
echo "gmi_ut_n2 = $&gmi_n2"
echo "gmi_ut_p3 = $&gmi_p3"
echo "gmi_ut_p4 = $&gmi_p4"
echo "ic_n1 = $&ic_n1"
echo "ic_n2 = $&ic_n2"
echo "ic_p3 = $&ic_p3"
echo "ic_p4 = $&ic_p4"

* supply current of the cell, on and off
meas tran ion avg i(va) from=350u to=400u
meas tran ioff avg i(va) from=30u to=39u
let i_on_ua = -ion * 1e6
let off_na = -ioff * 1e9
echo "i_on_ua = $&i_on_ua"
echo "off_na = $&off_na"

* BIAS_OK after the enable step
let bias_ok_us = fail
meas tran tok when v(oka)=0.6 rise=1 from=40u
if tok gt 0
  let bias_ok_us = (tok - ten) * 1e6
end
meas tran okoff max v(oka) from=10u to=39u
meas tran okon min v(oka) from=300u to=400u
echo "bias_ok_us = $&bias_ok_us"
echo "bias_ok_off_v = $&okoff"
echo "bias_ok_on_v = $&okon"

* BIAS_OK on the slow ramp: supply at its last rise
let bias_ok_vdd_v = fail
meas tran tokc when okr=0 rise=last
if tokc gt 0
  meas tran vokc find v(vddc) at=tokc
  let bias_ok_vdd_v = vokc
end
meas tran vgsc find v(nbc) at=5.1m
let bias_ok_headroom_v = bias_ok_vdd_v - vgsc
echo "bias_ok_vdd_v = $&bias_ok_vdd_v"
echo "bias_ok_headroom_v = $&bias_ok_headroom_v"
.endc
.end
