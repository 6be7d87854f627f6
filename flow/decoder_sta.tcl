source $::env(DECODER_VARS)

# routed design with its extraction, timed against the project's own constraints
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack at each corner, in ns
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts [format "figure setup %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts [format "figure hold %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}

puts "figure antenna_nets [check_antennas]"

# logic cells, without fill and taps
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set type [[$inst getMaster] getType]
    if {$type ne "CORE_SPACER" && $type ne "CORE_WELLTAP"} {
        incr cells
    }
}
puts "figure cells $cells"
