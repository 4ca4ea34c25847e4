# ------------------------------------------------------------------------------
# model_fit.tcl  --  fits of the regulator model's parameters
# ------------------------------------------------------------------------------

namespace eval fit {}

# ------------------------------------------------------------------------------
# Least squares and simplex
# ------------------------------------------------------------------------------

# Solves the square system rows * x = right by Gaussian elimination with
# partial pivoting.
proc fit::solve {rows right} {
    set size [llength $rows]
    set matrix {}
    foreach row $rows value $right {
        lappend matrix [concat $row [list $value]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            return -code error "singular system in a least-squares fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Coefficients c0 .. cN of the polynomial of the given degree through xs, ys.
proc fit::polynomial {xs ys degree} {
    if {[llength $xs] != [llength $ys]} {
        return -code error "polynomial fit: [llength $xs] abscissae and [llength $ys] values"
    }
    if {[llength $xs] <= $degree} {
        return -code error "polynomial fit: [llength $xs] points for degree $degree"
    }
    set terms [expr {$degree + 1}]
    set rows {}
    set right {}
    for {set i 0} {$i < $terms} {incr i} {
        set row {}
        for {set j 0} {$j < $terms} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        lappend rows $row
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend right $sum
    }
    solve $rows $right
}

proc fit::evaluate {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

proc fit::derivative {coefficients x} {
    set value 0.0
    set power 1
    foreach c [lrange $coefficients 1 end] {
        set value [expr {$value + $power * $c * pow($x, $power - 1)}]
        incr power
    }
    return $value
}

# Nelder-Mead minimum of the command prefix cost (called with a parameter
# list) from start, with initial steps, for a fixed count of iterations.
proc fit::simplex {cost start steps {iterations 400}} {
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # order
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]

        # centroid of all but the worst
        set centroid [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            for {set i 0} {$i < $size} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $point $i] / $size}]
            }
        }
        set worst [lindex $points end]
        set reflected [lmap c $centroid w $worst {expr {2 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
            continue
        }
        set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < [lindex $values end]} {
            lset points end $contracted
            lset values end $contracted_value
            continue
        }

        # shrink toward the best
        set best [lindex $points 0]
        for {set p 1} {$p <= $size} {incr p} {
            set point [lmap b $best q [lindex $points $p] {expr {0.5 * ($b + $q)}}]
            lset points $p $point
            lset values $p [{*}$cost $point]
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# Abscissa where the sampled curve ys(xs) first crosses level, linearly
# interpolated, and the local slope there.
proc fit::crossing {xs ys level} {
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set y0 [lindex $ys $i-1]
        set y1 [lindex $ys $i]
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs $i-1]
            set x1 [lindex $xs $i]
            set x [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            return [list $x [expr {($y1 - $y0) / ($x1 - $x0)}] $i]
        }
    }
    return -code error "the curve never reaches $level (from [lindex $ys 0] to [lindex $ys end])"
}

# Value of ys(xs) at x, linearly interpolated; x must lie inside the range.
proc fit::at {xs ys x} {
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs $i-1]
        set x1 [lindex $xs $i]
        if {$x >= min($x0, $x1) && $x <= max($x0, $x1)} {
            if {$x1 == $x0} {
                return [lindex $ys $i]
            }
            set y0 [lindex $ys $i-1]
            return [expr {$y0 + ($x - $x0) * ([lindex $ys $i] - $y0) / ($x1 - $x0)}]
        }
    }
    return -code error "$x lies outside [lindex $xs 0] .. [lindex $xs end]"
}

# Slope of ys(xs) between x - span and x + span.
proc fit::slope {xs ys x span} {
    set low [at $xs $ys [expr {$x - $span}]]
    set high [at $xs $ys [expr {$x + $span}]]
    expr {($high - $low) / (2.0 * $span)}
}

# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------

# Drain current of the model's pass law at vsg, for parameters vth beta slope
# at the thermal voltage vt.
proc fit::pass_law {parameters vsg vt} {
    lassign $parameters vth beta slope
    set z [expr {($vsg - $vth) / (2 * $slope * $vt)}]
    set soft [expr {$z > 40 ? $z : log(1 + exp($z))}]
    set veff [expr {2 * $slope * $vt * $soft}]
    expr {$beta * $veff * $veff}
}

