# corner_sta: the routed sequencer at one corner alone (openroad; env CORNER, LIB, RESULTS, OUT)
set corner $::env(CORNER)

# routed design, this corner's Liberty, extracted wiring
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(OUT)/$corner.spef
read_spef $::env(OUT)/$corner.spef

# constraints as after the tree
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(OUT)/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(OUT)/${corner}_hold.rpt
check_setup -verbose > $::env(OUT)/${corner}_check_setup.rpt
puts "CORNER $corner setup [format %.4f [sta::worst_slack -max]]"
puts "CORNER $corner hold [format %.4f [sta::worst_slack -min]]"
