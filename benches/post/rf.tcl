# ==============================================================================
# rf.tcl    Data reader and RF routines for the post scripts
# ==============================================================================

namespace eval rf {
    variable boltzmann  1.380649e-23
    variable tolerance  1e-3
    variable numeral    {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number     "^${numeral}\$"
    variable row        "^\\s*${numeral}(?:\\s+${numeral})*\\s*\$"
    variable figures    {}
}

# ------------------------------------------------------------------------------
# Failure and output
# ------------------------------------------------------------------------------

proc rf::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc rf::finite {x} {
    expr {[string is double -strict $x] && $x == $x && $x > -Inf && $x < Inf}
}

# Figures are held until the script ends, so a failure prints none of them.
proc rf::emit {name value} {
    variable figures
    if {![finite $value]} {
        fail "$name is not finite ($value)"
    }
    lappend figures [format "%s = %.6g" $name $value]
}

proc rf::main {body} {
    variable figures
    if {[catch {uplevel #0 $body} message] == 1} {
        fail $message
    }
    foreach line $figures {
        puts $line
    }
}

# Options as -name value pairs ahead of the other arguments, over their
# defaults. Returns the options and the arguments that follow them.
proc rf::options {defaults arguments} {
    set option $defaults
    while {[string match -* [lindex $arguments 0]]} {
        set key [lindex $arguments 0]
        if {![dict exists $option $key] || [llength $arguments] < 2} {
            fail "unknown option or missing value: $key"
        }
        dict set option $key [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    list $option $arguments
}

# Folder of the run: the argument, else SIGNOFF_DIR, else the current one.
proc rf::directory {arguments} {
    if {[llength $arguments] > 1} {
        fail "expected at most one folder, got: $arguments"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return .
}

# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

# Reads a file written with wr_singlescale and wr_vecnames. A name written
# twice in a row is a complex vector (real, then imaginary column).
proc rf::load {path} {
    variable number
    variable row
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    # Some OSDI devices name their noise parts with spaces ("nr1_body 1/f
    # noise"), so a word with no _ . ( or # continues the name before it.
    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        if {[llength $names] > 0 && $word ni {frequency time}
                && ![regexp {[_.(#]} $word]} {
            lset names end "[lindex $names end] $word"
        } else {
            lappend names $word
        }
    }
    if {[lindex $names 0] ni {frequency time v-sweep}} {
        fail "$path: first column is '[lindex $names 0]', not frequency, time or v-sweep"
    }

    # rows
    # Each row is matched whole, because a match a field took seconds on the
    # extracted core's noise.dat. A row that fails, or whose exponent or run
    # of digits is long enough to overflow, is checked field by field, so the
    # message still names the field.
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path line $line_number: [llength $fields] fields, the header has [llength $names]"
        }
        if {![regexp $row $line] || [regexp {[eE]\+?[0-9]{3}|[0-9]{200}} $line]} {
            foreach field $fields {
                if {![regexp $number $field] || ![finite $field]} {
                    fail "$path line $line_number: '$field' is not a finite number"
                }
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two rows of data"
    }

    # scale
    set scale [lmap fields $rows {lindex $fields 0}]
    foreach previous [lrange $scale 0 end-1] next [lrange $scale 1 end] {
        if {$next <= $previous} {
            fail "$path: [lindex $names 0] does not rise at $next"
        }
    }

    # columns, real or complex
    set columns [dict create]
    set kinds [dict create]
    for {set index 1} {$index < [llength $names]} {incr index} {
        set name [lindex $names $index]
        if {[dict exists $columns $name]} {
            fail "$path: column $name appears twice"
        }
        if {[lindex $names $index+1] eq $name} {
            set real $index
            set imaginary [incr index]
            dict set columns $name [lmap fields $rows {list [lindex $fields $real] [lindex $fields $imaginary]}]
            dict set kinds $name complex
        } else {
            dict set columns $name [lmap fields $rows {lindex $fields $index}]
            dict set kinds $name real
        }
    }
    dict create path $path scale_name [lindex $names 0] scale $scale \
        columns $columns kinds $kinds
}

proc rf::scale {data name} {
    if {[dict get $data scale_name] ne $name} {
        fail "[dict get $data path]: scale is [dict get $data scale_name], expected $name"
    }
    dict get $data scale
}

proc rf::names {data} {
    dict keys [dict get $data columns]
}

proc rf::column {data name {kind real}} {
    if {![dict exists $data columns $name]} {
        fail "[dict get $data path]: no column $name"
    }
    if {[dict get $data kinds $name] ne $kind} {
        fail "[dict get $data path]: column $name is [dict get $data kinds $name], expected $kind"
    }
    dict get $data columns $name
}

# ------------------------------------------------------------------------------
# Complex numbers and decibels
# ------------------------------------------------------------------------------

proc rf::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc rf::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc rf::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc rf::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# An exact zero, as an ideal match gives, reads as -300 dB instead of -Inf.
proc rf::db20 {magnitude} {
    expr {20.0 * log10(max($magnitude, 1e-15))}
}

proc rf::db10 {ratio} {
    if {!($ratio > 0)} {
        fail "cannot take dB of $ratio"
    }
    expr {10.0 * log10($ratio)}
}

# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

# F in dB from the input-referred density, with the source resistor's own
# noise at its simulated temperature replaced by that of 290 K.
proc rf::noise_figure_db {density celsius ohm} {
    variable boltzmann
    set excess [expr {$density**2 - 4 * $boltzmann * ($celsius + 273.15) * $ohm}]
    db10 [expr {1 + $excess / (4 * $boltzmann * 290.0 * $ohm)}]
}

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

# The data must reach both ends of the window, within 0.1% of the frequency.
proc rf::covers {axis from to} {
    variable tolerance
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$first > $from * (1 + $tolerance) || $last < $to * (1 - $tolerance)} {
        fail [format "data from %g to %g do not cover %g to %g" $first $last $from $to]
    }
}

# Linear interpolation between the two nearest points.
proc rf::at {axis values x} {
    covers $axis $x $x
    if {$x <= [lindex $axis 0]} {
        return [lindex $values 0]
    }
    if {$x >= [lindex $axis end]} {
        return [lindex $values end]
    }
    for {set index 1} {[lindex $axis $index] < $x} {incr index} {}
    set x0 [lindex $axis $index-1]
    set x1 [lindex $axis $index]
    set y0 [lindex $values $index-1]
    set y1 [lindex $values $index]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Least or greatest value over a window, edges included, as {value position}.
proc rf::worst {axis values from to sense} {
    covers $axis $from $to
    set candidates [list [list [at $axis $values $from] $from] \
                         [list [at $axis $values $to] $to]]
    foreach x $axis y $values {
        if {$x >= $from && $x <= $to} {
            lappend candidates [list $y $x]
        }
    }
    set order [dict get {min -increasing max -decreasing} $sense]
    lindex [lsort -real -index 0 $order $candidates] 0
}

# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

# COUNT samples STEP apart from FROM on, by linear interpolation between the
# simulator's points. The caller checks that the data cover the span.
proc rf::resample {time values from step count} {
    set samples {}
    set last [expr {[llength $time] - 1}]
    set index 1
    for {set sample 0} {$sample < $count} {incr sample} {
        set t [expr {$from + $sample * $step}]
        while {$index < $last && [lindex $time $index] < $t} {
            incr index
        }
        set t0 [lindex $time $index-1]
        set t1 [lindex $time $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Peak amplitude of one tone in uniform samples from FROM on, STEP apart,
# which must span whole periods of it.
proc rf::amplitude {samples frequency from step} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set sample 0
    foreach v $samples {
        set t [expr {$from + $sample * $step}]
        set real [expr {$real + $v * cos($omega * $t)}]
        set imaginary [expr {$imaginary - $v * sin($omega * $t)}]
        incr sample
    }
    expr {2.0 * hypot($real, $imaginary) / $sample}
}

# One tone over whole periods at 64 samples a period. Linear interpolation
# reads every amplitude low by the same factor when the simulator's step is
# coarse (5% at 8 points a period), so a ratio of two amplitudes is not
# affected.
proc rf::tone_amplitude {time values frequency from periods} {
    set per_period 64
    set step [expr {1.0 / ($frequency * $per_period)}]
    set samples [resample $time $values $from $step [expr {$periods * $per_period}]]
    amplitude $samples $frequency $from $step
}
