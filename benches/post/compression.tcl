# ==============================================================================
# compression.tcl    Input 1 dB compression point from compression.dat
# ==============================================================================
#
# Usage: tclsh benches/post/compression.tcl -freq HZ -from S -dwell S -settle S
#                                           -levels N ?-rs OHM? ?-rl OHM?
#                                           ?-input VECTOR? ?-output VECTOR? ?DIR?

source [file join [file dirname [info script]] rf.tcl]

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Gain of each level against its available power, then the input power where
# the gain first falls 1 dB below that of the lowest level.
proc rf::compression {time source output frequency from dwell settle levels rs rl} {
    set least_points 8

    # levels of whole periods
    set periods [expr {($dwell - $settle) * $frequency}]
    if {$settle < 0 || $periods < 10 || abs($periods - round($periods)) > 1e-3} {
        fail [format "a level holds %.4f periods after settling, not a whole number of 10 or more" $periods]
    }
    set periods [expr {int(round($periods))}]
    set start [expr {$from + $settle}]
    set stop [expr {$from + $levels * $dwell}]
    set slack [expr {1e-3 / $frequency}]
    if {$start < [lindex $time 0] - $slack || $stop > [lindex $time end] + $slack} {
        fail [format "levels read from %g to %g s do not lie in the data, %g to %g s" \
            $start $stop [lindex $time 0] [lindex $time end]]
    }
    set longest 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] {
        if {$t1 > $start && $t0 < $stop} {
            set longest [expr {max($longest, $t1 - $t0)}]
        }
    }
    if {$longest * $frequency * $least_points > 1 + 1e-6} {
        fail [format "a step of %g s leaves fewer than %d points a period" $longest $least_points]
    }

    # gain of each level
    set available {}
    set gain {}
    for {set level 0} {$level < $levels} {incr level} {
        set start [expr {$from + $level * $dwell + $settle}]
        set vsrc [tone_amplitude $time $source $frequency $start $periods]
        set vout [tone_amplitude $time $output $frequency $start $periods]
        if {$vsrc == 0 || $vout == 0} {
            fail [format "level %d from %g s: no tone at the source or the output" $level $start]
        }
        lappend available [expr {10 * log10($vsrc**2 / (8 * $rs) / 1e-3)}]
        lappend gain [expr {10 * log10(4 * $rs / $rl * ($vout / $vsrc)**2)}]
    }
    foreach previous [lrange $available 0 end-1] next [lrange $available 1 end] {
        if {$next <= $previous} {
            fail [format "the source level does not rise at %.2f dBm" $next]
        }
    }

    # first crossing of 1 dB below the lowest level
    set small [lindex $gain 0]
    set target [expr {$small - 1}]
    for {set level 1} {$level < $levels} {incr level} {
        if {[lindex $gain $level] <= $target} {
            break
        }
    }
    if {$level == $levels} {
        fail [format "the gain never falls 1 dB below %.2f dB (%.2f dB at %.2f dBm)" \
            $small [lindex $gain end] [lindex $available end]]
    }

    # The voltage gain of a cubic falls in proportion to the input power, so
    # the crossing is interpolated in volts against milliwatts. Decibels
    # against dBm read P1dB about 0.1 dB low with 2 dB steps.
    set x0 [expr {10**([lindex $available $level-1] / 10)}]
    set x1 [expr {10**([lindex $available $level] / 10)}]
    set y0 [expr {10**(([lindex $gain $level-1] - $small) / 20)}]
    set y1 [expr {10**(([lindex $gain $level] - $small) / 20)}]
    set y [expr {10**(-1 / 20.0)}]
    set p1db [expr {10 * log10($x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0))}]
    dict create p1db_dbm $p1db op1db_dbm [expr {$p1db + $target}] gain_db $small \
        first_dbm [lindex $available 0] last_dbm [lindex $available end]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

rf::main {
    lassign [rf::options [dict create -freq {} -from {} -dwell {} -settle {} -levels {} \
                            -rs 50 -rl 50 -input v(in) -output v(out)] $argv] option arguments
    foreach key {-freq -from -dwell -settle -levels -rs -rl} {
        set value [dict get $option $key]
        if {$value eq {}} {
            rf::fail "$key is required"
        }
        if {![rf::finite $value]} {
            rf::fail "$key must be a number, not '$value'"
        }
    }
    foreach key {-freq -dwell -rs -rl} {
        if {[dict get $option $key] <= 0} {
            rf::fail "$key must be positive"
        }
    }
    set levels [dict get $option -levels]
    if {![string is integer -strict $levels] || $levels < 2} {
        rf::fail "-levels must be a whole number of at least 2, not '$levels'"
    }

    set data [rf::load [file join [rf::directory $arguments] compression.dat]]
    set result [rf::compression [rf::scale $data time] \
        [rf::column $data [dict get $option -input]] \
        [rf::column $data [dict get $option -output]] \
        [dict get $option -freq] [dict get $option -from] \
        [dict get $option -dwell] [dict get $option -settle] $levels \
        [dict get $option -rs] [dict get $option -rl]]
    foreach name {p1db_dbm op1db_dbm gain_db first_dbm last_dbm} {
        rf::emit $name [dict get $result $name]
    }
}
