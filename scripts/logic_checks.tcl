# ------------------------------------------------------------------------------
# logic_checks.tcl  --  event checks of the sequencer around the model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval logic {
    namespace export read_waves edges reset_record record expect check_wake check_ready_output \
        check_settled check_shutdown check_reset check_discharge check_vin_late

    # clocks of rtl/lirreg_sequencer.sv
    variable amp_clocks   16
    variable gate_clocks  8
    variable ready_clocks 32

    variable outputs {bias_en amp_en gate_en ready}
    variable enables {gate_en amp_en bias_en}
    variable vectors {en rst_n bias_en amp_en gate_en ready pgood vout vin vddd i_cap i_load}

    # Defaults of every check. Edges that follow one clock edge through the same
    # output cell differ by whole clocks to within picoseconds, so a 2 % clock
    # tolerance is only the interpolation between time points. The discharge
    # bound is twice the datasheet's 1.1 kOhm.
    variable defaults {
        -period         1e-6
        -tolerance      0.02
        -band           0.02
        -at_once        20e-9
        -settle_band    0.002
        -settle_time    10e-6
        -hold           10e-6
        -discharge_ohm  2200.0
        -discharged_v   0.05
        -rise_v         1e-3
        -until          {}
    }

    variable checks 0
    variable failures {}
    variable results {}
}

# ------------------------------------------------------------------------------
# Record of checks
# ------------------------------------------------------------------------------

proc logic::reset_record {} {
    variable checks 0
    variable failures {}
    variable results {}
}

# checks, failures (messages) and results (a line for every check)
proc logic::record {} {
    variable checks
    variable failures
    variable results
    dict create checks $checks failures $failures results $results
}

# One check, its condition evaluated in the caller. A miss is kept as
# "run: what (detail)".
proc logic::expect {run what condition {detail ""}} {
    variable checks
    variable failures
    variable results
    incr checks
    set passed [uplevel 1 [list expr $condition]]
    set message "$run: $what"
    if {$detail ne ""} {
        append message " ($detail)"
    }
    lappend results "[expr {$passed ? {pass} : {miss}}] $message"
    if {!$passed} {
        lappend failures $message
    }
    return $passed
}

proc logic::settings {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        return -code error "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error "unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# A wrdata file with a single scale, as a dict: time and each vector by name.
# Every vector of the bench must be present.
proc logic::read_waves {path} {
    variable vectors
    set data [measure::read_wrdata $path]
    if {[dict get $data scale] ne "time"} {
        return -code error "$path: the scale is [dict get $data scale], not time"
    }
    set waves [dict create time [dict get $data x]]
    foreach name $vectors {
        if {[catch {measure::vector $data $name real} values]} {
            return -code error "$path: $values"
        }
        dict set waves $name $values
    }
    measure::check_waveform [dict get $waves time] [dict get $waves vout]
    return $waves
}

proc logic::value_at {waves name t} {
    measure::value_at [dict get $waves time] [dict get $waves $name] $t
}

proc logic::end_time {waves} {
    lindex [dict get $waves time] end
}

# Crossings of the level, interpolated: a dict of rise and fall times.
proc logic::edges {waves name level} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set rises {}
    set falls {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {($previous < $level) != ($v < $level)} {
            set crossing [expr {$previous_time + ($level - $previous) / ($v - $previous) * ($t - $previous_time)}]
            if {$v >= $level} {
                lappend rises $crossing
            } else {
                lappend falls $crossing
            }
        }
        set previous_time $t
        set previous $v
    }
    dict create rise $rises fall $falls
}

# The first time in the list after t (and before until), or "" for none.
proc logic::first_after {times t {until {}}} {
    foreach candidate $times {
        if {$candidate > $t && ($until eq "" || $candidate <= $until)} {
            return $candidate
        }
    }
    return ""
}

proc logic::last_before {times t} {
    set found ""
    foreach candidate $times {
        if {$candidate < $t} {
            set found $candidate
        }
    }
    return $found
}

proc logic::count_between {times start stop} {
    set count 0
    foreach candidate $times {
        if {$candidate > $start && $candidate <= $stop} {
            incr count
        }
    }
    return $count
}

proc logic::high_at {waves name level t} {
    expr {[value_at $waves $name $t] >= $level}
}

proc logic::clocks {interval period} {
    expr {$interval / $period}
}

proc logic::us {t} {
    format %.3f [expr {$t * 1e6}]
}

