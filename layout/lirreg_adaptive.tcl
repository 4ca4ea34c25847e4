# ------------------------------------------------------------------------------
# lirreg_adaptive.tcl  --  load-tracking bias mirror layout from kit PCells
# ------------------------------------------------------------------------------

set cell lirreg_adaptive

# ==============================================================================
# Device table
# ==============================================================================
# Every transistor is drawn as nf single-finger PCells of width w, so each
# mirror ratio is a count of equal fingers.

#   instance  pcell          w     l     nf  drain  gate   source  group
set devices {
    XMAD      sg13_hv_nmos   1     1     10  SENSE  SENSE  VSS     mirror
    XMAT      sg13_hv_nmos   1     1     25  NT     SF     VSS     mirror
    XMAS      sg13_hv_nmos   1     1     30  NS     SF     VSS     mirror
    XMAB      sg13_hv_nmos   1     1      8  NB     SENSE  VSS     mirror
    XMCD      sg13_hv_nmos   1     1      1  ICEIL  ICEIL  VSS     ceiling
    XMCT      sg13_hv_nmos   1     1     20  ITAIL  ICEIL  NT      ceiling
    XMCS      sg13_hv_nmos   1     1     40  NP     ICEIL  NS      ceiling
    XMCB      sg13_hv_nmos   1     1     20  IBUF   ICEIL  NB      ceiling
    XMFM      sg13_hv_nmos   1     1      2  NF     ICEIL  VSS     ceiling
    XMR3      sg13_hv_nmos   2     1      3  ILG    ILG    ILIM    limit
    XMLO      sg13_hv_nmos   2     1     40  VIN    ILG    AO      limit
    XMFS      sg13_hv_nmos   2     2      1  ILIM   VOUT   NF      switch
    XMXS      sg13_hv_nmos   1     0.5    1  SENSE  AOFF   VSS     switch
    XMXL      sg13_hv_nmos   1     0.5    1  ILG    AOFF   VSS     switch
    XMXC      sg13_hv_nmos   1     0.5    1  ICEIL  AOFF   VSS     switch
    XMXF      sg13_hv_nmos   1     0.5    1  NF     AOFF   VSS     switch
    XMPD      sg13_hv_pmos   2     1      4  NP     NP     VIN     sink
    XMPO      sg13_hv_pmos   2     1      4  ISINK  NP     VIN     sink
}

#   instance  pcell      w     l     nx  plus   minus
set resistor {
    XRFT      rhigh      0.5   135   10  SENSE  SF
}

# The first capacitor sits alone, the others are one filter strapped together.
#   instance  w     l     top    bottom
set capacitors {
    XCL       20    20    ILG    VSS
    XCFT1     29    29    SF     VSS
    XCFT2     29    29    SF     VSS
    XCFT3     29    29    SF     VSS
    XCFT4     29    29    SF     VSS
}

# ==============================================================================
# Rows, bottom to top
# ==============================================================================
# The fingers of each matched group are spread evenly along their row, so the
# diodes XMAD and XMCD sit among the outputs they set. Each matched group ends
# in a dummy finger on the row's rail. Plain groups follow without dummies.
# Rows are centred on the widest one, which puts each ceiling finger near the
# same fraction of the row as the mirror fingers it caps.

#   row      gate    rail  matched                      plain
set rows {
    mirror   below   VSS   {mirror}                     {}
    ceiling  above   VSS   {ceiling}                    {}
    limit    below   VSS   {limit}                      {switch}
    sink     below   VIN   {sink}                       {}
}

# Ports in .subckt order, and the trunks from the block outwards
set ports  {VIN VSS VOUT SENSE ITAIL ISINK IBUF ICEIL ILIM ILG AO AON AOFF}
set trunks {VSS VIN AO SF NT NS NB NP NF SENSE ITAIL ISINK IBUF ICEIL ILIM ILG VOUT AOFF AON}
set wide   {VSS VIN AO}

# ==============================================================================
# Geometry, um
# ==============================================================================

