model blocks: power-up, trim levels, and the last state that seeds the other decks
.include benches/model_chain.spice

vlevel level 0 0
vhyst hyst_drive 0 0
iinject muln mulp dc 0

* 1 us edges on the logic drives: with 0.1 us edges 2 of 10 mismatch samples at slow stopped 12
* and 20 us after a code step
* search state at code 31, below mid-scale, to 200 us, threshold step to 300 us, codes 0 and 63
* to 500 us, then the receiving state at code 31
vt0 t0_drive 0 pwl(0 {vdd} 300u {vdd} 301u 0 400u 0 401u {vdd})
vt1 t1_drive 0 pwl(0 {vdd} 300u {vdd} 301u 0 400u 0 401u {vdd})
vt2 t2_drive 0 pwl(0 {vdd} 300u {vdd} 301u 0 400u 0 401u {vdd})
vt3 t3_drive 0 pwl(0 {vdd} 300u {vdd} 301u 0 400u 0 401u {vdd})
vt4 t4_drive 0 pwl(0 {vdd} 300u {vdd} 301u 0 400u 0 401u {vdd})
vt5 t5_drive 0 pwl(0 0 400u 0 401u {vdd} 500u {vdd} 501u 0)
vthr thr_drive 0 pwl(0 0 200u 0 201u {vdd} 300u {vdd} 301u 0)
vcal cal_drive 0 pwl(0 {vdd} 500u {vdd} 501u 0)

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
let code_mid = 1e30
let code_mid_threshold = 1e30
let code0 = 1e30
let code_last = 1e30
meas tran code_mid avg filter from=190u to=200u
meas tran code_mid_threshold avg filter from=290u to=300u
meas tran code0 avg filter from=390u to=400u
meas tran code_last avg filter from=490u to=500u
let missing_measures = (code_mid gt 1e29) + (code_mid_threshold gt 1e29) + (code0 gt 1e29) + (code_last gt 1e29)
let filter_mid_mv = code_mid*1e3
let filter_mid_threshold_mv = code_mid_threshold*1e3
let filter_code0_mv = code0*1e3
let filter_last_mv = code_last*1e3
echo "filter_mid_mv = $&filter_mid_mv"
echo "filter_mid_threshold_mv = $&filter_mid_threshold_mv"
echo "filter_code0_mv = $&filter_code0_mv"
echo "filter_last_mv = $&filter_last_mv"
echo "missing_measures = $&missing_measures"
wrdata powerup.dat all
.endc
.end
