# ==============================================================================
# tone.tcl    Single-tone gain from a transient in tone.dat
# ==============================================================================
#
# Usage: tclsh benches/post/tone.tcl -freq HZ -from S ?-to S? ?-rs OHM? ?-rl OHM?
#                                    ?-input VECTOR? ?-output VECTOR? ?DIR?
#
# -input (default v(in)) must be the source side of the source resistor, which
# carries the open-circuit source voltage. -to defaults to the last sample.

source [file join [file dirname [info script]] rf.tcl]

rf::main {
    lassign [rf::options [dict create -freq {} -from {} -to {} -rs 50 -rl 50 \
                            -input v(in) -output v(out)] $argv] option arguments
    foreach key {-freq -from} {
        if {[dict get $option $key] eq {}} {
            rf::fail "$key is required"
        }
    }
    foreach key {-freq -rs -rl} {
        set value [dict get $option $key]
        if {![rf::finite $value] || $value <= 0} {
            rf::fail "$key must be a positive number, not '$value'"
        }
    }
    set frequency [dict get $option -freq]
    set from      [dict get $option -from]
    set to        [dict get $option -to]

    set data [rf::load [file join [rf::directory $arguments] tone.dat]]
    set time [rf::scale $data time]
    set source [rf::column $data [dict get $option -input]]
    set output [rf::column $data [dict get $option -output]]
    set first [lindex $time 0]
    set last [lindex $time end]

    # window of whole periods
    if {$to eq {}} {
        set to $last
    }
    foreach value [list $from $to] {
        if {![rf::finite $value]} {
            rf::fail "window bound '$value' is not a number"
        }
    }
    set slack [expr {1e-6 / $frequency}]
    if {$from < $first - $slack || $to > $last + $slack || $to <= $from} {
        rf::fail [format "window %g to %g s does not lie in the data, %g to %g s" \
            $from $to $first $last]
    }
    set periods [expr {int(floor(($to - $from) * $frequency + 1e-6))}]
    if {$periods < 10} {
        rf::fail "the window holds $periods periods, fewer than 10"
    }
    set stop [expr {$from + $periods / $frequency}]
    set longest 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] {
        if {$t1 > $from && $t0 < $stop} {
            set longest [expr {max($longest, $t1 - $t0)}]
        }
    }
    if {$longest > (1 + 1e-6) / (8 * $frequency)} {
        rf::fail [format "a step of %g s leaves fewer than 8 samples a period" $longest]
    }
    set from [expr {max($first, min($from, $last - $periods / $frequency))}]

    # gain into the load
    set vsrc [rf::tone_amplitude $time $source $frequency $from $periods]
    set vout [rf::tone_amplitude $time $output $frequency $from $periods]
    if {$vsrc == 0} {
        rf::fail "no tone at [dict get $option -input]"
    }
    set ratio [expr {4.0 * [dict get $option -rs] / [dict get $option -rl]}]
    rf::emit gain_db    [expr {10 * log10($ratio * ($vout / $vsrc)**2)}]
    rf::emit vout_amp_v $vout
    rf::emit vsrc_amp_v $vsrc
}
