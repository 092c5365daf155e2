# Crobis pce bench (a command bench): PCE, loss and VDC at -12.00 dBm into the rectifier pins.
# Definitions (architecture): P_in = mean of V(RFP,RFN) * I(RFP) over whole RF cycles, window edges
# interpolated, time step <= T/100; P_out = mean VDC^2 / 20 kohm over the same window; the source level
# is searched, each step a fresh run from 0 V, until P_in = -12.00 +- 0.05 dBm. Steady state: between two
# windows 3 us apart (at least three times the slowest bootstrap time constant, about 0.3 us) VDC moves
# < 0.1 % and each bootstrap node's mean < 1 mV (review R4; second review, case 4); a run that is not
# steady at the target level is run again from 0 V for twice as long (windows then end at 9 and 12 us,
# at most two doublings, to 24 us), and a run still not steady fails the bench rather than giving a figure.
# Prints pce_pct, loss_db, pin_dbm, vdc_v, steps, vdc_drift_pct, boot_drift_mv.
set here [file dirname [info script]]
source [file join $here lib.tcl]
source [file join $here .. meas meas.tcl]
namespace import ::crobis::meas::*

set target_dbm -12.00
set tol_db 0.05
set max_steps 8
set cycles 40          ;# window length in RF periods
set apart 3.0e-6       ;# distance between the two steady-state windows
set tstop 6.0e-6
set tstop_max 24.0e-6  ;# two doublings at most, for a corner whose bootstrap nodes settle slowly

set cfg [::crobis::bench::setup pce]
set f [dict get $cfg f]
set band [dict get $cfg band]
set boot {gn1 gn2 gp1 gp2 vbn vbp}
set saved [list v(rfp) v(rfn) i(vip) v(vdc)]
foreach n $boot { lappend saved v(xdut.xcore.xrect.$n) }
lappend saved v(xdut.xcore.xbank.vsw)

proc level {vs} {
    global f band tstop saved cycles apart boot step
    set tmax [expr {1.0 / ($f * 100.0)}]
    set body [::crobis::bench::preamble "crobis pce: band $band, source $vs V peak"]
    append body "\nxlink SRCP RFN crobis_link vs=$vs f=$f\n[::crobis::bench::dut]"
    append body "\n.option method=gear reltol=1e-4\n.save [join $saved { }]"
    append body "\n.tran $tmax $tstop 0 $tmax"
    set raw [::crobis::bench::run step[incr step] $body]
    set d [readraw $raw]
    set t [vec $d time]
    lassign [window $t $f $cycles] t0 t1
    set pin [power $t [vec $d v(rfp)] [vec $d v(rfn)] [vec $d i(vip)] $t0 $t1]
    set vdc [vec $d v(vdc)]
    set pout [expr {[meanprod $t $vdc $vdc $t0 $t1] / 20.0e3}]
    lassign [window $t $f $cycles [expr {$t1 - $apart}]] a0 a1
    set vb [mean $t $vdc $t0 $t1]
    set dv [expr {100.0 * abs([drift $t $vdc $a0 $a1 $t0 $t1]) / $vb}]
    set db 0.0
    foreach n $boot {
        set x [vec $d v(xdut.xcore.xrect.$n)]
        set db [expr {max($db, 1e3 * abs([drift $t $x $a0 $a1 $t0 $t1]))}]
    }
    return [dict create vs $vs pin $pin pout $pout vdc $vb dv $dv db $db \
                pin_dbm [expr {10.0 * log10($pin / 1e-3)}]]
}

set step 0
# First guess: -12 dBm in plus about 2 dB of coil loss available, P_av = vs^2 / 400. Then a secant on
# P_in (dBm) against 20 log10(vs), which starts from a slope of 1 (P_in about as vs^2).
set vs [expr {sqrt(400.0 * 1e-3 * pow(10.0, ($target_dbm + 2.0) / 10.0))}]
set done 0
set prev {}
for {set i 0} {$i < $max_steps} {incr i} {
    set r [level $vs]
    set pdb [dict get $r pin_dbm]
    puts [format "step %d: vs = %.5f V, P_in = %.3f dBm, VDC = %.4f V" $step $vs $pdb [dict get $r vdc]]
    set err [expr {$target_dbm - $pdb}]
    if {abs($err) <= $tol_db} {
        if {[dict get $r dv] < 0.1 && [dict get $r db] < 1.0} { set done 1; break }
        if {$tstop >= $tstop_max} { set done 2; break }
        set tstop [expr {2.0 * $tstop}]
        puts [format "not steady (VDC %.3f %%, bootstrap %.2f mV): the same level again, %.0f us" \
            [dict get $r dv] [dict get $r db] [expr {$tstop * 1e6}]]
        set prev {}
        continue
    }
    set slope 1.0
    if {$prev ne {}} {
        lassign $prev pvs ppdb
        set dx [expr {20.0 * log10($vs / $pvs)}]
        if {abs($dx) > 1e-6} { set slope [expr {($pdb - $ppdb) / $dx}] }
        if {$slope < 0.3 || $slope > 3.0} { set slope 1.0 }
    }
    set prev [list $vs $pdb]
    set vs [expr {$vs * pow(10.0, $err / $slope / 20.0)}]
}
if {!$done} {
    puts stderr "pce: the search did not reach $target_dbm +- $tol_db dBm in $max_steps runs"
    exit 1
}
if {$done == 2} {
    puts stderr [format "pce: not steady: VDC moved %.3f %% and a bootstrap node %.2f mV between windows %.1f us apart" \
        [dict get $r dv] [dict get $r db] [expr {$apart * 1e6}]]
    exit 1
}
set pav [expr {[dict get $r vs] ** 2 / 400.0}]
::crobis::bench::say pce_pct [pce [dict get $r pout] [dict get $r pin]]
::crobis::bench::say loss_db [expr {10.0 * log10($pav / [dict get $r pin])}]
::crobis::bench::say pin_dbm [dict get $r pin_dbm]
::crobis::bench::say vdc_v [dict get $r vdc]
::crobis::bench::say steps $step
::crobis::bench::say vdc_drift_pct [dict get $r dv]
::crobis::bench::say boot_drift_mv [dict get $r db]
