# ------------------------------------------------------------------------------
# small_step.test  --  tests of the small load-step post script
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scripts [file join $root scripts]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] small_step_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $scripts small_step_post.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc fresh_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run the post script; returns {exit-code stdout stderr}
proc run_post {args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::scripts small_step_post.tcl] {*}$args \
            > $output 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set texts {}
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    list $code {*}$texts
}

# Lines "name = number" into a dict; any other line is an error
proc figures {output} {
    set found {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return -code error "not a figure line: $line"
        }
        dict set found $name [measure::number $value]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

# Output at time t for one edge at start: a 1 us ramp of size excursion in
# direction from before, then an exponential tail with time constant tau to
# after. With an overshoot fraction, the output first runs on in 10 us past
# after by overshoot * excursion, and the tail falls back from there. The
# output is inside 10 % of the excursion from
#   1 us + tau ln(|before + direction excursion - after| / (0.1 excursion))
# without overshoot, and from 11 us + tau ln(overshoot / 0.1) with it.
proc edge_value {t start before after excursion direction tau overshoot} {
    set x [expr {$t - $start}]
    set extreme [expr {$before + $direction * $excursion}]
    if {$x < 1e-6} {
        return [expr {$before + $direction * $excursion * $x / 1e-6}]
    }
    if {$overshoot == 0.0} {
        return [expr {$after + ($extreme - $after) * exp(-($x - 1e-6) / $tau)}]
    }
    set past [expr {$after - $direction * $overshoot * $excursion}]
    if {$x < 11e-6} {
        return [expr {$extreme + ($past - $extreme) * ($x - 1e-6) / 10e-6}]
    }
    expr {$after + ($past - $after) * exp(-($x - 11e-6) / $tau)}
}

# small_step.dat and small_step.edges as the bench writes them, 0.1 us apart.
# The rise dips by dip from 1.2 V and settles static higher, the fall peaks
# by peak and settles back to 1.2 V.
proc step_record {folder args} {
    set options [dict merge {
        -dip 0.6e-3 -static -0.2e-3 -rise_tau 32e-6 -rise_overshoot 0.0
        -peak 0.5e-3 -fall_tau 20e-6 -fall_overshoot 0.0
        -rise 100e-6 -fall 400e-6 -stop 700e-6 -drift 0.0
    } $args]
    dict with options {}
    set low 1.2
    set high [expr {$low + ${-static}}]
    set lines [list " time            v(vout)        "]
    set count [expr {int(round(${-stop} / 1e-7))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 1e-7}]
        if {$t < ${-rise}} {
            set v [expr {$low + ${-drift} * ($t - ${-rise})}]
        } elseif {$t < ${-fall}} {
            set v [edge_value $t ${-rise} $low $high ${-dip} -1 ${-rise_tau} ${-rise_overshoot}]
        } else {
            set v [edge_value $t ${-fall} $high $low ${-peak} 1 ${-fall_tau} ${-fall_overshoot}]
        }
        lappend lines [format " %.8e  %.10e " $t $v]
    }
    write_file [file join $folder small_step.dat] "[join $lines \n]\n"
    write_file [file join $folder small_step.edges] "${-rise} ${-fall}\n"
    return $folder
}

proc post_figures {folder} {
    lassign [run_post $folder] code output errors
    if {$code != 0} {
        return -code error "exit $code: $errors"
    }
    figures $output
}

# ------------------------------------------------------------------------------
# Known records
# ------------------------------------------------------------------------------

