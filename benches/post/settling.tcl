# ==============================================================================
# settling.tcl    Bias settling times after PD falls
# ==============================================================================
#
# Usage: tclsh benches/post/settling.tcl ?-band FRACTION? ?-window S? ?DIR?
#
# Reads settling.dat (time, supply_a, cascode_a, pd_v). A current has settled
# once it stays within FRACTION (default 0.01) of its final value, which is
# its mean over the last S seconds of the run (default 1e-6). Times are
# counted from PD's fall through half its starting level.

source [file join [file dirname [info script]] rf.tcl]

# Mean over the window by the trapezoid rule, so uneven steps weigh right.
proc window_mean {time values from} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$t0 < $from} {
            continue
        }
        set area [expr {$area + ($y0 + $y1) / 2.0 * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    expr {$area / $span}
}

# Time at which a falling trace first passes below level, interpolated.
proc falling_crossing {time values level} {
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$y0 >= $level && $y1 < $level} {
            return [expr {$t0 + ($t1 - $t0) * ($y0 - $level) / ($y0 - $y1)}]
        }
    }
    return {}
}

# Last entry into the band around final, interpolated on the band's edge.
proc settle_time {time values final band} {
    set limit [expr {abs($final) * $band}]
    for {set index [expr {[llength $time] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $limit} {
            break
        }
    }
    if {$index < 0} {
        return [lindex $time 0]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set y0 [lindex $values $index]
    set y1 [lindex $values $index+1]
    set edge [expr {$y0 < $final ? $final - $limit : $final + $limit}]
    expr {$t0 + ($t1 - $t0) * ($edge - $y0) / ($y1 - $y0)}
}

rf::main {
    set option [dict create -band 0.01 -window 1e-6]
    set arguments $argv
    while {[string match -* [lindex $arguments 0]]} {
        set key [lindex $arguments 0]
        if {![dict exists $option $key] || [llength $arguments] < 2} {
            rf::fail "unknown option or missing value: $key"
        }
        set value [lindex $arguments 1]
        if {![rf::finite $value] || $value <= 0} {
            rf::fail "$key must be a positive number, not '$value'"
        }
        dict set option $key $value
        set arguments [lrange $arguments 2 end]
    }
    set band   [dict get $option -band]
    set window [dict get $option -window]

    set data [rf::load [file join [rf::directory $arguments] settling.dat]]
    set time [rf::scale $data time]
    set pd [rf::column $data pd_v]
    set supply [rf::column $data supply_a]
    set cascode [rf::column $data cascode_a]

    # edge of PD
    set high [lindex $pd 0]
    if {!($high > 0)} {
        rf::fail "PD starts at $high V, not high"
    }
    set edge [falling_crossing $time $pd [expr {$high / 2.0}]]
    if {$edge eq {}} {
        rf::fail "PD does not fall below half its starting level"
    }
    set from [expr {[lindex $time end] - $window}]
    if {$from <= $edge} {
        rf::fail [format "the last %g s of the run do not lie after PD falls at %g s" $window $edge]
    }

    # The follower's tail cannot be probed in the extracted core, so it is
    # read as the supply current less the cascode's, bias generator included.
    set traces [dict create \
        cascode  $cascode \
        supply   $supply \
        follower [lmap total $supply branch $cascode {expr {$total - $branch}}]]

    set worst {}
    dict for {name values} $traces {
        set final [window_mean $time $values $from]
        set before [lindex $values 0]
        if {!($final > 100 * abs($before))} {
            rf::fail [format "%s current does not rise after PD falls (%g A at the start, %g A at the end)" \
                $name $before $final]
        }
        # flat over the last window
        foreach t $time y $values {
            if {$t >= $from && abs($y - $final) > $band * $final / 4} {
                rf::fail [format "%s current still moves in the last %g s (%g A against %g A)" \
                    $name $window $y $final]
            }
        }
        set settled [expr {[settle_time $time $values $final $band] - $edge}]
        rf::emit ${name}_settle_us [expr {$settled * 1e6}]
        rf::emit ${name}_ma        [expr {$final * 1e3}]
        if {$worst eq {} || $settled > $worst} {
            set worst $settled
        }
    }
    rf::emit settle_max_us [expr {$worst * 1e6}]
}
