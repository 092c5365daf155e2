package require Tcl 8.6

namespace eval ::crobis::meas {
    namespace export readraw vec window mean meanprod power pce vcr peak minimum cross \
        valueat worst drift
    # how many vector names an error message lists
    variable nshow 8
}

# ---------------------------------------------------------------------------------------------
# Raw files

# Candidate spellings of a vector name, in the order tried: the name itself, then v(x) <-> x
# and i(v1) <-> v1#branch (ngspice writes either, depending on version and on the write list).
proc ::crobis::meas::Spellings {want} {
    set w [string tolower [string trim $want]]
    set c [list $w]
    if {[regexp {^v\((.+)\)$} $w -> in]} {
        lappend c $in
    } elseif {[regexp {^i\((.+)\)$} $w -> in]} {
        lappend c "$in#branch"
    } elseif {[regexp {^(.+)#branch$} $w -> in]} {
        lappend c "i($in)"
    } else {
        lappend c "v($w)"
    }
    return $c
}

# The name in `names` that `want` means, or "" when none.
proc ::crobis::meas::Resolve {names want} {
    foreach c [Spellings $want] {
        if {$c in $names} { return $c }
    }
    return ""
}

# "a, b, c, ... (N in all)" for error messages.
proc ::crobis::meas::Few {names} {
    variable nshow
    set s [join [lrange $names 0 [expr {$nshow - 1}]] ", "]
    if {[llength $names] > $nshow} { append s ", ... ([llength $names] in all)" }
    return $s
}

# readraw path ?names? -> dict {path title names npoints data}
#   names:   every vector name in the file, lower case, in file order (the scale, time, first)
#   data:    dict name -> list of doubles; only the vectors asked for (all when none are asked
#            for), the scale vector always included
# Reads the first plot of an ngspice raw file, binary or ascii, real data only.
proc ::crobis::meas::readraw {path {want {}}} {
    if {![file exists $path]} {
        return -code error "readraw: no such file: $path"
    }
    if {[file isdirectory $path]} {
        return -code error "readraw: $path is a folder, not a raw file"
    }
    set ch [open $path rb]
    try {
        # Header: text lines up to "Binary:" or "Values:"; the data are read in one piece after.
        set hdr [dict create]
        set vars {}
        set invars 0
        set format ""
        while {[gets $ch line] >= 0} {
            set line [string trimright $line "\r"]
            if {$invars && [regexp {^[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)} $line -> idx name kind]} {
                lappend vars [string tolower $name]
                continue
            }
            set invars 0
            if {[regexp {^(Binary|Values):\s*$} $line -> format]} {
                break
            }
            if {[regexp {^([^:]+):\s?(.*)$} $line -> key value]} {
                set key [string trim $key]
                dict set hdr $key [string trim $value]
                if {$key eq "Variables"} {
                    set invars 1
                }
            }
        }
        if {$format eq ""} {
            return -code error "readraw: $path: header has no 'Binary:' or 'Values:' line\
                (not an ngspice raw file, or truncated in its header)"
        }
        set rest [read $ch]
    } finally {
        close $ch
    }
    if {![dict exists $hdr "No. Points"]} {
        return -code error "readraw: $path: header has no 'No. Points' line"
    }
    if {![dict exists $hdr Variables]} {
        return -code error "readraw: $path: header has no 'Variables' line"
    }
    set npoints [dict get $hdr "No. Points"]
    if {![string is entier -strict $npoints] || $npoints < 0} {
        return -code error "readraw: $path: bad 'No. Points' value '$npoints'"
    }
    set nvars [llength $vars]
    if {$nvars == 0} {
        return -code error "readraw: $path: the 'Variables' section lists no vectors"
    }
    if {[dict exists $hdr "No. Variables"] && [dict get $hdr "No. Variables"] != $nvars} {
        return -code error "readraw: $path: header says [dict get $hdr {No. Variables}]\
            variables but lists $nvars"
    }
    set flags [string tolower [expr {[dict exists $hdr Flags] ? [dict get $hdr Flags] : "real"}]]
    if {"complex" in $flags} {
        set plot [expr {[dict exists $hdr Plotname] ? [dict get $hdr Plotname] : "?"}]
        return -code error "readraw: $path holds complex data (Flags: $flags, plot '$plot');\
            only real data (a transient analysis) is supported"
    }

    # Which vectors to keep: the scale (column 0) always.
    set keep [lrepeat $nvars 0]
    lset keep 0 1
    if {[llength $want] == 0} {
        set keep [lrepeat $nvars 1]
    } else {
        foreach w $want {
            set n [Resolve $vars $w]
            if {$n eq ""} {
                return -code error "readraw: $path has no vector '$w'; it has: [Few $vars]"
            }
            lset keep [lsearch -exact $vars $n] 1
        }
    }

    if {$format eq "Binary"} {
        set need [expr {8 * $nvars * $npoints}]
        set have [string length $rest]
        if {$have < $need} {
            set got [expr {$have / (8 * $nvars)}]
            return -code error "readraw: $path is truncated: $got of $npoints points\
                ($have of $need data bytes)"
        }
        binary scan $rest q[expr {$nvars * $npoints}] all
        unset rest
        set stride $nvars
    } else {
        # ascii: each point is "index value value ..."; a second plot may follow.
        set next [string first "\nTitle:" $rest]
        if {$next >= 0} { set rest [string range $rest 0 $next] }
        set all [string map {"\t" " " "\n" " " "\r" " "} $rest]
        set ended [expr {[string length $all] > 0 && [string index $all end] eq " "}]
        set all [lsearch -all -inline -not -exact [split $all " "] {}]
        unset rest
        # A file cut inside its last number has no closing newline: that number doesn't count.
        if {!$ended && [llength $all] > 0} { set all [lrange $all 0 end-1] }
        set stride [expr {$nvars + 1}]
        set got [expr {[llength $all] / $stride}]
        if {$got < $npoints} {
            return -code error "readraw: $path is truncated: $got of $npoints points"
        }
        if {$npoints > 0} {
            foreach k [list 0 [expr {$npoints - 1}]] {
                set idx [lindex $all [expr {$k * $stride}]]
                if {$idx ne $k} {
                    return -code error "readraw: $path: ascii values are out of step at point\
                        $k (found '$idx' where the point index should be)"
                }
            }
        }
        set all [lrange $all 0 [expr {$npoints * $stride - 1}]]
    }

    # Deinterleave with one compiled foreach: a column not kept goes to a throwaway variable.
    set loopvars {}
    set body {}
    set cols {}
    if {$format ne "Binary"} { lappend loopvars _ }
    for {set k 0} {$k < $nvars} {incr k} {
        if {[lindex $keep $k]} {
            lappend loopvars v$k
            if {$format eq "Binary"} {
                append body "lappend c$k \$v$k\n"
            } else {
                # ascii: convert (and so check) every value once, here
                append body "lappend c$k \[expr {\$v$k + 0.0}\]\n"
            }
            lappend cols "\$c$k"
            set init($k) 1
        } else {
            lappend loopvars _
        }
    }
    set pre ""
    foreach k [array names init] { append pre "set c$k {}\n" }
    set lambda [list {all} "${pre}foreach [list $loopvars] \$all {\n$body}\nlist [join $cols]"]
    if {[catch {apply $lambda $all} columns]} {
        return -code error "readraw: $path: a value is not a number ($columns)"
    }

    set data [dict create]
    set i 0
    for {set k 0} {$k < $nvars} {incr k} {
        if {[lindex $keep $k]} {
            dict set data [lindex $vars $k] [lindex $columns $i]
            incr i
        }
    }
    set title [expr {[dict exists $hdr Title] ? [dict get $hdr Title] : ""}]
    return [dict create path $path title $title names $vars npoints $npoints data $data]
}

# vec raw name -> the list of values of a vector; `v(x)` or `x`, `i(v1)` or `v1#branch`, any case.
proc ::crobis::meas::vec {raw name} {
    set data [dict get $raw data]
    set n [Resolve [dict keys $data] $name]
    if {$n eq ""} {
        set where [expr {[dict exists $raw path] ? " in [dict get $raw path]" : ""}]
        set have [dict keys $data]
        set note ""
        if {[dict exists $raw names] && [Resolve [dict get $raw names] $name] ne ""} {
            set note " (the file has it, but readraw was not asked for it)"
        }
        return -code error "vec: no vector '$name'$where$note; loaded: [Few $have]"
    }
    return [dict get $data $n]
}

# ---------------------------------------------------------------------------------------------
# Windows and interpolation

proc ::crobis::meas::Num {what v} {
    if {![string is double -strict $v] || [catch {expr {double($v)}}]} {
        return -code error "$what must be a number, got '$v'"
    }
    return [expr {double($v)}]
}

proc ::crobis::meas::CheckLists {cmd t args} {
    set n [llength $t]
    if {$n < 2} {
        return -code error "$cmd: the time list has $n points; at least 2 are needed"
    }
    foreach x $args {
        if {[llength $x] != $n} {
            return -code error "$cmd: a value list has [llength $x] points, the time list $n"
        }
    }
}

# Largest i in [0, n-2] with t(i) <= time, for t(0) <= time < t(end): then t(i+1) > time.
proc ::crobis::meas::Below {t time} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    # invariant: t(lo) <= time < t(hi)
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $time} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# Smallest j in [1, n-1] with t(j) >= time, for t(0) < time <= t(end): then t(j-1) < time.
proc ::crobis::meas::Above {t time} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    # invariant: t(lo) < time <= t(hi)
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] < $time} { set lo $mid } else { set hi $mid }
    }
    return $hi
}