# Half of the logic supply at the end of the record.
proc logic::level {waves} {
    set supply [lindex [dict get $waves vddd] end]
    if {$supply < 0.5} {
        return -code error "VDDD is [format %.3f $supply] V at the end of the record"
    }
    expr {$supply / 2.0}
}

# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

# From start (en rising, or rst_n released with en high): bias_en 2 to 3
# clocks later, amp_en 16 clocks after it, gate_en 8 after that, and ready 32
# clocks after the later of gate_en and power good's second flop, which is 1 to
# 2 clocks after power good rises. Every output then stays high to until.
# Returns a dict of the event times found.
proc logic::check_wake {waves run start args} {
    variable amp_clocks
    variable gate_clocks
    variable ready_clocks
    variable outputs
    set options [settings $args]
    set period [dict get $options -period]
    set tolerance [dict get $options -tolerance]
    set until [dict get $options -until]
    if {$until eq ""} {
        set until [end_time $waves]
    }
    set level [level $waves]

    # rises after start
    set found [dict create]
    foreach name [concat $outputs pgood] {
        set edges($name) [edges $waves $name $level]
        dict set found $name [first_after [dict get $edges($name) rise] $start $until]
    }
    foreach name $outputs {
        set rise [dict get $found $name]
        expect $run "$name rises after [us $start] us" {$rise ne ""} \
            [expr {$rise eq "" ? "no rising edge" : "at [us $rise] us"}]
    }
    set bias  [dict get $found bias_en]
    set amp   [dict get $found amp_en]
    set gate  [dict get $found gate_en]
    set ready [dict get $found ready]

    # order
    foreach {first second} {bias_en amp_en amp_en gate_en gate_en ready} {
        set early [dict get $found $first]
        set late [dict get $found $second]
        if {$early eq "" || $late eq ""} {
            expect $run "$second after $first" 0 "an edge is missing"
        } else {
            expect $run "$second after $first" {$late > $early} \
                "$first at [us $early] us, $second at [us $late] us"
        }
    }

    # counts
    if {$bias ne ""} {
        set count [clocks [expr {$bias - $start}] $period]
        expect $run "bias_en 2 to 3 clocks after the start" \
            {$count >= 2 - $tolerance && $count <= 3 + $tolerance} [format "%.3f clocks" $count]
    } else {
        expect $run "bias_en 2 to 3 clocks after the start" 0 "no rising edge"
    }
    foreach {name from expected} [list amp_en $bias $amp_clocks gate_en $amp $gate_clocks] {
        set to [dict get $found $name]
        if {$from eq "" || $to eq ""} {
            expect $run "$name $expected clocks after the step before" 0 "an edge is missing"
            continue
        }
        set count [clocks [expr {$to - $from}] $period]
        expect $run "$name $expected clocks after the step before" \
            {abs($count - $expected) <= $tolerance} [format "%.3f clocks" $count]
    }

    # ready against the count, from the power-good rise that started it
    set good ""
    if {$ready ne ""} {
        set good [last_before [dict get $edges(pgood) rise] $ready]
    }
    dict set found pgood $good
    if {$ready eq "" || $gate eq "" || $good eq ""} {
        expect $run "ready $ready_clocks clocks after gate_en and power good's flops" 0 \
            "an edge is missing (ready, gate_en or power good)"
    } else {
        set lower [expr {max($gate + $ready_clocks * $period, $good + ($ready_clocks + 1) * $period)}]
        set upper [expr {max($gate + $ready_clocks * $period, $good + ($ready_clocks + 2) * $period)}]
        expect $run "ready $ready_clocks clocks after gate_en and power good's flops" \
            {$ready >= $lower - $tolerance * $period && $ready <= $upper + $tolerance * $period} \
            [format "%.3f clocks after gate_en, %.3f after power good" \
                [clocks [expr {$ready - $gate}] $period] [clocks [expr {$ready - $good}] $period]]
    }

    # held high
    foreach name $outputs {
        set rise [dict get $found $name]
        if {$rise eq ""} {
            continue
        }
        set drops [count_between [dict get $edges($name) fall] $rise $until]
        expect $run "$name stays high to [us $until] us" {$drops == 0} "$drops falling edges"
    }
    return $found
}

# Every rise of ready must find the output within the band of its final value.
proc logic::check_ready_output {waves run final args} {
    set options [settings $args]
    set band [expr {[dict get $options -band] * abs($final)}]
    set level [level $waves]
    foreach rise [dict get [edges $waves ready $level] rise] {
        set vout [value_at $waves vout $rise]
        expect $run "output within [format %g [expr {100 * [dict get $options -band]}]] % as ready rises at [us $rise] us" \
            {abs($vout - $final) <= $band} [format "%.4f V against %.4f V" $vout $final]
    }
}

