#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop_post.tcl  --  phase margin from Middlebrook injection data
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The slow loop through the filtered adaptive shares raises the gain below a
# few kHz; the amplifier's own pole is read on the plateau above it.
set plateau_hz 20e3

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        return -code error "usage: loop_post.tcl DIR"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        return -code error "no such folder: $folder"
    }

    # loop gain
    set data [measure::read_wrdata [file join $folder middlebrook.dat]]
    if {[dict get $data scale] ne "frequency"} {
        return -code error "middlebrook.dat: scale is [dict get $data scale], not frequency"
    }
    set loop [measure::middlebrook [measure::vector $data tv complex] [measure::vector $data ti complex]]
    set margin [measure::loop_margin [dict get $data x] $loop]

    # amplifier, when the bench wrote it
    set path [file join $folder amp.dat]
    set amplifier {}
    if {[file exists $path]} {
        set data [measure::read_wrdata $path]
        if {[dict get $data scale] ne "frequency"} {
            return -code error "amp.dat: scale is [dict get $data scale], not frequency"
        }
        set frequencies [dict get $data x]
        set response [measure::vector $data av complex]
        set amplifier [measure::slow_loop $frequencies $response $::plateau_hz]
    } else {
        puts stderr "loop_post: no amp.dat in $folder, so the amplifier figures are not printed"
    }

    # figures are printed only once all of them exist
    report pm_deg       [dict get $margin pm_deg]
    report fc_hz        [dict get $margin fc_hz]
    report loop_gain_db [dict get $margin gain_db]
    if {[llength $amplifier]} {
        report a_dc_db       [dict get $amplifier dc_db]
        report a_plateau_db  [dict get $amplifier plateau_db]
        report fa_hz         [dict get $amplifier fa_hz]
        report adaptive_loop [dict get $amplifier loop]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loop_post: $message"
    exit 1
}