set grid          0.005
set finger_pitch  2.2
set device_gap    0.8
set track_pitch   0.7
set track_width   0.3
set stub_width    0.3
set row_clear     0.5
set strip_clear   0.45
set strip_height  0.8
set ring_x        -2.0
set ring_margin   2.0
set well_gap      4.0
set well_margin   0.8
set trunk_width   0.3
set rail_width    1.0
set trunk_space   0.4
set trunk_start   -3.5
set cap_gap       1.6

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

proc via_at {via x y {half 0.1}} {
    paint_box $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

proc device_field {name field} {
    global devices
    foreach {inst pcell w l nf drain gate source group} $devices {
        if {$inst eq $name} {
            return [set $field]
        }
    }
    error "no device $name"
}

proc devices_in {group} {
    global devices
    set names {}
    foreach {inst pcell w l nf drain gate source member} $devices {
        if {$member eq $group} { lappend names $inst }
    }
    return $names
}

proc add_unique {listName value} {
    upvar $listName items
    if {[lsearch -exact $items $value] < 0} { lappend items $value }
}

# Even spread: each finger goes to the ideal place of its own fraction of the
# row. Ties go in table order on the left half and in reverse on the right, so
# the row reads the same from both ends and every centroid is the row centre.
proc interleave {names} {
    set slots {}
    set order 0
    foreach name $names {
        set count [device_field $name nf]
        for {set k 0} {$k < $count} {incr k} {
            set place [expr {($k + 0.5) / $count}]
            lappend slots [list $place [expr {$place < 0.5 ? $order : -$order}] $name]
        }
        incr order
    }
    set sequence {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {
        lappend sequence [lindex $slot 2]
    }
    return $sequence
}

# ==============================================================================
# Trunks
# ==============================================================================
# One vertical Metal3 trunk per net, left of the substrate ring. Buses on
# Metal2 run from each trunk to the fingers.

set trunk_x [dict create]
set x $trunk_start
foreach net $trunks {
    set width [expr {$net in $wide ? $rail_width : $trunk_width}]
    dict set trunk_x $net [expr {$x - $width / 2.0}]
    dict set trunk_w $net $width
    set x [expr {$x - $width - $trunk_space}]
}

proc trunk_tap {net y} {
    global trunk_taps
    lappend trunk_taps($net) $y
}

# Metal2 bus at y from the net's trunk to xright, with its Via2 on the trunk
proc bus {net y xright} {
    global trunk_x track_width
    set x [dict get $trunk_x $net]
    set half [expr {$track_width / 2.0}]
    paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] $xright [expr {$y + $half}]
    via_at via2 $x $y
    trunk_tap $net $y
}

# ==============================================================================
# Previous build
# ==============================================================================

foreach old [glob -nocomplain $cell.mag $cell.gds ${cell}_filter.* ${cell}_filter_raw.*] {
    file delete $old
}

# ==============================================================================
# Filter resistor, through GDS for its nSD and EXTBlock marks
# ==============================================================================

lassign $resistor rname rpcell rw rl rnx rplus rminus
load ${cell}_filter_raw
box 0 0 0 0
magic::gencell sg13g2::$rpcell xbody w $rw l $rl nx $rnx bar 0 vias 0

# legs in series, joined at alternating ends
for {set k 0} {$k < $rnx - 1} {incr k} {
    set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
    lassign [label_point xbody/${end}_$k] xa ya
    lassign [label_point xbody/${end}_[expr {$k + 1}]] xb yb
    paint_box metal1 [expr {$xa - 0.23}] [expr {$ya - 0.08}] [expr {$xb + 0.23}] [expr {$yb + 0.08}]
}
select top cell
gds write ${cell}_filter_raw.gds
exec python3 [file join [file dirname [info script]] rhigh_marks.py] \
    ${cell}_filter_raw.gds ${cell}_filter.gds ${cell}_filter

gds readonly true
gds read ${cell}_filter.gds
gds readonly false

# ==============================================================================
# Top cell
# ==============================================================================

load $cell
select top cell

# ---- capacitors, bottom plates joined on Metal5 ------------------------------
set x 0.0
set cap_top 0.0
foreach {cname cw cl ctop cbottom} $capacitors {
    box $x 0 $x 0
    magic::gencell sg13g2::cap_cmim $cname w $cw l $cl
    lassign [instance_box $cname] x1 y1 x2 y2
    set cap_box($cname) [list $x1 $y1 $x2 $y2]
    set cap_top [expr {max($cap_top, $y2)}]
    set x [expr {$x2 + $cap_gap}]
}

# top-align every capacitor
foreach {cname cw cl ctop cbottom} $capacitors {
    lassign $cap_box($cname) x1 y1 x2 y2
    select cell $cname
    move to $x1 [expr {$cap_top - ($y2 - $y1)}]
    set cap_box($cname) [list $x1 [expr {$cap_top - ($y2 - $y1)}] $x2 $cap_top]
    select clear
}

# bottom plates
lassign [lrange $capacitors 0 4] lone lw ll lone_top bottom
set filter [lrange $capacitors 5 end]
lassign $cap_box($lone) x1 y1 x2 y2
foreach {cname cw cl ctop cbottom} $filter {
    lassign $cap_box($cname) nx1 ny1 nx2 ny2
    paint_box metal5 [expr {$nx1 - $cap_gap - 0.1}] [expr {$y1 + 1.0}] [expr {$nx1 + 0.1}] [expr {$cap_top - 1.0}]
}
set bottom_y [expr {$y1 + 3.0}]
paint_box metal5 [expr {[dict get $trunk_x $bottom] - 1.0}] [expr {$bottom_y - 1.0}] [expr {$x1 + 0.5}] [expr {$bottom_y + 1.0}]
set cap_stacks [list $bottom $bottom_y 5]

# filter top plates, strapped on TopMetal1 and led out under the lone capacitor
set filter_top [lindex $filter 3]
lassign $cap_box([lindex $filter 0]) fx1 fy1 fx2 fy2
lassign $cap_box([lindex $filter end-4]) lx1 ly1 lx2 ly2
set filter_y [expr {$fy1 + 3.0}]
paint_box metal6 [expr {$fx1 + 1.0}] [expr {$filter_y - 1.0}] [expr {$lx2 - 1.0}] [expr {$filter_y + 1.0}]
paint_box metal6 [expr {[dict get $trunk_x $filter_top] - 1.0}] [expr {$filter_y - 1.0}] [expr {$fx1 + 1.0}] [expr {$filter_y + 1.0}]
lappend cap_stacks $filter_top $filter_y 6

# lone top plate
set lone_y [expr {($y1 + $y2) / 2.0}]
paint_box metal6 [expr {[dict get $trunk_x $lone_top] - 1.0}] [expr {$lone_y - 1.0}] [expr {($x1 + $x2) / 2.0}] [expr {$lone_y + 1.0}]
lappend cap_stacks $lone_top $lone_y 6

# via stacks on the trunks
foreach {net y top} $cap_stacks {
    set x [dict get $trunk_x $net]
    for {set level 3} {$level < $top} {incr level} {
        if {$level == 5} {
            paint_box metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
            via_at via5 $x $y 0.5
        } else {
            paint_box metal[expr {$level + 1}] [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
            via_at via$level $x $y
        }
    }
    trunk_tap $net $y
}

# ---- filter resistor, legs along x, both ends on the left -----------------------
box 0 [expr {$cap_top + 1.5}] 0 [expr {$cap_top + 1.5}]
getcell ${cell}_filter 90
identify $rname
lassign [instance_box $rname] rx1 ry1 rx2 ry2
foreach {end net} [list R2_0 $rplus R2_[expr {$rnx - 1}] $rminus] {
    lassign [label_point $rname/$end] x y
    paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.23}] [expr {$x + 0.15}] [expr {$y + 0.23}]
    via_at via1 $x $y
    bus $net $y [expr {$x + 0.15}]
}

