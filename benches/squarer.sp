squarer: multiplier, trim DAC and low-pass at the comparator input
.option method=gear reltol=1e-4

* code, threshold, source amplitude
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=0 thr=0 dacen=1 asrc=0

* supplies, one a cell
vddm vddm 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}
vddf vdd 0 {vdd}
ven en 0 {vdd}
vend end 0 {dacen*vdd}

* bias fixture: 250 nA times T/300 K into one diode-connected unit
bib vdd nbias i=250n*(temper+273.15)/300
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=10u ng=1

* follower fixture: 0.7 V, 67 kohm per side
vsp sp 0 dc 0.7 sin(0.7 {asrc/2} 125k 0 0 0)
vsn sn 0 dc 0.7 sin(0.7 {asrc/2} 125k 0 0 180)
rfp sp xp 67k
rfn sn xn 67k

* digital inputs
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}
vthr thr 0 {thr*vdd}

* cells
xmul xp xn xp xn mp mn nbias en vddm 0 multiplier
vip mp dp 0
vin mn dn 0
xdac t0 t1 t2 t3 t4 t5 thr dp dn nbias end vddd 0 trim_dac
xlp mp mn op on vddl 0 lowpass

* comparator input fixture: its NMOS pair on a unit tail
xcp vdd op cs 0 sg13_lv_nmos w=40u l=2u ng=4
xcn vdd on cs 0 sg13_lv_nmos w=40u l=2u ng=4
xct cs nbias 0 0 sg13_lv_nmos w=2u l=10u ng=1

* weak-inversion replica: the cell at I_B/100, for the inversion coefficient of its core
bir vdd nbr i=2.5n*(temper+273.15)/300
xnr nbr nbr 0 0 sg13_lv_nmos w=2u l=10u ng=1
vgr gr 0 0.7
xrep gr gr gr gr rp rn nbr en vdd 0 multiplier

* probes: copies of core devices M1 and M3 at their terminal voltages, since the drawn
* core is extracted as fingers with no fixed names; the copies load nothing
epg1 pg1 0 xmul.g1 0 1
eps1 ps1 0 xmul.s 0 1
epd1 pd1 0 mn 0 1
xprobe1 pd1 pg1 ps1 0 sg13_lv_nmos w=100u l=4u ng=10
epg3 pg3 0 xmul.g3 0 1
epd3 pd3 0 mp 0 1
xprobe3 pd3 pg3 ps1 0 sg13_lv_nmos w=100u l=4u ng=10
eprg prg 0 xrep.g1 0 1
eprs prs 0 xrep.s 0 1
eprd prd 0 rn 0 1
xprober prd prg prs 0 sg13_lv_nmos w=100u l=4u ng=10

* probe current for the filter response
iac mp mn dc 0 ac 1

* absolute temperature as a node
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.control
let missing = 0
set missing = 0

* code 31, below mid-scale, threshold off
op
let q = 1.380649e-23*v(tk)/1.602177e-19*1e6
set ut_uv = $&q
let q = v(op,on)*1e6
set vmid = $&q
let q = (2*v(vddm) - v(mp) - v(mn))/(-i(vddm))
set rm = $&q
let q = (-i(vddm) - i(vip) - i(vin))*1e9
set it_na = $&q
let q = -i(vddm)*1e9
set i_mult = $&q
let q = (-i(vddd) + i(vip) + i(vin))*1e9
set i_dac = $&q
let q = -i(vddl)*1e9
set i_lp = $&q
let q = v(xmul.t)
set vds_tail = $&q
let q = v(xmul.s)
set v_source = $&q
let q = @n.xprobe1.nsg13_lv_nmos[vgs]
set vgs_core = $&q
let q = v(mp)
set v_out = $&q
let q = v(nbias)
set vds_bias = $&q
let q = min(v(mp), v(mn)) - v(xmul.s)
set vds_core = $&q
let q = v(vddd) - v(xdac.pu)
set vsg_source = $&q
let q = v(vddd) - v(xdac.d1)
set vsd_source = $&q
let q = -i(vddd)*1e9
set i_dac_cell = $&q
let id1 = @n.xprobe1.nsg13_lv_nmos[ids]
let gm1 = @n.xprobe1.nsg13_lv_nmos[gm]
let gmb1 = @n.xprobe1.nsg13_lv_nmos[gmb]
let id3 = @n.xprobe3.nsg13_lv_nmos[ids]
let gm3 = @n.xprobe3.nsg13_lv_nmos[gm]
let gmb3 = @n.xprobe3.nsg13_lv_nmos[gmb]

