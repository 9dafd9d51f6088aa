# ==============================================================================
# test_twotone.tcl    Tests of the two-tone IIP3 measurement
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests twotone]
set datafile  twotone.dat
set script    benches/post/twotone.tcl

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

proc dbm {amplitude} {
    expr {10 * log10($amplitude**2 / 100.0 / 1e-3)}
}

# Tones at 6.5 and 6.6 GHz and products at 6.4 and 6.7 GHz, peak volts in
# that order, on a DC level. Steps alternate between two lengths, so the
# script has to interpolate.
proc synthetic {amplitudes {stop 30.01e-9}} {
    set frequencies {6.5e9 6.6e9 6.4e9 6.7e9}
    set phases {0.3 -1.1 2.0 0.7}
    set steps {1.5e-12 2.5e-12}
    set time {}
    set values {}
    set t 0.0
    set index 0
    while {$t <= $stop} {
        set v 0.45
        foreach frequency $frequencies amplitude $amplitudes phase $phases {
            set v [expr {$v + $amplitude * sin(2 * acos(-1) * $frequency * $t + $phase)}]
        }
        lappend time $t
        lappend values $v
        set t [expr {$t + [lindex $steps [expr {[incr index] % 2}]]}]
    }
    list $time $values
}

proc datafile {time values} {
    set text " time            v(out)\n"
    foreach t $time v $values {
        append text [format " %15.8e %15.8e\n" $t $v]
    }
    return $text
}

# The deck with its tone level replaced, in a folder of its own.
proc simulate_at {name pin} {
    set text [slurp [file join $::cases cubic_twotone.cir]]
    set text [regsub -line {^\.param pin .*$} $text ".param pin = $pin"]
    set deck [write [file join decks cubic_twotone.cir] $text]
    set folder [file join $::scratch $name]
    simulate $deck $folder
    return $folder
}

set window {-f1 6.5e9 -f2 6.6e9 -from 10e-9 -to 30e-9}

# ------------------------------------------------------------------------------
# Memoryless cubic in ngspice
# ------------------------------------------------------------------------------
# y = a1 x + a3 x^3, with x the voltage across the matched 50 ohm input. Two
# tones of peak A at x give products of 3/4 |a3| A^3 at 2 f1 - f2 and
# 2 f2 - f1, which meet the fundamentals a1 A at A^2 = 4/3 |a1 / a3|. As an
# available power from 50 ohm (A^2 / 100 ohm), for a1 = 4 and a3 = -500:
#   IIP3 = 10 log10(2/3 |a1 / a3| / 50 ohm / 1 mW) = -9.72 dBm

set a1         4.0
set a3      -500.0
set iip3_exact [expr {10 * log10(2.0 / 3 * abs($a1 / $a3) / 50 / 1e-3)}]

proc expected_im3 {pin} {
    set peak [expr {sqrt(100 * 1e-3 * 10**($pin / 10.0))}]
    dbm [expr {0.75 * abs($::a3) * $peak**3}]
}

case twotone_cubic_ngspice {
    set result [figures $script {*}$window -pin -35 [simulate_at cubic_35 -35]]
    expect $result iip3_dbm $iip3_exact 0.2
    expect $result gain_db  [expr {20 * log10($a1)}] 0.2
    expect $result fund_dbm [expr {-35 + 20 * log10($a1)}] 0.2
    expect $result im3_dbm  [expected_im3 -35] 0.2
}

# 5 dB less must move IM3 by 15 dB and leave the intercept where it was.
case twotone_cubic_lower_level {
    set high [figures $script {*}$window -pin -35 [file join $scratch cubic_35]]
    set low [figures $script {*}$window -pin -40 [simulate_at cubic_40 -40]]
    expect $low iip3_dbm $iip3_exact 0.2
    expect $low iip3_dbm [dict get $high iip3_dbm] 0.2
    expect $low im3_dbm  [expected_im3 -40] 0.2
    set slope [expr {([dict get $high im3_dbm] - [dict get $low im3_dbm]) / 5}]
    if {abs($slope - 3) > 0.05} {
        error "IM3 slope $slope dB/dB, expected 3"
    }
}

# ------------------------------------------------------------------------------
# Weaker fundamental and stronger product
# ------------------------------------------------------------------------------
# Tones of 50 and 40 mV, products of 0.5 and 0.2 mV, each pair in both orders:
# 40 mV and 0.5 mV must be taken every time.

set fund_weak   [dbm 0.040]
set im3_strong  [dbm 0.0005]

