# Typical power of the routed logic

read_liberty $::env(FLOW_TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Toggle the comparator inputs on half the clocks, and hold PD and CAL low
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports {pd cal}] -activity 0 -duty 0

report_power -digits 6 > $::env(REPORTS_DIR)/6_power.rpt
