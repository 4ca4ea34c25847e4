# ------------------------------------------------------------------------------
# stress.test  --  tests of the device stress record
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scripts [file join $root scripts]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $scripts stress.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Waveforms on 1 ns steps
set times {0.0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
set vin   [lrepeat 7 3.3]
set vss   [lrepeat 7 0.0]

# Node values and rails for stress::group, from the array wave
proc wave {node} {
    return $::wave($node)
}

proc rails {node} {
    list $::vin $::vss
}

# The post script on a folder; returns its output, or raises its error
proc post {folder} {
    exec [info nameofexecutable] [file join $::scripts stress_post.tcl] $folder 2>@1
}

# A stress.dat holding every node that benches/stress_record.inc writes, each
# at a constant level, with one node given its own values.
proc bench_nodes {} {
    set channel [open [file join $::root benches stress_record.inc] r]
    set text [read $channel]
    close $channel
    regexp -all -inline {v\([^)]+\)} $text
}

proc bench_file {folder level special values} {
    file mkdir $folder
    set names [bench_nodes]
    set lines [list [join [concat time $names] "  "]]
    foreach t $::times k {0 1 2 3 4 5 6} {
        set row [list $t]
        foreach name $names {
            if {$name eq $special} {
                lappend row [lindex $values $k]
            } elseif {$name eq "v(vin)"} {
                lappend row 3.3
            } else {
                lappend row $level
            }
        }
        lappend lines [join $row "  "]
    }
    write_file [file join $folder stress.dat] "[join $lines \n]\n"
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return -code error "no figure $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

test devices-1.1 {groups in order of first appearance, devices in order} -body {
    stress::devices {
        # group device drain gate source
        latch  M1  x  y  vin
        output M3  o  y  0
        latch  M2  y  x  vin
    }
} -result {latch {{M1 x y vin} {M2 y x vin}} output {{M3 o y 0}}}

test devices-1.2 {a row of four words fails} -body {
    stress::devices "latch M1 x y"
} -returnCodes error -match glob -result {*line 1: 4 words*}

test devices-1.3 {a device twice in one group fails} -body {
    stress::devices "latch M1 x y vin\nlatch M1 y x vin"
} -returnCodes error -match glob -result {*M1 appears twice in latch*}

test devices-1.4 {an empty table fails} -body {
    stress::devices "# nothing\n"
} -returnCodes error -match glob -result {*empty*}

# ------------------------------------------------------------------------------
# Terminal pairs
# ------------------------------------------------------------------------------

test pair-1.1 {largest difference and its time} -body {
    set peak [stress::pair_peak $times {0 1 3.6 1 0 0 0} {0 0 0 0 2.5 0 0}]
    list [dict get $peak value] [dict get $peak time]
} -result {3.6 2e-9}

test pair-1.2 {the same peak with the terminals swapped} -body {
    set peak [stress::pair_peak $times {0 0 0 0 2.5 0 0} {0 1 3.6 1 0 0 0}]
    list [dict get $peak value] [dict get $peak time]
} -result {3.6 2e-9}

test pair-1.3 {a waveform of another length fails} -body {
    stress::pair_peak $times {0 1 2} {0 1 2}
} -returnCodes error -match glob -result {*7 times but 3 values*}

# ------------------------------------------------------------------------------
# Excursion beyond the rails
# ------------------------------------------------------------------------------

# 0.5 V below VSS at 2 ns, in 1 ns ramps: beyond 10 mV from 1.02 to 2.98 ns
test excursion-1.1 {a kick below VSS, its depth, time and width} -body {
    set event [stress::excursion $times {0 0 -0.5 0 0 0 0} $vin $vss]
    list [dict get $event value] [dict get $event side] [dict get $event time] \
        [near [dict get $event duration] 1.96e-9 1e-15]
} -result {0.5 below 2e-9 1}

test excursion-1.2 {a kick above VIN} -body {
    set event [stress::excursion $times {3.3 3.3 3.3 3.5 3.3 3.3 3.3} $vin $vss]
    list [near [dict get $event value] 0.2 1e-12] [dict get $event side] [dict get $event time] \
        [near [dict get $event duration] 1.9e-9 1e-15]
} -result {1 above 3e-9 1}

test excursion-1.3 {0.2 V under VIN and 0.2 V over VSS are inside} -body {
    set high [stress::excursion $times {3.3 3.1 3.1 3.1 3.3 3.3 3.3} $vin $vss]
    set low [stress::excursion $times {0 0.2 0.2 0.2 0 0 0} $vin $vss]
    list [dict get $high value] [dict get $high side] [dict get $low value] [dict get $low side]
} -result {0.0 inside 0.0 inside}

test excursion-1.4 {the rail is a waveform, not its first value} -body {
    set event [stress::excursion $times {3.3 3.3 3.3 3.3 3.3 3.3 3.3} {3.3 3.3 3.3 3.0 3.3 3.3 3.3} $vss]
    list [near [dict get $event value] 0.3 1e-12] [dict get $event side] [dict get $event time]
} -result {1 above 3e-9}

test excursion-1.5 {the deeper of two events gives the width} -body {
    set event [stress::excursion $times {-0.1 -0.1 -0.1 0 0 -0.4 0} $vin $vss]
    list [dict get $event value] [dict get $event time] [near [dict get $event duration] 1.95e-9 1e-15]
} -result {0.4 5e-9 1}

test excursion-1.6 {an event open at the start counts from the record's start} -body {
    set event [stress::excursion $times {-0.2 -0.2 0 0 0 0 0} $vin $vss]
    near [dict get $event duration] 1.95e-9 1e-15
} -result 1

test excursion-1.7 {an excursion within the floor has no width} -body {
    set event [stress::excursion $times {0 0 -0.005 0 0 0 0} $vin $vss]
    list [dict get $event value] [dict get $event duration]
} -result {0.005 0.0}

# VIN arriving late starts a few pV below VSS
test excursion-1.8 {a node at VSS with VIN absent} -body {
    set event [stress::excursion $times {0 0 0 0 0 0 -0.05} [lrepeat 7 -1e-12] $vss]
    list [dict get $event value] [dict get $event side] [dict get $event time]
} -result {0.05 below 6e-9}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

array set wave [list \
    vin  $vin \
    0    $vss \
    a    {3.3 3.3 -0.3 3.3 3.3 3.3 3.3} \
    b    {3.3 3.3 3.3 3.3 3.3 -0.6 3.3} \
    out  {0 0 0 3.3 3.3 3.3 3.3}]

test group-1.1 {worst pair and node, larger device last} -body {
    set figures [stress::group $times {{M1 out a vin} {M2 out b vin}} wave rails]
    list [dict get $figures gs device] [near [dict get $figures gs value] 3.9 1e-12] \
        [dict get $figures gd device] [near [dict get $figures gd value] 3.9 1e-12] \
        [dict get $figures ds device] [dict get $figures ds value] \
        [dict get $figures beyond node] [dict get $figures beyond value] [dict get $figures beyond side]
} -result {M2 1 M2 1 M1 3.3 b 0.6 below}

test group-1.2 {worst pair and node, larger device first} -body {
    set figures [stress::group $times {{M2 out b vin} {M1 out a vin}} wave rails]
    list [dict get $figures gs device] [dict get $figures gd device] \
        [dict get $figures beyond node] [dict get $figures beyond value]
} -result {M2 M2 b 0.6}

test group-1.3 {gate to source and gate to drain are told apart} -body {
    set figures [stress::group $times {{M1 0 a vin}} wave rails]
    lmap pair {gs gd ds} {format %.6g [dict get $figures $pair value]}
} -result {3.6 3.3 3.3}

test group-1.4 {an empty group fails} -body {
    stress::group $times {} wave rails
} -returnCodes error -match glob -result {*at least one device*}

test record-1.1 {a node without a vector fails} -body {
    set data [dict create scale time x $times names {v(vin)} \
        vectors [dict create v(vin) [dict create kind real values $vin]]]
    stress::record $data [stress::devices "g M1 a 0 vin"] {vin v(vin)} vin
} -returnCodes error -match glob -result {*node a has no vector*}

# VIN absent, VDDD present: the VDDD node is judged against its own rail
test record-1.3 {a node of another domain against its own rail} -body {
    set data [dict create scale time x $times names {v(vin) v(vddd) v(inb)} vectors [dict create \
        v(vin)  [dict create kind real values [lrepeat 7 0.0]] \
        v(vddd) [dict create kind real values [lrepeat 7 1.2]] \
        v(inb)  [dict create kind real values {1.2 1.2 1.2 1.25 1.2 1.2 1.2}]]]
    set table [stress::devices "g M1 0 inb 0"]
    set vectors {vin v(vin) vddd v(vddd) inb v(inb)}
    set own [dict get [stress::record $data $table $vectors vin {inb vddd}] g beyond]
    set common [dict get [stress::record $data $table $vectors vin] g beyond]
    list [format %.6g [dict get $own value]] [dict get $own side] [dict get $own time] \
        [format %.6g [dict get $common value]] [dict get $common side]
} -result {0.05 above 3e-9 1.25 above}

test record-1.2 {a record over frequency fails} -body {
    set data [dict create scale frequency x $times names {v(vin)} \
        vectors [dict create v(vin) [dict create kind real values $vin]]]
    stress::record $data [stress::devices "g M1 vin 0 vin"] {vin v(vin)} vin
} -returnCodes error -match glob -result {*not time*}

# ------------------------------------------------------------------------------
# Device table against the schematics
# ------------------------------------------------------------------------------

namespace eval post {
    source [file join $::scripts stress_post.tcl]
}

# Terminals of each sg13_hv device of a subcircuit, as table node names: a
# port by its own name (VSS as 0), an inner net under the block's scope.
proc schematic_devices {cell scope} {
    set channel [open [file join $::root spice $cell.spice] r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lmap port [lrange $words 2 end] {string tolower $port}]
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            break
        } elseif {$inside && [string match sg13_hv_* [lindex $words 5]]} {
            set nets [lmap net [lrange $words 1 3] {
                set net [string tolower $net]
                expr {$net eq "vss" ? "0" : ($net in $ports ? $net : "$scope.$net")}
            }]
            dict set devices [lindex $words 0] $nets
        }
    }
    return $devices
}

