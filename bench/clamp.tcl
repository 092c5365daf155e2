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

# run: tag, first level, step time, second level, stop time, then the step back (time, level)
# Each run: 1.5 us from 0 V (settled at the lower level: VDC's time constant is about 0.12 us, the
# bootstrap nodes' about 0.3 us), then 1 us at 0 dBm. The run from -12 dBm then steps back to it for
# the release: 2 us, and one more nanosecond so that the recovery window ends inside the data.
set trelease 2.5e-6
set runs [list [list from0 $v0dbm 1 -1 1.5e-6] \
              [list from12 $v12 1.5e-6 $v0dbm [expr {$trelease + 2e-6 + 1e-9}] $trelease $v12] \
              [list fromonset $vonset 1.5e-6 $v0dbm 2.5e-6]]
set vmax 0.0; set ox 0.0; set ds 0.0; set swmin 1e9
foreach r $runs {
    lassign $r tag vs tstep vs2 tstop tstep3 vs3
    if {$tstep3 eq ""} { set tstep3 1; set vs3 -1 }
    set tmax [expr {1.0 / ($f * 100.0)}]
    set body [::crobis::bench::preamble "crobis clamp: band $band, $tag"]
    append body "\nxlink SRCP RFN crobis_link vs=$vs f=$f vs2=$vs2 tstep=$tstep vs3=$vs3 tstep3=$tstep3\n[::crobis::bench::dut]"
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
    if {$tag eq "from12"} {
        # settled -12 dBm value: mean VDC over the 40 RF cycles before the 0 dBm step
        lassign [::crobis::meas::window $t $f 40 $tstep] w0 w1
        set v12dc [::crobis::meas::mean $t $vdc $w0 $w1]
        set low [::crobis::meas::minimum $t $vdc $trelease [lindex $t end]]
        set dip [expr {max(0.0, 100.0 * ($v12dc - $low) / $v12dc)}]

        # PGOOD deasserted after the step back, judged where VDC >= 0.2 V
        set pg [::crobis::meas::vec $raw v(pgood)]
        set off 0.0
        for {set i 0} {$i < [llength $t] - 1} {incr i} {
            set ta [lindex $t $i]
            if {$ta < $trelease} continue
            set a [lindex $vdc $i]
            if {$a >= 0.2 && [lindex $pg $i] <= 0.5 * $a} { set off [expr {$off + [lindex $t $i+1] - $ta}] }
        }

        # recovery: mean VDC over the 4 RF cycles ending 2 us after the step back
        set back [::crobis::meas::mean $t $vdc {*}[::crobis::meas::window $t $f 4 [expr {$trelease + 2e-6}]]]
        set err [expr {100.0 * abs($back - $v12dc) / $v12dc}]
        puts [format "release: settled -12 dBm %.4f V (%.3f to %.3f us), lowest %.4f V after the step back, %.4f V 2 us after it" \
                  $v12dc [expr {$w0 * 1e6}] [expr {$w1 * 1e6}] $low $back]
        ::crobis::bench::say release_dip_pct $dip
        ::crobis::bench::say release_pgood_ns [expr {$off * 1e9}]
        ::crobis::bench::say release_err_pct $err
    }
}
::crobis::bench::say vdc_max_v $vmax
::crobis::bench::say oxide_v $ox
::crobis::bench::say vds_max_v $ds
::crobis::bench::say sw_min_v $swmin
