set here [file dirname [info script]]
source [file join $here lib.tcl]
source [file join $here .. meas meas.tcl]

set cfg [::crobis::bench::setup clamp]
set f [dict get $cfg f]
set band [dict get $cfg band]
set v0dbm [expr {sqrt(400.0 * 1e-3)}]   ;# 0 dBm available
set v12 0.200                           ;# about -12 dBm into the pins (pce bench: 0.200 to 0.205 V)
set vonset 0.260                        ;# VDC settles just below the limiter's onset
set devs [::crobis::bench::devices [list [dict get $cfg netlist] [file join $::crobis::bench::root spice crobis.spice]] \
              crobis xdut [list rfp rfn [expr {$band ? "vdc" : "0"}] vdc pgood 0]]
set saved [list v(vdc) v(pgood)]
foreach node [::crobis::bench::nodes $devs] { lappend saved v($node) }

# run: tag, first level, step time, second level, stop time
# Each run: 1.5 us from 0 V (settled at the lower level: VDC's time constant is about 0.12 us, the
# bootstrap nodes' about 0.3 us), then 1 us at 0 dBm.
set runs [list [list from0 $v0dbm 1 -1 1.5e-6] [list from12 $v12 1.5e-6 $v0dbm 2.5e-6] [list fromonset $vonset 1.5e-6 $v0dbm 2.5e-6]]
set vmax 0.0; set ox 0.0; set ds 0.0; set swmin 1e9
foreach r $runs {
    lassign $r tag vs tstep vs2 tstop
    set tmax [expr {1.0 / ($f * 100.0)}]
    set body [::crobis::bench::preamble "crobis clamp: band $band, $tag"]
    append body "\nxlink SRCP RFN crobis_link vs=$vs f=$f vs2=$vs2 tstep=$tstep\n[::crobis::bench::dut]"
    append body "\n.option method=gear reltol=1e-4\n.save [join $saved { }]\n.tran $tmax $tstop 0 $tmax uic"
    set raw [::crobis::meas::readraw [::crobis::bench::run $tag $body]]
    set t [::crobis::meas::vec $raw time]
    set vdc [::crobis::meas::vec $raw v(vdc)]
    set m [::crobis::meas::peak $t $vdc [lindex $t 0] [lindex $t end]]
    lassign [::crobis::bench::stress $raw $devs] o odev d ddev
    puts [format "%s: VDC max %.4f V, oxide %.3f V (%s), Vds %.3f V (%s)" $tag $m $o $odev $d $ddev]
    set vmax [expr {max($vmax, $m)}]
    set ox [expr {max($ox, $o)}]
    set ds [expr {max($ds, $d)}]
    foreach sw {swa swb} {
        set x [::crobis::meas::vec $raw v([::crobis::bench::core_net xbank.$sw])]
        set swmin [expr {min($swmin, [::crobis::meas::minimum $t $x [lindex $t 0] [lindex $t end]])}]
    }
    if {$tag eq "from0"} {
        # PGOOD is asserted while V(PGOOD) > 0.5 V(VDC), judged where VDC >= 0.2 V.
        set pg [::crobis::meas::vec $raw v(pgood)]
        set pgvdc ""
        foreach a $vdc b $pg { if {$a >= 0.2 && $b > 0.5 * $a} { set pgvdc $a; break } }
        if {$pgvdc eq ""} { puts "pgood: never asserted in the run from 0 V" } else { ::crobis::bench::say pgood_vdc_v $pgvdc }
    }
}
::crobis::bench::say vdc_max_v $vmax
::crobis::bench::say oxide_v $ox
::crobis::bench::say vds_max_v $ds
::crobis::bench::say sw_min_v $swmin
