#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_records.tcl  --  loop, rejection and step records of the model
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval records {
    variable root [file dirname $here]
    variable out  build/model_records
    variable doc  doc

    variable config  signoff/lirreg.toml
    variable corners {tt slow_cold fast_hot}
    variable jobs    3

    # loads, A
    variable loop_loads  {0.1e-3 0.2e-3 0.5e-3 1e-3 2e-3 3e-3 5e-3 10e-3 20e-3 30e-3}
    variable psrr_loads  {20e-3 1e-3}
    variable psrr_points {100 1e3 10e3 100e3 1e6 10e6}
    variable train       {0.1e-3 1e-3 5e-3 20e-3 5e-3 0.2e-3 20e-3 0.1e-3}
    variable spacing     100e-6
    variable edge        1e-6

    # output at the operating point that counts as regulating, V
    variable regulation {1.08 1.32}

    # pin break: Tv * Ti must be one within this
    variable one_port 1e-6

    # transistor figures of run Q in README.md
    variable transistor_margin "51.6 to 90.4 deg between 0.1 and 20 mA"
    variable transistor_psrr   "48.6 to 60.3 dB at 10 kHz and 35.9 to 41.4 dB at 100 kHz"
    variable transistor_step   "an undershoot of 11.3 to 13.3 mV from 0.2 to 20 mA and an overshoot of 7.0 to 8.2 mV back"
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Margin at the VOUT pin. The pin is both the model's sense input and its
# output, so Tv * Ti is one and the double-injection T is zero; the margin is
# read from Tv, with open-loop poles counted from the pin admittance yp.
# Returns a dict: pm_deg, fc_hz, gain_db, poles, one_port (largest |Tv Ti - 1|).
proc records::pin_margin {frequencies tv ti yp} {
    variable one_port
    if {[llength $tv] != [llength $ti] || [llength $tv] != [llength $yp]} {
        return -code error "Tv, Ti and the pin admittance have [llength $tv], [llength $ti] and [llength $yp] points"
    }
    set worst 0.0
    foreach voltage $tv current $ti {
        set worst [expr {max($worst, [measure::cabs [measure::cadd [measure::cmul $voltage $current] {-1.0 0.0}]])}]
    }
    if {$worst > $one_port} {
        return -code error [format "Tv * Ti is %.3g away from one, so the pin is no one-port and Tv is not the loop gain" $worst]
    }
    set poles [measure::open_loop_poles $frequencies $yp]
    set margin [measure::loop_margin $frequencies $tv $poles]
    dict set margin poles $poles
    dict set margin one_port $worst
}

# Value of a real curve at one frequency, linear in log f.
proc records::at_frequency {frequencies values at} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        return -code error "[llength $frequencies] frequencies and [llength $values] values"
    }
    # ngspice's last point of a decade sweep can miss its stop by a rounding
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {abs($at - $first) <= 1e-9 * $first} {
        set at $first
    } elseif {abs($at - $last) <= 1e-9 * $last} {
        set at $last
    }
    if {$at < $first || $at > $last} {
        return -code error [format "%g Hz is outside the sweep (%g to %g Hz)" $at $first $last]
    }
    for {set k 0} {$k + 1 < [llength $frequencies]} {incr k} {
        set low [lindex $frequencies $k]
        set high [lindex $frequencies $k+1]
        if {$high <= $low || $low <= 0} {
            return -code error "frequencies must be positive and rising ($high after $low)"
        }
        if {$at <= $high} {
            set fraction [expr {log($at / $low) / log($high / $low)}]
            set below [lindex $values $k]
            return [expr {$below + $fraction * ([lindex $values $k+1] - $below)}]
        }
    }
}

# Undershoot and overshoot after each load edge: the level at the edge less
# the lowest output before the next edge, and the highest output less that
# level. Returns one dict per edge: level, trough, peak, undershoot, overshoot.
proc records::edge_excursions {times values edges stop} {
    set previous -inf
    foreach start $edges {
        if {$start <= $previous} {
            return -code error "edge times must rise ($start after $previous)"
        }
        set previous $start
    }
    if {$stop <= $previous} {
        return -code error "the record stops at $stop, not after the last edge at $previous"
    }
    set found {}
    foreach start $edges end [concat [lrange $edges 1 end] [list $stop]] {
        set level [measure::value_at $times $values $start]
        set range [measure::extremes $times $values $start $end]
        set trough [dict get $range trough]
        set peak [dict get $range peak]
        lappend found [dict create level $level trough $trough peak $peak \
            undershoot [expr {$level - $trough}] overshoot [expr {$peak - $level}]]
    }
    return $found
}

