# ==============================================================================
# test_views.tcl    Tests of the symbols and the Verilog stub
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests views]
set datafile  views.sch
set xschemrc  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

source [file join $root tests common.tcl]
cd $root

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

# Pins of a .subckt line, continuation lines included.
proc subckt_pins {path name} {
    set text [regsub -all {\n\+} [slurp $path] { }]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    error "no .subckt $name in $path"
}

# Netlists a schematic as the Makefile does, into its own folder of the
# scratch area, and returns the netlist.
proc netlist {schematic} {
    set folder [file join $::scratch netlist_[file rootname [file tail $schematic]]]
    file delete -force $folder
    file mkdir $folder [file join $::env(HOME) .xschem]
    set status [catch {exec xschem -n -s -q -x --rcfile $::xschemrc --tcl {set undo_type memory} \
        -o $folder $schematic 2>@1} output]
    set path [file join $folder [file rootname [file tail $schematic]].spice]
    if {$status} {
        error "xschem on [file tail $schematic]: $output"
    }
    if {![file exists $path]} {
        error "xschem wrote no netlist of [file tail $schematic]: $output"
    }
    set text [slurp $path]
    if {[regexp -line {^\*.*IS MISSING.*$} $text missing]} {
        error "xschem found no symbol: $missing"
    }
    return $text
}

# Nodes of one instance line and the subcircuit it calls.
proc instance {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            return [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    error "no instance $name in the netlist"
}

proc same_order {what got want} {
    if {$got ne $want} {
        error "$what mismatch: {$got}, while the subcircuit has {$want}"
    }
}

# Every net of the test schematic is named after the pin it touches, so an
# instance's nodes must read as the subcircuit's pins.
proc check_instance {text name cell} {
    lassign [instance $text $name] nodes called
    if {$called ne $cell} {
        error "$name calls $called, not $cell"
    }
    same_order "$name node order" $nodes [subckt_pins spice/$cell.spice $cell]
}

# Ports of a Verilog module header as {direction name} pairs.
proc verilog_ports {path module} {
    set text [regsub -all {//[^\n]*} [slurp $path] {}]
    if {![regexp "module\\s+$module\\s*\\((.*?)\\);" $text - header]} {
        error "no module $module in $path"
    }
    set ports {}
    foreach item [split $header ,] {
        set words [regexp -all -inline {\S+} $item]
        if {[llength $words] != 2 || [lindex $words 0] ni {input output inout}} {
            error "unread port declaration '[string trim $item]' in $path"
        }
        lappend ports $words
    }
    return $ports
}

proc check_stub {path} {
    set ports [verilog_ports $path lna_core]
    set names {}
    foreach port $ports {
        lappend names [lindex $port 1]
    }
    same_order "lna_core port order" $names [subckt_pins spice/lna_core.spice lna_core]
    return $ports
}

# The check must stop with a mismatch.
proc mismatched {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "a mismatch went unreported"
    }
    if {![string match "*mismatch*" $message]} {
        error "failed, but not on the order: $message"
    }
}

# A copy of a symbol with the places of two pins exchanged, names and
# netlist format kept.
proc swap_pins {symbol first second} {
    set lines {}
    set places [dict create]
    foreach line [split [slurp $symbol] \n] {
        if {[regexp {^B 5 (\S+ \S+ \S+ \S+) \{name=(\w+)} $line - place name]} {
            dict set places $name $place
        }
    }
    foreach line [split [slurp $symbol] \n] {
        if {[regexp {^B 5 (\S+ \S+ \S+ \S+) \{name=(\w+)(.*)$} $line - place name rest]} {
            if {$name eq $first} {
                set line "B 5 [dict get $places $second] \{name=$name$rest"
            } elseif {$name eq $second} {
                set line "B 5 [dict get $places $first] \{name=$name$rest"
            }
        }
        lappend lines $line
    }
    if {![dict exists $places $first] || ![dict exists $places $second]} {
        error "[file tail $symbol] lacks $first or $second"
    }
    return [write [file tail $symbol] [join $lines \n]]
}

proc iverilog {args} {
    set status [catch {exec iverilog -g2012 -Wall -o [file join $::scratch a.out] {*}$args 2>@1} output]
    list $status $output
}

# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

set schematic [file join $cases views.sch]

case views_symbol_top {
    check_instance [netlist $schematic] xtop lna_top
}

case views_symbol_core {
    check_instance [netlist $schematic] xcore lna_core
}

case views_symbol_swapped {
    set top  [swap_pins xschem/lna_top.sym RFIN RFOUT]
    set core [swap_pins xschem/lna_core.sym GATE SRC]
    set text [slurp $schematic]
    set text [string map [list "{xschem/lna_top.sym}" "{$top}" "{xschem/lna_core.sym}" "{$core}"] $text]
    set text [netlist [write swapped.sch $text]]
    mismatched {check_instance $text xtop lna_top}
    mismatched {check_instance $text xcore lna_core}
}

case views_symbol_missing {
    set text [string map [list "{xschem/lna_core.sym}" "{[file join $scratch nothing.sym]}"] [slurp $schematic]]
    if {![catch {netlist [write missing.sch $text]} message]} {
        error "a missing symbol went unreported"
    }
    if {![string match "*no symbol*" $message]} {
        error "failed, but not on the symbol: $message"
    }
}

# ------------------------------------------------------------------------------
# Verilog stub
# ------------------------------------------------------------------------------

case views_verilog_compile {
    lassign [iverilog -s views_top verilog/lna_core.v [file join $cases views_top.v]] status output
    if {$status || [string trim $output] ne ""} {
        error "iverilog: $output"
    }
}

case views_verilog_ports {
    foreach port [check_stub verilog/lna_core.v] {
        lassign $port direction name
        set want [expr {$name eq "PD" ? "input" : "inout"}]
        if {$direction ne $want} {
            error "$name is $direction, not $want"
        }
    }
}

case views_verilog_swapped {
    set text [string map {"inout  RFIN," "inout  RFOUT," "inout  RFOUT," "inout  RFIN,"} [slurp verilog/lna_core.v]]
    if {$text eq [slurp verilog/lna_core.v]} {
        error "the stub's RFIN and RFOUT lines were not found"
    }
    mismatched {check_stub [write lna_core.v $text]}
}

case views_verilog_unknown_port {
    set top [string map {".LN1   (ln1)" ".L1    (ln1)"} [slurp [file join $cases views_top.v]]]
    lassign [iverilog -s views_top verilog/lna_core.v [write views_top.v $top]] status output
    if {$status == 0} {
        error "iverilog took a port that the stub lacks: $output"
    }
}

exit [expr {$failures > 0}]
