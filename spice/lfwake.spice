* LF wake-up receiver, top cell

.subckt lfwake VDD VDDD VSS INP INN EN CLK CAL_BYPASS DATA READY

* bias, preamplifier, squarer, trim, filter, comparator
xbias VDD VSS EN_A ENB NBIAS PBIAS VCM BIAS_OK VCM_FOLLOWER bias
xpreamp INP INN GATEP GATEN VCM VCM_FOLLOWER NBIAS PBIAS CAL_A EN_A ENB VDD VSS preamp
xmultiplier GATEP GATEN GATEP GATEN MULP MULN NBIAS EN_A VDD VSS multiplier
xtrim TRIM0_A TRIM1_A TRIM2_A TRIM3_A TRIM4_A THR_A MULP MULN NBIAS EN_A VDD VSS trim_dac
xlowpass MULP MULN FILTP FILTN VDD VSS lowpass
xcomparator FILTP FILTN CMP HYST_A NBIAS PBIAS EN_A VDD VSS comparator

* enable to the analog blocks
xbuf_en EN_A EN VDD VSS sg13g2_buf_2

* estimated wire loads between blocks
cw_gatep GATEP VSS 10f
cw_gaten GATEN VSS 10f
cw_mulp MULP VSS 15f
cw_muln MULN VSS 15f
cw_filtp FILTP VSS 10f
cw_filtn FILTN VSS 10f
cw_nbias NBIAS VSS 40f
cw_pbias PBIAS VSS 30f
cw_vcm VCM VSS 30f
cw_vcm_follower VCM_FOLLOWER VSS 10f
cw_en EN_A VSS 30f
cw_enb ENB VSS 30f
cw_cmp CMP VSS 5f

* logic supply switched off in power-down, outputs clamped low
xlogic_switch VDDD VDD_LOGIC EN READY HYST_A THR_A CAL_A TRIM4_A TRIM3_A TRIM2_A TRIM1_A TRIM0_A VSS
+ logic_switch
* estimated n-well and rail load of the routed logic
cw_vdd_logic VDD_LOGIC VSS 500f

* logic inputs; the clock reaches no analog block, so it enters its bridge directly and its own
* input cell is in the routed logic
xbuf_enable EN_D EN VDD_LOGIC VSS sg13g2_buf_1
xbuf_bias_ok BIAS_OK_D BIAS_OK VDD_LOGIC VSS sg13g2_buf_1
xbuf_cmp CMP_D CMP VDD_LOGIC VSS sg13g2_buf_1
xbuf_bypass BYPASS_D CAL_BYPASS VDD_LOGIC VSS sg13g2_buf_1
aadc [BYPASS_D CMP_D BIAS_OK_D EN_D CLK] [bypass_b cmp_b bias_ok_b en_b clk_b] lfwake_to_logic
* one switching level: an unknown band between two levels reads as a second clock edge in the logic
.model lfwake_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* calibration logic; the deck defines lfwake_logic, since the compiled logic's path is the project's
acalibration [bypass_b cmp_b bias_ok_b en_b clk_b]
+ [ready_b hyst_b thr_b cal_b trim4_b trim3_b trim2_b trim1_b trim0_b] lfwake_logic

* logic outputs
adac [ready_b hyst_b thr_b cal_b trim4_b trim3_b trim2_b trim1_b trim0_b]
+ [READY_D HYST_D THR_D CAL_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D] lfwake_from_logic
.model lfwake_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
xbuf_ready READY READY_D VDD_LOGIC VSS sg13g2_buf_2
xbuf_hyst HYST_A HYST_D VDD_LOGIC VSS sg13g2_buf_1
xbuf_thr THR_A THR_D VDD_LOGIC VSS sg13g2_buf_1
xbuf_cal CAL_A CAL_D VDD_LOGIC VSS sg13g2_buf_2
xbuf_trim4 TRIM4_A TRIM4_D VDD_LOGIC VSS sg13g2_buf_1
xbuf_trim3 TRIM3_A TRIM3_D VDD_LOGIC VSS sg13g2_buf_1
xbuf_trim2 TRIM2_A TRIM2_D VDD_LOGIC VSS sg13g2_buf_1
xbuf_trim1 TRIM1_A TRIM1_D VDD_LOGIC VSS sg13g2_buf_1
xbuf_trim0 TRIM0_A TRIM0_D VDD_LOGIC VSS sg13g2_buf_1

* data output
xbuf_data DATA CMP VDDD VSS sg13g2_buf_2

.ends lfwake

* supply switch of the calibration logic, its gate drive always on
.subckt logic_switch VDDD VDD_LOGIC EN READY HYST THR CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
xsleep SLEEP EN VDDD VSS sg13g2_inv_1
* header: at L 0.3u a quarter of L 0.13u's off current per on conductance; 4.7 nA off at ff,
* 105 C, and 1.2 kohm on at slow, which refills the decoupling in about 10 ns
XMheader VDD_LOGIC SLEEP VDDD VDDD sg13_lv_pmos w=4u l=0.3u ng=4 m=1
* Each clock edge takes up to 1.2 pC, much of it in a spike about 0.1 ns wide that no small header
* can follow, so decoupling capacitors carry it: 8.4 pF keeps the dip below 100 mV at ff, 1.32 V.
* Two 53 um squares fit side by side over the routed logic (117 um square).
XCdecouple1 VDD_LOGIC VSS cap_cmim w=53u l=53u m=1
XCdecouple2 VDD_LOGIC VSS cap_cmim w=53u l=53u m=1
* output clamps: minimum size, they sink only the unpowered buffers' leakage
XMclamp_ready READY SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_hyst HYST SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_thr THR SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_cal CAL SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_trim4 TRIM4 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_trim3 TRIM3 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_trim2 TRIM2 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_trim1 TRIM1 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMclamp_trim0 TRIM0 SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends logic_switch
