# ==============================================================================
# wide_space.tcl    Space beside wide metal lines (M1.e/f, Mn.e/f, TM2.bR)
# ==============================================================================
#
# Usage: tclsh layout/rules/wide_space.tcl GDS ?CELL?
#
# The specification: the space beside a line wider than the width below, over
# a run of facing edges longer than the run below, is at least the space
# below. The kit's deck holds the same rules and numbers (rule_decks/beol,
# sg13g2_tech_default.json: M1_e, M1_f, Mn_e, Mn_f for Metal2 to Metal5,
# TM2_bR), on the drawing layers of its layers_def.drc.
#
# As in the kit's deck, the wide part of a layer is what squares wider than
# the width cover inside the merged layer (shapes drawn as several rectangles
# count as one), and a space is measured from any edge of the merged metal to
# a facing edge of that wide part, along x or y. The run is the projected
# overlap of the two edges, each as long as the outline runs straight.
#
# This is the kit's deck with KLayout's shielding off. With its default
# shielding the deck reports no space between two lines that are both wide
# (the wide part's edge lies on the line's own edge, which shields it), so it
# misses the planted pairs of the tests; this script reports them. The kit
# also leaves TopMetal2 under its inductor mark out of TM2.bR; this script
# does not.
#
# Prints a line for each space that breaks a rule and a last line
# "wide_space violations = N"; exits 1 when N > 0 and 2 when the input is
# unusable.

source [file join [file dirname [info script]] gds.tcl]

# rule    layer      kit layer      kit key  wider than  run above  space (um)
set rules {
    M1.e    Metal1     metal1_drw     M1_e     0.3         1.0        0.22
    M1.f    Metal1     metal1_drw     M1_f     10.0        10.0       0.6
    M2.e    Metal2     metal2_drw     Mn_e     0.39        1.0        0.24
    M2.f    Metal2     metal2_drw     Mn_f     10.0        10.0       0.6
    M3.e    Metal3     metal3_drw     Mn_e     0.39        1.0        0.24
    M3.f    Metal3     metal3_drw     Mn_f     10.0        10.0       0.6
    M4.e    Metal4     metal4_drw     Mn_e     0.39        1.0        0.24
    M4.f    Metal4     metal4_drw     Mn_f     10.0        10.0       0.6
    M5.e    Metal5     metal5_drw     Mn_e     0.39        1.0        0.24
    M5.f    Metal5     metal5_drw     Mn_f     10.0        10.0       0.6
    TM2.bR  TopMetal2  topmetal2_drw  TM2_bR   5.0         50.0       5.0
}

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

# Spaces below limit beside the part wider than width, with runs above run,
# along x and along y, as {x1 y1 x2 y2 gap run}.
proc spaces {metal width run limit} {
    set wide [gds::wide $metal $width]
    set found [gds::facing $metal $wide $limit $run]
    foreach space [gds::facing [gds::transpose $metal] [gds::transpose $wide] $limit $run] {
        lassign $space y1 x1 y2 x2 gap length
        lappend found [list $x1 $y1 $x2 $y2 $gap $length]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    lassign [gds::arguments $arguments] path cell
    set wanted [lsort -unique [lmap {- - name - - - -} $::rules {dict get $gds::kit $name}]]
    set layout [gds::load $path $cell $wanted]
    set scale [dict get $layout scale]
    set shapes [dict get $layout layers]
    if {[llength [concat {*}[dict values $shapes]]] == 0} {
        error "$path: cell [dict get $layout cell] has no shapes on Metal1 to Metal5 or TopMetal2"
    }

    set count 0
    set merged [dict create]
    foreach {rule layer name - width run limit} $::rules {
        if {![dict exists $merged $name]} {
            dict set merged $name [gds::merge [dict get $shapes [dict get $gds::kit $name]]]
        }
        set found [spaces [dict get $merged $name] [gds::units $width $scale] \
                       [gds::units $run $scale] [gds::units $limit $scale]]
        # one line for each group of touching spaces, with its least gap
        foreach group [gds::cluster $found] {
            set gap Inf
            set length 0
            foreach i [lindex $group 4] {
                set gap [expr {min($gap, [lindex $found $i 4])}]
                set length [expr {max($length, [lindex $found $i 5])}]
            }
            puts [format "%-6s %-9s %s space %s um (limit %s) over a run of %s um" $rule $layer \
                      [gds::where [lrange $group 0 3] $scale] [gds::um $gap $scale] $limit \
                      [gds::um $length $scale]]
            incr count
        }
    }
    puts "wide_space violations = $count"
    exit [expr {$count > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    gds::main {main $argv}
}
