# ------------------------------------------------------------------------------
# measure.test  --  tests of the measurement library and post scripts
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scripts [file join $root scripts]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $scripts measure.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_relative {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc log_sweep {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {$start * 10.0 ** (double($k) / $per_decade)}]
    }
    return $points
}

# T(f) = gain / prod(1 + j f/pole), as {re im}
proc poles_response {gain poles frequency} {
    set value [list $gain 0.0]
    foreach pole $poles {
        set value [measure::cdiv $value [list 1.0 [expr {$frequency / $pole}]]]
    }
    return $value
}

proc poles_sweep {gain poles frequencies} {
    lmap frequency $frequencies {poles_response $gain $poles $frequency}
}

# Crossover by bisection on the closed form, and its phase margin
proc poles_margin {gain poles} {
    set low 1e-3
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[measure::cabs [poles_response $gain $poles $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180.0 / acos(-1.0)}]
    }
    list $low [expr {180.0 + $phase}]
}

# Magnitudes at zero phase, for hand-made sweeps
proc real_response {magnitudes} {
    lmap magnitude $magnitudes {list $magnitude 0.0}
}

# Run a script; returns {exit-code stdout stderr}
proc run_script {name args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::scripts $name] {*}$args > $output 2> $errors} \
            message options]} {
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
        dict lappend found $name [measure::number $value]
    }
    return $found
}

proc fresh_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

test wrdata-1.1 {real transient vectors as ngspice writes them} -body {
    set data [measure::read_wrdata [file join $cases rc_tran.dat]]
    list [dict get $data scale] [dict get $data names] \
        [dict get $data vectors v(out) kind] [dict get $data vectors v(in) kind] \
        [llength [dict get $data x]] [llength [measure::vector $data v(in) real]] \
        [lindex [dict get $data x] end] [lindex [measure::vector $data v(in) real] end]
} -result {time {v(out) v(in)} real real 71 71 8e-6 1.0}

test wrdata-1.2 {complex and real vectors in one AC file} -body {
    set data [measure::read_wrdata [file join $cases rc_ac.dat]]
    set first [lindex [measure::vector $data v(out) complex] 0]
    list [dict get $data scale] [dict get $data names] [llength [dict get $data x]] \
        $first [lindex [measure::vector $data gain real] 0]
} -result {frequency {v(out) gain} 21 {0.999960523 -0.00628293727} 0.999980261}

test wrdata-1.3 {RC corner from an ngspice AC file, 1k and 1n} -body {
    set data [measure::read_wrdata [file join $cases rc_ac.dat]]
    set result [measure::corner_frequency [dict get $data x] [measure::vector $data v(out) complex]]
    list [near_relative [dict get $result f3db_hz] [expr {1.0 / (2 * $pi * 1e3 * 1e-9)}] 0.005] \
        [near [dict get $result gain_db] 0.0 0.01]
} -result {1 1}

test wrdata-2.1 {missing file} -body {
    measure::read_wrdata [file join $cases no_such.dat]
} -returnCodes error -match glob -result {no such file: *no_such.dat}

test wrdata-2.2 {wrong column count} -body {
    measure::read_wrdata [file join $cases wrdata_columns.dat]
} -returnCodes error -match glob -result {*line 3: 3 columns, the header has 4}

test wrdata-2.3 {non-number} -body {
    measure::read_wrdata [file join $cases wrdata_nan.dat]
} -returnCodes error -match glob -result {*line 3: value "nan" is not a finite number}

test wrdata-2.4 {header and no data} -body {
    measure::read_wrdata [file join $cases wrdata_empty.dat]
} -returnCodes error -match glob -result {*: no data lines}

test wrdata-2.5 {no vector names} -body {
    measure::read_wrdata [file join $cases wrdata_noheader.dat]
} -returnCodes error -match glob -result {*holds numbers, not vector names*}

test wrdata-2.6 {scale going backwards} -body {
    measure::read_wrdata [file join $cases wrdata_backwards.dat]
} -returnCodes error -match glob -result {*line 4: the scale time goes backwards}

test wrdata-2.7 {truncated number} -body {
    measure::read_wrdata [write_file [file join $scratch cut.dat] \
        " time v(a)\n 0.0e+00 1.0e+00\n 1.0e-09 1.0e+\n"]
} -returnCodes error -match glob -result {*line 3: value "1.0e+" is not a finite number}

test wrdata-2.8 {empty file} -body {
    measure::read_wrdata [write_file [file join $scratch empty.dat] ""]
} -returnCodes error -match glob -result {*must name the scale and at least one vector}

test wrdata-3.1 {vector of the wrong kind} -body {
    measure::vector [measure::read_wrdata [file join $cases rc_ac.dat]] gain complex
} -returnCodes error -result {vector gain is real, complex expected}

test wrdata-3.2 {absent vector} -body {
    measure::vector [measure::read_wrdata [file join $cases rc_ac.dat]] tv complex
} -returnCodes error -result {no vector tv (the file holds: v(out), gain)}

# ------------------------------------------------------------------------------
# Middlebrook combination
# ------------------------------------------------------------------------------

# Forward gain A with source impedance Zs into a load Zl:
# Tv = A + Zs/Zl, Ti = (1 + A) Zl/Zs and T = A Zl/(Zs + Zl).
proc injection_case {gain source load} {
    set tv [measure::cadd $gain [measure::cdiv $source $load]]
    set ti [measure::cdiv [measure::cmul [measure::cadd $gain {1.0 0.0}] $load] $source]
    set loop [measure::cdiv [measure::cmul $gain $load] [measure::cadd $source $load]]
    list $tv $ti $loop
}

