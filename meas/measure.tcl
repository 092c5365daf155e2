#   tclsh meas/measure.tcl power RAW --vp v(a) ?--vn v(b)? --i i(v1) --f 402e6 --cycles 20 ?--tend T?
#       prints  p_w = NUMBER    mean of (vp - vn) * i over the last N whole cycles of f (W);
#                               i flows in at vp; no --vn: the port's other side is ground
#   tclsh meas/measure.tcl mean RAW --x v(out) --f 402e6 --cycles 20 ?--tend T?
#       prints  mean = NUMBER   time average of x over the same kind of window
#
# The window ends at --tend (default: the last time point). Exit status: 0 when the figure is
# printed, 1 on a measuring error (message on stderr), 2 on a usage error.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "measure: $msg" }
    puts stderr "usage: tclsh meas/measure.tcl power RAW --vp V ?--vn V? --i I --f F --cycles N ?--tend T?"
    puts stderr "       tclsh meas/measure.tcl mean RAW --x X --f F --cycles N ?--tend T?"
    exit 2
}

proc main {argv} {
    if {[llength $argv] < 2} { usage }
    set argv [lassign $argv cmd raw]
    switch -- $cmd {
        power { set allowed {--vp --vn --i --f --cycles --tend}; set needed {--vp --i --f --cycles} }
        mean  { set allowed {--x --f --cycles --tend};           set needed {--x --f --cycles} }
        default { usage "unknown measurement '$cmd' (power or mean)" }
    }
    if {[llength $argv] % 2} { usage "option '[lindex $argv end]' has no value" }
    set opt [dict create --tend "" --vn ""]
    foreach {k v} $argv {
        if {$k ni $allowed} { usage "unknown option '$k' for $cmd" }
        dict set opt $k $v
    }
    foreach k $needed {
        if {![dict exists $opt $k]} { usage "$cmd needs $k" }
    }

    if {$cmd eq "power"} {
        set names [list [dict get $opt --vp] [dict get $opt --i]]
        if {[dict get $opt --vn] ne ""} { lappend names [dict get $opt --vn] }
    } else {
        set names [list [dict get $opt --x]]
    }
    set r [crobis::meas::readraw $raw $names]
    set t [crobis::meas::vec $r time]
    lassign [crobis::meas::window $t [dict get $opt --f] [dict get $opt --cycles] \
        [dict get $opt --tend]] t0 t1
    if {$cmd eq "power"} {
        set vn {}
        if {[dict get $opt --vn] ne ""} { set vn [crobis::meas::vec $r [dict get $opt --vn]] }
        set p [crobis::meas::power $t [crobis::meas::vec $r [dict get $opt --vp]] $vn \
            [crobis::meas::vec $r [dict get $opt --i]] $t0 $t1]
        puts [format "p_w = %.9g" $p]
    } else {
        set m [crobis::meas::mean $t [crobis::meas::vec $r [dict get $opt --x]] $t0 $t1]
        puts [format "mean = %.9g" $m]
    }
}

if {[catch {main $argv} err]} {
    puts stderr "measure: $err"
    exit 1
}
