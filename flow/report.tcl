# Slack and violations of the routed counter
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_PLATFORM)

# Load both Liberty corners and the routed design
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Apply the 5% derate whatever the written SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and slacks at each corner
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
    puts "figure slack $corner setup [worst_slack -corner $corner -max]"
    puts "figure slack $corner hold [worst_slack -corner $corner -min]"
}

# List slew, capacitance and fanout violators
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Check antennas on the routed wires
check_antennas -verbose
