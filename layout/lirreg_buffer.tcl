# ------------------------------------------------------------------------------
# lirreg_buffer.tcl  --  gate buffer layout from kit PCells
# ------------------------------------------------------------------------------

set cell lirreg_buffer

# ==============================================================================
# Device table
# ==============================================================================
# Every instance is drawn as nf single-finger PCells of width w. Dummies keep
# gate, source and drain on the net of the well they sit in.

#   key  instance  pcell          w     l     nf  drain  gate   source
set devices {
    bf   XMBF      sg13_hv_pmos   5     0.5   8   VSS    AO     GATE
    rf   XMRF      sg13_hv_pmos   5     0.5   4   VSS    D1     MG
    r2   XMR2      sg13_hv_pmos   5     0.5   1   ILIM   ILIM   LA
    bd   XMBD      sg13_hv_pmos   1     1     2   IBUF   IBUF   VIN
    bu   XMBU      sg13_hv_pmos   1     1     8   GATE   IBUF   VIN
    rb   XMRB      sg13_hv_pmos   1     1     1   MG     IBUF   VIN
    bx   XMBX      sg13_hv_pmos   1     0.5   1   IBUF   AON    VIN
    xf   dummy     sg13_hv_pmos   5     0.5   2   GATE   GATE   GATE
    xm   dummy     sg13_hv_pmos   5     0.5   2   MG     MG     MG
    xl   dummy     sg13_hv_pmos   5     0.5   1   LA     LA     LA
    xu   dummy     sg13_hv_pmos   1     1     2   VIN    VIN    VIN
}

# ==============================================================================
# Wells, left to right in each row
# ==============================================================================
# Each replica has its own well beside one end of the follower, and every
# finger of that row is the same 5 um by 0.5 um. The pull-up interdigitates
# XMBU, XMBD and XMRB with the replica in the middle.

#   well      tie    row       pattern
set wells {
    mirror    MG     follower  {xm rf rf rf rf xm}
    follower  GATE   follower  {xf bf bf bf bf bf bf bf bf xf}
    limit     LA     follower  {r2 xl}
    pullup    VIN    pullup    {xu bu bu bu bu bd rb bd bu bu bu bu xu bx}
}

set row_order {follower pullup}
set ports     {VIN VSS AO GATE IBUF AON D1 MG LA ILIM}

# ==============================================================================
# Geometry, um
# ==============================================================================
# Well ties sit 0.8 um inside their well because the thick-oxide well must
# enclose them by 0.62 um (NW.e1). Wells of different nets are 2.6 um apart,
# which leaves room for a substrate strip 1 um clear of both (NW.b1 is 1.8 um).

set grid         0.005
set device_gap   0.6
set bus_width    0.38
set bus_pitch    0.8
set bus_clear    0.8
set tie_width    0.6
set tie_inset    0.8
set device_inset 2.0
set well_space   2.6
set sub_clear    1.0
set trunk_pitch  0.8
set array_left   [expr {[llength $ports] * $trunk_pitch + 3.0}]

# ==============================================================================
# Helpers
# ==============================================================================

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_point {name} {
    select top cell
    findlabel $name
    return [lrange [box values] 0 1]
}

