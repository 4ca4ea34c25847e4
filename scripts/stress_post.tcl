#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# stress_post.tcl  --  sg13_hv stress record of the regulator
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] stress.tcl]

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

# Nodes are named in the block that holds them (sw, bias, amp, adp, pg) or in the
# core. A device gated by an enable line is listed under enables and again
# under its own circuit. The keeper's 14 inner devices lie in series between
# XBK1 and XBK16 and are not recorded.
set devices {
    # group        device         drain          gate           source

    pass           xpass.XMP      vout           gate           vin
    pass           xpass.XMS      sense          gate           vin
    pass           xpass.XMR1     la             la             vin

    clamps         xsw.XCP1       sw.clamp_off   sw.release_n   vin
    clamps         xsw.XCN1       sw.clamp_off   sw.release_n   0
    clamps         xsw.XCG        gate           sw.clamp_off   vin
    clamps         xsw.XCA        ao             sw.clamp_off   vin
    clamps         xsw.XDIS       vout           sw.gate_inb    0

    release        xsw.XRP1       sw.release_n   sw.gate_y      vin
    release        xsw.XRP2       sw.release_n   bgood          vin
    release        xsw.XRN1       sw.release_n   sw.gate_y      sw.release_s
    release        xsw.XRN2       sw.release_s   bgood          0

    shifter_bias   xsw.XBMN1      sw.bias_x      sw.bias_ind    0
    shifter_bias   xsw.XBMN2      sw.bias_y      sw.bias_inb    0
    shifter_bias   xsw.XBMP1      sw.bias_x      sw.bias_y      vin
    shifter_bias   xsw.XBMP2      sw.bias_y      sw.bias_x      vin
    shifter_bias   xsw.XBMK       sw.bias_y      sw.bias_x      0
    shifter_bias   xsw.XBCX       vin            sw.bias_x      vin
    shifter_bias   xsw.XBK1       sw.bias_k1     vddd           vin
    shifter_bias   xsw.XBK16      sw.bias_x      vddd           sw.bias_k15
    shifter_bias   xsw.XBOP1      boff           sw.bias_y      vin
    shifter_bias   xsw.XBON1      boff           sw.bias_y      0
    shifter_bias   xsw.XBOP2      bon            boff           vin
    shifter_bias   xsw.XBON2      bon            boff           0

    shifter_amp    xsw.XAMN1      sw.amp_x       sw.amp_ind     0
    shifter_amp    xsw.XAMN2      sw.amp_y       sw.amp_inb     0
    shifter_amp    xsw.XAMP1      sw.amp_x       sw.amp_y       vin
    shifter_amp    xsw.XAMP2      sw.amp_y       sw.amp_x       vin
    shifter_amp    xsw.XAMK       sw.amp_y       sw.amp_x       0
    shifter_amp    xsw.XACX       vin            sw.amp_x       vin
    shifter_amp    xsw.XAK1       sw.amp_k1      vddd           vin
    shifter_amp    xsw.XAK16      sw.amp_x       vddd           sw.amp_k15
    shifter_amp    xsw.XAOP1      aoff           sw.amp_y       vin
    shifter_amp    xsw.XAON1      aoff           sw.amp_y       0
    shifter_amp    xsw.XAOP2      aon            aoff           vin
    shifter_amp    xsw.XAON2      aon            aoff           0

    shifter_gate   xsw.XGMN1      sw.gate_x      sw.gate_ind    0
    shifter_gate   xsw.XGMN2      sw.gate_y      sw.gate_inb    0
    shifter_gate   xsw.XGMP1      sw.gate_x      sw.gate_y      vin
    shifter_gate   xsw.XGMP2      sw.gate_y      sw.gate_x      vin
    shifter_gate   xsw.XGMK       sw.gate_y      sw.gate_x      0
    shifter_gate   xsw.XGCX       vin            sw.gate_x      vin
    shifter_gate   xsw.XGK1       sw.gate_k1     vddd           vin
    shifter_gate   xsw.XGK16      sw.gate_x      vddd           sw.gate_k15

    enables        xbias.XMDX     bias.x         bon            vin
    enables        xbias.XMDG     bias.g1        boff           0
    enables        xbias.XMDN     bias.nd        boff           0
    enables        xbias.XMDS     bias.su        boff           0
    enables        xbias.XMSW     bias.su        boff           bias.sup
    enables        xbias.XMGH     bias.bgn       bon            vin
    enables        xbias.XMGE     bias.ngf       bon            0
    enables        xamp.XMDT      itail          aon            vin
    enables        xamp.XMDC      isink          aoff           0
    enables        xamp.XMDV      amp.vcn        aoff           0
    enables        xbuf.XMBX      ibuf           aon            vin
    enables        xadp.XMXS      sense          aoff           0
    enables        xadp.XMXL      ilg            aoff           0
    enables        xadp.XMXC      iceil          aoff           0
    enables        xadp.XMXF      adp.nf         aoff           0

    bias_good      xbias.XMPG     bias.vbg       bias.x         vin
    bias_good      xbias.XMGL     bias.bgn       bias.x         vin
    bias_good      xbias.XMGN     bias.bgn       bias.vbg       bias.ng
    bias_good      xbias.XMGS     bias.ng        bias.nd        0
    bias_good      xbias.XMGH     bias.bgn       bon            vin
    bias_good      xbias.XMGIP    bgood          bias.bgn       vin
    bias_good      xbias.XMGIN    bgood          bias.bgn       0
    bias_good      xbias.XMGF     bias.bgn       bgood          bias.ngf
    bias_good      xbias.XMGE     bias.ngf       bon            0

    startup        xbias.XMSP     bias.sup       0              vin
    startup        xbias.XMSW     bias.su        boff           bias.sup
    startup        xbias.XMSC     vin            bias.sup       vin
    startup        xbias.XMSN     bias.su        bias.nd        0
    startup        xbias.XMSU     bias.x         bias.su        0
    startup        xbias.XMDS     bias.su        boff           0

    power_good     xbias.XMOP     ipg            bias.nd        0
    power_good     xpg.XPD        ipg            ipg            vin
    power_good     xpg.XPT        pg.tl          ipg            vin
    power_good     xpg.XPS        pg.n2          ipg            vin
    power_good     xpg.XP1        pg.n1          pg.cin         pg.tl
    power_good     xpg.XP2        pg.d           vref           pg.tl
    power_good     xpg.XN2        pg.d           pg.d           0
    power_good     xpg.XN1        pg.n1          pg.d           0
    power_good     xpg.XN5        pg.n2          pg.n1          0
    power_good     xpg.XGP1       pg.gb          0              vin
    power_good     xpg.XGN1       pg.gb          pg.n2          0
    power_good     xpg.XGP2       pg.g           pg.gb          vin
    power_good     xpg.XGN2       pg.g           pg.gb          0
    power_good     xpg.XSL        tapl           pg.gb          pg.cin
    power_good     xpg.XSH        taph           pg.g           pg.cin
    power_good     xpg.XDA        pg.pgb         pg.g           pg.ns
    power_good     xpg.XDB        pg.ns          bgood          0
}