test middlebrook-1.1 {known loop gain from Tv and Ti} -body {
    set results {}
    foreach {gain source load} {
        {100.0 0.0}  {1.0 0.0}   {9.0 0.0}
        {30.0 -40.0} {200.0 50.0} {1000.0 -300.0}
        {5.0 2.0}    {3.0 0.0}    {1.0 -1.0}
    } {
        lassign [injection_case $gain $source $load] tv ti expected
        set loop [lindex [measure::middlebrook [list $tv] [list $ti]] 0]
        lappend results [expr {[measure::cabs [measure::cadd $loop [list [expr {-[lindex $expected 0]}] \
            [expr {-[lindex $expected 1]}]]]] < 1e-9 * [measure::cabs $expected]}]
    }
    set results
} -result {1 1 1}

test middlebrook-1.2 {A = 100, Zs = 1, Zl = 9 gives T = 90, not Tv or Ti} -body {
    lassign [injection_case {100.0 0.0} {1.0 0.0} {9.0 0.0}] tv ti
    set loop [lindex [measure::middlebrook [list $tv] [list $ti]] 0]
    list [near [lindex $loop 0] 90.0 1e-9] [near [lindex $loop 1] 0.0 1e-9] \
        [near [lindex $tv 0] 100.111111 1e-5] [near [lindex $ti 0] 909.0 1e-9]
} -result {1 1 1 1}

test middlebrook-2.1 {unequal lengths} -body {
    measure::middlebrook {{1.0 0.0} {2.0 0.0}} {{1.0 0.0}}
} -returnCodes error -result {Tv has 2 points and Ti 1}

test middlebrook-2.2 {Tv + Ti + 2 = 0} -body {
    measure::middlebrook {{-1.0 0.0}} {{-1.0 0.0}}
} -returnCodes error -result {Tv + Ti + 2 is zero, so T is undefined}

test middlebrook-2.3 {no points} -body {
    measure::middlebrook {} {}
} -returnCodes error -result {no points to combine}

# ------------------------------------------------------------------------------
# Crossover and phase margin
# ------------------------------------------------------------------------------

# The same read with the sweep reversed; both must agree to the last digit
proc read_both {frequencies loop poles} {
    set forward [measure::loop_margin $frequencies $loop $poles]
    set backward [measure::loop_margin [lreverse $frequencies] [lreverse $loop] $poles]
    if {$forward ne $backward} {
        return -code error "the two sweep orders differ: $forward against $backward"
    }
    return $forward
}

test margin-1.1 {two poles, 60 dB, 100 Hz and 200 kHz} -body {
    set frequencies [log_sweep 1.0 1e8 40]
    set result [read_both $frequencies [poles_sweep 1000.0 {100.0 2e5} $frequencies] 0]
    lassign [poles_margin 1000.0 {100.0 2e5}] crossover margin
    list [near_relative [dict get $result fc_hz] $crossover 0.005] \
        [near [dict get $result pm_deg] $margin 0.2] \
        [near [dict get $result gain_db] 60.0 0.01] [expr {$margin > 30.0 && $margin < 70.0}]
} -result {1 1 1 1}

test margin-1.2 {three poles past -180 deg: two closed-loop poles in the right half plane, no number} -body {
    set frequencies [log_sweep 1.0 1e8 40]
    read_both $frequencies [poles_sweep 1000.0 {10.0 1e3 1e3} $frequencies] 0
} -returnCodes error -match glob -result {1 + T encircles the origin -2 time(s) counter-clockwise against 0 open-loop right-half-plane pole(s), so the closed loop has 2 right-half-plane pole(s)}

test margin-1.3 {interpolation in log f: 20 dB to -20 dB over one decade} -body {
    dict get [read_both {1e3 1e4 1e5} [real_response {10.0 1.0e-1 1.0e-2}] 0] fc_hz
} -match glob -result {3162.27766*}

test margin-2.1 {the last crossing is read where an earlier fall and rise come first} -body {
    set frequencies {1e3 1e4 1e5 1e6 1e7}
    set early [dict get [read_both $frequencies [real_response {10.0 0.1 0.1 0.1 0.01}] 0] fc_hz]
    set late [dict get [read_both $frequencies [real_response {10.0 0.1 10.0 10.0 0.1}] 0] fc_hz]
    list [near_relative $early 3162.28 1e-5] [near_relative $late 3162277.66 1e-7]
} -result {1 1}

test margin-2.2 {a rise through 1 is not a crossover} -body {
    dict get [read_both {1e3 1e4 1e5 1e6} [real_response {0.5 0.5 10.0 0.1}] 0] fc_hz
} -match glob -result {316227.766*}

test margin-3.1 {never falls through 1} -body {
    measure::loop_margin {1e3 1e4 1e5} [real_response {100.0 10.0 2.0}] 0
} -returnCodes error -match glob -result {|T| is still 6.0 dB at 100000 Hz, the end of the sweep*}

test margin-3.2 {below 1 throughout} -body {
    measure::loop_margin {1e3 1e4 1e5} [real_response {0.9 0.5 0.1}] 0
} -returnCodes error -match glob -result {|T| is below 1 throughout*}

test margin-3.3 {T of the wrong sign with no open-loop pole is refused, in both orders} -body {
    set frequencies [log_sweep 1.0 1e8 20]
    set loop [lmap value [poles_sweep 1000.0 {100.0 2e5} $frequencies] {
        list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]
    }]
    set messages {}
    foreach order {forward backward} {
        if {$order eq "backward"} {
            set frequencies [lreverse $frequencies]
            set loop [lreverse $loop]
        }
        catch {measure::loop_margin $frequencies $loop 0} message
        lappend messages [string match {T starts at 179.4 deg at 1 Hz, which 0 open-loop right-half-plane pole(s) do not explain*} $message]
    }
    set messages
} -result {1 1}

