# ------------------------------------------------------------------------------
# flow.test  --  tests of the flow's slack and violation readers
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts flow_figures.tcl]

proc case {name} {
    flow_figures::read_text [file join $::cases $name]
}

# ---- listings -----------------------------------------------------------------
test flow-1.1 {worst slack in the first group} -body {
    flow_figures::end_slack [case flow_setup_end.rpt]
} -result 798.740

test flow-1.2 {worst slack in the second group, and negative} -body {
    flow_figures::end_slack [case flow_hold_end.rpt]
} -result -0.150

test flow-1.3 {groups in either order give the same slack} -body {
    set text   [case flow_hold_end.rpt]
    set split  [string first "min_delay/hold group clk" $text]
    set swapped "[string range $text $split end]\n[string range $text 0 [expr {$split - 1}]]"
    list [flow_figures::end_slack $text] [flow_figures::end_slack $swapped]
} -result {-0.150 -0.150}

test flow-2.1 {a listing without paths fails} -body {
    flow_figures::end_slack [case flow_no_paths.rpt]
} -returnCodes error -result {report has no paths}

test flow-2.2 {a row without its slack fails} -body {
    flow_figures::end_slack [case flow_hold_cut.rpt]
} -returnCodes error -match glob -result {unread report line: state*}

test flow-2.3 {a group without rows fails} -body {
    flow_figures::end_slack [case flow_hold_empty_group.rpt]
} -returnCodes error -result {group asynchronous has no endpoints}

test flow-2.4 {an empty listing fails} -body {
    flow_figures::end_slack ""
} -returnCodes error -result {report has no endpoints}

test flow-2.5 {a listing of another kind fails} -body {
    flow_figures::end_slack [case flow_route.json]
} -returnCodes error -match glob -result {unread report line: *}

test flow-2.6 {a missing listing fails} -body {
    case flow_none.rpt
} -returnCodes error -match glob -result {missing *flow_none.rpt}

# ---- corners ------------------------------------------------------------------
test flow-3.1 {worst corner in either order} -body {
    list [flow_figures::worst {slow 0.42 fast 0.15}] [flow_figures::worst {slow 0.15 fast 0.42}]
} -result {0.15 0.15}

test flow-3.2 {a negative slack is the worst} -body {
    flow_figures::worst {slow 0.42 fast -0.2}
} -result -0.2

test flow-3.3 {no corners fail} -body {
    flow_figures::worst {}
} -returnCodes error -result {no corner slacks}

test flow-3.4 {a corner without a number fails} -body {
    flow_figures::worst {slow 0.42 fast {}}
} -returnCodes error -result {fast slack "" is not a finite number}

# ---- routing and final metrics ------------------------------------------------
test flow-4.1 {violations after the last iteration} -body {
    flow_figures::route_violations [case flow_route.json]
} -result 3

test flow-4.2 {route metrics without the final count fail} -body {
    flow_figures::route_violations [case flow_route_unfinished.json]
} -returnCodes error -result {route metrics hold no detailedroute__route__drc_errors}

test flow-4.3 {cut route metrics fail} -body {
    flow_figures::route_violations [case flow_route_cut.json]
} -returnCodes error -result {route metrics are not JSON}

test flow-4.4 {the flow's own setup and hold slack} -body {
    set text [case flow_final.json]
    list [flow_figures::flow_worst $text setup] [flow_figures::flow_worst $text hold]
} -result {798.735 0.142549}

test flow-4.5 {final metrics without a check fail} -body {
    flow_figures::flow_worst [case flow_route.json] setup
} -returnCodes error -result {final metrics hold no finish__timing__setup__ws}

test flow-4.6 {a slack that is not a finite number fails} -body {
    flow_figures::worst {slow 0.42 fast nan}
} -returnCodes error -result {fast slack "nan" is not a finite number}

cleanupTests