proc fit::pass_cost {points vt parameters} {
    lassign $parameters vth beta slope
    if {$beta <= 0 || $slope < 0.5 || $slope > 5} {
        return 1e30
    }
    set cost 0.0
    foreach {vsg current} $points {
        set model [pass_law $parameters $vsg $vt]
        if {$model <= 0} {
            return 1e30
        }
        set cost [expr {$cost + pow(log($model / $current), 2)}]
    }
    return $cost
}

# vth, beta and slope from pairs {vsg current}.
proc fit::pass {points vt} {
    lassign [simplex [list fit::pass_cost $points $vt] {0.7 0.05 1.4} {0.1 0.02 0.2} 600] best cost
    lassign $best vth beta slope
    list $vth $beta $slope [expr {sqrt($cost / ([llength $points] / 2))}]
}

# ------------------------------------------------------------------------------
# Forward path: gain and two poles, and the share filter's doublet
# ------------------------------------------------------------------------------

proc fit::complex_log {re im} {
    list [expr {0.5 * log($re * $re + $im * $im)}] [expr {atan2($im, $re)}]
}

# Response gain / ((1 + jf/fa) (1 + jf/fg)), with a doublet from the share
# filter when plateau differs from dc: gain (plateau + (dc - plateau)/(1 + jf/fs)).
proc fit::response {f gain fa fg {plateau 1.0} {dc 1.0} {fs 1.0}} {
    set a_re [expr {$plateau + ($dc - $plateau) / (1 + pow($f / $fs, 2))}]
    set a_im [expr {-($dc - $plateau) * ($f / $fs) / (1 + pow($f / $fs, 2))}]
    set x [expr {$f / $fa}]
    set y [expr {$f / $fg}]
    set d_re [expr {1 - $x * $y}]
    set d_im [expr {$x + $y}]
    set d2 [expr {$d_re * $d_re + $d_im * $d_im}]
    set re [expr {$gain * ($a_re * $d_re + $a_im * $d_im) / $d2}]
    set im [expr {$gain * ($a_im * $d_re - $a_re * $d_im) / $d2}]
    list $re $im
}

# Sum of squared log-magnitude and phase errors; phases are unwrapped and
# compared by their difference folded into -pi .. pi.
proc fit::response_error {frequencies measured model_args} {
    set cost 0.0
    foreach f $frequencies point $measured {
        lassign [complex_log {*}$point] measured_mag measured_phase
        lassign [complex_log {*}[response $f {*}$model_args]] model_mag model_phase
        set phase [expr {$model_phase - $measured_phase}]
        set phase [expr {atan2(sin($phase), cos($phase))}]
        set cost [expr {$cost + pow($model_mag - $measured_mag, 2) + pow($phase, 2)}]
    }
    return $cost
}

proc fit::poles_cost {frequencies measured parameters} {
    lassign $parameters log_gain log_fa log_fg
    if {$log_fa > $log_fg + 0.01} {
        return [expr {1e6 + $log_fa - $log_fg}]
    }
    response_error $frequencies $measured [list [expr {exp($log_gain)}] [expr {exp($log_fa)}] [expr {exp($log_fg)}]]
}

# Gain, amplifier pole and gate pole (Hz) of the measured response above the
# share filter; a start for the gain comes from the lowest frequency given.
proc fit::poles {frequencies measured} {
    lassign [complex_log {*}[lindex $measured 0]] start_gain
    lassign [simplex [list fit::poles_cost $frequencies $measured] \
                 [list $start_gain [expr {log(3e5)}] [expr {log(3e6)}]] {0.5 1.0 1.0} 500] best cost
    lassign $best log_gain log_fa log_fg
    list [expr {exp($log_gain)}] [expr {exp($log_fa)}] [expr {exp($log_fg)}] \
         [expr {sqrt($cost / [llength $frequencies])}]
}

proc fit::filter_cost {frequencies measured gain fa fg dc parameters} {
    set fs [expr {exp([lindex $parameters 0])}]
    response_error $frequencies $measured [list $gain $fa $fg 1.0 [expr {double($dc) / $gain}] $fs]
}

# Corner of the share filter (Hz), with the fast gain, the poles and the DC
# gain held.
proc fit::filter {frequencies measured gain fa fg dc} {
    lassign [simplex [list fit::filter_cost $frequencies $measured $gain $fa $fg $dc] \
                 [list [expr {log(5e3)}]] {0.5} 200] best cost
    list [expr {exp([lindex $best 0])}] [expr {sqrt($cost / [llength $frequencies])}]
}
