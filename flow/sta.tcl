# worst setup and hold slack of the routed seq at one Liberty corner
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
