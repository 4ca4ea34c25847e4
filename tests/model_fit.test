# ------------------------------------------------------------------------------
# model_fit.test  --  tests of the model bench's fits
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Polynomials and curves
# ------------------------------------------------------------------------------

test polynomial-exact {a cubic through four points is recovered} -body {
    set xs {-1.5 0.2 1.1 3.0}
    set ys [lmap x $xs {expr {0.5 - 2.0 * $x + 0.25 * $x * $x + 0.1 * $x * $x * $x}}]
    lassign [fit::polynomial $xs $ys 3] c0 c1 c2 c3
    list [near $c0 0.5 1e-9] [near $c1 -2.0 1e-9] [near $c2 0.25 1e-9] [near $c3 0.1 1e-9]
} -result {1 1 1 1}

test polynomial-derivative {the derivative of 1 + 2x + 3x^2 at 2 is 14} -body {
    fit::derivative {1 2 3} 2.0
} -result 14.0

test polynomial-too-few {a quadratic through two points fails} -body {
    fit::polynomial {0 1} {1 2} 2
} -returnCodes error -match glob -result {*2 points for degree 2*}

test polynomial-unequal {abscissae and values of unequal length fail} -body {
    fit::polynomial {0 1 2} {1 2} 1
} -returnCodes error -match glob -result {*3 abscissae and 2 values*}

test crossing-rising {a rising line crosses 2.5 at 1.5, slope 2} -body {
    lassign [fit::crossing {0 1 2 3} {-0.5 1.5 3.5 5.5} 2.5] x slope
    list [near $x 1.5 1e-12] [near $slope 2.0 1e-12]
} -result {1 1}

test crossing-falling {a falling line crosses 2.5 at 1.5, slope -2} -body {
    lassign [fit::crossing {0 1 2 3} {5.5 3.5 1.5 -0.5} 2.5] x slope
    list [near $x 1.5 1e-12] [near $slope -2.0 1e-12]
} -result {1 1}

test crossing-missing {a level the curve never reaches fails} -body {
    fit::crossing {0 1 2} {0 1 2} 5
} -returnCodes error -match glob -result {*never reaches 5*}

test at-outside {interpolation outside the range fails} -body {
    fit::at {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside*}

test slope-quadratic {central slope of x^2 at 3 is 6} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 60} {incr i} {
        set x [expr {$i * 0.1}]
        lappend xs $x
        lappend ys [expr {$x * $x}]
    }
    near [fit::slope $xs $ys 3.0 0.2] 6.0 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Simplex and the pass law
# ------------------------------------------------------------------------------

proc bowl {point} {
    lassign $point a b
    expr {pow($a - 1.25, 2) + 3 * pow($b + 0.5, 2)}
}

test simplex-bowl {the simplex finds the bottom of a bowl at (1.25, -0.5)} -body {
    lassign [fit::simplex bowl {0 0} {0.3 0.3} 300] best
    lassign $best a b
    list [near $a 1.25 1e-4] [near $b -0.5 1e-4]
} -result {1 1}

test pass-law-recovered {the pass law's vth, beta and slope are fitted back} -body {
    set vt 0.025852
    set truth {0.62 0.12 1.35}
    set points {}
    foreach vsg {0.45 0.55 0.65 0.75 0.85 0.95 1.05} {
        lappend points $vsg [fit::pass_law $truth $vsg $vt]
    }
    lassign [fit::pass $points $vt] vth beta slope error
    list [near $vth 0.62 0.005] [expr {abs($beta / 0.12 - 1) < 0.03}] [near $slope 1.35 0.03] [expr {$error < 0.01}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Forward path
# ------------------------------------------------------------------------------

proc synthetic {frequencies gain fa fg {plateau 1.0} {dc 1.0} {fs 1.0}} {
    lmap f $frequencies {fit::response $f $gain $fa $fg $plateau $dc $fs}
}

set decade {}
for {set i 0} {$i <= 40} {incr i} {
    lappend decade [expr {50e3 * pow(10, $i / 20.0)}]
}

test poles-recovered {gain 80 and poles at 200 kHz and 3 MHz are fitted back} -body {
    lassign [fit::poles $decade [synthetic $decade 80 200e3 3e6]] gain fa fg error
    list [expr {abs($gain / 80 - 1) < 0.01}] [expr {abs($fa / 200e3 - 1) < 0.02}] [expr {abs($fg / 3e6 - 1) < 0.02}]
} -result {1 1 1}

test poles-ordered {with the poles given the other way round, fa is still the lower} -body {
    lassign [fit::poles $decade [synthetic $decade 80 3e6 200e3]] gain fa fg error
    list [expr {abs($fa / 200e3 - 1) < 0.02}] [expr {abs($fg / 3e6 - 1) < 0.02}]
} -result {1 1}

test filter-recovered {a share filter at 4 kHz with DC gain 125 over 80 is fitted back} -body {
    set low {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend low [expr {100 * pow(10, $i / 15.0)}]
    }
    set measured [synthetic $low 80 200e3 3e6 1.0 [expr {125.0 / 80}] 4e3]
    lassign [fit::filter $low $measured 80 200e3 3e6 125] fs error
    expr {abs($fs / 4e3 - 1) < 0.02}
} -result 1

test response-sign {a response with the wrong sign is fitted badly} -body {
    set measured [lmap point [synthetic $decade 80 200e3 3e6] {lmap part $point {expr {-$part}}}]
    lassign [fit::poles $decade $measured] gain fa fg error
    expr {$error > 0.5}
} -result 1

cleanupTests
