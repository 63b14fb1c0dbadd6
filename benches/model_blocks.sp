model blocks: operating point, trim, gain, filter and noise
.include benches/model_chain.spice

vlevel level 0 0
vhyst hyst_drive 0 0

* receiving state at code 31, below mid-scale
vt0 t0_drive 0 {vdd}
vt1 t1_drive 0 {vdd}
vt2 t2_drive 0 {vdd}
vt3 t3_drive 0 {vdd}
vt4 t4_drive 0 {vdd}
vt5 t5_drive 0 0
vthr thr_drive 0 0
vcal cal_drive 0 0
iinject muln mulp dc 0 ac 0

* probe copy of core device M1 at its terminal voltages, for n*U_T; it loads nothing
eprobe_gate probe_gate 0 xmultiplier.g1 0 1
eprobe_source probe_source 0 xmultiplier.s 0 1
eprobe_drain probe_drain 0 muln 0 1
xprobe probe_drain probe_gate probe_source 0 sg13_lv_nmos w=100u l=4u ng=10

* rhigh noise check: one bar fed by a Norton source
irhigh 0 rhigh_node dc 1u ac 0
xrhigh rhigh_node 0 0 rhigh w=0.5u l=100u b=0

* temperature as a node
btemperature kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg

.option method=gear
.control
set noaskquit
set wr_singlescale
set wr_vecnames

* one operating point, seeded by the power-up
op
let kelvin = v(kelvin)
let tail_na = (i(vmeter_multiplier) + i(vmeter_trim_p) + i(vmeter_trim_n))*1e9
let trim_total_na = (i(vmeter_trim_p) + i(vmeter_trim_n))*1e9
let probe_nut_mv = @n.xprobe.nsg13_lv_nmos[ids]/@n.xprobe.nsg13_lv_nmos[gm]*1e3
let bias_na = @n.xbias.xmn1.nsg13_lv_nmos[ids]*1e9
let rb_kohm = (v(vdd) - v(xbias.srb))/@n.xbias.xmn1.nsg13_lv_nmos[ids]/1e3
let stage1_id_na = @n.xpreamp.xstage1.xm3.nsg13_lv_nmos[ids]/2*1e9
let stage2_id_na = @n.xpreamp.xstage2.xm3.nsg13_lv_nmos[ids]/2*1e9
let stage1_rl_kohm = (v(vdd) - (v(xpreamp.stage1_p) + v(xpreamp.stage1_n))/2)/(stage1_id_na*1e-9)/1e3
let stage2_rl_kohm = (v(vdd) - (v(xpreamp.stage2_p) + v(xpreamp.stage2_n))/2)/(stage2_id_na*1e-9)/1e3
let stage1_nut_mv = @n.xpreamp.xstage1.xm1.nsg13_lv_nmos[ids]/@n.xpreamp.xstage1.xm1.nsg13_lv_nmos[gm]*1e3
let stage2_nut_mv = @n.xpreamp.xstage2.xm1.nsg13_lv_nmos[ids]/@n.xpreamp.xstage2.xm1.nsg13_lv_nmos[gm]*1e3
let stage1_ro_kohm = 1/@n.xpreamp.xstage1.xm1.nsg13_lv_nmos[gds]/1e3
let stage2_ro_kohm = 1/@n.xpreamp.xstage2.xm1.nsg13_lv_nmos[gds]/1e3
let bias_ok_v = v(bias_ok)
let rhigh_kohm = v(rhigh_node)/1e-6/1e3
echo "kelvin = $&kelvin"
echo "tail_na = $&tail_na"
echo "trim_total_na = $&trim_total_na"
echo "probe_nut_mv = $&probe_nut_mv"
echo "bias_na = $&bias_na"
echo "rb_kohm = $&rb_kohm"
echo "stage1_id_na = $&stage1_id_na"
echo "stage2_id_na = $&stage2_id_na"
echo "stage1_rl_kohm = $&stage1_rl_kohm"
echo "stage2_rl_kohm = $&stage2_rl_kohm"
echo "stage1_nut_mv = $&stage1_nut_mv"
echo "stage2_nut_mv = $&stage2_nut_mv"
echo "stage1_ro_kohm = $&stage1_ro_kohm"
echo "stage2_ro_kohm = $&stage2_ro_kohm"
echo "bias_ok_v = $&bias_ok_v"
echo "rhigh_kohm = $&rhigh_kohm"

* gain at the carrier, stage by stage
ac lin 1 125k 125k
let pins = v(inp) - v(inn)
let gain_gates = mag(v(xmultiplier.g1) - v(xmultiplier.g2))/mag(pins)
let input_coupler_loss = mag(v(xpreamp.coupled1_p) - v(xpreamp.coupled1_n))/mag(pins)
let stage1_gain = mag(v(xpreamp.stage1_p) - v(xpreamp.stage1_n))/mag(v(xpreamp.coupled1_p) - v(xpreamp.coupled1_n))
let coupler2_loss = mag(v(xpreamp.coupled2_p) - v(xpreamp.coupled2_n))/mag(v(xpreamp.stage1_p) - v(xpreamp.stage1_n))
let stage2_gain = mag(v(xpreamp.stage2_p) - v(xpreamp.stage2_n))/mag(v(xpreamp.coupled2_p) - v(xpreamp.coupled2_n))
let coupler3_loss = mag(v(xpreamp.coupled3_p) - v(xpreamp.coupled3_n))/mag(v(xpreamp.stage2_p) - v(xpreamp.stage2_n))
let follower_loss = mag(v(xmultiplier.g1) - v(xmultiplier.g2))/mag(v(xpreamp.coupled3_p) - v(xpreamp.coupled3_n))
echo "gain_gates = $&gain_gates"
echo "input_coupler_loss = $&input_coupler_loss"
echo "stage1_gain = $&stage1_gain"
echo "coupler2_loss = $&coupler2_loss"
echo "stage2_gain = $&stage2_gain"
echo "coupler3_loss = $&coupler3_loss"
echo "follower_loss = $&follower_loss"

* filter: differential current into the multiplier outputs
alter @vsig[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 1 1
let filter_dc_kohm = real(v(filtp, filtn))/1e3
echo "filter_dc_kohm = $&filter_dc_kohm"
ac lin 1 20k 20k
let response = v(filtp, filtn)
let filter_20k_real_kohm = real(response)/1e3
let filter_20k_imag_kohm = imag(response)/1e3
echo "filter_20k_real_kohm = $&filter_20k_real_kohm"
echo "filter_20k_imag_kohm = $&filter_20k_imag_kohm"

* multiplier, trim and filter noise at the comparator input
noise v(filtp, filtn) iinject dec 10 100 2meg
setplot previous
wrdata noise_multiplier.dat onoise_spectrum

* preamplifier and coil noise at the multiplier gates
alter @iinject[acmag] = 0
alter @vsig[acmag] = 1
noise v(xmultiplier.g1, xmultiplier.g2) vsig dec 10 1k 4meg
setplot previous
wrdata noise_gates.dat onoise_spectrum inoise_spectrum

* rhigh noise against 4kTR
alter @vsig[acmag] = 0
alter @irhigh[acmag] = 1
noise v(rhigh_node) irhigh dec 1 10k 100k
setplot previous
let rhigh_noise_nv = onoise_spectrum[0]*1e9
echo "rhigh_noise_nv = $&rhigh_noise_nv"
.endc
.end
