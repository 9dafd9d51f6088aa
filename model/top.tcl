# ==============================================================================
# top.tcl    The amplifier's top level around a chosen core
# ==============================================================================

namespace eval model {}

proc model::read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Ports of a subcircuit, upper case, with continuation lines joined and
# parameters left out
proc model::subckt_ports {path name} {
    set text [regsub -all {\n\s*\+} [read_text $path] { }]
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt $name"
    }
    set result {}
    foreach port [regexp -all -inline {\S+} $ports] {
        if {![string match *=* $port]} {
            lappend result [string toupper $port]
        }
    }
    return $result
}

# Include lines of a file, their paths resolved against its folder as
# ngspice resolves them
proc model::includes {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set included [file join [file dirname $path] [string trim $name {"'}]]
            if {![file isfile $included]} {
                error "$path includes $name, which does not exist"
            }
            lappend result $included
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

# Text of the top file, unchanged but for its includes. The include of
# lna_core.spice gives way to that file's own includes (the ladder values)
# and to the core file, which must define lna_core with exactly the ports of
# lna_core.spice. lna_core.spice itself is never loaded, so its subcircuit
# and its leaves cannot clash with the core.
proc model::top_level {top core} {
    set top [file normalize $top]
    set core [file normalize $core]
    set text [read_text $top]
    if {![regexp -line -nocase {^\s*\.subckt\s+lna_top\s} $text]} {
        error "$top has no .subckt lna_top"
    }
    set result {}
    set cores 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            append result $line\n
            continue
        }
        set included [file join [file dirname $top] [string trim $name {"'}]]
        if {[file tail $included] ne "lna_core.spice"} {
            if {![file isfile $included]} {
                error "$top includes $name, which does not exist"
            }
            append result ".include $included\n"
            continue
        }
        incr cores
        set want [subckt_ports $included lna_core]
        set got [subckt_ports $core lna_core]
        if {$got ne $want} {
            error "lna_core of $core has ports {$got}, lna_core.spice {$want}"
        }
        foreach path [includes $included] {
            append result ".include $path\n"
        }
        append result ".include $core\n"
    }
    if {$cores != 1} {
        error "$top includes lna_core.spice $cores times, not once"
    }
    return $result
}
