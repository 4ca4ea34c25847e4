#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop_post.tcl  --  phase margin from Middlebrook injection data
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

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
    set amplifier [file join $folder amp.dat]
    set gain {}
    if {[file exists $amplifier]} {
        set data [measure::read_wrdata $amplifier]
        if {[dict get $data scale] ne "frequency"} {
            return -code error "amp.dat: scale is [dict get $data scale], not frequency"
        }
        set gain [measure::corner_frequency [dict get $data x] [measure::vector $data av complex]]
    } else {
        puts stderr "loop_post: no amp.dat in $folder, so a_db and fa_hz are not printed"
    }

    # figures are printed only once all of them exist
    report pm_deg       [dict get $margin pm_deg]
    report fc_hz        [dict get $margin fc_hz]
    report loop_gain_db [dict get $margin gain_db]
    if {[llength $gain]} {
        report a_db  [dict get $gain gain_db]
        report fa_hz [dict get $gain f3db_hz]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loop_post: $message"
    exit 1
}
