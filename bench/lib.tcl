namespace eval ::crobis::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cfg [dict create]
}

# The set-up of this run: folder, header, netlist, band, frequency. Run by hand (tclsh bench/pce.tcl), a
# command bench takes the typical corner, build/netlist and build/hand/BENCH.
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
    # load on VDC in ohm: 20 kohm, or a sweep's own (--at rl=10000)
    set rl [expr {[info exists ::env(SIGNOFF_RL)] ? $::env(SIGNOFF_RL) : 20.0e3}]
    if {![string is double -strict $rl] || $rl <= 0} { error "rl must be a resistance in ohm, not $rl" }
    set rl [expr {double($rl)}]
    set cfg [dict create name $name dir $dir header $header netlist $netlist band $band f $f rl $rl]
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

# The macro as the Definitions load it: BAND tied to VSS (band 0) or VDC (band 1), 20 kohm (or rl) || 1 pF
# on VDC, PGOOD into 50 fF of digital input, the RF pins behind a 0 V ammeter at RFP (i(vip) flows in).
proc ::crobis::bench::dut {} {
    variable cfg
    set tie [expr {[dict get $cfg band] ? "VDC" : "0"}]
    return [join [list \
        "Vip SRCP RFP 0" \
        "xdut RFP RFN $tie VDC PGOOD 0 crobis" \
        "RL VDC 0 [format %.6g [dict get $cfg rl]]" "CL VDC 0 1p" "CPG PGOOD 0 50f"] \n]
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

# The sg13_lv devices of the macro, flattened from the netlists that a deck includes: a list of
# {name type d g s b} with ngspice's node names (xdut.xcore.xrect.gn1), instance xdut of crobis.
proc ::crobis::bench::read_subckts {path subs} {
    upvar $subs S
    set fh [open $path]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include" || $first eq ".inc"} {
            set f [string trim [lindex $words 1] {"'}]
            if {[file pathtype $f] ne "absolute"} {
                variable root
                set f [expr {[file exists [file join [file dirname $path] $f]] ? [file join [file dirname $path] $f] : [file join $root $f]}]
            }
            if {![string match *libs.tech* $f]} { read_subckts $f S }
        } elseif {$first eq ".subckt"} {
            set cur [string tolower [lindex $words 1]]
            set ports {}
            foreach w [lrange $words 2 end] { if {[string first = $w] < 0} { lappend ports [string tolower $w] } }
            dict set S $cur [dict create ports $ports elems {}]
        } elseif {$first eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            foreach w [lrange $words 1 end] { if {[string first = $w] >= 0} break; lappend nodes [string tolower $w] }
            dict with S $cur { lappend elems [list $first [lrange $nodes 0 end-1] [lindex $nodes end]] }
        }
    }
}

proc ::crobis::bench::devices {files top inst map} {
    set S [dict create]
    foreach f $files { read_subckts $f S }
    set out {}
    flatten S $top $inst $map out
    if {![llength $out]} { error "no sg13_lv device found under $top" }
    return $out
}

proc ::crobis::bench::flatten {subs cell path map outv} {
    upvar $subs S
    upvar $outv out
    if {![dict exists $S $cell]} { error "subcircuit $cell is not defined in the netlists read" }
    set ports [dict get $S $cell ports]
    foreach {p n} [concat {*}[lmap p $ports n $map {list $p $n}]] { dict set m $p $n }
    dict set m 0 0
    foreach e [dict get $S $cell elems] {
        lassign $e name nodes model
        set full [lmap n $nodes {expr {[dict exists $m $n] ? [dict get $m $n] : "$path.$n"}}]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend out [list $path.$name $model {*}$full]
        } elseif {[dict exists $S $model]} {
            flatten S $model $path.$name $full out
        }
    }
}

# The largest |Vgs|, |Vgd|, |Vgb| (thin-oxide stress) and |Vds| of the devices over a raw file.
proc ::crobis::bench::stress {raw devs} {
    set t [::crobis::meas::vec $raw time]
    set n [llength $t]
    set zero [lrepeat $n 0.0]
    set ox 0.0; set ds 0.0; set oxdev ""; set dsdev ""
    foreach dev $devs {
        lassign $dev name model d g s b
        set V {}
        foreach node [list $d $g $s $b] {
            lappend V [expr {$node eq "0" ? $zero : [::crobis::meas::vec $raw v($node)]}]
        }
        lassign $V vd vg vs vb
        foreach a $vd c $vg e $vs h $vb {
            set o [expr {max(abs($c - $e), abs($c - $a), abs($c - $h))}]
            if {$o > $ox} { set ox $o; set oxdev $name }
            set q [expr {abs($a - $e)}]
            if {$q > $ds} { set ds $q; set dsdev $name }
        }
    }
    return [list $ox $oxdev $ds $dsdev]
}

proc ::crobis::bench::nodes {devs} {
    set all {}
    foreach dev $devs { foreach node [lrange $dev 2 5] { if {$node ne "0"} { dict set all $node 1 } } }
    return [dict keys $all]
}

# An inner net of the core (xrect.gn1) as the simulated netlist names it under xdut: the extracted
# core is flat, so its nets read xrect_gn1.
proc ::crobis::bench::core_net {net} {
    variable cfg
    set fh [open [dict get $cfg netlist]]
    set text [read $fh]
    close $fh
    set flat [string map {. _} $net]
    if {[regexp -nocase "\\m$flat\\M" $text]} { return xdut.xcore.$flat }
    return xdut.xcore.$net
}
