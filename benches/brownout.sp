Brown-out: EN high, VDD dips to 0.6 V for 100 us after READY, then a 1 mV burst after the new search
.param amp=1m
.include benches/chain.spice

* 10 us ramp; dip from 1000 us, 10 us edges, back at 1120 us
vsupply supply 0 pwl(0 0 10u {vdd} 1000u {vdd} 1010u 0.6 1110u 0.6 1120u {vdd})
ben en_drive 0 v={v(supply)}
vbypass bypass_drive 0 0
* pattern 1011, a one sent as carrier on then off, from 2160 us
venvelope envelope 0 pwl(0u 0 2160u 0 2161u 1 2285u 1 2286u 0 2535u 0 2536u 1 2785u 1 2786u 0
+ 2910u 0 2911u 1 3035u 1 3036u 0 3160u 0)

.option method=gear
.save v(supply) v(data) v(ready) v(envelope) v(xdut.bias_ok)
.tran 0.2u 3180u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata decode.dat v(data) v(ready) v(envelope)
let half_supply = vecmax(v(supply))/2
meas tran ready_first when v(ready)=$&half_supply rise=1
meas tran ready_dip min v(ready) from=1000u to=1200u
meas tran bias_ok_dip min v(xdut.bias_ok) from=1000u to=1200u
if ready_first > 1000u
  echo "brownout: READY was not high before the dip"
  quit 1
end
if ready_dip > half_supply
  echo "brownout: READY did not fall in the dip"
  quit 1
end
meas tran ready_again when v(ready)=$&half_supply rise=1 td=1120u
let recovery_us = (ready_again - 1120u)*1e6
let ready_first_us = ready_first*1e6
echo "ready_first_us = $&ready_first_us"
echo "recovery_us = $&recovery_us"
.endc
.end