# Value of x on the segment (i, i+1) at `time` (linear).
proc ::crobis::meas::Lerp {t x i time} {
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set xa [lindex $x $i]
    set xb [lindex $x $i+1]
    if {$tb == $ta} { return [expr {double($xa)}] }
    return [expr {$xa + ($xb - $xa) * ($time - $ta) / ($tb - $ta)}]
}

# Checks a window against the data; returns {i0 j1}: the window is t0 on segment (i0, i0+1),
# samples i0+1 .. j1-1 inside, t1 on segment (j1-1, j1).
proc ::crobis::meas::Span {cmd t t0 t1} {
    set t0 [Num "$cmd: t0" $t0]
    set t1 [Num "$cmd: t1" $t1]
    set ta [lindex $t 0]
    set tb [lindex $t end]
    if {!($t1 > $t0)} {
        return -code error "$cmd: empty window: t1 ($t1) must be later than t0 ($t0)"
    }
    if {$t0 < $ta || $t1 > $tb} {
        return -code error "$cmd: window \[$t0, $t1\] is not inside the data \[$ta, $tb\]"
    }
    return [list [Below $t $t0] [Above $t $t1]]
}

# The points of x over [t0, t1]: {times values}, edges interpolated.
proc ::crobis::meas::Clip {cmd t x t0 t1} {
    lassign [Span $cmd $t $t0 $t1] i0 j1
    set tp [list [expr {double($t0)}] {*}[lrange $t $i0+1 $j1-1] [expr {double($t1)}]]
    set xp [list [Lerp $t $x $i0 $t0] {*}[lrange $x $i0+1 $j1-1] [Lerp $t $x [expr {$j1 - 1}] $t1]]
    return [list $tp $xp]
}