test small_step-1.1 {dip, static error and exponential tails of known size} -body {
    set found [post_figures [step_record [fresh_folder known]]]
    list [dict keys $found] \
        [near [dict get $found dip_mv] 0.6 1e-3] \
        [near [dict get $found static_error_mv] -0.2 1e-3] \
        [near [dict get $found settle_rise_us] [expr {1 + 32 * log(0.4 / 0.06)}] 0.5] \
        [near [dict get $found peak_mv] 0.5 1e-3] \
        [near [dict get $found settle_fall_us] [expr {1 + 20 * log(0.3 / 0.05)}] 0.5] \
        [near [dict get $found settle_us] [dict get $found settle_rise_us] 0.0] \
        [near [dict get $found overshoot_rise] 0.0 2e-3] [near [dict get $found overshoot_fall] 0.0 2e-3] \
        [near [dict get $found tail_overshoot] 0.0 2e-3]
} -result {{dip_mv static_error_mv settle_rise_us overshoot_rise peak_mv settle_fall_us overshoot_fall settle_us tail_overshoot} 1 1 1 1 1 1 1 1 1}

test small_step-1.2 {tail past the level before the step: static error positive} -body {
    set found [post_figures [step_record [fresh_folder above] -static 0.1e-3]]
    list [near [dict get $found static_error_mv] 0.1 1e-3] \
        [near [dict get $found settle_rise_us] [expr {1 + 32 * log(0.7 / 0.06)}] 0.5] \
        [near [dict get $found settle_fall_us] [expr {1 + 20 * log(0.6 / 0.05)}] 0.5] \
        [near [dict get $found dip_mv] 0.6 1e-3] [near [dict get $found peak_mv] 0.5 1e-3]
} -result {1 1 1 1 1}

test small_step-1.3 {tail that overshoots after the dip} -body {
    set found [post_figures [step_record [fresh_folder over] -rise_overshoot 0.25]]
    list [near [dict get $found overshoot_rise] 0.25 2e-3] \
        [near [dict get $found tail_overshoot] 0.25 2e-3] \
        [near [dict get $found settle_rise_us] [expr {11 + 32 * log(2.5)}] 0.5] \
        [near [dict get $found overshoot_fall] 0.0 2e-3] [near [dict get $found dip_mv] 0.6 1e-3]
} -result {1 1 1 1 1}

