# ------------------------------------------------------------------------------
# measure.tcl  --  loop-gain and settling measurements
# ------------------------------------------------------------------------------

namespace eval measure {
    namespace export read_wrdata vector middlebrook open_loop_poles loop_margin corner_frequency \
        plateau slow_loop settling extremes
}

# ------------------------------------------------------------------------------
# Numbers and complex values
# ------------------------------------------------------------------------------

# Tcl's [string is double] takes nan, inf, hex and leading blanks, so a word is
# checked against the decimal form that ngspice writes.
proc measure::number {word {what "value"}} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $word] || [catch {expr {double($word)}} value]
            || abs($value) > 1.7e308} {
        return -code error "$what \"$word\" is not a finite number"
    }
    return $value
}

proc measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0.0} {
        return -code error "division by a complex zero"
    }
    list [expr {($ar*$br + $ai*$bi) / $norm}] [expr {($ai*$br - $ar*$bi) / $norm}]
}

proc measure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::cdeg {a} {
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / acos(-1.0)}
}

# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

# With wr_singlescale and wr_vecnames set, ngspice 45 writes one header line
# (the scale's name, then each real vector's name once and each complex
# vector's name twice) and one line per point: the scale, then one column per
# real vector or a real and an imaginary column per complex vector.
#
#    frequency       tv              tv              ti              ti
#    1.00000000e+00  4.16666667e+02 -4.36332313e-01  ...
#
# The result is a dict: scale (its name), x (its values), names (the vectors
# in file order) and vectors (name -> dict kind real|complex, values).
proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        return -code error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] < 2} {
        return -code error "$path: the first line must name the scale and at least one vector"
    }
    if {[regexp {^[-+]?[0-9.]} [lindex $header 0]]} {
        return -code error "$path: the first line holds numbers, not vector names (set wr_vecnames)"
    }

    # vector layout
    set names {}
    set layout {}
    set column 1
    set count [llength $header]
    while {$column < $count} {
        set name [lindex $header $column]
        if {$name in $names} {
            return -code error "$path: vector $name appears twice in the header"
        }
        if {$column + 1 < $count && [lindex $header $column+1] eq $name} {
            lappend layout $name complex $column
            incr column 2
        } else {
            lappend layout $name real $column
            incr column
        }
        lappend names $name
    }

    # data lines
    set x {}
    foreach name $names {
        set values($name) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            return -code error "$path line $number: [llength $words] columns, the header has $count"
        }
        set row {}
        foreach word $words {
            lappend row [number $word "$path line $number: value"]
        }
        set scale [lindex $row 0]
        if {[llength $x] && $scale < [lindex $x end]} {
            return -code error "$path line $number: the scale [lindex $header 0] goes backwards"
        }
        lappend x $scale
        foreach {name kind index} $layout {
            if {$kind eq "complex"} {
                lappend values($name) [lrange $row $index $index+1]
            } else {
                lappend values($name) [lindex $row $index]
            }
        }
    }
    if {![llength $x]} {
        return -code error "$path: no data lines"
    }

    set vectors {}
    foreach {name kind index} $layout {
        dict set vectors $name [dict create kind $kind values $values($name)]
    }
    dict create scale [lindex $header 0] x $x names $names vectors $vectors
}

# The values of one vector, which must be of the given kind (real, complex or
# any).
proc measure::vector {data name {kind any}} {
    if {![dict exists $data vectors $name]} {
        return -code error "no vector $name (the file holds: [join [dict get $data names] {, }])"
    }
    set found [dict get $data vectors $name kind]
    if {$kind ne "any" && $kind ne $found} {
        return -code error "vector $name is $found, $kind expected"
    }
    dict get $data vectors $name values
}

# ------------------------------------------------------------------------------
# Middlebrook double injection
# ------------------------------------------------------------------------------

