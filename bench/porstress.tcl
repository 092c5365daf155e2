# Crobis porstress bench (a design bench, no row): node stress of crobis_por alone on fast VDC edges.
# VDC 0 -> 1.5 V in 10 ns and in 30 ns from discharged nodes, held to 1.5 us, back to 0 in the same
# time, held to 3 us; PGOOD on 50 fF. Prints for each edge the largest |Vgs|, |Vgd|, |Vgb| and the
# largest |Vds| of any sg13_lv device (with VDC at 1.5 V a device across the rails reads 1.5 V), and
# the lowest and highest internal node.
set here [file dirname [info script]]
source [file join $here lib.tcl]
source [file join $here .. meas meas.tcl]

set cfg [::crobis::bench::setup porstress]
set devs [::crobis::bench::devices [list [dict get $cfg netlist]] crobis_por xpor {vdc pg 0}]
set nodes [::crobis::bench::nodes $devs]
set saved [list v(vdc) v(pg)]
foreach node $nodes { if {$node ni {vdc pg}} { lappend saved v($node) } }

foreach edge {10 30} {
    set tr [expr {$edge * 1e-9}]
    set body [join [list "* crobis_por node stress, VDC edges of $edge ns" \
        ".include [dict get $cfg header]" ".include [dict get $cfg netlist]" \
        "VD vdc 0 pwl(0 0 $tr 1.5 1.5u 1.5 [expr {1.5e-6 + $tr}] 0 3u 0)" \
        "xpor vdc pg 0 crobis_por" "CPG pg 0 50f" \
        ".option method=gear reltol=1e-4" ".save [join $saved { }]" ".tran 25p 3u 0 25p uic"] \n]
    set raw [::crobis::meas::readraw [::crobis::bench::run edge$edge $body]]
    lassign [::crobis::bench::stress $raw $devs] ox oxdev ds dsdev
    set t [::crobis::meas::vec $raw time]
    set lo 1e9; set hi -1e9
    foreach node $nodes {
        if {$node in {vdc pg 0}} continue
        set x [::crobis::meas::vec $raw v($node)]
        set a [::crobis::meas::minimum $t $x [lindex $t 0] [lindex $t end]]
        set b [::crobis::meas::peak $t $x [lindex $t 0] [lindex $t end]]
        if {$a < $lo} { set lo $a; set lonode $node }
        if {$b > $hi} { set hi $b; set hinode $node }
    }
    puts [format "%d ns: oxide %.4f V (%s), Vds %.4f V (%s), nodes %.3f V (%s) .. %.3f V (%s)" \
        $edge $ox $oxdev $ds $dsdev $lo $lonode $hi $hinode]
    ::crobis::bench::say oxide_${edge}ns_v $ox
    ::crobis::bench::say vds_${edge}ns_v $ds
    ::crobis::bench::say node_min_${edge}ns_v $lo
    ::crobis::bench::say node_max_${edge}ns_v $hi
}
