set results $::env(FLOW_RESULTS)
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $cells/sky130_fd_sc_hd__ss_n40C_1v44.lib
read_liberty -corner fast $cells/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_sdc $::env(PROJECT_ROOT)/flow/flip_sequencer.sdc
set_propagated_clock [all_clocks]

# the kit's extraction rules have one corner, so both corners read the same parasitics
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

check_setup -verbose
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 3
    report_checks -path_delay min -corner $corner -group_path_count 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $corner
}

foreach corner {slow fast} {
    puts [format "slack setup %s %.4f" $corner [worst_slack -max -corner $corner]]
    puts [format "slack hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}
puts "antenna_violations [check_antennas]"
