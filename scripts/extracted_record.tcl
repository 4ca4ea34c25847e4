#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# extracted_record.tcl  --  schematic against extracted, row by row
# ------------------------------------------------------------------------------
# usage: tclsh scripts/extracted_record.tcl SCHEMATIC_TABLE SCHEMATIC_RUN \
#            EXTRACTED_TABLE EXTRACTED_RUN OUT.md
# Each TABLE is the spec/table.md that a signoff run or sim wrote; each RUN is
# a sentence naming that run. Rows are matched by their description.

proc fail {message} {
    puts stderr "extracted_record: $message"
    exit 1
}

# ---- table.md rows, keyed by description ----------------------------------------
proc read_table {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    if {[string trim [lindex $lines 0]] ne $header} {
        fail "$path: not a sign-off row table"
    }
    set rows [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path: unreadable line: $line"
        }
        lassign $cells name limit worst unit where least greatest status
        dict set rows $name [dict create limit $limit worst $worst unit $unit where $where status $status]
    }
    if {![dict size $rows]} {
        fail "$path: no rows"
    }
    return $rows
}

if {[llength $argv] != 5} {
    fail "usage: extracted_record.tcl SCHEMATIC_TABLE SCHEMATIC_RUN EXTRACTED_TABLE EXTRACTED_RUN OUT.md"
}
lassign $argv schematic_table schematic_run extracted_table extracted_run out
set schematic [read_table $schematic_table]
set extracted [read_table $extracted_table]

# ---- side by side -----------------------------------------------------------------
set lines {}
foreach name [lsort -unique [concat [dict keys $extracted] [dict keys $schematic]]] {
    set cells [list $name]
    set limit ""
    set unit ""
    foreach side [list $schematic $extracted] {
        if {[dict exists $side $name]} {
            set row [dict get $side $name]
            set limit [dict get $row limit]
            set unit [dict get $row unit]
            set worst [dict get $row worst]
            set where [dict get $row where]
            lappend cells [expr {$where eq "" ? $worst : "$worst ($where)"}] [dict get $row status]
        } else {
            lappend cells "not run" ""
        }
    }
    lassign $cells row schematic_worst schematic_status extracted_worst extracted_status
    lappend lines "| $row | $limit | $unit | $schematic_worst | $schematic_status | $extracted_worst | $extracted_status |"
}

set channel [open $out w]
puts $channel "# lirreg schematic and extracted

The error amplifier, the buffer and the adaptive mirror are drawn in Magic and simulated from their extracted netlists. The other blocks are simulated from their schematics in both columns, with wire loads estimated between blocks. This record was written by scripts/extracted_record.tcl from two runs of the rows of signoff/lirreg.toml.

| Side | Run |
|---|---|
| Schematic | $schematic_run |
| Extracted | $extracted_run |

## 1 Rows

Each row's worst figure on both sides is given in the following table, with the corner or sample where it fell and the status that the sign-off command gave it. A row that one run did not reach reads 'not run'.

| Row | Limit | Unit | Schematic worst | Schematic status | Extracted worst | Extracted status |
|---|---|---|---|---|---|---|
[join $lines \n]"
close $channel
puts "extracted_record: wrote $out"
