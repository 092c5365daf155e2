set here [file dirname [info script]]
source [file join $here lib.tcl]
source [file join $here .. meas meas.tcl]
source [file join $here .. model fit.tcl]
namespace import ::crobis::meas::*

set cfg [::crobis::bench::setup model]
set f [dict get $cfg f]
set band [dict get $cfg band]
if {[dict get $cfg rl] != 20.0e3} { error "model: the fit and the model take the 20 kohm load, not rl = [dict get $cfg rl] ohm" }
set dir [dict get $cfg dir]
set root $::crobis::bench::root
set say ::crobis::bench::say

# Fit levels: available power below the -12 dBm point (about -9.8 dBm available), since above it VDC
# reaches the limiter's clip (tt band 0: 1.065 V at -8.5 dBm), and above -14.5 dBm, where band 0
# collapses (tt: 38 mV warm from 0.5 V, 0.125 V into 13.3 kohm). Each level runs into 20 kohm, then into
# 20 kohm || 100 kohm for the Thevenin source and the load step's time constant: a heavier step pulls
# VDC down far enough to detune band 0 (tt, -12.5 dBm: 0.685 V into 20 kohm, 0.513 V into 13.3 kohm).
# One warm-started run holds all six segments, stepping down.
set levels {-10.5 -11.5 -12.5}
set r_extra 100.0e3
set first 0.8e-6
set segment 0.4e-6
set cycles 40
set vdc_start 0.85
set target_dbm -12.0
set tcheck 1.2e-6

proc peak_of {dbm} { return [expr {sqrt(400.0 * 1e-3 * pow(10.0, $dbm / 10.0))}] }

# cosine and sine parts of x at f over [t0, t1]
proc phasor {t x t0 t1} {
    global f
    set w [expr {2.0 * acos(-1.0) * $f}]
    set c [lmap tk $t {expr {cos($w * $tk)}}]
    set s [lmap tk $t {expr {sin($w * $tk)}}]
    return [list [expr {2.0 * [meanprod $t $x $c $t0 $t1]}] [expr {-2.0 * [meanprod $t $x $s $t0 $t1]}]]
}

# detector: static thresholds, as bench/por_static.sp takes them
# read against the point index, since the sweep down runs backwards
foreach {name sweep edge} {vrise "0.15 1.2 0.5m" rise vfall "1.2 0.15 -0.5m" fall} {
    set body [::crobis::bench::preamble "crobis model: detector, $name"]
    append body "\nVvdc vdc 0 0\nxpor vdc pgood 0 crobis_por\nCPG pgood 0 50f"
    append body "\n.option method=gear reltol=1e-4\n.save v(vdc) v(pgood)\n.dc Vvdc $sweep"
    set d [readraw [::crobis::bench::run detector_$name $body]]
    set vv [vec $d v(vdc)]
    set k {}
    for {set i 0} {$i < [llength $vv]} {incr i} { lappend k $i }
    set on [lmap p [vec $d v(pgood)] v $vv {expr {$v >= 0.2 ? $p - 0.5 * $v : -1.0}}]
    set at [cross $k $on 0.0 $edge]
    if {$at eq ""} {
        puts stderr "model: PGOOD has no $edge on the detector's DC sweep ($sweep)"
        exit 1
    }
    set $name [valueat $k $vv $at]
}

# limiter: crobis_lim alone, VDC swept. It snaps on (tt: from 0.2 uA to 1 mA within 0.5 mV), so its
# 1 uA point is the clip.
set body [::crobis::bench::preamble "crobis model: limiter dc"]
append body "\nVF vf 0 1.0\nVM vf v1 0\nxlim v1 0 crobis_lim"
append body "\n.option method=gear reltol=1e-4\n.save v(v1) i(vm)\n.dc VF 0.5 1.4 0.5m"
set d [readraw [::crobis::bench::run limiter $body]]
set vl [vec $d v(v1)]
set il [vec $d i(vm)]
set vclip [lindex [lmap v $vl i $il {expr {$i >= 1e-6 ? $v : [continue]}}] 0]
if {$vclip eq ""} {
    puts stderr "model: the limiter does not reach 1 uA below 1.4 V"
    exit 1
}