# The final value: the mean over the last settle_time, which must hold within
# settle_band of it.
proc logic::check_settled {waves run args} {
    set options [settings $args]
    set times [dict get $waves time]
    set values [dict get $waves vout]
    set stop [lindex $times end]
    set start [expr {$stop - [dict get $options -settle_time]}]
    if {$start <= [lindex $times 0]} {
        expect $run "output settled at the end" 0 "the record is shorter than the window"
        return ""
    }
    set final [measure::final_value $times $values [expr {($stop - $start) / ($stop - [lindex $times 0])}]]
    lassign [measure::window $times $values $start $stop] cut_times cut_values
    set spread 0.0
    foreach v $cut_values {
        set spread [expr {max($spread, abs($v - $final))}]
    }
    expect $run "output settled at the end" {$spread <= [dict get $options -settle_band] * abs($final)} \
        [format "%.2f mV from its mean of %.4f V" [expr {$spread * 1e3}] $final]
    return $final
}

# ------------------------------------------------------------------------------
# Shutdown and reset
# ------------------------------------------------------------------------------

# The outputs high at t must be exactly those listed.
proc logic::check_step {waves run t high} {
    variable outputs
    set level [level $waves]
    foreach name $outputs {
        set expected [expr {$name in $high}]
        set seen [high_at $waves $name $level $t]
        expect $run "$name [expr {$expected ? {high} : {low}}] at [us $t] us" {$seen == $expected}
    }
}

# en falls at drop with the outputs in high on: the highest enable falls 2 to 3
# clocks later and the others one clock apart in the order gate_en, amp_en,
# bias_en. Ready, if high, falls no later than the first. Nothing rises again.
proc logic::check_shutdown {waves run drop high args} {
    variable enables
    variable outputs
    set options [settings $args]
    set period [dict get $options -period]
    set tolerance [dict get $options -tolerance]
    set level [level $waves]
    set stop [end_time $waves]

    check_step $waves $run [expr {$drop - 1e-9}] $high
    foreach name $outputs {
        set edges($name) [edges $waves $name $level]
    }

    # enables in order
    set previous ""
    set first ""
    set last ""
    foreach name $enables {
        if {$name ni $high} {
            continue
        }
        set fall [first_after [dict get $edges($name) fall] $drop]
        if {$fall eq ""} {
            expect $run "$name falls after en" 0 "no falling edge"
            set previous ""
            continue
        }
        if {$first eq ""} {
            set first $fall
            set count [clocks [expr {$fall - $drop}] $period]
            expect $run "$name falls 2 to 3 clocks after en" \
                {$count >= 2 - $tolerance && $count <= 3 + $tolerance} [format "%.3f clocks" $count]
        } elseif {$previous ne ""} {
            set count [clocks [expr {$fall - $previous}] $period]
            expect $run "$name falls 1 clock after the stage above" \
                {abs($count - 1) <= $tolerance} [format "%.3f clocks" $count]
        } else {
            expect $run "$name falls 1 clock after the stage above" 0 "the stage above did not fall"
        }
        set previous $fall
        set last $fall
    }

    # ready first
    if {"ready" in $high} {
        set fall [first_after [dict get $edges(ready) fall] $drop]
        if {$fall eq "" || $first eq ""} {
            expect $run "ready falls first" 0 "an edge is missing"
        } else {
            expect $run "ready falls first" {$fall <= $first + $tolerance * $period} \
                "ready at [us $fall] us, the first enable at [us $first] us"
        }
    }

    # never again
    foreach name $outputs {
        set rises [count_between [dict get $edges($name) rise] $drop $stop]
        expect $run "$name stays low after en falls" \
            {$rises == 0 && ![high_at $waves $name $level $stop]} "$rises rising edges"
    }
    return $last
}

# rst_n low from assert to release with the outputs in high on: every output
# falls within at_once of the assert, and all stay low until the release.
proc logic::check_reset {waves run assert release high args} {
    variable outputs
    set options [settings $args]
    set at_once [dict get $options -at_once]
    set level [level $waves]

    check_step $waves $run [expr {$assert - 1e-9}] $high
    foreach name $outputs {
        set edges [edges $waves $name $level]
        if {$name in $high} {
            set fall [first_after [dict get $edges fall] $assert]
            expect $run "$name low at once on reset" {$fall ne "" && $fall - $assert <= $at_once} \
                [expr {$fall eq "" ? "no falling edge" : [format "%.1f ns" [expr {($fall - $assert) * 1e9}]]}]
        }
        set rises [count_between [dict get $edges rise] $assert $release]
        expect $run "$name low through the reset" {$rises == 0 && ![high_at $waves $name $level $release]} \
            "$rises rising edges"
    }
}

