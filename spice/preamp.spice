* LF wake-up receiver preamplifier
.subckt preamp INP INN OUTP OUTN VCM VCM_FOLLOWER NBIAS PBIAS CAL EN ENB VDD VSS
xinput INP INN coupled1_p coupled1_n VCM CAL VDD VSS input_coupler
xstage1 coupled1_p coupled1_n stage1_p stage1_n NBIAS EN VDD VSS gain_stage1
xcoupler2 stage1_p stage1_n coupled2_p coupled2_n VCM CAL VDD VSS coupler
xstage2 coupled2_p coupled2_n stage2_p stage2_n NBIAS EN VDD VSS gain_stage2
* the last coupler holds the followers lower: room for the multiplier core at 105 C
xcoupler3 stage2_p stage2_n coupled3_p coupled3_n VCM_FOLLOWER CAL VDD VSS coupler
xfollower coupled3_p coupled3_n OUTP OUTN PBIAS ENB VDD VSS follower

* estimated wire loads between the cells
cwire1p coupled1_p VSS 10f
cwire1n coupled1_n VSS 10f
cwire2p stage1_p VSS 10f
cwire2n stage1_n VSS 10f
cwire3p coupled2_p VSS 10f
cwire3n coupled2_n VSS 10f
cwire4p stage2_p VSS 10f
cwire4n stage2_n VSS 10f
cwire5p coupled3_p VSS 10f
cwire5n coupled3_n VSS 10f
.ends preamp
