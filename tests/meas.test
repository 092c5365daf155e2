# tcltest cases of crobis::meas (meas/meas.tcl) and its front end (meas/measure.tcl).
#
# Run from the project root: `tclsh tests/all.tcl` (or this file alone: `tclsh tests/meas.test`).
# The raw files are written at test time into build/tests/ by running the decks of tests/cases/
# with `ngspice -b`, one thread (.spiceinit there, SPICE_USERINIT_DIR pointing at it). A missing
# ngspice or a deck that fails makes every case that needs its raw file fail; nothing is skipped.

package require tcltest 2
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set Root [file dirname [file dirname [file normalize [info script]]]]
set Run [file join $Root build tests]
set Cases [file join $Root tests cases]
file mkdir $Run

# A library that does not load leaves its commands missing: every case then fails, none skips.
if {[catch {source [file join $Root meas meas.tcl]} err]} {
    puts "meas.test: meas/meas.tcl does not load: $err"
}
catch {namespace import ::crobis::meas::*}

set F 402e6                     ;# the decks' frequency
set T [expr {1.0 / $F}]         ;# its period

# ---------------------------------------------------------------------------------------------
# Helpers

# Runs tests/cases/DECK.sp once a process; errors (so the calling case fails) when it can't.
proc rundeck {deck} {
    global Run Cases
    variable Ran
    if {![info exists Ran($deck)]} {
        set Ran($deck) [RunDeck $deck]
    }
    if {$Ran($deck) ne ""} { error $Ran($deck) }
}

# Returns "" on success, else why the deck gave no raw file.
proc RunDeck {deck} {
    global Run Cases
    set src [file join $Cases $deck.sp]
    if {![file exists $src]} { return "no deck tests/cases/$deck.sp" }
    if {[auto_execok ngspice] eq ""} {
        return "ngspice is not on PATH: tests/cases/$deck.sp was not run"
    }
    set fh [open [file join $Run .spiceinit] w]
    puts $fh "* written by tests/meas.test: one thread per ngspice run\nset num_threads=1"
    close $fh
    file delete {*}[glob -nocomplain -directory $Run $deck.raw ${deck}_*.raw]
    set log [file join $Run $deck.log]
    set ::env(SPICE_USERINIT_DIR) $Run
    set here [pwd]
    cd $Run
    try {
        set rc [catch {exec ngspice -b $src < /dev/null > $log 2>@1} err]
    } finally {
        cd $here
    }
    set tail ""
    if {[file exists $log]} {
        set fh [open $log]
        set lines [split [read $fh] \n]
        close $fh
        set tail [join [lrange $lines end-6 end] "\n"]
        set bad [lsearch -all -inline -regexp $lines {^\s*(Error|ERROR)\M}]
        if {[llength $bad]} {
            return "ngspice reported errors on tests/cases/$deck.sp (build/tests/$deck.log):\
                [join [lrange $bad 0 3] {; }]"
        }
    }
    if {$rc} {
        return "ngspice failed on tests/cases/$deck.sp: $err\n$tail"
    }
    if {![file exists [file join $Run $deck.raw]]} {
        return "ngspice ran tests/cases/$deck.sp but wrote no $deck.raw (build/tests/$deck.log)"
    }
    return ""
}

# The path of a raw file written by DECK (FILE defaults to DECK.raw), the deck run first.
proc rawfile {deck {file ""}} {
    global Run
    rundeck $deck
    if {$file eq ""} { set file $deck.raw }
    return [file join $Run $file]
}

# "ok" when got is within rel (a fraction) of want, else a message saying by how much it misses.
proc within {got want rel} {
    set err [expr {($got - $want) / double($want)}]
    if {abs($err) <= $rel} { return ok }
    return [format "got %.9g, want %.9g within %g %%: off by %+.4f %%" \
        $got $want [expr {$rel * 100}] [expr {$err * 100}]]
}

# "ok" when msg matches the glob pattern, else both.
proc matches {msg pattern} {
    if {[string match $pattern $msg]} { return ok }
    return "message '$msg' does not match '$pattern'"
}

