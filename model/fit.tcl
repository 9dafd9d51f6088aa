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

# ------------------------------------------------------------------------------
# Noise of the held ports
# ------------------------------------------------------------------------------
# With every port held by a source vpK, each source carries the short-circuit
# noise current of its port. A current-controlled source turns it into a
# voltage that .noise can take as its output. The cross spectrum of two
# ports a and b comes from two more runs: a + b for its real part, and
# a - rho b for its imaginary part, where rho = j omega L G is made by a
# transconductance into an inductor and read back by an ac run.

namespace eval model {
    variable rotation_henry [expr {1 / (2 * acos(-1) * 6.5e9)}]
}

# Elements and control lines for a deck whose port sources are vp1 ... vpN
# in the order of ports. input names the source that .noise refers to; its
# gain sets only inoise, which is not read.
proc model::noise_deck {ports pairs input points low high} {
    variable rotation_henry
    set elements {}
    set runs {}
    set index 0
    foreach port $ports {
        incr index
        append elements [format "hsense%-3d sense_%s 0 vp%d 1\n" $index $port $index]
        append elements [format "hminus%-3d minus_%s 0 vp%d -1\n" $index $port $index]
        append elements [format "grot%-5d turn_%s 0 sense_%s 0 1\n" $index $port $port]
        append elements [format "lrot%-5d turn_%s 0 %.10e\n" $index $port $rotation_henry]
        lappend runs "v(sense_$port)" $port
    }
    foreach pair $pairs {
        lassign $pair a b
        foreach port $pair {
            if {$port ni $ports} {
                error "noise pair $a $b: $port is no port"
            }
        }
        lappend runs "v(sense_$a,minus_$b)" sum_${a}_$b "v(sense_$a,turn_$b)" turn_${a}_$b
    }

    # Each run makes two plots, the spectra and the integrated noise.
    set control "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set plot 1
    foreach {output name} $runs {
        append control "noise $output $input lin $points $low $high\n"
        append control "setplot noise$plot\nwrdata $name.dat onoise_spectrum\nsetplot const\n"
        incr plot 2
    }

    # rho, read with the first port driven
    set first [lindex $ports 0]
    append control "alter vp1 acmag = 1\nac lin $points $low $high\n"
    append control "wrdata rotation.dat v(turn_$first) v(sense_$first)\nalter vp1 acmag = 0\n"
    list $elements $control
}

# Spectra of the ports in A^2/Hz, and the cross spectrum of each pair as
# {re im} lists
proc model::read_noise {directory ports pairs} {
    set frequency {}
    foreach name [concat $ports [lmap pair $pairs {join [list sum {*}$pair] _}] \
                               [lmap pair $pairs {join [list turn {*}$pair] _}]] {
        set data [rf::load [file join $directory $name.dat]]
        set scale [rf::scale $data frequency]
        if {$frequency eq {}} {
            set frequency $scale
        } elseif {$scale ne $frequency} {
            error "$name.dat has other frequencies than [lindex $ports 0].dat"
        }
        set density($name) [lmap v [rf::column $data onoise_spectrum] {expr {$v * $v}}]
    }
    set data [rf::load [file join $directory rotation.dat]]
    if {[rf::scale $data frequency] ne $frequency} {
        error "rotation.dat has other frequencies than the noise runs"
    }
    set first [lindex $ports 0]
    set rho [lmap turned [rf::column $data v(turn_$first) complex] \
                  sensed [rf::column $data v(sense_$first) complex] {cdiv $turned $sensed}]

    set result [dict create frequency $frequency]
    foreach port $ports {
        dict set result auto $port $density($port)
    }

    # |a + b|^2 = Saa + Sbb + 2 Re Sab and |a - rho b|^2 = Saa + |rho|^2 Sbb
    # - 2 Re(conj(rho) Sab)
    foreach pair $pairs {
        lassign $pair a b
        set cross {}
        foreach saa $density($a) sbb $density($b) sum $density(sum_${a}_$b) \
                turn $density(turn_${a}_$b) r $rho {
            lassign $r c d
            if {abs($d) < 1e-3 * hypot($c, $d)} {
                error "rotation.dat gives a rho with no imaginary part"
            }
            set re [expr {($sum - $saa - $sbb) / 2}]
            set projection [expr {($saa + ($c * $c + $d * $d) * $sbb - $turn) / 2}]
            lappend cross [list $re [expr {($projection - $c * $re) / $d}]]
        }
        dict set result cross $a $b $cross
    }
    return $result
}

