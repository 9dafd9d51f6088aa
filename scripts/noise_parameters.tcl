# ==============================================================================
# noise_parameters.tcl    Two-port noise parameters from source impedance runs
# ==============================================================================
#
# Usage: tclsh scripts/noise_parameters.tcl ?-output FILE? ?-reference NOISE_DAT
#                                           -limit DB? NOISE_DAT NOISE_DAT ...
#
# Each NOISE_DAT is the noise.dat of one run of benches/noise_source.sp at one
# corner. FILE gets a line a frequency: NFmin (dB), the magnitude and angle
# (degrees) of Gamma_opt against 50 ohm and Rn / 50 ohm. The reference is the
# noise.dat of benches/noise.sp at the same corner, whose noise figure the fit
# must give back at 50 ohm within DB at every frequency.

source [file join [file dirname [info script]] .. benches post rf.tcl]

set z0          50.0
set fmin_floor  1e-6
set same        1e-9
set least_runs  4

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Frequency, source impedance over 50 ohm and F (a factor) of one run.
proc read_run {path} {
    set data [rf::load $path]
    set frequency [rf::scale $data frequency]
    set inoise [rf::column $data inoise_spectrum]
    set temperature [rf::column $data source_temp]
    set resistance [rf::column $data source_res]
    set reactance [rf::column $data source_react]
    set r {}
    set x {}
    set factor {}
    foreach input $inoise celsius $temperature rs $resistance xs $reactance {
        if {!($rs > 0)} {
            rf::fail "$path: source resistance $rs is not positive"
        }
        lappend r [expr {$rs / $::z0}]
        lappend x [expr {$xs / $::z0}]
        lappend factor [expr {10 ** ([rf::noise_figure_db $input $celsius $rs] / 10.0)}]
    }
    dict create path $path frequency $frequency r $r x $x factor $factor
}

proc same_axis {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > $::same * abs($a)} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

# With y = 1 / (r + j x) against 50 ohm, F = Fmin + rn / gs |y - yopt|^2 is
# linear in four coefficients:
#   F = a + b / r + c (r^2 + x^2) / r - d x / r
#   b = rn,  d = -2 rn bopt,  c = rn |yopt|^2,  a = Fmin - 2 rn gopt
proc basis {r x} {
    list 1.0 [expr {1.0 / $r}] [expr {($r * $r + $x * $x) / $r}] [expr {-$x / $r}]
}

# Solves rows * p = values in the least-squares sense by modified Gram-Schmidt.
# A column that the others nearly span means the impedances cannot separate
# the four parameters.
proc least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    for {set j 0} {$j < $count} {incr j} {
        set column($j) [lmap row $rows {lindex $row $j}]
        set norm($j) [norm $column($j)]
    }
    for {set j 0} {$j < $count} {incr j} {
        for {set i 0} {$i < $j} {incr i} {
            set R($i,$j) [dot $q($i) $column($j)]
            set column($j) [lmap v $column($j) u $q($i) {expr {$v - $R($i,$j) * $u}}]
        }
        set R($j,$j) [norm $column($j)]
        if {$R($j,$j) <= 1e-9 * $norm($j)} {
            error "the source impedances do not separate the four noise parameters"
        }
        set q($j) [lmap v $column($j) {expr {$v / $R($j,$j)}}]
    }
    set p [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum [dot $q($j) $values]
        for {set i [expr {$j + 1}]} {$i < $count} {incr i} {
            set sum [expr {$sum - $R($j,$i) * [lindex $p $i]}]
        }
        lset p $j [expr {$sum / $R($j,$j)}]
    }
    return $p
}

proc dot {a b} {
    set sum 0.0
    foreach u $a v $b {
        set sum [expr {$sum + $u * $v}]
    }
    return $sum
}

proc norm {a} {
    expr {sqrt([dot $a $a])}
}

# ------------------------------------------------------------------------------
# Fit at one frequency
# ------------------------------------------------------------------------------

# Returns fmin rn gopt bopt, with rn and the admittances against 50 ohm.
proc fit {f points} {
    set rows {}
    set values {}
    foreach point $points {
        lassign $point r x factor
        lappend rows [basis $r $x]
        lappend values $factor
    }
    if {[catch {least_squares $rows $values} p]} {
        rf::fail [format "at %g Hz: %s" $f $p]
    }
    lassign $p a b c d
    set where [format "at %g Hz" $f]
    if {!($b > 0)} {
        rf::fail [format "%s the fit is unphysical: Rn = %.4g ohm" $where [expr {$b * $::z0}]]
    }
    set bopt [expr {-$d / (2 * $b)}]
    set gopt_squared [expr {$c / $b - $bopt * $bopt}]
    if {!($gopt_squared > 0)} {
        rf::fail [format "%s the fit is unphysical: Gopt^2 = %.4g S^2" $where [expr {$gopt_squared / $::z0 ** 2}]]
    }
    set gopt [expr {sqrt($gopt_squared)}]
    set fmin [expr {$a + 2 * $b * $gopt}]
    if {$fmin < 1 - $::fmin_floor} {
        rf::fail [format "%s the fit is unphysical: Fmin = %.6f" $where $fmin]
    }
    list $fmin $b $gopt $bopt
}

proc factor_at {parameters r x} {
    lassign $parameters fmin rn gopt bopt
    set gs [expr {$r / ($r * $r + $x * $x)}]
    set bs [expr {-$x / ($r * $r + $x * $x)}]
    expr {$fmin + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}
}