# ==============================================================================
# Rows
# ==============================================================================

# ---- finger order of every row ------------------------------------------------------
set widest 0
foreach {row gate_side rail matched plain} $rows {
    set fingers {}
    foreach group $matched {
        set names [devices_in $group]
        lappend fingers [list DUMMY [lindex $names 0]]
        foreach name [interleave $names] { lappend fingers [list FINGER $name] }
        lappend fingers [list DUMMY [lindex $names 0]]
    }
    foreach group $plain {
        foreach name [devices_in $group] { lappend fingers [list FINGER $name] }
    }
    set row_fingers($row) $fingers
    set widest [expr {max($widest, [llength $fingers])}]
}

set strip_y [expr {$ry2 + 1.2}]
set strips {}
set previous_rail VSS

foreach {row gate_side rail matched plain} $rows {
    set fingers $row_fingers($row)

    # ---- channel nets -------------------------------------------------------------
    set gate_nets {}
    set sd_nets {}
    foreach finger $fingers {
        lassign $finger kind name
        if {$kind eq "DUMMY"} { continue }
        set gate [device_field $name gate]
        if {$gate ne $rail} { add_unique gate_nets $gate }
        foreach terminal {drain source} {
            set net [device_field $name $terminal]
            if {$net ne $rail} { add_unique sd_nets $net }
        }
    }
    if {$gate_side eq "below"} {
        set below $gate_nets
        set above $sd_nets
    } else {
        set below $sd_nets
        set above $gate_nets
    }

    # rows on one rail share the strip between them, a new rail starts apart
    if {$rail ne $previous_rail} {
        lappend strips [list $strip_y $previous_rail]
        set strip_y [expr {$strip_y + $well_gap}]
    }
    lappend strips [list $strip_y $rail]
    set strip_below $strip_y
    set previous_rail $rail

    # ---- place, centred on the widest row -------------------------------------------
    set y_bottom [expr {$strip_y + $strip_clear + [llength $below] * $track_pitch + $row_clear}]
    set y_top $y_bottom
    set x [snap [expr {($widest - [llength $fingers]) / 2.0 * $finger_pitch}]]
    set index 0
    set placed {}
    foreach finger $fingers {
        lassign $finger kind name
        set pcell [device_field $name pcell]
        set w [device_field $name w]
        set l [device_field $name l]
        if {$kind eq "DUMMY"} {
            set inst ${row}_dummy_$index
            set nets [list $rail $rail $rail]
        } else {
            if {![info exists finger_count($name)]} { set finger_count($name) 0 }
            set inst ${name}_$finger_count($name)
            incr finger_count($name)
            set nets [list [device_field $name drain] [device_field $name gate] [device_field $name source]]
        }
        set top_contact [expr {$gate_side eq "above" ? 1 : 0}]
        box $x $y_bottom $x $y_bottom
        magic::gencell sg13g2::$pcell $inst w $w l $l nf 1 guard 0 conn_gates 1 \
            topc $top_contact botc [expr {1 - $top_contact}] viagate 0 viasrc 0 viadrn 0
        lassign [instance_box $inst] ix1 iy1 ix2 iy2
        set y_top [expr {max($y_top, $iy2)}]
        if {![info exists rail_left($rail)]} {
            set rail_left($rail) $ix1
            set rail_right($rail) $ix2
        }
        set rail_left($rail) [expr {min($rail_left($rail), $ix1)}]
        set rail_right($rail) [expr {max($rail_right($rail), $ix2)}]
        lappend placed [list $inst $nets]
        # a finger longer than the pitch allows (the fold-back switch) pushes
        # the rest of its row along
        set x [snap [expr {max($x + $finger_pitch, $x + ($ix2 - $ix1) + $device_gap)}]]
        incr index
    }

    # ---- channels and the strip above ------------------------------------------------
    foreach net $below {
        set i [lsearch -exact $below $net]
        set track_y(below,$net) [expr {$y_bottom - $row_clear - ($i + 0.5) * $track_pitch}]
    }
    foreach net $above {
        set i [lsearch -exact $above $net]
        set track_y(above,$net) [expr {$y_top + $row_clear + ($i + 0.5) * $track_pitch}]
    }
    set strip_y [expr {$y_top + $row_clear + [llength $above] * $track_pitch + $strip_clear}]
    set strip_above $strip_y

    # ---- stubs from every terminal to its track -------------------------------------------
    set half [expr {$stub_width / 2.0}]
    array unset bus_end
    foreach entry $placed {
        lassign $entry inst nets
        foreach terminal {D G S} net $nets {
            lassign [label_point $inst/$terminal] x y
            set side [expr {($terminal eq "G") == ($gate_side eq "below") ? "below" : "above"}]
            if {$net eq $rail} {
                set target [expr {$side eq "below" ? $strip_below : $strip_above}]
                paint_box metal1 [expr {$x - $half}] $y [expr {$x + $half}] $target
                continue
            }
            set target $track_y($side,$net)
            set reach [expr {$side eq "below" ? $target - $half : $target + $half}]
            paint_box metal1 [expr {$x - $half}] $y [expr {$x + $half}] $reach
            via_at via1 $x $target
            set key $side,$net
            if {![info exists bus_end($key)] || $x > $bus_end($key)} { set bus_end($key) $x }
        }
    }
    foreach key [array names bus_end] {
        lassign [split $key ,] side net
        bus $net $track_y($side,$net) [expr {$bus_end($key) + $half}]
    }
}
lappend strips [list $strip_y $previous_rail]

