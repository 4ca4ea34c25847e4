# ------------------------------------------------------------------------------
# model_records.test  --  tests of the model records' measurements
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_records_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root scripts model_records.tcl]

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

# 20 points per decade from 0.1 Hz to 100 MHz
proc sweep {} {
    set frequencies {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend frequencies [expr {0.1 * 10.0 ** ($k / 20.0)}]
    }
    return $frequencies
}

# T = sign A / ((1 + sign j f/f1) (1 + j f/f2)) with f1 = 10 Hz and f2 = 100 kHz,
# A set for unity gain at 100 kHz. With sign -1 the first factor is a
# right-half-plane pole. The margin is 135 - atan(1e4) deg (45.006) for
# sign 1 and 45 - (90 - atan(1e4)) deg (44.994) for sign -1.
proc two_pole {frequencies sign} {
    set gain [expr {sqrt(2.0) * hypot(1.0, 1e4)}]
    lmap f $frequencies {
        measure::cdiv [list [expr {$sign * $gain}] 0.0] \
            [measure::cmul [list 1.0 [expr {$sign * $f / 10.0}]] [list 1.0 [expr {$f / 1e5}]]]
    }
}

proc inverse {values} {
    lmap value $values {measure::cdiv {1.0 0.0} $value}
}

proc constant {frequencies value} {
    lmap f $frequencies {set value}
}

