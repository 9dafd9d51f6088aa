# ==============================================================================
# lna_core.tcl    Drawn core of the UWB low-noise amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# As in the schematics: MOSFET w is the total width over nf fingers, lengths
# and MIM sides in um. A device in pieces is drawn as that many equal parts.

set size {
    M1         {w 310    l 0.13   nf 155}
    M2         {w 84     l 0.13   nf 42    pieces 1}
    RL         {w 30     l 5}
    CCAS       {side 36}

    CC         {side 30.5}
    RB         {w 1      l 40}
    MF         {w 70     l 0.13   nf 7}
    MT         {w 108    l 0.26   nf 54}
    RT         {w 1      l 20}
    CT         {side 36}
    COUT       {side 60}

    MPREF1     {w 16     l 0.5    nf 8}
    MPREF4     {w 16     l 0.5    nf 8}
    MREF1      {w 4      l 0.13   nf 2}
    MREF4      {w 32     l 2      nf 16}
    RREF       {w 2      l 28}
    CPGATE     {side 26}
    CNGATE     {side 26}
    MPULL      {w 0.15   l 40     nf 1}
    MSENSE     {w 2      l 2      nf 1}
    MKICK      {w 1      l 0.5    nf 1}
    RKICK      {w 2      l 28}
    MPCAS      {w 4      l 0.13   nf 2}
    CCAS_BIAS  {side 40}
    MPREP      {w 40     l 0.5    nf 20}
    MPREPF     {w 50     l 1      nf 25}
    MCREP      {w 4      l 0.13   nf 2}
    MREP       {w 8      l 0.13   nf 4}
    RDEG       {w 11.8   l 1.93}
    RFILT      {w 1      l 20}
    CFILT      {side 62}
    MPTAIL     {w 84     l 1      nf 42}
    MTAIL      {w 2      l 0.26   nf 1}
    MPFREF1    {w 16     l 1      nf 8}
    MPFREF2    {w 16     l 1      nf 8}
    MFREF1     {w 20     l 1      nf 10    pieces 2}
    MFREF8     {w 160    l 1      nf 80    pieces 4}
    RFREF      {w 1      l 20}
    MPINJ      {w 1      l 2      nf 1}
    MOFFFP     {w 1      l 0.13   nf 1}
    MOFFFN     {w 1      l 0.13   nf 1}
    MINVP      {w 1      l 0.13   nf 1}
    MINVN      {w 0.5    l 0.13   nf 1}
    MOFFP      {w 1      l 0.13   nf 1}
    MOFFN      {w 1      l 0.13   nf 1}
    MOFFG      {w 1      l 0.13   nf 1}
    MOFFC      {w 1      l 0.13   nf 1}
    MOFFT      {w 1      l 0.13   nf 1}
    MOFFK      {w 0.5    l 0.13   nf 1}
}

proc size {device key} {
    return [dict get $::size $device $key]
}

proc finger {device} {
    return [expr {[size $device w] / double([size $device nf])}]
}

# Ladder MIMs: the side solves 1.5 s^2 + 0.16 s = C (fF), as in
# spice/lna_core.spice, on the 0.01 um grid.
set handle [open spice/ladder.spice]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.param\s+(c1|cp)\s*=\s*(\S+)} $line - name value]} {
        set side [expr {(sqrt(0.0256 + 6 * $value * 1e15) - 0.16) / 3}]
        dict set size [string toupper $name] [dict create side [expr {round($side * 100) / 100.0}]]
    }
}
close $handle
if {![dict exists $size C1] || ![dict exists $size CP]} {
    error "spice/ladder.spice lacks c1 or cp"
}