# the fit run: three levels, each into two loads
set amps [lmap p $levels {peak_of $p}]
lassign $amps a1 a2 a3
set ends {}
set tk 0.0
foreach k {0 1 2 3 4 5} {
    set tk [expr {$tk + ($k == 0 ? $first : $segment)}]
    lappend ends $tk
}
set pwl "0 0"
foreach k {0 2 4} {
    set ts [lindex $ends $k]
    set te [lindex $ends $k+1]
    append pwl " $ts 0 [expr {$ts + 1e-9}] 1 $te 1 [expr {$te + 1e-9}] 0"
}
set tmax [expr {1.0 / ($f * 100.0)}]
set body [::crobis::bench::preamble "crobis model: fit run, band $band"]
append body "\nxlink SRCP RFN crobis_link vs=$a1 f=$f vs2=$a2 tstep=[lindex $ends 1] vs3=$a3 tstep3=[lindex $ends 3]"
append body "\n[::crobis::bench::dut]\nVsw lsw 0 pwl($pwl)\nBextra VDC 0 i = v(VDC) / $r_extra * v(lsw)"
append body "\n.option method=gear reltol=1e-4\n.save v(rfp) v(rfn) i(vip) v(vdc)"
append body "\n.ic v(vdc)=$vdc_start\n.tran $tmax [lindex $ends end] 0 $tmax"
set d [readraw [::crobis::bench::run fit $body]]
set t [vec $d time]
set vd [vec $d v(vdc)]
set vin [lmap p [vec $d v(rfp)] n [vec $d v(rfn)] {expr {$p - $n}}]
set iin [vec $d i(vip)]

set r_both [expr {20.0e3 * $r_extra / (20.0e3 + $r_extra)}]
set period [expr {1.0 / $f}]
set drift 0.0
foreach level {0 1 2} a $amps {
    set seg {}
    foreach k [list [expr {2 * $level}] [expr {2 * $level + 1}]] r [list 20.0e3 $r_both] {
        set te [lindex $ends $k]
        lassign [window $t $f $cycles $te] t0 t1
        lassign [window $t $f $cycles $t0] b0 b1
        set v [mean $t $vd $t0 $t1]
        set drift [expr {max($drift, 100.0 * abs($v - [mean $t $vd $b0 $b1]) / $v)}]
        if {$v < 0.3 || $v > $vclip - 0.02} {
            puts stderr [format "model: VDC %.4f V at vs = %.5f V into %.0f ohm, outside the fit's 0.3 V to the clip less 20 mV" $v $a $r]
            exit 1
        }
        lappend seg [dict create v $v i [expr {$v / $r}] t0 $t0 t1 $t1]
    }
    lassign $seg high low
    if {[catch {::crobis::fit::thevenin [list [dict get $high i] [dict get $low i]] \
            [list [dict get $high v] [dict get $low v]]} thevenin]} {
        puts stderr [format "model: at vs = %.5f V VDC falls from %.4f V into 20 kohm to %.4f V into %.0f ohm, faster than a Thevenin source can (%s)" \
            $a [dict get $high v] [dict get $low v] $r_both $thevenin]
        exit 1
    }
    lassign $thevenin voc rout

    # input admittance and power into 20 kohm
    set t0 [dict get $high t0]
    set t1 [dict get $high t1]
    lassign [::crobis::fit::admittance {*}[phasor $t $vin $t0 $t1] {*}[phasor $t $iin $t0 $t1]] g b
    set pin [power $t [vec $d v(rfp)] [vec $d v(rfn)] $iin $t0 $t1]

    # load step: cycle means of VDC settling to the lighter load's level
    set ts [lindex $ends [expr {2 * $level}]]
    set cs {}
    set cv {}
    for {set c 0} {$ts + ($c + 1) * $period <= [dict get $low t0]} {incr c} {
        set c0 [expr {$ts + $c * $period}]
        lappend cs [expr {$c0 + 0.5 * $period}]
        lappend cv [mean $t $vd $c0 [expr {$c0 + $period}]]
    }
    set tau [::crobis::fit::decay $cs $cv [dict get $low v]]
    set cout [expr {$tau * ($rout + $r_both) / ($rout * $r_both) - 1.0e-12}]

    foreach name {voc rout g b pin tau cout} { lappend fit($name) [set $name] }
    puts [format "level %d: vs = %.5f V, VDC %.4f / %.4f V, V_oc = %.4f V, R_out = %.0f ohm, G = %.4g S, B = %.4g S, P_in = %.3f dBm, tau = %.1f ns" \
        $level $a [dict get $high v] [dict get $low v] $voc $rout $g $b [expr {10.0 * log10($pin / 1e-3)}] [expr {$tau * 1e9}]]
}