# The error message of a script, or "no error" when it succeeds.
proc errorof {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error (returned '$msg')"
}

# The largest time step inside [t0, t1].
proc maxstep {t t0 t1} {
    set m 0.0
    foreach a [lrange $t 0 end-1] b [lrange $t 1 end] {
        if {$b > $t0 && $a < $t1} { set m [expr {max($m, $b - $a)}] }
    }
    return $m
}

# The distance from `time` to the nearest sample, as a fraction of the local step.
proc offsample {t time} {
    set d 1.0
    foreach a [lrange $t 0 end-1] b [lrange $t 1 end] {
        if {$a <= $time && $time <= $b && $b > $a} {
            set d [expr {min($d, ($time - $a) / ($b - $a), ($b - $time) / ($b - $a))}]
        }
    }
    return $d
}

# Copies the first `bytes` bytes of file src to dst.
proc cutfile {src dst bytes} {
    set fh [open $src rb]
    set data [read $fh $bytes]
    close $fh
    set fh [open $dst wb]
    puts -nonewline $fh $data
    close $fh
}

# Writes src to dst less its header lines matching the regexp re.
proc dropheader {src dst re} {
    set fh [open $src rb]
    set data [read $fh]
    close $fh
    set at [string first "Binary:\n" $data]
    set head [string range $data 0 [expr {$at - 1}]]
    set keep [lsearch -all -inline -not -regexp [split $head \n] $re]
    set fh [open $dst wb]
    puts -nonewline $fh [join $keep \n][string range $data $at end]
    close $fh
}

# ---------------------------------------------------------------------------------------------
# 1. A sine into a resistor: 1 V peak, 402 MHz, 10 kohm -> 50 uW.

test meas-1.1 {sine into R: 50 uW within 0.1 % over 20 whole cycles, steps <= T/100} -body {
    set r [readraw [rawfile sine_r]]
    set t [vec $r time]
    lassign [window $t $F 20] t0 t1
    set step [maxstep $t $t0 $t1]
    if {$step > $T / 100 * (1 + 1e-9)} { error "deck steps $step s > T/100 in the window" }
    within [power $t [vec $r v(b)] {} [vec $r i(vam)] $t0 $t1] 50e-6 1e-3
} -result ok

test meas-1.2 {sine into R: 50 uW within 0.1 % with window edges between samples} -body {
    set r [readraw [rawfile sine_r]]
    set t [vec $r time]
    # end 0.37 of a step before the last sample: 20 whole cycles, neither edge on a sample
    set dt [expr {[lindex $t end] - [lindex $t end-1]}]
    lassign [window $t $F 20 [expr {[lindex $t end] - 0.37 * $dt}]] t0 t1
    foreach e [list $t0 $t1] {
        if {[offsample $t $e] < 0.05} { error "edge $e is within 5 % of a step from a sample" }
    }
    within [power $t [vec $r b] {} [vec $r i(vam)] $t0 $t1] 50e-6 1e-3
} -result ok

test meas-1.3 {sine into R: the ascii raw file gives the binary file's power} -body {
    set rb [readraw [rawfile sine_r]]
    set ra [readraw [rawfile sine_r sine_r_ascii.raw]]
    set out {}
    foreach r [list $rb $ra] {
        set t [vec $r time]
        lassign [window $t $F 20] t0 t1
        lappend out [power $t [vec $r b] {} [vec $r i(vam)] $t0 $t1]
    }
    lassign $out pb pa
    list [dict get $ra npoints] [expr {[dict get $ra npoints] == [dict get $rb npoints]}] \
        [within $pa 50e-6 1e-3] [within $pa $pb 1e-9]
} -match glob -result {* 1 ok ok}

test meas-1.4 {front end: measure.tcl power prints p_w = 50 uW, mean prints mean = 0.5 V} -body {
    set raw [rawfile sine_r]
    set tool [file join $Root meas measure.tcl]
    set p [exec [info nameofexecutable] $tool power $raw --vp v(b) --i i(vam) --f $F --cycles 20]
    set m [exec [info nameofexecutable] $tool mean $raw --x v(m) --f $F --cycles 20]
    if {![regexp {^p_w = (\S+)$} $p -> pw]} { error "power printed '$p'" }
    if {![regexp {^mean = (\S+)$} $m -> mv]} { error "mean printed '$m'" }
    list [within $pw 50e-6 1e-3] [within $mv 0.5 1e-4]
} -result {ok ok}

