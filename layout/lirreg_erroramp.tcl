# ------------------------------------------------------------------------------
# lirreg_erroramp.tcl  --  error amplifier layout from kit PCells
# ------------------------------------------------------------------------------

set cell lirreg_erroramp

# ==============================================================================
# Device table
# ==============================================================================
# One entry per schematic instance and one per dummy kind. Every instance is
# drawn as nf single-finger PCells, placed by key in the rows below.

#   key  instance  pcell          w     l     nf  drain  gate   source
set devices {
    td   XMTD      sg13_hv_pmos   4     1     1   ITAIL  ITAIL  VIN
    t    XMT       sg13_hv_pmos   4     1     4   TL     ITAIL  VIN
    qp   XMQP      sg13_hv_pmos   2     2     1   NQ     NQ     VIN
    qo   XMQO      sg13_hv_pmos   2     2     1   VCN    NQ     VIN
    dt   XMDT      sg13_hv_pmos   1     0.5   1   ITAIL  AON    VIN
    p1   XMP1      sg13_hv_pmos  10     1     8   F1     VFB    TL
    p2   XMP2      sg13_hv_pmos  10     1     8   F2     VREF   TL
    la   XML1A     sg13_hv_pmos  10     0.5   1   D1     MG     VIN
    lb   XML1B     sg13_hv_pmos  10     0.5   1   D1     MG     VIN
    lc   XML1C     sg13_hv_pmos  10     0.5   1   D1     MG     VIN
    ld   XML1D     sg13_hv_pmos  10     0.5   1   D1     MG     VIN
    ma   XML2A     sg13_hv_pmos  10     0.5   1   AO     MG     VIN
    mb   XML2B     sg13_hv_pmos  10     0.5   1   AO     MG     VIN
    mc   XML2C     sg13_hv_pmos  10     0.5   1   AO     MG     VIN
    md   XML2D     sg13_hv_pmos  10     0.5   1   AO     MG     VIN
    sd   XMSD      sg13_hv_nmos   2     4     4   ISINK  ISINK  VSS
    s1   XMS1      sg13_hv_nmos   2     4    16   F1     ISINK  VSS
    s2   XMS2      sg13_hv_nmos   2     4    16   F2     ISINK  VSS
    qn   XMQN      sg13_hv_nmos   2     4     1   NQ     ISINK  VSS
    c1   XMC1      sg13_hv_nmos   2     1     8   D1     VCN    F1
    c2   XMC2      sg13_hv_nmos   2     1     8   AO     VCN    F2
    cb   XMCB      sg13_hv_nmos   0.5   4.5   1   VCN    VCN    VSS
    dc   XMDC      sg13_hv_nmos   1     0.5   1   ISINK  AOFF   VSS
    dv   XMDV      sg13_hv_nmos   1     0.5   1   VCN    AOFF   VSS
    xt   dummy     sg13_hv_pmos   4     1     2   VIN    VIN    VIN
    xp   dummy     sg13_hv_pmos  10     1     4   VIN    VIN    VIN
    xl   dummy     sg13_hv_pmos  10     0.5   2   VIN    VIN    VIN
    xs   dummy     sg13_hv_nmos   2     4     8   VSS    VSS    VSS
    xc   dummy     sg13_hv_nmos   2     1     2   VSS    VSS    VSS
}

# ==============================================================================
# Rows, bottom to top
# ==============================================================================
# The sinks are common-centroid over four rows, the input pair over two, and
# the mirror load is A B B A A B B A. Each row ends in dummies.

#   row         pattern
set rows {
    sink_4      {xs s2 s1 s2 s1 sd s1 s2 s1 s2 xs}
    sink_3      {xs s1 s2 s1 s2 sd s2 s1 s2 s1 xs}
    sink_2      {xs s2 s1 s2 s1 sd qn s1 s2 s1 s2 xs}
    sink_1      {xs s1 s2 s1 s2 sd s2 s1 s2 s1 xs}
    cascode     {xc c1 c2 c2 c1 c1 c2 c2 c1 c1 c2 c2 c1 c1 c2 c2 c1 xc cb dc dv}
    tail        {xt t t td t t xt qp qo dt}
    pair_1      {xp p1 p2 p2 p1 p1 p2 p2 p1 xp}
    pair_2      {xp p2 p1 p1 p2 p2 p1 p1 p2 xp}
    load        {xl la ma mb lb lc mc md ld xl}
}

# Ports in .subckt order, then inner nets, each with one Metal4 trunk
set ports  {VIN VSS VFB VREF AO D1 MG ITAIL ISINK AON AOFF}
set inner  {TL F1 F2 NQ VCN}

# ==============================================================================
# Geometry, um
# ==============================================================================