proc instance_box {name} {
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

proc device_entry {key} {
    global devices
    foreach {k inst pcell w l nf drain gate source} $devices {
        if {$k eq $key} {
            return [list $inst $pcell $w $l $nf $drain $gate $source]
        }
    }
    error "no device with key $key"
}

proc add_unique {listName value} {
    upvar $listName items
    if {[lsearch -exact $items $value] < 0} { lappend items $value }
}

proc trunk_x {net} {
    global ports trunk_pitch
    return [expr {([lsearch -exact $ports $net] + 0.5) * $trunk_pitch}]
}

proc trunk_tap {net y} {
    global trunk_taps
    lappend trunk_taps($net) $y
}

proc via_stack {x y from to} {
    set half 0.19
    set cut  0.1
    set layers {metal1 metal2 metal3 metal4}
    set vias   {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        paint_box [lindex $layers [expr {$level - 1}]] \
            [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        paint_box [lindex $vias [expr {$level - 1}]] \
            [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Metal3 bus from the net's trunk to xright, Via3 on the trunk
proc bus {net y xright} {
    global bus_width
    set x [trunk_x $net]
    paint_box metal3 [expr {$x - 0.19}] $y $xright [expr {$y + $bus_width}]
    paint_box via3 [expr {$x - 0.1}] [expr {$y + 0.09}] [expr {$x + 0.1}] [expr {$y + 0.29}]
    trunk_tap $net [expr {$y + $bus_width / 2.0}]
}

# Metal2 drop from a point on Metal1 to a Metal3 bus
proc drop {x y bus_y} {
    global bus_width
    paint_box metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_box metal2 [expr {$x - 0.1}] [expr {$y - 0.19}] [expr {$x + 0.1}] [expr {$bus_y + $bus_width}]
    paint_box via2 [expr {$x - 0.1}] $bus_y [expr {$x + 0.1}] [expr {$bus_y + $bus_width}]
}

# Substrate tie strip with its contact down the middle
proc substrate_strip {x1 y1 x2 y2} {
    paint_box psubdiff $x1 $y1 $x2 $y2
    paint_box psubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# ==============================================================================
# One row: well ties and source and drain buses below, gate buses above
# ==============================================================================

proc draw_row {row y} {
    global wells device_gap bus_pitch bus_width bus_clear tie_width tie_inset
    global device_inset well_space sub_clear array_left finger_count
    global inner_strips

    set row_wells {}
    foreach {well tie placed pattern} $wells {
        if {$placed eq $row} { lappend row_wells $well $tie $pattern }
    }

    # Bus order
    set sd_nets {}
    set gate_nets {}
    foreach {well tie pattern} $row_wells {
        add_unique sd_nets $tie
        foreach key $pattern {
            lassign [device_entry $key] inst pcell w l nf drain gate source
            add_unique sd_nets $drain
            add_unique sd_nets $source
            if {$inst ne "dummy"} { add_unique gate_nets $gate }
        }
    }

    set well_bottom $y
    set tie_y [expr {$y + $tie_inset}]
    set y [expr {$tie_y + $tie_width + $bus_clear}]
    set sd_bus_y [dict create]
    foreach net $sd_nets {
        dict set sd_bus_y $net $y
        set y [expr {$y + $bus_pitch}]
    }
    set diff_bottom [expr {$y - $bus_pitch + $bus_width + $bus_clear}]

    # ---- devices, well by well -----------------------------------------------
    set x $array_left
    set fingers {}
    set row_wells_drawn {}
    set device_top $diff_bottom
    foreach {well tie pattern} $row_wells {
        set well_left $x
        set x [expr {$x + $device_inset}]
        foreach key $pattern {
            lassign [device_entry $key] inst pcell w l nf drain gate source
            if {![info exists finger_count($key)]} { set finger_count($key) 0 }
            set name [string tolower "${well}_${key}_$finger_count($key)"]
            incr finger_count($key)

            box [snap $x] [snap $diff_bottom] [snap $x] [snap $diff_bottom]
            magic::gencell sg13g2::$pcell $name w $w l $l nf 1 \
                guard 0 conn_gates 1 botc 0 viagate 0
            lassign [label_point $name/D] dx dy
            set shift_x [snap [expr {$x - ($dx - 0.15)}]]
            set shift_y [snap [expr {$diff_bottom - ($dy - $w / 2.0)}]]
            if {$shift_x != 0 || $shift_y != 0} {
                select cell $name
                move $shift_x $shift_y
                select clear
            }
            set device_top [expr {max($device_top, [lindex [instance_box $name] 3])}]
            lappend fingers [list $name $inst $drain $gate $source]
            set x [expr {$x + $l + 0.68 + $device_gap}]
        }
        set well_right [expr {$x - $device_gap + $sub_clear}]
        lappend row_wells_drawn $well $tie $well_left $well_right
        set x [expr {$well_right + $well_space}]
    }
    set row_right [expr {$x - $well_space}]

    # ---- source and drain drops ----------------------------------------------
    foreach finger $fingers {
        lassign $finger name inst drain gate source
        foreach terminal {D S} net [list $drain $source] {
            lassign [label_point $name/$terminal] tx ty
            set bus_y [dict get $sd_bus_y $net]
            paint_box metal2 [expr {$tx - 0.1}] $bus_y [expr {$tx + 0.1}] [expr {$diff_bottom + 0.2}]
            paint_box via2 [expr {$tx - 0.1}] $bus_y [expr {$tx + 0.1}] [expr {$bus_y + $bus_width}]
        }
    }

    # ---- gates ---------------------------------------------------------------
    # A dummy's gate pad is bridged on Metal1 to its own source column.
    set gate_top $device_top
    set pads {}
    foreach finger $fingers {
        lassign $finger name inst drain gate source
        lassign [label_point $name/G] gx gy
        if {$inst eq "dummy"} {
            lassign [label_point $name/S] sx sy
            paint_box metal1 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] [expr {$gy + 0.08}]
            continue
        }
        paint_box metal1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.6}]
        paint_box via1 [expr {$gx - 0.1}] [expr {$gy + 0.35}] [expr {$gx + 0.1}] [expr {$gy + 0.55}]
        lappend pads [list $gx $gy $gate]
        set gate_top [expr {max($gate_top, $gy + 0.6)}]
    }

    set y [expr {$gate_top + $bus_clear}]
    set gate_bus_y [dict create]
    foreach net $gate_nets {
        dict set gate_bus_y $net $y
        set y [expr {$y + $bus_pitch}]
    }
    foreach pad $pads {
        lassign $pad gx gy net
        set bus_y [dict get $gate_bus_y $net]
        paint_box metal2 [expr {$gx - 0.1}] [expr {$gy + 0.3}] [expr {$gx + 0.1}] [expr {$bus_y + $bus_width}]
        paint_box via2 [expr {$gx - 0.1}] $bus_y [expr {$gx + 0.1}] [expr {$bus_y + $bus_width}]
    }

    # ---- wells and their ties ------------------------------------------------
    foreach {well tie well_left well_right} $row_wells_drawn {
        paint_box nwell $well_left $well_bottom $well_right $device_top
        set x1 [expr {$well_left + $tie_inset}]
        set x2 [expr {$well_right - $tie_inset}]
        paint_box hvnsubdiff $x1 $tie_y $x2 [expr {$tie_y + $tie_width}]
        paint_box hvnsubdiffcont [expr {$x1 + 0.15}] [expr {$tie_y + 0.15}] \
            [expr {$x2 - 0.15}] [expr {$tie_y + $tie_width - 0.15}]
        drop [expr {$x1 + 0.3}] [expr {$tie_y + $tie_width / 2.0}] [dict get $sd_bus_y $tie]
    }

    # ---- buses ---------------------------------------------------------------
    dict for {net bus_y} $sd_bus_y {
        bus $net $bus_y [expr {$row_right - $sub_clear + 0.3}]
    }
    dict for {net bus_y} $gate_bus_y {
        bus $net $bus_y [expr {$row_right - $sub_clear + 0.3}]
    }

    # Substrate strips between the wells, drawn once the row's top is known
    foreach {well tie well_left well_right} [lrange $row_wells_drawn 0 end-4] {
        lappend inner_strips [expr {$well_right + $well_space / 2.0}]
    }

    set top [expr {$y - $bus_pitch + $bus_width}]
    return [list $top $row_right]
}

# ==============================================================================
# Build
# ==============================================================================

# Start from an empty cell, or the shapes of the last run stay
foreach old [glob -nocomplain $cell.mag $cell.gds] { file delete $old }
load $cell
select top cell

set ring_left [expr {$array_left - $sub_clear - $tie_width}]
set strips {0.0}
set block_right 0.0
set y [expr {$tie_width + $sub_clear}]
foreach row $row_order {
    set inner_strips {}
    set row_bottom [lindex $strips end]
    lassign [draw_row $row $y] top right
    set block_right [expr {max($block_right, $right)}]
    set strip_y [expr {$top + $bus_clear}]
    foreach x $inner_strips {
        substrate_strip [expr {$x - $tie_width / 2.0}] $row_bottom \
            [expr {$x + $tie_width / 2.0}] [expr {$strip_y + $tie_width}]
    }
    lappend strips $strip_y
    set y [expr {$strip_y + $tie_width + $sub_clear}]
}

# Finger counts against the table
foreach {key inst pcell w l nf drain gate source} $devices {
    if {![info exists finger_count($key)] || $finger_count($key) != $nf} {
        error "$inst: table has $nf fingers, wells place [expr {[info exists finger_count($key)] ? $finger_count($key) : 0}]"
    }
}

# ==============================================================================
# Substrate ring
# ==============================================================================

set ring_right [expr {$block_right + $sub_clear + $tie_width}]
set ring_top [expr {[lindex $strips end] + $tie_width}]
foreach strip_y $strips {
    substrate_strip $ring_left $strip_y $ring_right [expr {$strip_y + $tie_width}]
}
substrate_strip $ring_left 0.0 [expr {$ring_left + $tie_width}] $ring_top
substrate_strip [expr {$ring_right - $tie_width}] 0.0 $ring_right $ring_top

# VSS from the bottom strip to its trunk on Metal1
set vss_x [trunk_x VSS]
set vss_y [expr {$tie_width / 2.0}]
paint_box metal1 $vss_x [expr {$vss_y - 0.15}] [expr {$ring_left + 0.3}] [expr {$vss_y + 0.15}]
via_stack $vss_x $vss_y 1 4
trunk_tap VSS $vss_y

# ==============================================================================
# Trunks and ports
# ==============================================================================

foreach net $ports {
    set x [trunk_x $net]
    set taps [lsort -real $trunk_taps($net)]
    set low [expr {[lindex $taps 0] - 0.19}]
    set high [expr {[lindex $taps end] + 0.19}]
    paint_box metal4 [expr {$x - 0.19}] $low [expr {$x + 0.19}] $high
    set mid [snap [expr {([lindex $taps 0] + [lindex $taps end]) / 2.0}]]
    box [snap [expr {$x - 0.19}]] [snap [expr {$mid - 0.19}]] [snap [expr {$x + 0.19}]] [snap [expr {$mid + 0.19}]]
    label $net c metal4
    port make
}

# ==============================================================================
# Write
# ==============================================================================

select top cell
save $cell
writeall force
gds write $cell.gds
quit -noprompt