# Trapezoid average of the points {tp xp}.
proc ::crobis::meas::Trapmean {tp xp} {
    set sum 0.0
    set tprev [lindex $tp 0]
    set xprev [lindex $xp 0]
    foreach tk [lrange $tp 1 end] xk [lrange $xp 1 end] {
        set sum [expr {$sum + 0.5 * ($xk + $xprev) * ($tk - $tprev)}]
        set tprev $tk
        set xprev $xk
    }
    return [expr {$sum / ([lindex $tp end] - [lindex $tp 0])}]
}

# window t f ncycles ?tend? -> {t0 t1}: the last ncycles whole periods of f ending at tend
# (default: the last time point).
proc ::crobis::meas::window {t f ncycles {tend {}}} {
    set f [Num "window: f" $f]
    if {![string is entier -strict $ncycles] || $ncycles < 1} {
        return -code error "window: ncycles must be a whole number >= 1, got '$ncycles'"
    }
    if {$f <= 0} {
        return -code error "window: f must be > 0, got $f"
    }
    if {[llength $t] < 2} {
        return -code error "window: the time list has [llength $t] points"
    }
    set t1 [expr {$tend eq "" ? double([lindex $t end]) : [Num "window: tend" $tend]}]
    set t0 [expr {$t1 - $ncycles / $f}]
    set ta [lindex $t 0]
    set tb [lindex $t end]
    if {$t0 < $ta || $t1 > $tb} {
        return -code error "window: $ncycles cycles of $f Hz ending at $t1 need \[$t0, $t1\],\
            outside the data \[$ta, $tb\]"
    }
    return [list $t0 $t1]
}

