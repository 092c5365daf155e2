# Runs every tests/*.test, each in its own tclsh, and ends with one line 'N passed, N failed'
# counting test cases. A case skipped by a constraint counts as failed (no case may skip
# silently); failed and skipped cases are listed above that line as misses.
#
#   tclsh tests/all.tcl ?tcltest options, e.g. -match meas-5.*?
#
# Cases left out on purpose with -match or -skip are not run and not counted.
#
# Exit status 0 when every file ran to its summary, failing cases or not; 1 when the suite itself
# can't run (no *.test file, or a file that stopped before tcltest's summary line).

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no *.test files in $here"
    exit 1
}

set passed 0
set failed 0
set misses {}
set broken {}
foreach f $files {
    set name [file tail $f]
    set total ""
    set skipped 0
    # -verbose bs: the body of a failing case and a line for each skipped one
    set ch [open |[list [info nameofexecutable] $f -verbose bs {*}$argv 2>@1] r]
    while {[gets $ch line] >= 0} {
        puts $line
        if {[regexp {^==== (\S+) .* FAILED$} $line -> tn]} {
            lappend misses "$name: $tn failed"
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> tn]} {
            lappend misses "$name: $tn skipped"
            incr skipped
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> nt np ns nf]} {
            set total [list $np $nf]
        }
    }
    if {[catch {close $ch} err]} {
        puts "all.tcl: $name exited with an error: $err"
    }
    if {$total eq ""} {
        lappend broken $name
        continue
    }
    incr passed [lindex $total 0]
    incr failed [expr {[lindex $total 1] + $skipped}]
}

foreach m $misses { puts "missed: $m" }
foreach b $broken { puts "all.tcl: $b stopped before its summary; its cases are not counted" }
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] ? 1 : 0}]
