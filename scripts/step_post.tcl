#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# step_post.tcl  --  settling to 1 mV after each load edge
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Settling of the output within band of its value at the end of the window
# that starts at the edge and ends at the next one.
proc edge_settling {times values start stop band} {
    lassign [measure::window $times $values $start $stop] cut_times cut_values
    set final [measure::final_value $cut_times $cut_values]
    dict get [measure::settling $cut_times $cut_values $start -final $final -band $band] time
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        return -code error "usage: step_post.tcl DIR"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        return -code error "no such folder: $folder"
    }
    set data [measure::read_wrdata [file join $folder step.dat]]
    if {[dict get $data scale] ne "time"} {
        return -code error "step.dat: scale is [dict get $data scale], not time"
    }
    set times [dict get $data x]
    set values [measure::vector $data v(vout) real]

    # edges of step.sp
    set rise [edge_settling $times $values 300e-6 400e-6 1e-3]
    set fall [edge_settling $times $values 400e-6 600e-6 1e-3]

    report settle_rise_us [expr {1e6 * $rise}]
    report settle_fall_us [expr {1e6 * $fall}]
}

if {[catch {main $argv} message]} {
    puts stderr "step_post: $message"
    exit 1
}
