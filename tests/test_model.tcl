# ==============================================================================
# test_model.tcl    Tests of the model's fitting procedures
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests model]
set datafile  y1.dat

source [file join $root tests common.tcl]
source [file join $root model fit.tcl]
source [file join $root model top.tcl]

# A failure raises an error here instead of ending the test.
proc rf::fail {message} {
    error $message
}

set pi [expr {acos(-1)}]
set omega [lmap f {3.1e9 5e9 6.5e9 8e9 10.6e9} {expr {2 * $pi * $f}}]

proc near {name got want tolerance} {
    if {!(abs($got - $want) <= $tolerance)} {
        error "$name = $got, expected $want within $tolerance"
    }
}

proc fails {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no failure"
    }
    if {![string match -nocase *$pattern* $message]} {
        error "failed, but not about '$pattern': $message"
    }
}

# ------------------------------------------------------------------------------
# Element fits
# ------------------------------------------------------------------------------

case conductance_and_capacitance {
    set values [lmap w $omega {list 2.2e-3 [expr {$w * -480e-15}]}]
    lassign [model::fit_conductance $omega $values] g c
    near g $g 2.2e-3 1e-9
    near c $c -480e-15 1e-18
}

# ------------------------------------------------------------------------------
# Polynomial
# ------------------------------------------------------------------------------

# Coefficients like those of the cascode, fifth order, over +-50 mV
set known {6.75e-3 0.0617 0.167 -0.102 0.9 -4.0}
set x {}
set y {}
for {set index -20} {$index <= 20} {incr index} {
    set u [expr {$index * 0.0025}]
    lappend x $u
    set sum 0.0
    foreach coefficient $known power {0 1 2 3 4 5} {
        set sum [expr {$sum + $coefficient * $u ** $power}]
    }
    lappend y $sum
}

case polynomial_known {
    set fitted [model::fit_polynomial $x $y 5]
    foreach want $known got $fitted power {0 1 2 3 4 5} {
        near a$power $got $want [expr {1e-6 * abs($want)}]
    }
}

# A sweep read the wrong way round flips the odd coefficients.
case polynomial_reversed_sweep {
    set fitted [model::fit_polynomial [lmap u $x {expr {-$u}}] $y 5]
    near a3 [lindex $fitted 3] 0.102 1e-6
    near a2 [lindex $fitted 2] 0.167 1e-6
}

case polynomial_too_short {
    fails "more than 5 points" {
        model::fit_polynomial {0 1 2} {0 1 2} 5
    }
}

case polynomial_unequal_lists {
    fails "more than 3 points" {
        model::fit_polynomial $x [lrange $y 1 end] 3
    }
}

# ------------------------------------------------------------------------------
# Gate resistance
# ------------------------------------------------------------------------------

# An inner two-port (gate, src) of pure capacitances and a transconductance,
# seen through 5.2 ohm in series with the gate: Y = Y' - r Y'ik Y'kj / (1 + r Y'kk).
proc embedded {omega r} {
    set ports {gate src}
    set inner [dict create frequency [lmap w $omega {expr {$w / (2 * acos(-1))}}] ports $ports]
    foreach w $omega {
        lappend entries(gate,gate) [list 0 [expr {$w * 640e-15}]]
        lappend entries(gate,src)  [list 0 [expr {$w * -480e-15}]]
        lappend entries(src,gate)  [list -0.059 [expr {$w * -390e-15}]]
        lappend entries(src,src)   [list 0.072 [expr {$w * 470e-15}]]
    }
    foreach row $ports {
        foreach column $ports {
            dict set inner matrix $row $column $entries($row,$column)
        }
    }
    set outer [model::deembed $inner gate [expr {-$r}]]
    list $inner $outer
}

case gate_resistance_known {
    lassign [embedded $omega 5.2] inner outer
    near r_gate [model::gate_resistance $outer gate] 5.2 0.01
    set back [model::deembed $outer gate 5.2]
    foreach row {gate src} {
        foreach column {gate src} {
            foreach want [model::entry $inner $row $column] got [model::entry $back $row $column] {
                near "$row $column" [rf::cabs [rf::csub $got $want]] 0 1e-9
            }
        }
    }
}

# With no series resistance the inner gate is reached at the pin.
case gate_resistance_zero {
    lassign [embedded $omega 0] inner outer
    near r_gate [model::gate_resistance $outer gate] 0 0.01
}

