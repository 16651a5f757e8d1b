# DESIGN AND CORNERS
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow extracts one RC set; it annotates both corners.
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(MOCVF_SDC)

# CHECKS
puts "CHECK_SETUP BEGIN"
check_setup -verbose
puts "CHECK_SETUP END"
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
    set scene [sta::find_scene $corner]
    puts [format "SLACK %s setup %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts [format "SLACK %s hold %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
