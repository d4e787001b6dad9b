# Routed timing at one corner

read_db $::env(COUNTER_ODB)
read_liberty $::env(COUNTER_LIBERTY)
read_spef $::env(COUNTER_SPEF)

# Constraints as signed off, clocks through the built tree
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# Stop if the Gray bound matched no synchroniser pin, because the crossing would then lose its bound
if {[llength [get_pins gray_meta*/D]] == 0} {
    error "no gray_meta*/D pins for the Gray bound"
}

# Report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
