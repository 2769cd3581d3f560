# Worst slacks of the routed chop controller at one Liberty corner
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CHOP_SDC)

puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
