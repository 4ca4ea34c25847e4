#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_flow.tcl  --  sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here flow_figures.tcl]

set stages {synth floorplan place cts route finish}

proc report {name value} {
    puts [format "%s = %s" $name $value]
}

proc main {arguments} {
    global env here root stages

    # ---- folders ------------------------------------------------------------------
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {![llength $arguments] && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        return -code error "usage: logic_flow.tcl \[DIR\] (or SIGNOFF_DIR set)"
    }
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        return -code error "FLOW_HOME does not hold the OpenROAD flow"
    }
    set folder [file normalize $folder]
    set work   [file join $folder flow]
    file delete -force $work
    file mkdir $work

    set design  lirreg_sequencer
    set results [file join $work results ihp-sg13g2 $design base]
    set logs    [file join $work logs ihp-sg13g2 $design base]
    set config  [file join $root flow config.mk]

    # ---- flow ---------------------------------------------------------------------
    set env(OMP_NUM_THREADS) 1
    set started [clock milliseconds]
    foreach stage $stages {
        set log [file join $folder flow_$stage.log]
        set begun [clock milliseconds]
        if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
                         NUM_CORES=2 $stage >& $log}]} {
            return -code error "flow stage $stage failed, see $log"
        }
        puts [format "flow stage %-9s %6.1f s" $stage [expr {([clock milliseconds] - $begun) / 1000.0}]]
    }
    puts [format "flow total %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # ---- timing at each corner ------------------------------------------------------
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set env(FLOW_RESULTS) $results
    set env(FLOW_REPORTS) $folder
    set env(SLOW_LIB)     [file join $platform sg13g2_stdcell_slow_1p08V_125C.lib]
    set env(FAST_LIB)     [file join $platform sg13g2_stdcell_fast_1p32V_m40C.lib]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            return -code error "the flow left no $name"
        }
    }
    set log [file join $folder sta.log]
    file delete {*}[glob -nocomplain -directory $folder {setup_*.rpt} {hold_*.rpt}]
    if {[catch {exec openroad -exit -no_init -no_splash [file join $here flow_sta.tcl] >& $log}]} {
        return -code error "timing run failed, see $log"
    }

    set setup {}
    set hold  {}
    foreach corner {slow fast} {
        foreach check {setup hold} {
            set slack [flow_figures::end_slack \
                [flow_figures::read_text [file join $folder ${check}_$corner.rpt]]]
            lappend $check $corner $slack
            puts "$check slack at $corner: $slack ns"
        }
    }

    # ---- cross-check against the flow's own worst over both corners -----------------
    # The listings round to 1 ps. A larger gap means a listing was misread.
    set metrics [flow_figures::read_text [file join $logs 6_report.json]]
    foreach check {setup hold} {
        set ours  [flow_figures::worst [set $check]]
        set flows [flow_figures::flow_worst $metrics $check]
        puts "$check slack worst of both: $ours ns, flow's own $flows ns"
        if {abs($ours - $flows) > 0.01} {
            return -code error "$check slack $ours ns differs from the flow's $flows ns"
        }
    }

    # ---- routing ------------------------------------------------------------------
    set violations [flow_figures::route_violations \
        [flow_figures::read_text [file join $logs 5_2_route.json]]]

    # ---- figures ------------------------------------------------------------------
    report setup_slack_ns   [flow_figures::worst $setup]
    report hold_slack_ns    [flow_figures::worst $hold]
    report route_violations $violations
}

if {[catch {main $argv} message]} {
    puts stderr "logic_flow.tcl: $message"
    exit 1
}
exit 0
