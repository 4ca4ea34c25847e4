#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop_post.tcl  --  phase margins from Middlebrook injection data
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The slow loop through the filtered adaptive shares raises the gain below a
# few kHz; the amplifier's own pole is read on the plateau above it.
set plateau_hz 20e3

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Each response file the bench writes, checked for a frequency scale
proc response {folder name} {
    set data [measure::read_wrdata [file join $folder $name]]
    if {[dict get $data scale] ne "frequency"} {
        return -code error "$name: scale is [dict get $data scale], not frequency"
    }
    return $data
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        return -code error "usage: loop_post.tcl DIR"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        return -code error "no such folder: $folder"
    }

    # Open-loop poles at the divider break, from the amplifier with that
    # break open; the read fails without it rather than assume none.
    set data [response $folder amp.dat]
    set frequencies [dict get $data x]
    set gain [measure::vector $data av complex]
    set poles [measure::open_loop_poles $frequencies $gain]
    set amplifier [measure::slow_loop $frequencies $gain $::plateau_hz]

    # divider break
    set data [response $folder middlebrook.dat]
    set loop [measure::middlebrook [measure::vector $data tv complex] [measure::vector $data ti complex]]
    set margin [measure::loop_margin [dict get $data x] $loop $poles]

    # Gate break: every loop through the pass gate is open there, so it has
    # no open-loop right-half-plane pole.
    set data [response $folder gate.dat]
    set loop [measure::middlebrook [measure::vector $data gv complex] [measure::vector $data gi complex]]
    set gate [measure::loop_margin [dict get $data x] $loop 0]

    # figures are printed only once all of them exist
    report pm_deg          [dict get $margin pm_deg]
    report fc_hz           [dict get $margin fc_hz]
    report loop_gain_db    [dict get $margin gain_db]
    report open_loop_poles $poles
    report pm_gate_deg     [dict get $gate pm_deg]
    report fc_gate_hz      [dict get $gate fc_hz]
    report a_dc_db         [dict get $amplifier dc_db]
    report a_plateau_db    [dict get $amplifier plateau_db]
    report fa_hz           [dict get $amplifier fa_hz]
    report adaptive_loop   [dict get $amplifier loop]
}

if {[catch {main $argv} message]} {
    puts stderr "loop_post: $message"
    exit 1
}
