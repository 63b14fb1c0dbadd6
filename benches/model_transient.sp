model blocks: squarer at two carrier amplitudes, comparator trips on slow ramps
.include benches/model_chain.spice

* receiving state at code 31, below mid-scale
vt0 t0_drive 0 {vdd}
vt1 t1_drive 0 {vdd}
vt2 t2_drive 0 {vdd}
vt3 t3_drive 0 {vdd}
vt4 t4_drive 0 {vdd}
vt5 t5_drive 0 0
vthr thr_drive 0 0
vcal cal_drive 0 0

* carrier at the pins: none, then the threshold deck's two held amplitudes
vlevel level 0 pwl(0 0 100u 0 100.1u 0.4m 200u 0.4m 200.1u 0.8m 300u 0.8m)

* the comparator's run replaces these by ramps of differential current into the multiplier
* outputs, at the rate (mV/ms at the comparator input) that the threshold deck's amplitude ramp
* gives there, with the filter's transimpedance in kohm
iinject muln mulp pwl(0 0 1 0)
vhyst hyst_drive 0 pwl(0 0 1 0)
.param ramp_rate=15 filter_kohm=790
.csparam ramp_rate={ramp_rate}
.csparam filter_kohm={filter_kohm}
bfilter filter 0 v=v(filtp) - v(filtn)

.option method=gear
.control
set noaskquit
let missing = 0

* squarer, threshold and hysteresis off
tran 100n 300u 0 100n
let pins = v(inp, inn)
let gates = v(xmultiplier.g1, xmultiplier.g2)
let level0 = 1e30
let level1 = 1e30
let level2 = 1e30
let pins1 = 1e30
let pins2 = 1e30
let gates1 = 1e30
let gates2 = 1e30
let supply = 1e30
meas tran level0 avg v(filter) from=36u to=100u
meas tran level1 avg v(filter) from=136u to=200u
meas tran level2 avg v(filter) from=236u to=300u
meas tran pins1 rms pins from=136u to=200u
meas tran pins2 rms pins from=236u to=300u
meas tran gates1 rms gates from=136u to=200u
meas tran gates2 rms gates from=236u to=300u
meas tran supply avg i(vdd) from=36u to=100u
if level0 > 1e29 or level1 > 1e29 or level2 > 1e29 or pins1 > 1e29 or pins2 > 1e29 or gates1 > 1e29 or gates2 > 1e29 or supply > 1e29
  let missing = missing + 1
end
let squarer_level0_mv = level0*1e3
let squarer_level1_mv = level1*1e3
let squarer_level2_mv = level2*1e3
let squarer_pins1_mv = pins1*sqrt(2)*1e3
let squarer_pins2_mv = pins2*sqrt(2)*1e3
let squarer_gates1_mv = gates1*sqrt(2)*1e3
let squarer_gates2_mv = gates2*sqrt(2)*1e3
let squarer_supply_ua = -supply*1e6
echo "squarer_level0_mv = $&squarer_level0_mv"
echo "squarer_level1_mv = $&squarer_level1_mv"
echo "squarer_level2_mv = $&squarer_level2_mv"
echo "squarer_pins1_mv = $&squarer_pins1_mv"
echo "squarer_pins2_mv = $&squarer_pins2_mv"
echo "squarer_gates1_mv = $&squarer_gates1_mv"
echo "squarer_gates2_mv = $&squarer_gates2_mv"
echo "squarer_supply_ua = $&squarer_supply_ua"

* comparator: hysteresis off up and down around the code's level, then on from 726 us, up and down
let volts_per_second = ramp_rate
let transimpedance = filter_kohm*1e3
let centre = -level0/transimpedance
let inner = volts_per_second*166.7u/transimpedance
let outer = volts_per_second*233.3u/transimpedance
let low = centre - inner
let high = centre + inner
let top = centre + outer
let bottom = centre - outer
let hysteresis_on = v(vdd)[0]
alter @vlevel[pwl] = [ 0 0 1 0 ]
alter @iinject[pwl] = [ 0 0 50u $&low 383u $&high 716u $&low 736u $&low 1136u $&top 1603u $&bottom ]
alter @vhyst[pwl] = [ 0 0 726u 0 726.1u $&hysteresis_on ]
tran 0.2u 1603u 0 0.2u
let half = v(vdd)[0]/2
let rise0 = 1e30
let fall0 = 1e30
let fall = 1e30
let rise = 1e30
meas tran rise0 when v(cmp)=$&half rise=1 td=50u
meas tran fall0 when v(cmp)=$&half fall=1 td=383u
meas tran rise when v(cmp)=$&half rise=1 td=736u
meas tran fall when v(cmp)=$&half fall=1 td=1136u
if rise0 > 383u or fall0 > 716u or rise > 1136u or fall > 1603u
  let missing = missing + 1
else
  meas tran trip_up find v(filter) at=$&rise0
  meas tran trip_down find v(filter) at=$&fall0
  meas tran trip_rise find v(filter) at=$&rise
  meas tran trip_fall find v(filter) at=$&fall
  let trip_up_mv = trip_up*1e3
  let trip_down_mv = trip_down*1e3
  let trip_rise_mv = trip_rise*1e3
  let trip_fall_mv = trip_fall*1e3
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "trip_rise_mv = $&trip_rise_mv"
  echo "trip_fall_mv = $&trip_fall_mv"
end
echo "missing_measures = $&missing"
.endc
.end
