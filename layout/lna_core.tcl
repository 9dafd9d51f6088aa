# ==============================================================================
# lna_core.tcl    Drawn core of the UWB low-noise amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are per finger (w_total / nf); lengths and MIM sides in um.

set size {
    M1       {w 2.0   l 0.13  nf 160}
    M2       {w 2.0   l 0.13  nf 45   pieces 3}
    RL       {w 30.0  l 5.0}
    CCAS     {side 36.0}

    CC       {side 30.5}
    RB       {w 1.0   l 40.0}
    MF       {w 10.0  l 0.13  nf 7}
    MT       {w 2.0   l 0.26  nf 54}
    RT       {w 1.0   l 20.0}
    CT       {side 36.0}
    COUT     {side 60.0}

    MPREF1   {w 2.0   l 0.5   nf 8}
    MPREF4   {w 2.0   l 0.5   nf 8}
    MPREP    {w 2.0   l 0.5   nf 29}
    MREF1    {w 2.0   l 0.13  nf 2}
    MREF4    {w 2.0   l 2.0   nf 16}
    RREF     {w 2.0   l 28.0}
    CPGATE   {side 26.0}
    CNGATE   {side 26.0}
    MPULL    {w 0.15  l 40.0  nf 1}
    MSENSE   {w 2.0   l 2.0   nf 1}
    MKICK    {w 1.0   l 0.5   nf 1}
    RKICK    {w 2.0   l 28.0}
    MPCAS    {w 2.0   l 0.13  nf 2}
    CCASB    {side 40.0}
    MCREP    {w 2.0   l 0.13  nf 2}
    MREP     {w 2.0   l 0.13  nf 4}
    RDEG     {w 11.8  l 1.93}
    RFILT    {w 1.0   l 20.0}
    CFILT    {side 62.0}
    MPTAIL   {w 2.0   l 1.0   nf 42}
    MTAIL    {w 2.0   l 0.26  nf 1}
    MPFREF1  {w 2.0   l 1.0   nf 8}
    MPFREF2  {w 2.0   l 1.0   nf 8}
    MFREF1   {w 2.0   l 1.0   nf 10  pieces 2}
    MFREF8   {w 2.0   l 1.0   nf 80  pieces 4}
    RFREF    {w 1.0   l 20.0}
    MPINJ    {w 1.0   l 2.0   nf 1}
    MSWP     {w 1.0   l 0.13  nf 1}
    MSWN     {w 1.0   l 0.13  nf 1}
    MINVN    {w 0.5   l 0.13  nf 1}
    MOFFK    {w 0.5   l 0.13  nf 1}

    C1       {side 22.34}
    CP       {side 17.38}
}