# Rows of a device table that differ from the schematics
proc table_problems {text} {
    set blocks {
        xsw   {lirreg_switches sw}   xbias {lirreg_bias bias}
        xpass {lirreg_pass pass}     xamp  {lirreg_erroramp amp}
        xbuf  {lirreg_buffer buf}    xadp  {lirreg_adaptive adp}
        xpg   {lirreg_pgood pg}
    }
    set problems {}
    dict for {group rows} [stress::devices $text] {
        foreach row $rows {
            lassign [split [lindex $row 0] .] block device
            set schematic [schematic_devices {*}[dict get $blocks $block]]
            if {![dict exists $schematic $device]} {
                lappend problems "$group [lindex $row 0]: not in the schematic"
            } elseif {[dict get $schematic $device] ne [lrange $row 1 3]} {
                lappend problems "$group [lindex $row 0]: [lrange $row 1 3], schematic [dict get $schematic $device]"
            }
        }
    }
    return $problems
}

test table-1.1 {every row of the table is its schematic's device} -body {
    list [llength [regexp -all -line -inline {^\s*[a-z_]+\s+x[a-z]+\.X} $post::devices]] \
        [table_problems $post::devices]
} -result {91 {}}

test table-1.2 {a row with its source and drain swapped is caught} -body {
    table_problems "startup xbias.XMSW bias.sup boff bias.su\nstartup xbias.XMGX 0 0 0"
} -result {{startup xbias.XMSW: bias.sup boff bias.su, schematic bias.su boff bias.sup} {startup xbias.XMGX: not in the schematic}}