# From start to the end the regulator must not drive the output up, and must
# sink at least vout over the discharge bound, taken as charge over the
# window, unless the output is already near 0 V.
proc logic::check_discharge {waves run start args} {
    set options [settings $args]
    set times [dict get $waves time]
    set stop [lindex $times end]
    if {$start eq "" || $stop - $start < [dict get $options -hold]} {
        expect $run "output discharged" 0 "no window of [us [dict get $options -hold]] us after the shutdown"
        return
    }

    # no recharge
    lassign [measure::window $times [dict get $waves vout] $start $stop] cut_times cut_values
    set lowest [lindex $cut_values 0]
    set rise 0.0
    foreach v $cut_values {
        set lowest [expr {min($lowest, $v)}]
        set rise [expr {max($rise, $v - $lowest)}]
    }
    expect $run "output never rises after the shutdown" {$rise <= [dict get $options -rise_v]} \
        [format "%.2f mV" [expr {$rise * 1e3}]]

    # sink current against vout / discharge bound
    set output {}
    foreach capacitor [dict get $waves i_cap] load [dict get $waves i_load] {
        lappend output [expr {$capacitor + $load}]
    }
    set sunk 0.0
    set needed 0.0
    set volts 0.0
    lassign [measure::window $times $output $start $stop] - current_values
    for {set k 0} {$k + 1 < [llength $cut_times]} {incr k} {
        set step [expr {[lindex $cut_times $k+1] - [lindex $cut_times $k]}]
        set sunk [expr {$sunk - 0.5 * ([lindex $current_values $k] + [lindex $current_values $k+1]) * $step}]
        set volts [expr {$volts + 0.5 * ([lindex $cut_values $k] + [lindex $cut_values $k+1]) * $step}]
    }
    set span [expr {$stop - $start}]
    set mean_v [expr {$volts / $span}]
    set mean_i [expr {$sunk / $span}]
    set needed [expr {$mean_v / [dict get $options -discharge_ohm]}]
    expect $run "output discharged" {$mean_v <= [dict get $options -discharged_v] || $mean_i >= $needed} \
        [format "%.1f uA sunk at %.3f V, %.1f uA needed" [expr {$mean_i * 1e6}] $mean_v [expr {$needed * 1e6}]]
}

# ------------------------------------------------------------------------------
# VIN late
# ------------------------------------------------------------------------------

# Ready must not rise after arrival before the output has entered the band
# for good, and must rise within the count and power good's two flops of it.
proc logic::check_vin_late {waves run arrival final args} {
    variable ready_clocks
    set options [settings $args]
    set period [dict get $options -period]
    set tolerance [dict get $options -tolerance]
    set band [expr {[dict get $options -band] * abs($final)}]
    set level [level $waves]

    set ready [first_after [dict get [edges $waves ready $level] rise] $arrival]
    if {![expect $run "ready rises after VIN arrives" {$ready ne ""} \
            [expr {$ready eq "" ? "no rising edge" : "at [us $ready] us"}]]} {
        expect $run "ready only with the output within the band" 0 "no rising edge"
        expect $run "ready within the count of the output settling" 0 "no rising edge"
        return ""
    }

    # last entry into the band before ready
    set entry ""
    set previous_time ""
    foreach t [dict get $waves time] v [dict get $waves vout] {
        if {$t < $arrival} {
            continue
        }
        if {$t > $ready} {
            break
        }
        set inside [expr {abs($v - $final) <= $band}]
        if {!$inside} {
            set entry ""
        } elseif {$entry eq ""} {
            set entry $t
        }
    }
    if {![expect $run "ready only with the output within the band" {$entry ne ""} \
            [format "%.4f V at ready against %.4f V" [value_at $waves vout $ready] $final]]} {
        expect $run "ready within the count of the output settling" 0 "the output never settled before ready"
        return ""
    }
    set count [clocks [expr {$ready - $entry}] $period]
    expect $run "ready within the count of the output settling" {$count <= $ready_clocks + 2 + $tolerance} \
        [format "%.3f clocks after the output entered the band at %s us" $count [us $entry]]
    return [expr {$ready - $entry}]
}
