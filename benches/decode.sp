Decode: 8-bit Manchester burst at 4 kbit/s, 1 mV peak, after calibration
.param amp=1m
.include benches/chain.spice

vsupply supply 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.1u {vdd})
vbypass bypass_drive 0 0
* pattern 10110010, a one sent as carrier on then off, from 1100 us
venvelope envelope 0 pwl(0u 0 1100u 0 1101u 1 1225u 1 1226u 0 1475u 0 1476u 1 1725u 1 1726u 0
+ 1850u 0 1851u 1 1975u 1 1976u 0 2225u 0 2226u 1 2350u 1 2351u 0 2475u 0 2476u 1 2725u 1
+ 2726u 0 2975u 0 2976u 1 3100u 1 3101u 0)

* abstol 0.1 pA: the trim unit and the hysteresis current are about 1 nA, and with ngspice's 1 pA the
* run at ss, -40 C stopped with a time step too small at DATA's fall (doc/failures.rst)
.option method=gear abstol=1e-13
.save v(supply) v(data) v(ready) v(envelope) v(inp) v(inn) v(xdut.filtp) v(xdut.filtn) v(xdut.gatep) v(xdut.xmultiplier.s)
+ v(xdut.xmultiplier.t) v(xdut.mulp) v(xdut.muln) v(xdut.trim5_a) v(xdut.trim4_a) v(xdut.trim3_a) v(xdut.trim2_a) v(xdut.trim1_a) v(xdut.trim0_a)
.tran 0.2u 3200u 0 0.2u uic

.control
run
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata decode.dat v(data) v(ready) v(envelope) v(inp) v(inn) v(xdut.filtp) v(xdut.filtn)
let pins = v(inp) - v(inn)
meas tran pin_peak max pins from=1700u to=1725u
let half_supply = vecmax(v(supply))/2
meas tran ready_at when v(ready)=$&half_supply rise=1
let bits = v(xdut.trim5_a)*32 + v(xdut.trim4_a)*16 + v(xdut.trim3_a)*8 + v(xdut.trim2_a)*4 + v(xdut.trim1_a)*2 + v(xdut.trim0_a)
let trim_code = floor(bits[length(bits)-1]/vecmax(v(supply)) + 0.5)
let pin_mv = pin_peak*1e3
let ready_us = ready_at*1e6
echo "trim_code = $&trim_code"
echo "pin_mv = $&pin_mv"
echo "ready_us = $&ready_us"

* multiplier headroom after calibration, no carrier
meas tran multiplier_gate_v find v(xdut.gatep) at=1050u
meas tran multiplier_source_v find v(xdut.xmultiplier.s) at=1050u
meas tran multiplier_tail_v find v(xdut.xmultiplier.t) at=1050u
let out_cm = 0.5*(v(xdut.mulp) + v(xdut.muln))
meas tran multiplier_out_v find out_cm at=1050u
let core_vds_v = multiplier_out_v - multiplier_source_v
echo "core_vds_v = $&core_vds_v"
.endc
.end
