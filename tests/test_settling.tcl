# ==============================================================================
# test_settling.tcl    Tests of the bias settling post script
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests settling]
set datafile  settling.dat
set script    benches/post/settling.tcl

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# PD falls from 1.2 V over 1 ns and passes 0.6 V at 1 us. The cascode and the
# rest of the supply current are given as expressions of the time since then
# (s), in amperes. Steps alternate between 2 and 3 ns.
proc synthetic {cascode rest {stop 5e-6}} {
    set edge 1e-6
    set text " time              supply_a          cascode_a         pd_v\n"
    set t 0.0
    set index 0
    while {$t <= $stop} {
        set pd [expr {$t < $edge - 0.5e-9 ? 1.2 : ($t > $edge + 0.5e-9 ? 0.0 : 0.6 - ($t - $edge) * 1.2e9)}]
        set s [expr {$t - $edge}]
        set branch [expr {$s > 0 ? [expr $cascode] : 1e-9}]
        set other [expr {$s > 0 ? [expr $rest] : 7e-8}]
        append text [format " %.10e %.10e %.10e %.10e\n" $t [expr {$branch + $other}] $branch $pd]
        set t [expr {$t + ([incr index] % 2 ? 2e-9 : 3e-9)}]
    }
    return $text
}

# Time at which 6 mA e^(-s/tau6) + 5 mA e^(-s/tau5) falls to 1% of 11 mA.
proc sum_settles {tau6 tau5} {
    set low 0.0
    set high 1e-5
    for {set step 0} {$step < 100} {incr step} {
        set s [expr {($low + $high) / 2}]
        if {6e-3 * exp(-$s / $tau6) + 5e-3 * exp(-$s / $tau5) > 0.11e-3} {
            set low $s
        } else {
            set high $s
        }
    }
    expr {$low * 1e6}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# A first-order rise settles to 1% after tau ln 100.
case settling_exponential {
    set text [synthetic {6e-3 * (1 - exp(-$s / 0.2e-6))} {5e-3 * (1 - exp(-$s / 0.1e-6))}]
    set result [figures $script [place exponential $text]]
    expect $result cascode_settle_us  [expr {0.2 * log(100)}] 0.003
    expect $result follower_settle_us [expr {0.1 * log(100)}] 0.003
    expect $result supply_settle_us   [sum_settles 0.2e-6 0.1e-6] 0.003
    expect $result settle_max_us      [expr {0.2 * log(100)}] 0.003
    expect $result cascode_ma         6.0 0.001
    expect $result follower_ma        5.0 0.001
    expect $result supply_ma          11.0 0.001
}

# The worst is the follower once it is the slower one.
case settling_worst_follower {
    set text [synthetic {6e-3 * (1 - exp(-$s / 0.1e-6))} {5e-3 * (1 - exp(-$s / 0.2e-6))}]
    set result [figures $script [place worst_follower $text]]
    expect $result cascode_settle_us  [expr {0.1 * log(100)}] 0.003
    expect $result follower_settle_us [expr {0.2 * log(100)}] 0.003
    expect $result settle_max_us      [expr {0.2 * log(100)}] 0.003
}

# An overshoot of 5% that decays with 0.3 us enters the band from above after
# 0.3 ln 5 us.
case settling_overshoot {
    set text [synthetic {6e-3 * (1 + 0.05 * exp(-$s / 0.3e-6))} {5e-3 * (1 - exp(-$s / 0.1e-6))}]
    set result [figures $script [place overshoot $text]]
    expect $result cascode_settle_us [expr {0.3 * log(5)}] 0.003
    expect $result cascode_ma        6.0 0.001
}

# A band of 2% halves the settling time's ln 100 to ln 50.
case settling_band_option {
    set text [synthetic {6e-3 * (1 - exp(-$s / 0.2e-6))} {5e-3 * (1 - exp(-$s / 0.1e-6))}]
    set result [figures $script -band 0.02 [place band $text]]
    expect $result cascode_settle_us [expr {0.2 * log(50)}] 0.003
}

# RC branches of 0.2 and 0.1 us in ngspice, switched by the PD ramp.
case settling_rc_ngspice {
    set folder [file join $scratch rc]
    simulate [file join $cases rc_settling.cir] $folder
    set result [figures $script $folder]
    expect $result cascode_settle_us  [expr {0.2 * log(100)}] 0.003
    expect $result follower_settle_us [expr {0.1 * log(100)}] 0.003
    expect $result supply_settle_us   [sum_settles 0.2e-6 0.1e-6] 0.003
    expect $result cascode_ma         6.0 0.001
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

set good [synthetic {6e-3 * (1 - exp(-$s / 0.2e-6))} {5e-3 * (1 - exp(-$s / 0.1e-6))}]
set lines [split [string trim $good \n] \n]

case settling_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script [file join $scratch empty]
}

case settling_garbled_line {
    set text [join [lreplace $lines 7 7 [string map {e-0 e-O} [lindex $lines 7]]] \n]
    refused {not a finite number} $script [place garbled $text]
}

case settling_missing_column {
    set text [join [lmap line $lines {join [lrange [regexp -all -inline {\S+} $line] 0 end-1]}] \n]
    refused {no column pd_v} $script [place missing_column $text]
}

# PD held at one level on every data line
proc pd_at {level} {
    set rows [lmap line [lrange $::lines 1 end] {
        join [lreplace [regexp -all -inline {\S+} $line] end end $level]
    }]
    join [concat [list [lindex $::lines 0]] $rows] \n
}

case settling_pd_stays_high {
    refused {does not fall} $script [place pd_high [pd_at 1.2]]
}

case settling_pd_starts_low {
    refused {not high} $script [place pd_low [pd_at 0]]
}

case settling_dead_cascode {
    refused {cascode current does not rise} $script \
        [place dead [synthetic {1e-9} {5e-3 * (1 - exp(-$s / 0.1e-6))}]]
}

case settling_run_too_short {
    refused {still moves} $script \
        [place short [synthetic {6e-3 * (1 - exp(-$s / 2e-6))} {5e-3 * (1 - exp(-$s / 0.1e-6))}]]
}

case settling_window_before_edge {
    refused {do not lie after PD falls} $script -window 4.5e-6 [place window $good]
}

case settling_bad_band {
    refused {must be a positive number} $script -band 0 [place bad_band $good]
}

exit [expr {$failures > 0}]
