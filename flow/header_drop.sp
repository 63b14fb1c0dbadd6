* Dip of the logic's switched rail: the routed logic's recorded current behind the supply switch
.include corner.sp
.include sg13g2_stdcell.spice
.include lfwake.spice
.include load.sp

* supply as in the whole-chain benches, EN high
vdd supply 0 {supply}
rsupply supply vddd 10
cdecouple vddd 0 20p
ven en 0 {supply}
xswitch vddd vdd_logic en ready hyst_en thr_en cal trim_4 trim_3 trim_2 trim_1 trim_0 0 logic_switch
* estimated n-well and rail load, as in the top cell
cw_vdd_logic vdd_logic 0 500f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1p 2.9u 0 10p
let drop = v(vddd) - v(vdd_logic)
meas tran drop_before find drop at=0.5u
meas tran drop_worst max drop from=0.9u to=2.9u
echo "drop_before_v = $&drop_before"
echo "drop_v = $&drop_worst"
.endc
.end
