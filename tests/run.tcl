# ==============================================================================
# run.tcl    Runs every test file and sums the cases
# ==============================================================================
#
# Usage: tclsh tests/run.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

# One case a line, its name first and then the reason. Blank lines and lines
# starting with # are skipped.
set misses {}
if {[file exists tests/known_misses]} {
    set channel [open tests/known_misses r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

set passed 0
set failed 0
set unexpected 0
set missed {}
foreach test [lsort [glob -nocomplain tests/test_*.tcl]] {
    set status [catch {exec [info nameofexecutable] $test 2>@1} output options]
    set results 0
    set failures 0
    set other {}
    foreach line [split $output \n] {
        if {[regexp {^PASS (\S+)$} $line -> name]} {
            incr passed
            incr results
            puts $line
            if {$name in $misses} {
                puts "note: $name passes and can leave tests/known_misses"
            }
        } elseif {[regexp {^FAIL ([^:\s]+)(.*)$} $line -> name rest]} {
            incr failed
            incr results
            incr failures
            if {$name in $misses} {
                lappend missed "MISS $name$rest"
            } else {
                incr unexpected
                puts $line
            }
        } elseif {$line ne {} && $line ne "child process exited abnormally"} {
            lappend other $line
        }
    }

    # A file that reports nothing, or stops without saying which case failed,
    # counts as one failure of its own.
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    if {$results == 0 || ($code != 0 && $failures == 0)} {
        foreach line $other {
            puts "    $line"
        }
        incr failed
        incr unexpected
        puts "FAIL [file tail $test]: exit $code after $results results"
    }
}

foreach line $missed {
    puts $line
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
