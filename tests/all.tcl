# ------------------------------------------------------------------------------
# all.tcl  --  runs every Tcl test file, fails on any miss
# ------------------------------------------------------------------------------

# Each file runs in its own tclsh and is judged by its tcltest summary line.
# runAllTests is not used because it exits 0 on failures, and counts neither a
# file that dies before its summary nor one whose tests were all skipped.
# A skip passes only under the knownBug constraint, where it is listed as a
# known miss.

set here  [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
set shell [info nameofexecutable]

set problems {}
set known {}
set total 0

if {![llength $files]} {
    lappend problems "no *.test files in $here"
}

foreach file $files {
    set name [file tail $file]
    puts "---- $name"
    set status [catch {exec $shell $file 2>@1} output]
    puts $output
    if {$status} {
        lappend problems "$name: exited abnormally"
        continue
    }

    # tcltest summary
    set pattern "^[string map {. \\.} $name]:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$"
    if {![regexp -line $pattern $output -> count passed skipped failed]} {
        lappend problems "$name: no tcltest summary line"
        continue
    }
    incr total $count
    if {$count == 0} {
        lappend problems "$name: ran no tests"
    }
    if {$failed > 0} {
        lappend problems "$name: $failed failed"
    }

    # skips by constraint
    set accounted 0
    foreach {-> number constraint} [regexp -all -line -inline {^\t(\d+)\t(\S+)$} $output] {
        incr accounted $number
        if {$constraint eq "knownBug"} {
            lappend known "$name: $number known failure(s)"
        } else {
            lappend problems "$name: $number skipped for $constraint"
        }
    }
    if {$skipped > $accounted} {
        lappend problems "$name: [expr {$skipped - $accounted}] skipped"
    }
}

puts "---- $total tests in [llength $files] files"
foreach line $known {
    puts "known miss: $line"
}
if {[llength $problems]} {
    foreach line $problems {
        puts "FAILED: $line"
    }
    exit 1
}
puts "all passed"
exit 0