# Buses and trunks stay 0.38 um wide, under the 0.39 um at which the wider
# Metal3 and Metal4 spacing applies.
set grid        0.005
set device_gap  0.6
set bus_width   0.38
set bus_pitch   0.8
set bus_clear   0.8
set row_gap     1.0
set tie_width   0.6
set well_margin 1.0
set trunk_pitch 0.8
set tie_clear   0.8
set array_left  [expr {[llength [concat $ports $inner]] * $trunk_pitch + 2.0}]

# ==============================================================================
# Helpers
# ==============================================================================

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc label_point {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

proc trunk_x {net} {
    global ports inner trunk_pitch
    return [expr {([lsearch -exact [concat $ports $inner] $net] + 0.5) * $trunk_pitch}]
}

# Remember a y that a net's trunk must reach
proc trunk_tap {net y} {
    global trunk_taps
    lappend trunk_taps($net) $y
}

# Metal1 to Metal4, one cut on each level
proc via_stack {x y} {
    foreach layer {metal1 metal2 metal3 metal4} {
        paint_box $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    foreach layer {via1 via2 via3} {
        paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Horizontal bus on Metal3 from the net's trunk to xright
proc bus {net y xright} {
    global bus_width
    set x [trunk_x $net]
    paint_box metal3 [expr {$x - 0.19}] $y $xright [expr {$y + $bus_width}]
    paint_box via3 [expr {$x - 0.1}] [expr {$y + 0.09}] [expr {$x + 0.1}] [expr {$y + 0.29}]
    trunk_tap $net [expr {$y + $bus_width / 2.0}]
}

# Tap strip with a contact down its middle, tied to a trunk on Metal1
proc tie_strip {diff x1 x2 y net} {
    global tie_width
    paint_box ${diff} $x1 $y $x2 [expr {$y + $tie_width}]
    paint_box ${diff}cont [expr {$x1 + 0.15}] [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
    set x [trunk_x $net]
    paint_box metal1 [expr {$x - 0.19}] [expr {$y + 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.45}]
    via_stack $x [expr {$y + 0.3}]
    trunk_tap $net [expr {$y + 0.3}]
}

# Closed tap ring, inner edge on the given box
proc tie_ring {diff x1 y1 x2 y2 net} {
    global tie_width
    set w $tie_width
    tie_strip $diff [expr {$x1 - $w}] [expr {$x2 + $w}] [expr {$y1 - $w}] $net
    tie_strip $diff [expr {$x1 - $w}] [expr {$x2 + $w}] $y2 $net
    paint_box $diff [expr {$x1 - $w}] $y1 $x1 $y2
    paint_box $diff $x2 $y1 [expr {$x2 + $w}] $y2
    paint_box ${diff}cont [expr {$x1 - $w + 0.15}] [expr {$y1 - 0.15}] [expr {$x1 - 0.15}] [expr {$y2 + 0.15}]
    paint_box ${diff}cont [expr {$x2 + 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + $w - 0.15}] [expr {$y2 + 0.15}]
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

proc unique_nets {nets} {
    set result {}
    foreach net $nets {
        if {[lsearch -exact $result $net] < 0} { lappend result $net }
    }
    return $result
}

# ==============================================================================
# One row: source and drain buses below, devices, gate buses above
# ==============================================================================

proc draw_row {row pattern y} {
    global device_gap bus_pitch bus_width bus_clear finger_count row_right

    set sd_nets {}
    set gate_nets {}
    foreach key $pattern {
        lassign [device_entry $key] inst pcell w l nf drain gate source
        lappend sd_nets $drain $source
        lappend gate_nets $gate
    }
    set sd_nets [unique_nets $sd_nets]
    set gate_nets [unique_nets $gate_nets]

    set sd_bus_y {}
    foreach net $sd_nets {
        dict set sd_bus_y $net $y
        set y [expr {$y + $bus_pitch}]
    }
    set diff_bottom [expr {$y - $bus_pitch + $bus_width + $bus_clear}]

    # Devices, aligned on the left and bottom edges of their diffusion
    set x $::array_left
    set fingers {}
    foreach key $pattern {
        lassign [device_entry $key] inst pcell w l nf drain gate source
        if {![info exists finger_count($key)]} { set finger_count($key) 0 }
        set name [string tolower "${row}_${key}_$finger_count($key)"]
        incr finger_count($key)

        # Gate contacts at the top only and no gate vias, so that source and
        # drain leave downward on Metal2 clear of the gate (M2.b)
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
        lappend fingers [list $name $drain $gate $source]
        set x [expr {$x + $l + 0.68 + $device_gap}]
    }
    set right [expr {$x - $device_gap}]

    # Source and drain straps
    foreach finger $fingers {
        lassign $finger name drain gate source
        foreach terminal {D S} net [list $drain $source] {
            lassign [label_point $name/$terminal] tx ty
            set bus_y [dict get $sd_bus_y $net]
            paint_box metal2 [expr {$tx - 0.1}] $bus_y [expr {$tx + 0.1}] [expr {$diff_bottom + 0.2}]
            paint_box via2 [expr {$tx - 0.1}] $bus_y [expr {$tx + 0.1}] [expr {$bus_y + $bus_width}]
        }
    }

    # Gate pads
    set gate_top $diff_bottom
    set pads {}
    foreach finger $fingers {
        lassign $finger name drain gate source
        lassign [label_point $name/G] gx gy
        paint_box metal1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.6}]
        paint_box via1 [expr {$gx - 0.1}] [expr {$gy + 0.35}] [expr {$gx + 0.1}] [expr {$gy + 0.55}]
        lappend pads [list $gx $gy $gate]
        set gate_top [expr {max($gate_top, $gy + 0.6)}]
    }

    set y [expr {$gate_top + $bus_clear}]
    set gate_bus_y {}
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

    # Buses
    foreach {net bus_y} $sd_bus_y {
        bus $net $bus_y [expr {$right + 0.3}]
    }
    foreach {net bus_y} $gate_bus_y {
        bus $net $bus_y [expr {$right + 0.3}]
    }

    set row_right($row) $right
    return [expr {$y - $bus_pitch + $bus_width}]
}

# ==============================================================================
# Build
# ==============================================================================

# Start from an empty cell, or the shapes of the last run stay
foreach old [glob -nocomplain $cell.mag $cell.gds] { file delete $old }
load $cell

set nmos_right 0

# NMOS rows, a substrate strip below each
set y 0.0
set nmos_rows {sink_4 sink_3 sink_2 sink_1 cascode}
set nmos_strips {}
foreach row $nmos_rows {
    lappend nmos_strips $y
    set y [expr {$y + $tie_width + $tie_clear}]
    set y [draw_row $row [dict get $rows $row] $y]
    set nmos_right [expr {max($nmos_right, $row_right($row) + 0.5)}]
    set y [expr {$y + $tie_clear}]
}
lappend nmos_strips $y
set nmos_top [expr {$y + $tie_width}]

# PMOS rows in one n-well, the input pair inside its own tap ring
set well_bottom [expr {$nmos_top + 2.0}]
set y [expr {$well_bottom + $well_margin}]
set pmos_strips [list $y]
set y [expr {$y + $tie_width + $tie_clear}]
set y [draw_row tail [dict get $rows tail] $y]
set y [expr {$y + $tie_clear}]

set ring_bottom [expr {$y + $tie_width}]
set y [expr {$ring_bottom + $tie_clear}]
set y [draw_row pair_1 [dict get $rows pair_1] $y]
set y [expr {$y + $row_gap}]
set y [draw_row pair_2 [dict get $rows pair_2] $y]
set ring_top [expr {$y + $tie_clear}]
set ring_left [expr {$array_left - $tie_clear}]
set ring_right [expr {max($row_right(pair_1), $row_right(pair_2)) + $tie_clear}]

set y [expr {$ring_top + $tie_width + $tie_clear}]
set y [draw_row load [dict get $rows load] $y]
set y [expr {$y + $tie_clear}]
lappend pmos_strips $y
set well_top [expr {$y + $tie_width + $well_margin}]

set pmos_right [expr {$ring_right + $tie_width}]
foreach row {tail pair_1 pair_2 load} {
    set pmos_right [expr {max($pmos_right, $row_right($row))}]
}
set pmos_right [expr {$pmos_right + 0.5}]

# Substrate and well ties
foreach strip $nmos_strips {
    tie_strip hvpsubdiff [expr {$array_left - 0.5}] $nmos_right $strip VSS
}
foreach strip $pmos_strips {
    tie_strip hvnsubdiff [expr {$array_left - 0.5}] $pmos_right $strip VIN
}
tie_ring hvnsubdiff $ring_left $ring_bottom $ring_right $ring_top VIN
paint_box nwell [expr {$ring_left - $tie_width - $well_margin}] $well_bottom \
    [expr {$pmos_right + $well_margin}] $well_top

# Finger counts against the table
foreach {key inst pcell w l nf drain gate source} $devices {
    if {![info exists finger_count($key)]} { set finger_count($key) 0 }
    if {$finger_count($key) != $nf} {
        error "$inst: table has $nf fingers, rows place $finger_count($key)"
    }
}

# ==============================================================================
# Trunks and ports
# ==============================================================================

foreach net [concat $ports $inner] {
    set x [trunk_x $net]
    set taps [lsort -real $trunk_taps($net)]
    set low [expr {[lindex $taps 0] - 0.19}]
    set high [expr {[lindex $taps end] + 0.19}]
    paint_box metal4 [expr {$x - 0.19}] $low [expr {$x + 0.19}] $high
    if {[lsearch -exact $ports $net] >= 0} {
        set y [lindex $taps 0]
        box [snap [expr {$x - 0.19}]] [snap [expr {$y - 0.19}]] [snap [expr {$x + 0.19}]] [snap [expr {$y + 0.19}]]
        label $net c metal4
        port make
    }
}

# ==============================================================================
# Write
# ==============================================================================

select top cell
save $cell
writeall force
gds write $cell.gds
quit -noprompt
