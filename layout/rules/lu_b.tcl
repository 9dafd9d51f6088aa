# ==============================================================================
# lu_b.tcl    Substrate ties within reach of every N+ area (the kit's LU.b)
# ==============================================================================
#
# Usage: tclsh layout/rules/lu_b.tcl GDS ?CELL?
#
# The kit's rule LU.b (rule_decks/feol/7_2_latchup.drc): "Max. space from any
# portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um". The layers
# are derived as in the kit's deck (ihp-sg13g2.drc):
#
#   pwell    = chip not PWell.block not NWell
#   N+ area  = Activ not (pSD or nSD.block), and pwell   (nact_fet)
#   tie      = Activ and pSD, and pwell                   (ptap)
#
# So a MOSFET's source, drain and channel all count as N+ area (Magic draws an
# NMOS as Activ with no implant layer), and a tie needs no contact, as in the
# kit's ptap. The kit's 1 nm ring along the edge of DigiSub is left out.
#
# Every part of the N+ area must lie within 20 um (Euclidean) of one tie; the
# kit's deck checks only that each N+ shape touches a tie grown by 20 um. Each
# N+ rectangle is cut into rows of at most 0.5 um, and a stretch of a row
# passes where its bottom and top lines both lie within 20 um of the same tie
# rectangle (the disc-grown tie is convex, so the stretch lies inside it).
# This is exact along x and errs only towards a violation along y: within a
# row of the edge of the reach, a part that only two ties cover together, or
# that the round end of a tie's reach covers in part of the row, is reported.
#
# Prints a line for each region that breaks the rule and a last line
# "lu_b violations = N"; exits 1 when N > 0 and 2 when the input is unusable.

source [file join [file dirname [info script]] gds.tcl]

set reach 20.0
set row   0.5
set layers {
    activ_drw    Activ
    psd_drw      pSD
    nsd_block    nSD.block
    nwell_drw    NWell
    pwell_block  PWell.block
}

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

# N+ area and ties of a flattened cell, each as non-overlapping rectangles.
proc derive {shapes} {
    foreach {name -} $::layers {
        set $name [dict get $shapes [dict get $gds::kit $name]]
    }
    set outside [concat $nwell_drw $pwell_block]
    set nplus [gds::boolean not $activ_drw [concat $psd_drw $nsd_block $outside]]
    set ties [gds::boolean not [gds::boolean and $activ_drw $psd_drw] $outside]
    list $nplus $ties
}

# The parts of the N+ rectangles beyond reach, as rectangles.
proc beyond {nplus ties reach row} {
    # ties by square bins of side reach
    set bins [dict create]
    set index 0
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        for {set bx [expr {int(floor($x1 / $reach))}]} {$bx <= int(floor($x2 / $reach))} {incr bx} {
            for {set by [expr {int(floor($y1 / $reach))}]} {$by <= int(floor($y2 / $reach))} {incr by} {
                dict lappend bins $bx,$by $index
            }
        }
        incr index
    }

    set failed {}
    foreach rect $nplus {
        lassign $rect x1 y1 x2 y2
        set near {}
        for {set bx [expr {int(floor(($x1 - $reach) / $reach))}]} {$bx <= int(floor(($x2 + $reach) / $reach))} {incr bx} {
            for {set by [expr {int(floor(($y1 - $reach) / $reach))}]} {$by <= int(floor(($y2 + $reach) / $reach))} {incr by} {
                if {[dict exists $bins $bx,$by]} {
                    lappend near {*}[dict get $bins $bx,$by]
                }
            }
        }
        set near [lmap i [lsort -integer -unique $near] {lindex $ties $i}]
        set rows [expr {max(1, int(ceil(($y2 - $y1) / $row)))}]
        for {set k 0} {$k < $rows} {incr k} {
            set bottom [expr {$y1 + ($y2 - $y1) * $k / double($rows)}]
            set top    [expr {$y1 + ($y2 - $y1) * ($k + 1) / double($rows)}]
            set covered {}
            foreach tie $near {
                lassign $tie u1 v1 u2 v2
                set low -Inf
                set high Inf
                foreach y [list $bottom $top] {
                    set dy [expr {max(0.0, $v1 - $y, $y - $v2)}]
                    if {$dy > $reach} {
                        set high -Inf
                        break
                    }
                    set dx [expr {sqrt($reach * $reach - $dy * $dy)}]
                    set low [expr {max($low, $u1 - $dx)}]
                    set high [expr {min($high, $u2 + $dx)}]
                }
                if {$high > $low} {
                    lappend covered [list $low $high]
                }
            }
            foreach {a b} [gds::span_not [list $x1 $x2] [gds::spans $covered]] {
                if {$b - $a > 1e-3} {
                    lappend failed [list $a $bottom $b $top]
                }
            }
        }
    }
    return $failed
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    lassign [gds::arguments $arguments] path cell
    set wanted [lmap {name -} $::layers {dict get $gds::kit $name}]
    set layout [gds::load $path $cell $wanted]
    set scale [dict get $layout scale]
    set shapes [dict get $layout layers]
    if {[llength [dict get $shapes [dict get $gds::kit activ_drw]]] == 0} {
        error "$path: cell [dict get $layout cell] has no shapes on Activ (1/0)"
    }
    lassign [derive $shapes] nplus ties
    set reach [expr {$::reach / $scale}]
    set row [expr {$::row / $scale}]

    set count 0
    set failed [gds::merge [beyond $nplus $ties $reach $row]]
    foreach group [gds::cluster $failed] {
        set box [lrange $group 0 3]
        if {[llength $ties] == 0} {
            set note "there is no substrate tie in the cell"
        } else {
            set nearest Inf
            foreach i [lindex $group 4] {
                foreach tie $ties {
                    set nearest [expr {min($nearest, [gds::distance [lindex $failed $i] $tie])}]
                }
            }
            set note "nearest substrate tie [gds::um $nearest $scale] um away"
        }
        puts "LU.b N+ Activ [gds::where $box $scale] farther than $::reach um from a substrate tie; $note"
        incr count
    }
    puts "lu_b violations = $count"
    exit [expr {$count > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    gds::main {main $argv}
}