# The loop is broken at one node. Its return side is driven by the loop's
# output (VOUT in the regulator) and its input side feeds the loop's input (the
# divider top). The series voltage source lies between the two sides, and the
# shunt current source injects into the node on the return side of it.
#
#    return side --[ Vret 0 V ]--+--[ Vinj ]-- input side
#                                |
#                         Iinj (into the node)
#
#    Tv = -v(return) / v(input)       Vinj driving, Iinj open
#    Ti = -i(return) / i(input)       Iinj driving, Vinj shorted
#
# Both currents are taken in the same direction along the loop, from the return
# side toward the input side: i(return) flows through Vret into the node and
# i(input) flows from the node through Vinj. In ngspice these are i(vret) and
# i(vinj) for "Vret ret node 0" and "Vinj node in 0 ac ...". Read as
# Tv = -v(after)/v(before) and Ti = -i(after)/i(before), "before" is the input
# side, where the injected signal enters the loop, and "after" is the return
# side, where it comes back.
# Then 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), that is T = (Tv*Ti - 1) / (Tv + Ti + 2).
proc measure::middlebrook {tv ti} {
    if {[llength $tv] != [llength $ti]} {
        return -code error "Tv has [llength $tv] points and Ti [llength $ti]"
    }
    if {![llength $tv]} {
        return -code error "no points to combine"
    }
    set loop {}
    foreach voltage $tv current $ti {
        set numerator [cadd [cmul $voltage $current] {-1.0 0.0}]
        set denominator [cadd [cadd $voltage $current] {2.0 0.0}]
        if {[catch {cdiv $numerator $denominator} gain]} {
            return -code error "Tv + Ti + 2 is zero, so T is undefined"
        }
        lappend loop $gain
    }
    return $loop
}

# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

proc measure::check_frequencies {frequencies response} {
    if {[llength $frequencies] != [llength $response]} {
        return -code error "[llength $frequencies] frequencies but [llength $response] values"
    }
    if {[llength $frequencies] < 2} {
        return -code error "a response needs at least two frequencies"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            return -code error "frequencies must be positive and rising ($frequency after $previous)"
        }
        set previous $frequency
    }
}

proc measure::decibels {magnitude} {
    if {$magnitude <= 0.0} {
        return -code error "zero magnitude has no level in dB"
    }
    expr {20.0 * log10($magnitude)}
}

# Phase in degrees, unwrapped continuously from the lowest frequency.
proc measure::unwrapped_phase {response} {
    set phases {}
    set previous {}
    set turns 0
    foreach value $response {
        set raw [cdeg $value]
        if {$previous ne ""} {
            set turns [expr {$turns - round(($raw - $previous) / 360.0)}]
        }
        set previous $raw
        lappend phases [expr {$raw + 360.0 * $turns}]
    }
    return $phases
}

# First fall of |H| through level (linear units), interpolated in dB against
# log f. Returns {frequency fraction index}, or {} where it never falls.
proc measure::first_fall {frequencies response level} {
    set target [decibels $level]
    set levels {}
    foreach value $response {
        lappend levels [decibels [cabs $value]]
    }
    for {set k 0} {$k + 1 < [llength $levels]} {incr k} {
        set upper [lindex $levels $k]
        set lower [lindex $levels $k+1]
        if {$upper >= $target && $lower < $target} {
            set fraction [expr {($target - $upper) / ($lower - $upper)}]
            set low [expr {log10([lindex $frequencies $k])}]
            set high [expr {log10([lindex $frequencies $k+1])}]
            return [list [expr {10.0 ** ($low + $fraction * ($high - $low))}] $fraction $k]
        }
    }
    return {}
}

# A response swept in either order, as {frequencies values} rising in
# frequency. Every value must be a pair of finite numbers.
proc measure::rising {frequencies response} {
    if {[llength $frequencies] != [llength $response]} {
        return -code error "[llength $frequencies] frequencies but [llength $response] values"
    }
    foreach value $response {
        if {[llength $value] != 2} {
            return -code error "\"$value\" is not a complex value {re im}"
        }
        foreach part $value {
            number $part "part of the complex value \"$value\""
        }
    }
    foreach frequency $frequencies {
        number $frequency "frequency"
    }
    if {[llength $frequencies] > 1 && [lindex $frequencies 0] > [lindex $frequencies end]} {
        set frequencies [lreverse $frequencies]
        set response [lreverse $response]
    }
    check_frequencies $frequencies $response
    list $frequencies $response
}

