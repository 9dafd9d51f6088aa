# ==============================================================================
# fit.tcl    Parameters of the LNA model from block simulations
# ==============================================================================

source [file join [file dirname [info script]] .. benches post rf.tcl]

namespace eval model {
    variable pi [expr {acos(-1)}]
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------

proc model::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# ------------------------------------------------------------------------------
# Admittance matrix from the port runs
# ------------------------------------------------------------------------------

# Run j drives port j with 1 V and holds the others, and writes the current
# of every port source into yJ.dat. A source's current flows into its plus
# node, so the current into the core is its negative.
proc model::read_admittance {directory ports} {
    set count [llength $ports]
    set frequency {}
    set matrix [dict create]
    for {set j 0} {$j < $count} {incr j} {
        set data [rf::load [file join $directory y[expr {$j + 1}].dat]]
        set scale [rf::scale $data frequency]
        if {$frequency eq {}} {
            set frequency $scale
        } elseif {$scale ne $frequency} {
            error "y[expr {$j + 1}].dat has other frequencies than y1.dat"
        }
        for {set i 0} {$i < $count} {incr i} {
            set current [rf::column $data i(vp[expr {$i + 1}]) complex]
            dict set matrix [lindex $ports $i] [lindex $ports $j] \
                [lmap value $current {cscale $value -1}]
        }
    }
    dict create frequency $frequency ports $ports matrix $matrix
}

proc model::entry {admittance row column} {
    dict get $admittance matrix $row $column
}

proc model::omega {admittance} {
    variable pi
    lmap f [dict get $admittance frequency] {expr {2 * $pi * $f}}
}

# A resistance r in series with port k, inside the measured ports, is
# removed by Y'ij = Yij + r Yik Ykj / (1 - r Ykk).
proc model::deembed {admittance port r} {
    set ports [dict get $admittance ports]
    set result $admittance
    foreach row $ports {
        foreach column $ports {
            set values {}
            foreach yij [entry $admittance $row $column] \
                    yik [entry $admittance $row $port] \
                    ykj [entry $admittance $port $column] \
                    ykk [entry $admittance $port $port] {
                set numerator [cscale [rf::cmul $yik $ykj] $r]
                set denominator [rf::csub {1 0} [cscale $ykk $r]]
                lappend values [cadd $yij [cdiv $numerator $denominator]]
            }
            dict set result matrix $row $column $values
        }
    }
    return $result
}

# The gate resistance is the series resistance that leaves the inner gate
# with the least conductance over the band.
proc model::gate_resistance {admittance port} {
    set low 0.0
    set high 50.0
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < 40} {incr step} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        set admittance_a [deembed $admittance $port $a]
        set admittance_b [deembed $admittance $port $b]
        set cost_a 0.0
        set cost_b 0.0
        foreach ya [entry $admittance_a $port $port] yb [entry $admittance_b $port $port] {
            set cost_a [expr {$cost_a + [lindex $ya 0] ** 2}]
            set cost_b [expr {$cost_b + [lindex $yb 0] ** 2}]
        }
        if {$cost_a < $cost_b} {
            set high $b
        } else {
            set low $a
        }
    }
    expr {($low + $high) / 2}
}

# ------------------------------------------------------------------------------
# Element fits over the band
# ------------------------------------------------------------------------------

# y = g + j omega c: g is the mean conductance, c the least-squares slope.
proc model::fit_conductance {omega values} {
    set sum_g 0.0
    set sum_wb 0.0
    set sum_ww 0.0
    foreach w $omega y $values {
        set sum_g [expr {$sum_g + [lindex $y 0]}]
        set sum_wb [expr {$sum_wb + $w * [lindex $y 1]}]
        set sum_ww [expr {$sum_ww + $w * $w}]
    }
    list [expr {$sum_g / [llength $values]}] [expr {$sum_wb / $sum_ww}]
}

