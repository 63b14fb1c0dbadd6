Uncalibrated threshold: search bypassed, trim at mid-scale
.param amp=1m
.include benches/chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.1u {vdd})
vbypass bypass_drive 0 pwl(0 0 10u {vdd})
* ramp to 1.2 mV at 1.4 mV/ms, then holds of 0.8 and 0.4 mV for 350 us
venvelope envelope 0 pwl(0 0 500u 0 1357u 1.2 1358u 0.8 1707u 0.8 1708u 0.4 2057u 0.4)

.option method=gear
.save v(supply) v(data) v(ready) v(inp) v(inn) v(xdut.filtp) v(xdut.filtn)
.tran 0.2u 2067u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(inp) v(inn) v(xdut.filtp) v(xdut.filtn) v(data) v(ready)
.endc
.end
