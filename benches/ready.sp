Ready: enable to calibrated-ready after a 10 us and a 500 us supply ramp with EN high, and after EN low for one clock cycle in mid-search
.param amp=1m
.include benches/chain.spice

* supply ramps of 10 us from zero, off at 1200 us, 500 us ramp from 1310 us
vsupply supply 0 pwl(0 0 10u {vdd} 1200u {vdd} 1210u 0 1310u 0 1810u {vdd})
* EN follows the supply, low from 2600 to 2700 us, then for one clock cycle in the search that follows
vgate en_gate 0 pwl(0 1 2600u 1 2600.1u 0 2700u 0 2700.1u 1 3100u 1 3100.1u 0 3130.6u 0 3130.7u 1)
ben en_drive 0 v={v(supply)*v(en_gate)}
vbypass bypass_drive 0 0
venvelope envelope 0 0

.option method=gear
.save v(supply) v(ready) v(data) v(xdut.bias_ok)
.tran 0.2u 4150u 0 0.2u uic

.control
run
let half_supply = vecmax(v(supply))/2

* READY must be low when each event starts, then rise after it
meas tran low_at_ramp500 find v(ready) at=1310u
meas tran low_at_enable find v(ready) at=2700u
meas tran low_at_pulse find v(ready) at=3130.7u
if (low_at_ramp500 > half_supply) | (low_at_enable > half_supply) | (low_at_pulse > half_supply)
  echo "ready: READY was still high at the start of an event"
  quit 1
end
* on a ramp with EN high the receiver counts as enabled once VDD is within 1% of 1.08 V, the bottom of
* its supply range
meas tran valid_first when v(supply)=1.069 rise=1
meas tran valid_second when v(supply)=1.069 rise=1 td=1310u
meas tran ready_first when v(ready)=$&half_supply rise=1
meas tran ready_second when v(ready)=$&half_supply rise=1 td=1310u
* the pulse must restart the search: no READY before 20 clock cycles after the last EN rise
meas tran ready_third when v(ready)=$&half_supply rise=1 td=2700u
if ready_third < 3130.7u + 20/32768
  echo "ready: the search went on through the EN pulse"
  quit 1
end
let ramp10_us = (ready_first - valid_first)*1e6
let ramp500_us = (ready_second - valid_second)*1e6
let enable_us = (ready_third - 3130.7u)*1e6
let ready_us = max(max(ramp10_us, ramp500_us), enable_us)
echo "ramp10_us = $&ramp10_us"
echo "ramp500_us = $&ramp500_us"
echo "enable_us = $&enable_us"
echo "ready_us = $&ready_us"
.endc
.end
