# ==============================================================================
# test_steps.tcl    Tests of the sweep settings from design values
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set scratch   [file join $root build tests steps]
set script    scripts/steps.tcl
set cases     [file join $root tests cases steps]

source [file join $root tests common.tcl]

proc settings {args} {
    lassign [run $::script {*}$args] status output
    if {$status} {
        error "exit $status: $output"
    }
    return $output
}

proc failing {pattern args} {
    lassign [run $::script {*}$args] status output
    if {$status == 0} {
        error "exit 0: $output"
    }
    if {![regexp -- $pattern $output]} {
        error "the message '$output' does not match '$pattern'"
    }
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

case steps_known {
    set output [settings -factors 0.5,1,2 -from $cases/values.spice la lb]
    if {$output ne "la=1n,2n,4n lb=0.25n,0.5n,1n"} {
        error "got '$output'"
    }
}

case steps_order_kept {
    set output [settings -factors 1.1,0.9 -from $cases/values.spice lb la]
    if {$output ne "lb=0.55n,0.45n la=2.2n,1.8n"} {
        error "got '$output'"
    }
}

case steps_design_files {
    set output [settings -factors 1 ll]
    if {![regexp {^ll=[0-9.]+n$} $output]} {
        error "got '$output'"
    }
}

case steps_missing_name {
    failing {no \.param lc} -factors 1 -from $cases/values.spice lc
}

case steps_missing_file {
    failing {cannot read} -factors 1 -from $cases/absent.spice la
}

case steps_garbled_value {
    failing {not a number} -factors 1 -from $cases/garbled.spice la
}

case steps_bad_factor {
    failing {not a positive number} -factors 1,-2 -from $cases/values.spice la
}

exit [expr {$failures > 0}]