test margin-3.6 {phase near 120 deg at the start is no loop gain} -body {
    set frequencies [log_sweep 1.0 1e8 20]
    measure::loop_margin $frequencies [lmap value [poles_sweep 1000.0 {100.0 2e5} $frequencies] {
        set re [lindex $value 0]
        set im [lindex $value 1]
        list [expr {-0.5 * $re - 0.866 * $im}] [expr {0.866 * $re - 0.5 * $im}]
    }] 0
} -returnCodes error -match glob -result {T starts at 119.* deg at 1 Hz, which 0 open-loop*}

test margin-3.4 {frequencies out of order} -body {
    measure::loop_margin {1e3 1e5 1e4} [real_response {10.0 1.0 0.1}] 0
} -returnCodes error -match glob -result {frequencies must be positive and rising*}

test margin-3.5 {unequal lengths} -body {
    measure::loop_margin {1e3 1e4} [real_response {10.0 1.0 0.1}] 0
} -returnCodes error -result {2 frequencies but 3 values}

test margin-3.7 {a garbled value} -body {
    measure::loop_margin {1e3 1e4 1e5} {{10.0 0.0} {1.0 nan} {0.1 0.0}} 0
} -returnCodes error -result {part of the complex value "1.0 nan" "nan" is not a finite number}

test margin-3.8 {a value with one part} -body {
    measure::loop_margin {1e3 1e4 1e5} {{10.0 0.0} {1.0} {0.1 0.0}} 0
} -returnCodes error -result {"1.0" is not a complex value {re im}}

test margin-3.9 {a pole count that is no whole number} -body {
    measure::loop_margin {1e3 1e4 1e5} [real_response {10.0 1.0 0.1}] 0.5
} -returnCodes error -match glob -result {the count of open-loop right-half-plane poles must be a whole number*}

# ------------------------------------------------------------------------------
# Loops with an inner positive loop, T = A / (1 - L)
# ------------------------------------------------------------------------------

# A = gain / ((1 + jf/fo)(1 + jf/f2)) and L = inner / (1 + jf/ff), the
# regulator's loop seen from the divider with the adaptive loop closed. Near
# slow_cold at 1 mA: 66 dB, output pole 105 Hz, amplifier pole 300 kHz,
# filter corner 8 kHz.
set inner_shape {2000.0 105.0 3e5 8e3}

proc inner_response {shape inner frequency} {
    lassign $shape gain output second filter
    set forward [poles_response $gain [list $output $second] $frequency]
    set ratio [expr {$frequency / $filter}]
    measure::cmul $forward [measure::cdiv [list 1.0 $ratio] [list [expr {1.0 - $inner}] $ratio]]
}

proc inner_sweep {shape inner frequencies} {
    lmap frequency $frequencies {inner_response $shape $inner $frequency}
}

# Phase from the transfer function's factors, continuous from DC: the factor
# 1 - L0 + jf/ff is taken with atan2, which runs from 180 deg at DC when L0 is
# above one.
proc inner_phase {shape inner frequency} {
    lassign $shape gain output second filter
    set ratio [expr {$frequency / $filter}]
    set radians [expr {-atan($frequency / $output) - atan($frequency / $second)
                       + atan($ratio) - atan2($ratio, 1.0 - $inner)}]
    expr {$radians * 180.0 / acos(-1.0)}
}

# Last crossing of |T| through 1 by a fine scan down from the top and
# bisection, and the margin from the continuous phase
proc inner_margin {shape inner} {
    set frequencies [lreverse [log_sweep 1e-2 1e9 400]]
    set high [lindex $frequencies 0]
    foreach frequency [lrange $frequencies 1 end] {
        if {[measure::cabs [inner_response $shape $inner $frequency]] >= 1.0} {
            set low $frequency
            break
        }
        set high $frequency
    }
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[measure::cabs [inner_response $shape $inner $middle]] >= 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low [expr {180.0 + [inner_phase $shape $inner $low]}]
}

foreach {label inner} {1 0.6 2 1.17 3 1.03 4 1.01} {
    test nyquist-1.$label "A/(1 - L) at L0 = $inner: margin at the last crossing, both orders" -body {
        set frequencies [log_sweep 0.1 1e8 40]
        set loop [inner_sweep $inner_shape $inner $frequencies]
        set poles [expr {$inner > 1.0 ? 1 : 0}]
        set result [read_both $frequencies $loop $poles]
        lassign [inner_margin $inner_shape $inner] crossover margin
        list [near_relative [dict get $result fc_hz] $crossover 0.003] \
            [near [dict get $result pm_deg] $margin 0.3] \
            [expr {$margin > 45.0 && $margin < 70.0}]
    } -result {1 1 1}
}

test nyquist-1.5 {L0 = 1.01 and 1.03 start either side of 180 deg and both read near 55 deg} -body {
    set frequencies [log_sweep 1.0 1e8 20]
    set starts {}
    set margins {}
    foreach inner {1.01 1.03} {
        set loop [inner_sweep $inner_shape $inner $frequencies]
        lappend starts [expr {[measure::cdeg [lindex $loop 0]] > 0.0}]
        lappend margins [expr {round([dict get [read_both $frequencies $loop 1] pm_deg])}]
    }
    list $starts [expr {abs([lindex $margins 0] - [lindex $margins 1]) < 2}] \
        [expr {[lindex $margins 0] > 45 && [lindex $margins 0] < 70}]
} -result {{0 1} 1 1}

