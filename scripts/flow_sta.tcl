# ------------------------------------------------------------------------------
# flow_sta.tcl  --  per-corner setup and hold of the routed sequencer
# ------------------------------------------------------------------------------

# Runs in openroad. FLOW_RESULTS names the flow's results folder, FLOW_REPORTS
# the folder for the listings, SLOW_LIB and FAST_LIB the corners' Liberty.

foreach name {FLOW_RESULTS FLOW_REPORTS SLOW_LIB FAST_LIB} {
    if {![info exists ::env($name)]} {
        puts stderr "flow_sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# ---- design and corners -------------------------------------------------------
# report_worst_slack -corner stops with STA-0562 in this OpenSTA, so each scene
# is listed with report_checks and its slack read from the listing.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db   [file join $results 6_final.odb]
read_sdc  [file join $results 6_final.sdc]
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# ---- listings -----------------------------------------------------------------
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        report_checks -scenes $corner -path_delay $delay -format end -group_path_count 1 -digits 3 \
            > [file join $reports ${check}_$corner.rpt]
        report_checks -scenes $corner -path_delay $delay -fields {slew cap} -digits 3 \
            > [file join $reports ${check}_${corner}_path.rpt]
    }
}
exit 0
