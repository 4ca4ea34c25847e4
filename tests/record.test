# ------------------------------------------------------------------------------
# record.test  --  tests of the schematic-against-extracted record
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set script  [file join $root scripts extracted_record.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] record_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc record {schematic extracted} {
    set out [file join $::scratch out.md]
    file delete -force $out
    exec [info nameofexecutable] $::script $schematic "run S" $extracted "run X" $out 2>@1
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

proc line_of {text row} {
    foreach line [split $text \n] {
        if {[string match "| $row |*" $line]} {
            return $line
        }
    }
    return {}
}

test record-1.1 {a row on both sides, schematic figure first} -body {
    line_of [record [file join $cases table_schematic.md] [file join $cases table_extracted.md]] "Phase margin"
} -result {| Phase margin | at least 45 | deg | 52.1 (slow_cold iload=1m) | met on the schematic | 48.3 (tt iload=1m) | met |}

test record-1.2 {a row on one side only reads not run on the other} -body {
    set text [record [file join $cases table_schematic.md] [file join $cases table_extracted.md]]
    list [line_of $text "Short current"] [line_of $text "Output at 10 mA"]
} -result {{| Short current | at most 50 | mA | not run |  | 44 (fast_hot) | met |} {| Output at 10 mA | at least 1.164 | V | 1.19 (fast_hot) | met on the schematic | not run |  |}}

test record-1.3 {both runs are named} -body {
    set text [record [file join $cases table_schematic.md] [file join $cases table_extracted.md]]
    list [string match "*| Schematic | run S |*" $text] [string match "*| Extracted | run X |*" $text]
} -result {1 1}

test record-2.1 {missing table fails} -body {
    record [file join $scratch none.md] [file join $cases table_extracted.md]
} -returnCodes error -match glob -result {*cannot read*}

test record-2.2 {a table of another kind fails} -body {
    record [file join $cases merge_fingers.spice] [file join $cases table_extracted.md]
} -returnCodes error -match glob -result {*not a sign-off row table*}

test record-2.3 {a cut line fails} -body {
    set path [file join $scratch cut.md]
    set channel [open $path w]
    puts $channel "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| Phase margin | at least 45 | 48.3 |"
    close $channel
    record $path [file join $cases table_extracted.md]
} -returnCodes error -match glob -result {*unreadable line*}

cleanupTests
file delete -force $scratch