# Open-loop right-half-plane poles of the loop broken at the divider, from the
# amplifier's own response with that break open (gate over feedback input).
# An inner positive loop whose DC gain passes one puts a real pole in the right
# half plane and turns the amplifier's DC gain over, so its phase at the lowest
# frequency sits near 0 deg with none and near 180 deg with one. A response
# off both axes there cannot be counted.
proc measure::open_loop_poles {frequencies response {tolerance 5.0}} {
    lassign [rising $frequencies $response] frequencies response
    set phase [cdeg [lindex $response 0]]
    if {abs($phase) <= $tolerance} {
        return 0
    }
    if {180.0 - abs($phase) <= $tolerance} {
        return 1
    }
    return -code error [format "the amplifier's phase is %.1f deg at %g Hz, more than %g deg off both axes, so its open-loop poles cannot be counted: start the sweep lower" \
        $phase [lindex $frequencies 0] $tolerance]
}

# Crossover and phase margin of a loop gain T(f) with poles open-loop
# right-half-plane poles, written so that T is positive real at low frequency
# for negative feedback when poles is 0. Nyquist: the closed loop has
# poles - N right-half-plane poles, where N counts the counter-clockwise turns
# of 1 + T around the origin; over positive frequencies 1 + T turns by
# N * 180 deg. The first point of T is placed on the branch nearest
# -180 * poles deg and the phase is tracked from there, so a start just
# either side of 180 deg reads alike. The margin is 180 deg plus the phase at
# the last unity-gain crossing. Returns a dict: fc_hz, pm_deg, gain_db (at the
# lowest frequency).
proc measure::loop_margin {frequencies loop poles {start_tolerance 30.0} {step_limit 90.0}} {
    if {![string is entier -strict $poles] || $poles < 0} {
        return -code error "the count of open-loop right-half-plane poles must be a whole number, not \"$poles\""
    }
    lassign [rising $frequencies $loop] frequencies loop

    # first point on its branch
    set expected [expr {$poles ? -180.0 * $poles : 0.0}]
    set raw [cdeg [lindex $loop 0]]
    set first [expr {$raw + 360.0 * round(($expected - $raw) / 360.0)}]
    if {abs($first - $expected) > $start_tolerance} {
        return -code error [format "T starts at %.1f deg at %g Hz, which %d open-loop right-half-plane pole(s) do not explain (near %.0f deg expected)" \
            $raw [lindex $frequencies 0] $poles $expected]
    }
    set phases [lmap phase [unwrapped_phase $loop] {expr {$phase + $first - $raw}}]
    set gain [decibels [cabs [lindex $loop 0]]]

    # The turns are counted only on a sweep that ends below unity gain,
    # where 1 + T has come back near 1.
    set magnitudes [lmap value $loop {cabs $value}]
    if {[lindex $magnitudes end] >= 1.0} {
        return -code error [format "|T| is still %.1f dB at %g Hz, the end of the sweep, so it never reaches unity gain inside it" \
            [decibels [lindex $magnitudes end]] [lindex $frequencies end]]
    }

    # turns of 1 + T around the origin
    set turn 0.0
    set previous [cdeg [cadd [lindex $loop 0] {1.0 0.0}]]
    for {set k 1} {$k < [llength $loop]} {incr k} {
        set angle [cdeg [cadd [lindex $loop $k] {1.0 0.0}]]
        set step [expr {$angle - $previous}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        if {abs($step) > $step_limit} {
            return -code error [format "1 + T turns by %.0f deg between %g and %g Hz, too far to count its turns around -1" \
                $step [lindex $frequencies $k-1] [lindex $frequencies $k]]
        }
        set turn [expr {$turn + $step}]
        set previous $angle
    }
    set half_turns [expr {round($turn / 180.0)}]
    if {abs($turn / 180.0 - $half_turns) > 0.25} {
        return -code error [format "1 + T turns by %.1f deg over the sweep, not a whole number of half turns: the sweep does not reach both ends of the Nyquist curve" $turn]
    }
    set unstable [expr {$poles - $half_turns}]
    if {$unstable != 0} {
        return -code error [format "1 + T encircles the origin %d time(s) counter-clockwise against %d open-loop right-half-plane pole(s), so the closed loop has %d right-half-plane pole(s)" \
            $half_turns $poles $unstable]
    }

    # last unity-gain crossing
    set index -1
    for {set k [expr {[llength $magnitudes] - 2}]} {$k >= 0} {incr k -1} {
        if {[lindex $magnitudes $k] >= 1.0} {
            set index $k
            break
        }
    }
    if {$index < 0} {
        return -code error [format "|T| is below 1 throughout (%.1f dB at %g Hz), so the loop has no crossover" \
            $gain [lindex $frequencies 0]]
    }
    set upper [decibels [lindex $magnitudes $index]]
    set lower [decibels [lindex $magnitudes $index+1]]
    set fraction [expr {$upper / ($upper - $lower)}]
    set low [expr {log10([lindex $frequencies $index])}]
    set high [expr {log10([lindex $frequencies $index+1])}]
    set crossover [expr {10.0 ** ($low + $fraction * ($high - $low))}]
    set before [lindex $phases $index]
    set after [lindex $phases $index+1]
    set phase [expr {$before + $fraction * ($after - $before)}]
    dict create fc_hz $crossover pm_deg [expr {180.0 + $phase}] gain_db $gain
}

# Gain at the lowest frequency and the -3 dB frequency below it. Returns a
# dict: gain_db, f3db_hz.
proc measure::corner_frequency {frequencies response} {
    check_frequencies $frequencies $response
    set start [cabs [lindex $response 0]]
    set gain [decibels $start]
    set crossing [first_fall $frequencies $response [expr {$start / sqrt(2.0)}]]
    if {![llength $crossing]} {
        return -code error [format "the gain never falls 3 dB below %.2f dB up to %g Hz" \
            $gain [lindex $frequencies end]]
    }
    dict create gain_db $gain f3db_hz [lindex $crossing 0]
}

# Gain at frequency at, read on a plateau above a low-frequency doublet, and
# the -3 dB frequency above it. The gain is interpolated in dB against log f.
# Returns a dict: gain_db, f3db_hz.
proc measure::plateau {frequencies response at} {
    check_frequencies $frequencies $response
    if {$at < [lindex $frequencies 0] || $at >= [lindex $frequencies end]} {
        return -code error [format "plateau frequency %g Hz is outside the sweep (%g to %g Hz)" \
            $at [lindex $frequencies 0] [lindex $frequencies end]]
    }
    set k 0
    while {[lindex $frequencies $k+1] <= $at} {
        incr k
    }
    set low [lindex $frequencies $k]
    set high [lindex $frequencies $k+1]
    set fraction [expr {(log10($at) - log10($low)) / (log10($high) - log10($low))}]
    set below [decibels [cabs [lindex $response $k]]]
    set above [decibels [cabs [lindex $response $k+1]]]
    set gain [expr {$below + $fraction * ($above - $below)}]

    set magnitude [expr {10.0 ** ($gain / 20.0)}]
    set crossing [first_fall [concat [list $at] [lrange $frequencies $k+1 end]] \
        [concat [list [list $magnitude 0.0]] [lrange $response $k+1 end]] [expr {$magnitude / sqrt(2.0)}]]
    if {![llength $crossing]} {
        return -code error [format "the gain never falls 3 dB below its %.2f dB plateau up to %g Hz" \
            $gain [lindex $frequencies end]]
    }
    dict create gain_db $gain f3db_hz [lindex $crossing 0]
}

# Amplifier gain at DC and on the plateau above a slow local loop, and the
# loop's gain 1 - A_plateau / A_dc with the sign of A_dc against the plateau
# kept: a loop above one turns the DC gain over, so its magnitude alone would
# read as a loop below one. Returns a dict: dc_db, plateau_db, fa_hz, loop.
proc measure::slow_loop {frequencies response at} {
    set flat [plateau $frequencies $response $at]
    set dc [corner_frequency $frequencies $response]
    set k [lsearch -real -sorted -bisect $frequencies $at]
    set turn [expr {[cdeg [lindex $response $k]] - [cdeg [lindex $response 0]]}]
    set sign [expr {cos($turn * acos(-1.0) / 180.0) >= 0.0 ? 1.0 : -1.0}]
    set ratio [expr {$sign * 10.0 ** (([dict get $flat gain_db] - [dict get $dc gain_db]) / 20.0)}]
    dict create dc_db [dict get $dc gain_db] plateau_db [dict get $flat gain_db] \
        fa_hz [dict get $flat f3db_hz] loop [expr {1.0 - $ratio}]
}

# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

proc measure::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        return -code error "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        return -code error "a waveform needs at least two points"
    }
}

