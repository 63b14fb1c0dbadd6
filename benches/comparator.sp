comparator: trip points, hysteresis, delay and current

* supply, enable and the bias cell
vdd vdd 0 pwl(0 0 5u {vdd})
ven en 0 pwl(0 0 10u 0 10.1u {vdd})
xb vdd 0 en enb nbias pbias vcm bok vcmf bias
rvcm vcm 0 20meg
cvcm vcm 0 1p
* ENB as loaded in the receiver
cenb enb 0 30f

* input level of the chain: the multiplier's outputs at rest, its gates at VCM
xmultiplier vcm vcm vcm vcm mulp muln nbias en vdd 0 multiplier
bcm cm 0 v=0.5*(v(mulp)+v(muln))

* 500 kohm and 1 pF stand for the low-pass output
* slow differential ramp -5 mV to +5 mV and back, then a 2 mV step
vramp vd 0 pwl(0 -5m 100u -5m 1.1m 5m 2.1m -5m)
bp sp 0 v=v(cm)+0.5*v(vd)
bn sn 0 v=v(cm)-0.5*v(vd)
vstep vs 0 pwl(0 -2m 2.2m -2m 2.2001m 2m)
bps sps 0 v=v(cm)+0.5*v(vs)
bns sns 0 v=v(cm)-0.5*v(vs)

* h: hysteresis on; z: hysteresis off; d: delay, hysteresis off
vdh vdh 0 {vdd}
rph sp inph 500k
rnh sn innh 500k
cph inph 0 1p
cnh innh 0 1p
xh inph innh outh vdh nbias pbias en vdh 0 comparator
vdz vdz 0 {vdd}
rpz sp inpz 500k
rnz sn innz 500k
cpz inpz 0 1p
cnz innz 0 1p
xz inpz innz outz 0 nbias pbias en vdz 0 comparator
rpd sps inpd 500k
rnd sns innd 500k
cpd inpd 0 1p
cnd innd 0 1p
xd inpd innd outd 0 nbias pbias en vdd 0 comparator

* next stage: a small kit inverter on each output
xih1 oih outh 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xih2 oih outh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiz1 oiz outz 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xiz2 oiz outz vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xid1 oid outd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xid2 oid outd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.option method=gear reltol=1e-4
.control
save v(vdd) v(cm) v(outh) v(outz) v(outd) v(inph) v(innh) v(inpz) v(innz) i(vdh) v(vs)
tran 0.2u 2.4m 0 1u uic
* a uniform time grid: values at a time are read by index
linearize
let dt = 0.2u
let fail = 1e6
let vh = v(inph) - v(innh)
let vz = v(inpz) - v(innz)
let half = 0.5 * v(vdd)
let up = (time gt 100u) * (time lt 1.1m)
let down = (time gt 1.1m) * (time lt 2.1m)

* trip points on the up and down ramps: first sample past VDD/2
let kuh = vecmin(time + 1 * (1 - up * (v(outh) gt half))) / dt
let kdh = vecmin(time + 1 * (1 - down * (v(outh) lt half))) / dt
let kuz = vecmin(time + 1 * (1 - up * (v(outz) gt half))) / dt
let kdz = vecmin(time + 1 * (1 - down * (v(outz) lt half))) / dt
let kend = 1 / dt
let offset_mv = fail
let hyst_mv = fail
let offset0_mv = fail
let hyst0_mv = fail
if kuh lt kend and kdh lt kend
  let offset_mv = 0.5 * (vh[kuh] + vh[kdh]) * 1e3
  let hyst_mv = (vh[kuh] - vh[kdh]) * 1e3
end
if kuz lt kend and kdz lt kend
  let offset0_mv = 0.5 * (vz[kuz] + vz[kdz]) * 1e3
  let hyst0_mv = (vz[kuz] - vz[kdz]) * 1e3
end
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "offset_hyst_off_mv = $&offset0_mv"
echo "hyst_off_mv = $&hyst0_mv"

* delay at 2 mV overdrive, from the step's midpoint
let delay_us = fail
let tst = vecmin(time + 1 * (1 - (time gt 2.1m) * (v(vs) gt 0)))
let tdl = vecmin(time + 1 * (1 - (time gt 2.2m) * (v(outd) gt half)))
if tst lt 1 and tdl lt 1
  let delay_us = (tdl - tst) * 1e6
end
echo "delay_us = $&delay_us"

* supply current, output low, hysteresis on
let i_ua = -mean(i(vdh)[floor(80u / dt),floor(99u / dt)]) * 1e6
echo "i_ua = $&i_ua"
let out_off_v = vecmax(v(outh)[floor(1u / dt),floor(9u / dt)])
echo "out_off_v = $&out_off_v"
let input_drop_v = v(vdd)[floor(99u / dt)] - v(cm)[floor(99u / dt)]
echo "input_drop_v = $&input_drop_v"
.endc
.end
