# ==============================================================================
# twotone.tcl    Two-tone intermodulation and IIP3 from twotone.dat
# ==============================================================================
#
# Usage: tclsh benches/post/twotone.tcl -f1 HZ -f2 HZ -from S -to S -pin DBM
#                                       ?-rl OHM? ?-output VECTOR? ?DIR?
#
# Sourced by another script, it defines rf::two_tone and runs nothing.

source [file join [file dirname [info script]] rf.tcl]

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Output power in dBm of each tone and third-order product, then IIP3 from the
# weaker fundamental and the stronger product.
proc rf::two_tone {time output f1 f2 from to pin_dbm {rl 50}} {
    set per_period 64
    set least_points 8

    # arguments
    foreach name {f1 f2 from to pin_dbm rl} {
        if {![finite [set $name]]} {
            fail "two_tone: $name is '[set $name]', not a number"
        }
    }
    if {$f1 <= 0 || $f2 <= $f1} {
        fail "two_tone: tones at $f1 and $f2 Hz, expected 0 < f1 < f2"
    }
    if {$rl <= 0} {
        fail "two_tone: load of $rl ohm"
    }
    if {[llength $time] < 2 || [llength $time] != [llength $output]} {
        fail "two_tone: [llength $time] times and [llength $output] output values"
    }
    foreach t $time v $output {
        if {![finite $t] || ![finite $v]} {
            fail "two_tone: sample '$t' '$v' is not a pair of numbers"
        }
    }
    foreach previous [lrange $time 0 end-1] next [lrange $time 1 end] {
        if {$next <= $previous} {
            fail "two_tone: time does not rise at $next"
        }
    }

    # window of whole periods
    set spacing [expr {$f2 - $f1}]
    set products [list [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]]
    if {$to <= $from} {
        fail "two_tone: window from $from to $to s is empty"
    }
    foreach frequency [list $f1 $f2 $spacing] {
        set periods [expr {($to - $from) * $frequency}]
        if {abs($periods - round($periods)) > 1e-3} {
            fail [format "two_tone: the window of %g s holds %.4f periods of %g Hz, not a whole number" \
                [expr {$to - $from}] $periods $frequency]
        }
    }
    set slack [expr {1e-3 / $f2}]
    if {$from < [lindex $time 0] - $slack || $to > [lindex $time end] + $slack} {
        fail [format "two_tone: window %g to %g s does not lie in the data, %g to %g s" \
            $from $to [lindex $time 0] [lindex $time end]]
    }
    set highest [lindex $products 1]
    set longest 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] {
        if {$t1 > $from && $t0 < $to} {
            set longest [expr {max($longest, $t1 - $t0)}]
        }
    }
    if {$longest * $highest * $least_points > 1 + 1e-6} {
        fail [format "two_tone: a step of %g s leaves fewer than %d points a period at %g Hz" \
            $longest $least_points $highest]
    }

    # tones and products
    set count [expr {int(ceil(($to - $from) * $highest * $per_period))}]
    set step [expr {($to - $from) / $count}]
    set samples [resample $time $output $from $step $count]
    set power {}
    foreach frequency [list $f1 $f2 {*}$products] {
        set amplitude [amplitude $samples $frequency $from $step]
        if {$amplitude == 0} {
            fail [format "two_tone: the output at %g Hz is exactly zero" $frequency]
        }
        lappend power [expr {10 * log10($amplitude**2 / (2 * $rl) / 1e-3)}]
    }
    lassign $power tone1 tone2 lower upper

    set fund [expr {min($tone1, $tone2)}]
    set im3 [expr {max($lower, $upper)}]
    dict create fund_dbm $fund im3_dbm $im3 gain_db [expr {$fund - $pin_dbm}] \
        iip3_dbm [expr {$pin_dbm + ($fund - $im3) / 2}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rf::main {
        lassign [rf::options [dict create -f1 {} -f2 {} -from {} -to {} -pin {} -rl 50 \
                                -output v(out)] $argv] option arguments
        foreach key {-f1 -f2 -from -to -pin} {
            if {[dict get $option $key] eq {}} {
                rf::fail "$key is required"
            }
        }

        set data [rf::load [file join [rf::directory $arguments] twotone.dat]]
        set result [rf::two_tone [rf::scale $data time] \
            [rf::column $data [dict get $option -output]] \
            [dict get $option -f1] [dict get $option -f2] \
            [dict get $option -from] [dict get $option -to] \
            [dict get $option -pin] [dict get $option -rl]]
        foreach name {fund_dbm im3_dbm gain_db iip3_dbm} {
            rf::emit $name [dict get $result $name]
        }
    }
}
