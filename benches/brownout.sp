Brown-out: EN high, VDD dips to 0.6 V for 100 us after READY, then a 1 mV burst after the new search
.param amp=1m
.include benches/chain.spice

* 10 us ramp; dip from 800 us, 10 us edges, back at 920 us
vsupply supply 0 pwl(0 0 10u {vdd} 800u {vdd} 810u 0.6 910u 0.6 920u {vdd})
ben en_drive 0 v={v(supply)}
vbypass bypass_drive 0 0
* pattern 1011, a one sent as carrier on then off, from 1960 us
venvelope envelope 0 pwl(0u 0 1960u 0 1961u 1 2085u 1 2086u 0 2335u 0 2336u 1 2585u 1 2586u 0
+ 2710u 0 2711u 1 2835u 1 2836u 0 2960u 0)

.option method=gear
.save v(supply) v(data) v(ready) v(envelope) v(xdut.bias_ok)
.tran 0.2u 2980u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata decode.dat v(data) v(ready) v(envelope)
let half_supply = vecmax(v(supply))/2
meas tran ready_first when v(ready)=$&half_supply rise=1
meas tran ready_dip min v(ready) from=800u to=1000u
meas tran bias_ok_dip min v(xdut.bias_ok) from=800u to=1000u
if ready_first > 800u
  echo "brownout: READY was not high before the dip"
  quit 1
end
if ready_dip > half_supply
  echo "brownout: READY did not fall in the dip"
  quit 1
end
meas tran ready_again when v(ready)=$&half_supply rise=1 td=920u
let recovery_us = (ready_again - 920u)*1e6
let ready_first_us = ready_first*1e6
echo "ready_first_us = $&ready_first_us"
echo "recovery_us = $&recovery_us"
.endc
.end