test nyquist-1.6 {L0 = 1.17 read with no open-loop pole is refused} -body {
    set frequencies [log_sweep 0.1 1e8 20]
    measure::loop_margin $frequencies [inner_sweep $inner_shape 1.17 $frequencies] 0
} -returnCodes error -match glob -result {T starts at * deg at 0.1 Hz, which 0 open-loop right-half-plane pole(s) do not explain (near 0 deg expected)}

test nyquist-2.1 {too little gain, 1 + A below L0: unstable, in both orders} -body {
    set shape [lreplace $inner_shape 0 0 0.1]
    set frequencies [log_sweep 0.1 1e8 20]
    set loop [inner_sweep $shape 1.17 $frequencies]
    set results {}
    catch {measure::loop_margin $frequencies $loop 1} message
    lappend results $message
    catch {measure::loop_margin [lreverse $frequencies] [lreverse $loop] 1} message
    lappend results $message
    lsort -unique $results
} -result {{1 + T encircles the origin 0 time(s) counter-clockwise against 1 open-loop right-half-plane pole(s), so the closed loop has 1 right-half-plane pole(s)}}

test nyquist-2.2 {crossover below the open-loop pole: unstable} -body {
    set frequencies [log_sweep 0.1 1e8 40]
    measure::loop_margin $frequencies [inner_sweep {10.0 1e3 1e8 8e3} 3.0 $frequencies] 1
} -returnCodes error -match glob -result {*so the closed loop has 2 right-half-plane pole(s)}

test nyquist-2.3 {a true latch: positive feedback around the outer loop, no inner loop} -body {
    set frequencies [log_sweep 0.1 1e8 20]
    set loop [lmap value [poles_sweep 2000.0 {105.0 3e5} $frequencies] {
        list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]
    }]
    set results {}
    foreach poles {0 1} {
        catch {measure::loop_margin $frequencies $loop $poles} message
        lappend results [string range $message 0 40]
    }
    set results
} -result {{T starts at 179.9 deg at 0.1 Hz, which 0 } {1 + T encircles the origin -1 time(s) cou}}

test nyquist-2.4 {a sweep cut before the crossover} -body {
    set frequencies [log_sweep 0.1 1e4 20]
    measure::loop_margin $frequencies [inner_sweep $inner_shape 1.17 $frequencies] 1
} -returnCodes error -match glob -result {|T| is still * dB at 10000 Hz, the end of the sweep, so it never reaches unity gain inside it}

test nyquist-2.5 {a sweep too coarse to follow 1 + T} -body {
    measure::loop_margin {0.1 1e8} [inner_sweep $inner_shape 1.17 {0.1 1e8}] 1
} -returnCodes error -match glob -result {1 + T turns by * deg between 0.1 and 1e+08 Hz*}

# ------------------------------------------------------------------------------
# Open-loop poles from the amplifier's own response
# ------------------------------------------------------------------------------

# The amplifier with its inner loop: 300 / (1 - L) with one pole at 700 kHz
proc amplifier_sweep {inner frequencies} {
    lmap frequency $frequencies {
        inner_response {300.0 7e5 1e12 8e3} $inner $frequency
    }
}

test poles-1.1 {no inner loop, a loop of 0.6, 1.17 and 1.001, both orders} -body {
    set frequencies [log_sweep 0.1 1e8 20]
    set counts {}
    foreach inner {0.0 0.6 1.17 1.001} {
        set response [amplifier_sweep $inner $frequencies]
        lappend counts [measure::open_loop_poles $frequencies $response] \
            [measure::open_loop_poles [lreverse $frequencies] [lreverse $response]]
    }
    set counts
} -result {0 0 0 0 1 1 1 1}