# V_oc and R_out as powers of the source peak: lines through their logarithms
set logs [lmap a $amps {expr {log($a)}}]
lassign [::crobis::fit::line $logs [lmap x $fit(voc) {expr {log($x)}}] 3] voc1 voc0
lassign [::crobis::fit::line $logs [lmap x $fit(rout) {expr {log($x)}}] 3] rout1 rout0
set voc0 [expr {exp($voc0)}]
set rout0 [expr {exp($rout0)}]
lassign [::crobis::fit::line $amps $fit(g) 3] gin1 gin0
lassign [::crobis::fit::line $amps $fit(b) 3] bin1 bin0
set cout [expr {([tcl::mathop::+ {*}$fit(cout)]) / 3.0}]

set params [file join $dir crobis_rnm.params]
set fh [open $params w]
puts $fh "# crobis_rnm parameters, written by bench/model.tcl: corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {tt (by hand)}}], band $band"
puts $fh "# fit levels [join $levels {, }] dBm available; band name value"
foreach name {voc0 voc1 rout0 rout1 gin0 gin1 bin0 bin1 cout vclip vrise vfall} {
    puts $fh [format "%d %-9s %.9g" $band $name [set $name]]
}
close $fh

# the model under Icarus
set sim [file join $dir run_crobis_rnm]
exec iverilog -g2012 -o $sim [file join $root model crobis_rnm.sv] [file join $root model run_crobis_rnm.sv]
set out [exec vvp -n $sim +crobis_params=$params +band=$band]
set sweep_dbm {}
set sweep_pce {}
set point {}
foreach line [split $out \n] {
    switch -- [lindex $line 0] {
        sweep {
            lassign $line - dbm vs pin pout vdc
            lappend sweep_dbm $dbm
            lappend sweep_pce [expr {$pin > 0 ? 100.0 * $pout / $pin : 0.0}]
        }
        point { set point [lrange $line 1 end] }
    }
}
if {$point eq ""} {
    puts stderr "model: the Icarus run gave no -12 dBm point:\n$out"
    exit 1
}
lassign $point vs_model pin_model pout_model vdc_model

# a fit that puts the point far from its own levels has not described the macro, and a check run there
# would judge the model on a point it was never fitted near
if {$vs_model < 0.5 * $a3 || $vs_model > 2.0 * $a1} {
    puts stderr [format "model: the model puts the -12 dBm point at vs = %.4g V, outside half to twice the fit levels (%.5f to %.5f V), so the fit is not used" \
        $vs_model $a3 $a1]
    exit 1
}

# one transistor run at the model's level, warm from the model's VDC but below the clip, since a
# start at the clip snaps the limiter on and it winds up (tt band 1: VDC 0.84 V and still falling)
set vdc_warm [expr {min($vdc_model, $vclip - 0.05)}]
set body [::crobis::bench::preamble "crobis model: check at the model's -12 dBm level, band $band"]
append body "\nxlink SRCP RFN crobis_link vs=$vs_model f=$f\n[::crobis::bench::dut]"
append body "\n.option method=gear reltol=1e-4\n.save v(rfp) v(rfn) i(vip) v(vdc)"
append body "\n.ic v(vdc)=[format %.4f $vdc_warm]\n.tran $tmax $tcheck 0 $tmax"
set d [readraw [::crobis::bench::run check $body]]
set t [vec $d time]
set vd [vec $d v(vdc)]
lassign [window $t $f $cycles] t0 t1
lassign [window $t $f $cycles [expr {$t1 - 0.3e-6}]] b0 b1
set pin [power $t [vec $d v(rfp)] [vec $d v(rfn)] [vec $d i(vip)] $t0 $t1]
set pout [expr {[meanprod $t $vd $vd $t0 $t1] / 20.0e3}]
set vdc [mean $t $vd $t0 $t1]
set pce_model [pce $pout_model $pin_model]
set pce_check [pce $pout $pin]

$say pce_err_pp [expr {abs($pce_model - $pce_check)}]
if {[catch {::crobis::fit::span $sweep_dbm $sweep_pce 30.0} range]} {
    puts "model: no range: $range"
} else {
    $say range_db $range
}
$say model_pce_pct $pce_model
$say pce_pct $pce_check
$say vs_v $vs_model
$say pin_dbm [expr {10.0 * log10($pin / 1e-3)}]
$say model_vdc_v $vdc_model
$say vdc_v $vdc
$say check_drift_pct [expr {100.0 * abs($vdc - [mean $t $vd $b0 $b1]) / $vdc}]
$say fit_drift_pct $drift
foreach name {voc0 voc1 rout0 rout1 gin0 gin1 bin0 bin1} { $say $name [set $name] }
$say cout_pf [expr {$cout * 1e12}]
$say vclip_v $vclip
$say vrise_v $vrise
$say vfall_v $vfall
