# ==============================================================================
# test_tone.tcl    Tests of the single-tone gain post script
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests tone]
set datafile  tone.dat
set script    benches/post/tone.tcl

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# A 6.5 GHz source of 10 mV and an output of 12.6 mV with its own phase, a
# second harmonic and DC on both. Steps alternate between two lengths, so
# the script has to interpolate.
proc synthetic {header steps stop} {
    set omega [expr {2 * acos(-1) * 6.5e9}]
    set text " $header\n"
    set t 0.0
    set index 0
    while {$t <= $stop} {
        set source [expr {0.6 + 0.010 * sin($omega * $t + 0.3)}]
        set output [expr {0.45 + 0.0126 * sin($omega * $t - 1.1) + 0.003 * sin(2 * $omega * $t)}]
        append text [format " %15.8e %15.8e %15.8e\n" $t $source $output]
        set t [expr {$t + [lindex $steps [expr {[incr index] % [llength $steps]}]]}]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Known amplitudes
# ------------------------------------------------------------------------------

set straight [synthetic "time            v(in)           v(out)" {1.5e-12 2.5e-12} 3.01e-9]
set window   {-freq 6.5e9 -from 1e-9 -to 3e-9}

case tone_synthetic {
    set result [figures $script {*}$window [place synthetic $straight]]
    expect $result gain_db    [expr {20 * log10(2 * 12.6 / 10)}] 0.01
    expect $result vout_amp_v 0.0126 [expr {0.005 * 0.0126}]
    expect $result vsrc_amp_v 0.0100 [expr {0.005 * 0.0100}]
}

# Swapping the names in the header swaps the signals, so the gain must change.
case tone_swapped_columns {
    set swapped [regsub {v\(in\)(\s+)v\(out\)} $straight {v(out)\1v(in)}]
    set result [figures $script {*}$window [place swapped $swapped]]
    expect $result gain_db [expr {20 * log10(2 * 10 / 12.6)}] 0.01
}

# Into 100 ohm from 50 ohm: 10 log10(4 x 50 / 100 x 1.26^2) = 5.02 dB.
case tone_unequal_terminations {
    set result [figures $script {*}$window -rl 100 [place terminations $straight]]
    expect $result gain_db [expr {10 * log10(4 * 50.0 / 100 * 1.26**2)}] 0.01
}

# 10 mV behind 50 ohm into a matched 6 dB pad and 50 ohm: 2.5 mV, -6.02 dB.
case tone_attenuator_ngspice {
    set folder [file join $scratch attenuator]
    simulate [file join $cases attenuator_tone.cir] $folder
    set result [figures $script -freq 6.5e9 -from 1e-9 $folder]
    expect $result gain_db    [expr {20 * log10(0.5)}] 0.02
    expect $result vsrc_amp_v 0.0100 [expr {0.005 * 0.0100}]
    expect $result vout_amp_v 0.0025 [expr {0.005 * 0.0025}]
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

case tone_few_periods {
    refused {fewer than 10} $script -freq 6.5e9 -from 1e-9 -to 2.4e-9 [place few $straight]
}

case tone_coarse_step {
    set coarse [synthetic "time            v(in)           v(out)" {25e-12} 3.01e-9]
    refused {fewer than 8 samples} $script {*}$window [place coarse $coarse]
}

case tone_missing_column {
    refused {no column v(src)} $script {*}$window -input v(src) [place missing_column $straight]
}

case tone_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script {*}$window [file join $scratch empty]
}

case tone_garbled_number {
    set lines [split $straight \n]
    set text [join [lreplace $lines 5 5 [string map {e-12 e-1Z} [lindex $lines 5]]] \n]
    refused {not a finite number} $script {*}$window [place garbled $text]
}

case tone_window_outside {
    refused {does not lie in the data} $script -freq 6.5e9 -from 2.5e-9 -to 4e-9 [place outside $straight]
}

case tone_no_frequency {
    refused {-freq is required} $script -from 1e-9 [place no_frequency $straight]
}

exit [expr {$failures > 0}]