# Nodes of the VDDD domain: the input inverters' outputs, which drive the
# shifters' pull-downs, the discharge and the keepers' gates.
set vddd_nodes {
    vddd           pg.pgb
    sw.bias_inb    sw.bias_ind
    sw.amp_inb     sw.amp_ind
    sw.gate_inb    sw.gate_ind
}

# Vector of a table node in the wake-up and power-down benches (Xdut).
proc vector_name {node} {
    set scopes {sw xsw bias xbias amp xamp adp xadp pg xpg}
    if {[regexp {^(\w+)\.(\w+)$} $node -> scope name]} {
        if {![dict exists $scopes $scope]} {
            return -code error "node $node: no block $scope"
        }
        return "v(xdut.xcore.[dict get $scopes $scope].$name)"
    }
    switch -- $node {
        vin - vddd - vout - vref { return "v($node)" }
        gate              { return "v(xdut.gate)" }
        default           { return "v(xdut.xcore.$node)" }
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        return -code error "usage: stress_post.tcl DIR"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        return -code error "no such folder: $folder"
    }

    set table [stress::devices $::devices]
    set vectors [dict create]
    dict for {group rows} $table {
        foreach row $rows {
            foreach node [lrange $row 1 3] {
                if {$node ne "0"} {
                    dict set vectors $node [vector_name $node]
                }
            }
        }
    }
    set data [measure::read_wrdata [file join $folder stress.dat]]
    set domains [dict create]
    foreach node $::vddd_nodes {
        dict set domains $node vddd
    }
    set record [stress::record $data $table $vectors vin $domains]

    # one line of words and five figures per group
    dict for {group figures} $record {
        set words {}
        foreach pair {gs gd ds} {
            set peak [dict get $figures $pair]
            lappend words [format "%s %.3f V %s at %.3f us" $pair [dict get $peak value] \
                [dict get $peak device] [expr {1e6 * [dict get $peak time]}]]
        }
        set beyond [dict get $figures beyond]
        set side [dict get $beyond side]
        if {$side eq "above"} {
            set rail "above [expr {[dict get $beyond node] in $::vddd_nodes ? "VDDD" : "VIN"}]"
        } else {
            set rail [dict get {below "below VSS" inside "inside the rails"} $side]
        }
        lappend words [format "%.3f V %s at %s, %.3f us, %.2f ns beyond %g mV" \
            [dict get $beyond value] $rail [dict get $beyond node] \
            [expr {1e6 * [dict get $beyond time]}] [expr {1e9 * [dict get $beyond duration]}] \
            [expr {1e3 * $stress::floor}]]
        puts "stress $group: [join $words {, }]"
    }
    dict for {group figures} $record {
        foreach pair {gs gd ds} {
            report stress_${group}_${pair}_v [dict get $figures $pair value]
        }
        report stress_${group}_beyond_v [dict get $figures beyond value]
        report stress_${group}_beyond_ns [expr {1e9 * [dict get $figures beyond duration]}]
    }
}

# the tests source this file for its table
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[catch {main $argv} message]} {
    puts stderr "stress_post: $message"
    exit 1
}