test poles-2.1 {an inner loop of 1.001 swept from 10 Hz is off both axes} -body {
    set frequencies [log_sweep 10.0 1e8 20]
    measure::open_loop_poles $frequencies [amplifier_sweep 1.001 $frequencies]
} -returnCodes error -match glob -result {the amplifier's phase is * deg at 10 Hz, more than 5 deg off both axes*}

test poles-2.2 {a garbled response} -body {
    measure::open_loop_poles {0.1 1.0} {{300.0 0.0} {x 0.0}}
} -returnCodes error -match glob -result {part of the complex value*}

test poles-2.3 {no points} -body {
    measure::open_loop_poles {} {}
} -returnCodes error -match glob -result {a response needs at least two frequencies}

test corner-1.1 {single pole at 1 MHz, 40 dB} -body {
    set frequencies [log_sweep 1e3 1e9 20]
    set result [measure::corner_frequency $frequencies [poles_sweep -100.0 {1e6} $frequencies]]
    list [near_relative [dict get $result f3db_hz] 1e6 0.002] [near [dict get $result gain_db] 40.0 0.001]
} -result {1 1}

test corner-1.2 {flat response has no corner} -body {
    measure::corner_frequency {1e3 1e4 1e5} [real_response {100.0 90.0 80.0}]
} -returnCodes error -match glob -result {the gain never falls 3 dB below 40.00 dB*}

# Doublet: 500 at DC, pole at 2 kHz and zero at 5.4 kHz, so the plateau is
# 500 * 2 / 5.4 = 185.2 (45.35 dB); output pole at 700 kHz.
proc doublet_response {frequency} {
    set value [measure::cdiv [list 1.0 [expr {$frequency / 5.4e3}]] [list 1.0 [expr {$frequency / 2e3}]]]
    measure::cmul $value [poles_response 500.0 {7e5} $frequency]
}

test plateau-1.1 {gain above a doublet, and the pole above it} -body {
    set frequencies [log_sweep 10 1e8 20]
    set response [lmap frequency $frequencies {doublet_response $frequency}]
    set result [measure::plateau $frequencies $response 30e3]
    list [near [dict get $result gain_db] 45.35 0.15] [near_relative [dict get $result f3db_hz] 7e5 0.03]
} -result {1 1}

test plateau-1.2 {the DC corner would be the doublet, not the output pole} -body {
    set frequencies [log_sweep 10 1e8 20]
    set response [lmap frequency $frequencies {doublet_response $frequency}]
    set result [measure::corner_frequency $frequencies $response]
    expr {[dict get $result f3db_hz] < 5e3}
} -result 1

test plateau-1.3 {plateau read between sweep points} -body {
    set result [measure::plateau {1e3 1e4 1e5 1e6} [real_response {100.0 100.0 10.0 1.0}] 3e3]
    list [near [dict get $result gain_db] 40.0 1e-9] [near_relative [dict get $result f3db_hz] 1.413e4 0.01]
} -result {1 1}

test plateau-2.1 {plateau frequency outside the sweep} -body {
    measure::plateau {1e3 1e4 1e5} [real_response {100.0 10.0 1.0}] 1e6
} -returnCodes error -match glob -result {plateau frequency 1e+06 Hz is outside the sweep*}

test plateau-2.2 {no fall above the plateau} -body {
    measure::plateau {1e3 1e4 1e5} [real_response {10.0 100.0 100.0}] 2e3
} -returnCodes error -match glob -result {the gain never falls 3 dB below*}

# Amplifier with a slow local loop of gain L behind a 2 kHz filter:
# A = 200 / (1 - L / (1 + jf/2k)), output pole at 700 kHz. A_dc = 200 / (1 - L).
proc local_loop_response {gain frequency} {
    set inner [measure::cdiv [list $gain 0.0] [list 1.0 [expr {$frequency / 2e3}]]]
    set value [measure::cdiv {1.0 0.0} [list [expr {1.0 - [lindex $inner 0]}] [expr {-[lindex $inner 1]}]]]
    measure::cmul $value [poles_response 200.0 {7e5} $frequency]
}

proc slow_loop_of {gain} {
    set frequencies [log_sweep 10 1e8 20]
    set response [lmap frequency $frequencies {local_loop_response $gain $frequency}]
    dict get [measure::slow_loop $frequencies $response 30e3] loop
}

test slow-loop-1.1 {positive loop of 0.5 doubles the DC gain} -body {
    near [slow_loop_of 0.5] 0.5 0.02
} -result 1

test slow-loop-1.2 {loop of 1.5 turns the DC gain over and reads above one} -body {
    near [slow_loop_of 1.5] 1.5 0.03
} -result 1

test slow-loop-1.3 {negative loop of -1 halves the DC gain and reads below zero} -body {
    near [slow_loop_of -1.0] -1.0 0.03
} -result 1

test slow-loop-1.4 {1.5 and 0.5 give equal DC magnitudes apart from the factor} -body {
    expr {[slow_loop_of 1.5] > 1.0 && [slow_loop_of 0.5] < 1.0}
} -result 1

test slow-loop-2.1 {plateau outside the sweep} -body {
    measure::slow_loop {1e3 1e4 1e5} [real_response {100.0 10.0 1.0}] 1e6
} -returnCodes error -match glob -result {plateau frequency 1e+06 Hz is outside the sweep*}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Wake-up shape: 0 V until 10 us, peak at 20 us, 1.2 V from 30 us to 1 ms.
# The band is 1.2 +- 0.024 V, entered at 27.6 us on the way down.
set rise_times  {0 10e-6 20e-6 30e-6 1e-3}
set rise_values {0.0 0.0 1.3 1.2 1.2}

test settling-1.1 {overshoot, entry on the way down} -body {
    set result [measure::settling $rise_times $rise_values 10e-6]
    list [near [dict get $result time] 17.6e-6 1e-12] [near [dict get $result final] 1.2 1e-12] \
        [near [dict get $result band] 0.024 1e-12]
} -result {1 1 1}

test settling-1.2 {undershoot, entry on the way up} -body {
    set result [measure::settling $rise_times {2.4 2.4 1.1 1.2 1.2} 10e-6]
    near [dict get $result time] 17.6e-6 1e-12
} -result 1

test settling-1.3 {monotonic rise, entry at 0.98 of final} -body {
    set result [measure::settling {0 10e-6 20e-6 1e-3} {0.0 0.0 1.2 1.2} 10e-6]
    near [dict get $result time] 9.8e-6 1e-12
} -result 1

test settling-1.4 {a later small excursion sets the time} -body {
    set times  {0 10e-6 20e-6 30e-6 400e-6 410e-6 420e-6 1e-3}
    set first  [measure::settling $times {0.0 0.0 1.5 1.2 1.2 1.23 1.2 1.2} 10e-6]
    set second [measure::settling $times {0.0 0.0 1.23 1.2 1.2 1.5 1.2 1.2} 10e-6]
    list [near [dict get $first time] 402e-6 1e-12] [near [dict get $second time] 409.2e-6 1e-12]
} -result {1 1}

test settling-1.5 {ngspice RC step, tau 1 us} -body {
    set data [measure::read_wrdata [file join $cases rc_tran.dat]]
    set result [measure::settling [dict get $data x] [measure::vector $data v(out) real] 1e-6]
    set expected [expr {-log(1.0 - 0.98 * [dict get $result final]) * 1e-6 + 5e-9}]
    list [near_relative [dict get $result time] $expected 0.005] \
        [near [dict get $result final] [expr {1.0 - exp(-7.0)}] 1e-3]
} -result {1 1}

test settling-1.6 {given final value and band} -body {
    set result [measure::settling $rise_times $rise_values 10e-6 -final 1.3 -band 0.13]
    near [dict get $result time] 9e-6 1e-12
} -result 1

test settling-1.7 {final value from the last 1% of the record, time-weighted} -body {
    set ramp [measure::settling {0 10e-6 20e-6 990e-6 1e-3} {0.0 0.0 1.2 1.2 1.22} 10e-6]
    list [near [dict get $ramp final] 1.21 1e-12] \
        [near [measure::final_value {0 990.0 991.0 1000.0} {0.0 1.0 2.0 2.0}] 1.95 1e-12]
} -result {1 1}

test settling-2.1 {never settles} -body {
    measure::settling {0 10e-6 20e-6 1e-3} {0.0 0.0 1.2 1.0} 10e-6 -final 1.2
} -returnCodes error -match glob -result {v never settles within 1.2 +- 0.024*}

test settling-2.2 {inside the band from t0} -body {
    measure::settling $rise_times $rise_values 40e-6
} -returnCodes error -match glob -result {v is inside the band*}

test settling-2.3 {t0 outside the record} -body {
    measure::settling $rise_times $rise_values 10.0
} -returnCodes error -match glob -result {t0 = 10.0 lies outside the record*}

test settling-2.4 {final value of zero} -body {
    measure::settling {0 1 2 3} {1.0 0.0 0.0 0.0} 0.5
} -returnCodes error -match glob -result {the settling band is 0.0*}

test settling-2.5 {unknown option} -body {
    measure::settling $rise_times $rise_values 10e-6 -level 1.0
} -returnCodes error -result {settling takes -final, -fraction and -band}

test extremes-1.1 {peak before trough} -body {
    measure::extremes {0 1 2 3 4} {0.0 2.0 1.0 -1.0 0.5} 0 4
} -result {peak 2.0 t_peak 1 trough -1.0 t_trough 3}

test extremes-1.2 {trough before peak} -body {
    measure::extremes {0 1 2 3 4} {0.0 -1.0 1.0 2.0 0.5} 0 4
} -result {peak 2.0 t_peak 3 trough -1.0 t_trough 1}

test extremes-1.3 {window edges interpolated} -body {
    set result [measure::extremes {0 1 2 3 4} {0.0 -1.0 1.0 2.0 0.5} 0.5 2.5]
    list [dict get $result peak] [dict get $result t_peak] [dict get $result trough] [dict get $result t_trough]
} -result {1.5 2.5 -1.0 1}

test extremes-1.4 {earliest of equal values} -body {
    measure::extremes {0 1 2 3 4} {1.0 2.0 2.0 -1.0 -1.0} 0 4
} -result {peak 2.0 t_peak 1 trough -1.0 t_trough 3}

test extremes-2.1 {empty window} -body {
    measure::extremes {0 1 2} {0.0 1.0 2.0} 1.5 1.5
} -returnCodes error -result {empty window from 1.5 to 1.5}

test extremes-2.2 {window past the record} -body {
    measure::extremes {0 1 2} {0.0 1.0 2.0} 1 3
} -returnCodes error -match glob -result {window 1 to 3 lies outside the record*}

# ------------------------------------------------------------------------------
# loop_post.tcl on ngspice output
# ------------------------------------------------------------------------------

# Closed form of the toy loop in tests/cases/middlebrook_toy.sp
proc toy_loop {frequency} {
    set s [list 0.0 [expr {2.0 * acos(-1.0) * $frequency}]]
    set load [measure::cdiv {1.0 0.0} [measure::cadd {1e-4 0.0} [measure::cmul $s {100e-9 0.0}]]]
    set forward [measure::cdiv {500.0 0.0} [list 1.0 [expr {$frequency / 1e6}]]]
    measure::cmul $forward [measure::cdiv $load [measure::cadd {2e3 0.0} $load]]
}

# ngspice writes its files in the folder it is started from
set toy [fresh_folder toy]
cd $toy
set toy_status [catch {
    exec ngspice -b [file join $cases middlebrook_toy.sp] > [file join $toy ngspice.log] 2>@1
} toy_message]
cd $root

test loop-1.1 {ngspice toy loop ran} -body {
    if {$toy_status} {
        return "ngspice failed: $toy_message"
    }
    list $toy_status [file exists [file join $toy middlebrook.dat]] [file exists [file join $toy amp.dat]] \
        [file exists [file join $toy gate.dat]]
} -result {0 1 1 1}

proc toy_error {file first second} {
    set data [measure::read_wrdata [file join $::toy $file]]
    set loop [measure::middlebrook [measure::vector $data $first complex] [measure::vector $data $second complex]]
    set worst 0.0
    foreach frequency [dict get $data x] value $loop {
        set expected [toy_loop $frequency]
        set error [expr {[measure::cabs [measure::cadd $value [list [expr {-[lindex $expected 0]}] \
            [expr {-[lindex $expected 1]}]]]] / [measure::cabs $expected]}]
        set worst [expr {max($worst, $error)}]
    }
    list [llength $loop] [expr {$worst < 1e-5}]
}

test loop-1.2 {Tv and Ti combine to the closed-form T at every point} -body {
    toy_error middlebrook.dat tv ti
} -result {181 1}

test loop-1.4 {the gate break combines to the same T} -body {
    toy_error gate.dat gv gi
} -result {181 1}

test loop-1.3 {figures against the closed form} -body {
    lassign [run_script loop_post.tcl $toy] code output errors
    set found [figures $output]
    set low 1e3
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[measure::cabs [toy_loop $middle]] > 1.0} {set low $middle} else {set high $middle}
    }
    set margin [expr {180.0 + [measure::cdeg [toy_loop $low]]}]
    list $code [dict keys $found] \
        [near_relative [dict get $found fc_hz] $low 0.003] \
        [near [dict get $found pm_deg] $margin 0.1] \
        [near [dict get $found loop_gain_db] [expr {20 * log10([measure::cabs [toy_loop 0.1]])}] 0.01] \
        [expr {[dict get $found open_loop_poles] == 0}] \
        [near_relative [dict get $found fc_gate_hz] $low 0.003] \
        [near [dict get $found pm_gate_deg] $margin 0.1] \
        [near [dict get $found a_dc_db] 60.0 0.01] \
        [near [dict get $found a_plateau_db] 60.0 0.01] \
        [near_relative [dict get $found fa_hz] 1e6 0.003] \
        [near [dict get $found adaptive_loop] 0.0 0.002] $errors
} -result {0 {pm_deg fc_hz loop_gain_db open_loop_poles pm_gate_deg fc_gate_hz a_dc_db a_plateau_db fa_hz adaptive_loop} 1 1 1 1 1 1 1 1 1 1 {}}

