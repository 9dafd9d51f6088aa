# ==============================================================================
# flatten.tcl    Inline leaf subcircuits into the core's netlist
# ==============================================================================
#
# Usage: tclsh scripts/flatten.tcl TOP.spice LEAF.spice ...
#
# Each instance of a leaf in TOP is replaced by the leaf's devices. An inner
# net n of instance xcas becomes xcas_n, the name that Magic's extraction
# gives it, so the benches probe the schematic and the extracted core alike.

proc refuse {message} {
    puts stderr "flatten.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        refuse "no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 2} {
    refuse "usage: tclsh scripts/flatten.tcl TOP.spice LEAF.spice ..."
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

# xschem comments out the .subckt and .ends of its top cell.
foreach path [lrange $argv 1 end] {
    set name {}
    foreach line [split [slurp $path] \n] {
        set line [regsub {^\*\*(\.subckt|\.ends)} $line {\1}]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set name [string tolower $name]
            set leaf($name,ports) [string tolower $ports]
            set leaf($name,body) {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name {}
        } elseif {$name ne {} && [regexp -nocase {^x} $line]} {
            lappend leaf($name,body) $line
        }
    }
    if {$name ne {}} {
        refuse "$path: .subckt $name has no .ends"
    }
}
if {![array exists leaf]} {
    refuse "no leaf subcircuit found"
}

# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

# A device line is name, nets, kit model, then key=value pairs; a net is
# every word between the name and the model.
proc expand {instance cell nets} {
    global leaf
    set ports $leaf($cell,ports)
    if {[llength $ports] != [llength $nets]} {
        refuse "$instance has [llength $nets] nets, $cell has [llength $ports] ports"
    }
    foreach port $ports net $nets {
        set map($port) $net
    }
    set lines {}
    foreach line $leaf($cell,body) {
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -regexp $words {=}]
        if {$first < 0} {
            set first [llength $words]
        }
        set model [expr {$first - 1}]
        set out [list "[lindex $words 0]_$instance"]
        foreach word [lrange $words 1 [expr {$model - 1}]] {
            set key [string tolower $word]
            lappend out [expr {[info exists map($key)] ? $map($key) : "${instance}_$key"}]
        }
        lappend lines [join [concat $out [lrange $words $model end]]]
    }
    return $lines
}

set expanded 0
foreach line [split [slurp [lindex $argv 0]] \n] {
    set words [regexp -all -inline {\S+} $line]
    set cell [string tolower [lindex $words end]]
    if {[regexp -nocase {^x} $line] && [info exists leaf($cell,ports)]} {
        set instance [string tolower [lindex $words 0]]
        puts "* $instance ($cell)"
        puts [join [expand $instance $cell [lrange $words 1 end-1]] \n]
        incr expanded
    } else {
        puts $line
    }
}
if {!$expanded} {
    refuse "no instance of a leaf in [lindex $argv 0]"
}
