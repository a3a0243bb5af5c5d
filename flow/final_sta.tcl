# Worst slack of the routed, filled layout at the slow and fast corners,
# with the flow's extracted parasitics and the SDC's derates
set results $::env(SIKA_CAL_RESULTS)
set paths $::env(SIKA_CAL_PATHS)
read_db [file join $results 6_final.odb]

define_corners slow fast
read_liberty -corner slow $::env(SIKA_CAL_SLOW_LIB)
read_liberty -corner fast $::env(SIKA_CAL_FAST_LIB)

# The SPEF is read again after the SDC, whose output loads it would
# otherwise leave out
set spef [file join $results 6_final.spef]
read_spef $spef
set ::clock_tree_built 1
source $::env(SIKA_CAL_SDC)
read_spef $spef
set sta_recovery_removal_checks_enabled 1

# CONSTRAINTS AND PARASITICS
puts "==== check_setup"
check_setup -verbose
puts "==== annotation"
report_parasitic_annotation -report_unannotated

# WORST SLACK
foreach corner {slow fast} {
    puts "==== $corner max"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "==== $corner min"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# WORST PATHS
file delete $paths
foreach corner {slow fast} {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -group_path_count 3 \
            -format full_clock_expanded -digits 4 >> $paths
    }
}
puts "==== end"