# wrdata lines of complex vectors, by name
proc wrdata {frequencies args} {
    set header " frequency"
    foreach {name values} $args {
        append header " $name $name"
    }
    set lines [list $header]
    for {set k 0} {$k < [llength $frequencies]} {incr k} {
        set line [format " %.10e" [lindex $frequencies $k]]
        foreach {name values} $args {
            append line [format " %.10e %.10e" {*}[lindex $values $k]]
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# Output 1.2 V with a triangular excursion of size excursion (V, signed) 10 us
# wide after each edge, points 0.1 us apart.
proc train_record {edges excursions stop} {
    set times {}
    set values {}
    set count [expr {int(round($stop / 1e-7))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 1e-7}]
        set v 1.2
        foreach start $edges excursion $excursions {
            set x [expr {($t - $start) / 5e-6}]
            if {$x > 0 && $x < 2} {
                set v [expr {$v + $excursion * (1 - abs($x - 1))}]
            }
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

# ------------------------------------------------------------------------------
# Margin at the pin
# ------------------------------------------------------------------------------

test pin-1.1 {known two-pole loop, stable open loop} -body {
    set frequencies [sweep]
    set loop [two_pole $frequencies 1]
    set found [records::pin_margin $frequencies $loop [inverse $loop] [constant $frequencies {0.5 0.0}]]
    list [dict get $found poles] [near [dict get $found pm_deg] 45.006 0.3] \
        [near [dict get $found fc_hz] 1e5 2e3] [near [dict get $found one_port] 0.0 1e-9]
} -result {0 1 1 1}

test pin-1.2 {open-loop right-half-plane pole counted from the pin admittance} -body {
    set frequencies [sweep]
    set loop [two_pole $frequencies -1]
    set found [records::pin_margin $frequencies $loop [inverse $loop] [constant $frequencies {-0.5 0.0}]]
    list [dict get $found poles] [near [dict get $found pm_deg] 44.994 0.3] [near [dict get $found fc_hz] 1e5 2e3]
} -result {1 1 1}

test pin-1.3 {open-loop pole missed by the admittance: the read fails} -body {
    set frequencies [sweep]
    set loop [two_pole $frequencies -1]
    records::pin_margin $frequencies $loop [inverse $loop] [constant $frequencies {0.5 0.0}]
} -returnCodes error -match glob -result {T starts at *}

test pin-1.4 {inverted loop (sign swapped): the read fails} -body {
    set frequencies [sweep]
    set loop [lmap value [two_pole $frequencies 1] {measure::cmul $value {-1.0 0.0}}]
    records::pin_margin $frequencies $loop [inverse $loop] [constant $frequencies {0.5 0.0}]
} -returnCodes error -match glob -result {T starts at *}

test pin-1.5 {Tv and Ti swapped: the read fails} -body {
    set frequencies [sweep]
    set loop [two_pole $frequencies 1]
    records::pin_margin $frequencies [inverse $loop] $loop [constant $frequencies {0.5 0.0}]
} -returnCodes error -match glob -result {|T| is still * at 1e+08 Hz, the end of the sweep*}

test pin-1.6 {Ti twice 1/Tv: no one-port, the read fails} -body {
    set frequencies [sweep]
    set loop [two_pole $frequencies 1]
    set twice [lmap value [inverse $loop] {measure::cmul $value {2.0 0.0}}]
    records::pin_margin $frequencies $loop $twice [constant $frequencies {0.5 0.0}]
} -returnCodes error -match glob -result {Tv \* Ti is 1 away from one*}

test pin-1.7 {a vector one point short} -body {
    set frequencies [sweep]
    set loop [two_pole $frequencies 1]
    records::pin_margin $frequencies $loop [inverse $loop] [lrange [constant $frequencies {0.5 0.0}] 1 end]
} -returnCodes error -match glob -result {Tv, Ti and the pin admittance have 181, 181 and 180 points}

test pin-2.1 {loop run from its files} -body {
    set folder [file join $scratch loop]
    file mkdir $folder
    set frequencies [sweep]
    set loop [two_pole $frequencies 1]
    write_file [file join $folder loop_1m.dat] \
        [wrdata $frequencies tv $loop ti [inverse $loop] yp [constant $frequencies {0.5 0.0}]]
    set found [records::loop_result $folder loop_1m "Doing analysis\nvout_op = 1.200395e+00\n"]
    list [near [dict get $found pm_deg] 45.006 0.3] [dict get $found vout]
} -result {1 1.200395}

test pin-2.2 {no admittance in the file} -body {
    set folder [file join $scratch noadmittance]
    file mkdir $folder
    set frequencies [sweep]
    set loop [two_pole $frequencies 1]
    write_file [file join $folder loop_1m.dat] [wrdata $frequencies tv $loop ti [inverse $loop]]
    records::loop_result $folder loop_1m "vout_op = 1.2\n"
} -returnCodes error -match glob -result {no vector yp *}

test pin-2.3 {missing file} -body {
    records::loop_result $scratch loop_none "vout_op = 1.2\n"
} -returnCodes error -match glob -result {no such file: *loop_none.dat}

test pin-2.4 {garbled file} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    file copy -force [file join $cases wrdata_nan.dat] [file join $folder loop_1m.dat]
    records::loop_result $folder loop_1m "vout_op = 1.2\n"
} -returnCodes error -match glob -result {*is not a finite number}

test pin-2.5 {output off at the operating point} -body {
    records::loop_result $scratch loop_1m "vout_op = 5.2e-05\n"
} -returnCodes error -result {the output is 5.2e-05 V at the operating point, outside 1.08 to 1.32 V}

test pin-2.6 {operating point not printed, or printed twice} -body {
    list [catch {records::printed "no values\n" vout_op} first] $first \
        [catch {records::printed "vout_op = 1.2\nvout_op = 1.2\n" vout_op} second] $second
} -result {1 {the log printed vout_op 0 times, once expected} 1 {the log printed vout_op 2 times, once expected}}

# ------------------------------------------------------------------------------
# Rejection at a frequency
# ------------------------------------------------------------------------------

test rejection-1.1 {curve linear in log f, read between points} -body {
    set frequencies {100 1000 10000}
    set values {40 60 50}
    list [records::at_frequency $frequencies $values [expr {sqrt(1e5)}]] \
        [records::at_frequency $frequencies $values 1e4] [records::at_frequency $frequencies $values 100]
} -result {50.0 50.0 40.0}

test rejection-1.2 {sweep end missed by a rounding} -body {
    records::at_frequency {100 1000 9.99999999999e6} {40 60 70} 1e7
} -result 70.0

test rejection-1.3 {point outside the sweep} -body {
    records::at_frequency {100 1000} {40 60} 1e7
} -returnCodes error -result {1e+07 Hz is outside the sweep (100 to 1000 Hz)}

test rejection-1.4 {frequencies falling} -body {
    records::at_frequency {1000 100 10} {40 60 70} 500
} -returnCodes error -match glob -result {*outside the sweep*}

test rejection-1.5 {frequencies repeated} -body {
    records::at_frequency {100 100 1000} {40 60 70} 500
} -returnCodes error -result {frequencies must be positive and rising (100 after 100)}

test rejection-1.6 {values one short} -body {
    records::at_frequency {100 1000 10000} {40 60} 500
} -returnCodes error -result {3 frequencies and 2 values}

# ------------------------------------------------------------------------------
# Step train
# ------------------------------------------------------------------------------

test train-1.1 {dip after the first edge, bump after the second} -body {
    lassign [train_record {100e-6 200e-6} {-5e-3 3e-3} 300e-6] times values
    set found [records::edge_excursions $times $values {100e-6 200e-6} 300e-6]
    lassign $found first second
    list [near [dict get $first undershoot] 5e-3 1e-9] [near [dict get $first overshoot] 0.0 1e-9] \
        [near [dict get $second undershoot] 0.0 1e-9] [near [dict get $second overshoot] 3e-3 1e-9] \
        [near [dict get $first level] 1.2 1e-12]
} -result {1 1 1 1 1}

test train-1.2 {bump first, then dip} -body {
    lassign [train_record {100e-6 200e-6} {3e-3 -5e-3} 300e-6] times values
    lassign [records::edge_excursions $times $values {100e-6 200e-6} 300e-6] first second
    list [near [dict get $first overshoot] 3e-3 1e-9] [near [dict get $first undershoot] 0.0 1e-9] \
        [near [dict get $second undershoot] 5e-3 1e-9] [near [dict get $second overshoot] 0.0 1e-9]
} -result {1 1 1 1}

test train-1.3 {excursion counted only inside its own window} -body {
    lassign [train_record {100e-6 200e-6} {-5e-3 -1e-3} 300e-6] times values
    lassign [records::edge_excursions $times $values {100e-6 200e-6} 300e-6] first second
    list [near [dict get $first undershoot] 5e-3 1e-9] [near [dict get $second undershoot] 1e-3 1e-9]
} -result {1 1}

test train-1.4 {edges out of order} -body {
    lassign [train_record {100e-6 200e-6} {-5e-3 3e-3} 300e-6] times values
    records::edge_excursions $times $values {200e-6 100e-6} 300e-6
} -returnCodes error -result {edge times must rise (100e-6 after 200e-6)}

test train-1.5 {record shorter than the train} -body {
    lassign [train_record {100e-6 200e-6} {-5e-3 3e-3} 250e-6] times values
    records::edge_excursions $times $values {100e-6 200e-6} 300e-6
} -returnCodes error -match glob -result {window * lies outside the record*}

test train-1.6 {stop before the last edge} -body {
    lassign [train_record {100e-6 200e-6} {-5e-3 3e-3} 300e-6] times values
    records::edge_excursions $times $values {100e-6 200e-6} 150e-6
} -returnCodes error -result {the record stops at 150e-6, not after the last edge at 200e-6}

test train-2.1 {train file without the output} -body {
    set folder [file join $scratch train]
    file mkdir $folder
    file copy -force [file join $cases rc_tran.dat] [file join $folder train.dat]
    records::train_result $folder
} -returnCodes error -match glob -result {no vector v(vout) *}

# ------------------------------------------------------------------------------
# Cards, corners and logs
# ------------------------------------------------------------------------------

test card-1.1 {figures printed and card written} -body {
    set card [write_file [file join $scratch card.mod] ".model lirreg_tt lirreg_va\n"]
    records::card_state "model tt: undershoot_mv=11.3, model_undershoot_mv=10.9\nmodel slow_cold: the bench exited with 1\n" tt $card
} -result [list [file join $scratch card.mod] ""]

test card-1.2 {failed bench at the corner} -body {
    records::card_state "model tt: undershoot_mv=11.3\nmodel slow_cold: the command exited with 1\n" slow_cold [file join $scratch card.mod]
} -result {{} {the command exited with 1}}

test card-1.3 {corner missing from the printout} -body {
    records::card_state "SIGNOFF ERROR: no bench model\n" fast_hot [file join $scratch card.mod]
} -result {{} {signoff sim printed 0 lines for the corner, one expected; its last line: SIGNOFF ERROR: no bench model}}

test card-1.4 {figures printed but no card} -body {
    lindex [records::card_state "model tt: undershoot_mv=11.3\n" tt [file join $scratch none.mod]] 1
} -match glob -result {the model bench wrote no *none.mod}

test card-1.5 {figures that are none} -body {
    records::card_state "model tt: undershoot_mv=none\n" tt [file join $scratch card.mod]
} -result {{} undershoot_mv=none}

test corner-1.1 {corner read from the model bench's header} -body {
    records::conditions [write_file [file join $scratch header.spice] \
        "* slow_cold\n.option seed=1\n.temp -40\n.param vdd=2.7\n.param vddd=1.08\n"]
} -result {temp -40.0 vdd 2.7 vddd 1.08}

test corner-1.2 {header without a temperature} -body {
    records::conditions [write_file [file join $scratch cut.spice] ".param vdd=2.7\n.param vddd=1.08\n"]
} -returnCodes error -match glob -result {*cut.spice sets no temp}

test log-1.1 {ngspice error, failed status, missing log} -body {
    set log [write_file [file join $scratch error.log] "Circuit: x\nError: no such vector v(vpin)\n"]
    set clean [write_file [file join $scratch clean.log] "vout_op = 1.2\n"]
    list [catch {records::check_log $log 0} first] $first \
        [catch {records::check_log $clean 1} second] $second \
        [catch {records::check_log [file join $scratch none.log] 0}] \
        [records::check_log $clean 0]
} -result {1 {ngspice reported: Error: no such vector v(vpin)} 1 {ngspice exited with status 1} 1 {vout_op = 1.2
}}

file delete -force $scratch
cleanupTests
