#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# small_step_post.tcl  --  dip, static error and slow tail of a small step
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval small_step {
    # window of each settled level, and the drift allowed between it and the
    # window before, as a fraction of the edge's excursion
    variable span  20e-6
    variable drift 0.002
    # settling band, as a fraction of the excursion
    variable band  0.1
}

# ------------------------------------------------------------------------------
# Levels and edges
# ------------------------------------------------------------------------------

# Time-weighted mean over [stop - span, stop], and its change from the mean
# over the span before. Returns a dict: level, drift.
proc small_step::level {times values stop} {
    variable span
    lassign [measure::window $times $values [expr {$stop - $span}] $stop] cut_times cut_values
    set level [measure::final_value $cut_times $cut_values 1.0]
    lassign [measure::window $times $values [expr {$stop - 2.0 * $span}] [expr {$stop - $span}]] \
        cut_times cut_values
    set previous [measure::final_value $cut_times $cut_values 1.0]
    dict create level $level drift [expr {$level - $previous}]
}

# Response to one load edge at time edge, up to stop. The output first moves
# in direction (-1 for a dip, +1 for a peak) from the level before, then
# settles to the level after. Returns a dict: excursion (positive, V),
# t_extreme, settle (s from the edge, inside band * excursion of after) and
# overshoot (largest swing past after, against the first excursion, as a
# fraction of it; 0 where there is none).
proc small_step::edge {times values edge stop before after direction} {
    variable band
    if {$direction ni {-1 1}} {
        return -code error "direction must be -1 or 1, not $direction"
    }
    set extremes [measure::extremes $times $values $edge $stop]
    if {$direction < 0} {
        set extreme [dict get $extremes trough]
        set t_extreme [dict get $extremes t_trough]
    } else {
        set extreme [dict get $extremes peak]
        set t_extreme [dict get $extremes t_peak]
    }
    set excursion [expr {$direction * ($extreme - $before)}]
    set what [expr {$direction < 0 ? "dip" : "peak"}]
    if {$excursion <= 0.0} {
        return -code error [format "no %s after the edge at %g s (level %.7g V, extreme %.7g V)" \
            $what $edge $before $extreme]
    }
    if {$direction * ($extreme - $after) <= 0.0} {
        return -code error [format "the %s at %g s does not pass the settled level %.7g V" \
            $what $edge $after]
    }

    lassign [measure::window $times $values $edge $stop] cut_times cut_values
    set settle [dict get [measure::settling $cut_times $cut_values $edge \
        -final $after -band [expr {$band * $excursion}]] time]

    # swing past the settled level after the extreme
    set past 0.0
    foreach t $cut_times v $cut_values {
        if {$t >= $t_extreme} {
            set past [expr {max($past, -$direction * ($v - $after))}]
        }
    }
    dict create excursion $excursion t_extreme $t_extreme settle $settle \
        overshoot [expr {$past / $excursion}]
}

# A settled level must drift less than the allowed fraction of the smallest
# excursion, so that the final value sits well inside the settling band.
proc small_step::check_settled {name level excursion} {
    variable drift
    variable span
    set limit [expr {$drift * $excursion}]
    if {abs([dict get $level drift]) > $limit} {
        return -code error [format "%s is not settled: it moved %.3g uV over %g us (at most %.3g uV)" \
            $name [expr {1e6 * [dict get $level drift]}] [expr {1e6 * $span}] [expr {1e6 * $limit}]]
    }
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# small_step.edges holds the start of the rise and of the fall, in seconds.
proc small_step::read_edges {path} {
    if {![file isfile $path]} {
        return -code error "no such file: $path"
    }
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $words] != 2} {
        return -code error "$path must hold two times, the rise and the fall, not [llength $words] words"
    }
    lassign $words rise fall
    set rise [measure::number $rise "$path: rise"]
    set fall [measure::number $fall "$path: fall"]
    if {$rise <= 0.0 || $fall <= $rise} {
        return -code error "$path: the rise ($rise s) must come after 0 and before the fall ($fall s)"
    }
    list $rise $fall
}

# Figures of the record, as a dict: dip_mv, static_error_mv, settle_rise_us,
# overshoot_rise, peak_mv, settle_fall_us, overshoot_fall, and the worse edge
# in settle_us and tail_overshoot.
proc small_step::figures {times values rise fall} {
    set stop [lindex $times end]
    if {$stop <= $fall} {
        return -code error "the record ends at $stop s, before the fall at $fall s"
    }
    set low [level $times $values $rise]
    set high [level $times $values $fall]
    set last [level $times $values $stop]

    set up [edge $times $values $rise $fall [dict get $low level] [dict get $high level] -1]
    set down [edge $times $values $fall $stop [dict get $high level] [dict get $last level] 1]

    set smallest [expr {min([dict get $up excursion], [dict get $down excursion])}]
    check_settled "the output before the rise" $low $smallest
    check_settled "the output before the fall" $high $smallest
    check_settled "the output at the end" $last $smallest

    set found {}
    dict set found dip_mv [expr {1e3 * [dict get $up excursion]}]
    dict set found static_error_mv [expr {1e3 * ([dict get $high level] - [dict get $low level])}]
    dict set found settle_rise_us [expr {1e6 * [dict get $up settle]}]
    dict set found overshoot_rise [dict get $up overshoot]
    dict set found peak_mv [expr {1e3 * [dict get $down excursion]}]
    dict set found settle_fall_us [expr {1e6 * [dict get $down settle]}]
    dict set found overshoot_fall [dict get $down overshoot]
    dict set found settle_us [expr {max([dict get $found settle_rise_us], [dict get $found settle_fall_us])}]
    dict set found tail_overshoot [expr {max([dict get $up overshoot], [dict get $down overshoot])}]
    return $found
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc small_step::main {arguments} {
    if {[llength $arguments] != 1} {
        return -code error "usage: small_step_post.tcl DIR"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        return -code error "no such folder: $folder"
    }
    lassign [read_edges [file join $folder small_step.edges]] rise fall
    set data [measure::read_wrdata [file join $folder small_step.dat]]
    if {[dict get $data scale] ne "time"} {
        return -code error "small_step.dat: scale is [dict get $data scale], not time"
    }
    set found [figures [dict get $data x] [measure::vector $data v(vout) real] $rise $fall]
    dict for {name value} $found {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {small_step::main $argv} message]} {
        puts stderr "small_step_post: $message"
        exit 1
    }
}