# The number printed once as 'name = value' in an ngspice log.
proc records::printed {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] != 2} {
        return -code error "the log printed $name [expr {[llength $found] / 2}] times, once expected"
    }
    measure::number [lindex $found 1] $name
}

# The log of one ngspice run, which must show no error.
proc records::check_log {path status} {
    if {![file isfile $path]} {
        return -code error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*(error|fatal)\y(?!\s*=).*$|timestep too small.*$|simulation\(s\) aborted} $text found]} {
        return -code error "ngspice reported: [string trim $found]"
    }
    if {$status} {
        return -code error "ngspice exited with status $status"
    }
    return $text
}

proc records::regulating {vout where} {
    variable regulation
    lassign $regulation low high
    if {$vout < $low || $vout > $high} {
        return -code error [format "the output is %.4g V %s, outside %g to %g V" $vout $where $low $high]
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc records::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc records::milliamps {current} {
    format %gm [expr {$current * 1e3}]
}

# Corner conditions from the model bench's header: temp, vdd, vddd.
proc records::conditions {header} {
    if {![file isfile $header]} {
        return -code error "no header $header"
    }
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {name pattern} {temp {^\.temp\s+(\S+)} vdd {^\.param\s+vdd\s*=\s*(\S+)} vddd {^\.param\s+vddd\s*=\s*(\S+)}} {
        if {![regexp -line $pattern $text -> value]} {
            return -code error "$header sets no $name"
        }
        dict set found $name [measure::number $value "$name in $header"]
    }
    return $found
}

# Fixture, enables and the model at one corner; the model's VOUT is pin.
proc records::top {title corner card conditions pin} {
    variable root
    dict with conditions {}
    return "* lirreg model, $title, $corner
.param vdd=$vdd vddd=$vddd en_level={vddd}
.temp $temp
.include \"$card\"
.include \"$root/benches/fixture.inc\"
.include \"$root/benches/static_enables.inc\"

Nreg vin 0 vddd vref $pin bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg_$corner
Cpgood   pgood  0      5f
"
}

# The model's output settles slowly, so the ramp that finds each operating
# point runs 1 ms: at 200 us the margin at tt, 1 mA read 1.7 deg high.
proc records::control {body} {
    variable root
    return ".control
pre_osdi $root/build/model/lirreg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 1m 50u
$body
.endc
.end
"
}

proc records::loop_deck {corner card conditions load} {
    set name loop_[milliamps $load]
    return [list $name "[top "loop gain at VOUT, [milliamps $load]A" $corner $card $conditions vpin]
Rload    vout   0      [expr {1.2 / $load}]

* ---- pin break: return side the output network, input side the pin -------------
Vret     vout   node   dc 0
Vinj     node   vpin   dc 0 ac 0
Iinj     0      node   dc 0 ac 0

.option method=trap reltol=1e-4 rshunt=1e12
[control "op
let vout_op = v(vpin)
print vout_op
alter vinj acmag=1
ac dec 20 0.1 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 0.1 100meg
let tv = -ac1.v(vout) / ac1.v(vpin)
let ti = -ac2.i(vret) / ac2.i(vinj)
let yp = ac1.i(vinj) / ac1.v(vpin)
wrdata $name.dat tv ti yp"]"]
}

proc records::psrr_deck {corner card conditions load} {
    set name psrr_[milliamps $load]
    return [list $name "[top "supply rejection at [milliamps $load]A" $corner $card $conditions vout]
Rload    vout   0      [expr {1.2 / $load}]

.option method=gear reltol=1e-4 rshunt=1e12
[control "alter vsupply ac = 1
op
let vout_op = v(vout)
print vout_op
ac dec 20 100 10meg
let rejection = -db(v(vout) / v(vin))
wrdata $name.dat rejection"]"]
}

proc records::train_times {} {
    variable train
    variable spacing
    set edges {}
    for {set k 1} {$k < [llength $train]} {incr k} {
        lappend edges [expr {$k * $spacing}]
    }
    return $edges
}

proc records::train_deck {corner card conditions} {
    variable train
    variable edge
    variable spacing
    set points [list 0 [lindex $train 0]]
    foreach start [train_times] before [lrange $train 0 end-1] after [lrange $train 1 end] {
        lappend points [format %g $start] $before [format %g [expr {$start + $edge}]] $after
    }
    set stop [format %g [expr {[llength $train] * $spacing}]]
    return [list train "[top "load-step train" $corner $card $conditions vout]
* ---- load steps, as benches/step.sp draws them ----------------------------------
Vset     iset   0      PWL([join $points { }])
Bload    vout   0      I = v(iset) * min(1, max(v(vout), 0) / 0.6)

.option method=gear reltol=1e-4
[control "tran 50n $stop
wrdata train.dat v(vout) v(iset)"]"]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs every deck {folder name}, a few at a time, each in its own folder with
# one thread. Returns name-in-folder -> exit status.
proc records::simulate {decks} {
    variable jobs
    variable running 0
    variable statuses
    array unset statuses
    set ::env(OMP_NUM_THREADS) 1
    set queue $decks
    set here [pwd]
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue deck]
            lassign $deck folder name
            set log [open [file join $folder $name.log] w]
            cd $folder
            set started [catch {open |[list ngspice -b $name.sp 2>@1] r} channel]
            cd $here
            if {$started} {
                puts $log "Error: ngspice did not start: $channel"
                close $log
                set statuses([file join $folder $name]) 1
                continue
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list records::collect $channel $log [file join $folder $name]]
            incr running
        }
        if {$running} {
            vwait records::running
        }
    }
    array get statuses
}

proc records::collect {channel log key} {
    variable running
    variable statuses
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set statuses($key) [expr {[catch {close $channel}] ? 1 : 0}]
    incr running -1
}

# State of one corner's card from the printout of signoff sim: {card ""} or
# {"" reason}. The bench's line must hold its figures, and the card must exist.
proc records::card_state {output corner card} {
    set lines [regexp -all -inline -line "^model $corner: .*\$" $output]
    if {[llength $lines] != 1} {
        set last [lindex [split [string trim $output] \n] end]
        return [list "" "signoff sim printed [llength $lines] lines for the corner, one expected; its last line: $last"]
    }
    set summary [string range [lindex $lines 0] [string length "model $corner: "] end]
    if {![regexp {^\w+=[-+0-9.]} $summary]} {
        return [list "" [string range $summary 0 300]]
    }
    if {![file isfile $card]} {
        return [list "" "the model bench wrote no $card"]
    }
    list $card ""
}

# Model cards at every corner from one signoff sim of the model bench.
proc records::make_cards {folder} {
    variable config
    variable corners
    variable jobs
    variable command [list signoff sim $config model -j $jobs --out $folder]
    catch {exec {*}$command > $folder.log 2>@1}
    set channel [open $folder.log r]
    set output [read $channel]
    close $channel
    set cards {}
    foreach corner $corners {
        set card [file normalize [file join $folder spec model $corner lirreg_model.mod]]
        dict set cards $corner [card_state $output $corner $card]
    }
    return $cards
}

# ------------------------------------------------------------------------------
# Results of each run
# ------------------------------------------------------------------------------

proc records::loop_result {folder name log} {
    set vout [printed $log vout_op]
    regulating $vout "at the operating point"
    set data [measure::read_wrdata [file join $folder $name.dat]]
    if {[dict get $data scale] ne "frequency"} {
        return -code error "$name.dat: scale is [dict get $data scale], not frequency"
    }
    set margin [pin_margin [dict get $data x] [measure::vector $data tv complex] \
        [measure::vector $data ti complex] [measure::vector $data yp complex]]
    dict set margin vout $vout
}

proc records::psrr_result {folder name log} {
    variable psrr_points
    set vout [printed $log vout_op]
    regulating $vout "at the operating point"
    set data [measure::read_wrdata [file join $folder $name.dat]]
    if {[dict get $data scale] ne "frequency"} {
        return -code error "$name.dat: scale is [dict get $data scale], not frequency"
    }
    set frequencies [dict get $data x]
    set rejection [measure::vector $data rejection real]
    set found [dict create vout $vout]
    foreach at $psrr_points {
        dict set found $at [at_frequency $frequencies $rejection $at]
    }
    return $found
}

proc records::train_result {folder} {
    variable train
    variable spacing
    set data [measure::read_wrdata [file join $folder train.dat]]
    if {[dict get $data scale] ne "time"} {
        return -code error "train.dat: scale is [dict get $data scale], not time"
    }
    set times [dict get $data x]
    set values [measure::vector $data v(vout) real]
    set edges [train_times]
    regulating [measure::value_at $times $values [lindex $edges 0]] "at the first edge"
    edge_excursions $times $values $edges [expr {[llength $train] * $spacing}]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

proc records::hertz {frequency} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1 Hz} {
        if {$frequency >= $scale} {
            return "[format %g [expr {$frequency / $scale}]] $unit"
        }
    }
    return "[format %g $frequency] Hz"
}

proc records::cell {value format} {
    if {$value eq ""} {
        return failed
    }
    format $format $value
}

proc records::document {run cards conditions results failures} {
    variable corners
    variable loop_loads
    variable psrr_loads
    variable psrr_points
    variable train
    variable spacing
    variable regulation
    variable transistor_margin
    variable transistor_psrr
    variable transistor_step
    variable command
    dict with run {}

    # cards
    set card_rows {}
    foreach corner $corners {
        lassign [dict get $cards $corner] card reason
        set values [expr {[dict exists $conditions $corner] ? [dict get $conditions $corner] : {vdd {} vddd {} temp {}}}]
        lappend card_rows "| $corner | [dict get $values vdd] | [dict get $values vddd] | [dict get $values temp] | [expr {$card ne "" ? "fitted" : "failed"}] |"
    }

    # loop
    set heading "| Load (mA) |"
    set rule "|---|"
    foreach corner $corners {
        append heading " $corner PM (deg) | $corner fc (kHz) |"
        append rule "---|---|"
    }
    set loop_rows [list $heading $rule]
    set worst_port 0.0
    set unstable {}
    foreach load $loop_loads {
        set row "| [format %g [expr {$load * 1e3}]] |"
        foreach corner $corners {
            set key [list $corner loop $load]
            if {[dict exists $results $key]} {
                set found [dict get $results $key]
                append row [format " %.1f | %.3g |" [dict get $found pm_deg] [expr {[dict get $found fc_hz] / 1e3}]]
                set worst_port [expr {max($worst_port, [dict get $found one_port])}]
                if {[dict get $found poles]} {
                    lappend unstable "$corner at [format %g [expr {$load * 1e3}]] mA"
                }
            } else {
                append row " failed | failed |"
            }
        }
        lappend loop_rows $row
    }

    # supply rejection
    set heading "| Frequency |"
    set rule "|---|"
    foreach corner $corners {
        foreach load $psrr_loads {
            append heading " $corner [format %g [expr {$load * 1e3}]] mA |"
            append rule "---|"
        }
    }
    set psrr_rows [list $heading $rule]
    foreach at $psrr_points {
        set row "| [hertz $at] |"
        foreach corner $corners {
            foreach load $psrr_loads {
                set key [list $corner psrr $load]
                set value [expr {[dict exists $results $key] ? [dict get $results $key $at] : ""}]
                append row " [cell $value %.1f] |"
            }
        }
        lappend psrr_rows $row
    }

    # step train
    set heading "| Edge | Time (us) | Load (mA) |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append heading " $corner under (mV) | $corner over (mV) |"
        append rule "---|---|"
    }
    set train_rows [list $heading $rule]
    set index 0
    foreach start [train_times] before [lrange $train 0 end-1] after [lrange $train 1 end] {
        set row [format "| %d | %g | %g to %g |" [expr {$index + 1}] [expr {$start * 1e6}] [expr {$before * 1e3}] [expr {$after * 1e3}]]
        foreach corner $corners {
            set key [list $corner train {}]
            if {[dict exists $results $key]} {
                set found [lindex [dict get $results $key] $index]
                append row [format " %.2f | %.2f |" [expr {[dict get $found undershoot] * 1e3}] [expr {[dict get $found overshoot] * 1e3}]]
            } else {
                append row " failed | failed |"
            }
        }
        lappend train_rows $row
        incr index
    }
    set levels [join [lmap load $train {format %g [expr {$load * 1e3}]}] ", "]

    # failures
    if {[llength $failures]} {
        set failure_text "[llength $failures] runs failed, and the target exited with a non-zero status after writing this record. Each failure is listed in section 5."
        set failure_section "## 5 Failed runs

The runs that failed are listed in the following table, each with its reason.

| Corner | Run | Reason |
|---|---|---|
[join [lmap failure $failures {lassign $failure corner what reason; string cat "| $corner | $what | " [string map {| \\| \n { }} $reason] " |"}] \n]
"
    } else {
        set failure_text "Every card was fitted and every run completed."
        set failure_section ""
    }
    if {[llength $unstable]} {
        set poles "One open-loop right-half-plane pole was counted at [join $unstable {, }], and none elsewhere."
    } else {
        set poles "No run had an open-loop right-half-plane pole."
    }
    set source [expr {$dirty ? "the work tree on commit $commit, with uncommitted changes" : "commit $commit"}]
    set port [expr {$worst_port > 0 ? [format "%.1g" $worst_port] : "0"}]
    lassign $regulation low high

    return "# lirreg model records

The Verilog-A model lirreg_va (model/lirreg.va) was run alone at three corners, each with the card that the model bench fits from block runs of the transistor netlist. In those block runs the error amplifier, buffer and adaptive mirror are their extracted layouts and every other block is its schematic. Every figure below comes from the fitted model, not from the transistors. The fixture is the sign-off's (benches/fixture.inc, trim code 8, 1 uF with 20 mOhm and 0.5 nH), and the enables are held on through 1 k (benches/static_enables.inc).

This record was written by `make model-records` (scripts/model_records.tcl), started at $started UTC on $source, and the target took $minutes min. The cards come from `[join $command { }]` and every record is a plain ngspice deck in build/model_records/CORNER/, one thread per run. $failure_text

## 1 Corners and cards

The corners and the state of their cards are given in the following table.

| Corner | VIN (V) | VDDD (V) | Temperature (C) | Card |
|---|---|---|---|---|
[join $card_rows \n]

A run is accepted only where the output at its operating point lies between $low and $high V.

## 2 Loop phase margin

The loop is broken between the model's VOUT pin and the output network (capacitor and resistive load), with a series voltage source and a shunt current source placed as benches/loop.sp places them at the divider. The model senses its output on the pin it drives, so seen from the break it is a one-port. Tv Ti is then exactly one (within $port in this run), and the double-injection combination (Tv Ti - 1) / (Tv + Ti + 2) is zero. The margin is therefore read from Tv, the voltage injection alone. Tv is the model's loop gain into the output network, and it also carries the pin's own divider resistance and drain capacitance, which are small beside the loop. Open-loop right-half-plane poles are counted from the phase of the pin admittance at 0.1 Hz, as scripts/loop_post.tcl counts them from the amplifier, and measure::loop_margin reads the margin with that count. $poles

The phase margin and crossover at each load are given in the following table. On the transistors, the loop bench reads $transistor_margin over the three corners (run Q in README.md).

[join $loop_rows \n]

!\[Phase margin against load\](model_phase_margin.png)

## 3 Supply rejection

The rejection, -20 log |v(VOUT) / v(VIN)| at the model's pins, is read from an AC sweep of the supply at 20 points per decade from 100 Hz to 10 MHz, with a resistive load. Its values at each decade are given in the following table, in dB. On the transistors at 20 mA, the sign-off reads $transistor_psrr over the three corners (run Q).

[join $psrr_rows \n]

!\[Supply rejection\](model_supply_rejection.png)

## 4 Load-step train

The load steps through $levels mA, with 1 us edges [format %g [expr {$spacing * 1e6}]] us apart, drawn as benches/step.sp draws its load. Undershoot is the output at the edge less the lowest output before the next edge, and overshoot is the highest output in that window less the output at the edge. Both are given in the following table. On the transistors, the sign-off's single step (benches/step.sp, 20 mA held 100 us) reads $transistor_step over the three corners (run Q).

[join $train_rows \n]

!\[Load-step train\](model_step_train.png)

$failure_section"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc records::main {} {
    variable root
    variable out
    variable doc
    variable corners
    variable loop_loads
    variable psrr_loads
    cd $root

    set started_at [clock seconds]
    set run [dict create \
        started [clock format $started_at -format "%Y-%m-%d %H:%M" -gmt 1] \
        commit [string trim [exec git rev-parse --short HEAD]] \
        dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne ""}]]
    file delete -force $out
    file mkdir $out

    # cards
    set cards [make_cards [file join $out cards]]
    set failures {}
    set conditions {}
    set decks {}
    foreach corner $corners {
        lassign [dict get $cards $corner] card reason
        if {$card ne ""} {
            set header [file join [file dirname $card] header.spice]
            if {[catch {conditions $header} found]} {
                set card ""
                set reason $found
                dict set cards $corner [list "" $reason]
            } else {
                dict set conditions $corner $found
            }
        }
        if {$card eq ""} {
            lappend failures [list $corner card $reason]
            continue
        }
        set folder [file join $out $corner]
        file mkdir $folder
        set found [dict get $conditions $corner]
        set runs [concat \
            [lmap load $loop_loads {list loop $load [loop_deck $corner $card $found $load]}] \
            [lmap load $psrr_loads {list psrr $load [psrr_deck $corner $card $found $load]}] \
            [list [list train {} [train_deck $corner $card $found]]]]
        foreach run_deck $runs {
            lassign $run_deck kind load deck
            lassign $deck name text
            write_file [file join $folder $name.sp] $text
            lappend decks [list $folder $name $corner $kind $load]
        }
    }

    # runs
    set statuses [simulate $decks]
    set results {}
    foreach deck $decks {
        lassign $deck folder name corner kind load
        set key [file join $folder $name]
        set status [catch {
            set log [check_log $key.log [dict get $statuses $key]]
            switch -- $kind {
                loop  {set found [loop_result $folder $name $log]}
                psrr  {set found [psrr_result $folder $name $log]}
                train {set found [train_result $folder]}
            }
            dict set results [list $corner $kind $load] $found
        } message]
        if {$status} {
            lappend failures [list $corner $name $message]
        }
    }

    # plot data
    set lines [list "corner\tload_ma\tpm_deg"]
    dict for {key found} $results {
        lassign $key corner kind load
        if {$kind eq "loop"} {
            lappend lines [format "%s\t%g\t%.6g" $corner [expr {$load * 1e3}] [dict get $found pm_deg]]
        } else {
            set name [expr {$kind eq "train" ? "train" : "psrr_[milliamps $load]"}]
            file copy -force [file join $out $corner $name.dat] [file join $out plot_${corner}_$name.dat]
        }
    }
    write_file [file join $out plot_margin.tsv] "[join $lines \n]\n"

    set minutes [format %.1f [expr {([clock seconds] - $started_at) / 60.0}]]
    dict set run minutes $minutes
    set caption "Verilog-A model fitted to the transistor netlist (drawn blocks extracted), make model-records on [dict get $run commit][expr {[dict get $run dirty] ? " with changes" : ""}], [dict get $run started] UTC"
    if {[catch {exec python3 [file join $root scripts plot_model_records.py] $out $doc $caption 2>@1} message]} {
        lappend failures [list all plots $message]
    }

    write_file [file join $doc model_records.md] [document $run $cards $conditions $results $failures]
    puts "model_records: wrote doc/model_records.md in $minutes min, [llength $failures] failures"
    foreach failure $failures {
        puts "model_records: failed: [join $failure {: }]"
    }
    expr {[llength $failures] ? 1 : 0}
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {records::main} status]} {
        puts stderr "model_records: $status"
        exit 1
    }
    exit $status
}