# A folder holding the toy's files, less one and with others in their place
proc toy_folder {name leave args} {
    set folder [fresh_folder $name]
    foreach file {middlebrook.dat amp.dat gate.dat} {
        if {$file ne $leave} {
            file copy [file join $::toy $file] $folder
        }
    }
    foreach {file text} $args {
        write_file [file join $folder $file] $text
    }
    return $folder
}

test loop-2.1 {without amp.dat the open-loop poles are not assumed} -body {
    lassign [run_script loop_post.tcl [toy_folder noamp amp.dat]] code output errors
    list $code $output [string match {loop_post: no such file: *amp.dat} $errors]
} -result {1 {} 1}

test loop-2.8 {without gate.dat} -body {
    lassign [run_script loop_post.tcl [toy_folder nogate gate.dat]] code output errors
    list $code $output [string match {loop_post: no such file: *gate.dat} $errors]
} -result {1 {} 1}

test loop-2.9 {an amplifier turned over against a loop that starts at 0 deg} -body {
    set folder [toy_folder turned amp.dat]
    set data [measure::read_wrdata [file join $::toy amp.dat]]
    set lines [list " frequency av av"]
    foreach frequency [dict get $data x] value [measure::vector $data av complex] {
        lappend lines [format " %.10e %.10e %.10e" $frequency [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
    }
    write_file [file join $folder amp.dat] "[join $lines \n]\n"
    lassign [run_script loop_post.tcl $folder] code output errors
    list $code $output [string match {loop_post: T starts at * deg at 0.1 Hz, which 1 open-loop right-half-plane pole(s) do not explain*} $errors]
} -result {1 {} 1}

test loop-2.2 {missing middlebrook.dat} -body {
    set folder [toy_folder nodata middlebrook.dat]
    lassign [run_script loop_post.tcl $folder] code output errors
    list $code $output [string match {loop_post: no such file: *middlebrook.dat} $errors]
} -result {1 {} 1}

test loop-2.3 {tv and ti absent from middlebrook.dat} -body {
    set folder [toy_folder notv middlebrook.dat]
    file copy [file join $cases rc_ac.dat] [file join $folder middlebrook.dat]
    lassign [run_script loop_post.tcl $folder] code output errors
    list $code $output $errors
} -result {1 {} {loop_post: no vector tv (the file holds: v(out), gain)}}

test loop-2.4 {ti absent from middlebrook.dat} -body {
    set folder [toy_folder noti middlebrook.dat]
    write_file [file join $folder middlebrook.dat] \
        " frequency tv tv\n 1.0e+00 1.0e+02 0.0e+00\n 1.0e+09 1.0e-02 0.0e+00\n"
    lassign [run_script loop_post.tcl $folder] code output errors
    list $code $output $errors
} -result {1 {} {loop_post: no vector ti (the file holds: tv)}}

test loop-2.5 {tv written as a real vector} -body {
    set folder [toy_folder realtv middlebrook.dat]
    write_file [file join $folder middlebrook.dat] \
        " frequency tv ti ti\n 1.0e+00 1.0e+02 1.0e+03 0.0e+00\n 1.0e+09 1.0e-02 1.0e+03 0.0e+00\n"
    lassign [run_script loop_post.tcl $folder] code output errors
    list $code $output $errors
} -result {1 {} {loop_post: vector tv is real, complex expected}}

test loop-2.6 {garbled amp.dat fails the run} -body {
    set folder [toy_folder badamp amp.dat]
    file copy [file join $cases wrdata_columns.dat] [file join $folder amp.dat]
    lassign [run_script loop_post.tcl $folder] code output errors
    list $code $output [string match {loop_post: *amp.dat line 3: 3 columns*} $errors]
} -result {1 {} 1}

test loop-2.7 {no folder given} -body {
    lassign [run_script loop_post.tcl] code output errors
    list $code $output $errors
} -result {1 {} {loop_post: usage: loop_post.tcl DIR}}

# ------------------------------------------------------------------------------
# settle_post.tcl
# ------------------------------------------------------------------------------

proc wake_file {folder times values} {
    set text " time            v(vout)        \n"
    foreach t $times v $values {
        append text [format " %.8e  %.8e \n" $t $v]
    }
    write_file [file join $folder wake.dat] $text
}

test settle-1.1 {t0 as argument} -body {
    set folder [fresh_folder wake1]
    wake_file $folder $rise_times $rise_values
    lassign [run_script settle_post.tcl $folder 10e-6] code output errors
    set found [figures $output]
    list $code [dict keys $found] [near [dict get $found t_wake_us] 17.6 1e-4] \
        [near [dict get $found vout_peak_v] 1.3 1e-6] $errors
} -result {0 {t_wake_us vout_peak_v} 1 1 {}}

test settle-1.2 {t0 from wake.t0} -body {
    set folder [fresh_folder wake2]
    wake_file $folder $rise_times $rise_values
    write_file [file join $folder wake.t0] "2e-05\n"
    set found [figures [lindex [run_script settle_post.tcl $folder] 1]]
    list [near [dict get $found t_wake_us] 7.6 1e-4] [near [dict get $found vout_peak_v] 1.3 1e-6]
} -result {1 1}

test settle-1.3 {peak counted from t0 only} -body {
    set folder [fresh_folder wake3]
    wake_file $folder {0 5e-6 10e-6 20e-6 30e-6 1e-3} {0.0 1.4 0.0 1.25 1.2 1.2}
    set found [figures [lindex [run_script settle_post.tcl $folder 10e-6] 1]]
    list [near [dict get $found vout_peak_v] 1.25 1e-6] [near [dict get $found t_wake_us] 15.2 1e-4]
} -result {1 1}

test settle-2.1 {no time origin} -body {
    set folder [fresh_folder wake4]
    wake_file $folder $rise_times $rise_values
    lassign [run_script settle_post.tcl $folder] code output errors
    list $code $output [string match {settle_post: no time origin*} $errors]
} -result {1 {} 1}

test settle-2.2 {garbled wake.t0} -body {
    set folder [fresh_folder wake5]
    wake_file $folder $rise_times $rise_values
    write_file [file join $folder wake.t0] "10u\n"
    lassign [run_script settle_post.tcl $folder] code output errors
    list $code $output [string match {settle_post: *wake.t0: t0 "10u" is not a finite number} $errors]
} -result {1 {} 1}

test settle-2.3 {never settles} -body {
    set folder [fresh_folder wake6]
    wake_file $folder {0 10e-6 20e-6 1e-3} {0.0 0.0 1.2 0.0}
    lassign [run_script settle_post.tcl $folder 10e-6] code output errors
    list $code $output [string match {settle_post: *} $errors]
} -result {1 {} 1}

test settle-2.4 {missing wake.dat} -body {
    set folder [fresh_folder wake7]
    lassign [run_script settle_post.tcl $folder 10e-6] code output errors
    list $code $output [string match {settle_post: no such file: *wake.dat} $errors]
} -result {1 {} 1}

test settle-2.5 {t0 in microseconds by mistake} -body {
    set folder [fresh_folder wake8]
    wake_file $folder $rise_times $rise_values
    lassign [run_script settle_post.tcl $folder 10] code output errors
    list $code $output [string match {settle_post: t0 = 10.0 lies outside the record*} $errors]
} -result {1 {} 1}

test settle-2.6 {AC file in place of a transient} -body {
    set folder [fresh_folder wake9]
    file copy [file join $cases rc_ac.dat] [file join $folder wake.dat]
    lassign [run_script settle_post.tcl $folder 1e-6] code output errors
    list $code $output $errors
} -result {1 {} {settle_post: wake.dat: scale is frequency, not time}}

# ------------------------------------------------------------------------------
# Load-step settling
# ------------------------------------------------------------------------------

# 1.2 V, a dip to 1.19 V at 301 us that recovers to 1.198 V with tau 5 us, then
# a 6 mV rise at 401 us that decays to 1.2 V with tau 20 us. Inside 1 mV after
# 300 + 1 + 5 ln 8 = 311.40 us and 400 + 1 + 20 ln 6 = 436.83 us.
proc step_record {folder} {
    set lines [list "time v(vout)"]
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 1e-7}]
        if {$t < 301e-6} {
            set v 1.2
        } elseif {$t < 401e-6} {
            set v [expr {1.198 - 0.008 * exp(-($t - 301e-6) / 5e-6)}]
        } else {
            set v [expr {1.2 + 0.006 * exp(-($t - 401e-6) / 20e-6)}]
        }
        lappend lines [format "%.8e %.10e" $t $v]
    }
    write_file [file join $folder step.dat] "[join $lines \n]\n"
}

