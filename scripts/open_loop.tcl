#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# open_loop.tcl  --  cases that open the loop, into doc/open_loop.md
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set config  openloop/lirreg_open_loop.toml
set out     build/open_loop
set record  doc/open_loop.md
set samples 5

source [file join $root scripts record_run.tcl]
cd $root

# ---- run, failures kept -------------------------------------------------------
# With --rewrite the record is written again from the folder of an earlier run,
# whose start, commit and exit status are given.
set command [list signoff sim $config wakeup --samples $samples --out $out -j 8]
set rewrite ""
if {[lindex $argv 0] eq "--rewrite"} {
    if {[llength $argv] != 4} {
        puts stderr "open_loop: usage: open_loop.tcl ?--rewrite STARTED COMMIT STATUS?"
        exit 1
    }
    lassign [lrange $argv 1 end] started commit status
    set dirty 0
    set table [file join $out spec table.md]
    if {![file isfile $table]} {
        puts stderr "open_loop: no $table to rewrite from"
        exit 1
    }
    set channel [open $table r]
    set rows [string trim [read $channel]]
    close $channel
    set rewrite " The record was written again from that run's folder at [clock format [clock seconds] -format "%H:%M" -gmt 1] UTC by `tclsh scripts/open_loop.tcl --rewrite`, after the figures below were found to miss the peak, which the post script prints to its own log."
} elseif {[llength $argv]} {
    puts stderr "open_loop: usage: open_loop.tcl ?--rewrite STARTED COMMIT STATUS?"
    exit 1
} else {
    if {[catch {record::run $command $out} run]} {
        puts stderr "open_loop: $run"
        exit 1
    }
    dict with run {}
}

# ---- figures of each run ---------------------------------------------------------
# One line per run folder, from the figures its deck and post script printed.
set wanted {vout_peak_v recover_us ready_margin_us ready_us dip_vout_min_v dip_ready_drop_us}
set figures {}
foreach folder [lsort -dictionary [glob -nocomplain -type d [file join $out spec wakeup *]]] {
    set values [dict create]
    foreach log [list [file join $folder run.log] [file join $folder post.log]] {
        if {![file isfile $log]} {
            continue
        }
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $wanted} {
                dict set values $name $value
            }
        }
        close $channel
    }
    set cells {}
    foreach name $wanted {
        lappend cells [expr {[dict exists $values $name] ? [format %.4g [dict get $values $name]] : "none"}]
    }
    lappend figures "| [file tail $folder] | [join $cells { | }] |"
}

# ---- record -------------------------------------------------------------------
set source [expr {$dirty ? "the work tree on commit $commit, with uncommitted changes" : "commit $commit"}]
set channel [open $record w]
puts $channel "# lirreg with its loop open

Where the amplifier's own loop through the sense device and the filtered shares has a gain above one, the amplifier alone is bistable. That matters only while the regulator's loop is open or saturated, so those cases were run at slow_cold, 1 mA, where that loop is largest, over $samples mismatch samples, outside CI, together with the rows of ready against VIN arriving late, dipping and ramping, at every corner, by `make open-loop` (scripts/open_loop.tcl on openloop/lirreg_open_loop.toml, `[join $command { }]`). This record was written by that run, started at $started UTC on $source; the sign-off command ended with status [expr {$status ? "non-zero (a row missed or a run failed)" : "zero"}].$rewrite The three drawn blocks are simulated from their extracted layout, every other block from its schematic, and the sequencer's RTL acts through d_cosim.

## 1 Cases

The four cases are given in the following table. Each run also prints the output's peak after the enable, its time to settle within 2 % of its final value after the case's event, and the margin by which ready follows that settling.

| Case | Condition | Event for the settling time |
|---|---|---|
| wake-up | VIN present, enable at 20 us | enable |
| VIN late | enable at 20 us, VIN from 0 at 220 us in 20 us | VIN's arrival |
| VIN sag | running, VIN from 2.7 to 1.5 V in 300 us from 250 us, held 20 us, back in 300 us | VIN back at 2.7 V |
| short | running, 0.1 Ohm on the output from 250 us for 50 us, 1 us edges | release of the short |
| VIN late, every corner, 20 mA | enable at 20 us, VIN from 0 at 220 us in 20 us | VIN's arrival |
| VIN dip, every corner, 10 mA | running, VIN to 1.5 V from 210 us in 2 us, held 50 us, back in 2 us | VIN back |
| VIN ramp, every corner, 10 mA | enable at 20 us, VIN from 0 at 30 us to the corner's VIN in 1 ms | VIN's start |

The sign-off command also runs the locked wake-up rows of the included limits (10 mA, every corner), which this record lists with the others.

## 2 Rows

The rows below are the sign-off command's table from this run, copied without change. A missed row or a run without a value is a result too.

$rows

## 3 Figures of each run

Every run's figures are listed in the following table, none where the run printed no value. The run folder names the case by its parameters: vin_at for VIN late, dip_at for the sag, short_at for the short, vin_rise for the ramp; a dip_at of 210u alone is the dip.

| Run | Peak (V) | Settling (us) | Ready margin (us) | Ready after enable (us) | Lowest output in the case (V) | Ready after power good fell (us) |
|---|---|---|---|---|---|---|
[join $figures \n]"
close $channel
puts "open_loop: wrote $record"
