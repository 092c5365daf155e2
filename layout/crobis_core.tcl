# run by make layout inside build/layout, where Magic writes the generated device cells

set here [file dirname [file normalize [info script]]]
drc off
snap internal
random seed 2718

# grid and painting

proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}

proc sq {layer x y a} {
    set h [expr {$a / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# every metal3 column, metal5 and metal6 tab is recorded with its net; a
# crossing of two nets on one layer stops the build before DRC or LVS would
set shapes {}
set lands {}
proc keep {layer net x1 y1 x2 y2 {gap 0.22}} {
    global shapes
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    foreach s $shapes {
        lassign $s l n a1 b1 a2 b2
        if {$l ne $layer || $n eq $net} continue
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            error "$layer: $net at ($x1 $y1 $x2 $y2) meets $n at ($a1 $b1 $a2 $b2)"
        }
    }
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
    r $layer $x1 $y1 $x2 $y2
}

# via stacks; pads meet each metal's minimum area

proc via {n x y} {
    set lower [list m1 m2 m3 m4 m5 m6]
    set upper [list m2 m3 m4 m5 m6 m7]
    switch $n {
        5 { sq via5 $x $y 0.7; sq m5 $x $y 1.0; sq m6 $x $y 1.7 }
        6 { sq via6 $x $y 2.0; sq m6 $x $y 2.4; sq m7 $x $y 2.4 }
        default {
            sq via$n $x $y 0.26
            sq [lindex $lower [expr {$n - 1}]] $x $y 0.4
            sq [lindex $upper [expr {$n - 1}]] $x $y 0.4
        }
    }
}

# a single cut with both metals long enough in y for the endcap rule
proc cut {n x y} {
    set metals [list m1 m2 m3 m4 m5]
    sq via$n $x $y 0.26
    r [lindex $metals [expr {$n - 1}]] [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    r [lindex $metals $n] [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# channel tracks on metal4, from the devices' side down; the gate tracks sit beside B, which
# drives them through their caps, and away from SW
set tracks {
    VDC 0.8  VSS 0.8  A 1.0  SW 0.4  B 1.0  GP 0.4  GN 0.4
    SWG 0.4  VBN 0.4  VBP 0.4  PK 0.4  VL 0.4
}
set y 33.1
foreach {net w} $tracks {
    set y [expr {$y - $w / 2.0}]
    set ty($net) [sn $y]
    set tw($net) $w
    set y [expr {$y - $w / 2.0 - 0.45}]
}

proc track {net x1 x2} {
    global ty tw
    set h [expr {$tw($net) / 2.0}]
    r m4 $x1 [expr {$ty($net) - $h}] $x2 [expr {$ty($net) + $h}]
}

# each track runs only between its outermost landings, to keep the gate nodes light;
# the half's landings are kept in its own frame and mirrored for the RFN side
set halfnets {A B GN GP SW}
proc land {net x} {
    global lands halfnets
    if {[string match *2 $net] && [string range $net 0 end-1] in $halfnets} {
        set net [string range $net 0 end-1]
    }
    if {$net in $halfnets && [info exists ::mirror]} {
        set net "$net [expr {$x < 0 ? {L} : {R}}]"
    }
    dict lappend lands $net $x
}

proc tracks_from_lands {} {
    global lands halfnets
    foreach {net xs} $lands {
        lassign $net name side
        if {![info exists ::ty($name)]} continue
        if {$side eq "" && $name in $halfnets} continue
        set xs [lsort -real $xs]
        track $name [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
    }
}

# kit devices: the generator's cell is read back to find its contacts

proc geometry {def} {
    global geo
    if {[info exists geo($def)]} { return $geo($def) }
    writeall force $def
    set f [open $def.mag]
    set unit 0.01
    set layer ""
    set strips {}
    set gates {}
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} { set unit 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set box [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
            switch $layer {
                ndiffc - pdiffc { lappend strips $box }
                polycont { lappend gates $box }
            }
        }
    }
    close $f
    set geo($def) [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates]]
    return $geo($def)
}

set devices {}
# a generated cell (gencell's own instance) placed again as NAME at x y
proc place {name x y} {
    set def [instance list celldef ${name}_g]
    select cell ${name}_g
    delete
    getcell $def child 0 0 parent [sn $x]um [sn $y]um
    identify $name
    select clear
    return $def
}

proc device {name type x y args} {
    global devices
    box 0um 0um 0um 0um
    set params [concat {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} $args]
    magic::gencell sg13g2::$type ${name}_g {*}$params
    set def [place $name $x $y]
    set devices [dict set devices $name [list $def $x $y]]
    return $def
}

proc cap {name side x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim ${name}_g w $side l $side
    place $name $x $y
}

# strip i of a placed device, as metal1 (x1 y1 x2 y2)
proc strip {name i} {
    global devices
    lassign [dict get $devices $name] def x y
    lassign [geometry $def] strips
    lassign [lindex $strips $i] a b c d
    return [list [expr {$x + $a - 0.05}] [expr {$y + $b}] [expr {$x + $c + 0.05}] [expr {$y + $d}]]
}

proc gatebox {name} {
    global devices
    lassign [dict get $devices $name] def x y
    lassign [geometry $def] strips gates
    set a 1e9; set b 1e9; set c -1e9; set d -1e9
    foreach g $gates {
        lassign $g p q s t
        set a [expr {min($a, $p)}]; set b [expr {min($b, $q)}]
        set c [expr {max($c, $s)}]; set d [expr {max($d, $t)}]
    }
    return [list [expr {$x + $a - 0.05}] [expr {$y + $b}] [expr {$x + $c + 0.05}] [expr {$y + $d}]]
}

# a strip taken to metal3 at its end away from the gate, then to its track
proc stripvia {name i} {
    lassign [strip $name $i] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$y2 - $y1 < 0.5} { r m1 $x1 [expr {$y2 - 0.5}] $x2 $y2; set y1 [expr {$y2 - 0.5}] }
    set yv [expr {$y1 + 0.15}]
    cut 1 $xc $yv
    return [list $xc $yv]
}

proc tie_strip {name i net dir} {
    lassign [stripvia $name $i] xc yv
    cut 2 $xc $yv
    column $net $xc $yv $dir
}

# metal3 column from a via stack at (x, y) to the net's track, with via3 there
proc column {net x y dir {w 0.26}} {
    global ty tw
    set h [expr {$w / 2.0}]
    set t $ty($net)
    # the RFN side's tracks carry the other pin
    set key $net
    if {$x > 0 && $net in {A B}} {
        set key [expr {$net eq "A" ? "B" : "A"}]
        set t $ty($key)
    }
    land $key $x
    set e [expr {$dir eq "down" ? $t - 0.2 : $t + 0.2}]
    set b [expr {$dir eq "down" ? $y + 0.3 : $y - 0.3}]
    keep m3 $net [expr {$x - $h}] $b [expr {$x + $h}] $e
    sq via3 $x $t 0.26
}

# gates joined on metal1, raised 0.35 um to via1, then on metal2 to (gx) and down or up to the track
proc tie_gate {name net gx dir} {
    lassign [gatebox $name] x1 y1 x2 y2
    r m1 $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$gx eq ""} { set gx $xc }
    set xs [expr {$gx < $x1 ? $x1 + 0.13 : ($gx > $x2 ? $x2 - 0.13 : $gx)}]
    set yv [expr {$y2 + 0.35}]
    r m1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] [expr {$yv + 0.13}]
    cut 1 $xs $yv
    r m2 [expr {min($xs, $gx) - 0.13}] [expr {$yv - 0.3}] [expr {max($xs, $gx) + 0.13}] [expr {$yv + 0.3}]
    cut 2 $gx $yv
    column $net $gx $yv $dir
}

# a device above the channel: strips down, gate on its left
proc hook {name nets gate {gx ""}} {
    set i 0
    foreach net $nets { tie_strip $name $i $net down; incr i }
    if {$gx eq ""} {
        lassign [strip $name 0] x1
        set gx [expr {$x1 - 0.5}]
    }
    tie_gate $name $gate $gx down
}

# a device below the channel: strips and gate up
proc hookup {name nets gate gx} {
    set i 0
    foreach net $nets { tie_strip $name $i $net up; incr i }
    tie_gate $name $gate $gx up
}

# substrate and well taps, 1 um wide

proc ptap {x1 y1 x2 y2} {
    r psd $x1 $y1 $x2 $y2
    r psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r m1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc ntap {x1 y1 x2 y2} {
    r nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    r nsd $x1 $y1 $x2 $y2
    r nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r m1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# a cap's plates taken down to the channel: bottom plate on metal5, top plate on metal6
proc cap_down {name side x y bot bx top tx} {
    global ty
    set edge [expr {$y - $side / 2.0 - 0.6}]
    keep m5 $bot [expr {$bx - 0.5}] [expr {$edge + 0.3}] [expr {$bx + 0.5}] [expr {$ty($bot) - 0.5}]
    via 4 $bx $ty($bot)
    land $bot $bx
    if {$top ne ""} {
        land $top $tx
        keep m6 $top [expr {$tx - 1.0}] [expr {$edge + 1.5}] [expr {$tx + 1.0}] [expr {$ty($top) - 1.0}] 1.64
        keep m5 $top [expr {$tx - 0.5}] [expr {$ty($top) - 0.5}] [expr {$tx + 0.5}] [expr {$ty($top) + 0.5}]
        via 5 $tx $ty($top)
        via 4 $tx $ty($top)
    }
}

source [file join $here crobis_rail.tcl]

# ---- one half: the RFP side, drawn left of the axis; the RFN side is its mirror

load crobis_half -silent
box 0um 0um 0um 0um

# devices above the channel (row centre 36 um), from the outer edge in
set yd 36.0
device MP sg13_lv_pmos -57.0 $yd w 1.5 l 0.13 nf 4
device KP sg13_lv_pmos -51.5 $yd w 0.15 l 3 nf 1
device DP sg13_lv_pmos -46.0 $yd w 0.5 l 0.5 nf 1
device MN sg13_lv_nmos -38.5 $yd w 1.5 l 0.13 nf 2
device KN sg13_lv_nmos -33.0 $yd w 0.15 l 3 nf 1
device DN sg13_lv_nmos -27.5 $yd w 0.5 l 0.5 nf 1
device MPA sg13_lv_nmos -23.5 $yd w 0.5 l 0.13 nf 1

hook MP {A VDC A VDC A} GP
hook KP {VBP GP} VBP
hook DP {A VL} A
hook MN {A VSS A} GN
hook KN {VBN GN} VBN
hook DN {A PK} A
hook MPA {SW VSS} SWG

# one well for the bridge PMOS, tapped on its outer side
r nwell -61.4 33.8 -43.9 39.6
ntap -61.0 34.3 -60.0 39.0
stack -60.5 35.0 1 3
column VDC -60.5 35.0 down

# long devices below the channel
set yl1 19.4
set yl2 16.9
device RP sg13_lv_pmos -52.0 $yl1 w 0.15 l 15 nf 1
device RN sg13_lv_nmos -26.0 $yl1 w 0.15 l 30 nf 1
device RA sg13_lv_nmos -47.0 $yl2 w 0.15 l 20 nf 1
hookup RP {GP VDC} VSS -52.0
hookup RN {GN VSS} VDC -30.0
hookup RA {A SW} VDC -50.5
r nwell -62.6 18.4 -43.4 20.9
ntap -62.2 18.8 -61.4 20.5
stack -61.8 19.2 1 3
column VDC -61.8 19.2 up

# caps: the gate caps over their own devices, then the bank's fixed and switched caps; the fixed
# cap's bottom plate (B) is the one beside the NMOS gate cap, because B drives that gate
set yc 48.1
cap CP 12 -53.8 $yc
cap CN 12 -39.6 $yc
cap CF 9.03 -26.4 $yc
cap CS 9.84 -14.55 $yc
cap_down CP 12 -53.8 $yc GP -55.0 B -50.0
cap_down CN 12 -39.6 $yc GN -36.5 B -43.0
cap_down CF 9.03 -26.4 $yc B -29.5 A -23.5
cap_down CS 9.84 -14.55 $yc SW -17.5 A -12.0

# half tracks: the RFP pair reaches the axis for the crossing
land A -1.5
land B -1.5

# the mirror's shapes join the record under the nets they carry there
set half $lands
set lands {}
set mirror 1
foreach {net xs} $half {
    foreach x $xs { land $net $x; land $net [expr {-$x}] }
}
foreach s $shapes {
    lassign $s l n x1 y1 x2 y2
    set twin {A B B A GN GN2 GP GP2 SW SW2}
    if {[dict exists $twin $n]} { set n [dict get $twin $n] }
    lappend shapes [list $l $n [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# ---- the top cell

load crobis_core -silent
box 0um 0um 0um 0um
getcell crobis_half child 0 0 parent 0 0
identify left
getcell crobis_half h child 0 0 parent 0 0
identify right


# bias replicas and the band switch on the axis
device LB sg13_lv_nmos 9.0 $yd w 0.5 l 1 nf 1
hook LB {VBN VSS} VBN
device MSW sg13_lv_nmos 0.0 $yd w 2.5 l 0.13 nf 4
tie_gate MSW SWG -4.5 down

# switch drains to the RFP side on metal2, sources to the RFN side on metal3
set ya [expr {$yd - 0.9}]
set yb [expr {$yd + 0.7}]
foreach i {0 2 4} {
    lassign [strip MSW $i] x1
    cut 1 [expr {$x1 + 0.13}] $ya
}
foreach i {1 3} {
    lassign [strip MSW $i] x1
    cut 1 [expr {$x1 + 0.13}] $yb
    cut 2 [expr {$x1 + 0.13}] $yb
}
lassign [strip MSW 0] x0
lassign [strip MSW 4] - - x4
r m2 -3.13 [expr {$ya - 0.13}] $x4 [expr {$ya + 0.13}]
cut 2 -3.0 $ya
column SW -3.0 $ya down
r m3 [lindex [strip MSW 1] 0] [expr {$yb - 0.13}] 3.13 [expr {$yb + 0.13}]
set ty(SW2) $ty(SW)
column SW2 3.0 $yb down

# replica loads under the channel
device RB sg13_lv_nmos 0.0 $yl1 w 0.15 l 12 nf 1
hookup RB {PK VBN} VDC 2.0
device RBP sg13_lv_pmos -2.5 $yl2 w 0.15 l 6 nf 1
hookup RBP {VL VBP} VSS -1.5
device LBP sg13_lv_pmos 4.5 $yl2 w 0.5 l 1 nf 1
hookup LBP {VBP VDC} VBP 4.5
r nwell -8.6 16.0 6.2 17.7
ntap -8.2 16.4 -7.4 17.4
stack -7.8 16.9 1 3
column VDC -7.8 16.9 up

# replica filter caps on the axis
cap HN 6 -4.6 $yc
cap HP 6 4.6 $yc
cap_down HN 6 -4.6 $yc VSS -6.5 VBN -3.5
cap_down HP 6 4.6 $yc VBP 6.5 VDC 3.5

# the RF tracks change sides at the axis: RFP on metal3, RFN on metal5
r m4 -1.6 [expr {$ty(A) - 0.5}] 0.4 [expr {$ty(A) + 0.5}]
r m4 0.0 [expr {$ty(B) - 0.5}] 1.6 [expr {$ty(B) + 0.5}]
keep m3 A 0.07 [expr {$ty(B) - 0.2}] 0.33 [expr {$ty(A) + 0.2}]
sq via3 0.2 $ty(A) 0.26
sq via3 0.2 $ty(B) 0.26
r m4 -1.6 [expr {$ty(B) - 0.5}] -0.9 [expr {$ty(B) + 0.5}]
r m4 0.9 [expr {$ty(A) - 0.5}] 1.6 [expr {$ty(A) + 0.5}]
keep m5 B -1.5 [expr {$ty(B) - 0.4}] -0.7 [expr {$ty(A) + 0.4}]
keep m5 B -1.5 [expr {$ty(A) - 0.4}] 1.5 [expr {$ty(A) + 0.4}]
sq via4 -1.1 $ty(B) 0.26
sq via4 1.1 $ty(A) 0.26

# output cap: four units, two a side, plates bridged in the gaps
set yo 73.6
set k 0
foreach x {-46.5 -15.5 15.5 46.5} {
    cap COUT$k 28.8 $x $yo
    incr k
}
foreach x {-31.0 0.0 31.0} {
    r m6 [expr {$x - 1.5}] 70.0 [expr {$x + 1.5}] 77.0
    r m5 [expr {$x - 1.5}] 66.0 [expr {$x + 1.5}] 81.0
}

# VDC down both outer edges to its track
foreach s {-1 1} {
    r m6 [expr {$s * 60.0}] 70.0 [expr {$s * 64.5}] 77.0
    keep m6 VDC [expr {$s * 62.5}] 31.7 [expr {$s * 64.5}] 77.0 1.64
    via 5 [expr {$s * 63.5}] $ty(VDC)
    via 4 [expr {$s * 63.5}] $ty(VDC)
    land VDC [expr {$s * 63.5}]
}

# substrate ring, tied to the VSS track at both sides and to the output cap's bottom plate
ptap -65.5 0.0 65.5 1.0
ptap -65.5 90.6 65.5 91.6
ptap -65.5 0.0 -64.5 91.6
ptap 64.5 0.0 65.5 91.6
ptap -0.5 57.0 0.5 90.6
ptap -64.5 40.0 64.5 40.8
foreach s {-1 1} {
    stack [expr {$s * 65.0}] $ty(VSS) 1 4
    land VSS [expr {$s * 64.7}]
    foreach x {15.5 46.5} {
        r m5 [expr {$s * $x - 1.0}] 88.0 [expr {$s * $x + 1.0}] 91.4
        stack [expr {$s * $x}] 91.1 1 5
    }
}

# ports on TopMetal1
proc pin {name n x1 y1 x2 y2} {
    r m6 $x1 $y1 $x2 $y2
    box values [sn [expr {($x1 + $x2) / 2.0}]]um [sn [expr {($y1 + $y2) / 2.0}]]um [sn [expr {($x1 + $x2) / 2.0}]]um [sn [expr {($y1 + $y2) / 2.0}]]um
    label $name FreeSans 1 0 0 0 c m6
    port make $n
}
pin RFP 1 -28.6 46.0 -24.2 50.2
pin RFN 2 24.2 46.0 28.6 50.2
pin VDC 4 -19.0 86.0 -12.0 94.0
r m5 12.0 88.0 19.0 94.0
via 5 15.5 93.0
pin VSS 5 12.0 92.0 19.0 94.0

rail_and_selector
tracks_from_lands

select top cell
save crobis_core
writeall force
gds write crobis_core.gds
quit -noprompt
