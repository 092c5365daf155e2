set here [file dirname [info script]]
source [file join $here lib.tcl]
source [file join $here .. meas meas.tcl]
namespace import ::crobis::meas::*

set target_dbm -12.00
set tol_db 0.05
set tol_search 0.02
set max_steps 8
set cycles 40
set apart 3.0e-6
# From a cold start the limiter winds up and holds VDC low for about 3 us at fast_hot (R12), so only the
# first search run is cold and every later run starts warm at the VDC of the run before. A warm run's VDC
# settles within about 1.5 us (fast_hot band 0: 0.8968 V at 1.25 us, 0.8965 V from 1.5 to 6 us), but the
# bootstrap nodes ring up again with the tank in every run (slow_cold: gp1 3.8 mV from its final mean at
# 1.5 us, 0.1 mV at 3 us), so the long run stays 6 us.
# A long run that is not steady between windows 3 us apart is run again for twice as long.
set tshort 1.5e-6
set tlong 6.0e-6
set tlong_max 24.0e-6
# make pce-long: one 100 us steady run (--at tlong_us=100, R4)
if {[info exists ::env(SIGNOFF_TLONG_US)]} {
    set tlong [expr {$::env(SIGNOFF_TLONG_US) * 1e-6}]
    set tlong_max $tlong
}

set cfg [::crobis::bench::setup pce]
set f [dict get $cfg f]
set band [dict get $cfg band]
set rl [dict get $cfg rl]
set boot {gn1 gn2 gp1 gp2 vbn vbp}
set rail [::crobis::bench::core_net xbank.vsw]
set saved [list v(rfp) v(rfn) i(vip) v(vdc) v($rail)]
foreach n $boot { lappend saved v([::crobis::bench::core_net xrect.$n]) }

# A run with a VDC is a warm run: the operating point holds VDC there, so the limiter's and detector's
# bias nodes start settled, and only the RF-driven nodes ring up.
proc level {vs tstop {vdc0 {}}} {
    global f band rl saved cycles apart boot step rail
    set tmax [expr {1.0 / ($f * 100.0)}]
    set body [::crobis::bench::preamble "crobis pce: band $band, source $vs V peak"]
    append body "\nxlink SRCP RFN crobis_link vs=$vs f=$f\n[::crobis::bench::dut]"
    append body "\n.option method=gear reltol=1e-4\n.save [join $saved { }]"
    if {$vdc0 ne {}} { append body "\n.ic v(vdc)=$vdc0" }
    append body "\n.tran $tmax $tstop 0 $tmax"
    set raw [::crobis::bench::run step[incr step] $body]
    set d [readraw $raw]
    set t [vec $d time]
    lassign [window $t $f $cycles] t0 t1
    set pin [power $t [vec $d v(rfp)] [vec $d v(rfn)] [vec $d i(vip)] $t0 $t1]
    set vdc [vec $d v(vdc)]
    set pout [expr {[meanprod $t $vdc $vdc $t0 $t1] / $rl}]
    set vb [mean $t $vdc $t0 $t1]
    set r [dict create vdc0 $vdc0 vs $vs pin $pin pout $pout vdc $vb pin_dbm [expr {10.0 * log10($pin / 1e-3)}] \
        vsw [mean $t [vec $d v($rail)] $t0 $t1]]
    if {$t1 - $apart < $cycles / $f} { return $r }

    # steady state against the window 3 us earlier
    lassign [window $t $f $cycles [expr {$t1 - $apart}]] a0 a1
    dict set r dv [expr {100.0 * abs([drift $t $vdc $a0 $a1 $t0 $t1]) / $vb}]
    set db 0.0
    foreach n $boot {
        set x [vec $d v([::crobis::bench::core_net xrect.$n])]
        set db [expr {max($db, 1e3 * abs([drift $t $x $a0 $a1 $t0 $t1]))}]
    }
    dict set r db $db
    return $r
}

