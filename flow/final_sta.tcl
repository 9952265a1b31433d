# Final timing of the routed decoder
set results $::env(DECODER_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Read the constraints as they stand after the tree
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
set_propagated_clock [all_clocks]

# Report the worst slacks at each corner
foreach corner {slow fast} {
    puts "result setup_slack $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "result hold_slack $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
report_checks -path_delay min_max -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Name every pin that BIT reaches
foreach pin [get_pins -of_objects [get_nets BIT]] {
    set cell [get_cells -of_objects $pin]
    puts "result bit_load [get_full_name $pin] [get_property $pin direction] [get_property $cell ref_name]"
}

# Report BIT's setup check at the slow corner
puts "result bit_path begin"
report_checks -from [get_ports BIT] -path_delay max -scenes slow -digits 4 -format full_clock_expanded
puts "result bit_path end"

# Count the logic cells, leaving out taps, fillers and decaps
set logic 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr logic }
}
puts "result logic_cells $logic"

# Count antenna violations on the final layout
puts "result antenna_violations [check_antennas]"
