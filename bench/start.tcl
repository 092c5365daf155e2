set here [file dirname [info script]]
source [file join $here lib.tcl]
source [file join $here .. meas meas.tcl]
namespace import ::crobis::meas::*

set cfg [::crobis::bench::setup start]
set f [dict get $cfg f]
set band [dict get $cfg band]
# available power: -12 dBm, or the crossings' low drive (--at pav_dbm=-20)
set pav_dbm [expr {[info exists ::env(SIGNOFF_PAV_DBM)] ? $::env(SIGNOFF_PAV_DBM) : -12.0}]
set vs [expr {sqrt(400.0 * 1e-3 * pow(10.0, $pav_dbm / 10.0))}]
set tstop 3.0e-6
set tmax [expr {1.0 / ($f * 100.0)}]
set swg [::crobis::bench::core_net xbank.swg]
set vsw [::crobis::bench::core_net xbank.vsw]

proc deck {tag init {more {}}} {
    global f band vs tstop tmax swg vsw
    set body [::crobis::bench::preamble "crobis start: band $band, $tag"]
    append body "\nxlink SRCP RFN crobis_link vs=$vs f=$f\n[::crobis::bench::dut]"
    append body "\n.option method=gear reltol=1e-4\n.save [join [list v(vdc) v(pgood) v($swg) v($vsw) {*}$more]]\n$init"
    return $body
}
# Warm: VDC held at 1.0 V for the operating point, then released. Its pin voltage and current give P_in.
set warm [readraw [::crobis::bench::run warm [deck warm ".ic v(vdc)=1.0\n.tran $tmax $tstop 0 $tmax" "v(rfp) v(rfn) i(vip)"]]]
# Cold: uic with no initial conditions starts every node at 0 V.
set cold [readraw [::crobis::bench::run cold [deck cold ".tran $tmax $tstop 0 $tmax uic"]]]

set tw [vec $warm time]
lassign [window $tw $f 40] a b
set vwarm [mean $tw [vec $warm v(vdc)] $a $b]
set pin_warm [power $tw [vec $warm v(rfp)] [vec $warm v(rfn)] [vec $warm i(vip)] $a $b]
set pout_warm [expr {[meanprod $tw [vec $warm v(vdc)] [vec $warm v(vdc)] $a $b] / [dict get $cfg rl]}]
set tc [vec $cold time]
set vc [vec $cold v(vdc)]
lassign [window $tc $f 40] a b
set vcold [mean $tc $vc $a $b]
set t90 [cross $tc $vc [expr {0.9 * $vwarm}] rise]
# a start that never reaches 90 % prints no t90, so row start fails there, and the other figures still tell
if {$t90 eq ""} {
    puts [format "start: VDC never reached 90 %% of the warm run's %.4f V (cold run ends at %.4f V)" $vwarm $vcold]
} else {
    ::crobis::bench::say t90_ns [expr {$t90 * 1e9}]
}
::crobis::bench::say final_match_pct [expr {100.0 * abs($vcold - $vwarm) / $vwarm}]
::crobis::bench::say vdc_final_v $vwarm
# PGOOD is asserted while V(PGOOD) > 0.5 V(VDC), judged where VDC >= 0.2 V.
set pgvdc ""
set early 0.0
set tp [lindex $tc 0]
foreach t $tc x $vc y [vec $cold v(pgood)] {
    set on [expr {$x >= 0.2 && $y > 0.5 * $x}]
    if {$on && $pgvdc eq ""} { set pgvdc $x }
    if {$on && $x < 0.52} { set early [expr {$early + $t - $tp}] }
    set tp $t
}
::crobis::bench::say pgood_early_ns [expr {$early * 1e9}]
set gate [vec $cold v($swg)]
::crobis::bench::say vswg_v [mean $tc $gate $a $b]
::crobis::bench::say vswg_max_v [tcl::mathfunc::max {*}$gate]
::crobis::bench::say vsw_max_v [tcl::mathfunc::max {*}[vec $cold v($vsw)]]
if {$pgvdc eq ""} { puts "pgood: not asserted in the cold start" } else { ::crobis::bench::say pgood_vdc_v $pgvdc }

# the warm run's operating point, for the power sweep
::crobis::bench::say pav_dbm $pav_dbm
if {$pin_warm > 0} {
    ::crobis::bench::say pin_dbm [expr {10.0 * log10($pin_warm / 1e-3)}]
    ::crobis::bench::say pce_pct [pce $pout_warm $pin_warm]
} else {
    puts [format "start: the warm run's P_in is %.4g W, so it gives no pin_dbm or pce_pct" $pin_warm]
}