# ------------------------------------------------------------------------------
# Parameters of lna.va
# ------------------------------------------------------------------------------

# The twelve nodes of the bench, all zero but C1 (0.75 pF with 14 fF more at
# RFIN), Cc (1.4 pF), a gate of 0.4 pF and M1's 67 mS into D1. The gate has
# no conductance, so no gate resistance is found.
case parameters_known {
    set ports {rfin ln1 x2 vbg gate src d1 ld lr rfout fg fs}
    set admittance [dict create frequency [lmap w $omega {expr {$w / (2 * $pi)}}] ports $ports]
    foreach row $ports {
        foreach column $ports {
            dict set admittance matrix $row $column [lmap w $omega {list 0 0}]
        }
    }
    foreach {row column g c} {
        rfin rfin  0 0.764e-12   rfin ln1 0 -0.75e-12   ln1 rfin 0 -0.75e-12   ln1 ln1 0 0.75e-12
        ld ld      0 1.4e-12     ld fg    0 -1.4e-12    fg ld    0 -1.4e-12    fg fg   0 1.4e-12
        gate gate  0 0.4e-12     d1 gate  0.067 0
    } {
        dict set admittance matrix $row $column [lmap w $omega {list $g [expr {$w * $c}]}]
    }
    set result [model::parameters $admittance]
    near r_gate [dict get $result r_gate] 0 0.01
    near c_c1   [dict get $result c_c1] 0.75e-12 1e-18
    near c_rfin [dict get $result c_rfin] 14e-15 1e-18
    near c_ln1  [dict get $result c_ln1] 0 1e-18
    near c_cc   [dict get $result c_cc] 1.4e-12 1e-18
    near c_dd   [dict get $result c_dd] 0 1e-18
    near c_gg   [dict get $result c_gg] 0.4e-12 1e-18
    near g_xg   [dict get $result g_xg] 0.067 1e-9
    near g_sg   [dict get $result g_sg] 0 1e-9
}

# ------------------------------------------------------------------------------
# Port runs from ngspice
# ------------------------------------------------------------------------------

# A known two-port driven as the model bench drives the core: 1 pF from a to
# b, 0.2 pF from a to ground, 10 mS at b, and 50 mS from a into b. The signs
# of the entries follow from the source currents.
case twoport_from_ngspice {
    set folder [file join $scratch twoport]
    simulate [file join $cases model_twoport.cir] $folder
    set admittance [model::read_admittance $folder {a b}]
    set omega_run [model::omega $admittance]

    lassign [model::fit_conductance $omega_run [model::entry $admittance a b]] g c
    near c_ab $c -1e-12 1e-15
    lassign [model::fit_conductance $omega_run [model::entry $admittance a a]] g c
    near c_aa $c 1.2e-12 1e-15
    near g_aa $g 0 1e-9
    lassign [model::fit_conductance $omega_run [model::entry $admittance b b]] g c
    near g_bb $g 10e-3 1e-6
    near c_bb $c 1e-12 1e-15

    # the transconductance, with the capacitor's -j omega C beside it
    lassign [model::fit_conductance $omega_run [model::entry $admittance b a]] g c
    near gm $g 50e-3 1e-6
    near c_ba $c -1e-12 1e-15
}

case twoport_missing_run {
    set folder [file join $scratch twoport_missing]
    simulate [file join $cases model_twoport.cir] $folder
    file delete [file join $folder y2.dat]
    fails "cannot read" {
        model::read_admittance $folder {a b}
    }
}

case twoport_garbled_run {
    set folder [file join $scratch twoport_garbled]
    simulate [file join $cases model_twoport.cir] $folder
    set text [slurp [file join $folder y1.dat]]
    set channel [open [file join $folder y1.dat] w]
    puts -nonewline $channel [regsub {\n(\s*\S+\s+)\S+} $text "\n\\1x.5e-3"]
    close $channel
    fails "not a finite number" {
        model::read_admittance $folder {a b}
    }
}

case twoport_missing_column {
    set folder [file join $scratch twoport_column]
    simulate [file join $cases model_twoport.cir] $folder
    fails "no column i(vp3)" {
        model::read_admittance $folder {a b c}
    }
}

# ------------------------------------------------------------------------------
# Noise of the held ports
# ------------------------------------------------------------------------------

