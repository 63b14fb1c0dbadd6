Threshold: trim frozen after calibration, then the same with the search bypassed
.param amp=1m
.include benches/chain.spice

* supply ramp from zero, so no operating point hides a latch state
vsupply supply 0 pwl(0 0 10u {vdd})
* calibrated part, then enable cycled with CAL_BYPASS high
ven en_drive 0 pwl(0 0 20u 0 20.1u {vdd} 3150u {vdd} 3150.1u 0 3250u 0 3250.1u {vdd})
vbypass bypass_drive 0 pwl(0 0 3150u 0 3150.1u {vdd})
* holds of 0.4 and 0.8 mV for five tank time constants, off, then a ramp to 1 mV in 1 ms
venvelope envelope 0 pwl(0 0 1000u 0 1001u 0.4 1400u 0.4 1401u 0.8 1800u 0.8 1801u 0
+ 2100u 0 3100u 1 3101u 0
+ 3700u 0 3701u 0.4 4100u 0.4 4101u 0.8 4500u 0.8 4501u 0 4800u 0 5800u 1 5801u 0)

.option method=gear
.save v(supply) v(data) v(ready) v(inp) v(inn) v(xdut.filtp) v(xdut.filtn)
+ v(xdut.trim4_a) v(xdut.trim3_a) v(xdut.trim2_a) v(xdut.trim1_a) v(xdut.trim0_a)
.tran 0.2u 5850u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(inp) v(inn) v(xdut.filtp) v(xdut.filtn) v(data) v(ready)
let code = v(xdut.trim4_a)*16 + v(xdut.trim3_a)*8 + v(xdut.trim2_a)*4 + v(xdut.trim1_a)*2 + v(xdut.trim0_a)
meas tran code_found find code at=3000u
let trim_code = floor(code_found/vecmax(v(supply)) + 0.5)
echo "trim_code = $&trim_code"
.endc
.end