proc size {device key} {
    return [dict get $::size $device $key]
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Magic's via regions carry their own cut border; the metals around them are
# grown here to meet the enclosure rules (0.05 for Via1 to Via4, 0.32 of
# TopMetal1 around TopVia1).
proc via {level x1 y1 x2 y2} {
    set lower m$level
    set upper m[expr {$level + 1}]
    switch $level {
        5       {set grow {0 0.32}}
        6       {set grow {0 0}}
        default {set grow {0.05 0.05}}
    }
    lassign $grow low high
    rect $lower [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    rect $upper [expr {$x1 - $high}] [expr {$y1 - $high}] [expr {$x2 + $high}] [expr {$y2 + $high}]
    rect via$level $x1 $y1 $x2 $y2
}

proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# A stub landing: a small via stack centred on (x, y), with metal pads long
# enough for the minimum area of Metal2 to Metal5.
proc landing {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$level > $from} {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    rect m$to [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc place {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

proc terminal {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every pin that joins a channel is kept in ::pins as {net level x y row}.

set pins {}

proc pin {net level x y row} {
    lappend ::pins [list $net $level $x $y $row]
}

# A kit MOSFET with its own wiring. Gate contacts are on side top or bot and
# joined by a Metal1 bar; the strips of net bus run to a Metal1 bus on the far
# side; every other strip net gets a Metal2 track over the active area that
# ends in a stub column right of the device. The gate stub rises from the middle
# of the bar. A device with no gate net is a dummy, its gates tied to its
# strips.
proc mos {name kind x y w l nf side strips {bus ""} {gate ""} {row ""} {opts {}}} {
    set busheight  0.45
    set gateheight 0.6
    set busext     1.0
    dict with opts {}

    set pitch [expr {$l + 0.38}]
    if {[llength $strips] == 2} {
        set pair $strips
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [lindex $pair [expr {$k % 2}]]
        }
    }
    if {$bus eq ""} {set bus [lindex $strips 0]}

    place $x $y
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bot"}]

    set xa [expr {$x + ($kind eq "pmos" ? 0.31 : 0.0)}]
    if {$side eq "top"} {
        set ya [expr {$y + ($kind eq "pmos" ? 0.31 : 0.18)}]
    } else {
        set ya [expr {$y + 0.37}]
    }
    set xe [expr {$xa + $nf * $pitch + 0.3}]
    set ye [expr {$ya + $w}]

    # tracks
    set nets {}
    foreach net $strips {
        if {$net ne $bus && $net ni $nets} {lappend nets $net}
    }
    set count [llength $nets]
    set result [dict create xa $xa ya $ya xe $xe ye $ye tracks {}]
    if {$count > 0} {
        set height [expr {($w - 0.14 - ($count - 1) * 0.24) / $count}]
    }
    set index 0
    foreach net $nets {
        set y1 [expr {$ya + 0.07 + $index * ($height + 0.24)}]
        set y2 [expr {$y1 + $height}]
        set first [lsearch -exact $strips $net]
        set stub [expr {$xe + 0.6 + 0.8 * $index}]
        rect m2 [expr {$xa + 0.15 + $first * $pitch - 0.15}] $y1 [expr {$stub + 0.15}] $y2
        set k 0
        foreach strip $strips {
            if {$strip eq $net} {
                set cx [expr {$xa + 0.15 + $k * $pitch}]
                rect via1 [expr {$cx - 0.1}] [expr {$y1 + 0.05}] [expr {$cx + 0.1}] [expr {$y2 - 0.05}]
            }
            incr k
        }
        dict set result tracks $net [list $y1 $y2 $stub]
        if {$row ne ""} {
            pin $net 2 $stub [expr {($y1 + $y2) / 2}] $row
        }
        incr index
    }

    # bus
    if {$side eq "top"} {
        set b1 [expr {$ya - 0.25 - $busheight}]
        set b2 [expr {$ya - 0.25}]
        set s1 $b2
        set s2 [expr {$ya + 0.07}]
    } else {
        set b1 [expr {$ye + 0.25}]
        set b2 [expr {$b1 + $busheight}]
        set s1 [expr {$ye - 0.07}]
        set s2 $b1
    }
    set last 0
    set k 0
    foreach strip $strips {
        if {$strip eq $bus} {
            set cx [expr {$xa + 0.15 + $k * $pitch}]
            rect m1 [expr {$cx - 0.13}] $s1 [expr {$cx + 0.13}] $s2
            set last $cx
        }
        incr k
    }
    rect m1 [expr {$xa - $busext}] $b1 [expr {$last + 0.13}] $b2
    dict set result bus [list [expr {$xa - $busext}] $b1 [expr {$last + 0.13}] $b2]
    if {$row ne ""} {
        pin $bus 1 [expr {$xa - $busext + 0.2}] [expr {($b1 + $b2) / 2}] $row
    }

    # gate bar, or for a dummy a Metal1 block that ties its gates to its strips
    if {$side eq "top"} {
        set g1 [expr {$ye + 0.14}]
        set g2 [expr {$g1 + $gateheight}]
        set t1 [expr {$ye - 0.12}]
        set t2 [expr {$ye + 0.30}]
    } else {
        set g2 [expr {$ya - 0.14}]
        set g1 [expr {$g2 - $gateheight}]
        set t1 [expr {$ya - 0.30}]
        set t2 [expr {$ya + 0.12}]
    }
    if {$gate eq ""} {
        rect m1 [expr {$xa + 0.02}] $t1 [expr {$xe - 0.02}] $t2
    } else {
        set half [expr {max(0.13, $l / 2 - 0.02)}]
        set first [expr {$xa + 0.34 + $l / 2 - $half}]
        set last [expr {$xa + 0.34 + $l / 2 + ($nf - 1) * $pitch + $half}]
        rect m1 $first $g1 $last $g2
        dict set result gate [list $g1 $g2]
        if {$row ne ""} {
            set middle [expr {($first + $last) / 2}]
            set offset [expr {$gateheight - 0.24}]
            pin $gate 1 $middle [expr {$side eq "top" ? $g1 + $offset : $g2 - $offset}] $row
        }
    }
    set right [expr {$count > 0 ? $xe + 0.6 + 0.8 * ($count - 1) + 0.15 : $xe}]
    dict set result right $right
    return $result
}

# Kit rppd without guard ring, its heads on Metal1. The heads are drawn out
# sideways, the bottom one to the left and the top one to the right, so that
# both stubs clear the body.
proc res {name x y w l bottom top {row ""}} {
    place $x $y
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    set h1 [expr {$y + 0.045}]
    set h2 [expr {$y + $l + 0.525}]
    set result [dict create bottom [list $h1 [expr {$h1 + 0.29}]] top [list $h2 [expr {$h2 + 0.29}]] \
        left [expr {$x - 0.8}] right [expr {$x + $w + 0.8}]]
    if {$row ne ""} {
        rect m1 [expr {$x - 0.8}] $h1 [expr {$x + 0.5}] [expr {$h1 + 0.29}]
        rect m1 [expr {$x + $w - 0.5}] $h2 [expr {$x + $w + 0.8}] [expr {$h2 + 0.29}]
        pin $bottom 1 [expr {$x - 0.5}] [expr {$h1 + 0.145}] $row
        pin $top 1 [expr {$x + $w + 0.5}] [expr {$h2 + 0.145}] $row
    }
    return $result
}

# Kit cap_cmim. Returns the Metal5 bottom plate and the TopMetal1 top plate.
proc mim {name x y side} {
    place $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 0 lmax 0
    set outer [expr {$side + 1.2}]
    return [dict create bottom [list $x $y [expr {$x + $outer}] [expr {$y + $outer}]] \
        top [list [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $side + 0.4}] [expr {$y + $side + 0.4}]]]
}

# Substrate tie: P+ tap strip under Metal1.
proc ptap {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}

# NWell tie: N+ tap strip under Metal1, inside the well.
proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Inductor and port pad: TopMetal2 square on TopMetal1 through TopVia2.
proc pad {x y} {
    rect m7 $x $y [expr {$x + 20}] [expr {$y + 20}]
    via 6 $x $y [expr {$x + 20}] [expr {$y + 20}]
}

# ------------------------------------------------------------------------------
# Channel wiring
# ------------------------------------------------------------------------------
# Each net has a Metal4 rail in the channel. Pins of the lower row rise to it
# on Metal3, pins of the upper row drop to it on Metal5.

proc channel {y0 tracks} {
    set rail [dict create]
    set y $y0
    foreach {net height} $tracks {
        dict set rail $net [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + 0.5}]
    }
    set span [dict create]
    foreach item $::pins {
        lassign $item net level x y row
        if {![dict exists $rail $net]} {
            error "channel: no rail for $net"
        }
        lassign [dict get $rail $net] r1 r2
        set layer [expr {$row eq "lower" ? 3 : 5}]
        landing $x $y $level $layer
        rect m$layer [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y < $r1 ? $r2 : $r1}]
        set level [expr {$layer == 3 ? 3 : 4}]
        rect via$level [expr {$x - 0.1}] [expr {$r1 + 0.1}] [expr {$x + 0.1}] [expr {$r2 - 0.1}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net range} $span {
        lassign $range low high
        lassign [dict get $rail $net] r1 r2
        rect m4 [expr {$low - 0.4}] $r1 [expr {$high + 0.4}] $r2
    }
    set ::pins {}
    return [dict create rail $rail span $span]
}

# Interdigitated PMOS group on one gate: strip nets for a single kit device,
# two fingers to a drain strip, spread evenly. A device of odd finger count
# leaves one finger, which is drawn apart; interleave returns it as leftover.
proc interleave {source devices} {
    set units {}
    set total 0
    set leftover {}
    foreach {net device} $devices {
        set nf [size $device nf]
        dict set units $net [expr {$nf / 2}]
        incr total [expr {$nf / 2}]
        if {$nf % 2} {lappend leftover $net}
    }
    set strips [list $source]
    set placed [dict map {net count} $units {expr 0}]
    for {set step 0} {$step < $total} {incr step} {
        set best ""
        set score -1e9
        dict for {net count} $units {
            set lag [expr {$count * ($step + 1.0) / $total - [dict get $placed $net]}]
            if {$lag > $score} {set score $lag; set best $net}
        }
        dict incr placed $best
        lappend strips $best $source
    }
    return [list $strips $leftover]
}

# ==============================================================================
# Bias generator
# ==============================================================================
# NMOS and resistors in the lower row, PMOS and the bias MIMs in the upper row,
# a channel of Metal4 rails between them. One substrate tie runs under the
# whole lower row, so every N+ area there has that tie and no other within
# the 20 um of LU.b.

set gap      1.2
set lowerY   5.0
set channelY 35.0

set tracks {
    VSS 1.0  NSRC 0.5  KICKSRC 0.5  FSRC 0.5  REPSRC 0.5  REPMID 0.5
    NGATE 0.5  KICKGATE 0.5  FNGATE 0.5  REPGATE 0.5  VBG 0.5  VCAS 0.5
    NTAIL 0.5  PD 0.5  PDB 0.5  PGATE 0.5  FPGATE 0.5  VDD 1.0
}
set channelTop $channelY
foreach {net height} $tracks {
    set channelTop [expr {$channelTop + $height + 0.5}]
}
set upperY [expr {$channelTop + 1.5}]

# ------------------------------------------------------------------------------
# Lower row
# ------------------------------------------------------------------------------

# name       device   gate      source   drain
set lowerMos {
    MINVN    MINVN    PD        VSS      PDB
    MOFFK    MOFFK    PD        VSS      KICKGATE
    MOFFN    MSWN     PD        VSS      NGATE
    MOFFC    MSWN     PD        VSS      VCAS
    MOFFT    MSWN     PD        VSS      NTAIL
    MOFFFN   MSWN     PD        VSS      FNGATE
    MOFFG    MSWN     PD        VSS      VBG
    MTAIL    MTAIL    NTAIL     VSS      NTAIL
    MREF1    MREF1    NGATE     VSS      NGATE
    MREF4    MREF4    NGATE     NSRC     PGATE
    RREF     RREF     -         NSRC     VSS
    MSENSE   MSENSE   NGATE     VSS      KICKGATE
    MKICK    MKICK    KICKGATE  KICKSRC  PGATE
    RKICK    RKICK    -         KICKSRC  VSS
    MFREF8A  MFREF8   FNGATE    FSRC     FPGATE
    MFREF1A  MFREF1   FNGATE    VSS      FNGATE
    MFREF8B  MFREF8   FNGATE    FSRC     FPGATE
    MFREF8C  MFREF8   FNGATE    FSRC     FPGATE
    MFREF1B  MFREF1   FNGATE    VSS      FNGATE
    MFREF8D  MFREF8   FNGATE    FSRC     FPGATE
    RFREF    RFREF    -         FSRC     VSS
    RFILT    RFILT    -         REPGATE  VBG
    RDEG     RDEG     -         REPSRC   VSS
    MCREP    MCREP    VCAS      REPMID   REPGATE
    MREP     MREP     REPGATE   REPSRC   REPMID
}

set x 4.0
set vssBuses {}
foreach {name device gate source drain} $lowerMos {
    if {$gate eq "-"} {
        set w [size $device w]
        set x [expr {$x + 0.8}]
        set item [res $name $x $lowerY $w [size $device l] $source $drain lower]
        set x [expr {[dict get $item right] + $gap}]
        continue
    }
    set nf [size $device nf]
    if {[dict exists $size $device pieces]} {
        set nf [expr {$nf / [size $device pieces]}]
    }
    set x [expr {$x + 1.0}]
    set item [mos $name nmos $x [expr {$lowerY - 0.18}] [size $device w] [size $device l] $nf top \
        [list $source $drain] $source $gate lower]
    if {$source eq "VSS"} {lappend vssBuses [dict get $item bus]}
    set x [expr {[dict get $item right] + $gap}]
    if {$name eq "MREP"} {set mrep $item}
}
set lowerEnd $x

# substrate tie of the bias generator
set tieY [expr {$lowerY - 1.6}]
ptap 3.0 $tieY [expr {$lowerEnd - 1.0}] [expr {$tieY + 0.4}]
foreach bus $vssBuses {
    lassign $bus x1 y1 x2 y2
    rect m1 $x1 [expr {$tieY + 0.2}] $x2 $y2
}

# ------------------------------------------------------------------------------
# Upper row
# ------------------------------------------------------------------------------

# name       device   gate      drain
set upperMos {
    MINVP    MSWP     PD        PDB
    MOFFP    MSWP     PDB       PGATE
    MOFFFP   MSWP     PDB       FPGATE
    MPCAS    MPCAS    PD        VCAS
    MPINJ    MPINJ    PGATE     FNGATE
}

set x 4.0
set vddBuses {}
foreach {name device gate drain} $upperMos {
    set x [expr {$x + 0.7}]
    set item [mos $name pmos $x [expr {$upperY - 0.37}] [size $device w] [size $device l] \
        [size $device nf] bot [list VDD $drain] VDD $gate upper]
    lappend vddBuses [dict get $item bus]
    set x [expr {[dict get $item right] + $gap}]
}

# start-up pull-up, a dog-bone device of 40 um
set x [expr {$x + 1.0}]
set y [expr {$upperY - 0.38}]
place $x $y
magic::gencell sg13g2::sg13_lv_pmos MPULL w [size MPULL w] l [size MPULL l] nf 1 \
    viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
rect m1 [expr {$x - 0.9}] [expr {$y + 0.38}] [expr {$x + 0.59}] [expr {$y + 0.54}]
rect m1 [expr {$x - 0.9}] [expr {$y - 0.45}] [expr {$x + 0.3}] [expr {$y + 0.54}]
pin KICKGATE 1 [expr {$x - 0.45}] [expr {$y - 0.15}] upper
rect m1 [expr {$x + 10.5}] [expr {$y - 0.45}] [expr {$x + 11.5}] [expr {$y + 0.235}]
pin PD 1 [expr {$x + 11.0}] [expr {$y - 0.15}] upper
set pullSource [list [expr {$x + 40.77}] [expr {$y + 0.38}] [expr {$x + 41.2}]]
set x [expr {$x + 41.36 + $gap}]

# mirrors, a dummy pair at each end
set mirrors {
    MIRA  0.5  PGATE   {NGATE MPREF1 PGATE MPREF4 REPGATE MPREP}
    MIRB  1.0  FPGATE  {FPGATE MPFREF1 FNGATE MPFREF2 NTAIL MPTAIL}
}
foreach {name l gate devices} $mirrors {
    lassign [interleave VDD $devices] strips leftover
    set parts [list ${name}DL 2 VDD {}]
    lappend parts $name [expr {[llength $strips] - 1}] $gate $strips
    foreach net $leftover {
        lappend parts ${name}$net 1 $gate [list VDD $net]
    }
    lappend parts ${name}DR 2 VDD {}
    foreach {part nf partGate partStrips} $parts {
        set x [expr {$x + 0.7}]
        if {$partStrips eq ""} {
            set item [mos $part pmos $x [expr {$upperY - 0.37}] 2.0 $l $nf bot {VDD VDD} VDD "" upper]
        } else {
            set item [mos $part pmos $x [expr {$upperY - 0.37}] 2.0 $l $nf bot \
                $partStrips VDD $partGate upper]
        }
        lappend vddBuses [dict get $item bus]
        set x [expr {[dict get $item right] + $gap}]
    }
}
set wellEnd [expr {$x - $gap + 0.5}]

# NWell and its tie
set ntapY [expr {$upperY + 3.2}]
ntap 3.5 $ntapY [expr {$wellEnd - 0.5}] [expr {$ntapY + 0.4}]
foreach bus $vddBuses {
    lassign $bus x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 [expr {$ntapY + 0.2}]
}
lassign $pullSource x1 y1 x2
rect m1 $x1 $y1 $x2 [expr {$ntapY + 0.2}]
rect nwell 2.5 [expr {$upperY - 0.31}] $wellEnd [expr {$ntapY + 0.9}]

# bias MIMs, each with its top plate dropped to a Metal5 landing below it
proc mimpins {plates top bottom} {
    lassign [dict get $plates bottom] bx1 by1 bx2 by2
    lassign [dict get $plates top] tx1 ty1 tx2 ty2
    rect m6 [expr {$tx1 + 0.9}] [expr {$by1 - 4.0}] [expr {$tx1 + 3.6}] [expr {$ty1 + 2.0}]
    via 5 [expr {$tx1 + 1.3}] [expr {$by1 - 3.6}] [expr {$tx1 + 3.2}] [expr {$by1 - 1.7}]
    pin $top 5 [expr {$tx1 + 2.25}] [expr {$by1 - 2.65}] upper
    rect m5 [expr {$bx2 - 4.0}] [expr {$by1 - 0.5}] [expr {$bx2 - 2.0}] [expr {$by1 + 1.0}]
    pin $bottom 5 [expr {$bx2 - 3.0}] [expr {$by1 - 0.25}] upper
}

set x [expr {$wellEnd + 3.0}]
foreach {name device top bottom} {
    CNGATE  CNGATE  NGATE  VSS
    CPGATE  CPGATE  PGATE  VDD
    CCASB   CCASB   VCAS   VSS
} {
    set plates [mim $name $x [expr {$channelTop + 5.0}] [size $device side]]
    mimpins $plates $top $bottom
    set x [expr {$x + [size $device side] + 4.0}]
}
set biasEnd $x

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set exitLeft 1.0
foreach net {VSS VDD PD VBG} {
    pin $net 5 $exitLeft -20.0 exit
    set exitLeft [expr {$exitLeft - 1.0}]
}
set exitRight [expr {[dict get $mrep right] + 1.5}]
foreach net {VCAS NTAIL} {
    pin $net 5 $exitRight -20.0 exit
    set exitRight [expr {$exitRight + 1.0}]
}
set bias [channel $channelY $tracks]
