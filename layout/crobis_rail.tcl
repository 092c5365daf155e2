# bank rail pump and band selector, in the reserved band between the bottom ring and the long devices;
# redrawn from its own device list without touching the rest

# a strip's VSS taken on metal2 straight down to the bottom ring
proc to_ring {name i} {
    lassign [stripvia $name $i] xc yv
    r m2 [expr {$xc - 0.13}] 0.5 [expr {$xc + 0.13}] $yv
    cut 1 $xc 0.5
}

proc mid {name i} {
    lassign [strip $name $i] x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc rail_and_selector {} {
    global ty tw

    # local tracks on metal4
    set y 12.8
    foreach net {X VSW Z1 Z2 BAND} {
        set ty($net) $y
        set tw($net) 0.4
        set y [expr {$y - 0.8}]
    }
    foreach net {X1 X2} { set ty($net) $ty(X); set tw($net) 0.4 }
    track X1 -52.0 -28.4
    track X2 28.4 52.0
    track VSW -46.0 41.5
    track Z1 -11.5 -5.5
    track Z2 -8.5 -2.0
    track BAND -21.0 14.5

    # pump: coupling cap, diode from the opposite pin, diode into the rail
    set yr 6.5
    foreach s {-1 1} side {1 2} far {B A} {
        device KC$side sg13_lv_nmos [expr {$s * 33.5}] $yr w 1 l 0.13 nf 1
        device DV$side sg13_lv_nmos [expr {$s * 29.0}] $yr w 1 l 0.13 nf 1
        set x X$side
        set a [expr {$s < 0 ? 0 : 1}]
        set nets [expr {$s < 0 ? [list $far $x] : [list $x $far]}]
        hookup KC$side $nets $far [mid KC$side $a]
        set nets [expr {$s < 0 ? [list $x VSW] : [list VSW $x]}]
        hookup DV$side $nets $x [mid DV$side $a]
    }

    # coupling caps at the outer ends: bottom plate to X on metal5, top plate up to the own RF track
    foreach s {-1 1} side {1 2} own {A B} {
        set xc [expr {$s * 57.0}]
        cap CC$side 9 $xc 7.8
        keep m5 X$side [expr {$s * 51.5}] 12.3 [expr {$s * 50.0}] 13.3
        r m5 [expr {$s * 52.5}] 12.3 [expr {$s * 51.0}] 13.3
        via 4 [expr {$s * 50.5}] $ty(X)
        keep m6 $own [expr {$s * 55.5}] 8.0 [expr {$s * 57.5}] [expr {$ty(A) + 1.0}] 1.64
        keep m5 $own [expr {$s * 56.0}] [expr {$ty(A) - 0.5}] [expr {$s * 57.0}] [expr {$ty(A) + 0.5}]
        via 5 [expr {$s * 56.5}] $ty(A)
        via 4 [expr {$s * 56.5}] $ty(A)
        land A [expr {$s * 56.5}]
    }

    # rail hold cap: top plate to VSW, bottom plate to the ring
    cap HS 4 -45.0 6.0
    keep m6 VSW -46.0 6.5 -44.0 13.0 1.64
    via 5 -45.0 $ty(VSW)
    via 4 -45.0 $ty(VSW)
    keep m5 VSS -46.0 0.2 -44.0 4.0
    stack -45.0 0.7 1 5

    # rail clamp: three diodes from VSW down to VSS
    device ZS1 sg13_lv_nmos -10.0 $yr w 0.15 l 1 nf 1
    device ZS2 sg13_lv_nmos -7.0 $yr w 0.15 l 1 nf 1
    device ZS3 sg13_lv_nmos -4.0 $yr w 0.15 l 1 nf 1
    hookup ZS1 {VSW Z1} VSW [mid ZS1 0]
    hookup ZS2 {Z1 Z2} Z1 [mid ZS2 0]
    tie_strip ZS3 0 Z2 up
    tie_gate ZS3 Z2 [mid ZS3 0] up
    to_ring ZS3 1

    # selector: BAND against the rail, driving the switch gate
    device MSN sg13_lv_nmos 10.0 $yr w 0.5 l 0.13 nf 1
    tie_strip MSN 0 SWG up
    to_ring MSN 1
    tie_gate MSN BAND 9.0 up
    device MSP sg13_lv_pmos 14.0 $yr w 0.15 l 0.5 nf 1
    hookup MSP {SWG VSW} BAND 12.7
    r nwell 12.9 5.7 16.8 7.6
    ntap 15.6 6.0 16.4 7.0
    stack 16.0 6.5 1 3
    column VSW 16.0 6.5 up

    # rail bleed, 80 um long, under the pump
    device MBL sg13_lv_nmos 0.0 3.0 w 0.15 l 80 nf 1
    lassign [strip MBL 0] x1 y1 x2 y2
    r m1 $x1 0.5 $x2 $y2
    tie_strip MBL 1 VSW up
    tie_gate MBL VDC -36.0 up

    # BAND port on TopMetal1
    via 4 -20.0 $ty(BAND)
    via 5 -20.0 $ty(BAND)
    pin BAND 3 -21.5 8.0 -18.5 11.2
}
