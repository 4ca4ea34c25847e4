# ------------------------------------------------------------------------------
# stress.tcl  --  terminal voltages and rail excursions of device groups
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval stress {
    namespace export devices pair_peak excursion group record

    # Nodes pulled to a rail sit microvolts beyond it through leakage, so an
    # excursion's duration counts only the time more than 10 mV beyond.
    variable floor 0.01
}

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# Rows of five words: group, device, drain, gate, source. A line that starts
# with # is a comment. Returns a dict group -> list of {device drain gate
# source}, groups in the order they first appear.
proc stress::devices {text} {
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            return -code error "device table line $number: [llength $words] words, not group device drain gate source"
        }
        lassign $words group device drain gate source
        if {[dict exists $table $group]} {
            foreach known [dict get $table $group] {
                if {[lindex $known 0] eq $device} {
                    return -code error "device table line $number: $device appears twice in $group"
                }
            }
        }
        dict lappend table $group [list $device $drain $gate $source]
    }
    if {![dict size $table]} {
        return -code error "the device table is empty"
    }
    return $table
}

# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

# Largest |first - second|, the earliest where it repeats. Returns a dict:
# value, time.
proc stress::pair_peak {times first second} {
    measure::check_waveform $times $first
    measure::check_waveform $times $second
    set value -1.0
    set when {}
    foreach t $times a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $value} {
            set value $difference
            set when $t
        }
    }
    dict create value $value time $when
}

# Largest excursion of a node above high or below low (each a waveform), zero
# while it stays between them. The duration is the time around that peak
# during which the node is more than the floor beyond the same rail. Returns
# a dict: value, time, side (above, below or inside), duration.
proc stress::excursion {times values high low} {
    variable floor
    measure::check_waveform $times $values
    measure::check_waveform $times $high
    measure::check_waveform $times $low

    # distance beyond either rail
    set above {}
    set below {}
    foreach v $values h $high l $low {
        lappend above [expr {$v - $h}]
        lappend below [expr {$l - $v}]
    }

    set value 0.0
    set side inside
    set index 0
    set k 0
    foreach up $above down $below {
        if {$up > $value} {
            set value $up
            set side above
            set index $k
        }
        if {$down > $value} {
            set value $down
            set side below
            set index $k
        }
        incr k
    }
    if {$side eq "inside"} {
        return [dict create value 0.0 time [lindex $times 0] side inside duration 0.0]
    }

    # width of that event beyond the floor
    set distance [expr {$side eq "above" ? $above : $below}]
    set duration 0.0
    if {$value > $floor} {
        set last [expr {[llength $times] - 1}]
        set first $index
        while {$first > 0 && [lindex $distance $first-1] > $floor} {
            incr first -1
        }
        set final $index
        while {$final < $last && [lindex $distance $final+1] > $floor} {
            incr final
        }
        set start [floor_crossing $times $distance $first [expr {$first - 1}]]
        set stop [floor_crossing $times $distance $final [expr {$final + 1}]]
        set duration [expr {$stop - $start}]
    }
    dict create value $value time [lindex $times $index] side $side duration $duration
}

# Time at which distance passes the floor between an index beyond it and a
# neighbour that is not, or the beyond index's own time at the record's edge.
proc stress::floor_crossing {times distance inside outside} {
    variable floor
    if {$outside < 0 || $outside >= [llength $times]} {
        return [lindex $times $inside]
    }
    set t1 [lindex $times $inside]
    set t2 [lindex $times $outside]
    set d1 [lindex $distance $inside]
    set d2 [lindex $distance $outside]
    expr {$t1 + ($d1 - $floor) / ($d1 - $d2) * ($t2 - $t1)}
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# Figures of one group. waveform is a command prefix that returns a node's
# values when the node's name is appended, and rails one that returns the
# node's upper and lower rail waveforms. Returns a dict: gs, gd, ds (each a
# dict value, device, time) and beyond (value, node, side, time, duration).
# The worst is the earliest listed where two are equal.
proc stress::group {times devices waveform rails} {
    if {![llength $devices]} {
        return -code error "a group needs at least one device"
    }
    set pairs {gs {2 3} gd {2 1} ds {1 3}}
    set result [dict create]
    foreach {pair columns} $pairs {
        dict set result $pair [dict create value -1.0 device {} time {}]
    }
    set beyond [dict create value -1.0 node {} side inside time {} duration 0.0]
    set seen {}

    foreach row $devices {
        set device [lindex $row 0]
        foreach {pair columns} $pairs {
            lassign $columns one two
            set peak [pair_peak $times [{*}$waveform [lindex $row $one]] [{*}$waveform [lindex $row $two]]]
            if {[dict get $peak value] > [dict get $result $pair value]} {
                dict set result $pair [dict merge $peak [dict create device $device]]
            }
        }
        foreach node [lrange $row 1 3] {
            if {$node in $seen} {
                continue
            }
            lappend seen $node
            lassign [{*}$rails $node] high low
            set event [excursion $times [{*}$waveform $node] $high $low]
            if {[dict get $event value] > [dict get $beyond value]} {
                set beyond [dict merge $event [dict create node $node]]
            }
        }
    }
    dict set result beyond $beyond
    return $result
}

# Figures of every group in a device table, from a wrdata dict. vector maps a
# node name of the table to the dict's vector name, and the node 0 is ground.
# Every node lies between ground and the node high, or the node that domains
# gives it.
proc stress::record {data table vector high {domains {}}} {
    if {[dict get $data scale] ne "time"} {
        return -code error "the scale is [dict get $data scale], not time"
    }
    set times [dict get $data x]
    set zero [lrepeat [llength $times] 0.0]
    set values [list ::stress::node_values $data $vector $zero]
    set result [dict create]
    dict for {name devices} $table {
        dict set result $name [group $times $devices $values \
            [list ::stress::node_rails $values $high $domains $zero]]
    }
    return $result
}

proc stress::node_values {data vector zero node} {
    if {$node eq "0"} {
        return $zero
    }
    if {![dict exists $vector $node]} {
        return -code error "node $node has no vector"
    }
    measure::vector $data [dict get $vector $node] real
}

proc stress::node_rails {values high domains zero node} {
    if {[dict exists $domains $node]} {
        set high [dict get $domains $node]
    }
    list [{*}$values $high] $zero
}
