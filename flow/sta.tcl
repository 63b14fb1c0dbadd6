# Routed block at one Liberty corner: slack with the 5% derate, then leakage in power-down
read_db $final_odb
read_liberty $liberty
read_sdc $constraints
read_spef $final_spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -violators

# power-down state from the routed netlist's own simulation
read_vcd -scope powerdown_tb/dut $powerdown_vcd
report_activity_annotation -report_unannotated
report_power -digits 4
report_power -format json > $power_json