set noise_ports {rfin ln1 gate src d1 ld lr fs rfout}
set noise_pairs {{d1 src} {ld d1} {gate d1} {rfin ln1} {fs rfout}}

proc noise_fixture {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    lassign [model::noise_deck $::noise_ports $::noise_pairs vp3 16 3.1e9 10.6e9] elements control
    set deck [file join $folder model_noise.cir]
    set channel [open $deck w]
    puts $channel [slurp [file join $::cases model_noise.cir]]
    puts $channel "$elements.control\n$control.endc\n.end"
    close $channel
    simulate $deck $folder
    return $folder
}

# The densities of model_noise.cir at 27 C, worked out by hand. A series
# resistor r with capacitor c gives 4kTr (omega c)^2 / (1 + (omega r c)^2),
# within 0.5% of q = 4kTr c^2 over the band.
set four_kt [expr {4 * 1.380649e-23 * 300.15}]

case noise_known {
    set folder [noise_fixture noise_known]
    set result [model::noise_parameters [model::read_noise $folder $noise_ports $noise_pairs]]
    set vm [expr {$four_kt * 200}]
    near n_drain     [dict get $result n_drain]     [expr {0.05 ** 2 * $vm}]   [expr {1e-3 * 0.05 ** 2 * $vm}]
    near n_cascode   [dict get $result n_cascode]   [expr {$four_kt / 1e3}]    [expr {1e-3 * $four_kt / 1e3}]
    near q_gate_corr [dict get $result q_gate_corr] [expr {-0.2e-12 * sqrt($vm)}] [expr {1e-3 * 0.2e-12 * sqrt($vm)}]
    near q_gate_free [dict get $result q_gate_free] 0 [expr {0.05 * 0.2e-12 * sqrt($vm)}]
    near q_c1        [dict get $result q_c1]        [expr {$four_kt * 1e-24}]  [expr {5e-3 * $four_kt * 1e-24}]
    near q_out       [dict get $result q_out]       [expr {$four_kt * 2e-24}]  [expr {5e-3 * $four_kt * 2e-24}]
    near n_lr        [dict get $result n_lr]        [expr {$four_kt / 45}]     [expr {1e-3 * $four_kt / 45}]

    # nothing left over where the branches explain the port
    foreach port {src d1 ld gate} {
        near n_$port [dict get $result n_$port] 0 [expr {1e-3 * $four_kt / 45}]
    }
}

case noise_missing_run {
    set folder [noise_fixture noise_missing]
    file delete [file join $folder turn_gate_d1.dat]
    fails "cannot read" {
        model::read_noise $folder $noise_ports $noise_pairs
    }
}

case noise_garbled_run {
    set folder [noise_fixture noise_garbled]
    set text [slurp [file join $folder d1.dat]]
    set channel [open [file join $folder d1.dat] w]
    puts -nonewline $channel [regsub {\n(\s*\S+\s+)\S+} $text "\n\\1nan"]
    close $channel
    fails "not a finite number" {
        model::read_noise $folder $noise_ports $noise_pairs
    }
}

case noise_pair_of_no_port {
    fails "vbg is no port" {
        model::noise_deck $noise_ports {{d1 src} {vbg d1}} vp3 16 3.1e9 10.6e9
    }
}