# mean t x t0 t1 -> time average of x over [t0, t1] (trapezoids, edges interpolated).
proc ::crobis::meas::mean {t x t0 t1} {
    CheckLists mean $t $x
    lassign [Clip mean $t $x $t0 $t1] tp xp
    return [Trapmean $tp $xp]
}

# meanprod t a b t0 t1 -> time average of a*b; the product is formed at every sample and at the
# interpolated edges (a and b are interpolated separately there), then integrated as in mean.
proc ::crobis::meas::meanprod {t a b t0 t1} {
    CheckLists meanprod $t $a $b
    lassign [Span meanprod $t $t0 $t1] i0 j1
    set tp [list [expr {double($t0)}] {*}[lrange $t $i0+1 $j1-1] [expr {double($t1)}]]
    set p0 [expr {[Lerp $t $a $i0 $t0] * [Lerp $t $b $i0 $t0]}]
    set p1 [expr {[Lerp $t $a [expr {$j1 - 1}] $t1] * [Lerp $t $b [expr {$j1 - 1}] $t1]}]
    set pp [lmap ak [lrange $a $i0+1 $j1-1] bk [lrange $b $i0+1 $j1-1] {expr {$ak * $bk}}]
    return [Trapmean $tp [list $p0 {*}$pp $p1]]
}

# power t vp vn i t0 t1 -> mean of (vp - vn) * i: the power delivered into a port whose current
# i flows in at the vp node. vn may be an empty list: the port's other side is ground.
proc ::crobis::meas::power {t vp vn i t0 t1} {
    if {[llength $vn] == 0} {
        return [meanprod $t $vp $i $t0 $t1]
    }
    CheckLists power $t $vp $vn $i
    set v [lmap p $vp n $vn {expr {$p - $n}}]
    return [meanprod $t $v $i $t0 $t1]
}

# pce pout pin -> 100 * pout / pin (percent); pin must be > 0.
proc ::crobis::meas::pce {pout pin} {
    set pout [Num "pce: pout" $pout]
    set pin [Num "pce: pin" $pin]
    if {$pin <= 0} {
        return -code error "pce: pin must be > 0 W, got $pin (is the port current's sign right?)"
    }
    return [expr {100.0 * $pout / $pin}]
}

# vcr vdc vpeak -> 100 * vdc / vpeak (percent); vpeak must be > 0.
proc ::crobis::meas::vcr {vdc vpeak} {
    set vdc [Num "vcr: vdc" $vdc]
    set vpeak [Num "vcr: vpeak" $vpeak]
    if {$vpeak <= 0} {
        return -code error "vcr: vpeak must be > 0 V, got $vpeak"
    }
    return [expr {100.0 * $vdc / $vpeak}]
}