test meas-1.5 {front end: a vector that is not there exits 1 naming it} -body {
    set raw [rawfile sine_r]
    set tool [file join $Root meas measure.tcl]
    set rc [catch {exec [info nameofexecutable] $tool power $raw --vp v(nothere) --i i(vam) \
        --f $F --cycles 20} msg opts]
    list $rc [lindex [dict get $opts -errorcode] 0] [string match "*no vector 'v(nothere)'*" $msg]
} -result {1 CHILDSTATUS 1}

# ---------------------------------------------------------------------------------------------
# 2. Swapped nodes: a lossy two-port (P_in 50 uW, P_out 45 uW, 5 uW in Rs 1 kohm).

test meas-2.1 {swapping vp and vn negates the power (5 uW into Rs)} -body {
    set r [readraw [rawfile twoport]]
    set t [vec $r time]
    lassign [window $t $F 20] t0 t1
    set p [power $t [vec $r in] [vec $r out] [vec $r i(vin)] $t0 $t1]
    set q [power $t [vec $r out] [vec $r in] [vec $r i(vin)] $t0 $t1]
    list [within $p 5e-6 1e-3] [within $q -5e-6 1e-3] [within $q [expr {-$p}] 1e-12]
} -result {ok ok ok}

test meas-2.2 {swapping the current's sign negates the power; i(v1) of the source is -P_in} -body {
    set r [readraw [rawfile twoport]]
    set t [vec $r time]
    lassign [window $t $F 20] t0 t1
    set i [vec $r i(vin)]
    set p [power $t [vec $r in] {} $i $t0 $t1]
    set q [power $t [vec $r in] {} [lmap x $i {expr {-$x}}] $t0 $t1]
    # ngspice: i(v1) flows into v1's + terminal through the source, i.e. out of the circuit
    set s [power $t [vec $r in] {} [vec $r i(v1)] $t0 $t1]
    list [within $p 50e-6 1e-3] [within $q [expr {-$p}] 1e-12] [within $s -50e-6 1e-3]
} -result {ok ok ok}

test meas-2.3 {PCE of the two-port is 90 %; input and output exchanged gives 111 %} -body {
    set r [readraw [rawfile twoport]]
    set t [vec $r time]
    lassign [window $t $F 20] t0 t1
    set pin [power $t [vec $r in] {} [vec $r i(vin)] $t0 $t1]
    set pout [power $t [vec $r out] {} [vec $r i(vout)] $t0 $t1]
    set right [pce $pout $pin]
    set wrong [pce $pin $pout]
    list [within $pout 45e-6 1e-3] [within $right 90.0 1e-3] [within $wrong [expr {1e4 / 90}] 1e-3] \
        [expr {abs($wrong - $right) > 10}]
} -result {ok ok ok 1}

# ---------------------------------------------------------------------------------------------
# 3. Worst-case picks do not depend on the order given.

test meas-3.1 {worst min: the lowest, in either dict order} -body {
    set a {tt 72.5 ss 61.0 ff 80.2 sf 66.4}
    set b {sf 66.4 ff 80.2 ss 61.0 tt 72.5}
    list [worst min $a] [worst min $b]
} -result {{ss 61.0} {ss 61.0}}

test meas-3.2 {worst max: the highest, in either dict order, and not the min pick} -body {
    set a {tt 1.18 ss 1.24 ff 1.11}
    set b {ff 1.11 ss 1.24 tt 1.18}
    set mx [worst max $a]
    list $mx [worst max $b] [worst min $a] [worst min $b] [expr {$mx ne [worst min $a]}]
} -result {{ss 1.24} {ss 1.24} {ff 1.11} {ff 1.11} 1}

