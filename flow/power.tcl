# Typical power of the routed logic

read_liberty $::env(FLOW_TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Take every pin's switching from the gate-level record of conversions
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation > $::env(REPORTS_DIR)/6_activity.rpt

report_power -digits 6 > $::env(REPORTS_DIR)/6_power.rpt
