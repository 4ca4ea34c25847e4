#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_bench.tcl  --  sequencer driving the regulator model, self-checking
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_checks.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set period        1e-6
set first_rise    0.5e-6
set en_at         5e-6
set vin_at        205e-6
set vin_rise      20e-6
set reset_length  5e-6
set drop_window   30e-6
set ready_offset  20e-6
set final_hold    60e-6
set ready_hold    10e-6
set longest       2e-3
set time_step     250e-9
set point_limit   150000

# ngspice lines that void a run; d_cosim only warns when Icarus can't start
set error_pattern [join {
    {^\s*(error|fatal)\y}
    {simulation\(s\) aborted}
    {interrupted due to error}
    {timestep too small}
    {no such command}
    {is not a valid .* line, ignored}
    {^\s*undefined parameter}
    {unable to open input file}
    {could not find include file}
    {too (few|many) parameters for subcircuit}
    {mismatched xspice/co-simulator}
    {unable to find definition of model}
    {would set breakpoint in the past}
} |]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc fail {message} {
    return -code error $message
}

proc required_variable {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

proc required_file {path} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    return [file normalize $path]
}

proc read_text {path} {
    set channel [open [required_file $path] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The sequencer's subcircuit is copied with its Icarus program beside it and
# the kit's cells by full path, as the sign-off does for decks, because
# ngspice lowers the case of sim_args and expands no $ROOT.
proc sequencer_copy {folder} {
    global root
    set text [read_text [file join $root benches sequencer.inc]]
    file copy -force [required_file [file join $root build sim lirreg_sequencer.vvp]] \
        [file join $folder lirreg_sequencer.vvp]
    set cells [required_file [file join [required_variable PDK_ROOT] \
        ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    if {[regsub -all {\$ROOT/build/sim/lirreg_sequencer\.vvp} $text ./lirreg_sequencer.vvp text] != 1} {
        fail "benches/sequencer.inc: expected one \$ROOT/build/sim/lirreg_sequencer.vvp"
    }
    if {[regsub -all -line {^\.include\s+sg13g2_stdcell\.spice\s*$} $text ".include \"$cells\"" text] != 1} {
        fail "benches/sequencer.inc: expected one .include sg13g2_stdcell.spice"
    }
    write_text [file join $folder sequencer.inc] $text
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc seconds {t} {
    format %.9g $t
}

# A logic line through its 5 ns edges: levels is a list of time and 0 or 1.
proc pwl {levels} {
    set points {0 0}
    set previous 0
    foreach {t level} $levels {
        set from [expr {$previous ? "{vddd}" : "0"}]
        set to [expr {$level ? "{vddd}" : "0"}]
        lappend points [seconds $t] $from [seconds [expr {$t + 5e-9}]] $to
        set previous $level
    }
    return "PWL([join $points { }])"
}

# ngspice stops for a run: {time T}, {ready} or {hold T} after the last stop.
# A step is taken only while the run has neither reached its end nor the
# limit of time points, which stops a run that crawls.
proc control {stops} {
    global point_limit
    set lines [list "stop after $point_limit"]
    set depth 0
    set command run
    foreach stop $stops {
        set indent [string repeat "  " $depth]
        if {$command ne "run"} {
            lappend lines "${indent}let now = time\[length(time) - 1\]"
            lappend lines "${indent}if (now lt tstop_run - 1e-9) & (length(time) lt $point_limit)"
            incr depth
            set indent [string repeat "  " $depth]
            lappend lines "${indent}delete all" "${indent}stop after $point_limit"
        }
        switch -- [lindex $stop 0] {
            time  { lappend lines "${indent}stop when time > [seconds [lindex $stop 1]]" }
            ready { lappend lines "${indent}stop when v(ready) > \$&half" }
            hold  {
                lappend lines "${indent}let hold = time\[length(time) - 1\] + [seconds [lindex $stop 1]]"
                lappend lines "${indent}stop when time > \$&hold"
            }
            default { fail "unknown stop $stop" }
        }
        lappend lines "${indent}$command"
        set command resume
    }
    if {![llength $stops]} {
        lappend lines run
    }
    for {} {$depth > 0} {incr depth -1} {
        lappend lines "[string repeat "  " [expr {$depth - 1}]]end"
    }
    return [join $lines \n]
}

# options: supply (fixture or late), en and rst (pwl levels), stops, stop (end)
proc deck {folder name options} {
    global root period first_rise en_at vin_at vin_rise time_step point_limit
    set header [required_file [required_variable SIGNOFF_HEADER]]
    set benches [file join $root benches]
    set supply [dict get $options supply]

    set text "lirreg logic bench, run $name
.include \"$header\"
.param iload=10m half={vddd/2}
.csparam half={half}
.csparam tstop_run=[seconds [dict get $options stop]]
.include \"[file join $folder sequencer.inc]\"
"
    if {$supply eq "late"} {
        append text ".param en_at=[seconds $en_at] vin_at=[seconds $vin_at] vin_rise=[seconds $vin_rise]
.param dip_at=0 vin_dip=1.5 dip_edge=2u dip_hold=50u
.include \"[required_file [file join $benches supply_ramp.inc]]\"
"
    } else {
        append text ".include \"[required_file [file join $benches fixture.inc]]\"
"
    }
    append text ".include \"[required_file [file join $root model lirreg_tt.mod]]\"

Nreg vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg_tt

* load, 10 mA from the start
Bload    vout   0      I = {iload} * min(1, max(v(vout), 0) / 0.6)

* level-shifter and core input stand-ins
Xload_bias  bias_n  bias_en  vddd 0 sg13g2_inv_1
Xload_amp   amp_n   amp_en   vddd 0 sg13g2_inv_1
Xload_gate  gate_n  gate_en  vddd 0 sg13g2_inv_1
Xload_ready ready_n ready    vddd 0 sg13g2_inv_1
Cbias    bias_en  0  5f
Camp     amp_en   0  5f
Cgate    gate_en  0  5f
Cready   ready    0  5f
"
    if {$supply ne "late"} {
        append text "
* clock, reset and enable through 1 k
Vclk     clks   0      PULSE(0 {vddd} [seconds $first_rise] 5n 5n [seconds [expr {$period / 2 - 5e-9}]] [seconds $period])
Rclk     clks   clk    1k
Vrst     rsts   0      [pwl [dict get $options rst]]
Rrst     rsts   rst_n  1k
Ven      ens    0      [pwl [dict get $options en]]
Ren      ens    en     1k

Xseq     clk rst_n en pgood vddd 0 bias_en amp_en gate_en ready lirreg_seq
"
    }
    append text "
.save v(en) v(rst_n) v(bias_en) v(amp_en) v(gate_en) v(ready) v(pgood) v(vout) v(vin) v(vddd)
.save i(lesl) @bload\[i\]
.tran [seconds $time_step] [seconds [dict get $options stop]]

.control
set wr_singlescale
set wr_vecnames
[control [dict get $options stops]]
let i_cap = i(lesl)
let i_load = @bload\[i\]
wrdata $name.dat en rst_n bias_en amp_en gate_en ready pgood vout vin vddd i_cap i_load
if length(time) lt $point_limit
  echo \"logic bench run $name complete\"
else
  echo \"logic bench run $name stopped after $point_limit time points\"
end
.endc
.end
"
    write_text [file join $folder $name.sp] $text
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

proc simulate {folder name options} {
    global error_pattern
    deck $folder $name $options
    set log [file join $folder $name.log]
    set data [file join $folder $name.dat]
    file delete -force $log $data
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase -- $error_pattern $line]} {
            fail "$name: ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        fail "$name: ngspice failed: $message (see $log)"
    }
    if {[regexp -line "^logic bench run $name stopped after \\d+ time points$" $text]} {
        fail "$name: the run stopped at its limit of time points (see $log)"
    }
    if {![regexp -line "^logic bench run $name complete$" $text]} {
        fail "$name: ngspice did not reach the end of its control section (see $log)"
    }
    set waves [logic::read_waves [required_file $data]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "run %-12s %8.1f us simulated in %5.1f s" $name [expr {[logic::end_time $waves] * 1e6}] $seconds]
    return $waves
}

proc start_of {waves signal level} {
    lindex [dict get [logic::edges $waves $signal $level] rise] 0
}

# A quarter clock before the rising clock edge at or after t, so that every
# asynchronous edge is clear of the clock.
proc placed {t} {
    global period first_rise
    set edge [expr {$first_rise + ceil(($t - $first_rise) / $period) * $period}]
    expr {$edge - $period / 4}
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc main {} {
    global en_at vin_at reset_length drop_window ready_offset final_hold ready_hold longest period
    set folder [file normalize [required_variable SIGNOFF_DIR]]
    file mkdir $folder
    cd $folder
    sequencer_copy $folder
    logic::reset_record
    set started [clock milliseconds]

    set released {1e-6 1}
    set enabled [list $en_at 1]

    # normal wake-up
    set waves [simulate $folder normal [dict create supply fixture rst $released en $enabled \
        stops [list ready [list hold $final_hold]] stop $longest]]
    set level [logic::level $waves]
    set start [start_of $waves en $level]
    logic::expect normal "en rises" {$start ne ""} [expr {$start eq "" ? "no rising edge" : "at [logic::us $start] us"}]
    set events {}
    if {$start ne ""} {
        set events [logic::check_wake $waves normal $start -period $period]
    }
    set final [logic::check_settled $waves normal]
    if {$final eq ""} {
        fail "normal: no final value of the output"
    }
    logic::check_ready_output $waves normal $final
    set wake_us ""
    if {$start ne "" && [dict get $events ready] ne ""} {
        set wake_us [expr {([dict get $events ready] - $start) * 1e6}]
    }

    # VIN late
    set waves [simulate $folder vin_late [dict create supply late \
        stops [list ready [list hold $ready_hold]] stop [expr {$vin_at + $longest}]]]
    set start [start_of $waves en $level]
    set arrival [lindex [dict get [logic::edges $waves vin [expr {[lindex [dict get $waves vin] end] / 2}]] rise] 0]
    set late_us ""
    if {[logic::expect vin_late "en and VIN rise" {$start ne "" && $arrival ne ""} \
            [expr {$start eq "" || $arrival eq "" ? "an edge is missing" : "VIN at [logic::us $arrival] us"}]]} {
        logic::check_wake $waves vin_late $start -period $period
        set late [logic::check_vin_late $waves vin_late $arrival $final -period $period]
        if {$late ne ""} {
            set late_us [expr {$late * 1e6}]
        }
    }
    logic::check_ready_output $waves vin_late $final

    # en dropped and reset asserted in the middle of each step
    set steps [list \
        bias  bias_en amp_en  {bias_en} \
        amp   amp_en  gate_en {bias_en amp_en} \
        count pgood   ready   {bias_en amp_en gate_en} \
        ready ready   {}      {bias_en amp_en gate_en ready}]
    foreach {step from to high} $steps {
        set begin [expr {$events eq "" ? "" : [dict get $events $from]}]
        set end [expr {$events eq "" || $to eq "" ? "" : [dict get $events $to]}]
        if {$begin eq "" || ($to ne "" && ($end eq "" || $end <= $begin))} {
            logic::expect en_$step "placed from the normal run" 0 "its events are missing or out of order"
            logic::expect reset_$step "placed from the normal run" 0 "its events are missing or out of order"
            continue
        }
        set at [placed [expr {$to eq "" ? $begin + $ready_offset : ($begin + $end) / 2}]]

        set name en_$step
        set waves [simulate $folder $name [dict create supply fixture rst $released \
            en [concat $enabled $at 0] stops {} stop [expr {$at + $drop_window}]]]
        set drop [logic::first_after [dict get [logic::edges $waves en $level] fall] [expr {$at - $period}]]
        if {[logic::expect $name "en falls" {$drop ne ""} \
                [expr {$drop eq "" ? "no falling edge" : "at [logic::us $drop] us"}]]} {
            set last [logic::check_shutdown $waves $name $drop $high -period $period]
            set quiet [expr {$last eq "" ? "" : $last + $period}]
            logic::check_discharge $waves $name $quiet
        }
        logic::check_ready_output $waves $name $final

        set name reset_$step
        set release [expr {$at + $reset_length}]
        set waves [simulate $folder $name [dict create supply fixture \
            rst [concat $released $at 0 $release 1] en $enabled \
            stops [list [list time $release] ready [list hold $ready_hold]] stop [expr {$release + $longest}]]]
        set edges [logic::edges $waves rst_n $level]
        set assert [logic::first_after [dict get $edges fall] [expr {$at - $period}]]
        set back [expr {$assert eq "" ? "" : [logic::first_after [dict get $edges rise] $assert]}]
        if {[logic::expect $name "rst_n falls and rises" {$assert ne "" && $back ne ""} \
                [expr {$assert eq "" || $back eq "" ? "an edge is missing" : "from [logic::us $assert] to [logic::us $back] us"}]]} {
            logic::check_reset $waves $name $assert $back $high
            logic::check_wake $waves $name $back -period $period
        }
        logic::check_ready_output $waves $name $final
    }

    # figures
    set record [logic::record]
    write_text [file join $folder checks.txt] [join [dict get $record results] \n]\n
    foreach message [dict get $record failures] {
        puts "miss: $message"
    }
    puts "checks = [dict get $record checks]"
    puts "failures = [llength [dict get $record failures]]"
    puts [format "final output %.4f V, from the normal run" $final]
    if {$wake_us ne ""} {
        puts [format "wake_ready_us = %.2f" $wake_us]
    }
    if {$late_us ne ""} {
        puts [format "vin_late_settled_to_ready_us = %.2f" $late_us]
    }
    puts [format "bench took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
    exit 0
}