test meas-3.3 {worst: a tie goes to the first name in sorted order, whatever the dict order} -body {
    list [worst min {tt 5 ff 5 ss 7}] [worst min {ss 7 tt 5 ff 5}] \
        [worst max {b 9 a 9 c 1}] [worst max {c 1 a 9 b 9}] [worst min {x 2.0 y 2}]
} -result {{ff 5} {ff 5} {a 9} {a 9} {x 2.0}}

test meas-3.4 {worst: a non-number is an error naming the case} -body {
    errorof {worst min {tt 70 ss fail ff 80}}
} -result {worst: case 'ss' has 'fail', not a number}

test meas-3.5 {worst: nan is an error; so is a bad kind} -body {
    list [errorof {worst max {tt 70 ss nan}}] [errorof {worst max {tt 70 ss -NaN}}] \
        [errorof {worst lowest {tt 70}}]
} -result {{worst: case 'ss' has 'nan', not a number}\
    {worst: case 'ss' has '-NaN', not a number} {worst: kind must be min or max, got 'lowest'}}

# ---------------------------------------------------------------------------------------------
# 4. Broken raw files fail with clear errors naming the file.

test meas-4.1 {a binary raw file cut short: 'truncated: K of N points'} -body {
    set good [rawfile sine_r]
    set r [readraw $good]
    set n [dict get $r npoints]
    set nv [llength [dict get $r names]]
    set fh [open $good rb]; set data [read $fh]; close $fh
    set head [expr {[string first "Binary:\n" $data] + 8}]
    # 1000 whole points and 3 bytes of the next
    set cut [file join $Run cut_binary.raw]
    cutfile $good $cut [expr {$head + 1000 * 8 * $nv + 3}]
    matches [errorof {readraw $cut}] "readraw: $cut is truncated: 1000 of $n points*"
} -result ok

test meas-4.2 {an ascii raw file cut short: 'truncated: K of N points'} -body {
    set good [rawfile sine_r sine_r_ascii.raw]
    set n [dict get [readraw $good] npoints]
    set fh [open $good rb]; set data [read $fh]; close $fh
    # cut inside the second value of point 700: 700 whole points (0 .. 699) remain
    set at [string first "\n 700\t" $data]
    if {$at < 0} { error "no point 700 in $good" }
    set cut [file join $Run cut_ascii.raw]
    cutfile $good $cut [expr {[string first "\n\t" $data $at] + 6}]
    matches [errorof {readraw $cut}] "readraw: $cut is truncated: 700 of $n points"
} -result ok

test meas-4.3 {a missing raw file: the error names it} -body {
    set f [file join $Run no_such_file.raw]
    errorof {readraw $f}
} -result "readraw: no such file: [file join $Run no_such_file.raw]"

test meas-4.4 {a header without 'No. Points' or without 'Variables' is an error} -body {
    set good [rawfile sine_r]
    set a [file join $Run no_points.raw]
    set b [file join $Run no_variables.raw]
    dropheader $good $a {^No\. Points:}
    dropheader $good $b {^(Variables:|\t)}
    list [matches [errorof {readraw $a}] "readraw: $a: header has no 'No. Points' line"] \
        [matches [errorof {readraw $b}] "readraw: $b: header has no 'Variables' line"]
} -result {ok ok}

test meas-4.5 {a vector that isn't there: the error names it and lists some that are} -body {
    set f [rawfile sine_r]
    set r [readraw $f {v(b)}]
    list [matches [errorof {readraw $f {v(b) v(zz)}}] \
            "readraw: $f has no vector 'v(zz)'; it has: time, v(src), v(b), v(m), i(vam), i(v1)"] \
        [matches [errorof {vec $r v(src)}] "vec: no vector 'v(src)' in $f (the file has it*"] \
        [matches [errorof {vec $r q}] "vec: no vector 'q' in $f; loaded: time, v(b)"]
} -result {ok ok ok}

test meas-4.6 {complex data (an AC analysis) is refused, saying so} -body {
    set f [rawfile ac_complex]
    matches [errorof {readraw $f}] "readraw: $f holds complex data*only real data*"
} -result ok

