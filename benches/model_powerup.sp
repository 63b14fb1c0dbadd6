model blocks: power-up, trim levels, and the last state that seeds the other decks
.include benches/model_chain.spice

vlevel level 0 0
vhyst hyst_drive 0 0
iinject muln mulp dc 0

* search state at code 15 to 200 us, threshold step to 300 us, codes 0 and 31 to 500 us, then
* the receiving state at code 15
vt0 t0_drive 0 pwl(0 {vdd} 300u {vdd} 300.1u 0 400u 0 400.1u {vdd})
vt1 t1_drive 0 pwl(0 {vdd} 300u {vdd} 300.1u 0 400u 0 400.1u {vdd})
vt2 t2_drive 0 pwl(0 {vdd} 300u {vdd} 300.1u 0 400u 0 400.1u {vdd})
vt3 t3_drive 0 pwl(0 {vdd} 300u {vdd} 300.1u 0 400u 0 400.1u {vdd})
vt4 t4_drive 0 pwl(0 0 400u 0 400.1u {vdd} 500u {vdd} 500.1u 0)
vthr thr_drive 0 pwl(0 0 200u 0 200.1u {vdd} 300u {vdd} 300.1u 0)
vcal cal_drive 0 pwl(0 {vdd} 500u {vdd} 500.1u 0)

.option method=gear
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5u 600u 0 0.5u uic
let last = length(time) - 1
let powerup_bias_ok_v = v(bias_ok)[last]
echo "powerup_bias_ok_v = $&powerup_bias_ok_v"
let filter = v(filtp) - v(filtn)
let code15 = 1e30
let code15_threshold = 1e30
let code0 = 1e30
let code31 = 1e30
meas tran code15 avg filter from=190u to=200u
meas tran code15_threshold avg filter from=290u to=300u
meas tran code0 avg filter from=390u to=400u
meas tran code31 avg filter from=490u to=500u
let missing_measures = (code15 gt 1e29) + (code15_threshold gt 1e29) + (code0 gt 1e29) + (code31 gt 1e29)
let filter_code15_mv = code15*1e3
let filter_code15_threshold_mv = code15_threshold*1e3
let filter_code0_mv = code0*1e3
let filter_code31_mv = code31*1e3
echo "filter_code15_mv = $&filter_code15_mv"
echo "filter_code15_threshold_mv = $&filter_code15_threshold_mv"
echo "filter_code0_mv = $&filter_code0_mv"
echo "filter_code31_mv = $&filter_code31_mv"
echo "missing_measures = $&missing_measures"
wrdata powerup.dat all
.endc
.end
