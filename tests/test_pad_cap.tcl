# ==============================================================================
# test_pad_cap.tcl    Tests of the RFIN load and its capacitance bench
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set scratch   [file join $root build tests pad_cap]
set deck      benches/pad_cap.sp

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# The deck as signoff runs it at tt, 1.2 V and 27 C: the kit's diode library
# first, then the deck, then the swept parameters after the deck's own, so
# that they win. Without the kit, the ESD subcircuits are missing.
proc pad_run {name settings {kit 1}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set lines [list "pad_cap test $name"]
    if {$kit} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        lappend lines ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt"
    }
    lappend lines ".temp 27" ".param vdd=1.2"
    foreach line [lrange [split [slurp [file join $::root $::deck]] \n] 1 end] {
        if {[string trim $line] eq ".end"} {
            continue
        }
        lappend lines [regsub {^\.include (\S+)} $line ".include $::root/\\1"]
    }
    foreach {parameter value} $settings {
        lappend lines ".param $parameter=$value"
    }
    lappend lines .end
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& ngspice.log}]
    cd $here
    set log [slurp [file join $folder ngspice.log]]
    if {$status || [regexp -line {^Error} $log]} {
        error "ngspice failed: [string trim [lindex [regexp -all -inline -line {^(?:Error.*|esd = .*)$} $log] 0]]"
    }
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(pad_\w+) = (\S+)$} $log] {
        dict set result $name $value
    }
    return $result
}

proc refused_run {pattern name settings {kit 1}} {
    if {![catch {pad_run $name $settings $kit} message]} {
        error "the run gave $message"
    }
    if {![string match -nocase *$pattern* $message]} {
        error "failed, but not about '$pattern': $message"
    }
}

# Junction capacitance of a kit ESD diode, level 1, at reverse bias (V).
proc junction_ff {cj0 area vj m reverse} {
    expr {$cj0 * $area / (1 + $reverse / $vj) ** $m * 1e15}
}

# The pair at RFIN = 0 V: diodevdd reverse biased by VDD, diodevss at zero
# bias, with the kit's model cards and areas.
proc pair_ff {area} {
    expr {[junction_ff 8.716e-16 $area 0.6621 0.3294 1.2] + [junction_ff 9.42e-16 $area 0.6684 0.3012 0.0]}
}

# ------------------------------------------------------------------------------
# Known loads
# ------------------------------------------------------------------------------

case pad_cap_alone {
    set result [pad_run alone {crfin 150f}]
    expect $result pad_cap_ff 150.0 0.01
    expect $result pad_g_us   0.0   1e-6
}

case pad_cap_zero {
    set result [pad_run zero {crfin 0}]
    expect $result pad_cap_ff 0.0 1e-6
}

# The diodes' series resistance moves the reading by (omega R C)^2, under 1e-4.
case pad_cap_pair_2kv {
    set result [pad_run pair_2kv {esd 2}]
    expect $result pad_cap_ff [pair_ff 35] [expr {0.002 * [pair_ff 35]}]
    if {!([dict get $result pad_g_us] > 0)} {
        error "pad_g_us = [dict get $result pad_g_us], expected the diodes' loss above 0"
    }
}

case pad_cap_pair_4kv {
    set result [pad_run pair_4kv {esd 4}]
    expect $result pad_cap_ff [pair_ff 70] [expr {0.002 * [pair_ff 70]}]
}

case pad_cap_pair_and_capacitor {
    set result [pad_run sum {crfin 100f esd 2}]
    expect $result pad_cap_ff [expr {100 + [pair_ff 35]}] [expr {0.002 * [pair_ff 35]}]
}

# ------------------------------------------------------------------------------
# Bad settings
# ------------------------------------------------------------------------------

case pad_cap_unknown_pair {
    refused_run {names no ESD pair} unknown {esd 3}
}

case pad_cap_no_kit {
    refused_run {unknown subckt} no_kit {esd 2} 0
}

exit [expr {$failures > 0}]
