# ==============================================================================
# steps.tcl    Sweep settings at fractions of design values
# ==============================================================================
#
# Usage: tclsh scripts/steps.tcl -factors F,F,... ?-from FILE,FILE? NAME ...

proc refuse {message} {
    puts stderr "steps.tcl: $message"
    exit 1
}

set factors {}
set files {spice/ladder.spice spice/lna_top.spice}
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -factors {set factors [split [lindex $argv [incr index]] ,]}
        -from    {set files [split [lindex $argv [incr index]] ,]}
        default  {lappend names $word}
    }
}
if {[llength $factors] == 0} {
    refuse "no -factors given"
}
foreach factor $factors {
    if {![string is double -strict $factor] || !($factor > 0)} {
        refuse "factor '$factor' is not a positive number"
    }
}
if {[llength $names] == 0} {
    refuse "no parameter named"
}

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

set value [dict create]
foreach file $files {
    if {[catch {open $file r} channel]} {
        refuse "cannot read $file"
    }
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name text]} {
            if {[regexp {^([-+0-9.eE]+)n$} $text -> number]} {
                set text [expr {$number * 1e-9}]
            }
            if {![string is double -strict $text]} {
                refuse "$name = $text in $file is not a number"
            }
            dict set value $name $text
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Settings in nH
# ------------------------------------------------------------------------------

set settings {}
foreach name $names {
    if {![dict exists $value $name]} {
        refuse "no .param $name in [join $files {, }]"
    }
    set steps {}
    foreach factor $factors {
        lappend steps [format %.5gn [expr {[dict get $value $name] * $factor * 1e9}]]
    }
    lappend settings $name=[join $steps ,]
}
puts [join $settings " "]
