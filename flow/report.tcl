# DESIGN AND CORNERS
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# PARASITICS
# The stock flow writes one SPEF: OpenRCX extracts the routed design with the platform's
# rules, which hold a single RC model. Read without a corner, it annotates both timing
# corners, so slow and fast differ in their cell libraries and derates, not in their wiring.
read_spef $::env(FLOW_RESULTS)/6_final.spef
puts "ANNOTATION BEGIN"
report_parasitic_annotation -report_unannotated
puts "ANNOTATION END"

# Clock-tree dummy loads (clkload*) leave their outputs on no net, which no SPEF can annotate.
puts "NO NET BEGIN"
foreach instance [get_cells *] {
    foreach pin [get_pins -quiet -of_objects $instance] {
        # get_nets gives the string NULL, not an empty list, for a pin on no net
        if {[get_property $pin direction] == "output"
                && [get_nets -quiet -of_objects $pin] in {NULL {}}} {
            puts [get_full_name $pin]
        }
    }
}
puts "NO NET END"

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
