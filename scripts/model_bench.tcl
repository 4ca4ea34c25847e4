#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_bench.tcl  --  fit the regulator model from block runs
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here model_fit.tcl]

set root [file dirname $here]

# --blocks runs the divider and pass-device benches only
set blocks_only [expr {$argv eq "--blocks"}]
if {!$blocks_only && [llength $argv]} {
    return -code error "usage: model_bench.tcl ?--blocks?"
}

# loads of the forward sweep, A
set loads {0.2e-3 1e-3 5e-3 20e-3}
set mid_load 5e-3
set step_low 0.2e-3
set step_high 20e-3
set fit_code 8

proc report {name value {format %.6g}} {
    puts [format "%s = $format" $name $value]
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    if {![file isfile $path]} {
        return -code error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs one deck in the run folder; any ngspice error stops the bench.
proc simulate {name body} {
    set deck [file join $::folder $name.sp]
    set log [file join $::folder $name.log]
    write_file $deck "* lirreg model bench, $name\n.include \"$::header\"\n$body\n.end\n"
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [read_file $log]
    if {[regexp -line -nocase {^\s*(error|fatal)\y(?!\s*=).*$|timestep too small.*$|simulation\(s\) aborted} $text found]} {
        return -code error "$name: ngspice reported: [string trim $found]"
    }
    if {$status} {
        return -code error "$name: ngspice failed: $message"
    }
    return $text
}

# One value printed as 'name = number'.
proc printed {text name} {
    set found [regexp -all -inline -line -nocase "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text]
    if {[llength $found] != 2} {
        return -code error "the log printed $name [expr {[llength $found] / 2}] times, once expected"
    }
    measure::number [lindex $found 1] $name
}

proc trim_sources {code} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vddd}" : "0"}]
        lappend lines "Vtrim$bit trim$bit 0 $level"
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------

set header  [file normalize [need_env SIGNOFF_HEADER]]
set netlist [file normalize [need_env SIGNOFF_NETLIST]]
set folder  [file normalize [need_env SIGNOFF_DIR]]
set corner  [need_env SIGNOFF_CORNER]
set vdd     [measure::number [need_env SIGNOFF_VDD] SIGNOFF_VDD]
set vddd    [measure::number [need_env SIGNOFF_VDDD] SIGNOFF_VDDD]
set temp    [measure::number [need_env SIGNOFF_TEMP] SIGNOFF_TEMP]
set vt      [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
set env(OMP_NUM_THREADS) 1
cd $folder

set cells [join [list \
    ".include \"$netlist\"" \
    ".include \"$root/spice/lirreg.spice\""] \n]

# ------------------------------------------------------------------------------
# Divider and trim
# ------------------------------------------------------------------------------

set text [simulate divider [join [list $cells {
Vlogic vddd 0 {vddd}
Vout   vout 0 1.2
Xdiv   vout vfb 0 trim0 trim1 trim2 trim3 taph tapl lirreg_divider
Ctaph  taph 0 10f
Ctapl  tapl 0 10f
} [trim_sources 0] [string map [list %VDDD% $vddd] {
.control
op
let ratio_low = v(vfb) / 1.2
let current_low = -i(vout)
print ratio_low current_low
alter vtrim0 dc = %VDDD%
alter vtrim1 dc = %VDDD%
alter vtrim2 dc = %VDDD%
alter vtrim3 dc = %VDDD%
op
let ratio_high = v(vfb) / 1.2
print ratio_high
.endc
}]] \n]]
set ratio_low    [printed $text ratio_low]
set ratio_high   [printed $text ratio_high]
set divider_step [expr {($ratio_high - $ratio_low) / 15.0}]
set divider_res  [expr {1.2 / [printed $text current_low]}]
set ratio_fit    [expr {$ratio_low + $fit_code * $divider_step}]

# ------------------------------------------------------------------------------
# Pass device and sense
# ------------------------------------------------------------------------------

set sense_level 0.7
set text [simulate pass [join [list $cells [subst -nocommands {
Vin    vin   0 {vdd}
Vgate  gate  0 {vdd}
Vout   vout  0 1.2
Vsense sense 0 $sense_level
Ilimit la    0 7.2u
Xpass  vin gate vout sense la lirreg_pass
.control
set wr_singlescale
set wr_vecnames
dc vgate 0.5 $vdd 2m
wrdata pass.dat i(vout) i(vsense)
alter vout dc = 0.9
dc vgate 0.5 $vdd 2m
wrdata pass_low.dat i(vout)
.endc
}]] \n]]

set pass [measure::read_wrdata [file join $folder pass.dat]]
set pass_low [measure::read_wrdata [file join $folder pass_low.dat]]
set gates [dict get $pass x]
set vsgs [lmap gate $gates {expr {$vdd - $gate}}]
set pass_current [measure::vector $pass i(vout) real]
set sense_current [measure::vector $pass i(vsense) real]
set pass_current_low [measure::vector $pass_low i(vout) real]

set points {}
foreach current {0.05e-3 0.1e-3 0.3e-3 1e-3 3e-3 10e-3 30e-3} {
    lappend points [fit::at $pass_current $vsgs $current] $current
}
lassign [fit::pass $points $vt] pass_vth pass_beta pass_slope pass_error

set vsg_mid [fit::at $pass_current $vsgs $mid_load]
set sense_ratio [expr {$mid_load / [fit::at $vsgs $sense_current $vsg_mid]}]
set pass_lambda [expr {([fit::at $vsgs $pass_current_low $vsg_mid] / $mid_load - 1) / 0.3}]

# the law was fitted at VIN - 1.2 V, where the model's channel-length term is
set pass_beta [expr {$pass_beta / (1 + $pass_lambda * ($vdd - 1.2))}]

# gate capacitance at the mid load, with the core's 1 pF gate route
set gate_mid [expr {$vdd - $vsg_mid}]
set text [simulate gate [join [list $cells [subst -nocommands {
Vin    vin   0 {vdd}
Vgate  gate  0 $gate_mid ac 1
Vout   vout  0 1.2
Vsense sense 0 $sense_level
Ilimit la    0 7.2u
Xpass  vin gate vout sense la lirreg_pass
.control
ac lin 1 100k 100k
let gate_cap = -imag(i(vgate)) / (2 * pi * 100k)
print gate_cap
.endc
}]] \n]]
set gate_cap [expr {[printed $text gate_cap] + 1e-12}]

# the block figures alone, for the row on the sense ratio
if {$blocks_only} {
    report sense_ratio $sense_ratio
    report pass_vth_v $pass_vth
    report pass_fit_error_pct [expr {100 * (exp($pass_error) - 1)}]
    report gate_cap_pf [expr {1e12 * $gate_cap}]
    report divider_ratio $ratio_fit
    exit 0
}

# ------------------------------------------------------------------------------
# Forward path: the output driven, the loop closed only through the source
# ------------------------------------------------------------------------------

set bench_top [join [list $cells \
    ".param en_level={vddd}" \
    ".include \"$root/benches/fixture.inc\"" \
    ".include \"$root/benches/static_enables.inc\"" \
    "Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg" \
    "Cpgood pgood 0 5f"] \n]

# Gmin and source stepping stall on the whole regulator, so its operating
# point comes from a transient ramp, as in the loop bench. The current injected
# at VOUT sees the loop closed, and v(gate)/v(vout) is the forward path alone.
set lines {}
set index 0
foreach load $loads {
    set plot [expr {$index + 1}]
    lappend lines "alter rload = [expr {1.2 / $load}]" \
                  "ac dec 20 10 20meg" \
                  "let vout$index = op$plot.v(vout)" \
                  "let gate$index = op$plot.v(xdut.gate)" \
                  "let supply$index = -op$plot.i(vsupply)" \
                  "print vout$index gate$index supply$index" \
                  "wrdata ac$index.dat v(xdut.gate) v(vout)"
    incr index
}

# line: VIN moved 0.3 V toward the middle of its range at the mid load
set line_step [expr {$vdd < 3.15 ? 0.3 : -0.3}]
lappend lines "alter vsupply dc = [expr {$vdd + $line_step}]" \
              "alter rload = [expr {1.2 / $mid_load}]" \
              "op" \
              "let vout_line = v(vout)" \
              "print vout_line"

# supply rejection at the full load, for the drive's tracking of VIN
lappend lines "alter vsupply dc = $vdd" \
              "alter rload = [expr {1.2 / $step_high}]" \
              "alter iinj acmag = 0" \
              "alter vsupply acmag = 1" \
              "ac dec 10 100 10meg" \
              "let rejection = -db(v(vout) / v(vin))" \
              "meas ac rejection_100k find rejection at=100k"
set text [simulate forward [join [list $bench_top {
Rload vout 0 1k
Iinj  0 vout 0 ac 1
.option method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set keepopinfo
optran 0 0 0 50n 200u 50u
} [join $lines \n] {
.endc
}] \n]]

set index 0
foreach load $loads {
    set vout [printed $text vout$index]
    if {abs($vout - 1.2) > 0.024} {
        return -code error "the operating point at [expr {$load * 1e3}] mA is out of regulation: VOUT = $vout V"
    }
    dict set op $load [dict create vout $vout gate [printed $text gate$index] \
                           supply [printed $text supply$index] current [expr {$vout * $load / 1.2}]]
    incr index
}
set vout_line [printed $text vout_line]
set rejection_100k [printed $text rejection_100k]

# amplifier slew at the lightest load: the output held by a source at its
# level there, then dropped 40 mV in 10 ns, which steers the pair fully
set light_vout [dict get $op [lindex $loads 0] vout]
set light_dropped [expr {$light_vout - 0.04}]
set text [simulate slew [join [list $bench_top [subst -nocommands {
Vforce vout 0 PWL(0 $light_vout 1u $light_vout 1.01u $light_dropped)
.option method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 200u 50u
tran 5n 4u
meas tran gate_before find v(xdut.gate) at=0.99u
meas tran gate_after find v(xdut.gate) at=4u
let gate_start = gate_before
let gate_end = gate_after
let gate_high = gate_start - 0.3 * (gate_start - gate_end)
let gate_low = gate_start - 0.7 * (gate_start - gate_end)
meas tran time_high when v(xdut.gate)=gate_high fall=1
meas tran time_low when v(xdut.gate)=gate_low fall=1
let slew_v_per_us = 0.4 * (gate_start - gate_end) / (time_low - time_high) / 1e6
print gate_start gate_end slew_v_per_us
.endc
}]] \n]]
set slew_light [expr {1e6 * [printed $text slew_v_per_us]}]
if {[printed $text gate_start] - [printed $text gate_end] < 0.05} {
    return -code error "the slew run moved the gate only [expr {[printed $text gate_start] - [printed $text gate_end]}] V"
}

# limit and fold-back, the output held by a source and ramped down from 1.1 V
# to 50 mV over 100 us; a DC sweep can land on the bias's off state. The
# output capacitor's current is added back to the source's.
simulate limit [join [list $bench_top {
Vforce vout 0 PWL(0 1.1 20u 1.1 120u 0.05)
.option method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 200u 50u
tran 50n 120u
linearize
let pass_out = i(vforce) + i(lesl)
wrdata limit.dat v(vout) pass_out v(xdut.gate)
.endc
}] \n]
set limit_data [measure::read_wrdata [file join $folder limit.dat]]
set ramp_times [dict get $limit_data x]
set ramp_vout [measure::vector $limit_data v(vout) real]
set ramp_current [measure::vector $limit_data pass_out real]
set ramp_gate [measure::vector $limit_data v(xdut.gate) real]
set limit_vout {}
set limit_current {}
set limit_gate {}
for {set step 0} {$step <= 21} {incr step} {
    set time [expr {120e-6 - $step * 100e-6 / 21.0}]
    lappend limit_vout [fit::at $ramp_times $ramp_vout $time]
    lappend limit_current [fit::at $ramp_times $ramp_current $time]
    lappend limit_gate [fit::at $ramp_times $ramp_gate $time]
}
set largest [tcl::mathfunc::max {*}$limit_current]
foreach level $limit_vout current $limit_current {
    if {$current < 0.1 * $largest} {
        return -code error "the limit sweep found the regulator off at VOUT = $level V ([expr {$current * 1e3}] mA)"
    }
}

# ------------------------------------------------------------------------------
# Forward path at each load: small-signal response from VOUT to the gate
# ------------------------------------------------------------------------------

set index 0
foreach load $loads {
    set data [measure::read_wrdata [file join $folder ac$index.dat]]
    set frequencies [dict get $data x]
    set gate_ac [measure::vector $data v(xdut.gate) complex]
    set vout_ac [measure::vector $data v(vout) complex]
    set response [lmap g $gate_ac v $vout_ac {measure::cdiv $g $v}]
    set fast_f {}
    set fast_h {}
    set slow_f {}
    set slow_h {}
    foreach f $frequencies h $response {
        if {$f >= 50e3 && $f <= 10e6} {
            lappend fast_f $f
            lappend fast_h $h
        }
        if {$f <= 50e3} {
            lappend slow_f $f
            lappend slow_h $h
        }
    }
    lassign [fit::poles $fast_f $fast_h] gain fa fg poles_error
    set dc [lindex $response 0 0]
    lassign [fit::filter $slow_f $slow_h $gain $fa $fg $dc] fs filter_error
    dict set op $load gain [expr {$gain / $ratio_fit}]
    dict set op $load fa $fa
    dict set op $load fg $fg
    dict set op $load fs $fs
    dict set op $load dc [expr {$dc / $ratio_fit}]
    dict set op $load response_error [expr {max($poles_error, $filter_error)}]
    incr index
}

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

set vref 0.6
set drive_ref [dict get $op 1e-3 gate]
set xs {}
set log_poles {}
set log_followers {}
set quiescents {}
set shares {}
set corners {}
foreach load $loads {
    set current [expr {[dict get $op $load current] + [dict get $op $load vout] / $divider_res}]
    set share [expr {$current / $sense_ratio}]
    lappend xs [expr {log($share / 1e-6)}]
    lappend log_poles [expr {log([dict get $op $load fa])}]
    lappend log_followers [expr {log([dict get $op $load fg])}]
    lappend quiescents [expr {[dict get $op $load supply] - $current}]
    lappend shares $share
    lappend corners [expr {[dict get $op $load fs] * abs([dict get $op $load dc] / [dict get $op $load gain])}]
}

# Amplifier gain and pole from the loads below full load. At full load the
# limit's follower clamp already loads the drive, and the gain measured there
# sets the clamp's conductance instead.
set light [lrange $loads 0 end-1]
set light_xs [lrange $xs 0 end-1]
set gain_fit [fit::polynomial $light_xs [lmap load $light {expr {log([dict get $op $load gain])}}] 2]
set pole_fit [fit::polynomial $light_xs [lrange $log_poles 0 end-1] 2]
set follower_fit [fit::polynomial $xs $log_followers 2]

proc amplifier {x} {
    set gain [expr {exp([fit::evaluate $::gain_fit $x])}]
    set go [expr {2 * acos(-1) * exp([fit::evaluate $::pole_fit $x]) * 1e-12}]
    list $gain $go [expr {$gain * $go}]
}

set full [lindex $loads end]
lassign [amplifier [lindex $xs end]] gain_full go_full gm_full
set clamp_floor [dict get $op $full gate]
set clamp_conductance [expr {max($gm_full / [dict get $op $full gain] - $go_full, 1e-3 * $go_full)}]
set clamp_slope [expr {1.3 * $vt}]

proc clamp_current {drive} {
    expr {$::clamp_conductance * $::clamp_slope * exp(($::clamp_floor - $drive) / $::clamp_slope)}
}

# input difference that holds the drive at a level against the clamp, with
# most the amplifier's largest current there
proc input_difference {x drive most} {
    lassign [amplifier $x] gain go gm
    set ratio [expr {($go * ($::drive_ref - $drive) + [clamp_current $drive]) / $most}]
    if {abs($ratio) >= 1} {
        return -code error "the amplifier cannot hold the drive at $drive V"
    }
    expr {$most / $gm * 0.5 * log((1 + $ratio) / (1 - $ratio))}
}

proc most_current {x} {
    set share [expr {($x - [lindex $::xs 0]) / ([lindex $::xs end] - [lindex $::xs 0])}]
    expr {$::most_light * pow($::most_full / $::most_light, min(max($share, 0), 1))}
}

# The amplifier's input range: fully steered at VOUT = 1.1 V, its current
# meets the clamp's at the gate measured there. Bisection, 60 halvings.
set forced 1.1
set gate_forced [lindex $limit_gate end]
set vd_forced [expr {$vref - $ratio_fit * $forced}]
set low 1e-3
set high 1.0
for {set halving 0} {$halving < 60} {incr halving} {
    set range [expr {sqrt($low * $high)}]
    set held [expr {$gm_full * $range * tanh($vd_forced / $range) - $go_full * ($drive_ref - $gate_forced) - [clamp_current $gate_forced]}]
    if {$held > 0} {
        set high $range
    } else {
        set low $range
    }
}
set input_range [expr {sqrt($low * $high)}]

# the amplifier's largest current on the drive node: the slew at the lightest
# load, rising with the filtered share to what holds the clamp at full steering
set most_light [expr {$slew_light * 1e-12}]
set most_full [expr {$gm_full * $input_range}]

# fold-back: the floor rises as VOUT falls, and is released where the gate
# first comes within a tenth of the shift of its level at 1.1 V
set fold_shift [expr {max([lindex $limit_gate 0] - $gate_forced, 0)}]
set fold_vout 0.1
if {$fold_shift > 0} {
    lassign [fit::crossing $limit_vout $limit_gate [expr {$gate_forced + 0.1 * $fold_shift}]] fold_vout
}

# static offset at each load
set offsets {}
foreach load $loads x $xs {
    lappend offsets [expr {$ratio_fit * [dict get $op $load vout] - $vref + [input_difference $x [dict get $op $load gate] [most_current $x]]}]
}
set offset [fit::polynomial $xs $offsets 3]
lassign [fit::polynomial $shares $quiescents 1] quiescent quiescent_share
# The doublet's corner is the filter's, moved down by the slow loop it closes
# (by the fast over the DC gain), so the filter itself is that much faster.
set share_tau [expr {1 / (2 * acos(-1) * [lindex [lsort -real $corners] [expr {[llength $corners] / 2}]])}]

set offset_error 0.0
foreach x $xs value $offsets {
    set offset_error [expr {max($offset_error, abs([fit::evaluate $offset $x] - $value))}]
}

# line sensitivity of the output, in VFB
set offset_vin [expr {$ratio_fit * ($vout_line - [dict get $op $mid_load vout]) / $line_step}]

set card [dict create \
    divider_ratio $ratio_low divider_step $divider_step divider_res $divider_res \
    pass_vth $pass_vth pass_beta $pass_beta pass_slope $pass_slope pass_lambda $pass_lambda \
    sense_ratio $sense_ratio gate_cap $gate_cap \
    clamp_floor $clamp_floor clamp_conductance $clamp_conductance clamp_slope $clamp_slope \
    fold_shift $fold_shift fold_vout $fold_vout \
    most_light $most_light most_full $most_full \
    share_tau $share_tau share_min [lindex $xs 0] share_max [lindex $xs end] \
    offset0 [lindex $offset 0] offset1 [lindex $offset 1] offset2 [lindex $offset 2] offset3 [lindex $offset 3] \
    offset_vin $offset_vin fit_vin $vdd fit_temp $temp \
    gain0 [lindex $gain_fit 0] gain1 [lindex $gain_fit 1] gain2 [lindex $gain_fit 2] \
    pole0 [lindex $pole_fit 0] pole1 [lindex $pole_fit 1] pole2 [lindex $pole_fit 2] \
    drive_ref $drive_ref \
    follower0 [lindex $follower_fit 0] follower1 [lindex $follower_fit 1] follower2 [lindex $follower_fit 2] \
    quiescent $quiescent quiescent_share $quiescent_share]

# The drive's share of VIN: the amplifier's PMOS load and the follower's
# pull-up hang from VIN, its NMOS sinks from VSS. Bisection, 16 halvings, on the
# model's rejection at 100 kHz and full load against the transistors'. The
# model's rejection rises with the share, so where even no share leaves it
# above the transistors' the bisection ends at zero, the nearest it can come;
# both figures are printed.
set model_name "lirreg_$corner"
proc write_card {path card} {
    set lines [list "* lirreg_va parameters at $::corner, written by scripts/model_bench.tcl" ".model $::model_name lirreg_va"]
    dict for {name value} $card {
        lappend lines [format "+ %-16s = %.8g" $name $value]
    }
    write_file $path "[join $lines \n]\n"
}

# the model in the fixture, enables on
proc model_top {card_path} {
    join [list \
        ".param en_level={vddd}" \
        ".include \"$card_path\"" \
        ".include \"$::root/benches/fixture.inc\"" \
        ".include \"$::root/benches/static_enables.inc\"" \
        "Nreg vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood $::model_name" \
        "Cpgood pgood 0 5f"] \n
}

proc model_rejection {card} {
    write_card [file join $::folder supply_model.mod] $card
    set text [simulate supply_model [join [list [model_top [file join $::folder supply_model.mod]] \
        "Rload vout 0 [expr {1.2 / $::step_high}]" \
        ".option method=trap" \
        ".control" "optran 0 0 0 50n 200u 50u" "alter vsupply acmag = 1" "ac dec 10 100 10meg" \
        "let rejection = -db(v(vout) / v(vin))" "meas ac rejection_100k find rejection at=100k" ".endc"] \n]]
    printed $text rejection_100k
}

set low 0.0
set high 1.0
for {set halving 0} {$halving < 16} {incr halving} {
    set track [expr {0.5 * ($low + $high)}]
    dict set card supply_track $track
    if {[model_rejection $card] > $rejection_100k} {
        set high $track
    } else {
        set low $track
    }
}
dict set card supply_track [expr {0.5 * ($low + $high)}]

# line: the offset carries what the drive's share of VIN leaves to the gain
set mid_x [lindex $xs [lsearch $loads $mid_load]]
lassign [amplifier $mid_x] gain_mid
dict set card offset_vin [expr {$offset_vin - (1 - [dict get $card supply_track]) / $gain_mid}]
set model_rejection_100k [model_rejection $card]

write_card [file join $folder lirreg_model.mod] $card

# ------------------------------------------------------------------------------
# Load step, transistors and model
# ------------------------------------------------------------------------------

set step_body {
.param ihigh=%HIGH% ilow=%LOW%
Vset  iset 0 PWL(0 {ilow} 300u {ilow} 301u {ihigh} 400u {ihigh} 401u {ilow})
Bload vout 0 I = v(iset) * min(1, max(v(vout), 0) / 0.6)
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 50n 600u
meas tran vlight find v(vout) at=299u
meas tran vmin min v(vout) from=300u to=400u
meas tran vheavy find v(vout) at=399u
meas tran vmax max v(vout) from=400u to=600u
let undershoot_mv = (vlight - vmin) * 1e3
let overshoot_mv = (vmax - vheavy) * 1e3
let regulation_mv = (vlight - vheavy) * 1e3
print undershoot_mv overshoot_mv regulation_mv
wrdata %NAME%.dat v(vout)
.endc
}
set step_body [string map [list %HIGH% $step_high %LOW% $step_low] $step_body]

set text [simulate step_transistors [join [list $bench_top [string map {%NAME% step_transistors} $step_body]] \n]]
set undershoot [printed $text undershoot_mv]
set overshoot [printed $text overshoot_mv]
set regulation [printed $text regulation_mv]

set text [simulate step_model [join [list [model_top [file join $folder lirreg_model.mod]] \
    [string map {%NAME% step_model} $step_body]] \n]]
set model_undershoot [printed $text undershoot_mv]
set model_overshoot [printed $text overshoot_mv]
set model_regulation [printed $text regulation_mv]

# ------------------------------------------------------------------------------
# Output impedance, model against transistors, at the forward path's loads
# ------------------------------------------------------------------------------

set lines {}
set index 0
foreach load $loads {
    set plot [expr {$index + 1}]
    lappend lines "alter rload = [expr {1.2 / $load}]" \
                  "ac dec 20 10 20meg" \
                  "let model_vout$index = op$plot.v(vout)" \
                  "print model_vout$index" \
                  "wrdata model_ac$index.dat v(vout)"
    incr index
}
set text [simulate model_ac [join [list [model_top [file join $folder lirreg_model.mod]] \
    "Rload vout 0 1k" \
    "Iinj 0 vout 0 ac 1" \
    ".option method=trap" \
    ".control" "set wr_singlescale" "set wr_vecnames" "set keepopinfo" \
    "optran 0 0 0 50n 200u 50u" {*}$lines ".endc"] \n]]
set index 0
foreach load $loads {
    set vout [printed $text model_vout$index]
    if {abs($vout - [dict get $op $load vout]) > 2e-3} {
        return -code error "the model's operating point at [expr {$load * 1e3}] mA is $vout V, the transistors' [dict get $op $load vout] V"
    }
    incr index
}

# largest ratio of the two impedances in dB, below and above 3 kHz
set index 0
foreach load $loads {
    set transistors [measure::read_wrdata [file join $folder ac$index.dat]]
    set model [measure::read_wrdata [file join $folder model_ac$index.dat]]
    set frequencies [dict get $transistors x]
    if {[llength $frequencies] != [llength [dict get $model x]]} {
        return -code error "the model's and the transistors' output impedances have different frequency points"
    }
    set low 0.0
    set high 0.0
    foreach f $frequencies zt [measure::vector $transistors v(vout) complex] zm [measure::vector $model v(vout) complex] {
        set ratio [expr {abs(20 * log10([measure::cabs $zm] / [measure::cabs $zt]))}]
        if {$f < 3e3} {
            set low [expr {max($low, $ratio)}]
        } elseif {$f <= 10e6} {
            set high [expr {max($high, $ratio)}]
        }
    }
    dict set op $load zout_low_db $low
    dict set op $load zout_high_db $high
    incr index
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

report undershoot_mv $undershoot
report model_undershoot_mv $model_undershoot
report undershoot_error_pct [expr {100 * abs($model_undershoot - $undershoot) / $undershoot}]
report overshoot_mv $overshoot
report model_overshoot_mv $model_overshoot
report regulation_mv $regulation
report rejection_100k_db $rejection_100k
report model_rejection_100k_db $model_rejection_100k
report supply_track [dict get $card supply_track]
report line_mv_per_v [expr {1e3 * ($vout_line - [dict get $op $mid_load vout]) / $line_step}]
report model_regulation_mv $model_regulation
report sense_ratio $sense_ratio
report pass_vth_v $pass_vth
report pass_fit_error_pct [expr {100 * (exp($pass_error) - 1)}]
report gate_cap_pf [expr {1e12 * $gate_cap}]
report limit_ma [expr {1e3 * [lindex $limit_current end]}]
report slew_light_v_per_us [expr {1e-6 * $slew_light}]
report share_tau_us [expr {1e6 * $share_tau}]
report offset_fit_error_uv [expr {1e6 * $offset_error}]
foreach load $loads {
    set tag [format %gm [expr {$load * 1e3}]]
    report fast_gain_db_$tag [expr {20 * log10([dict get $op $load gain])}]
    report dc_gain_$tag [dict get $op $load dc]
    report amplifier_pole_khz_$tag [expr {1e-3 * [dict get $op $load fa]}]
    report gate_pole_khz_$tag [expr {1e-3 * [dict get $op $load fg]}]
    report zout_error_low_db_$tag [dict get $op $load zout_low_db]
    report zout_error_high_db_$tag [dict get $op $load zout_high_db]
}