# peak t x t0 t1 / minimum t x t0 t1 -> max / min of x over [t0, t1], edges interpolated.
proc ::crobis::meas::peak {t x t0 t1} {
    CheckLists peak $t $x
    lassign [Clip peak $t $x $t0 $t1] tp xp
    return [tcl::mathfunc::max {*}$xp]
}

proc ::crobis::meas::minimum {t x t0 t1} {
    CheckLists minimum $t $x
    lassign [Clip minimum $t $x $t0 $t1] tp xp
    return [tcl::mathfunc::min {*}$xp]
}

# cross t x level ?rise|fall|either? ?after? -> the first time >= after (default: the start)
# at which x crosses level, interpolated; "" when it never does (the caller decides what that
# means). A rise is a step with x(i) < level <= x(i+1), a fall one with x(i) > level >= x(i+1):
# a signal that starts exactly at level has not crossed it.
proc ::crobis::meas::cross {t x level {dir either} {after {}}} {
    CheckLists cross $t $x
    set level [Num "cross: level" $level]
    if {$dir ni {rise fall either}} {
        return -code error "cross: direction must be rise, fall or either, got '$dir'"
    }
    set n [llength $t]
    set i 0
    if {$after ne ""} {
        set after [Num "cross: after" $after]
        if {$after > [lindex $t end]} { return "" }
        if {$after > [lindex $t 0]} {
            set i [Below $t $after]
            # step back over repeated time points so no step ending at `after` is missed
            while {$i > 0 && [lindex $t $i-1] == [lindex $t $i]} { incr i -1 }
        }
    }
    set rise [expr {$dir ne "fall"}]
    set fall [expr {$dir ne "rise"}]
    for {} {$i < $n - 1} {incr i} {
        set xa [lindex $x $i]
        set xb [lindex $x $i+1]
        if {($rise && $xa < $level && $xb >= $level) || ($fall && $xa > $level && $xb <= $level)} {
            set ta [lindex $t $i]
            set tb [lindex $t $i+1]
            set tc [expr {$ta + ($level - $xa) * ($tb - $ta) / ($xb - $xa)}]
            if {$after eq "" || $tc >= $after} { return $tc }
        }
    }
    return ""
}

# valueat t x time -> x at `time`, interpolated; time must be inside the data.
proc ::crobis::meas::valueat {t x time} {
    CheckLists valueat $t $x
    set time [Num "valueat: time" $time]
    set ta [lindex $t 0]
    set tb [lindex $t end]
    if {$time < $ta || $time > $tb} {
        return -code error "valueat: time $time is outside the data \[$ta, $tb\]"
    }
    if {$time == $tb} { return [expr {double([lindex $x end])}] }
    return [Lerp $t $x [Below $t $time] $time]
}

# worst kind cases -> {name value}: for kind min (a figure with a lower limit) the lowest value,
# for kind max (an upper limit) the highest; ties go to the first name in sorted (lsort) order,
# so the answer does not depend on the order of the dict. Non-numbers and nan are errors.
proc ::crobis::meas::worst {kind cases} {
    if {$kind ni {min max}} {
        return -code error "worst: kind must be min or max, got '$kind'"
    }
    if {[catch {dict size $cases} n] || $n == 0} {
        return -code error "worst: cases must be a non-empty dict name -> value"
    }
    set best ""
    set bestv ""
    foreach name [lsort [dict keys $cases]] {
        set v [dict get $cases $name]
        if {![string is double -strict $v] || [catch {expr {double($v)}} d]} {
            return -code error "worst: case '$name' has '$v', not a number"
        }
        if {$best eq "" || ($kind eq "min" && $d < $bestv) || ($kind eq "max" && $d > $bestv)} {
            set best $name
            set bestv $d
        }
    }
    return [list $best [dict get $cases $best]]
}

# drift t x t0a t1a t0b t1b -> mean over window b minus mean over window a.
proc ::crobis::meas::drift {t x t0a t1a t0b t1b} {
    return [expr {[mean $t $x $t0b $t1b] - [mean $t $x $t0a $t1a]}]
}

package provide crobis::meas 1.0
