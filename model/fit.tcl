namespace eval ::crobis::fit {
    namespace export line thevenin decay admittance span finite
}

proc ::crobis::fit::finite {x} {
    return [expr {[string is double -strict $x] && $x == $x && abs($x) < 1e300}]
}

proc ::crobis::fit::Values {cmd what xs} {
    foreach x $xs {
        if {![finite $x]} { return -code error "$cmd: $what holds '$x', not a finite number" }
    }
    return [lmap x $xs {expr {double($x)}}]
}

# line xs ys ?least? -> {slope intercept} of the least-squares line through at least `least` points
proc ::crobis::fit::line {xs ys {least 2}} {
    if {[llength $xs] != [llength $ys]} {
        return -code error "line: [llength $xs] x values against [llength $ys] y values"
    }
    if {$least < 2} { set least 2 }
    if {[llength $xs] < $least} {
        return -code error "line: [llength $xs] points, at least $least are needed"
    }
    set xs [Values line x $xs]
    set ys [Values line y $ys]
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxx 0.0
    set sxy 0.0
    set size 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set size [expr {$size + $x * $x}]
    }
    if {$sxx <= 1e-20 * $size} {
        return -code error "line: every x value is the same ($mx), so the slope is not defined"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# thevenin currents volts -> {v_oc r_out} of the source that gives these load points (V = v_oc - r_out I)
proc ::crobis::fit::thevenin {currents volts} {
    lassign [line $currents $volts] slope intercept
    if {$slope >= 0} {
        return -code error "thevenin: VDC does not fall as the load current rises (slope $slope ohm)"
    }
    return [list $intercept [expr {-$slope}]]
}

# decay ts xs final ?from to? -> time constant of x settling to final, from a line through
# ln|x - final| where the distance lies between `to` and `from` of the first one
proc ::crobis::fit::decay {ts xs final {from 0.8} {to 0.1}} {
    set ts [Values decay time $ts]
    set xs [Values decay x $xs]
    set final [lindex [Values decay final [list $final]] 0]
    set start [expr {abs([lindex $xs 0] - $final)}]
    if {$start <= 0} { return -code error "decay: x starts at its final value" }
    set tk {}
    set lk {}
    foreach t $ts x $xs {
        set d [expr {abs($x - $final)}]
        if {$d <= $from * $start && $d >= $to * $start} {
            lappend tk $t
            lappend lk [expr {log($d)}]
        }
    }
    lassign [line $tk $lk 3] slope
    if {$slope >= 0} { return -code error "decay: x does not settle towards $final" }
    return [expr {-1.0 / $slope}]
}

# admittance vre vim ire iim -> {G B} of the phasor ratio I / V
proc ::crobis::fit::admittance {vre vim ire iim} {
    lassign [Values admittance phasor [list $vre $vim $ire $iim]] vre vim ire iim
    set m [expr {$vre * $vre + $vim * $vim}]
    if {$m <= 0} { return -code error "admittance: the voltage phasor is zero" }
    return [list [expr {($ire * $vre + $iim * $vim) / $m}] [expr {($iim * $vre - $ire * $vim) / $m}]]
}

# span xs ys level -> the widest run of x over which y stays above level, its ends interpolated
# between samples (x ascending); 0 when y never exceeds it, an error when the run reaches an end
proc ::crobis::fit::span {xs ys level} {
    set xs [Values span x $xs]
    set ys [Values span y $ys]
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} { return -code error "span: needs equal x and y lists of 2 or more" }
    set best 0.0
    set start ""
    for {set i 0} {$i < $n} {incr i} {
        set y [lindex $ys $i]
        if {$y > $level && $start eq ""} {
            if {$i == 0} { return -code error "span: y is above $level at the first x" }
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set start [expr {$x0 + ([lindex $xs $i] - $x0) * ($level - $y0) / ($y - $y0)}]
        } elseif {$y <= $level && $start ne ""} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set end [expr {$x0 + ([lindex $xs $i] - $x0) * ($y0 - $level) / ($y0 - $y)}]
            set best [expr {max($best, $end - $start)}]
            set start ""
        }
    }
    if {$start ne ""} { return -code error "span: y is still above $level at the last x" }
    return $best
}
