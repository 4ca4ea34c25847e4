# ------------------------------------------------------------------------------
# reset.test  --  tests of the sequencer reset test and its driver
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set script  [file join $root scripts logic_reset.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reset_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# ---- helpers ------------------------------------------------------------------
# Returns the exit status and everything the driver printed.
proc driver {name args} {
    set folder [file join $::scratch $name]
    set status [catch {exec [info nameofexecutable] $::script -out $folder {*}$args 2>@1} output]
    return [list $status $output]
}

# The sequencer with one test patch applied, in a copy of its own.
proc patched {name} {
    set copy [file join $::scratch $name]
    file mkdir [file join $copy rtl]
    file copy -force [file join $::root rtl lirreg_sequencer.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy -i [file join $::cases $name.patch]
    return [file join $copy rtl lirreg_sequencer.sv]
}

proc figure {output} {
    if {[regexp -line {^unknown_outputs = (\d+)$} $output -> value]} {
        return $value
    }
    return none
}

proc says {output pattern} {
    return [regexp -line -- $pattern $output]
}

# ---- the sequencer as built -----------------------------------------------------
test reset-1.1 {the sequencer passes with no unknown output} -body {
    lassign [driver product] status output
    list $status [figure $output] [says $output {^reset test passed: \d+ checks in 38 states$}]
} -result {0 0 1}

# ---- deliberate bugs on a copy ------------------------------------------------
test reset-2.1 {output flops without reset fail with all four outputs unknown} -body {
    lassign [driver no_output_reset -rtl [patched reset_no_output_reset]] status output
    list $status [figure $output] \
        [says $output {^unknown output ready when reset is asserted at power-up$}] \
        [says $output {^output bias_en high when reset is asserted in READY_ON, power good high$}]
} -result {1 4 1 1}

test reset-2.2 {an en synchroniser without reset fails on its unknown flops} -body {
    lassign [driver no_sync_reset -rtl [patched reset_no_sync_reset]] status output
    list $status [figure $output] \
        [says $output {^unknown register en_meta when reset is asserted at power-up$}] \
        [says $output {^unknown register en_sync when reset is asserted at power-up$}]
} -result {1 0 1 1}

test reset-2.3 {a power good synchroniser without reset fails on its unknown flops} -body {
    lassign [driver no_power_good_sync_reset -rtl [patched reset_no_power_good_sync_reset]] status output
    list $status [figure $output] \
        [says $output {^unknown register power_good_meta when reset is asserted at power-up$}] \
        [says $output {^unknown register power_good_sync when reset is asserted at power-up$}] \
        [says $output {^output }]
} -result {1 0 1 1 0}

test reset-2.4 {ready reset high fails although every output is known} -body {
    lassign [driver ready_high -rtl [patched reset_ready_high]] status output
    list $status [figure $output] \
        [says $output {^output ready high when reset is asserted at power-up$}] \
        [says $output {^output gate_en high}]
} -result {1 0 1 0}

test reset-2.5 {ready that waits for the state drops a clock late and stops the test} -body {
    lassign [driver ready_late -rtl [patched reset_ready_late]] status output
    list $status [figure $output] \
        [says $output {ready dropped in READY_ON: state 4, count 0, power good flops 00 and ready 1, not 4, 0, 00 and 0$}]
} -result {1 none 1}

test reset-2.6 {a count held through a low of power good stops the test} -body {
    lassign [driver count_kept -rtl [patched reset_count_kept]] status output
    list $status [figure $output] \
        [says $output {count cleared in GATE_ON: state 3, count 18, }]
} -result {1 none 1}

# ---- missing or garbled input -------------------------------------------------
test reset-3.1 {a missing sequencer fails} -body {
    lassign [driver missing -rtl [file join $scratch nowhere.sv]] status output
    list $status [says $output {no such file}]
} -result {1 1}

test reset-3.2 {a test that ends with a bare finish fails on its figure} -body {
    lassign [driver finish_only -bench [file join $cases reset_finish_only.sv]] status output
    list $status [figure $output] [says $output {2 outputs unknown after reset}]
} -result {1 2 1}

test reset-3.3 {a test that prints no figure fails} -body {
    lassign [driver silent -bench [file join $cases reset_silent.sv]] status output
    list $status [figure $output] [says $output {printed 0 unknown_outputs lines}]
} -result {1 none 1}

test reset-3.4 {a sequencer that does not compile fails} -body {
    set broken [file join $scratch broken.sv]
    set channel [open $broken w]
    puts $channel "module lirreg_sequencer (input logic clk"
    close $channel
    lassign [driver broken -rtl $broken] status output
    list $status [says $output {iverilog failed}]
} -result {1 1}

file delete -force $scratch
cleanupTests
