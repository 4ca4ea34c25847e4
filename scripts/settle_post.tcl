#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# settle_post.tcl  --  wake-up settling time and output peak
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc time_origin {folder arguments} {
    if {[llength $arguments] == 2} {
        return [measure::number [lindex $arguments 1] "t0"]
    }
    set path [file join $folder wake.t0]
    if {![file isfile $path]} {
        return -code error "no time origin: give it as the second argument or in $path"
    }
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 1} {
        return -code error "$path must hold exactly one number, not [llength $words] words"
    }
    measure::number [lindex $words 0] "$path: t0"
}

proc main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        return -code error "usage: settle_post.tcl DIR ?T0_SECONDS?"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        return -code error "no such folder: $folder"
    }
    set t0 [time_origin $folder $arguments]

    # output waveform
    set data [measure::read_wrdata [file join $folder wake.dat]]
    if {[dict get $data scale] ne "time"} {
        return -code error "wake.dat: scale is [dict get $data scale], not time"
    }
    set names [dict get $data names]
    if {"v(vout)" in $names} {
        set output v(vout)
    } elseif {[llength $names] == 1} {
        set output [lindex $names 0]
    } else {
        return -code error "wake.dat holds [join $names {, }] and no v(vout)"
    }
    set times [dict get $data x]
    set values [measure::vector $data $output real]

    # settling and peak after t0
    set settle [measure::settling $times $values $t0]
    set extremes [measure::extremes $times $values $t0 [lindex $times end]]

    report t_wake_us   [expr {1e6 * [dict get $settle time]}]
    report vout_peak_v [dict get $extremes peak]
}

if {[catch {main $argv} message]} {
    puts stderr "settle_post: $message"
    exit 1
}