# Linear interpolation of the waveform at time t (inside the record).
proc measure::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        return -code error "time $t lies outside the record"
    }
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $times $k+1] >= $t} {
            break
        }
    }
    set t1 [lindex $times $k]
    set t2 [lindex $times $k+1]
    set v1 [lindex $values $k]
    if {$t2 == $t1} {
        return $v1
    }
    expr {$v1 + ($t - $t1) / ($t2 - $t1) * ([lindex $values $k+1] - $v1)}
}

# The waveform cut to [start, stop], with interpolated end points.
proc measure::window {times values start stop} {
    check_waveform $times $values
    if {$stop <= $start} {
        return -code error "empty window from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        return -code error "window $start to $stop lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set cut_times [list $start]
    set cut_values [list [value_at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend cut_times $t
            lappend cut_values $v
        }
    }
    lappend cut_times $stop
    lappend cut_values [value_at $times $values $stop]
    list $cut_times $cut_values
}

# Time-weighted mean over the last fraction of the record.
proc measure::final_value {times values {fraction 0.01}} {
    check_waveform $times $values
    set stop [lindex $times end]
    set start [expr {$stop - $fraction * ($stop - [lindex $times 0])}]
    if {$start >= $stop} {
        return -code error "the record has no length"
    }
    lassign [window $times $values $start $stop] cut_times cut_values
    set area 0.0
    for {set k 0} {$k + 1 < [llength $cut_times]} {incr k} {
        set area [expr {$area + 0.5 * ([lindex $cut_values $k] + [lindex $cut_values $k+1])
                        * ([lindex $cut_times $k+1] - [lindex $cut_times $k])}]
    }
    expr {$area / ($stop - $start)}
}

# Time from t0 after which v stays within the band around its final value.
# Options: -final V (default: mean of the last 1% of the record), -fraction F
# (band half-width as a fraction of |final|, default 0.02), -band V (absolute
# half-width). Returns a dict: time, final, band.
proc measure::settling {times values t0 args} {
    check_waveform $times $values
    set options [dict merge {-final {} -fraction 0.02 -band {}} $args]
    if {[dict size $options] != 3} {
        return -code error "settling takes -final, -fraction and -band"
    }
    set final [dict get $options -final]
    if {$final eq ""} {
        set final [final_value $times $values]
    }
    set band [dict get $options -band]
    if {$band eq ""} {
        set band [expr {[dict get $options -fraction] * abs($final)}]
    }
    if {$band <= 0.0} {
        return -code error "the settling band is $band around a final value of $final"
    }
    if {$t0 < [lindex $times 0] || $t0 >= [lindex $times end]} {
        return -code error "t0 = $t0 lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    lassign [window $times $values $t0 [lindex $times end]] cut_times cut_values

    # last point outside the band
    set outside -1
    for {set k [expr {[llength $cut_values] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $cut_values $k] - $final) > $band} {
            set outside $k
            break
        }
    }
    if {$outside < 0} {
        return -code error [format "v is inside the band (%g +- %g) from t0 = %g on, so there is no settling to time" \
            $final $band $t0]
    }
    if {$outside == [llength $cut_values] - 1} {
        return -code error [format "v never settles within %g +- %g (%g at the end)" \
            $final $band [lindex $cut_values end]]
    }

    # entry into the band
    set t1 [lindex $cut_times $outside]
    set t2 [lindex $cut_times $outside+1]
    set v1 [lindex $cut_values $outside]
    set v2 [lindex $cut_values $outside+1]
    set edge [expr {$v1 > $final ? $final + $band : $final - $band}]
    set entry [expr {$t1 + ($edge - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
    dict create time [expr {$entry - $t0}] final $final band $band
}

# Peak and trough within [start, stop], the earliest where a value repeats.
# Returns a dict: peak, t_peak, trough, t_trough.
proc measure::extremes {times values start stop} {
    lassign [window $times $values $start $stop] cut_times cut_values
    set peak [lindex $cut_values 0]
    set trough $peak
    set t_peak [lindex $cut_times 0]
    set t_trough $t_peak
    foreach t $cut_times v $cut_values {
        if {$v > $peak} {
            set peak $v
            set t_peak $t
        }
        if {$v < $trough} {
            set trough $v
            set t_trough $t
        }
    }
    dict create peak $peak t_peak $t_peak trough $trough t_trough $t_trough
}