test small_step-1.4 {tail that overshoots below after the peak} -body {
    set found [post_figures [step_record [fresh_folder under] -fall_overshoot 0.3]]
    list [near [dict get $found overshoot_fall] 0.3 2e-3] \
        [near [dict get $found settle_fall_us] [expr {11 + 20 * log(3.0)}] 0.5] \
        [near [dict get $found overshoot_rise] 0.0 2e-3]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# The worse edge, in both orders
# ------------------------------------------------------------------------------

test small_step-2.1 {slower fall sets the settling time} -body {
    set found [post_figures [step_record [fresh_folder slowfall] -rise_tau 10e-6 -fall_tau 40e-6]]
    list [near [dict get $found settle_rise_us] [expr {1 + 10 * log(0.4 / 0.06)}] 0.5] \
        [near [dict get $found settle_us] [expr {1 + 40 * log(6.0)}] 0.5]
} -result {1 1}

test small_step-2.2 {slower rise sets the settling time} -body {
    set found [post_figures [step_record [fresh_folder slowrise] -rise_tau 40e-6 -fall_tau 10e-6]]
    list [near [dict get $found settle_fall_us] [expr {1 + 10 * log(6.0)}] 0.5] \
        [near [dict get $found settle_us] [expr {1 + 40 * log(0.4 / 0.06)}] 0.5]
} -result {1 1}

test small_step-2.3 {larger overshoot on the rise, then on the fall} -body {
    set first [post_figures [step_record [fresh_folder overrise] -rise_overshoot 0.3 -fall_overshoot 0.15]]
    set second [post_figures [step_record [fresh_folder overfall] -rise_overshoot 0.15 -fall_overshoot 0.3]]
    list [near [dict get $first tail_overshoot] 0.3 2e-3] [near [dict get $first overshoot_fall] 0.15 2e-3] \
        [near [dict get $second tail_overshoot] 0.3 2e-3] [near [dict get $second overshoot_rise] 0.15 2e-3]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

test small_step-3.1 {no small_step.dat} -body {
    set folder [step_record [fresh_folder nodata]]
    file delete [file join $folder small_step.dat]
    lassign [run_post $folder] code output errors
    list $code $output [string match {small_step_post: no such file: *small_step.dat} $errors]
} -result {1 {} 1}

test small_step-3.2 {no small_step.edges} -body {
    set folder [step_record [fresh_folder noedges]]
    file delete [file join $folder small_step.edges]
    lassign [run_post $folder] code output errors
    list $code $output [string match {small_step_post: no such file: *small_step.edges} $errors]
} -result {1 {} 1}

test small_step-3.3 {edges with units, or only one} -body {
    set folder [step_record [fresh_folder badedges]]
    write_file [file join $folder small_step.edges] "100u 400u\n"
    set first [run_post $folder]
    write_file [file join $folder small_step.edges] "1e-4\n"
    set second [run_post $folder]
    list [lrange $first 0 1] [string match {*rise "100u" is not a finite number} [lindex $first 2]] \
        [lrange $second 0 1] [string match {*must hold two times*not 1 words} [lindex $second 2]]
} -result {{1 {}} 1 {1 {}} 1}

test small_step-3.4 {record cut before the fall} -body {
    lassign [run_post [step_record [fresh_folder short] -stop 350e-6]] code output errors
    list $code $output [string match {*record ends at 0.00035 s, before the fall at 0.0004 s} $errors]
} -result {1 {} 1}

test small_step-3.5 {record cut in the tail of the fall} -body {
    lassign [run_post [step_record [fresh_folder cut] -stop 440e-6]] code output errors
    list $code $output [string match {*the output at the end is not settled*} $errors]
} -result {1 {} 1}

test small_step-3.6 {output still moving before the rise} -body {
    lassign [run_post [step_record [fresh_folder drifting] -drift 0.1]] code output errors
    list $code $output [string match {*the output before the rise is not settled*} $errors]
} -result {1 {} 1}

test small_step-3.7 {garbled line in the record} -body {
    set folder [step_record [fresh_folder garbled]]
    set path [file join $folder small_step.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    write_file $path [join [lreplace $lines 2000 2000 " 1.99900000e-04  nan "] \n]
    lassign [run_post $folder] code output errors
    list $code $output [string match {*line 2001: value "nan" is not a finite number} $errors]
} -result {1 {} 1}

test small_step-3.8 {line with a column missing} -body {
    set folder [step_record [fresh_folder columns]]
    set path [file join $folder small_step.dat]
    set channel [open $path a]
    puts $channel " 7.00100000e-04 "
    close $channel
    lassign [run_post $folder] code output errors
    list $code $output [string match {*1 columns, the header has 2} $errors]
} -result {1 {} 1}

test small_step-3.9 {flat record has no dip} -body {
    lassign [run_post [step_record [fresh_folder flat] -dip 0.0 -static 0.0 -peak 0.0]] code output errors
    list $code $output [string match {small_step_post: no dip after the edge at 0.0001 s*} $errors]
} -result {1 {} 1}

test small_step-3.10 {AC file in place of the record} -body {
    set folder [step_record [fresh_folder acfile]]
    file copy -force [file join $cases rc_ac.dat] [file join $folder small_step.dat]
    lassign [run_post $folder] code output errors
    list $code $output $errors
} -result {1 {} {small_step_post: small_step.dat: scale is frequency, not time}}

test small_step-3.11 {record without v(vout)} -body {
    set folder [step_record [fresh_folder novout]]
    file copy -force [file join $cases rc_tran.dat] [file join $folder small_step.dat]
    lassign [run_post $folder] code output errors
    list $code $output [string match {small_step_post: no vector v(vout)*} $errors]
} -result {1 {} 1}

test small_step-3.12 {no folder given} -body {
    run_post
} -result {1 {} {small_step_post: usage: small_step_post.tcl DIR}}

test small_step-3.13 {direction other than a dip or a peak} -body {
    small_step::edge {0 1 2} {1.0 0.5 1.0} 0 2 1.0 1.0 0
} -returnCodes error -result {direction must be -1 or 1, not 0}

cleanupTests
file delete -force $scratch