# ==============================================================================
# Substrate ring and well ties
# ==============================================================================
# The substrate ring closes round the NMOS rows at ring_x. Each n-well strip
# reaches one micron past its own rows.

set ring_right [expr {$rail_right(VSS) + $ring_margin}]
set tie_half [expr {$strip_height / 2.0}]
set cont_half 0.2
foreach strip $strips {
    lassign $strip y rail
    if {$rail eq "VSS"} {
        set diff psubdiff
        set x1 $ring_x
        set x2 $ring_right
    } else {
        set diff hvnsubdiff
        set x1 [expr {$rail_left($rail) - 1.0}]
        set x2 [expr {$rail_right($rail) + 1.0}]
        set well_x($rail) [list $x1 $x2]
    }
    lappend rail_strips($rail) $y
    paint_box $diff [expr {$x1 - $tie_half}] [expr {$y - $tie_half}] [expr {$x2 + $tie_half}] [expr {$y + $tie_half}]
    paint_box ${diff}cont [expr {$x1 - $cont_half}] [expr {$y - $cont_half}] [expr {$x2 + $cont_half}] [expr {$y + $cont_half}]
    paint_box metal1 [expr {$x1 - $cont_half}] [expr {$y - 0.3}] [expr {$x2 + $cont_half}] [expr {$y + 0.3}]
    via_at via1 $x1 $y
    bus $rail $y [expr {$x1 + 0.15}]
}

