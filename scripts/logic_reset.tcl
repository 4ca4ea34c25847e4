#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_reset.tcl  --  sequencer reset test in Icarus
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

proc usage {} {
    return -code error "usage: logic_reset.tcl ?-rtl FILE? ?-bench FILE? ?-out DIR?"
}

proc required_file {path} {
    if {![file isfile $path]} {
        return -code error "no such file: $path"
    }
    return [file normalize $path]
}

proc main {arguments} {
    global root env

    set options [dict create \
        -rtl   [file join $root rtl lirreg_sequencer.sv] \
        -bench [file join $root benches sequencer_reset.sv] \
        -out   [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_reset]}]]
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    set rtl    [required_file [dict get $options -rtl]]
    set bench  [required_file [dict get $options -bench]]
    set folder [file normalize [dict get $options -out]]
    file mkdir $folder
    set program [file join $folder sequencer_reset.vvp]
    file delete -force $program

    # compile
    # Any warning fails the test, because Icarus warns where it drops or
    # approximates a construct that the test relies on.
    if {[catch {exec iverilog -g2012 -Wall -s sequencer_reset -o $program $bench $rtl 2>@1} output]} {
        puts $output
        return -code error "iverilog failed"
    }
    if {[string trim $output] ne ""} {
        puts $output
        return -code error "iverilog warned"
    }

    # run
    set status [catch {exec vvp -n $program 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output
    if {$status} {
        return -code error "the reset test failed"
    }

    # figure, exactly once
    set found [regexp -all -line -inline {^unknown_outputs = (\d+)$} $output]
    if {[llength $found] != 2} {
        return -code error "the reset test printed [expr {[llength $found] / 2}] unknown_outputs lines, not one"
    }
    set unknown [lindex $found 1]
    if {$unknown != 0} {
        return -code error "$unknown outputs unknown after reset, and the test did not stop"
    }
    if {![regexp -line {^reset test passed: \d+ checks in \d+ states$} $output]} {
        return -code error "the reset test did not reach its end"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}
exit 0
