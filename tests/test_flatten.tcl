# ==============================================================================
# test_flatten.tcl    Tests of the core netlist flattener
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set scratch   [file join $root build tests flatten]
set datafile  top.spice
set script    scripts/flatten.tcl

source [file join $root tests common.tcl]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# A leaf as xschem writes it, its .subckt commented out, and a top that
# names the ports in another order.
set leaf [write leaf.spice "** sch_path: leaf.sch\n**.subckt amp IN OUT VSS\nXM1 OUT IN MID VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\nXR1 MID VSS VSS rppd w=1u l=2u m=1 b=0\n**.ends\n.end\n"]
set top [write top.spice ".subckt core A B GND\nxa A B GND amp\nxc B GND cap_cmim w=10u l=10u m=1\n.ends core\n"]

proc flat {args} {
    lassign [run $::script {*}$args] status output
    if {$status} {
        error "exit $status: $output"
    }
    return $output
}

case flatten_ports_and_inner_nets {
    set output [flat $top $leaf]
    if {![regexp -line {^XM1_xa B A xa_mid GND sg13_lv_nmos w=2u} $output]} {
        error "device not mapped: $output"
    }
    if {![regexp -line {^XR1_xa xa_mid GND GND rppd w=1u l=2u} $output]} {
        error "resistor not mapped: $output"
    }
    if {![regexp -line {^xc B GND cap_cmim} $output]} {
        error "other lines must pass unchanged: $output"
    }
}

case flatten_missing_leaf_file {
    refused "no" $script $top [file join $scratch nothing.spice]
}

case flatten_no_instance {
    refused "no instance" $script [write plain.spice ".subckt core A\nxc A 0 cap_cmim w=1u l=1u\n.ends\n"] $leaf
}

case flatten_port_count {
    refused "ports" $script [write short.spice ".subckt core A\nxa A B amp\n.ends\n"] $leaf
}

case flatten_unclosed_leaf {
    refused "no .ends" $script $top [write open.spice ".subckt amp IN OUT VSS\nXM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u\n"]
}

exit [expr {$failures > 0}]
