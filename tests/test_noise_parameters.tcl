# ==============================================================================
# test_noise_parameters.tcl    Tests of the noise parameter fit
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests noise_parameters]
set datafile  noise.dat
set script    scripts/noise_parameters.tcl
set boltzmann 1.380649e-23
set pi        [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# Source impedances as resistance, series inductance and series capacitance,
# the same five as benches/noise_source.sp.
set sources {
    50   0    10n
    25   0    10n
    100  0    10n
    50   1n   10n
    50   0    0.5p
}

# The test deck with its source replaced, simulated in a folder of its own.
proc simulate_source {name resistance inductance capacitance} {
    set text [slurp [file join $::cases noise_source_twoport.cir]]
    set text [regsub -line {^\.param source_r .*$} $text ".param source_r = $resistance"]
    set text [regsub -line {^\.param source_l .*$} $text ".param source_l = $inductance"]
    set text [regsub -line {^\.param source_c .*$} $text ".param source_c = $capacitance"]
    set deck [write [file join decks $name noise_source_twoport.cir] $text]
    set folder [file join $::scratch $name]
    simulate $deck $folder
    file join $folder noise.dat
}

proc fitted {args} {
    lassign [run $::script {*}$args] status output
    if {$status} {
        error "exit $status: $output"
    }
    return $output
}

proc read_table {path} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# Rows of a run from F = a + b / r + c (r^2 + x^2) / r - d x / r, with r and x
# the source impedance over 50 ohm and the source at 27 C.
proc synthetic {frequencies resistance reactance a b c d} {
    set k $::boltzmann
    set r [expr {$resistance / 50.0}]
    set x [expr {$reactance / 50.0}]
    set factor [expr {$a + $b / $r + $c * ($r * $r + $x * $x) / $r - $d * $x / $r}]
    set text " frequency inoise_spectrum source_temp source_res source_react\n"
    foreach f $frequencies {
        set density [expr {sqrt(4 * $k * 300.15 * $resistance + ($factor - 1) * 4 * $k * 290 * $resistance)}]
        append text [format " %.12e %.12e %.12e %.12e %.12e\n" $f $density 27.0 $resistance $reactance]
    }
    return $text
}

# The linear coefficients of Fmin, rn and yopt, all against 50 ohm.
proc coefficients {fmin rn gopt bopt} {
    list [expr {$fmin - 2 * $rn * $gopt}] $rn [expr {$rn * ($gopt ** 2 + $bopt ** 2)}] [expr {-2 * $rn * $bopt}]
}

# Five runs of one set of coefficients, as run folders.
proc synthetic_runs {name frequencies coefficients} {
    set paths {}
    set index 0
    foreach {resistance reactance} {50 0  25 0  100 0  50 40  50 -60} {
        set folder [place $name/run[incr index] [synthetic $frequencies $resistance $reactance {*}$coefficients]]
        lappend paths [file join $folder noise.dat]
    }
    return $paths
}

# ------------------------------------------------------------------------------
# Known two-port from ngspice
# ------------------------------------------------------------------------------
# R1 = 10 ohm and L1 = 1 nH in series, then R2 = 390 ohm to ground, at T =
# 85 C, so t = T / 290 K = 1.235. With the source Zs = Rs + j Xs,
#   F = 1 + t (R1 + |Zs + R1 + j w L1|^2 / R2) / Rs
# which is least at Xs = -w L1 and Rs = Ropt = sqrt(R1 (R1 + R2)) = 63.25 ohm.
#   Fmin = 1 + 2 t (R1 + Ropt) / R2 = 1.4639 (1.655 dB) at every frequency
#   Rn   = t (R1 + (R1^2 + (w L1)^2) / R2)
#   Zopt = Ropt - j w L1, capacitive, so the angle of Gamma_opt is negative
# The table gives the values that follow.
#
#   frequency   Rn / 50 ohm   |Gamma_opt|   angle
#   3.1 GHz     0.2774        0.2050        -46.02 degrees
#   6.5 GHz     0.3590        0.3566        -52.20 degrees
#   10.6 GHz    0.5343        0.5169        -48.29 degrees

set r1       10.0
set l1       1e-9
set r2       390.0
set ratio    [expr {(85 + 273.15) / 290.0}]
set ropt     [expr {sqrt($r1 * ($r1 + $r2))}]
set fmin     [expr {1 + 2 * $ratio * ($r1 + $ropt) / $r2}]

proc expected {f} {
    set x1 [expr {2 * $::pi * $f * $::l1}]
    set rn [expr {$::ratio * ($::r1 + ($::r1 ** 2 + $x1 ** 2) / $::r2)}]
    set zr [expr {$::ropt - 50}]
    set zi [expr {-$x1}]
    set dr [expr {$::ropt + 50}]
    set gamma_re [expr {($zr * $dr + $zi * $zi) / ($dr ** 2 + $zi ** 2)}]
    set gamma_im [expr {($zi * $dr - $zr * $zi) / ($dr ** 2 + $zi ** 2)}]
    list [expr {10 * log10($::fmin)}] [expr {hypot($gamma_re, $gamma_im)}] \
         [expr {atan2($gamma_im, $gamma_re) * 180 / $::pi}] [expr {$rn / 50}]
}

set twoport {}
set index 0
foreach {resistance inductance capacitance} $sources {
    lappend twoport [simulate_source source[incr index] $resistance $inductance $capacitance]
}

case noise_parameters_known_twoport {
    set output [file join $scratch twoport.dat]
    set result [figures $script -output $output {*}$twoport]
    set rows [read_table $output]
    if {[llength $rows] != 76} {
        error "[llength $rows] rows, expected 76"
    }
    foreach row $rows {
        lassign $row f nfmin magnitude angle rn
        lassign [expected $f] want_nfmin want_magnitude want_angle want_rn
        foreach {name got want tolerance} [list NFmin $nfmin $want_nfmin 0.005 |Gamma_opt| $magnitude $want_magnitude 0.002 \
                angle $angle $want_angle 0.2 rn $rn $want_rn [expr {0.002 * $want_rn}]] {
            if {!(abs($got - $want) <= $tolerance)} {
                error "$name at $f Hz is $got, expected $want within $tolerance"
            }
        }
    }
    foreach {tag f} {3g1 3.1e9 6g5 6.5e9 10g6 10.6e9} {
        lassign [expected $f] want_nfmin want_magnitude want_angle want_rn
        expect $result nfmin_${tag}_db $want_nfmin 0.005
        expect $result gamma_mag_${tag} $want_magnitude 0.002
        expect $result gamma_deg_${tag} $want_angle 0.2
        expect $result rn_${tag} $want_rn [expr {0.002 * $want_rn}]
    }
    expect $result fit_residual_max_db 0 1e-4

    # the table above, as written
    expect $result nfmin_6g5_db  1.655   0.005
    expect $result rn_6g5        0.3590  0.001
    expect $result gamma_mag_6g5 0.3566  0.002
    expect $result gamma_deg_6g5 -52.20  0.2
}

# The same runs in the opposite order must give the same table.
case noise_parameters_order {
    set forward [file join $scratch forward.dat]
    set backward [file join $scratch backward.dat]
    fitted -output $forward {*}$twoport
    fitted -output $backward {*}[lreverse $twoport]
    foreach one [read_table $forward] other [read_table $backward] {
        foreach a $one b $other {
            if {!(abs($a - $b) <= 1e-6 * max(abs($a), 1e-3))} {
                error "rows differ: '$one' and '$other'"
            }
        }
    }
}

# Four impedances are enough, and must give the same answer.
case noise_parameters_four_runs {
    set result [figures $script {*}[lrange $twoport 0 3]]
    lassign [expected 6.5e9] want_nfmin want_magnitude want_angle want_rn
    expect $result nfmin_6g5_db $want_nfmin 0.005
    expect $result gamma_deg_6g5 $want_angle 0.2
    expect $result rn_6g5 $want_rn [expr {0.002 * $want_rn}]
}

# ------------------------------------------------------------------------------
# Back to the noise bench at 50 ohm
# ------------------------------------------------------------------------------
# The 50 ohm run stands for the noise bench, so the difference is only the
# fit's residual.

case noise_parameters_reference {
    set result [figures $script -reference [lindex $twoport 0] -limit 0.1 {*}$twoport]
    expect $result nf50_difference_db 0 1e-3
}

# References raised by 0.05 dB at one end and lowered by 0.08 dB at the
# other, each way round. The worst is 0.08 dB, with its sign and place.
set frequencies {3.1e9 6.5e9 10.6e9}
set known [coefficients 1.5 0.4 0.8 -0.3]
set runs [synthetic_runs synthetic $frequencies $known]

proc shifted {name shifts} {
    set k $::boltzmann
    set factor [expr {1.5 + 0.4 * ((1 - 0.8) ** 2 + 0.3 ** 2)}]
    set text " frequency inoise_spectrum source_temp source_res\n"
    foreach f $::frequencies shift $shifts {
        set raised [expr {$factor * 10 ** ($shift / 10.0)}]
        set density [expr {sqrt(4 * $k * 300.15 * 50 + ($raised - 1) * 4 * $k * 290 * 50)}]
        append text [format " %.12e %.12e %.12e %.12e\n" $f $density 27.0 50.0]
    }
    file join [place $name $text] noise.dat
}

foreach {name shifts want at} {
    noise_parameters_worst_high {0.05 0.0 -0.08} 0.08 10.6
    noise_parameters_worst_low  {-0.08 0.0 0.05} 0.08 3.1
} {
    case $name {
        set result [figures $script -reference [shifted $name $shifts] -limit 0.1 {*}$runs]
        expect $result nf50_difference_db $want 1e-6
        expect $result nf50_difference_ghz $at 1e-9
    }
}

case noise_parameters_reference_off {
    refused {differs from} $script -reference [shifted reference_off {0.0 0.15 0.0}] -limit 0.1 {*}$runs
}

case noise_parameters_reference_grid {
    set text [synthetic {3.1e9 6.5e9 10.5e9} 50 0 {*}$known]
    refused {frequencies} $script -reference [file join [place reference_grid $text] noise.dat] -limit 0.1 {*}$runs
}

# ------------------------------------------------------------------------------
# Known parameters from their formula
# ------------------------------------------------------------------------------
# Fmin = 1.5, rn = 0.4 and yopt = 0.8 - j 0.3, so
# Gamma_opt = (0.2 + j 0.3) / (1.8 - j 0.3) = 0.1978 at 64.65 degrees.

case noise_parameters_synthetic {
    set result [figures $script {*}$runs]
    expect $result nfmin_6g5_db [expr {10 * log10(1.5)}] 1e-4
    expect $result rn_6g5 0.4 1e-5
    set gamma_re [expr {(0.2 * 1.8 - 0.3 * 0.3) / (1.8 ** 2 + 0.3 ** 2)}]
    set gamma_im [expr {(0.3 * 1.8 + 0.2 * 0.3) / (1.8 ** 2 + 0.3 ** 2)}]
    expect $result gamma_mag_6g5 [expr {hypot($gamma_re, $gamma_im)}] 1e-5
    expect $result gamma_deg_6g5 [expr {atan2($gamma_im, $gamma_re) * 180 / $pi}] 1e-3
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

case noise_parameters_three_runs {
    refused {at least 4} $script {*}[lrange $twoport 0 2]
}

case noise_parameters_repeated_run {
    refused {3 distinct} $script {*}[lrange $twoport 0 2] [lindex $twoport 0]
}

case noise_parameters_missing_run {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script {*}[lrange $twoport 0 3] [file join $scratch empty noise.dat]
}

case noise_parameters_garbled_run {
    set lines [split [string trim [slurp [lindex $twoport 3]] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 5]]
    set text [join [lreplace $lines 5 5 " [join [lreplace $fields 1 1 n/a]]"] \n]
    refused {not a finite number} $script {*}[lrange $twoport 0 2] [file join [place garbled $text] noise.dat] [lindex $twoport 4]
}

case noise_parameters_frequencies_differ {
    set lines [split [string trim [slurp [lindex $twoport 2]] \n] \n]
    set text [join [lrange $lines 0 end-1] \n]
    refused {frequencies} $script {*}[lrange $twoport 0 1] [file join [place short $text] noise.dat] {*}[lrange $twoport 3 4]
}

case noise_parameters_no_reactance {
    set lines [split [string trim [slurp [lindex $twoport 0]] \n] \n]
    set text [join [lmap line $lines {join [lrange [regexp -all -inline {\S+} $line] 0 end-1]}] \n]
    refused {no column source_react} $script [file join [place no_reactance $text] noise.dat] {*}[lrange $twoport 1 4]
}

foreach {name pattern coefficients} [list \
    noise_parameters_negative_rn  {Rn =}     [list 1.8 -0.2 0.1 0.05] \
    noise_parameters_gopt_zero    {Gopt^2 =} [list 1.2 0.4 0.01 0.4] \
    noise_parameters_fmin_below_1 {Fmin =}   [coefficients 0.9 0.4 0.8 -0.3]] {
    case $name {
        refused $pattern $::script {*}[synthetic_runs $name $::frequencies $coefficients]
    }
}

# Resistive sources alone cannot give Bopt.
case noise_parameters_resistive_only {
    set paths {}
    foreach resistance {25 50 75 100} {
        set folder [place resistive_$resistance [synthetic $frequencies $resistance 0 {*}$known]]
        lappend paths [file join $folder noise.dat]
    }
    refused {do not separate} $script {*}$paths
}

case noise_parameters_limit_alone {
    refused {go together} $script -limit 0.1 {*}$runs
}

exit [expr {$failures > 0}]