# sides of the ring
set ring_bottom [tcl::mathfunc::min {*}$rail_strips(VSS)]
set ring_top [tcl::mathfunc::max {*}$rail_strips(VSS)]
foreach x [list $ring_x $ring_right] {
    paint_box psubdiff [expr {$x - $tie_half}] $ring_bottom [expr {$x + $tie_half}] $ring_top
    paint_box psubdiffcont [expr {$x - $cont_half}] $ring_bottom [expr {$x + $cont_half}] $ring_top
}

# n-wells round their strips
foreach rail [array names well_x] {
    lassign $well_x($rail) x1 x2
    set margin [expr {$tie_half + $well_margin}]
    paint_box nwell [expr {$x1 - $margin}] [expr {[tcl::mathfunc::min {*}$rail_strips($rail)] - $margin}] \
        [expr {$x2 + $margin}] [expr {[tcl::mathfunc::max {*}$rail_strips($rail)] + $margin}]
}

# resistor guard ring to the bottom strip
foreach x [list [expr {$rx1 + 20}] [expr {($rx1 + $rx2) / 2.0}] [expr {$rx2 - 20}]] {
    paint_box metal1 [expr {$x - 0.5}] [expr {$ry2 - 0.3}] [expr {$x + 0.5}] $ring_bottom
}

# ==============================================================================
# Trunks and ports
# ==============================================================================

set block_bottom -1.0
set block_top [expr {$strip_y + 2.0}]
foreach net [dict keys $trunk_x] {
    set x [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_w $net] / 2.0}]
    if {$net in $ports} {
        set y1 $block_bottom
        set y2 $block_top
    } else {
        set y1 [expr {[tcl::mathfunc::min {*}$trunk_taps($net)] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$trunk_taps($net)] + 0.5}]
    }
    paint_box metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

foreach net $ports {
    set x [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_w $net] / 2.0}]
    paint_box metal3 [expr {$x - $half}] [expr {$block_top - 1.0}] [expr {$x + $half}] $block_top
    label $net c metal3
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
