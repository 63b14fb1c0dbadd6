comparator: trip points, hysteresis, delay and current

* supply, enable and the bias cell
vdd vdd 0 pwl(0 0 5u {vdd})
ven en 0 pwl(0 0 10u 0 10.1u {vdd})
xb vdd 0 en enb nbias pbias vcm bok bias
rvcm vcm 0 20meg
cvcm vcm 0 1p

* inputs near VDD - 0.23 V; 500 kohm and 1 pF stand for the low-pass output
* slow differential ramp -5 mV to +5 mV and back, then a 2 mV step
bcm cm 0 v=v(vdd)-0.23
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
xh inph innh outh vdh nbias pbias en enb vdh 0 comparator
vdz vdz 0 {vdd}
rpz sp inpz 500k
rnz sn innz 500k
cpz inpz 0 1p
cnz innz 0 1p
xz inpz innz outz 0 nbias pbias en enb vdz 0 comparator
rpd sps inpd 500k
rnd sns innd 500k
cpd inpd 0 1p
cnd innd 0 1p
xd inpd innd outd 0 nbias pbias en enb vdd 0 comparator

* next stage: a small kit inverter on each output
xih1 oih outh 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xih2 oih outh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiz1 oiz outz 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xiz2 oiz outz vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xid1 oid outd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xid2 oid outd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.option method=gear reltol=1e-4
.control
save v(vdd) v(outh) v(outz) v(outd) v(inph) v(innh) v(inpz) v(innz) i(vdh) v(vs)
tran 0.2u 2.4m 0 1u uic

let fail = 1e6
let vh = v(inph) - v(innh)
let vz = v(inpz) - v(innz)
let half = 0.5 * v(vdd)
let oh = v(outh) - half
let oz = v(outz) - half
let od = v(outd) - half

* a failed meas keeps the value set here
foreach m tuh tdh tuz tdz tst tdl
  let $m = -1
end
foreach m vuh vdh_ vuz vdz_ ion oout
  let $m = 0
end

* trip points on the up and down ramps
meas tran tuh when oh=0 rise=1 from=100u to=1.1m
meas tran tdh when oh=0 fall=1 from=1.1m to=2.1m
meas tran tuz when oz=0 rise=1 from=100u to=1.1m
meas tran tdz when oz=0 fall=1 from=1.1m to=2.1m
let offset_mv = fail
let hyst_mv = fail
let offset0_mv = fail
let hyst0_mv = fail
if tuh gt 0 and tdh gt 0
  meas tran vuh find vh at=tuh
  meas tran vdh_ find vh at=tdh
  let offset_mv = 0.5 * (vuh + vdh_) * 1e3
  let hyst_mv = (vuh - vdh_) * 1e3
end
if tuz gt 0 and tdz gt 0
  meas tran vuz find vz at=tuz
  meas tran vdz_ find vz at=tdz
  let offset0_mv = 0.5 * (vuz + vdz_) * 1e3
  let hyst0_mv = (vuz - vdz_) * 1e3
end
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "offset_hyst_off_mv = $&offset0_mv"
echo "hyst_off_mv = $&hyst0_mv"

* delay at 2 mV overdrive, from the step's midpoint
let delay_us = fail
meas tran tst when v(vs)=0 rise=1 from=2.1m
meas tran tdl when od=0 rise=1 from=2.2m
if tst gt 0 and tdl gt 0
  let delay_us = (tdl - tst) * 1e6
end
echo "delay_us = $&delay_us"

* supply current, output low, hysteresis on
meas tran ion avg i(vdh) from=80u to=99u
let i_ua = -ion * 1e6
echo "i_ua = $&i_ua"
meas tran oout max v(outh) from=1u to=9u
echo "out_off_v = $&oout"
.endc
.end