case twotone_lower_product_stronger {
    lassign [synthetic {0.050 0.040 0.0005 0.0002}] time values
    set result [figures $script {*}$window -pin -30 [place lower [datafile $time $values]]]
    expect $result fund_dbm $fund_weak 0.02
    expect $result im3_dbm  $im3_strong 0.02
    expect $result gain_db  [expr {$fund_weak + 30}] 0.02
    expect $result iip3_dbm [expr {-30 + ($fund_weak - $im3_strong) / 2}] 0.02
}

case twotone_upper_product_stronger {
    lassign [synthetic {0.040 0.050 0.0002 0.0005}] time values
    set result [figures $script {*}$window -pin -30 [place upper [datafile $time $values]]]
    expect $result fund_dbm $fund_weak 0.02
    expect $result im3_dbm  $im3_strong 0.02
    expect $result iip3_dbm [expr {-30 + ($fund_weak - $im3_strong) / 2}] 0.02
}

# Into 100 ohm, every power is 3.01 dB lower than into 50 ohm.
case twotone_load {
    lassign [synthetic {0.050 0.040 0.0005 0.0002}] time values
    set result [figures $script {*}$window -pin -30 -rl 100 [place load [datafile $time $values]]]
    expect $result fund_dbm [expr {$fund_weak - 10 * log10(2)}] 0.02
    expect $result iip3_dbm [expr {-30 + ($fund_weak - $im3_strong) / 2}] 0.02
}

# ------------------------------------------------------------------------------
# Sourced as a library
# ------------------------------------------------------------------------------
# Sourcing must define rf::two_tone and run nothing, so the driver prints the
# returned dict and nothing else.

proc driver {name body} {
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts $channel [list source [file join $::root $::script]]
    puts $channel $body
    close $channel
    return $path
}

case twotone_library {
    lassign [synthetic {0.050 0.040 0.0005 0.0002}] time values
    set path [driver library [string map [list @TIME@ [list $time] @VALUES@ [list $values]] {
        set result [rf::two_tone @TIME@ @VALUES@ 6.5e9 6.6e9 10e-9 30e-9 -30]
        puts [lsort [dict keys $result]]
        dict for {name value} $result {
            puts "$name = $value"
        }
    }]]
    lassign [run $path] status output
    if {$status || [lindex [split $output \n] 0] ne {fund_dbm gain_db iip3_dbm im3_dbm}} {
        error "exit $status: $output"
    }
    set result [figures $path]
    expect $result fund_dbm $fund_weak 0.02
    expect $result iip3_dbm [expr {-30 + ($fund_weak - $im3_strong) / 2}] 0.02
}

case twotone_library_garbled_list {
    lassign [synthetic {0.050 0.040 0.0005 0.0002}] time values
    lset values 100 0.4x
    set path [driver garbled_list [string map [list @TIME@ [list $time] @VALUES@ [list $values]] {
        rf::two_tone @TIME@ @VALUES@ 6.5e9 6.6e9 10e-9 30e-9 -30
    }]]
    refused {not a pair of numbers} $path
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

lassign [synthetic {0.050 0.040 0.0005 0.0002}] time values
set good [datafile $time $values]

case twotone_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script {*}$window -pin -30 [file join $scratch empty]
}

case twotone_garbled_line {
    set lines [split $good \n]
    set text [join [lreplace $lines 7 7 [string map {e-1 e-1Z} [lindex $lines 7]]] \n]
    refused {not a finite number} $script {*}$window -pin -30 [place garbled $text]
}

case twotone_short_line {
    set lines [split $good \n]
    set text [join [lreplace $lines 7 7 [lindex [lindex $lines 7] 0]] \n]
    refused {fields} $script {*}$window -pin -30 [place short $text]
}

# 15 ns holds 97.5 periods of 6.5 GHz and 1.5 of the spacing.
case twotone_partial_periods {
    refused {not a whole number} $script -f1 6.5e9 -f2 6.6e9 -from 10e-9 -to 25e-9 -pin -30 [place partial $good]
}

case twotone_window_outside {
    refused {does not lie in the data} $script -f1 6.5e9 -f2 6.6e9 -from 20e-9 -to 40e-9 -pin -30 [place outside $good]
}

case twotone_tones_swapped {
    refused {0 < f1 < f2} $script -f1 6.6e9 -f2 6.5e9 -from 10e-9 -to 30e-9 -pin -30 [place swapped $good]
}

case twotone_zero_output {
    refused {exactly zero} $script {*}$window -pin -30 [place zero [datafile $time [lrepeat [llength $time] 0.0]]]
}

case twotone_no_power {
    refused {-pin is required} $script {*}$window [place no_power $good]
}

exit [expr {$failures > 0}]
