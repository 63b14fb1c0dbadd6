Threshold: trim frozen after calibration
.param amp=1m
.include benches/chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.1u {vdd})
vbypass bypass_drive 0 0
* ramp from 0.2 to 1.1 at 1.4 mV/ms, about 1.0 mV at the pins at its end, so that a threshold
* above the window still trips; then holds of 0.8 and 0.4 mV for 350 us. The ramp starts 1 us
* after the post script's --ready-by-us; if READY moves, move the ramp, the holds and --ramp-us.
venvelope envelope 0 pwl(0 0 950u 0 951u 0.2 1594u 1.1 1595u 0.8 1944u 0.8 1945u 0.4 2294u 0.4)

.option method=gear
.save v(supply) v(data) v(ready) v(inp) v(inn) v(xdut.filtp) v(xdut.filtn)
+ v(xdut.trim5_a) v(xdut.trim4_a) v(xdut.trim3_a) v(xdut.trim2_a) v(xdut.trim1_a) v(xdut.trim0_a)
.tran 0.2u 2304u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(inp) v(inn) v(xdut.filtp) v(xdut.filtn) v(data) v(ready)
let code = v(xdut.trim5_a)*32 + v(xdut.trim4_a)*16 + v(xdut.trim3_a)*8 + v(xdut.trim2_a)*4 + v(xdut.trim1_a)*2 + v(xdut.trim0_a)
meas tran code_found find code at=2244u
let trim_code = floor(code_found/vecmax(v(supply)) + 0.5)
echo "trim_code = $&trim_code"
.endc
.end