# Gamma_opt = (1 - yopt) / (1 + yopt) as its real and imaginary parts.
proc gamma {gopt bopt} {
    set denominator [expr {(1 + $gopt) ** 2 + $bopt ** 2}]
    list [expr {(1 - $gopt * $gopt - $bopt * $bopt) / $denominator}] [expr {-2 * $bopt / $denominator}]
}

proc polar {gamma} {
    lassign $gamma real imaginary
    list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

rf::main {
    lassign [rf::options [dict create -output {} -reference {} -limit {}] $argv] option paths
    set reference [dict get $option -reference]
    set limit [dict get $option -limit]
    if {($reference eq {}) != ($limit eq {})} {
        rf::fail "-reference and -limit go together"
    }
    if {$limit ne {} && !([string is double -strict $limit] && $limit > 0)} {
        rf::fail "-limit must be a positive number of dB, not '$limit'"
    }
    if {[llength $paths] < $least_runs} {
        rf::fail "[llength $paths] runs given, at least $least_runs source impedances are needed"
    }

    # runs on one frequency axis
    set runs [lmap path $paths {read_run $path}]
    set frequency [dict get [lindex $runs 0] frequency]
    foreach run [lrange $runs 1 end] {
        if {![same_axis $frequency [dict get $run frequency]]} {
            rf::fail "frequencies of [dict get $run path] differ from those of [lindex $paths 0]"
        }
    }

    # distinct impedances
    set distinct {}
    foreach run $runs {
        set point [list [lindex [dict get $run r] 0] [lindex [dict get $run x] 0]]
        set known 0
        foreach other $distinct {
            if {abs([lindex $point 0] - [lindex $other 0]) <= 1e-6 * [lindex $point 0]
                    && abs([lindex $point 1] - [lindex $other 1]) <= 1e-6 * [lindex $point 0]} {
                set known 1
            }
        }
        if {!$known} {
            lappend distinct $point
        }
    }
    if {[llength $distinct] < $least_runs} {
        rf::fail "[llength $distinct] distinct source impedances among [llength $runs] runs, at least $least_runs are needed"
    }

    # fit at each frequency
    set residual 0.0
    set table {}
    for {set index 0} {$index < [llength $frequency]} {incr index} {
        set f [lindex $frequency $index]
        set points [lmap run $runs {
            list [lindex [dict get $run r] $index] [lindex [dict get $run x] $index] \
                 [lindex [dict get $run factor] $index]
        }]
        set parameters [fit $f $points]
        foreach point $points {
            lassign $point r x factor
            set deviation [expr {abs([rf::db10 [factor_at $parameters $r $x]] - [rf::db10 $factor])}]
            set residual [expr {max($residual, $deviation)}]
        }
        lassign $parameters fmin rn gopt bopt
        set gamma [gamma $gopt $bopt]
        lassign [polar $gamma] magnitude angle
        lappend fitted $parameters
        lappend nfmin [rf::db10 $fmin]
        lappend gamma_re [lindex $gamma 0]
        lappend gamma_im [lindex $gamma 1]
        lappend rn_list $rn
        lappend table [format "%.10e  %.6f  %.6f  %.4f  %.6f" $f [rf::db10 $fmin] $magnitude $angle $rn]
    }
    rf::emit fit_residual_max_db $residual

    # figures at the band edges and centre
    # Gamma_opt is interpolated as a complex number, because its angle can
    # wrap through 180 degrees between two points.
    foreach {point tag} {3.1e9 3g1 6.5e9 6g5 10.6e9 10g6} {
        lassign [polar [list [rf::at $frequency $gamma_re $point] [rf::at $frequency $gamma_im $point]]] magnitude angle
        rf::emit nfmin_${tag}_db [rf::at $frequency $nfmin $point]
        rf::emit gamma_mag_${tag} $magnitude
        rf::emit gamma_deg_${tag} $angle
        rf::emit rn_${tag} [rf::at $frequency $rn_list $point]
    }

    # back to the noise bench at 50 ohm
    if {$reference ne {}} {
        set data [rf::load $reference]
        set axis [rf::scale $data frequency]
        if {![same_axis $frequency $axis]} {
            rf::fail "frequencies of $reference differ from those of the runs"
        }
        set worst -1.0
        foreach f $axis parameters $fitted input [rf::column $data inoise_spectrum] \
                celsius [rf::column $data source_temp] rs [rf::column $data source_res] {
            set bench [rf::noise_figure_db $input $celsius $rs]
            set difference [expr {[rf::db10 [factor_at $parameters [expr {$rs / $z0}] 0.0]] - $bench}]
            if {abs($difference) > $worst} {
                set worst [expr {abs($difference)}]
                set worst_difference $difference
                set worst_frequency $f
            }
        }
        if {$worst > $limit} {
            rf::fail [format "at 50 ohm the fit differs from %s by %.4f dB at %g Hz, more than %g dB" \
                $reference $worst_difference $worst_frequency $limit]
        }
        rf::emit nf50_difference_db $worst_difference
        rf::emit nf50_difference_ghz [expr {$worst_frequency / 1e9}]
    }

    # written whole or not at all
    set output [dict get $option -output]
    if {$output ne {}} {
        set scratch $output.tmp
        set channel [open $scratch w]
        puts $channel "frequency  nfmin_db  gamma_mag  gamma_deg  rn_norm"
        puts $channel [join $table \n]
        close $channel
        file rename -force $scratch $output
    }
}
