# Worst slack of the routed counter at each library corner, from its extracted wiring
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# An unclocked input or an untimed endpoint would leave paths out of the slack.
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
puts "== constraints"
if {$problems ne ""} {
    puts $problems
}

set paths $::env(REPORTS_DIR)/counter_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        puts "== $corner $check"
        report_checks -path_delay $check -scenes $corner -format slack_only -digits 4
        report_checks -path_delay $check -scenes $corner -group_path_count 3 -digits 4 >> $paths
    }
}
puts "== end"