test step-1.1 {settling after each edge, 11.40 and 36.83 us} -body {
    set folder [fresh_folder step]
    step_record $folder
    lassign [run_script step_post.tcl $folder] code output errors
    set found [figures $output]
    list $code [dict keys $found] [near [dict get $found settle_rise_us] 11.40 0.1] \
        [near [dict get $found settle_fall_us] 36.83 0.1] $errors
} -result {0 {settle_rise_us settle_fall_us} 1 1 {}}

test step-2.1 {no step.dat} -body {
    set folder [fresh_folder nostep]
    lassign [run_script step_post.tcl $folder] code output errors
    list $code $output [string match {step_post: *step.dat*} $errors]
} -result {1 {} 1}

test step-2.2 {record without v(vout)} -body {
    set folder [fresh_folder wrongstep]
    write_file [file join $folder step.dat] "time v(gate)\n0 1.2\n6e-4 1.2\n"
    lassign [run_script step_post.tcl $folder] code output errors
    list $code $output
} -result {1 {}}

test step-2.3 {record that ends before the second edge settles} -body {
    set folder [fresh_folder shortstep]
    write_file [file join $folder step.dat] "time v(vout)\n0 1.2\n3.5e-4 1.19\n"
    lassign [run_script step_post.tcl $folder] code output errors
    list $code $output
} -result {1 {}}

cleanupTests
file delete -force $scratch
