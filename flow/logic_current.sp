* Routed calibration logic on an ideal supply, clock running through the search, on transistors
.include corner.sp
.include sg13g2_stdcell.spice
.include lfwake_cal.spice

* supply and EN ramp together, BIAS_OK after 40 us, CMP alternating every 150 us
vdd vdd 0 pwl(0 0 10u {supply})
ven en 0 pwl(0 0 10u {supply})
vbias bias_ok 0 pwl(0 0 40u 0 40.02u {supply})
vclk clk 0 pulse(0 {supply} 25u 20n 20n {0.5/32768-20n} {1/32768})
vcmp cmp 0 pulse(0 {supply} 100u 20n 20n 150u 300u)
vbypass cal_bypass 0 0
xdut bias_ok cal cal_bypass clk cmp en hyst_en ready thr_en trim_0 trim_1 trim_2 trim_3 trim_4
+ vdd 0 lfwake_cal

* The routed netlist carries no wiring capacitance, and without a small one on every node the
* run stops with a time step too small at the first clock edges.
.option method=gear reltol=1e-4 cshunt=1e-16
.save i(vdd) v(clk)
.control
set num_threads=1
tran 10n 130u 0 0.5u
rusage totcputime
wrdata current.dat i(vdd) v(clk)
.endc
.end
