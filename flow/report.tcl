# Worst setup and hold slack of the routed register at each flow corner, from the final extraction

read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts "slack $corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts "slack $corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
