#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# crossings.tcl  --  block benches at the crossings, into doc/crossings.md
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set config  crossings/lirreg_crossings.toml
set out     build/crossings
set record  doc/crossings.md
set corners {ss_cold_high_vin ff_hot_low_vin ss_passives_bcs ff_passives_wcs}
set benches {bias shifter trim_steps headroom loop short}

source [file join $root scripts record_run.tcl]
cd $root

# ---- run, failures kept -------------------------------------------------------
set command [list signoff sim $config {*}$benches --corner [join $corners ,] --out $out -j 4]
if {[catch {record::run $command $out} run]} {
    puts stderr "crossings: $run"
    exit 1
}
dict with run {}

# ---- bench lines, one per run ---------------------------------------------------
set figures {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) (\S+): (.*)$} $line -> bench where values] && $bench in $benches} {
        lappend figures "| $bench | $where | [string map {| /} $values] |"
    }
}

# ---- record -------------------------------------------------------------------
set source [expr {$dirty ? "the work tree on commit $commit, with uncommitted changes" : "commit $commit"}]
set channel [open $record w]
puts $channel "# lirreg crossings

The shortest bench of each block was run once at the crossings that the ranges allow, outside CI, by `make crossings` (scripts/crossings.tcl on crossings/lirreg_crossings.toml). This record was written by that run, started at $started UTC on $source; the sign-off command ended with status [expr {$status ? "non-zero (a row missed or a run failed)" : "zero"}]. Drawn blocks are simulated from their extracted layout where the configuration names one, and every other block from its schematic.

## 1 Crossings

The crossings are given in the following table.

| Corner | Process | VIN | Temperature | Passives | VDDD |
|---|---|---|---|---|---|
| ss_cold_high_vin | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ff_hot_low_vin | ff | 2.7 V | 105 C | bcs | 1.32 V |
| ss_passives_bcs | ss | 2.7 V | -40 C | bcs | 1.08 V |
| ff_passives_wcs | ff | 3.6 V | 105 C | wcs | 1.32 V |

## 2 Rows

The rows below are the sign-off command's table from this run, copied without change. A missed row or a run without a value is a result too.

$rows

## 3 Figures of each run

Every figure each bench printed is listed in the following table.

| Bench | Where | Figures |
|---|---|---|
[join $figures \n]"
close $channel
puts "crossings: wrote $record"
