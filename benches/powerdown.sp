Powerdown: analog current with EN low, VDDD equal to VDD, 0.1 V above and 0.1 V below
.param amp=1m
.include benches/chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 0
vbypass bypass_drive 0 0
venvelope envelope 0 0
* VDDD equal to VDD, then 0.1 V above from 300 us, then 0.1 V below from 600 us
voffset digital_offset 0 pwl(0 0 300u 0 310u 0.1 600u 0.1 610u -0.1)

.option method=gear
.save v(supply) v(vdd_pin) v(vddd_pin) i(vmeter_analog) i(vmeter_digital)
.tran 0.5u 900u 0 1u uic

.control
run
let analog = i(vmeter_analog)
let digital = i(vmeter_digital)
meas tran equal_avg avg analog from=200u to=300u
meas tran above_avg avg analog from=500u to=600u
meas tran below_avg avg analog from=800u to=900u
meas tran digital_avg avg digital from=200u to=300u
meas tran digital_above_avg avg digital from=500u to=600u
meas tran digital_below_avg avg digital from=800u to=900u
meas tran rails_above avg v(vddd_pin) from=500u to=600u
meas tran rails_below avg v(vddd_pin) from=800u to=900u
let off_equal_na = equal_avg*1e9
let off_vddd_above_na = above_avg*1e9
let off_vddd_below_na = below_avg*1e9
let off_na = max(off_equal_na, max(off_vddd_above_na, off_vddd_below_na))
let digital_off_na = digital_avg*1e9
let digital_vddd_above_na = digital_above_avg*1e9
let digital_vddd_below_na = digital_below_avg*1e9
echo "off_na = $&off_na"
echo "off_equal_na = $&off_equal_na"
echo "off_vddd_above_na = $&off_vddd_above_na"
echo "off_vddd_below_na = $&off_vddd_below_na"
echo "digital_off_na = $&digital_off_na"
echo "digital_vddd_above_na = $&digital_vddd_above_na"
echo "digital_vddd_below_na = $&digital_vddd_below_na"
echo "vddd_above_v = $&rails_above"
echo "vddd_below_v = $&rails_below"
.endc
.end
