* LF wake-up receiver, top cell

.subckt lfwake VDD VDDD VSS INP INN EN CLK CAL_BYPASS DATA READY

* bias, preamplifier, squarer, trim, filter, comparator
xbias VDD VSS EN_A ENB NBIAS PBIAS VCM BIAS_OK VCM_FOLLOWER bias
xpreamp INP INN GATEP GATEN VCM VCM_FOLLOWER NBIAS PBIAS CAL_A EN_A ENB VDD VSS preamp
xmultiplier GATEP GATEN GATEP GATEN MULP MULN NBIAS EN_A VDD VSS multiplier
xtrim TRIM0_A TRIM1_A TRIM2_A TRIM3_A TRIM4_A TRIM5_A THR_A MULP MULN NBIAS EN_A VDD VSS trim_dac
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

* logic inputs; the clock reaches no analog block, so it enters its bridge directly and its own
* input cell is in the routed logic
xbuf_enable EN_D EN VDDD VSS sg13g2_buf_1
xbuf_bias_ok BIAS_OK_D BIAS_OK VDDD VSS sg13g2_buf_1
xbuf_cmp CMP_D CMP VDDD VSS sg13g2_buf_1
xbuf_bypass BYPASS_D CAL_BYPASS VDDD VSS sg13g2_buf_1
aadc [BYPASS_D CMP_D BIAS_OK_D EN_D CLK] [bypass_b cmp_b bias_ok_b en_b clk_b] lfwake_to_logic
* one switching level: an unknown band between two levels reads as a second clock edge in the logic
.model lfwake_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* calibration logic; the deck defines lfwake_logic, since the compiled logic's path is the project's
acalibration [bypass_b cmp_b bias_ok_b en_b clk_b]
+ [ready_b hyst_b thr_b cal_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b] lfwake_logic

* logic outputs
adac [ready_b hyst_b thr_b cal_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b]
+ [READY_D HYST_D THR_D CAL_D TRIM5_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D] lfwake_from_logic
.model lfwake_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
xbuf_ready READY READY_D VDDD VSS sg13g2_buf_2
xbuf_hyst HYST_A HYST_D VDDD VSS sg13g2_buf_1
xbuf_thr THR_A THR_D VDDD VSS sg13g2_buf_1
xbuf_cal CAL_A CAL_D VDDD VSS sg13g2_buf_2
xbuf_trim5 TRIM5_A TRIM5_D VDDD VSS sg13g2_buf_1
xbuf_trim4 TRIM4_A TRIM4_D VDDD VSS sg13g2_buf_1
xbuf_trim3 TRIM3_A TRIM3_D VDDD VSS sg13g2_buf_1
xbuf_trim2 TRIM2_A TRIM2_D VDDD VSS sg13g2_buf_1
xbuf_trim1 TRIM1_A TRIM1_D VDDD VSS sg13g2_buf_1
xbuf_trim0 TRIM0_A TRIM0_D VDDD VSS sg13g2_buf_1

* data output
xbuf_data DATA CMP VDDD VSS sg13g2_buf_2

.ends lfwake
