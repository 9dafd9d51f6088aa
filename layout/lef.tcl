# ==============================================================================
# lef.tcl    LEF abstract of the drawn core
# ==============================================================================

set gds    build/layout/lna_core.gds
set cell   lna_core
set raw    build/lef/lna_core_magic.lef
set output build/lef/lna_core.lef

# A pin is the TopMetal2 of its net, pads and straps. Magic's -toplayer still
# leaves a pin net's GatPoly in the PORT, so every other layer of a pin is
# moved into OBS after the write.
set pinLayers {TopMetal2}

# ------------------------------------------------------------------------------
# Port kinds
# ------------------------------------------------------------------------------

proc kind {name} {
    switch -- $name {
        PD      {return {input signal}}
        VDD     {return {bidirectional power}}
        VSS     {return {bidirectional ground}}
        default {return {bidirectional analog}}
    }
}

# ------------------------------------------------------------------------------
# Magic's abstract
# ------------------------------------------------------------------------------

gds read $gds
load $cell
select top cell

set names {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    set name [port $index name]
    lassign [kind $name] direction use
    port $index class $direction
    port $index use $use
    lappend names $name
}
puts "lef: ports [lsort $names]"
if {[llength $names] == 0} {
    error "no port in $cell of $gds"
}

lef write $raw -toplayer

# ------------------------------------------------------------------------------
# Pins on the pad layer, the rest as obstruction
# ------------------------------------------------------------------------------

proc abstract {text pinLayers} {
    set head {}
    set pins {}
    set order {}
    set obstruction [dict create]
    set tail {}
    set state head
    set layer {}
    foreach line [split [string trimright $text \n] \n] {
        switch -- $state {
            head {
                if {[regexp {^\s*PIN\s} $line]} {
                    set state pin
                    set pin [list $line]
                } elseif {[regexp {^\s*OBS\s*$} $line]} {
                    set state obs
                } else {
                    lappend head $line
                }
            }
            pin {
                if {[regexp {^\s*PORT\s*$} $line]} {
                    lappend pin $line
                    set shapes 0
                    set layer {}
                } elseif {[regexp {^\s*LAYER\s+(\S+)\s*;} $line - layer]} {
                    if {$layer in $pinLayers} {
                        lappend pin $line
                    }
                } elseif {[regexp {^\s*(RECT|POLYGON)\s} $line]} {
                    if {$layer in $pinLayers} {
                        lappend pin $line
                        incr shapes
                    } else {
                        dict lappend obstruction $layer $line
                    }
                } elseif {[regexp {^\s*END\s*$} $line]} {
                    if {$shapes == 0} {
                        error "[string trim [lindex $pin 0]] has a port with no shape on [join $pinLayers]"
                    }
                    lappend pin $line
                } elseif {[regexp {^\s*END\s+\S+\s*$} $line]} {
                    lappend pins {*}$pin $line
                    set state head
                } elseif {[regexp {^\s*(DIRECTION|USE|SHAPE|ANTENNA\w*)\s} $line]} {
                    lappend pin $line
                } else {
                    error "unread line in a pin: $line"
                }
            }
            obs {
                if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line - layer]} {
                    lappend order $layer
                } elseif {[regexp {^\s*(RECT|POLYGON)\s} $line]} {
                    dict lappend obstruction $layer $line
                } elseif {[regexp {^\s*END\s*$} $line]} {
                    set state tail
                } else {
                    error "unread line in OBS: $line"
                }
            }
            tail {
                lappend tail $line
            }
        }
    }
    if {$state ne "tail"} {
        error "the abstract ends inside [string toupper $state]"
    }

    # layers only a pin had go after Magic's own OBS layers
    foreach layer [dict keys $obstruction] {
        if {$layer ni $order} {
            lappend order $layer
        }
    }
    set lines [concat $head $pins [list "  OBS"]]
    foreach layer $order {
        if {[dict exists $obstruction $layer]} {
            lappend lines "      LAYER $layer ;" {*}[dict get $obstruction $layer]
        }
    }
    lappend lines "  END" {*}$tail
    return [join $lines \n]\n
}

set handle [open $raw r]
set text [read $handle]
close $handle

set banner [join {
    "# =============================================================================="
    "# lna_core.lef    Abstract of the drawn UWB LNA core"
    "# =============================================================================="
    "# Generated by make lef (layout/lef.tcl, Magic's lef write) from"
    "# build/layout/lna_core.gds. Each pin is the TopMetal2 of its net (pads and"
    "# straps), and every other shape is obstruction."
    ""
} \n]

set handle [open $output.tmp w]
fconfigure $handle -translation lf
puts -nonewline $handle $banner[abstract $text $pinLayers]
close $handle
file rename -force $output.tmp $output
puts "lef: $output"
quit -noprompt
