# ==============================================================================
# test_compression.tcl    Tests of the input 1 dB compression measurement
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests compression]
set datafile  compression.dat
set script    benches/post/compression.tcl

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# A 6.5 GHz staircase from 1 ns on, 6 ns a level, one level for each entry of
# powers (dBm available from 50 ohm) with the gain in dB of the same entry
# from a 50 ohm source into 50 ohm. Steps alternate between two lengths, so
# the script has to interpolate.
proc staircase {powers gains} {
    set omega [expr {2 * acos(-1) * 6.5e9}]
    set stop [expr {1e-9 + 6e-9 * [llength $powers] + 0.01e-9}]
    set text " time            v(src)          v(out)\n"
    set t 0.0
    set index 0
    while {$t <= $stop} {
        set level [expr {min(max(int(floor(($t - 1e-9) / 6e-9)), 0), [llength $powers] - 1)}]
        set source [expr {sqrt(8 * 50 * 1e-3 * 10**([lindex $powers $level] / 10.0))}]
        set ratio [expr {10**([lindex $gains $level] / 20.0)}]
        set phase [expr {$omega * ($t - 1e-9)}]
        set vsrc [expr {$t < 1e-9 ? 0.0 : $source * sin($phase)}]
        set vout [expr {$t < 1e-9 ? 0.0 : 0.5 * $ratio * $source * sin($phase - 0.8)}]
        append text [format " %15.8e %15.8e %15.8e\n" $t $vsrc [expr {0.3 + $vout}]]
        set t [expr {$t + [lindex {1.5e-12 2.5e-12} [expr {[incr index] % 2}]]}]
    }
    return $text
}

set levels  {-30 -28 -26 -24 -22 -20 -18}
set options {-freq 6.5e9 -from 1e-9 -dwell 6e-9 -settle 2e-9 -input v(src)}

# ------------------------------------------------------------------------------
# Memoryless cubic in ngspice
# ------------------------------------------------------------------------------
# y = a1 x + a3 x^3, with x the voltage across the matched 50 ohm input. One
# tone of peak A at x gives a1 A + 3/4 a3 A^3 at its own frequency, 1 dB below
# a1 A at A^2 = (1 - 10^(-1/20)) 4/3 |a1 / a3|. As an available power from
# 50 ohm (A^2 / 100 ohm), for a1 = 4 and a3 = -500:
#   P1dB = 10 log10((1 - 10^(-1/20)) 4/3 |a1 / a3| / 100 ohm / 1 mW) = -19.36 dBm

set a1    4.0
set a3 -500.0
set p1db_exact [expr {10 * log10((1 - 10**(-0.05)) * 4 / 3.0 * abs($a1 / $a3) / 100 / 1e-3)}]

case compression_cubic_ngspice {
    set folder [file join $scratch cubic]
    simulate [file join $cases cubic_compression.cir] $folder
    set result [figures $script {*}$options -levels 16 $folder]
    expect $result p1db_dbm  $p1db_exact 0.1
    expect $result gain_db   [expr {20 * log10($a1)}] 0.05
    expect $result op1db_dbm [expr {$p1db_exact + 20 * log10($a1) - 1}] 0.1
    expect $result first_dbm -40 0.05
    expect $result last_dbm  -10 0.05
}

# ------------------------------------------------------------------------------
# First crossing
# ------------------------------------------------------------------------------
# A level that lies exactly 1 dB below the first one is the answer, whatever
# the interpolation.

case compression_exact_level {
    set text [staircase $levels {12.0 12.0 11.8 11.5 11.0 10.4 9.0}]
    set result [figures $script {*}$options -levels 7 [place exact $text]]
    expect $result p1db_dbm  -22 0.02
    expect $result gain_db   12 0.02
    expect $result op1db_dbm -11 0.02
}

# A dip to 1 dB that recovers is still the first crossing.
case compression_first_crossing {
    set text [staircase $levels {12.0 11.7 11.0 11.4 10.6 10.0 9.0}]
    set result [figures $script {*}$options -levels 7 [place first $text]]
    expect $result p1db_dbm -26 0.02
}

# Gain expansion before compression is measured from the first level.
case compression_expansion {
    set text [staircase $levels {10.0 10.2 10.5 10.3 9.0 8.0 7.0}]
    set result [figures $script {*}$options -levels 7 [place expansion $text]]
    expect $result p1db_dbm -22 0.02
    expect $result gain_db  10 0.02
}

# Into 100 ohm the same voltages give 3.01 dB less gain, and P1dB stays.
case compression_load {
    set text [staircase $levels {12.0 12.0 11.8 11.5 11.0 10.4 9.0}]
    set result [figures $script {*}$options -levels 7 -rl 100 [place load $text]]
    expect $result gain_db  [expr {12 - 10 * log10(2)}] 0.02
    expect $result p1db_dbm -22 0.02
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

set good [staircase $levels {12.0 12.0 11.8 11.5 11.0 10.4 9.0}]

case compression_never_compressed {
    set text [staircase $levels {12.0 12.0 11.9 11.8 11.6 11.4 11.1}]
    refused {never falls 1 dB} $script {*}$options -levels 7 [place never $text]
}

# Swapped names make the source the output, which expands and never compresses.
case compression_swapped_columns {
    set swapped [regsub {v\(src\)(\s+)v\(out\)} $good {v(out)\1v(src)}]
    refused {never falls 1 dB} $script {*}$options -levels 7 [place swapped $swapped]
}

case compression_falling_source {
    set text [staircase {-30 -28 -26 -27 -22 -20 -18} {12.0 12.0 11.8 11.5 11.0 10.4 9.0}]
    refused {does not rise} $script {*}$options -levels 7 [place falling $text]
}

case compression_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script {*}$options -levels 7 [file join $scratch empty]
}

case compression_garbled_line {
    set lines [split $good \n]
    set text [join [lreplace $lines 9 9 [string map {e-1 e-1Z} [lindex $lines 9]]] \n]
    refused {not a finite number} $script {*}$options -levels 7 [place garbled $text]
}

case compression_missing_column {
    refused {no column v(in)} $script -freq 6.5e9 -from 1e-9 -dwell 6e-9 -settle 2e-9 -levels 7 [place column $good]
}

# 6 ns less 2.5 ns is 22.75 periods of 6.5 GHz.
case compression_partial_periods {
    refused {not a whole number} $script -freq 6.5e9 -from 1e-9 -dwell 6e-9 -settle 2.5e-9 -input v(src) -levels 7 [place partial $good]
}

case compression_levels_outside {
    refused {do not lie in the data} $script {*}$options -levels 9 [place outside $good]
}

case compression_no_levels {
    refused {-levels is required} $script {*}$options [place no_levels $good]
}

exit [expr {$failures > 0}]
