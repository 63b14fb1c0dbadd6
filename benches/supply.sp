Supply: analog current after calibration, no carrier
.param amp=1m
.include benches/chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.1u {vdd})
vbypass bypass_drive 0 0
venvelope envelope 0 0

.option method=gear
.save v(supply) i(vmeter_analog) i(vmeter_digital) v(ready)
.tran 0.2u 1600u 0 0.2u uic

.control
run
let analog = i(vmeter_analog)
let digital = i(vmeter_digital)
let half_supply = vecmax(v(supply))/2
meas tran ready_at when v(ready)=$&half_supply rise=1
meas tran analog_avg avg analog from=1200u to=1600u
meas tran digital_avg avg digital from=1200u to=1600u
if ready_at > 1200u
  echo "supply: READY rose after the averaging window opened"
  quit 1
end
let active_ua = analog_avg*1e6
let digital_ua = digital_avg*1e6
echo "active_ua = $&active_ua"
echo "digital_ua = $&digital_ua"
.endc
.end