* core operating point, EKV inversion coefficient with n = 1 + gmb/gm
let gmut1 = gm1*$ut_uv*1e-6/id1
let n1 = 1 + gmb1/gm1
let ic1 = ((2/(gmut1*n1) - 1)^2 - 1)/4
let gmut3 = gm3*$ut_uv*1e-6/id3
let n3 = 1 + gmb3/gm3
let ic3 = ((2/(gmut3*n3) - 1)^2 - 1)/4
set gmut1 = $&gmut1
set gmut3 = $&gmut3
set n1 = $&n1
let q = id1/gm1*1e3
set nut_mv = $&q
set ic1 = $&ic1
set ic3 = $&ic3
let gmutw = @n.xprober.nsg13_lv_nmos[gm]*$ut_uv*1e-6/@n.xprober.nsg13_lv_nmos[ids]
let rho = gmut1/gmutw
let icw = ((2/rho - 1)^2 - 1)/4
set gmutw = $&gmutw
set icw = $&icw

* codes 0 and 63
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let q = v(op,on)*1e6
set v0 = $&q
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
let q = v(op,on)*1e6
set vlast = $&q

* threshold on at code 31
alterparam b5=0
alterparam thr=1
reset
op
let q = v(op,on)*1e6
set vthr = $&q

* DAC off: offset of the multiplier alone
alterparam thr=0
alterparam dacen=0
reset
op
let q = v(op,on)*1e6
set voff = $&q
let q = (-i(vddd) + i(vip) + i(vin))*1e9
set i_dac_off = $&q
let q = -i(vddd)*1e9
set i_dac_cell_off = $&q
alterparam dacen=1
reset

* filter response to a differential current at the multiplier output
ac dec 40 100 10meg
let mzin = mag(v(mp,mn))
let mzout = mag(v(op,on))
let mh2 = mzout/mzin
let z0 = mzin[0]
let y0 = mzout[0]
let f1 = 1e30
let f2 = 1e30
let f3db = 1e30
meas ac f1 when mzin=0.7071*z0 fall=1
meas ac f2 when mh2=0.7071 fall=1
meas ac f3db when mzout=0.7071*y0 fall=1
if f1 > 1e29
  let missing = missing + 1
end
if f2 > 1e29
  let missing = missing + 1
end
if f3db > 1e29
  let missing = missing + 1
end
let q = z0/2
set reff = $&q
let q = f1/1e3
set f1_khz = $&q
let q = f2/1e3
set f2_khz = $&q
let q = f3db/1e3
set f3db_khz = $&q
set missing = $&missing

* first amplitude: about 10 mV peak at the gates
alterparam asrc=11.4e-3
reset
tran 40n 280u 0 40n
let missing = $missing
let vg = v(xmul.g1) - v(xmul.g2)
let vo = v(op) - v(on)
let am = 1e30
let an = 1e30
let av = 1e30
meas tran am max vg from=160u to=280u
meas tran an min vg from=160u to=280u
meas tran av avg vo from=160u to=280u
if am > 1e29 or an > 1e29 or av > 1e29
  let missing = missing + 1
end
set missing = $&missing
let q = (am - an)/2*1e6
set a1 = $&q
let q = av*1e6
set avg1 = $&q
let q = (am - an)/2/11.4e-3
set ratio = $&q

* second amplitude: 28.5 mV peak at the gates
let q = 28.5e-3/$ratio
set asrc2 = $&q
alterparam asrc = $asrc2
reset
tran 40n 280u 0 40n
let missing = $missing
let vg = v(xmul.g1) - v(xmul.g2)
let vo = v(op) - v(on)
let am = 1e30
let an = 1e30
let av = 1e30
let rmax = 1e30
let rmin = 1e30
meas tran am max vg from=160u to=280u
meas tran an min vg from=160u to=280u
meas tran av avg vo from=160u to=280u
meas tran rmax max vo from=160u to=280u
meas tran rmin min vo from=160u to=280u
if am > 1e29 or an > 1e29 or av > 1e29 or rmax > 1e29 or rmin > 1e29
  let missing = missing + 1
end
let a1 = $a1
let a2 = (am - an)/2*1e6
let avg1 = $avg1
let avg2 = av*1e6
let vmid = $vmid
let rm = $rm
let it = $it_na*1e-9

* squarer law V = a A^2 + b, A in mV, V in uV
let a_uv_per_mv2 = (avg2 - avg1)/((a2/1e3)^2 - (a1/1e3)^2)
let b_fit_mv = (avg1 - a_uv_per_mv2*(a1/1e3)^2)/1e3
let reff = $reff
let a_theory_uv_per_mv2 = reff*it/(32*($nut_mv)^2)*1e6
let di_pct = 100*(avg2 - vmid)*1e-6/reff/it
let ripple_mv = (rmax - rmin)*1e3
let gate_mv_1 = a1/1e3
let gate_mv_2 = a2/1e3
let gate_per_source = $ratio

* trim DAC
let lsb_mv = ($v0 - $vlast)/63/1e3
let u_rm_mv = lsb_mv/2
let half_step_mv = ($voff - ($v0 + $vlast)/2)/1e3
let thr_step_mv = ($vmid - $vthr)/1e3
let thr_units = thr_step_mv/u_rm_mv
let u_na = u_rm_mv*1e-3/reff*1e9
let u_per_it = u_rm_mv*1e-3/reff/it
* k_th for 0.47 mV at the pins, pins-to-gates gain 28.5, less half of a 2u hysteresis
let k_th = a_uv_per_mv2*(0.47*28.5)^2/(u_rm_mv*1e3) - 1
let offset_mv = vmid/1e3
let offset_dac_off_mv = $voff/1e3