load lna_core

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
# TopMetal1 around TopVia1) and the 1.64 um width of TopMetal1.
proc via {level x1 y1 x2 y2} {
    set lower m$level
    set upper m[expr {$level + 1}]
    switch $level {
        5       {set grow {0 0.32}}
        6       {set grow {0 0}}
        default {set grow {0.05 0.05}}
    }
    lassign $grow low high
    set least [dict get {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62 6 1.9} $level]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "via$level at ($x1, $y1) is smaller than $least um and would get no cut"
    }
    rect $lower [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    set wide [expr {$level == 5 ? max(0, (1.64 - ($x2 - $x1) - 2 * $high) / 2) : 0}]
    set tall [expr {$level == 5 ? max(0, (1.64 - ($y2 - $y1) - 2 * $high) / 2) : 0}]
    rect $upper [expr {$x1 - $high - $wide}] [expr {$y1 - $high - $tall}] \
        [expr {$x2 + $high + $wide}] [expr {$y2 + $high + $tall}]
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
    # tracks under 0.39 um may sit 0.21 apart, wider ones 0.24
    set space 0.24
    if {$count > 0} {
        set height [expr {($w - 0.14 - ($count - 1) * $space) / $count}]
        if {$height < 0.39} {
            set space 0.21
            set height [expr {($w - 0.14 - ($count - 1) * $space) / $count}]
        }
    }
    set index 0
    foreach net $nets {
        set y1 [expr {$ya + 0.07 + $index * ($height + $space)}]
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

# Inductor and port pad: TopMetal2 square on TopMetal1 through TopVia2. The
# port label goes on one pad of each net.
set labels {}

proc pad {x y {net ""}} {
    rect m7 $x $y [expr {$x + 20}] [expr {$y + 20}]
    via 6 $x $y [expr {$x + 20}] [expr {$y + 20}]
    if {$net ne ""} {
        lappend ::labels $net [expr {$x + 10}] [expr {$y + 10}]
    }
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
    # a trunk would short any upper-row stub in its column
    foreach item $::pins {
        lassign $item net - x - row
        if {$row ne "exit"} continue
        foreach other $::pins {
            lassign $other otherNet - otherX - otherRow
            if {$otherRow eq "upper" && $otherNet ne $net && abs($otherX - $x) < 0.6} {
                error "channel: trunk $net at x $x meets the $otherNet stub at x $otherX"
            }
        }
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
    MOFFN    MOFFN    PD        VSS      NGATE
    MOFFC    MOFFC    PD        VSS      VCAS
    MOFFT    MOFFT    PD        VSS      NTAIL
    MOFFFN   MOFFFN   PD        VSS      FNGATE
    MOFFG    MOFFG    PD        VSS      VBG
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
    set item [mos $name nmos $x [expr {$lowerY - 0.18}] [finger $device] [size $device l] $nf top \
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
    MINVP    MINVP    PD        PDB
    MOFFP    MOFFP    PDB       PGATE
    MOFFFP   MOFFFP   PDB       FPGATE
    MPCAS    MPCAS    PD        VCAS
    MPINJ    MPINJ    PGATE     FNGATE
}

set x 4.0
set vddBuses {}
foreach {name device gate drain} $upperMos {
    set x [expr {$x + 0.7}]
    set item [mos $name pmos $x [expr {$upperY - 0.37}] [finger $device] [size $device l] \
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
    MIRA  PGATE   {NGATE MPREF1 PGATE MPREF4 REPGATE MPREP}
    MIRB  FPGATE  {FPGATE MPFREF1 FNGATE MPFREF2 NTAIL MPTAIL REPGATE MPREPF}
}
foreach {name gate devices} $mirrors {
    set first [lindex $devices 1]
    set l [size $first l]
    set w [finger $first]
    foreach {net device} $devices {
        if {[size $device l] != $l || abs([finger $device] - $w) > 1e-6} {
            error "$device differs in finger size from $first in $name"
        }
    }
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
            set item [mos $part pmos $x [expr {$upperY - 0.37}] $w $l $nf bot {VDD VDD} VDD "" upper]
        } else {
            set item [mos $part pmos $x [expr {$upperY - 0.37}] $w $l $nf bot \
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
    CCAS_BIAS  CCAS_BIAS  VCAS   VSS
} {
    set plates [mim $name $x [expr {$channelTop + 5.0}] [size $device side]]
    mimpins $plates $top $bottom
    set x [expr {$x + [size $device side] + 4.0}]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Trunks leave the channel on Metal5 through the lower row: PD and VBG at the
# left end, the supplies, NTAIL and VCAS between the replica and M1.
set trunk [dict create]
set trunkX 1.0
foreach net {PD VBG} {
    dict set trunk $net $trunkX
    set trunkX [expr {$trunkX - 2.0}]
}
set trunkX [expr {[dict get $mrep right] + 1.5}]
foreach net {VSS VDD NTAIL VCAS} {
    dict set trunk $net $trunkX
    set trunkX [expr {$trunkX + 1.0}]
}
set m1X [expr {$trunkX + 2.5}]

proc trunk {net y} {
    pin $net 5 [dict get $::trunk $net] $y exit
}


# ==============================================================================
# Cascode
# ==============================================================================
# M1 is one row of fingers in line with its replica MREP, gates on top. M2
# sits below, in the middle or in equal pieces along M1, gates at the bottom.
# The drain strips of M1 and the source strips of M2 meet on one bar, D1.

set m1 [mos M1 nmos $m1X [expr {$lowerY - 0.18}] [finger M1] [size M1 l] [size M1 nf] top \
    {SRC D1} D1 GATE "" {busheight 0.8 busext 0 gateheight 1.2}]
set m1Left  [dict get $m1 xa]
set m1Right [dict get $m1 xe]
set center  [expr {($m1Left + $m1Right) / 2}]
lassign [dict get $m1 bus] - d1Bottom d1Right d1Top

# source strap doubled on Metal3 and Metal4
stack [expr {$m1Left + 0.3}] [expr {$lowerY + 0.25}] [expr {$m1Right - 0.3}] [expr {$lowerY + 1.75}] 2 4

# D1 bar doubled on Metal2 between the pieces, but not over them, where it
# would only couple to LD
set pieces [size M2 pieces]
set m2Fingers [expr {[size M2 nf] / $pieces}]
set m2Width [expr {$m2Fingers * ([size M2 l] + 0.38) + 0.3}]
set m2Bottom [expr {$lowerY - 3.3}]
set ldStacks {}
for {set i 0} {$i < $pieces} {incr i} {
    set middle [expr {$m1Left + ($i + 0.5) * ($m1Right - $m1Left) / $pieces}]
    set x [expr {$middle - $m2Width / 2}]
    set piece [mos M2_$i nmos $x [expr {$m2Bottom - 0.37}] [finger M2] [size M2 l] $m2Fingers bot \
        {D1 LD} D1 VCAS "" {busheight 0.8 busext 0}]
    stack [expr {$middle - 2.0}] [expr {$m2Bottom + 0.4}] [expr {$middle + 2.0}] [expr {$m2Bottom + 1.6}] 2 6
    lappend ldStacks $middle
}
lassign [dict get $piece gate] vcasBottom vcasTop
set from $m1Left
foreach middle [concat $ldStacks [expr {$m1Right + $m2Width / 2 + 1.0}]] {
    set to [expr {min($middle - $m2Width / 2 - 1.0, $d1Right)}]
    if {$to - $from > 1.0} {
        rect via1 [expr {$from + 0.2}] [expr {$d1Bottom + 0.15}] [expr {$to - 0.2}] [expr {$d1Top - 0.15}]
        rect m2 $from [expr {$d1Bottom + 0.1}] $to [expr {$d1Top - 0.1}]
    }
    set from [expr {$middle + $m2Width / 2 + 1.0}]
}

# LD strap on TopMetal1 between the pieces
set ldLeft  [expr {[lindex $ldStacks 0] - 2.32}]
set ldRight [expr {[lindex $ldStacks end] + 2.32}]
rect m6 $ldLeft [expr {$m2Bottom + 0.08}] $ldRight [expr {$m2Bottom + 1.92}]

# VCAS bar under the pieces, fed by its trunk
set vcasX [dict get $trunk VCAS]
rect m1 [expr {$vcasX - 0.55}] $vcasBottom [expr {[lindex $ldStacks end] + $m2Width / 2 - 0.3}] $vcasTop
set vcasY [expr {($vcasBottom + $vcasTop) / 2}]
rect m1 [expr {$vcasX - 0.55}] [expr {$vcasY - 0.55}] [expr {$vcasX + 0.55}] [expr {$vcasY + 0.55}]
stack [expr {$vcasX - 0.5}] [expr {$vcasY - 0.5}] [expr {$vcasX + 0.5}] [expr {$vcasY + 0.5}] 1 6
trunk VCAS $vcasY

# substrate tie of the cascode
set cascodeTie [expr {$vcasBottom - 1.0}]
ptap $m1Left $cascodeTie $m1Right [expr {$cascodeTie + 0.4}]

# GATE and SRC pads above M1
lassign [dict get $m1 gate] gateBottom gateTop
set padY [expr {$gateTop + 4.0}]
stack [expr {$center + 3.0}] [expr {$gateBottom + 0.2}] [expr {$center + 7.0}] [expr {$gateTop - 0.2}] 1 6
rect m6 [expr {$center + 3.0}] [expr {$gateBottom}] [expr {$center + 7.0}] [expr {$padY + 1.0}]
pad [expr {$center + 2.0}] $padY GATE
stack [expr {$center - 7.0}] [expr {$lowerY + 0.7}] [expr {$center - 3.0}] [expr {$lowerY + 1.6}] 4 6
rect m6 [expr {$center - 7.0}] [expr {$lowerY + 0.4}] [expr {$center - 3.0}] [expr {$padY + 1.0}]
pad [expr {$center - 22.0}] $padY SRC

# ==============================================================================
# Load and follower
# ==============================================================================
# Cc hangs below M2 and the LD pad sits on its top plate through TopVia2,
# shielded from the substrate by the plates, so that LD is the stack over M2,
# the MIM top plate and the pad and little else.

set strapY  -138.0
set vddY    -62.0

# Cc with the LD pad, LR pad and RL
set ccSide [size CC side]
set ccTop  -2.5
set cc [mim CC [expr {$center - ($ccSide + 1.2) / 2}] [expr {$ccTop - $ccSide - 1.2}] $ccSide]
lassign [dict get $cc top] ctx1 cty1 ctx2 cty2
lassign [dict get $cc bottom] cbx1 cby1 cbx2 cby2
rect m6 [expr {$center - 0.85}] [expr {$cty2 - 1.0}] [expr {$center + 0.85}] [expr {$m2Bottom + 1.0}]

pad [expr {$center - 10.0}] [expr {($cby1 + $cby2) / 2 - 10.0}] LD

set lrPadX [expr {$cbx1 - 24.0}]
set lrPadY [expr {$ccTop - 20.8}]
pad $lrPadX $lrPadY LR
set rlY [expr {$lrPadY - 10.0 - [size RL l]}]
set rl [res RL $lrPadX $rlY [size RL w] [size RL l] VDD LR]
lassign [dict get $rl top] h1 h2
rect m1 [expr {$lrPadX + 0.02}] $h1 [expr {$lrPadX + [size RL w] - 0.02}] [expr {$h2 + 2.0}]
stack [expr {$lrPadX + 2.0}] [expr {$h2 + 0.9}] [expr {$lrPadX + 18.0}] [expr {$h2 + 1.8}] 1 6
rect m6 [expr {$lrPadX + 2.0}] [expr {$h2 + 0.6}] [expr {$lrPadX + 18.0}] [expr {$lrPadY + 1.0}]
lassign [dict get $rl bottom] h1 h2
rect m1 [expr {$lrPadX + 0.02}] [expr {$h1 - 2.8}] [expr {$lrPadX + [size RL w] - 0.02}] $h2
stack [expr {$lrPadX + 4.0}] [expr {$h1 - 2.6}] [expr {$lrPadX + 20.0}] [expr {$h1 - 0.6}] 1 7
rect m7 [expr {$lrPadX + 4.0}] [expr {$vddY - 2.0}] [expr {$lrPadX + 20.0}] [expr {$h1 - 0.6}]

# MF, its gate on the Cc bottom plate and RB, its drain on the VDD strap
set fx [expr {$center + 22.0}]
set mf [mos MF nmos $fx -26.0 [finger MF] [size MF l] [size MF nf] top {FS VDD} FS FG "" {busheight 1.2}]
lassign [dict get $mf bus] bx1 by1 bx2 by2
stack [expr {$bx1 + 0.2}] [expr {$by1 + 0.25}] [expr {$bx2 - 0.1}] [expr {$by2 - 0.25}] 1 6
set mfRight [dict get $mf xe]
stack [expr {$fx + 0.3}] -23.0 [expr {$mfRight - 0.3}] -17.0 2 7
lassign [dict get $mf gate] g1 g2
stack [expr {$fx + 0.5}] [expr {$g1 + 0.1}] [expr {$mfRight - 0.5}] [expr {$g2 - 0.1}] 1 5
rect m5 $cbx2 [expr {$g1 - 0.05}] [expr {$mfRight - 0.45}] [expr {$g2 + 1.2}]

set rbX [expr {$center + 17.5}]
set rb [res RB $rbX [expr {$g2 - 1.5 - [size RB l] - 0.86}] [size RB w] [size RB l] VDD FG]
lassign [dict get $rb top] h1 h2
rect m1 [expr {$rbX + 0.02}] $h1 [expr {$rbX + 0.98}] [expr {$h2 + 1.6}]
stack [expr {$rbX + 0.1}] [expr {$h2 + 0.8}] [expr {$rbX + 0.9}] [expr {$h2 + 1.5}] 1 5
rect m5 $cbx2 [expr {$h2 + 0.75}] [expr {$rbX + 1.0}] [expr {$g2 + 1.2}]
lassign [dict get $rb bottom] h1 h2
rect m1 [expr {$rbX - 0.5}] [expr {$h1 - 2.6}] [expr {$rbX + 1.5}] $h2
stack [expr {$rbX - 0.5}] [expr {$h1 - 2.6}] [expr {$rbX + 1.5}] [expr {$h1 - 0.6}] 1 7
rect m7 [expr {$rbX - 0.5}] [expr {$vddY - 2.0}] [expr {$rbX + 1.5}] [expr {$h1 - 0.6}]

# VDD strap on TopMetal2 from the pad to RL, RB and MF
set vddPadX 244.0
pad $vddPadX [expr {$vddY - 10.0}] VDD
rect m7 [expr {$vddPadX + 19.0}] [expr {$vddY - 2.0}] [expr {$fx + 4.4}] [expr {$vddY + 2.0}]
rect m7 [expr {$fx - 0.6}] [expr {$vddY - 2.0}] [expr {$fx + 4.4}] -16.5

# MT with its own tie, FS on TopMetal1 to Cout
set mt [mos MT nmos $fx -34.2 [finger MT] [size MT l] [size MT nf] top {VSS FS} VSS TG "" {}]
set mtRight [dict get $mt xe]
lassign [dict get $mt bus] bx1 by1 bx2 by2
set mtTie [expr {$by1 - 1.0}]
ptap [expr {$bx1 + 0.3}] $mtTie $mtRight [expr {$mtTie + 0.4}]
rect m1 $bx1 [expr {$mtTie + 0.2}] $bx2 $by2
lassign [dict get $mt tracks] - track
lassign $track t1 t2
stack [expr {$fx + 1.0}] [expr {$t1 + 0.25}] [expr {$mtRight - 5.0}] [expr {$t2 - 0.25}] 2 6
lassign [dict get $mf bus] - mfBus1
rect m6 [expr {$fx + 0.5}] [expr {$t1}] [expr {$fx + 3.5}] [expr {$mfBus1 + 0.3}]

set coutSide [size COUT side]
set coutX [expr {$mtRight + 3.5}]
set cout [mim COUT $coutX [expr {-1.5 - $coutSide - 1.2}] $coutSide]
lassign [dict get $cout top] otx1 oty1 otx2 oty2
lassign [dict get $cout bottom] obx1 oby1 obx2 oby2
rect m6 [expr {$mtRight - 6.0}] [expr {$t1 - 0.2}] [expr {$otx1 + 1.5}] [expr {$t2 + 2.5}]

# RFOUT pad off the Cout bottom plate
set rfoutY -36.0
rect m5 [expr {$obx2 - 1.0}] [expr {$rfoutY + 2.0}] [expr {$obx2 + 5.0}] [expr {$rfoutY + 10.0}]
via 5 [expr {$obx2 + 1.5}] [expr {$rfoutY + 2.5}] [expr {$obx2 + 4.5}] [expr {$rfoutY + 9.5}]
rect m6 [expr {$obx2 + 1.2}] [expr {$rfoutY + 2.2}] [expr {$obx2 + 8.0}] [expr {$rfoutY + 9.8}]
pad [expr {$obx2 + 7.0}] $rfoutY RFOUT

# CT under MT, its top plate reached from the gate bar's end on Metal5
set ctSide [size CT side]
set ct [mim CT $fx [expr {$mtTie - 3.0 - $ctSide - 1.2}] $ctSide]
lassign [dict get $ct top] ttx1 tty1 ttx2 tty2
lassign [dict get $ct bottom] tbx1 tby1 tbx2 tby2
lassign [dict get $mt gate] g1 g2
set tgX [expr {$mtRight - 2.4}]
stack $tgX [expr {$g1 + 0.1}] [expr {$tgX + 1.8}] [expr {$g2 - 0.1}] 1 5
rect m5 $tgX [expr {$g1 + 0.1}] [expr {$tgX + 1.8}] [expr {$tby2 + 1.0}]
via 5 $tgX [expr {$tby2 + 0.7}] [expr {$tgX + 1.8}] [expr {$tby2 + 1.7}]
rect m6 [expr {$tgX - 0.32}] [expr {$tty2 - 1.0}] [expr {$tgX + 2.12}] [expr {$tby2 + 2.02}]
rect m5 [expr {$fx + 1.95}] [expr {$mtTie + 0.2}] [expr {$fx + 12.05}] [expr {$tby2 - 0.5}]
stack [expr {$fx + 2.0}] [expr {$mtTie + 0.0}] [expr {$fx + 12.0}] [expr {$mtTie + 0.4}] 1 5
rect m5 [expr {$fx + 2.0}] $strapY [expr {$fx + 12.0}] [expr {$tby1 + 0.5}]

# RT beside CT, NTAIL on Metal4 from its trunk
set rtX [expr {$tbx2 + 3.0}]
set rtY [expr {$oby1 - 4.0 - [size RT l] - 0.86}]
set rt [res RT $rtX $rtY [size RT w] [size RT l] NTAIL TG]
lassign [dict get $rt top] h1 h2
rect m1 [expr {$rtX + 0.02}] $h1 [expr {$rtX + 0.98}] [expr {$h2 + 1.6}]
stack [expr {$rtX + 0.1}] [expr {$h2 + 0.7}] [expr {$rtX + 0.9}] [expr {$h2 + 1.5}] 1 6
rect m6 [expr {$ttx2 - 1.0}] [expr {$h2 + 0.3}] [expr {$rtX + 1.3}] [expr {$h2 + 1.94}]
lassign [dict get $rt bottom] h1 h2
set ntailY [expr {$h1 - 2.0}]
rect m1 [expr {$rtX + 0.02}] [expr {$ntailY - 0.3}] [expr {$rtX + 0.98}] $h2
stack [expr {$rtX + 0.1}] [expr {$ntailY - 0.2}] [expr {$rtX + 0.9}] [expr {$ntailY + 0.4}] 1 4
set ntailX [dict get $trunk NTAIL]
rect m4 [expr {$ntailX - 0.5}] [expr {$ntailY - 0.25}] [expr {$rtX + 0.95}] [expr {$ntailY + 0.45}]
rect via4 [expr {$ntailX - 0.1}] [expr {$ntailY - 0.15}] [expr {$ntailX + 0.1}] [expr {$ntailY + 0.35}]
trunk NTAIL [expr {$ntailY + 0.1}]

# VDD trunk to the strap, VSS trunk to CCAS and the strap, cascode tie to the strap
set vddX [dict get $trunk VDD]
via 5 [expr {$vddX - 0.5}] [expr {$vddY - 0.5}] [expr {$vddX + 0.5}] [expr {$vddY + 0.5}]
rect m6 [expr {$vddPadX + 19.0}] [expr {$vddY - 1.0}] [expr {$vddX + 0.82}] [expr {$vddY + 1.0}]
via 6 [expr {$vddPadX + 20.0}] [expr {$vddY - 1.0}] [expr {$vddPadX + 22.0}] [expr {$vddY + 1.0}]
trunk VDD $vddY

set vssX [dict get $trunk VSS]
trunk VSS [expr {$strapY + 2.0}]
set tieX [expr {$m1Left + 0.5}]
stack $tieX [expr {$cascodeTie + 0.05}] [expr {$tieX + 1.0}] [expr {$cascodeTie + 0.35}] 1 5
rect m5 $tieX $strapY [expr {$tieX + 1.0}] [expr {$cascodeTie + 0.4}]

# ==============================================================================
# Bypass and ladder capacitors, pads
# ==============================================================================

# CCAS beside the supply trunks, top plate to the VCAS stack, bottom plate
# merged with the VSS trunk
set ccasSide [size CCAS side]
set ccasX [expr {$vssX - 3.5 - $ccasSide - 1.2}]
set ccas [mim CCAS $ccasX [expr {-2.5 - $ccasSide - 1.2}] $ccasSide]
lassign [dict get $ccas top] x1 y1 x2 y2
rect m6 [expr {$x2 - 3.0}] [expr {$y2 - 1.0}] [expr {$vcasX + 0.82}] [expr {$vcasY + 0.82}]
rect m5 [expr {$ccasX + $ccasSide + 1.0}] -30.0 [expr {$vssX + 0.15}] -10.0

# VBG filter, four MIMs in a square with joined plates
set filtSide [size CFILT side]
set filtStep [expr {$filtSide + 1.2 + 3.0}]
set filtX 100.0
set filtY [expr {-2.5 - 2 * $filtStep + 3.0}]
foreach {name i j} {CFILT1 0 0 CFILT2 1 0 CFILT3 0 1 CFILT4 1 1} {
    mim $name [expr {$filtX + $i * $filtStep}] [expr {$filtY + $j * $filtStep}] $filtSide
}
set filtEnd [expr {$filtX + 2 * $filtStep - 3.0}]
set filtMid [expr {$filtX + $filtStep - 3.0}]
set filtMidY [expr {$filtY + $filtStep - 3.0}]
foreach offset {20.0 40.0} {
    rect m6 [expr {$filtMid - 1.0}] [expr {$filtY + $offset}] [expr {$filtMid + 4.0}] [expr {$filtY + $offset + 6.0}]
    rect m6 [expr {$filtMid - 1.0}] [expr {$filtY + $filtStep + $offset}] [expr {$filtMid + 4.0}] [expr {$filtY + $filtStep + $offset + 6.0}]
    rect m6 [expr {$filtX + $offset}] [expr {$filtMidY - 1.0}] [expr {$filtX + $offset + 6.0}] [expr {$filtMidY + 4.0}]
    rect m6 [expr {$filtX + $filtStep + $offset}] [expr {$filtMidY - 1.0}] [expr {$filtX + $filtStep + $offset + 6.0}] [expr {$filtMidY + 4.0}]
    rect m5 $filtMid [expr {$filtY + $offset + 8.0}] [expr {$filtMid + 3.0}] [expr {$filtY + $offset + 12.0}]
    rect m5 $filtMid [expr {$filtY + $filtStep + $offset + 8.0}] [expr {$filtMid + 3.0}] [expr {$filtY + $filtStep + $offset + 12.0}]
    rect m5 [expr {$filtX + $offset + 8.0}] $filtMidY [expr {$filtX + $offset + 12.0}] [expr {$filtMidY + 3.0}]
    rect m5 [expr {$filtX + $filtStep + $offset + 8.0}] $filtMidY [expr {$filtX + $filtStep + $offset + 12.0}] [expr {$filtMidY + 3.0}]
}
rect m5 $filtX $strapY $filtEnd $filtY

# VBG pad beside the filter, fed on Metal4 from its trunk
set vbgPadX [expr {$filtX - 22.0}]
pad $vbgPadX -27.0 VBG
rect m6 [expr {$vbgPadX + 19.0}] -20.0 [expr {$filtX + 2.0}] -14.0
set vbgX [dict get $trunk VBG]
set vbgY -1.15
rect m4 [expr {$vbgX - 0.4}] [expr {$vbgY - 0.35}] [expr {$vbgPadX + 11.0}] [expr {$vbgY + 0.35}]
rect via4 [expr {$vbgX - 0.1}] [expr {$vbgY - 0.25}] [expr {$vbgX + 0.1}] [expr {$vbgY + 0.25}]
trunk VBG $vbgY
stack [expr {$vbgPadX + 9.0}] [expr {$vbgY - 0.5}] [expr {$vbgPadX + 10.5}] [expr {$vbgY + 0.5}] 4 6
rect m6 [expr {$vbgPadX + 8.5}] [expr {$vbgY + 0.5}] [expr {$vbgPadX + 11.0}] -8.0

# C1 between the RFIN and LN1 pads
set c1Side [size C1 side]
set c1 [mim C1 28.0 [expr {-3.5 - $c1Side - 1.2}] $c1Side]
lassign [dict get $c1 top] x1 y1 x2 y2
lassign [dict get $c1 bottom] bx1 by1 bx2 by2
pad 5.0 -27.0 RFIN
rect m5 23.5 [expr {$by1 + 4.0}] [expr {$bx1 + 1.0}] [expr {$by1 + 12.0}]
via 5 23.8 [expr {$by1 + 4.3}] 25.3 [expr {$by1 + 11.7}]
pad [expr {$bx2 + 4.0}] -27.0 LN1
rect m6 [expr {$x2 - 1.0}] -20.0 [expr {$bx2 + 5.0}] -12.0

# Cp and the three X2 pads
set cpSide [size CP side]
set cp [mim CP 28.0 [expr {-37.0 - $cpSide - 1.2}] $cpSide]
lassign [dict get $cp top] x1 y1 x2 y2
lassign [dict get $cp bottom] bx1 by1 bx2 by2
pad 5.0 -57.0 X2
pad [expr {$bx2 + 4.0}] -57.0
pad 5.0 -87.0
rect m6 24.0 -50.0 [expr {$x1 + 1.0}] -44.0
rect m6 [expr {$x2 - 1.0}] -50.0 [expr {$bx2 + 5.0}] -44.0
rect m6 10.0 -68.0 20.0 -56.0
rect m5 [expr {$bx1 + 6.0}] $strapY [expr {$bx1 + 10.0}] [expr {$by1 + 1.0}]

# PD and VSS pads
pad 5.0 -117.0 PD
set pdX [dict get $trunk PD]
via 5 [expr {$pdX - 0.5}] -108.0 [expr {$pdX + 0.5}] -107.0
rect m6 [expr {$pdX - 0.82}] -108.32 6.0 -106.68
trunk PD -107.5
set vssPadX 52.0
pad $vssPadX -117.0 VSS
via 5 [expr {$vssPadX + 2.0}] -115.0 [expr {$vssPadX + 18.0}] -99.0
rect m5 [expr {$vssPadX + 2.0}] $strapY [expr {$vssPadX + 18.0}] -115.0

# VSS strap on Metal5 along the bottom
rect m5 3.0 $strapY [expr {$fx + 12.0}] [expr {$strapY + 4.0}]

channel $channelY $tracks

# ==============================================================================
# Ports and output
# ==============================================================================

foreach {net x y} $labels {
    terminal $net m7 $x $y
}
gds write build/layout/lna_core_magic.gds
quit -noprompt