# ------------------------------------------------------------------------------
# Post script on a bench's node list
# ------------------------------------------------------------------------------

test post-1.1 {a kick on the bias shifter output is its group's worst} -body {
    set folder [file join $scratch kick]
    bench_file $folder 0 v(xdut.xcore.xsw.bias_y) {0 0 -0.5 0 0 0 0}
    set output [post $folder]
    list [figure $output stress_shifter_bias_beyond_v] \
        [near [figure $output stress_shifter_bias_beyond_ns] 1.96 1e-4] \
        [figure $output stress_shifter_amp_beyond_v] \
        [figure $output stress_shifter_bias_gs_v] \
        [string match "*stress shifter_bias:*0.500 V below VSS at sw.bias_y, 0.002 us*" $output]
} -result {0.5 1 0 3.8 1}

test post-1.2 {every group prints its five figures} -body {
    set folder [file join $scratch level]
    bench_file $folder 0 v(vout) {0 0 0 0 0 0 0}
    set output [post $folder]
    set count 0
    foreach group {pass clamps release shifter_bias shifter_amp shifter_gate enables bias_good startup power_good} {
        foreach suffix {gs_v gd_v ds_v beyond_v beyond_ns} {
            figure $output stress_${group}_${suffix}
            incr count
        }
    }
    list $count [llength [regexp -all -line -inline {^stress_\w+ = } $output]]
} -result {50 50}

test post-2.1 {a missing stress.dat fails} -body {
    file mkdir [file join $scratch empty]
    post [file join $scratch empty]
} -returnCodes error -match glob -result {*no such file*stress.dat*}

test post-2.2 {a garbled line fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    file copy -force [file join $cases stress_garbled.dat] [file join $folder stress.dat]
    post $folder
} -returnCodes error -match glob -result {*line 3*}

test post-2.3 {a node missing from the file fails} -body {
    set folder [file join $scratch short]
    file mkdir $folder
    write_file [file join $folder stress.dat] "time v(vin) v(vout)\n0 3.3 0\n1e-9 3.3 0\n"
    post $folder
} -returnCodes error -match glob -result {*no vector*}

test post-2.4 {a missing folder fails} -body {
    post [file join $scratch none]
} -returnCodes error -match glob -result {*no such folder*}

file delete -force $scratch
cleanupTests
