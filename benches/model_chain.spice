* Receiver's analog blocks with the logic's outputs held by sources
.include spice/preamp.spice
.include benches/coil.spice

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* coil at rest; vsig (AC, noise) and bsig (transient carrier) in series with it at INP
xcoil coil_p inn envelope coil amp=0
venvelope envelope 0 0
vsig inp carrier dc 0 ac 1
bsig carrier coil_p v=v(level)*sin(2*pi*125k*time)

* logic outputs through 1 kohm; the decks drive the *_drive nodes
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
rt5 t5_drive t5 1k
rthr thr_drive thr_a 1k
rcal cal_drive cal_a 1k
rhyst hyst_drive hyst_a 1k

* blocks as in the top cell, with meters on the multiplier's loads and the trim currents
vmeter_multiplier vdd vdd_multiplier 0
vmeter_trim_p trim_p mulp 0
vmeter_trim_n trim_n muln 0
xbias vdd 0 en enb nbias pbias vcm bias_ok vcm_follower bias
xpreamp inp inn gatep gaten vcm vcm_follower nbias pbias cal_a en enb vdd 0 preamp
xmultiplier gatep gaten gatep gaten mulp muln nbias en vdd_multiplier 0 multiplier
xtrim t0 t1 t2 t3 t4 t5 thr_a trim_p trim_n nbias en vdd 0 trim_dac
xlowpass mulp muln filtp filtn vdd 0 lowpass
xcomparator filtp filtn cmp hyst_a nbias pbias en vdd 0 comparator
xbuf_cmp cmp_load cmp vdd 0 sg13g2_buf_1

* wire loads as in the top cell
cw_gatep gatep 0 10f
cw_gaten gaten 0 10f
cw_mulp mulp 0 15f
cw_muln muln 0 15f
cw_filtp filtp 0 10f
cw_filtn filtn 0 10f
cw_nbias nbias 0 40f
cw_pbias pbias 0 30f
cw_vcm vcm 0 30f
cw_vcm_follower vcm_follower 0 10f
cw_en en 0 30f
cw_enb enb 0 30f
cw_cmp cmp 0 5f
