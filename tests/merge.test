# ------------------------------------------------------------------------------
# merge.test  --  tests of the parallel-finger merge
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set script  [file join $root scripts merge_parallel.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merge_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# ---- helpers ------------------------------------------------------------------
proc merge {input} {
    set output [file join $::scratch out.spice]
    file delete -force $output
    exec [info nameofexecutable] $::script $input $output 2>@1
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc parameter {line key} {
    foreach word $line {
        if {[regexp "^$key=(\\S+)\$" $word -> value]} {
            return $value
        }
    }
    return {}
}

proc garbled {text} {
    set path [file join $::scratch garbled.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# ---- merging --------------------------------------------------------------------
test merge-1.1 {three fingers, one with drain and source swapped, become m=3} -body {
    set line [device [merge [file join $cases merge_fingers.spice]] X0]
    list [parameter $line m] [lrange $line 1 5]
} -result {3 {A G VSS VSS sg13_hv_nmos}}

test merge-1.2 {junction areas are the mean of the fingers} -body {
    set line [device [merge [file join $cases merge_fingers.spice]] X0]
    list [format %.3g [parameter $line ad]] [format %.3g [parameter $line as]]
} -result {3.27e-13 3.53e-13}

test merge-1.3 {other drain, other length and other model stay apart} -body {
    set text [merge [file join $cases merge_fingers.spice]]
    list [parameter [device $text X3] m] [parameter [device $text X4] m] \
        [lrange [device $text X6] 1 5] [llength [device $text X1]] [llength [device $text X2]]
} -result {{} {} {B G VIN VIN sg13_hv_pmos} 0 0}

test merge-1.4 {a device tied off at all four terminals is dropped} -body {
    llength [device [merge [file join $cases merge_fingers.spice]] X5]
} -result 0

test merge-1.5 {resistors and capacitors pass unchanged} -body {
    set text [merge [file join $cases merge_fingers.spice]]
    list [device $text X7] [device $text C0]
} -result {{X7 A B rhigh l=10u w=0.5u} {C0 A VSS 1.5f}}

# ---- bad input ------------------------------------------------------------------
test merge-2.1 {missing input fails} -body {
    merge [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {*cannot read*}

test merge-2.2 {unreadable parameter fails} -body {
    merge [garbled ".subckt c A B\nX0 A B A B sg13_hv_nmos w=1u l=1u ad=\n.ends c"]
} -returnCodes error -match glob -result {*unreadable parameter*}

test merge-2.3 {missing .ends fails} -body {
    merge [garbled ".subckt c A B\nX0 A B A B sg13_hv_nmos w=1u l=1u"]
} -returnCodes error -match glob -result {*missing .ends*}

test merge-2.4 {no subcircuit fails} -body {
    merge [garbled "* empty"]
} -returnCodes error -match glob -result {*no .subckt*}

cleanupTests
file delete -force $scratch
