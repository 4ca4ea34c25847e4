# ------------------------------------------------------------------------------
# logic_bench.test  --  tests of the sequencer bench's event checks and driver
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set script  [file join $root scripts logic_bench.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source $script

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

# Lines are {logic initial t level ...}, each edge 1 ns long between 0 and
# 1.2 V, or {pwl t v ...}, held flat outside its points.
proc line_value {line t} {
    set kind [lindex $line 0]
    if {$kind eq "logic"} {
        set level [lindex $line 1]
        foreach {edge next} [lrange $line 2 end] {
            if {$t >= $edge + 1e-9} {
                set level $next
            } elseif {$t > $edge} {
                set level [expr {$level + ($next - $level) * ($t - $edge) / 1e-9}]
                break
            } else {
                break
            }
        }
        return [expr {1.2 * $level}]
    }
    set points [lrange $line 1 end]
    if {$t <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k $k+3] t1 v1 t2 v2
        if {$t <= $t2} {
            return [expr {$t2 == $t1 ? $v2 : $v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        }
    }
    return [lindex $points end]
}

proc line_times {line} {
    set times {}
    if {[lindex $line 0] eq "logic"} {
        foreach {edge -} [lrange $line 2 end] {
            lappend times $edge [expr {$edge + 1e-9}]
        }
    } else {
        foreach {t -} [lrange $line 1 end] {
            lappend times $t
        }
    }
    return $times
}

# A normal wake-up at 1 MHz: en at 5 us, bias_en 2.5 clocks later, amp_en 16
# and gate_en 8 clocks after that, power good at 40.2 us and ready 33.3
# clocks after it. The output rises from gate_en to 1.2 V at 38 us.
proc wake_lines {args} {
    dict merge [dict create \
        en      {logic 0 5e-6 1} \
        rst_n   {logic 0 1e-6 1} \
        bias_en {logic 0 7.5e-6 1} \
        amp_en  {logic 0 23.5e-6 1} \
        gate_en {logic 0 31.5e-6 1} \
        ready   {logic 0 73.5e-6 1} \
        pgood   {logic 0 40.2e-6 1} \
        vout    {pwl 31.5e-6 0 38e-6 1.2} \
        vin     {pwl 0 3.3} \
        vddd    {pwl 0 1.2} \
        i_cap   {pwl 0 0} \
        i_load  {pwl 0 0}] $args
}

proc record {end lines} {
    set times [list 0.0 $end]
    dict for {name line} $lines {
        lappend times {*}[line_times $line]
    }
    set grid {}
    foreach t [lsort -real -unique $times] {
        if {$t >= 0 && $t <= $end} {
            lappend grid $t
        }
    }
    set waves [dict create time $grid]
    dict for {name line} $lines {
        dict set waves $name [lmap t $grid {line_value $line $t}]
    }
    return $waves
}

# The misses of a script run on an empty record.
proc misses {script} {
    logic::reset_record
    uplevel 1 $script
    dict get [logic::record] failures
}

proc checks {} {
    dict get [logic::record] checks
}

proc missed {failures pattern} {
    expr {[lsearch -glob $failures $pattern] >= 0}
}

set en_start 5.0005e-6

# ------------------------------------------------------------------------------
# Reading records
# ------------------------------------------------------------------------------

test logic-1.1 {a written record reads back with its edges} -body {
    set waves [logic::read_waves [file join $cases logic_wake.dat]]
    set edges [logic::edges $waves gate_en 0.6]
    list [format %.4f [expr {[lindex [dict get $edges rise] 0] * 1e6}]] [llength [dict get $edges fall]] \
        [format %.3f [lindex [dict get $waves vout] end]]
} -result {31.5005 0 1.200}

test logic-1.2 {a garbled value fails} -body {
    logic::read_waves [file join $cases logic_garbled.dat]
} -returnCodes error -match glob -result {*is not a finite number*}

test logic-1.3 {a record without power good fails} -body {
    logic::read_waves [file join $cases logic_no_pgood.dat]
} -returnCodes error -match glob -result {*no vector pgood*}

test logic-1.4 {a short line fails} -body {
    logic::read_waves [file join $cases logic_short_line.dat]
} -returnCodes error -match glob -result {*columns, the header has 13*}

test logic-1.5 {a missing record fails} -body {
    logic::read_waves [file join $scratch nowhere.dat]
} -returnCodes error -match glob -result {no such file*}

test logic-1.6 {a rise and a fall are interpolated at the level} -body {
    set waves [dict create time {0 1e-6 2e-6 3e-6} ready {0 1.2 1.2 0}]
    set edges [logic::edges $waves ready 0.3]
    list [format %.3f [expr {[dict get $edges rise] * 1e6}]] [format %.3f [expr {[dict get $edges fall] * 1e6}]]
} -result {0.250 2.750}

# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

test logic-2.1 {a normal wake-up passes every check} -body {
    set waves [record 100e-6 [wake_lines]]
    set failures [misses {set found [logic::check_wake $waves test $en_start]}]
    list $failures [checks] [format %.4f [expr {[dict get $found ready] * 1e6}]] \
        [format %.4f [expr {[dict get $found pgood] * 1e6}]]
} -result {{} 15 73.5005 40.2005}

test logic-2.2 {amp_en and gate_en swapped is caught} -body {
    set waves [record 100e-6 [wake_lines amp_en {logic 0 31.5e-6 1} gate_en {logic 0 23.5e-6 1}]]
    set failures [misses {logic::check_wake $waves test $en_start}]
    list [missed $failures "test: gate_en after amp_en *"] [missed $failures "test: amp_en 16 clocks *"]
} -result {1 1}

test logic-2.3 {ready before gate_en is caught} -body {
    set waves [record 100e-6 [wake_lines ready {logic 0 30.5e-6 1} pgood {logic 0 6e-6 1}]]
    set failures [misses {logic::check_wake $waves test $en_start}]
    missed $failures "test: ready after gate_en *"
} -result 1

test logic-2.4 {amp_en at twice its count is caught} -body {
    set waves [record 100e-6 [wake_lines amp_en {logic 0 39.5e-6 1} gate_en {logic 0 47.5e-6 1} \
        ready {logic 0 79.5e-6 1}]]
    set failures [misses {logic::check_wake $waves test $en_start}]
    list [missed $failures "test: amp_en 16 clocks after the step before (32.000 clocks)"] [llength $failures]
} -result {1 1}

test logic-2.5 {gate_en at half its count is caught} -body {
    set waves [record 100e-6 [wake_lines gate_en {logic 0 27.5e-6 1}]]
    set failures [misses {logic::check_wake $waves test $en_start}]
    list [missed $failures "test: gate_en 8 clocks after the step before (4.000 clocks)"] [llength $failures]
} -result {1 1}

test logic-2.6 {ready at twice and at half the count of power good is caught} -body {
    set late [record 120e-6 [wake_lines ready {logic 0 106.5e-6 1}]]
    set early [record 100e-6 [wake_lines ready {logic 0 57.5e-6 1}]]
    list [misses {logic::check_wake $late test $en_start}] [misses {logic::check_wake $early test $en_start}]
} -match glob -result {{{test: ready 32 clocks after gate_en and power good's flops (75.000 clocks *, 66.300 after power good)}} {{test: ready 32 clocks after gate_en and power good's flops (26.000 clocks *, 17.300 after power good)}}}

test logic-2.7 {with power good before gate_en, ready counts 32 clocks from gate_en} -body {
    set held [record 100e-6 [wake_lines pgood {logic 0 12.2e-6 1} ready {logic 0 63.5e-6 1}]]
    set counted [record 100e-6 [wake_lines pgood {logic 0 12.2e-6 1} ready {logic 0 45.5e-6 1}]]
    list [misses {logic::check_wake $held test $en_start}] \
        [missed [misses {logic::check_wake $counted test $en_start}] "test: ready 32 clocks *"]
} -result {{} 1}

test logic-2.8 {the count runs from the last rise of power good, in either order of the pulses} -body {
    set restarted [record 100e-6 [wake_lines pgood {logic 0 40.2e-6 1 45.2e-6 0 50.2e-6 1} \
        ready {logic 0 83.5e-6 1}]]
    set kept [record 100e-6 [wake_lines pgood {logic 0 40.2e-6 1 45.2e-6 0 50.2e-6 1}]]
    list [misses {logic::check_wake $restarted test $en_start}] \
        [missed [misses {logic::check_wake $kept test $en_start}] "test: ready 32 clocks *"]
} -result {{} 1}

test logic-2.9 {a missing gate_en edge fails its own checks and those that follow it} -body {
    set waves [record 100e-6 [wake_lines gate_en {logic 0}]]
    set failures [misses {logic::check_wake $waves test $en_start}]
    list [missed $failures "test: gate_en rises after 5.000 us (no rising edge)"] \
        [missed $failures "test: gate_en after amp_en (an edge is missing)"] \
        [missed $failures "test: ready after gate_en (an edge is missing)"] \
        [missed $failures "test: gate_en 8 clocks *(an edge is missing)"] \
        [missed $failures "test: ready 32 clocks *(an edge is missing*"] [checks]
} -result {1 1 1 1 1 14}

test logic-2.10 {bias_en one clock after en is caught} -body {
    set waves [record 100e-6 [wake_lines bias_en {logic 0 6.5e-6 1} amp_en {logic 0 22.5e-6 1} \
        gate_en {logic 0 30.5e-6 1}]]
    misses {logic::check_wake $waves test $en_start}
} -result {{test: bias_en 2 to 3 clocks after the start (1.500 clocks)}}

test logic-2.11 {ready dropping before the end is caught} -body {
    set waves [record 100e-6 [wake_lines ready {logic 0 73.5e-6 1 80.5e-6 0 81.5e-6 1}]]
    misses {logic::check_wake $waves test $en_start}
} -result {{test: ready stays high to 100.000 us (1 falling edges)}}

# ------------------------------------------------------------------------------
# Ready against the output
# ------------------------------------------------------------------------------

test logic-3.1 {ready with the output settled passes} -body {
    set waves [record 100e-6 [wake_lines]]
    list [misses {logic::check_ready_output $waves test 1.21}] [checks]
} -result {{} 1}

test logic-3.2 {ready with the output 5 % low or high is caught} -body {
    set low [record 100e-6 [wake_lines vout {pwl 31.5e-6 0 38e-6 1.14}]]
    set high [record 100e-6 [wake_lines vout {pwl 31.5e-6 0 38e-6 1.26}]]
    list [misses {logic::check_ready_output $low test 1.2}] [misses {logic::check_ready_output $high test 1.2}]
} -result {{{test: output within 2 % as ready rises at 73.501 us (1.1400 V against 1.2000 V)}} {{test: output within 2 % as ready rises at 73.501 us (1.2600 V against 1.2000 V)}}}

test logic-3.3 {ready before the output settles is caught} -body {
    set waves [record 100e-6 [wake_lines vout {pwl 31.5e-6 0 90e-6 1.2}]]
    misses {logic::check_ready_output $waves test 1.2}
} -match glob -result {{test: output within 2 % as ready rises at 73.501 us (0.8* V against 1.2000 V)}}

test logic-3.4 {the final value is the mean of the end, and a step up or down in it is caught} -body {
    set flat [record 100e-6 [wake_lines vout {pwl 31.5e-6 0 38e-6 1.2}]]
    set up [record 100e-6 [wake_lines vout {pwl 31.5e-6 0 38e-6 1.2 95e-6 1.2 95.001e-6 1.21}]]
    set down [record 100e-6 [wake_lines vout {pwl 31.5e-6 0 38e-6 1.2 95e-6 1.2 95.001e-6 1.19}]]
    set final [format %.4f [logic::check_settled $flat test]]
    list $final [misses {logic::check_settled $flat test}] \
        [missed [misses {logic::check_settled $up test}] "test: output settled at the end *"] \
        [missed [misses {logic::check_settled $down test}] "test: output settled at the end *"]
} -result {1.2000 {} 1 1}

# ------------------------------------------------------------------------------
# Shutdown
# ------------------------------------------------------------------------------

# en falls at 200.25 us with ready high: ready and gate_en fall at 202.5 us,
# amp_en and bias_en a clock apart after it, and the output sinks 1.09 mA
# as it discharges.
proc shutdown_lines {args} {
    dict merge [wake_lines \
        en      {logic 0 5e-6 1 200.25e-6 0} \
        bias_en {logic 0 7.5e-6 1 204.5e-6 0} \
        amp_en  {logic 0 23.5e-6 1 203.5e-6 0} \
        gate_en {logic 0 31.5e-6 1 202.5e-6 0} \
        ready   {logic 0 73.5e-6 1 202.5e-6 0} \
        pgood   {logic 0 40.2e-6 1 204.6e-6 0} \
        vout    {pwl 31.5e-6 0 38e-6 1.2 202.5e-6 1.2 230e-6 1.17} \
        i_cap   {pwl 202.5e-6 0 202.6e-6 -1.19e-3} \
        i_load  {pwl 0 0.1e-3}] $args
}

set drop 200.2505e-6
set all {bias_en amp_en gate_en ready}

test logic-4.1 {a shutdown with ready high passes} -body {
    set waves [record 230e-6 [shutdown_lines]]
    set failures [misses {
        set last [logic::check_shutdown $waves test $drop $all]
        logic::check_discharge $waves test [expr {$last + 1e-6}]
    }]
    list $failures [checks] [format %.4f [expr {$last * 1e6}]]
} -result {{} 14 204.5005}

test logic-4.2 {amp_en falling before gate_en is caught} -body {
    set waves [record 230e-6 [shutdown_lines amp_en {logic 0 23.5e-6 1 202.5e-6 0} gate_en {logic 0 31.5e-6 1 203.5e-6 0}]]
    misses {logic::check_shutdown $waves test $drop $all}
} -result {{test: gate_en falls 2 to 3 clocks after en (3.250 clocks)} {test: amp_en falls 1 clock after the stage above (-1.000 clocks)} {test: bias_en falls 1 clock after the stage above (2.000 clocks)}}

test logic-4.3 {ready falling a clock after gate_en is caught} -body {
    set waves [record 230e-6 [shutdown_lines ready {logic 0 73.5e-6 1 203.5e-6 0}]]
    misses {logic::check_shutdown $waves test $drop $all}
} -result {{test: ready falls first (ready at 203.501 us, the first enable at 202.500 us)}}

test logic-4.4 {the first stage at twice its delay and a stage two clocks apart are caught} -body {
    set slow [record 230e-6 [shutdown_lines gate_en {logic 0 31.5e-6 1 204.5e-6 0} ready {logic 0 73.5e-6 1 204.5e-6 0} \
        amp_en {logic 0 23.5e-6 1 205.5e-6 0} bias_en {logic 0 7.5e-6 1 206.5e-6 0}]]
    set apart [record 230e-6 [shutdown_lines bias_en {logic 0 7.5e-6 1 205.5e-6 0}]]
    list [misses {logic::check_shutdown $slow test $drop $all}] [misses {logic::check_shutdown $apart test $drop $all}]
} -result {{{test: gate_en falls 2 to 3 clocks after en (4.250 clocks)}} {{test: bias_en falls 1 clock after the stage above (2.000 clocks)}}}

test logic-4.5 {an output high again after en falls is caught} -body {
    set waves [record 230e-6 [shutdown_lines bias_en {logic 0 7.5e-6 1 204.5e-6 0 215.5e-6 1}]]
    misses {logic::check_shutdown $waves test $drop $all}
} -result {{test: bias_en stays low after en falls (1 rising edges)}}

test logic-4.6 {a missing fall fails} -body {
    set waves [record 230e-6 [shutdown_lines bias_en {logic 0 7.5e-6 1}]]
    misses {logic::check_shutdown $waves test $drop $all}
} -result {{test: bias_en falls after en (no falling edge)} {test: bias_en stays low after en falls (0 rising edges)}}

test logic-4.7 {an output not discharged, or charged again, is caught} -body {
    set held [record 230e-6 [shutdown_lines vout {pwl 31.5e-6 0 38e-6 1.2} i_cap {pwl 0 -0.105e-3}]]
    set charged [record 230e-6 [shutdown_lines vout {pwl 31.5e-6 0 38e-6 1.2 202.5e-6 1.2 215e-6 1.18 230e-6 1.19}]]
    list [misses {logic::check_discharge $held test 205.5e-6}] [misses {logic::check_discharge $charged test 205.5e-6}]
} -result {{{test: output discharged (5.0 uA sunk at 1.200 V, 545.5 uA needed)}} {{test: output never rises after the shutdown (10.00 mV)}}}

test logic-4.8 {a discharge window that is too short fails} -body {
    set waves [record 210e-6 [shutdown_lines]]
    list [misses {logic::check_discharge $waves test 205.5e-6}] [misses {logic::check_discharge $waves test ""}]
} -result {{{test: output discharged (no window of 10.000 us after the shutdown)}} {{test: output discharged (no window of 10.000 us after the shutdown)}}}

test logic-4.9 {the outputs high at the drop must be those of the step} -body {
    set waves [record 230e-6 [shutdown_lines]]
    misses {logic::check_shutdown $waves test $drop {bias_en amp_en gate_en}}
} -result {{test: ready low at 200.250 us}}

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# rst_n low from 200.25 to 205.25 us with ready high; every output falls with
# it and the sequence restarts 2.25 clocks after the release.
proc reset_lines {args} {
    dict merge [wake_lines \
        rst_n   {logic 0 1e-6 1 200.25e-6 0 205.25e-6 1} \
        bias_en {logic 0 7.5e-6 1 200.2505e-6 0 207.5e-6 1} \
        amp_en  {logic 0 23.5e-6 1 200.2505e-6 0 223.5e-6 1} \
        gate_en {logic 0 31.5e-6 1 200.2505e-6 0 231.5e-6 1} \
        ready   {logic 0 73.5e-6 1 200.2505e-6 0 263.5e-6 1} \
        pgood   {logic 0 40.2e-6 1 201.2e-6 0 215.2e-6 1}] $args
}

test logic-5.1 {a reset with ready high and its restart pass} -body {
    set waves [record 280e-6 [reset_lines]]
    set failures [misses {
        logic::check_reset $waves test 200.2505e-6 205.2505e-6 $all
        logic::check_wake $waves test 205.2505e-6
    }]
    list $failures [checks]
} -result {{} 27}

test logic-5.2 {an output that waits for the clock is caught} -body {
    set waves [record 280e-6 [reset_lines amp_en {logic 0 23.5e-6 1 200.5e-6 0 223.5e-6 1}]]
    misses {logic::check_reset $waves test 200.2505e-6 205.2505e-6 $all}
} -result {{test: amp_en low at once on reset (250.0 ns)}}

test logic-5.3 {an output high during the reset is caught} -body {
    set waves [record 280e-6 [reset_lines bias_en {logic 0 7.5e-6 1 200.2505e-6 0 203.5e-6 1}]]
    misses {logic::check_reset $waves test 200.2505e-6 205.2505e-6 $all}
} -result {{test: bias_en low through the reset (1 rising edges)}}

test logic-5.4 {a restart that counts from the reset instead of the release is caught} -body {
    set waves [record 280e-6 [reset_lines bias_en {logic 0 7.5e-6 1 200.2505e-6 0 202.5e-6 1} \
        amp_en {logic 0 23.5e-6 1 200.2505e-6 0 218.5e-6 1} gate_en {logic 0 31.5e-6 1 200.2505e-6 0 226.5e-6 1} \
        ready {logic 0 73.5e-6 1 200.2505e-6 0 258.5e-6 1}]]
    set failures [misses {logic::check_wake $waves test 205.2505e-6}]
    list [missed $failures "test: bias_en rises after 205.251 us (no rising edge)"] [missed $failures "test: amp_en after bias_en *"]
} -result {1 1}

# ------------------------------------------------------------------------------
# VIN late
# ------------------------------------------------------------------------------

# VIN arrives at 205 us, the output is within 2 % from 300 us, power good
# rises at 299 us and ready 33.5 clocks later.
proc late_lines {args} {
    dict merge [wake_lines \
        vin   {pwl 205e-6 0 225e-6 3.3} \
        vout  {pwl 230e-6 0 300e-6 1.18 310e-6 1.2} \
        pgood {logic 0 299e-6 1} \
        ready {logic 0 332.5e-6 1}] $args
}

test logic-6.1 {ready a count after the output settles passes} -body {
    set waves [record 350e-6 [late_lines]]
    set failures [misses {set delay [logic::check_vin_late $waves test 215e-6 1.2]}]
    list $failures [checks] [format %.2f [expr {$delay * 1e6}]]
} -result {{} 3 32.50}

test logic-6.2 {ready before the output is within 2 % is caught} -body {
    set waves [record 350e-6 [late_lines pgood {logic 0 250e-6 1} ready {logic 0 283.5e-6 1}]]
    misses {logic::check_vin_late $waves test 215e-6 1.2}
} -match glob -result {{test: ready only with the output within the band (0.90* V at ready against 1.2000 V)} {test: ready within the count of the output settling (the output never settled before ready)}}

test logic-6.3 {ready at twice the count after the output settles is caught} -body {
    set waves [record 400e-6 [late_lines pgood {logic 0 332e-6 1} ready {logic 0 366.5e-6 1}]]
    misses {logic::check_vin_late $waves test 215e-6 1.2}
} -result {{test: ready within the count of the output settling (66.501 clocks after the output entered the band at 300.000 us)}}

test logic-6.4 {the count runs from the last entry into the band, whichever way the output leaves it} -body {
    set dip [record 400e-6 [late_lines vout {pwl 230e-6 0 300e-6 1.18 315e-6 1.2 318e-6 1.1 321e-6 1.2}]]
    set peak [record 400e-6 [late_lines vout {pwl 230e-6 0 300e-6 1.18 315e-6 1.2 318e-6 1.3 321e-6 1.2}]]
    set delays {}
    set failures [misses {
        lappend delays [logic::check_vin_late $dip test 215e-6 1.2]
        lappend delays [logic::check_vin_late $peak test 215e-6 1.2]
    }]
    list $failures [lmap delay $delays {format %.2f [expr {$delay * 1e6}]}]
} -result {{} {11.50 11.50}}

test logic-6.5 {a missing ready fails every check} -body {
    set waves [record 400e-6 [late_lines ready {logic 0}]]
    misses {logic::check_vin_late $waves test 215e-6 1.2}
} -result {{test: ready rises after VIN arrives (no rising edge)} {test: ready only with the output within the band (no rising edge)} {test: ready within the count of the output settling (no rising edge)}}

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

# The bench with a stand-in for ngspice, which plays the given case.
proc driver {name mode} {
    set folder [file join $::scratch $name]
    set bin [file join $::scratch bin]
    file mkdir $folder $bin
    file copy -force [file join $::cases logic_fake_ngspice.sh] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set header [file join $::scratch header.spice]
    close [open $header w]
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header LOGIC_FAKE_MODE=$mode \
        LOGIC_FAKE_CASES=$::cases PATH=$bin:$::env(PATH)]
    set status [catch {exec env {*}$environment [info nameofexecutable] $::script 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

test logic-7.1 {an ngspice error stops the bench} -body {
    driver error error
} -result {1 {logic_bench: normal: ngspice: Error: unknown subckt: xseq (see */normal.log)}} -match glob

test logic-7.2 {a garbled record stops the bench} -body {
    driver garbled garbled
} -result {1 {logic_bench: *is not a finite number}} -match glob

test logic-7.3 {a run that does not reach its end stops the bench} -body {
    driver silent silent
} -result {1 {logic_bench: normal: ngspice did not reach the end of its control section*}} -match glob

test logic-7.4 {a run stopped at its limit of time points stops the bench} -body {
    driver limit limit
} -result {1 {logic_bench: normal: the run stopped at its limit of time points*}} -match glob

test logic-7.5 {a missing header stops the bench} -body {
    set folder [file join $scratch header]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $scratch none.spice] \
        [info nameofexecutable] $script 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
} -result {1 {logic_bench: no such file: */none.spice}} -match glob

test logic-7.6 {stops are guarded by the end of the run and the limit of time points} -body {
    control [list ready [list hold 6e-05]]
} -result "stop after 150000
stop when v(ready) > \$&half
run
let now = time\[length(time) - 1\]
if (now lt tstop_run - 1e-9) & (length(time) lt 150000)
  delete all
  stop after 150000
  let hold = time\[length(time) - 1\] + 6e-05
  stop when time > \$&hold
  resume
end"

test logic-7.7 {logic lines have 5 ns edges and events sit a quarter clock before a rising edge} -body {
    list [pwl {5e-06 1 0.00030825 0}] [format %.3f [expr {[placed 17.6e-6] * 1e6}]] \
        [format %.3f [expr {[placed 18.25e-6] * 1e6}]]
} -result {{PWL(0 0 5e-06 0 5.005e-06 {vddd} 0.00030825 {vddd} 0.000308255 0)} 18.250 18.250}

file delete -force $scratch
cleanupTests