# White and charge densities given in both orders of size
case noise_white_and_charge {
    set omega_band [lmap f {3.1e9 5e9 6.5e9 8e9 10.6e9} {expr {2 * $pi * $f}}]
    foreach {white charge} {1e-22 1e-45  1e-24 1e-43} {
        set density [lmap w $omega_band {expr {$white + $charge * $w * $w}}]
        lassign [model::fit_white_and_charge $omega_band $density] a b
        near white $a $white [expr {1e-6 * $white}]
        near charge $b $charge [expr {1e-6 * $charge}]
    }

    # a density that falls with frequency has no charge part
    set density [lmap w $omega_band {expr {1e-22 - 1e-46 * $w * $w}}]
    lassign [model::fit_white_and_charge $omega_band $density] a b
    near charge_falling $b 0 0
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

# The fixture in a scratch folder of its own, so that a case can damage it
proc fixture {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach path [glob [file join $::cases model_top *]] {
        file copy $path $folder
    }
    return $folder
}

proc rewrite {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# 1 V through the core into rload. The stand-in's 50 ohm gives 0.5 V; the
# core of lna_core.spice (150 ohm) would give 0.25 V, and a missing rload
# stops ngspice.
case top_level_divider {
    set folder [fixture top_divider]
    set deck "Top level with a stand-in core\n"
    append deck [model::top_level [file join $folder lna_top.spice] [file join $folder stand_in.spice]]
    append deck "v1     in 0 dc 1\nxdut   in out lna_top\n"
    append deck ".control\nset num_threads=1\nop\nprint v(out)\n.endc\n.end\n"
    set channel [open [file join $folder divider.cir] w]
    puts -nonewline $channel $deck
    close $channel
    simulate [file join $folder divider.cir] [file join $folder run]
    set log [slurp [file join $folder run ngspice.log]]
    if {![regexp -line {^v\(out\) = (\S+)} $log -> out]} {
        error "no v(out) in the log"
    }
    near v(out) $out 0.5 1e-6
}

# The real top level: every line of lna_top.spice but its includes, in order,
# and the model in place of lna_core.spice
case top_level_lna_top {
    set top [file join $root spice lna_top.spice]
    set text [model::top_level $top [file join $root model lna_model.spice]]
    set want {}
    foreach line [split [slurp $top] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend want $line
        }
    }
    set got {}
    set included {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            lappend included [file tail $path]
        } else {
            lappend got $line
        }
    }
    if {[lrange $got 0 end-1] ne $want} {
        error "the top level's own lines differ from lna_top.spice"
    }
    foreach name {inductor_q10.spice ladder.spice lna_model.spice} {
        if {$name ni $included} {
            error "no include of $name: $included"
        }
    }
    if {"lna_core.spice" in $included} {
        error "lna_core.spice is included"
    }
}

case top_level_missing_top {
    set folder [fixture top_missing]
    fails "does not exist" {
        model::top_level [file join $folder nothing.spice] [file join $folder stand_in.spice]
    }
}

case top_level_missing_core {
    set folder [fixture top_missing_core]
    fails "does not exist" {
        model::top_level [file join $folder lna_top.spice] [file join $folder nothing.spice]
    }
}

case top_level_missing_values {
    set folder [fixture top_missing_values]
    file delete [file join $folder values.spice]
    fails "values.spice, which does not exist" {
        model::top_level [file join $folder lna_top.spice] [file join $folder stand_in.spice]
    }
}

case top_level_no_core_include {
    set folder [fixture top_no_include]
    rewrite [file join $folder lna_top.spice] ".include lna_core.spice" "* no core"
    fails "0 times" {
        model::top_level [file join $folder lna_top.spice] [file join $folder stand_in.spice]
    }
}

case top_level_garbled_subckt {
    set folder [fixture top_garbled]
    rewrite [file join $folder lna_top.spice] ".subckt lna_top IN OUT" ".subckt lna_tpo IN OUT"
    fails "no .subckt lna_top" {
        model::top_level [file join $folder lna_top.spice] [file join $folder stand_in.spice]
    }
}

# A stand-in with its ports the other way round would turn the core.
case top_level_ports_swapped {
    set folder [fixture top_ports]
    rewrite [file join $folder stand_in.spice] ".subckt lna_core A B" ".subckt lna_core B A"
    fails "ports" {
        model::top_level [file join $folder lna_top.spice] [file join $folder stand_in.spice]
    }
}

case top_level_stand_in_without_core {
    set folder [fixture top_no_subckt]
    rewrite [file join $folder stand_in.spice] ".subckt lna_core A B" ".subckt other A B"
    fails "no .subckt lna_core" {
        model::top_level [file join $folder lna_top.spice] [file join $folder stand_in.spice]
    }
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

case bench_outside_signoff {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain env($name)
    }
    refused "SIGNOFF_HEADER is not set" model/bench.tcl
}

# A core whose device has no model stops the first block run.
case bench_failed_simulation {
    set folder [file join $scratch bench]
    file mkdir $folder
    set env(SIGNOFF_HEADER)  [file join $cases model_header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases model_broken.spice]
    set env(SIGNOFF_DIR)     $folder
    set here [pwd]
    cd $root
    set outcome [catch {refused "ngspice" model/bench.tcl} message]
    cd $here
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset env($name)
    }
    if {$outcome} {
        error $message
    }
}

exit [expr {$failures > 0}]