# a + b omega^2 by least squares, neither below zero
proc model::fit_white_and_charge {omega density} {
    lassign [fit_polynomial [lmap w $omega {expr {$w * $w}}] $density 1] white charge
    if {$white < 0} {
        set white 0.0
        set charge [slope_through_origin [lmap w $omega {expr {$w * $w}}] $density]
    }
    if {$charge < 0} {
        set charge 0.0
        set white [expr {max([mean $density], 0.0)}]
    }
    list $white $charge
}

proc model::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

proc model::slope_through_origin {x y} {
    set xy 0.0
    set xx 0.0
    foreach xv $x yv $y {
        set xy [expr {$xy + $xv * $yv}]
        set xx [expr {$xx + $xv * $xv}]
    }
    expr {$xy / $xx}
}

# Noise parameters of lna.va from the held ports. A branch source i from a
# to b is drawn out of a and into b, so it shows as -S in the cross spectrum
# of a and b. M1's gate noise is j omega (q_gate_corr n + q_gate_free m)
# against its drain noise sqrt(n_drain) n, with n and m of unit density.
proc model::noise_parameters {spectra} {
    variable pi
    set omega [lmap f [dict get $spectra frequency] {expr {2 * $pi * $f}}]
    set auto [dict get $spectra auto]
    set cross [dict get $spectra cross]

    # channel noise of M1 and M2
    set n_drain [mean [lmap s [dict get $cross d1 src] {expr {-[lindex $s 0]}}]]
    set n_cascode [mean [lmap s [dict get $cross ld d1] {expr {-[lindex $s 0]}}]]
    if {!($n_drain > 0) || !($n_cascode > 0)} {
        error "the held ports give no drain noise of M1 ($n_drain) or M2 ($n_cascode)"
    }

    # M1's gate noise and its share correlated with the drain
    set q_gate_corr [expr {[slope_through_origin $omega \
        [lmap s [dict get $cross gate d1] {lindex $s 1}]] / sqrt($n_drain)}]
    lassign [fit_white_and_charge $omega [dict get $auto gate]] gate_white gate_charge
    set q_gate_free [expr {sqrt(max($gate_charge - $q_gate_corr ** 2, 0.0))}]

    # MIM branches, C1 and Cout
    set q_c1 [slope_through_origin [lmap w $omega {expr {$w * $w}}] \
        [lmap s [dict get $cross rfin ln1] {expr {-[lindex $s 0]}}]]
    set q_out [slope_through_origin [lmap w $omega {expr {$w * $w}}] \
        [lmap s [dict get $cross fs rfout] {expr {-[lindex $s 0]}}]]
    set q_c1 [expr {max($q_c1, 0.0)}]
    set q_out [expr {max($q_out, 0.0)}]

    set result [dict create n_drain $n_drain n_cascode $n_cascode \
        q_gate_corr $q_gate_corr q_gate_free $q_gate_free q_c1 $q_c1 q_out $q_out]

    # what is left at each port, as if from ground
    foreach port [dict keys $auto] {
        set rest [dict get $auto $port]
        set white {}
        set charge {}
        switch -- $port {
            src   {set white $n_drain}
            d1    {set white [expr {$n_drain + $n_cascode}]}
            ld    {set white $n_cascode}
            gate  {set charge [expr {$q_gate_corr ** 2 + $q_gate_free ** 2}]}
            rfin - ln1 {set charge $q_c1}
            fs - rfout {set charge $q_out}
        }
        set rest [lmap s $rest w $omega {
            expr {$s - ($white eq {} ? 0 : $white) - ($charge eq {} ? 0 : $charge * $w * $w)}
        }]
        lassign [fit_white_and_charge $omega $rest] n q
        dict set result n_$port $n
        dict set result q_$port $q
    }
    return $result
}
