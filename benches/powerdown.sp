Powerdown: analog current with EN low
.param amp=1m
.include benches/chain.spice

* supply ramp from zero, so no operating point hides a latch state
vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 0
vbypass bypass_drive 0 0
venvelope envelope 0 0

.option method=gear
.save v(supply) i(vmeter_analog) i(vmeter_digital)
.tran 0.5u 300u 0 1u uic

.control
run
let analog = i(vmeter_analog)
let digital = i(vmeter_digital)
meas tran analog_avg avg analog from=200u to=300u
meas tran digital_avg avg digital from=200u to=300u
let off_na = analog_avg*1e9
let digital_off_na = digital_avg*1e9
echo "off_na = $&off_na"
echo "digital_off_na = $&digital_off_na"
.endc
.end
