# The routed design's power with the typical library (1.2 V, 25 C), for the supply current row.
read_liberty $::env(ADC_TYP_LIB)
read_db $::env(ADC_RESULTS)/6_final.odb
read_sdc $::env(ADC_RESULTS)/6_final.sdc
read_spef $::env(ADC_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
source $::env(ADC_ROOT)/flow/activity.tcl
report_power > $::env(ADC_POWER_REPORT)
