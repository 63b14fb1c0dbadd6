Threshold after a 5 ms supply ramp with EN high
.param amp=1m
.include benches/chain.spice

* EN follows the supply, which rises to VDD in 5 ms
vsupply supply 0 pwl(0 0 5m {vdd})
ben en_drive 0 v={v(supply)}
vbypass bypass_drive 0 0
* READY may come up to 600 us after the ramp ends (slow corner); then holds of 0.4 and 0.8 mV for
* six tank time constants, off for five, and a ramp to 1 mV in 0.8 ms
venvelope envelope 0 pwl(0 0 5600u 0 5601u 0.4 5900u 0.4 5901u 0.8 6200u 0.8 6201u 0
+ 6450u 0 7250u 1 7251u 0)

.option method=gear
.save v(supply) v(data) v(ready) v(inp) v(inn) v(xdut.filtp) v(xdut.filtn) v(xdut.bias_ok)
+ v(xdut.trim5_a) v(xdut.trim4_a) v(xdut.trim3_a) v(xdut.trim2_a) v(xdut.trim1_a) v(xdut.trim0_a)
.tran 1u 7280u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(inp) v(inn) v(xdut.filtp) v(xdut.filtn) v(data) v(ready)
let half_supply = vecmax(v(supply))/2
* the last rise: a BIAS_OK pulse far below the range, while the core starts, only resets the logic
meas tran bias_ok_at when v(xdut.bias_ok)=$&half_supply rise=last
meas tran bias_ok_supply find v(supply) at=bias_ok_at
let code = v(xdut.trim5_a)*32 + v(xdut.trim4_a)*16 + v(xdut.trim3_a)*8 + v(xdut.trim2_a)*4 + v(xdut.trim1_a)*2 + v(xdut.trim0_a)
meas tran code_found find code at=5590u
let trim_code = floor(code_found/vecmax(v(supply)) + 0.5)
echo "trim_code = $&trim_code"
echo "bias_ok_vdd = $&bias_ok_supply"
.endc
.end
