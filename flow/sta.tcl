# worst setup and hold slack of the routed sequencer at one corner
foreach name {LIBERTY ODB SDC SPEF REPORT} {
    if {![info exists ::env(FLOW_STA_$name)]} {
        puts stderr "FLOW_STA_$name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_STA_LIBERTY)
read_db $::env(FLOW_STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_STA_SDC)
read_spef $::env(FLOW_STA_SPEF)

# every endpoint must be constrained
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(FLOW_STA_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(FLOW_STA_REPORT)