test meas-4.7 {vec accepts v(x) or x, i(v) or v#branch, in any case} -body {
    set r [readraw [rawfile sine_r]]
    list [expr {[vec $r V(B)] eq [vec $r b]}] [expr {[vec $r I(VAM)] eq [vec $r vam#branch]}] \
        [dict get $r names]
} -result {1 1 {time v(src) v(b) v(m) i(vam) i(v1)}}

# ---------------------------------------------------------------------------------------------
# 5. A sine into R parallel C: real power 50 uW under a current 12.6x reactive (review R11).

test meas-5.1 {sine into RC: real power 50 uW within 0.2 %, the current mostly reactive} -body {
    set r [readraw [rawfile sine_rc]]
    set t [vec $r time]
    lassign [window $t $F 20] t0 t1
    set step [maxstep $t $t0 $t1]
    if {$step > $T / 100 * (1 + 1e-9)} { error "deck steps $step s > T/100 in the window" }
    set i [vec $r i(vam)]
    # the resistor's own current peaks at 1 V / 10 kohm = 0.1 mA; the pin current at ~1.27 mA
    set ratio [expr {[peak $t $i $t0 $t1] / 1e-4}]
    list [within [power $t [vec $r p] {} $i $t0 $t1] 50e-6 2e-3] [expr {$ratio > 10}]
} -result {ok 1}

test meas-5.2 {sine into RC: a 20.25-cycle window is visibly off; 20 whole cycles are not} -body {
    set r [readraw [rawfile sine_rc]]
    set t [vec $r time]
    set v [vec $r p]
    set i [vec $r i(vam)]
    set t1 [lindex $t end]
    set whole [power $t $v {} $i [expr {$t1 - 20 * $T}] $t1]
    set part [power $t $v {} $i [expr {$t1 - 20.25 * $T}] $t1]
    # the quarter cycle of reactive power is not cancelled: about 10 % of 50 uW here
    list [within $whole 50e-6 2e-3] [expr {abs($part / 50e-6 - 1) > 0.01}]
} -result {ok 1}

test meas-5.3 {sine into RC: whole cycles with edges between samples stay within 0.2 %} -body {
    set r [readraw [rawfile sine_rc]]
    set t [vec $r time]
    set out {}
    foreach back {0.13 0.5 0.81 3.4} {
        set dt [expr {[lindex $t end] - [lindex $t end-1]}]
        lassign [window $t $F 20 [expr {[lindex $t end] - $back * $dt}]] t0 t1
        lappend out [within [power $t [vec $r p] {} [vec $r i(vam)] $t0 $t1] 50e-6 2e-3]
    }
    set out
} -result {ok ok ok ok}

# ---------------------------------------------------------------------------------------------
# 6. The helpers on small lists with known answers (no ngspice).

test meas-6.1 {window: the last N whole periods, ending at tend or at the last point} -body {
    set t [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$k * 10e-9}}]
    lassign [window $t 100e6 3] a b
    lassign [window $t 100e6 2 50e-9] c d
    list [format %.6g $a] [format %.6g $b] [format %.6g $c] [format %.6g $d] \
        [matches [errorof {window $t 100e6 11}] "window: 11 cycles*outside the data*"] \
        [matches [errorof {window $t 100e6 2.5}] "window: ncycles must be a whole number*"]
} -result {7e-08 1e-07 3e-08 5e-08 ok ok}

test meas-6.2 {mean: trapezoids on non-uniform steps, edges interpolated not snapped} -body {
    set t {0 0.1 0.15 0.5 0.9 1.0}
    set x [lmap tk $t {expr {3 * $tk + 1}}]
    # x is linear, so the mean over [0.12, 0.77] is x at the window's middle, exactly
    set m [mean $t $x 0.12 0.77]
    # a step: 0 until 1, a ramp to 1 at 2; [0.5, 2.25] holds 0.75 of area over 1.75
    set s [mean {0 1 2 3} {0 0 1 1} 0.5 2.25]
    list [within $m [expr {3 * 0.445 + 1}] 1e-12] [within $s [expr {0.75 / 1.75}] 1e-12]
} -result {ok ok}

test meas-6.3 {meanprod: the product at every sample and at interpolated edges} -body {
    # a*b = 3 4 3 at the samples; at 0.5: 1.5 * 2.5 = 3.75; mean over [0.5, 2] = 5.4375 / 1.5
    set m [meanprod {0 1 2} {1 2 3} {3 2 1} 0.5 2]
    # one segment only: both edges inside it
    set n [meanprod {0 1} {0 2} {1 1} 0.25 0.75]
    list [within $m 3.625 1e-12] [within $n 1.0 1e-12]
} -result {ok ok}

test meas-6.4 {mean and power: a window outside the data or empty is an error} -body {
    list [matches [errorof {mean {0 1 2} {1 1 1} -0.5 1}] "mean: window*is not inside the data*"] \
        [matches [errorof {mean {0 1 2} {1 1 1} 1 2.5}] "mean: window*is not inside the data*"] \
        [matches [errorof {mean {0 1 2} {1 1 1} 1 1}] "mean: empty window*"] \
        [matches [errorof {power {0 1 2} {1 1 1} {0 0} {1 1 1} 0 2}] "power: a value list has 2*"]
} -result {ok ok ok ok}

test meas-6.5 {peak and minimum: edges interpolated} -body {
    set t {0 1 2 3}
    set x {0 10 0 -10}
    list [peak $t $x 1.5 3] [peak $t $x 0 3] [minimum $t $x 0 2.5] [minimum $t $x 0.2 0.9]
} -result {5.0 10 -5.0 2.0}

test meas-6.6 {cross: rise, fall, either, after, never} -body {
    set t {0 1 2 3 4}
    set x {0 1 0 -1 0}
    list [cross $t $x 0.5 rise] [cross $t $x 0.5 fall] [cross $t $x -0.5] \
        [cross $t $x 0.5 rise 1] [cross $t $x -0.5 rise 1] [cross $t $x 2] \
        [cross $t $x 0.5 fall 1.5] [cross $t $x 0.5 either 1.6] [cross $t $x 0 fall] \
        [cross {0 1} {0 1} 0 rise]
} -result {0.5 1.5 2.5 {} 3.5 {} 1.5 {} 2.0 {}}

test meas-6.7 {valueat: interpolated; outside the data is an error} -body {
    set t {0 1 2 3}
    set x {0 10 0 -10}
    list [valueat $t $x 2.5] [valueat $t $x 3] [valueat $t $x 0] \
        [matches [errorof {valueat $t $x 3.5}] "valueat: time 3.5 is outside the data*"]
} -result {-5.0 -10.0 0.0 ok}

test meas-6.8 {drift: mean over window b minus mean over window a} -body {
    set t {0 1 2 3 4}
    set x {0 1 2 3 4}
    list [drift $t $x 0 1 3 4] [drift $t $x 3 4 0 1]
} -result {3.0 -3.0}

test meas-6.9 {pce and vcr in percent; pin <= 0 and vpeak <= 0 are errors} -body {
    list [within [pce 45e-6 50e-6] 90.0 1e-12] [within [vcr 0.8 1.0] 80.0 1e-12] \
        [matches [errorof {pce 1e-6 0}] "pce: pin must be > 0*"] \
        [matches [errorof {pce 1e-6 -2e-6}] "pce: pin must be > 0*"] \
        [matches [errorof {vcr 0.8 0}] "vcr: vpeak must be > 0*"]
} -result {ok ok ok ok ok}

# ---------------------------------------------------------------------------------------------
# 7. Speed: about 300,000 points x 8 vectors, binary.

test meas-7.1 {readraw reads 300,000 points x 8 vectors in under 5 s} -body {
    set f [rawfile long]
    set us [lindex [time {set r [readraw $f]}] 0]
    puts "meas-7.1: [dict get $r npoints] points x [llength [dict get $r names]] vectors\
        read in [format %.2f [expr {$us / 1e6}]] s"
    list [expr {[dict get $r npoints] >= 300000}] [llength [dict get $r names]] \
        [llength [vec $r i(vam)]] [expr {$us < 5e6}]
} -match glob -result {1 8 30000* 1}

cleanupTests