proc report {r tstop} {
    global step
    set from [expr {[dict get $r vdc0] eq {} ? "cold" : "warm from [dict get $r vdc0] V"}]
    puts [format "step %d (%.1f us, %s): vs = %.5f V, P_in = %.3f dBm, VDC = %.4f V" $step [expr {$tstop * 1e6}] \
        $from [dict get $r vs] [dict get $r pin_dbm] [dict get $r vdc]]
}

# next source level: a secant on P_in (dBm) against 20 log10(vs), from a slope of 1 (P_in about as vs^2)
proc slope {vs pdb prev} {
    if {$prev eq {}} { return 1.0 }
    lassign $prev pvs ppdb
    set dx [expr {20.0 * log10($vs / $pvs)}]
    if {abs($dx) < 1e-6} { return 1.0 }
    set m [expr {($pdb - $ppdb) / $dx}]
    return [expr {$m < 0.3 || $m > 3.0 ? 1.0 : $m}]
}

proc predict {vs pdb m} {
    global target_dbm
    return [expr {$vs * pow(10.0, ($target_dbm - $pdb) / $m / 20.0)}]
}

set step 0

# search: -12 dBm in plus about 2 dB of coil loss available (P_av = vs^2 / 400) as the first guess
set vs [expr {sqrt(400.0 * 1e-3 * pow(10.0, ($target_dbm + 2.0) / 10.0))}]
set prev {}
set m 1.0
set landed 0
set vwarm {}
for {set i 0} {$i < $max_steps} {incr i} {
    set r [level $vs $tshort $vwarm]
    set vwarm [format %.4f [dict get $r vdc]]
    report $r $tshort
    set pdb [dict get $r pin_dbm]
    if {abs($target_dbm - $pdb) <= $tol_search} { set landed 1; break }
    set m [slope $vs $pdb $prev]
    set prev [list $vs $pdb]
    set vs [predict $vs $pdb $m]
    # two short runs give the secant, and its prediction is the long run's level
    if {$i >= 1 && $m != 1.0} { set landed 1; break }
}
if {!$landed} {
    puts stderr "pce: the search did not reach $target_dbm +- $tol_search dBm in $max_steps short runs"
    exit 1
}

# the long run at the landed level; a run off the target moves once by the search's slope, and a run
# that is not steady doubles
set tstop $tlong
set moved 0
while 1 {
    set r [level $vs $tstop $vwarm]
    report $r $tstop
    set pdb [dict get $r pin_dbm]
    set off [expr {abs($target_dbm - $pdb) > $tol_db}]
    set steady [expr {[dict get $r dv] < 0.1 && [dict get $r db] < 1.0}]
    if {!$off && $steady} break
    if {$off} {
        if {$moved} {
            puts stderr [format "pce: the long run at vs = %.5f V gave %.3f dBm, outside %.2f +- %.2f dBm" \
                $vs $pdb $target_dbm $tol_db]
            exit 1
        }
        set moved 1
        set vs [predict $vs $pdb $m]
    }
    if {!$steady} {
        if {$tstop >= $tlong_max} {
            puts stderr [format "pce: not steady: VDC moved %.3f %% and a bootstrap node %.2f mV between windows %.1f us apart" \
                [dict get $r dv] [dict get $r db] [expr {$apart * 1e6}]]
            exit 1
        }
        set tstop [expr {2.0 * $tstop}]
        puts [format "not steady (VDC %.3f %%, bootstrap %.2f mV): %.0f us" [dict get $r dv] [dict get $r db] [expr {$tstop * 1e6}]]
    }
}

set pav [expr {[dict get $r vs] ** 2 / 400.0}]
::crobis::bench::say pce_pct [pce [dict get $r pout] [dict get $r pin]]
::crobis::bench::say loss_db [expr {10.0 * log10($pav / [dict get $r pin])}]
::crobis::bench::say pin_dbm [dict get $r pin_dbm]
::crobis::bench::say vdc_v [dict get $r vdc]
::crobis::bench::say vsw_v [dict get $r vsw]
::crobis::bench::say steps $step
::crobis::bench::say long_us [expr {$tstop * 1e6}]
::crobis::bench::say vdc_drift_pct [dict get $r dv]
::crobis::bench::say boot_drift_mv [dict get $r db]
