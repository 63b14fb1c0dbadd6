Quiet: no carrier for 2 ms after calibration
.param amp=1m
.include benches/chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.1u {vdd})
vbypass bypass_drive 0 0
venvelope envelope 0 0

.option method=gear
.save v(supply) v(data) v(ready)
.tran 0.2u 3050u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata quiet.dat v(data) v(ready)
.endc
.end