* filter
let f1_khz = $f1_khz
let f2_khz = $f2_khz
let f3db_khz = $f3db_khz

* operating point
let gm_ut_over_i_m1 = $gmut1
let gm_ut_over_i_m3 = $gmut3
let n_m1 = $n1
let n_ut_mv = $nut_mv
let ic_m1 = $ic1
let ic_m3 = $ic3
let gm_ut_over_i_replica = $gmutw
let ic_m1_replica = $icw
let vgs_core = $vgs_core
let v_source = $v_source
let vds_tail = $vds_tail
let v_out = $v_out
let vds_bias_unit = $vds_bias
let vds_core = $vds_core
let vsg_source = $vsg_source
let vsd_source = $vsd_source
let rm_kohm = rm/1e3
let reff_kohm = reff/1e3
let i_t_ua = $it_na/1e3
let i_mult_ua = $i_mult/1e3
let i_dac_ua = $i_dac/1e3
let i_dac_cell_ua = $i_dac_cell/1e3
let i_dac_off_na = $i_dac_off
let i_dac_cell_off_na = $i_dac_cell_off
let i_lp_ua = $i_lp/1e3
let missing_measures = missing

* figures
echo "a_uv_per_mv2 = $&a_uv_per_mv2"
echo "a_theory_uv_per_mv2 = $&a_theory_uv_per_mv2"
echo "b_fit_mv = $&b_fit_mv"
echo "gate_mv_1 = $&gate_mv_1"
echo "gate_mv_2 = $&gate_mv_2"
echo "gate_per_source = $&gate_per_source"
echo "offset_mv = $&offset_mv"
echo "offset_dac_off_mv = $&offset_dac_off_mv"
echo "di_pct = $&di_pct"
echo "lsb_mv = $&lsb_mv"
echo "half_step_mv = $&half_step_mv"
echo "thr_step_mv = $&thr_step_mv"
echo "thr_units = $&thr_units"
echo "k_th = $&k_th"
echo "u_na = $&u_na"
echo "u_per_it = $&u_per_it"
echo "f1_khz = $&f1_khz"
echo "f2_khz = $&f2_khz"
echo "f3db_khz = $&f3db_khz"
echo "ripple_mv = $&ripple_mv"
echo "gm_ut_over_i_m1 = $&gm_ut_over_i_m1"
echo "gm_ut_over_i_m3 = $&gm_ut_over_i_m3"
echo "n_m1 = $&n_m1"
echo "n_ut_mv = $&n_ut_mv"
echo "ic_m1 = $&ic_m1"
echo "ic_m3 = $&ic_m3"
echo "gm_ut_over_i_replica = $&gm_ut_over_i_replica"
echo "ic_m1_replica = $&ic_m1_replica"
echo "vgs_core = $&vgs_core"
echo "v_source = $&v_source"
echo "vds_tail = $&vds_tail"
echo "v_out = $&v_out"
echo "vds_bias_unit = $&vds_bias_unit"
echo "vds_core = $&vds_core"
echo "vsg_source = $&vsg_source"
echo "vsd_source = $&vsd_source"
echo "rm_kohm = $&rm_kohm"
echo "reff_kohm = $&reff_kohm"
echo "i_t_ua = $&i_t_ua"
echo "i_mult_ua = $&i_mult_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "i_dac_cell_ua = $&i_dac_cell_ua"
echo "i_dac_off_na = $&i_dac_off_na"
echo "i_dac_cell_off_na = $&i_dac_cell_off_na"
echo "i_lp_ua = $&i_lp_ua"
echo "missing_measures = $&missing_measures"

* trim transfer for the datasheet, threshold off; printed without "=", so it is no figure
alterparam asrc=0
alterparam thr=0
alterparam dacen=1
set code = 0
repeat 64
  let c = $code
  let q = floor(c/32)
  set bit = $&q
  alterparam b5 = $bit
  let q = floor(c/16) - 2*floor(c/32)
  set bit = $&q
  alterparam b4 = $bit
  let q = floor(c/8) - 2*floor(c/16)
  set bit = $&q
  alterparam b3 = $bit
  let q = floor(c/4) - 2*floor(c/8)
  set bit = $&q
  alterparam b2 = $bit
  let q = floor(c/2) - 2*floor(c/4)
  set bit = $&q
  alterparam b1 = $bit
  let q = c - 2*floor(c/2)
  set bit = $&q
  alterparam b0 = $bit
  reset
  op
  let q = v(op,on)*1e3
  echo "trim sweep code $code: $&q mV"
  let c = $code + 1
  set code = $&c
end
.endc
.end