# Least squares polynomial, coefficients from order 0 up. x is scaled to
# its largest magnitude first, so the normal equations stay well conditioned.
proc model::fit_polynomial {x y order} {
    if {[llength $x] != [llength $y] || [llength $x] <= $order} {
        error "polynomial fit needs more than $order points, got [llength $x] and [llength $y]"
    }
    set span 0.0
    foreach value $x {
        set span [expr {max($span, abs($value))}]
    }
    if {$span == 0} {
        error "polynomial fit over a single point"
    }
    set size [expr {$order + 1}]
    for {set r 0} {$r < $size} {incr r} {
        for {set c 0} {$c <= $size} {incr c} {
            set normal($r,$c) 0.0
        }
    }
    foreach xv $x yv $y {
        set u [expr {$xv / $span}]
        for {set r 0} {$r < $size} {incr r} {
            for {set c 0} {$c < $size} {incr c} {
                set normal($r,$c) [expr {$normal($r,$c) + $u ** ($r + $c)}]
            }
            set normal($r,$size) [expr {$normal($r,$size) + $yv * $u ** $r}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {abs($normal($r,$k)) > abs($normal($pivot,$k))} {
                set pivot $r
            }
        }
        if {$normal($pivot,$k) == 0} {
            error "polynomial fit is singular"
        }
        for {set c 0} {$c <= $size} {incr c} {
            lassign [list $normal($k,$c) $normal($pivot,$c)] a b
            set normal($k,$c) $b
            set normal($pivot,$c) $a
        }
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $k} continue
            set factor [expr {$normal($r,$k) / $normal($k,$k)}]
            for {set c $k} {$c <= $size} {incr c} {
                set normal($r,$c) [expr {$normal($r,$c) - $factor * $normal($k,$c)}]
            }
        }
    }
    set coefficients {}
    for {set k 0} {$k < $size} {incr k} {
        lappend coefficients [expr {$normal($k,$size) / $normal($k,$k) / $span ** $k}]
    }
    return $coefficients
}

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

# Entries of the core's admittance matrix, with the gate resistance removed,
# become the parameters of lna.va. A two-terminal capacitor (C1, Cc, Cout)
# is taken from its off-diagonal entry and removed from both diagonals.
proc model::parameters {admittance} {
    set r_gate [gate_resistance $admittance gate]
    set inner [deembed $admittance gate $r_gate]
    set omega [omega $admittance]
    set result [dict create r_gate $r_gate]

    foreach {name row column} {
        c1   rfin ln1
        cc   ld   fg
        out  fs   rfout
    } {
        lassign [fit_conductance $omega [entry $inner $row $column]] g c
        dict set branch $row $column [list [expr {-$g}] [expr {-$c}]]
        dict set branch $column $row [list [expr {-$g}] [expr {-$c}]]
        dict set result g_$name [expr {-$g}]
        dict set result c_$name [expr {-$c}]
    }

    # diagonals less the branches that end there
    foreach {name port} {
        rfin rfin  ln1 ln1  x2 x2  vbg vbg  lr lr  dd ld  ff fg  oo fs  rfout rfout
    } {
        lassign [fit_conductance $omega [entry $inner $port $port]] g c
        if {[dict exists $branch $port]} {
            dict for {other element} [dict get $branch $port] {
                set g [expr {$g - [lindex $element 0]}]
                set c [expr {$c - [lindex $element 1]}]
            }
        }
        dict set result g_$name $g
        dict set result c_$name $c
    }

    # couplings of the devices
    foreach {name row column} {
        gg gate gate  gs gate src  gx gate d1
        sg src gate   ss src src   sx src d1
        xg d1 gate    xs d1 src    xx d1 d1    xd d1 ld
        dx ld d1
        fo fg fs      of fs fg
    } {
        lassign [fit_conductance $omega [entry $inner $row $column]] g c
        dict set result g_$name $g
        dict set result c_$name $c
    }
    return $result
}
