Powerdown: analog current with EN low, VDDD equal to VDD, 0.1 V above and 0.1 V below
.param amp=1m
.include benches/chain.spice

* supply ramp from zero, so no operating point hides a latch state
vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 0
vbypass bypass_drive 0 0
venvelope envelope 0 0

.option method=gear
.save v(supply) i(vmeter_analog) i(vmeter_digital)

.control
* the digital meter carries the offset between the rails: VDDD = VDD minus its value
alter vmeter_digital dc = 0
tran 0.5u 300u 0 1u uic
meas tran analog_avg avg i(vmeter_analog) from=200u to=300u
meas tran digital_avg avg i(vmeter_digital) from=200u to=300u
let off = analog_avg*1e9
let digital = digital_avg*1e9
set off_equal = "$&off"
set digital_equal = "$&digital"
* VDDD 0.1 V above VDD
alter vmeter_digital dc = -0.1
tran 0.5u 300u 0 1u uic
meas tran analog_avg avg i(vmeter_analog) from=200u to=300u
meas tran digital_avg avg i(vmeter_digital) from=200u to=300u
let off = analog_avg*1e9
let digital = digital_avg*1e9
set off_above = "$&off"
set digital_above = "$&digital"
* VDDD 0.1 V below VDD
alter vmeter_digital dc = 0.1
tran 0.5u 300u 0 1u uic
meas tran analog_avg avg i(vmeter_analog) from=200u to=300u
meas tran digital_avg avg i(vmeter_digital) from=200u to=300u
let off = analog_avg*1e9
let digital = digital_avg*1e9
set off_below = "$&off"
set digital_below = "$&digital"
let off_na = max($off_equal, max($off_above, $off_below))
echo "off_na = $&off_na"
echo "off_equal_na = $off_equal"
echo "off_vddd_above_na = $off_above"
echo "off_vddd_below_na = $off_below"
echo "digital_off_na = $digital_equal"
echo "digital_vddd_above_na = $digital_above"
echo "digital_vddd_below_na = $digital_below"
.endc
.end
