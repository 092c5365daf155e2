# Crobis bench library: what the command benches (pce, start, clamp, model) share.
# A command bench runs once for each corner and sample. signoff gives it SIGNOFF_HEADER (models,
# temperature, seed), SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (its run folder) and SIGNOFF_BAND; run by
# hand (tclsh bench/pce.tcl), it takes the typical corner, build/netlist and build/hand/BENCH.
# Each ngspice run is one thread (signoff's .spiceinit, or tools/handsim's settings by hand).

namespace eval ::crobis::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cfg [dict create]
}

# The set-up of this run: folder, header, netlist, band, frequency.
proc ::crobis::bench::setup {name} {
    variable root
    variable cfg
    set band [expr {[info exists ::env(SIGNOFF_BAND)] ? $::env(SIGNOFF_BAND) : ([info exists ::env(BAND)] ? $::env(BAND) : 0)}]
    if {$band ni {0 1 0.0 1.0}} { error "band must be 0 or 1, not $band" }
    set band [expr {int($band)}]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
    } else {
        set dir [file join $root build hand $name band$band]
        file mkdir $dir
        set header [file join $dir header.spice]
        set netlist [file join $dir cells.spice]
        set fh [open $header w]
        puts $fh ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.lib cornerHBT.lib hbt_typ\n.lib cornerDIO.lib dio_tt\n.temp 27\n.param vdd=1.2"
        close $fh
        set fh [open $netlist w]
        foreach cell {crobis_core crobis_lim crobis_por} {
            puts $fh ".include [file join $root build netlist $cell.spice]"
        }
        close $fh
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
        set fh [open [file join $dir .spiceinit] w]
        puts $fh "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
        foreach osdi [lsort [glob [file join $kit osdi *.osdi]]] { puts $fh "osdi '$osdi'" }
        puts $fh "setcs sourcepath = ( \$sourcepath '[file join $kit models]' '$root' )"
        close $fh
        set ::env(SPICE_USERINIT_DIR) $dir
    }
    set f [expr {$band ? 434.0e6 : 402.0e6}]
    set cfg [dict create name $name dir $dir header $header netlist $netlist band $band f $f]
    return $cfg
}

proc ::crobis::bench::get {key} {
    variable cfg
    return [dict get $cfg $key]
}

# The top of every deck: title, models, cells, the top level and the link.
proc ::crobis::bench::preamble {title} {
    variable root
    variable cfg
    set lines [list "* $title" ".include [dict get $cfg header]" ".include [dict get $cfg netlist]"]
    lappend lines ".include [file join $root spice crobis.spice]" ".include [file join $root bench link.spice]"
    return [join $lines \n]
}

# The macro as the Definitions load it: BAND tied to VSS (band 0) or VDC (band 1), 20 kohm || 1 pF on
# VDC, PGOOD into 50 fF of digital input, the RF pins behind a 0 V ammeter at RFP (i(vip) flows in).
proc ::crobis::bench::dut {} {
    variable cfg
    set tie [expr {[dict get $cfg band] ? "VDC" : "0"}]
    return [join [list \
        "Vip SRCP RFP 0" \
        "xdut RFP RFN $tie VDC PGOOD 0 crobis" \
        "RL VDC 0 20k" "CL VDC 0 1p" "CPG PGOOD 0 50f"] \n]
}

# Runs one deck body; returns the raw file. Any ngspice error fails the bench (a run that can't
# finish is never a pass).
proc ::crobis::bench::run {tag body} {
    variable cfg
    set dir [dict get $cfg dir]
    set deck [file join $dir $tag.sp]
    set raw [file join $dir $tag.raw]
    set log [file join $dir $tag.log]
    file delete -force $raw
    set fh [open $deck w]
    puts $fh $body
    puts $fh ".control\nset filetype=binary\nrun\nwrite $raw\n.endc\n.end"
    close $fh
    set failed [catch {exec ngspice -b $deck > $log 2>@1} msg]
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M.*$} {(?i)timestep too small.*} {(?m)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} { error "ngspice failed on $deck: [string trim $line] (see $log)" }
    }
    if {$failed} { error "ngspice failed on $deck: $msg (see $log)" }
    if {![file exists $raw]} { error "ngspice wrote no raw file for $deck (see $log)" }
    return $raw
}

proc ::crobis::bench::say {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}
