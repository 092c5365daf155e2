# tcltest cases of crobis::fit (model/fit.tcl), the arithmetic of the model bench's fit.

package require tcltest 2
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set Root [file dirname [file dirname [file normalize [info script]]]]

# a library that does not load leaves its commands missing: every case then fails, none skips
if {[catch {source [file join $Root model fit.tcl]} err]} {
    puts "fit.test: model/fit.tcl does not load: $err"
}
catch {namespace import ::crobis::fit::*}

# "ok" when every got is within rel (a fraction) of its want, else the first miss
proc near {got want rel} {
    foreach g $got w $want {
        if {abs($g - $w) > $rel * abs($w)} { return "got $got, want $want within $rel" }
    }
    return ok
}

proc errorof {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error (returned '$msg')"
}

test fit-1.1 {line: three points on y = 2x + 3 give slope 2 and intercept 3} -body {
    near [line {1 2 3} {5 7 9}] {2.0 3.0} 1e-12
} -result ok

test fit-1.2 {line: least squares through four scattered points, slope 0.6 and intercept 1.1} -body {
    near [line {0 1 2 3} {1 2 2 3}] {0.6 1.1} 1e-12
} -result ok

test fit-1.3 {line: the order of the points does not matter} -body {
    near [line {3 1 2} {9 5 7}] {2.0 3.0} 1e-12
} -result ok

test fit-1.4 {line: one point is too few} -body {
    errorof {line {1} {2}}
} -result {line: 1 points, at least 2 are needed}

test fit-1.5 {line: two points are too few where three are asked for} -body {
    errorof {line {1 2} {1 2} 3}
} -result {line: 2 points, at least 3 are needed}

test fit-1.6 {line: an infinite, a NaN and a non-numeric value each fail} -body {
    list [errorof {line {1 2 Inf} {1 2 3}}] [errorof {line {1 2 3} {1 NaN 3}}] [errorof {line {1 2 3} {1 x 3}}]
} -result {{line: x holds 'Inf', not a finite number} {line: y holds 'NaN', not a finite number} {line: y holds 'x', not a finite number}}

test fit-1.7 {line: equal x values leave the slope undefined} -body {
    errorof {line {2 2 2} {1 2 3}}
} -match glob -result {line: every x value is the same*}

test fit-1.8 {line: unequal lists fail} -body {
    errorof {line {1 2 3} {1 2}}
} -result {line: 3 x values against 2 y values}

test fit-2.1 {thevenin: 1.14 V at 20 uA and 0.98 V at 40 uA are 1.3 V behind 8 kohm} -body {
    near [thevenin {20e-6 40e-6} {1.14 0.98}] {1.3 8000} 1e-9
} -result ok

test fit-2.2 {thevenin: a VDC that rises with the load current fails} -body {
    errorof {thevenin {20e-6 40e-6} {0.98 1.14}}
} -match glob -result {thevenin: VDC does not fall*}

test fit-3.1 {decay: samples of 1 - exp(-t / 40 ns) give 40 ns} -body {
    set ts {}
    set xs {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend ts [expr {$k * 1e-9}]
        lappend xs [expr {1.0 - exp(-$k * 1e-9 / 40e-9)}]
    }
    near [decay $ts $xs 1.0] 40e-9 1e-9
} -result ok

test fit-3.2 {decay: a falling step gives the same time constant} -body {
    set ts {}
    set xs {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend ts [expr {$k * 1e-9}]
        lappend xs [expr {0.5 + 0.3 * exp(-$k * 1e-9 / 25e-9)}]
    }
    near [decay $ts $xs 0.5] 25e-9 1e-9
} -result ok

test fit-3.3 {decay: a step sampled too coarsely to give three points fails} -body {
    errorof {decay {0 1e-7 2e-7} {0 0.99 1.0} 1.0}
} -result {line: 0 points, at least 3 are needed}

test fit-4.1 {admittance: 2 mA + j 1 mA through 1 V is G = 2 mS, B = 1 mS} -body {
    near [admittance 1.0 0.0 2e-3 1e-3] {2e-3 1e-3} 1e-12
} -result ok

test fit-4.2 {admittance: the same element with the voltage phasor at 90 degrees} -body {
    near [admittance 0.0 1.0 -1e-3 2e-3] {2e-3 1e-3} 1e-12
} -result ok

test fit-5.1 {span: y = 50 - 10 |x - 5| stays above 30 over 4 units} -body {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {$k * 0.5}]
        lappend xs $x
        lappend ys [expr {50.0 - 10.0 * abs($x - 5.0)}]
    }
    near [span $xs $ys 30] 4.0 1e-12
} -result ok

test fit-5.2 {span: the widest of two runs, ends interpolated between samples} -body {
    span {0 1 2 3 4 5 6} {0 40 0 40 40 40 0} 30
} -result 2.5

test fit-5.3 {span: y never above the level gives 0, y above at the last x fails} -body {
    list [span {0 1 2} {0 10 0} 30] [errorof {span {0 1 2} {0 10 40} 30}]
} -result {0.0 {span: y is still above 30 at the last x}}

cleanupTests
