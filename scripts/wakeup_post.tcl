#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# wakeup_post.tcl  --  wake-up settling, then the stress record
# ------------------------------------------------------------------------------

# Both scripts run even when the first fails, so a run that settles badly still
# prints its stress figures. The exit status is that of the worse.

proc main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        puts stderr "wakeup_post: usage: wakeup_post.tcl DIR ?T0_SECONDS?"
        return 1
    }
    set here  [file dirname [file normalize [info script]]]
    set shell [info nameofexecutable]
    set status 0
    foreach command [list \
            [list settle_post.tcl {*}$arguments] \
            [list stress_post.tcl [lindex $arguments 0]]] {
        set script [file join $here [lindex $command 0]]
        if {[catch {exec $shell $script {*}[lrange $command 1 end] >@ stdout 2>@ stderr}]} {
            set status 1
        }
    }
    return $status
}

exit [main $argv]
