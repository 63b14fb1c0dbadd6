* Routed calibration logic in power-down on transistors
.include corner.sp
.include sg13g2_stdcell.spice
.include lfwake_cal.spice

* supply ramp, EN and BIAS_OK low, clock stopped low
vdd vdd 0 pwl(0 0 10u {supply})
vclk clk 0 0
ven en 0 0
vbias bias_ok 0 0
vcmp cmp 0 0
vbypass cal_bypass 0 0
xdut bias_ok cal cal_bypass clk cmp en hyst_en ready thr_en trim_0 trim_1 trim_2 trim_3 trim_4
+ trim_5 vdd 0 lfwake_cal

.control
set num_threads=1
tran 0.2u 60u
let power = -v(vdd) * i(vdd)
let outputs = v(cal) + v(thr_en) + v(hyst_en) + v(ready) + v(trim_0) + v(trim_1) + v(trim_2)
+ + v(trim_3) + v(trim_4) + v(trim_5)
meas tran leakage_power avg power from=40u to=60u
meas tran outputs_volts max outputs from=40u to=60u
echo "leakage_w = $&leakage_power"
echo "outputs_sum_v = $&outputs_volts"
.endc
.end
