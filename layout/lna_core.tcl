# ==============================================================================
# lna_core.tcl    Drawn core of the UWB low-noise amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes and nets
# ------------------------------------------------------------------------------
# Read from the netlisted leaves: MOSFET w is the total width over ng fingers,
# lengths and MIM sides in um, pins in SPICE order (d g s b, or plus minus
# body, or top and bottom plate).

proc micron {value} {
    if {[regexp {^([-+0-9.eE]+)u$} $value - number]} {
        return $number
    }
    if {[string is double -strict $value]} {
        return $value
    }
    error "cannot read the size $value"
}

set device [dict create]
foreach cell {lna_cascode lna_follower lna_bias} {
    set handle [open build/xschem/$cell.spice]
    foreach line [split [read $handle] \n] {
        if {![string match X* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set name [string range [lindex $words 0] 1 end]
        set pins {}
        set values [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                dict set values $key [micron $value]
            } else {
                lappend pins $word
            }
        }
        if {[dict exists $device $name]} {
            error "$name is in two leaves"
        }
        dict set values model [lindex $pins end]
        dict set values pins [lrange $pins 0 end-1]
        dict set device $name $values
    }
    close $handle
}

proc size {name key} {
    return [dict get $::device $name $key]
}

proc finger {name} {
    return [expr {[size $name w] / double([size $name ng])}]
}

proc net {name index} {
    return [lindex [size $name pins] $index]
}

# Ladder MIMs: the side solves 1.5 s^2 + 0.16 s = C (fF), as in
# spice/lna_core.spice, on the 0.01 um grid.
set handle [open spice/ladder.spice]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.param\s+(c1|cp)\s*=\s*(\S+)} $line - name value]} {
        set side [expr {(sqrt(0.0256 + 6 * $value * 1e15) - 0.16) / 3}]
        dict set device [string toupper $name] [dict create w [expr {round($side * 100) / 100.0}]]
    }
}
close $handle
if {![dict exists $device C1] || ![dict exists $device CP]} {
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
# side; every other strip net gets a Metal2 track over the active area, which
# ends in a stub column right of the device (or at its edge, with stubs 0).
# The gate stub rises from the middle of the bar. A device with no gate net
# is a dummy, its gates tied to its strips.
proc mos {name kind x y w l nf side strips {bus ""} {gate ""} {row ""} {opts {}}} {
    set busheight  0.45
    set gateheight 0.6
    set busext     1.0
    set stubs      1
    set tie        both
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
        set last [lsearch -exact -all $strips $net]
        set stub [expr {$stubs ? $xe + 0.6 + 0.8 * $index : $xa + 0.15 + [lindex $last end] * $pitch}]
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
        if {$row ne "" && $stubs} {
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
    set first ""
    set last 0
    set k 0
    foreach strip $strips {
        if {$strip eq $bus} {
            set cx [expr {$xa + 0.15 + $k * $pitch}]
            rect m1 [expr {$cx - 0.13}] $s1 [expr {$cx + 0.13}] $s2
            if {$first eq ""} {set first [expr {$cx - 0.13}]}
            set last $cx
        }
        incr k
    }
    set left [expr {$busext > 0 ? $xa - $busext : $first}]
    rect m1 $left $b1 [expr {$last + 0.13}] $b2
    dict set result bus [list $left $b1 [expr {$last + 0.13}] $b2]
    if {$row ne "" && $stubs} {
        pin $bus 1 [expr {$left + 0.2}] [expr {($b1 + $b2) / 2}] $row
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
    set half [expr {max(0.13, $l / 2 - 0.02)}]
    if {$gate eq "" && $tie eq "both"} {
        rect m1 [expr {$xa + 0.02}] $t1 [expr {$xe - 0.02}] $t2
    } elseif {$gate eq ""} {
        # A dummy that shares its other end strip with a neighbour ties its
        # gate pads to its own outer strip only, clear of the shared one.
        set p1 [expr {$side eq "top" ? $ye + 0.14 : $ya - 0.30}]
        set p2 [expr {$p1 + 0.16}]
        set firstPad [expr {$xa + 0.34 + $l / 2 - $half}]
        set lastPad  [expr {$xa + 0.34 + $l / 2 + ($nf - 1) * $pitch + $half}]
        if {$tie eq "left"} {
            rect m1 [expr {$xa + 0.02}] $p1 $lastPad $p2
            rect m1 [expr {$xa + 0.02}] $t1 [expr {$xa + 0.28}] $t2
        } else {
            rect m1 $firstPad $p1 [expr {$xe - 0.02}] $p2
            rect m1 [expr {$xe - 0.28}] $t1 [expr {$xe - 0.02}] $t2
        }
    } else {
        set first [expr {$xa + 0.34 + $l / 2 - $half}]
        set last [expr {$xa + 0.34 + $l / 2 + ($nf - 1) * $pitch + $half}]
        rect m1 $first $g1 $last $g2
        dict set result gate [list $g1 $g2]
        if {$row ne "" && $stubs} {
            set middle [expr {($first + $last) / 2}]
            set offset [expr {$gateheight - 0.24}]
            pin $gate 1 $middle [expr {$side eq "top" ? $g1 + $offset : $g2 - $offset}] $row
        }
    }
    set right [expr {$count > 0 && $stubs ? $xe + 0.6 + 0.8 * ($count - 1) + 0.15 : $xe}]
    dict set result right $right
    return $result
}

# Kit rppd without guard ring, its heads on Metal1. The heads are drawn out
# sideways, the bottom one to the left and the top one to the right, so that
# both stubs clear the body.
proc res {name x y {row ""}} {
    set w [size $name w]
    set l [size $name l]
    place $x $y
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    set h1 [expr {$y + 0.045}]
    set h2 [expr {$y + $l + 0.525}]
    set result [dict create bottom [list $h1 [expr {$h1 + 0.29}]] top [list $h2 [expr {$h2 + 0.29}]] \
        left [expr {$x - 0.8}] right [expr {$x + $w + 0.8}]]
    if {$row ne ""} {
        rect m1 [expr {$x - 0.8}] $h1 [expr {$x + 0.5}] [expr {$h1 + 0.29}]
        rect m1 [expr {$x + $w - 0.5}] $h2 [expr {$x + $w + 0.8}] [expr {$h2 + 0.29}]
        pin [net $name 0] 1 [expr {$x - 0.5}] [expr {$h1 + 0.145}] $row
        pin [net $name 1] 1 [expr {$x + $w + 0.5}] [expr {$h2 + 0.145}] $row
    }
    return $result
}

# Kit cap_cmim. Returns the Metal5 bottom plate and the TopMetal1 top plate.
proc mim {name x y {side ""}} {
    if {$side eq ""} {set side [size $name w]}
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
set padSize 20.0

proc pad {x y {net ""}} {
    set size $::padSize
    rect m7 $x $y [expr {$x + $size}] [expr {$y + $size}]
    via 6 $x $y [expr {$x + $size}] [expr {$y + $size}]
    if {$net ne ""} {
        lappend ::labels $net [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    }
}

# ------------------------------------------------------------------------------
# Channel wiring
# ------------------------------------------------------------------------------
# Each net has a Metal4 rail in the channel. Pins of the lower row rise to it
# on Metal3, pins of the upper row drop to it on Metal5. A rail may be carried
# further right than its last pin, to leave the channel there.

proc channel {y0 tracks {reach {}}} {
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
    dict for {net x} $reach {
        lassign [dict get $span $net] low high
        dict set span $net [list $low [expr {max($high, $x)}]]
    }
    dict for {net range} $span {
        lassign $range low high
        lassign [dict get $rail $net] r1 r2
        rect m4 [expr {$low - 0.4}] $r1 [expr {$high + 0.4}] $r2
    }
    set ::pins {}
    return $rail
}

# Common-centroid PMOS group on one gate: strip nets for a single kit device,
# two fingers to a drain strip. The left half is spread evenly and the right
# half mirrors it; the one device with an odd count of finger pairs takes the
# middle.
proc centroid {source devices} {
    set units {}
    set middle {}
    foreach {net name} $devices {
        set nf [size $name ng]
        if {$nf % 2} {
            error "$name has $nf fingers; a common-centroid group needs pairs"
        }
        set pairs [expr {$nf / 2}]
        if {$pairs % 2} {
            if {$middle ne ""} {
                error "$name and the device on $middle both have an odd count of finger pairs"
            }
            set middle $net
        }
        dict set units $net [expr {$pairs / 2}]
    }
    set total 0
    dict for {net count} $units {incr total $count}
    set placed [dict map {net count} $units {expr 0}]
    set half {}
    for {set step 0} {$step < $total} {incr step} {
        set best ""
        set score -1e9
        dict for {net count} $units {
            set lag [expr {$count * ($step + 1.0) / $total - [dict get $placed $net]}]
            if {$lag > $score} {set score $lag; set best $net}
        }
        dict incr placed $best
        lappend half $best
    }
    set order [concat $half $middle [lreverse $half]]
    set strips [list $source]
    foreach net $order {
        lappend strips $net $source
    }
    return $strips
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
    NGATE 0.5  KICKGATE 0.5  FNGATE 0.5  REPGATE 0.5  VCAS 0.5  NTAIL 0.5
    PD 0.5  PDB 0.5  PGATE 0.5  FPGATE 0.5  VBG 0.5  VDD 1.0
}
set channelTop $channelY
foreach {net height} $tracks {
    set channelTop [expr {$channelTop + $height + 0.5}]
}
set upperY [expr {$channelTop + 1.5}]

# ------------------------------------------------------------------------------
# Lower row
# ------------------------------------------------------------------------------
# MFREF1 and MFREF8 are drawn in pieces, interleaved against gradients.

set pieces {MFREF1 2 MFREF8 4}
set lowerRow {
    MINVN MOFFK MOFFN MOFFC MOFFT MOFFFN MOFFG MTAIL MREF1 MREF4 RREF MSENSE
    MKICK RKICK MFREF8 MFREF1 MFREF8 MFREF8 MFREF1 MFREF8 RFREF RFILT RDEG
    MCREP
}

set x 4.0
set vssBuses {}
set drawn [dict create]
foreach name $lowerRow {
    if {[size $name model] eq "rppd"} {
        set x [expr {$x + 0.8}]
        set item [res $name $x $lowerY lower]
        set x [expr {[dict get $item right] + $gap}]
        continue
    }
    lassign [size $name pins] drain gate source
    set nf [size $name ng]
    set label $name
    if {[dict exists $pieces $name]} {
        set nf [expr {$nf / [dict get $pieces $name]}]
        dict incr drawn $name
        set label $name[format %c [expr {64 + [dict get $drawn $name]}]]
    }
    set x [expr {$x + 1.0}]
    set item [mos $label nmos $x [expr {$lowerY - 0.18}] [finger $name] [size $name l] $nf top \
        [list $source $drain] $source $gate lower]
    if {$source eq "VSS"} {lappend vssBuses [dict get $item bus]}
    set x [expr {[dict get $item right] + $gap}]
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

set x 4.0
set vddBuses {}
foreach name {MINVP MOFFP MOFFFP MPCAS MPINJ} {
    lassign [size $name pins] drain gate source
    set x [expr {$x + 0.7}]
    set item [mos $name pmos $x [expr {$upperY - 0.37}] [finger $name] [size $name l] \
        [size $name ng] bot [list $source $drain] $source $gate upper]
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
pin [net MPULL 0] 1 [expr {$x - 0.45}] [expr {$y - 0.15}] upper
rect m1 [expr {$x + 10.5}] [expr {$y - 0.45}] [expr {$x + 11.5}] [expr {$y + 0.235}]
pin [net MPULL 1] 1 [expr {$x + 11.0}] [expr {$y - 0.15}] upper
set pullSource [list [expr {$x + 40.77}] [expr {$y + 0.38}] [expr {$x + 41.2}]]
set x [expr {$x + 41.36 + $gap}]

# mirrors, common-centroid with a dummy pair at each end
foreach {name devices} {
    MIRA  {MPREF1 MPREF4 MPREP}
    MIRB  {MPFREF1 MPFREF2 MPTAIL MPREPF}
} {
    set first [lindex $devices 0]
    set gate [net $first 1]
    set l [size $first l]
    set w [finger $first]
    set drains {}
    foreach member $devices {
        if {[size $member l] != $l || abs([finger $member] - $w) > 1e-6 || [net $member 1] ne $gate} {
            error "$member differs in finger size or gate from $first in $name"
        }
        lappend drains [net $member 0] $member
    }
    set strips [centroid VDD $drains]
    # The dummy pairs share the group's end strips (VDD), one finger pitch
    # from its end gates, and tie their gates to their outer strips.
    set pitch [expr {$l + 0.38}]
    set x [expr {$x + 0.7}]
    set item [mos ${name}DL pmos $x [expr {$upperY - 0.37}] $w $l 2 bot {VDD VDD} VDD "" upper {tie left}]
    lappend vddBuses [dict get $item bus]
    set item [mos $name pmos [expr {$x + 2 * $pitch}] [expr {$upperY - 0.37}] $w $l [expr {[llength $strips] - 1}] bot \
        $strips VDD $gate upper]
    lappend vddBuses [dict get $item bus]
    set right [dict get $item right]
    set x [expr {[dict get $item xe] - 0.3 - 0.31}]
    set item [mos ${name}DR pmos $x [expr {$upperY - 0.37}] $w $l 2 bot {VDD VDD} VDD "" upper {tie right}]
    lappend vddBuses [dict get $item bus]
    set x [expr {max($right, [dict get $item right]) + $gap}]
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

# bias MIMs stacked over the right end of the upper row, each plate led out
# to a drop column beside the row (bottom plate on Metal5, top plate on
# TopMetal1). The upper MIM's columns lie outside, or its runs would cross
# the lower MIM's drops.
proc mimpins {plates top bottom xBottom xTop} {
    lassign [dict get $plates bottom] bx1 by1 bx2 by2
    lassign [dict get $plates top] tx1 ty1 tx2 ty2
    set yb [expr {$by1 + 2.0}]
    rect m5 [expr {$bx2 - 1.0}] [expr {$yb - 0.5}] [expr {$xBottom + 0.25}] [expr {$yb + 0.5}]
    pin $bottom 5 $xBottom $yb upper
    set yt [expr {$ty2 - 3.0}]
    rect m6 [expr {$tx2 - 2.0}] [expr {$yt - 1.0}] [expr {$xTop + 0.82}] [expr {$yt + 1.0}]
    via 5 [expr {$xTop - 0.5}] [expr {$yt - 0.5}] [expr {$xTop + 0.5}] [expr {$yt + 0.5}]
    pin $top 5 $xTop $yt upper
}

set y [expr {$ntapY + 3.0}]
set column [expr {$wellEnd + 1.0}]
foreach name {CNGATE CPGATE} {
    set outer [expr {[size $name w] + 1.2}]
    set plates [mim $name [expr {$wellEnd - 0.5 - $outer}] $y]
    mimpins $plates [net $name 0] [net $name 1] $column [expr {$column + 1.2}]
    set column [expr {$column + 2.4}]
    set y [expr {$y + $outer + 4.0}]
}
set biasColumns [expr {$column - 1.2}]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# Supplies, NTAIL and VCAS leave the channel on Metal5 between the lower row
# and the cascode, VSS first so that CCAS joins it beside the others.

set trunk [dict create]
set trunkX [expr {$lowerEnd + 0.5}]
foreach net {VSS VCAS NTAIL VDD} {
    dict set trunk $net $trunkX
    set trunkX [expr {$trunkX + 1.0}]
}
dict set trunk PD 1.0

proc trunk {net y} {
    pin $net 5 [dict get $::trunk $net] $y exit
}

# ==============================================================================
# Cascode
# ==============================================================================
# M1 is one row of fingers with its replica MREP at the left end, both with
# 2 um fingers and gates on top. M2 sits under the middle of M1, gates at the
# bottom on a poly bar, so that its LD strips leave downwards and its D1
# strips upwards: the two nets meet only at the short contacts of M2's strips.
# A closed substrate-tie ring holds the replica, M1 and M2.

# The VSS link from the pad to the follower runs down between the trunks and
# the LR pad, 10 um wide on Metal5 and TopMetal1, so the ring is moved right
# until the LR pad clears it. The LR pad sits 24 um left of Cc, which hangs
# under the middle of M1.
proc activeLength {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}
set linkWidth 10.0
set linkLeft  [expr {$trunkX - 0.2}]
set replicaSpan [expr {2.0 + 2 * ([size MREP l] + 0.38) + [activeLength [size MREP ng] [size MREP l]] + 0.21}]
set lrPadLeft [expr {$trunkX + 1.0 + $replicaSpan + [activeLength [size M1 ng] [size M1 l]] / 2 \
    - ([size CC w] + 1.2) / 2 - 24.0}]
set ringLeft [expr {$trunkX + 1.0 + max(0.0, $linkLeft + $linkWidth + 1.64 - $lrPadLeft)}]

# Replica with a dummy finger each side. The dummies share MREP's end strips,
# so the three are one active area, and their gates are tied to those
# strips. M1 follows at the least active space (0.21 um), which keeps its
# gates on MREP's pitch with one place left out. Separate kit devices can
# share diffusion only where their facing strips are one net, and MREP and M1
# have none in common. MREP's pins rise inside its own width.
lassign [size MREP pins] drain gate source
set pitchRep [expr {[size MREP l] + 0.38}]
set x [expr {$ringLeft + 2.0 + $pitchRep}]
set mrep [mos MREP nmos $x [expr {$lowerY - 0.18}] [finger MREP] [size MREP l] [size MREP ng] top \
    [list $source $drain] $source $gate "" {busext 0 stubs 0}]
set repStrips [expr {[size MREP ng] % 2 ? [list $source $drain] : [list $source $source]}]
lassign $repStrips leftNet rightNet
mos MREPDL nmos [expr {$x - $pitchRep}] [expr {$lowerY - 0.18}] [finger MREP] [size MREP l] 1 top \
    [list $leftNet $leftNet] $leftNet "" "" {busext 0 stubs 0 tie left}
set x [expr {[dict get $mrep xe] - 0.3}]
set item [mos MREPDR nmos $x [expr {$lowerY - 0.18}] [finger MREP] [size MREP l] 1 top \
    [list $rightNet $rightNet] $rightNet "" "" {busext 0 stubs 0 tie right}]
lassign [dict get $mrep bus] bx1 by1 bx2 by2
lassign [dict get $mrep tracks] - track
lassign $track t1 t2
lassign [dict get $mrep gate] g1 g2
set span [expr {$bx2 - $bx1}]
pin $source 1 [expr {$bx1 + 0.15 * $span}] [expr {($by1 + $by2) / 2}] lower
pin $drain 2 [expr {$bx1 + 0.5 * $span}] [expr {($t1 + $t2) / 2}] lower
pin $gate 1 [expr {$bx1 + 0.8 * $span}] [expr {$g1 + 0.36}] lower
set x [expr {[dict get $item xe] + 0.21}]

# M1, its source strap doubled on Metal3 and Metal4
set m1 [mos M1 nmos $x [expr {$lowerY - 0.18}] [finger M1] [size M1 l] [size M1 ng] top \
    [list [net M1 2] [net M1 0]] [net M1 0] [net M1 1] "" {busheight 0.8 busext 0 gateheight 1.2}]
set m1Left  [dict get $m1 xa]
set m1Right [dict get $m1 xe]
set center  [expr {($m1Left + $m1Right) / 2}]
lassign [dict get $m1 bus] d1Left d1Bottom d1Right d1Top
lassign [dict get $m1 gate] gateBottom gateTop
stack [expr {$m1Left + 0.3}] [expr {$lowerY + 0.25}] [expr {$m1Right - 0.3}] [expr {$lowerY + 1.75}] 2 4

# D1 bar doubled on Metal2
rect m2 $d1Left [expr {$d1Bottom + 0.1}] $d1Right [expr {$d1Top - 0.1}]
rect via1 [expr {$d1Left + 0.2}] [expr {$d1Bottom + 0.2}] [expr {$d1Right - 0.2}] [expr {$d1Top - 0.2}]

# M2: short contacts (20% of the strip), gates joined by a poly bar on top,
# which VCAS contacts above the LD strips. D1 rises on Metal2 over the bar,
# LD drops on Metal1 to a Metal4 bus, so LD crosses neither VCAS nor D1.
set nf2    [size M2 ng]
set w2     [finger M2]
set pitch2 [expr {[size M2 l] + 0.38}]
set width2 [expr {$nf2 * $pitch2 + 0.3}]
set x2     [expr {$center - $width2 / 2}]
set y2     [expr {$d1Bottom - 1.15 - $w2 - 0.18}]
place $x2 $y2
magic::gencell sg13g2::sg13_lv_nmos M2 w $w2 l [size M2 l] nf $nf2 \
    viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 diffcov 20
set reach [expr {($w2 - 0.14) * 0.10}]
set contactLow  [expr {$y2 + 0.18 + $w2 / 2 - $reach}]
set contactHigh [expr {$y2 + 0.18 + $w2 / 2 + $reach}]
set polyLow [expr {$y2 + $w2 + 0.36}]
rect poly [expr {$x2 + 0.34}] $polyLow [expr {$x2 + 0.34 + ($nf2 - 1) * $pitch2 + [size M2 l]}] [expr {$polyLow + 0.45}]
set vcasY1 [expr {$polyLow + 0.075}]
set vcasY2 [expr {$polyLow + 0.375}]
set ldBus  [expr {$y2 - 0.1}]
for {set k 0} {$k <= $nf2} {incr k} {
    set cx [expr {$x2 + 0.15 + $k * $pitch2}]
    if {$k % 2 == 0} {
        rect via1 [expr {$cx - 0.1}] [expr {$contactHigh - 0.26}] [expr {$cx + 0.1}] [expr {$contactHigh - 0.06}]
        rect m2 [expr {$cx - 0.13}] [expr {$contactHigh - 0.33}] [expr {$cx + 0.13}] [expr {$d1Top - 0.1}]
    } else {
        rect polycont [expr {$cx - 0.08}] [expr {$polyLow + 0.145}] [expr {$cx + 0.08}] [expr {$polyLow + 0.305}]
        rect m1 [expr {$cx - 0.13}] [expr {$y2 - 0.6}] [expr {$cx + 0.13}] [expr {$contactLow + 0.1}]
        landing $cx [expr {$y2 - 0.35}] 1 4
    }
}
set ldLeft  [expr {$x2 + 0.15 + $pitch2 - 0.15}]
set ldRight [expr {$x2 + 0.15 + ($nf2 - 1) * $pitch2 + 0.15}]
rect m4 $ldLeft [expr {$ldBus - 1.1}] $ldRight $ldBus
rect m1 [expr {$x2 - 0.8}] $vcasY1 $ldRight $vcasY2

# LD stack to TopMetal1 in the middle of the bus
stack [expr {$center - 2.0}] [expr {$ldBus - 1.05}] [expr {$center + 2.0}] [expr {$ldBus - 0.05}] 4 6

# VCAS line from the trunk, on Metal2 up to the poly bar's Metal1
set vcasX [dict get $trunk VCAS]
set vcasY [expr {($vcasY1 + $vcasY2) / 2}]
rect m2 [expr {$vcasX - 0.55}] $vcasY1 [expr {$x2 - 0.4}] $vcasY2
rect via1 [expr {$x2 - 0.7}] [expr {$vcasY - 0.1}] [expr {$x2 - 0.5}] [expr {$vcasY + 0.1}]
stack [expr {$vcasX - 0.5}] [expr {$vcasY - 0.5}] [expr {$vcasX + 0.5}] [expr {$vcasY + 0.5}] 2 6
trunk VCAS $vcasY

# substrate-tie ring, with the dummies tied down to it
set ringRight  [expr {[dict get $m1 right] + 2.0}]
set ringBottom [expr {$ldBus - 2.4}]
set ringTop    [expr {$gateTop + 1.6}]
foreach {x1 y1 x2 y2} [list \
        $ringLeft $ringBottom $ringRight [expr {$ringBottom + 0.4}] \
        $ringLeft [expr {$ringTop - 0.4}] $ringRight $ringTop \
        $ringLeft $ringBottom [expr {$ringLeft + 0.4}] $ringTop \
        [expr {$ringRight - 0.4}] $ringBottom $ringRight $ringTop] {
    ptap $x1 $y1 $x2 $y2
}
rect m1 [expr {$ringLeft - 0.3}] [expr {$ringBottom - 0.3}] [expr {$ringRight + 0.3}] [expr {$ringBottom + 0.7}]
rect m1 [expr {$ringLeft - 0.3}] [expr {$ringTop - 0.7}] [expr {$ringRight + 0.3}] [expr {$ringTop + 0.3}]
rect m1 [expr {$ringLeft - 0.3}] [expr {$ringBottom - 0.3}] [expr {$ringLeft + 0.7}] [expr {$ringTop + 0.3}]
rect m1 [expr {$ringRight - 0.7}] [expr {$ringBottom - 0.3}] [expr {$ringRight + 0.3}] [expr {$ringTop + 0.3}]

# wide VSS strap on Metal5 over the top of the ring, joined at both corners
rect m5 [expr {$ringLeft - 0.3}] [expr {$ringTop - 1.2}] [expr {$ringRight + 0.3}] [expr {$ringTop + 0.3}]
foreach x [list [expr {$ringLeft - 0.2}] [expr {$ringRight - 0.8}]] {
    stack $x [expr {$ringTop - 0.6}] [expr {$x + 1.0}] [expr {$ringTop + 0.2}] 1 5
}
rect m5 [expr {$ringLeft - 0.3}] [expr {$ringBottom - 0.3}] [expr {$ringLeft + 0.7}] $ringTop
stack [expr {$ringLeft - 0.2}] [expr {$ringBottom - 0.2}] [expr {$ringLeft + 0.6}] [expr {$ringBottom + 0.6}] 1 5

# ------------------------------------------------------------------------------
# Pads of the input
# ------------------------------------------------------------------------------
# One row above the ring: VSS and SRC (Ls), GATE and X2 (Lg), X2 and VBG
# (Lp). A second row: RFIN, LN1 on the top plate of C1, and X2 over the
# first row's X2 (L1). The X2 pads are joined on TopMetal2, and Cp sits
# above them. The VBG filter lies beside its pad.

set padPitch [expr {$padSize + 5.0}]
set rowA [expr {$ringTop + 3.0}]
set rowB [expr {$rowA + $padPitch}]
set srcPadX  [expr {$m1Left + 8.0}]
set vssPadX  [expr {$srcPadX - $padPitch}]
set gatePadX [expr {$srcPadX + $padPitch}]
set x2cPadX  [expr {$gatePadX + $padPitch}]
set x2bPadX  [expr {$x2cPadX + $padPitch}]
set vbgPadX  [expr {$x2bPadX + $padPitch}]

pad $vssPadX $rowA VSS
set vssLeft [expr {max($vssPadX + 2.0, $ringLeft + 1.0)}]
stack $vssLeft [expr {$ringTop - 2.0}] [expr {$vssPadX + 18.0}] $ringTop 5 6
rect m6 $vssLeft [expr {$ringTop - 2.0}] [expr {$vssPadX + 18.0}] [expr {$rowA + 1.0}]

# SRC is tapped under its pad and at the middle of M1, joined on TopMetal1
# under the GATE pad; the gate stack sits just right of the middle tap.
pad $srcPadX $rowA SRC
stack [expr {$srcPadX + 4.0}] [expr {$lowerY + 0.7}] [expr {$srcPadX + 16.0}] [expr {$lowerY + 1.6}] 4 6
rect m6 [expr {$srcPadX + 4.0}] [expr {$lowerY + 0.4}] [expr {$srcPadX + 16.0}] [expr {$rowA + 1.0}]
stack [expr {$center - 4.0}] [expr {$lowerY + 0.7}] [expr {$center + 4.0}] [expr {$lowerY + 1.6}] 4 6
rect m6 [expr {$srcPadX + 4.0}] [expr {$lowerY + 0.4}] [expr {$center + 4.32}] [expr {$rowA - 1.64}]

pad $gatePadX $rowA GATE
set gateStub [expr {$center + 14.3}]
if {$gateStub - 6.0 > $gatePadX + $padSize} {
    error "the gate stack at x $gateStub misses the GATE pad"
}
stack [expr {$gateStub - 8.0}] [expr {$gateBottom + 0.2}] $gateStub [expr {$gateTop - 0.2}] 1 6
rect m6 [expr {$gateStub - 8.0}] $gateBottom [expr {min($gateStub, $gatePadX + $padSize)}] [expr {$rowA + 1.0}]

pad $x2cPadX $rowA X2
pad $x2bPadX $rowA
pad $x2bPadX $rowB
rect m7 [expr {$x2cPadX + 10.0}] [expr {$rowA + 5.0}] [expr {$x2bPadX + 10.0}] [expr {$rowA + 15.0}]
rect m7 [expr {$x2bPadX + 5.0}] [expr {$rowA + 10.0}] [expr {$x2bPadX + 15.0}] [expr {$rowB + 10.0}]

# C1 under LN1, its bottom plate to the RFIN pad. LN1 stays at the pad pitch
# from X2; C1 rises clear of row A's TopMetal1 when centring would not.
set c1Side [size C1 w]
set c1Outer [expr {$c1Side + 1.2}]
set c1X [expr {$x2bPadX - 3.0 - $c1Outer}]
set c1 [mim C1 $c1X [expr {max($rowB + 10.0 - $c1Outer / 2, $rowA + $padSize + 2.0)}]]
lassign [dict get $c1 top] tx1 ty1 tx2 ty2
lassign [dict get $c1 bottom] bx1 by1 bx2 by2
set ln1PadX [expr {$x2bPadX - $padPitch}]
if {$ln1PadX < $tx1 || $ln1PadX + $padSize > $tx2 || $rowB < $ty1 || $rowB + $padSize > $ty2} {
    error "the LN1 pad at x $ln1PadX does not lie on C1's top plate"
}
pad $ln1PadX $rowB LN1
set rfinPadX [expr {$bx1 - 4.0 - $padSize}]
pad $rfinPadX $rowB RFIN
rect m5 [expr {$rfinPadX + $padSize - 4.0}] [expr {$rowB + 4.0}] [expr {$bx1 + 1.0}] [expr {$rowB + 16.0}]
via 5 [expr {$rfinPadX + $padSize - 3.7}] [expr {$rowB + 4.3}] [expr {$rfinPadX + $padSize - 1.3}] [expr {$rowB + 15.7}]

# Cp above the X2 pads, its bottom plate to the VBG filter's
set cpSide [size CP w]
set cp [mim CP [expr {$x2bPadX + ($padSize - $cpSide - 1.2) / 2}] [expr {$rowB + $padSize + 4.0}]]
lassign [dict get $cp top] tx1 ty1 tx2 ty2
lassign [dict get $cp bottom] cpx1 cpy1 cpx2 cpy2
rect m6 [expr {$x2bPadX + 4.0}] [expr {$rowB + $padSize - 1.0}] [expr {$x2bPadX + 16.0}] [expr {$ty1 + 2.0}]

# Cp's ground: its bottom plate straight to the VSS pad on TopMetal1, over C1,
# down past the end of the upper row and along the top of the VSS pad
set strapLow  [expr {[lindex [dict get $c1 bottom] 3] + 3.0}]
set strapHigh [expr {$strapLow + 8.0}]
set downLeft  [expr {$biasColumns + 3.0}]
set downRight [expr {$rfinPadX - 4.0}]
set runLow    [expr {$rowA + $padSize + 1.64}]
if {$downRight - $downLeft < 4.0} {
    error "Cp's ground strap has no room between the bias MIMs' columns and the RFIN pad"
}
if {$strapLow > $cpy2 - 2.0} {
    error "Cp's ground strap at y $strapLow misses Cp's bottom plate"
}
rect m5 [expr {$cpx1 - 6.0}] $strapLow [expr {$cpx1 + 1.0}] $strapHigh
via 5 [expr {$cpx1 - 5.5}] [expr {$strapLow + 0.5}] [expr {$cpx1 - 1.5}] [expr {$strapHigh - 0.5}]
rect m6 $downLeft $strapLow [expr {$cpx1 - 0.9}] $strapHigh
rect m6 $downLeft $runLow $downRight $strapHigh
rect m6 $vssPadX $runLow $downRight [expr {$runLow + 8.0}]
rect m6 $vssPadX [expr {$rowA + $padSize - 1.0}] [expr {$vssPadX + $padSize}] $runLow

# VBG filter: four MIMs in a square with joined plates, the pad at its
# lower left corner
set filtSide [size CFILT1 w]
set filtStep [expr {$filtSide + 1.2 + 3.0}]
set filtX [expr {$vbgPadX + $padSize + 3.0}]
set filtY [expr {$ringTop - 1.0}]
foreach {name i j} {CFILT1 0 0 CFILT2 1 0 CFILT3 0 1 CFILT4 1 1} {
    mim $name [expr {$filtX + $i * $filtStep}] [expr {$filtY + $j * $filtStep}]
}
set filtMid  [expr {$filtX + $filtStep - 3.0}]
set filtMidY [expr {$filtY + $filtStep - 3.0}]
foreach offset {20.0 40.0} {
    foreach j {0 1} {
        set y [expr {$filtY + $j * $filtStep + $offset}]
        set x [expr {$filtX + $j * $filtStep + $offset}]
        rect m6 [expr {$filtMid - 1.0}] $y [expr {$filtMid + 4.0}] [expr {$y + 6.0}]
        rect m6 $x [expr {$filtMidY - 1.0}] [expr {$x + 6.0}] [expr {$filtMidY + 4.0}]
        rect m5 $filtMid [expr {$y + 8.0}] [expr {$filtMid + 3.0}] [expr {$y + 12.0}]
        rect m5 [expr {$x + 8.0}] $filtMidY [expr {$x + 12.0}] [expr {$filtMidY + 3.0}]
    }
}
pad $vbgPadX $rowA VBG
rect m6 [expr {$vbgPadX + $padSize - 1.0}] [expr {$rowA + 4.0}] [expr {$filtX + 4.0}] [expr {$rowA + 16.0}]
rect m5 [expr {$cpx2 - 1.0}] [expr {$cpy1 + 4.0}] [expr {$filtX + 1.0}] [expr {$cpy1 + 10.0}]

# VBG leaves the channel at its right end under Cp's ground strap and runs
# over the top of the input pads to the filter, away from RFIN and X2
set vbgX   [expr {$downLeft + 2.0}]
set vbgTop [expr {max($strapHigh, $cpy2) + 3.0}]
rect m5 [expr {$vbgX - 0.2}] [expr {$vbgTop - 0.4}] [expr {$filtX - 1.5}] $vbgTop
rect m5 [expr {$filtX - 4.0}] [expr {$vbgTop - 1.0}] [expr {$filtX - 1.5}] [expr {$vbgTop + 0.6}]
via 5 [expr {$filtX - 3.8}] [expr {$vbgTop - 0.8}] [expr {$filtX - 1.7}] [expr {$vbgTop + 0.4}]
rect m6 [expr {$filtX - 4.12}] [expr {$vbgTop - 1.12}] [expr {$filtX + 3.0}] [expr {$vbgTop + 0.72}]

# VSS of the filter and Cp: Metal5 from the ring's right end
rect m5 [expr {$ringRight - 0.7}] [expr {$ringTop - 1.2}] [expr {$filtX + 1.0}] [expr {$ringTop + 0.3}]

# ==============================================================================
# Load and follower
# ==============================================================================
# Cc hangs below M2 and the LD pad sits on its top plate through TopVia2,
# shielded from the substrate by the plates, so that LD is the stack under M2,
# the MIM top plate and the pad and little else.

set vddY -62.0

# Cc with the LD pad, LR pad and RL
set ccSide [size CC w]
set ccTop  [expr {$ringBottom - 1.5}]
set cc [mim CC [expr {$center - ($ccSide + 1.2) / 2}] [expr {$ccTop - $ccSide - 1.2}]]
lassign [dict get $cc top] ctx1 cty1 ctx2 cty2
lassign [dict get $cc bottom] cbx1 cby1 cbx2 cby2
rect m6 [expr {$center - 2.0}] [expr {$cty2 - 1.0}] [expr {$center + 2.0}] [expr {$ldBus - 0.1}]

pad [expr {$center - 10.0}] [expr {($cby1 + $cby2) / 2 - 10.0}] LD

set lrPadX [expr {$cbx1 - 24.0}]
set lrPadY [expr {$ccTop - 20.8}]
pad $lrPadX $lrPadY LR
set rlW [size RL w]
set rlY [expr {$lrPadY - 10.0 - [size RL l]}]
set rl [res RL $lrPadX $rlY]
lassign [dict get $rl top] h1 h2
rect m1 [expr {$lrPadX + 0.02}] $h1 [expr {$lrPadX + $rlW - 0.02}] [expr {$h2 + 2.0}]
stack [expr {$lrPadX + 2.0}] [expr {$h2 + 0.9}] [expr {$lrPadX + 18.0}] [expr {$h2 + 1.8}] 1 6
rect m6 [expr {$lrPadX + 2.0}] [expr {$h2 + 0.6}] [expr {$lrPadX + 18.0}] [expr {$lrPadY + 1.0}]
lassign [dict get $rl bottom] h1 h2
rect m1 [expr {$lrPadX + 0.02}] [expr {$h1 - 2.8}] [expr {$lrPadX + $rlW - 0.02}] $h2
stack [expr {$lrPadX + 4.0}] [expr {$h1 - 2.6}] [expr {$lrPadX + 20.0}] [expr {$h1 - 0.6}] 1 7
set rlStackBottom [expr {$h1 - 2.6}]
rect m7 [expr {$lrPadX + 4.0}] [expr {$vddY - 2.0}] [expr {$lrPadX + 20.0}] [expr {$h1 - 0.6}]

# MF, its gate on the Cc bottom plate and RB, its drain on the VDD strap
set fx [expr {$center + 22.0}]
set fy [expr {$ccTop - 23.5}]
lassign [size MF pins] drain gate source
set mf [mos MF nmos $fx $fy [finger MF] [size MF l] [size MF ng] top [list $source $drain] $source $gate "" {busheight 1.2}]
lassign [dict get $mf bus] bx1 by1 bx2 by2
stack [expr {$bx1 + 0.2}] [expr {$by1 + 0.25}] [expr {$bx2 - 0.1}] [expr {$by2 - 0.25}] 1 6
set mfRight [dict get $mf xe]
stack [expr {$fx + 0.3}] [expr {$fy + 2.2}] [expr {$mfRight - 0.3}] [expr {$fy + 6.2}] 2 7
lassign [dict get $mf gate] g1 g2
set mfMid [expr {($fx + $mfRight) / 2}]
stack [expr {$mfMid - 0.5}] [expr {$g1 + 0.1}] [expr {$mfMid + 0.5}] [expr {$g2 - 0.1}] 1 5
rect m5 $cbx2 [expr {$g2 - 0.1}] [expr {$mfMid + 0.55}] [expr {$g2 + 0.9}]

set rbW [size RB w]
set rbX [expr {$center + 17.5}]
set rb [res RB $rbX [expr {$g2 - 1.5 - [size RB l] - 0.86}]]
lassign [dict get $rb top] h1 h2
rect m1 [expr {$rbX + 0.02}] $h1 [expr {$rbX + $rbW - 0.02}] [expr {$h2 + 1.6}]
rect m1 [expr {$rbX - 0.25}] [expr {$h2 + 0.7}] [expr {$rbX + 0.75}] [expr {$h2 + 1.6}]
stack [expr {$rbX - 0.15}] [expr {$h2 + 0.8}] [expr {$rbX + 0.65}] [expr {$h2 + 1.5}] 1 5
rect m5 [expr {$rbX - 0.2}] [expr {$h2 + 0.75}] [expr {$rbX + 0.7}] [expr {$g2 + 0.9}]
lassign [dict get $rb bottom] h1 h2
rect m1 [expr {$rbX - 0.75}] [expr {$h1 - 2.6}] [expr {$rbX + 1.25}] $h2
stack [expr {$rbX - 0.75}] [expr {$h1 - 2.6}] [expr {$rbX + 1.25}] [expr {$h1 - 0.6}] 1 7
set rbStackBottom [expr {$h1 - 2.6}]
rect m7 [expr {$rbX - 0.75}] [expr {$vddY - 2.0}] [expr {$rbX + 1.25}] [expr {$h1 - 0.6}]

# VDD strap on TopMetal2 from the pad to RL, RB and MF
set vddPadX [expr {$lrPadX - 37.0}]
pad $vddPadX [expr {$vddY - 10.0}] VDD
rect m7 [expr {$vddPadX + 19.0}] [expr {$vddY - 2.0}] [expr {$fx + 4.4}] [expr {$vddY + 2.0}]
rect m7 [expr {$fx - 0.6}] [expr {$vddY - 2.0}] [expr {$fx + 4.4}] [expr {$fy + 6.5}]

# MT with its own tie, FS on TopMetal1 to Cout
lassign [size MT pins] drain gate source
set mt [mos MT nmos $fx [expr {$fy - 8.2}] [finger MT] [size MT l] [size MT ng] top [list $source $drain] $source $gate "" {}]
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

# RT between CT and Cout
set rtX [expr {$fx + [size CT w] + 1.2 + 3.0}]
set coutSide [size COUT w]
set coutX [expr {max($mtRight + 3.5, $rtX + 3.0)}]
set cout [mim COUT $coutX [expr {$ccTop - $coutSide - 1.2}]]
lassign [dict get $cout top] otx1 oty1 otx2 oty2
lassign [dict get $cout bottom] obx1 oby1 obx2 oby2
# FS and RFOUT take the plates in the netlist's order (top plate first)
set fsOnTop [expr {[net COUT 0] eq [net MT 0]}]
if {$fsOnTop} {
    rect m6 [expr {$mtRight - 6.0}] [expr {$t1 - 0.2}] [expr {$otx1 + 1.5}] [expr {$t2 + 2.5}]
} else {
    rect m6 [expr {$mtRight - 6.0}] [expr {$t1 - 0.2}] [expr {$obx1 - 1.0}] [expr {$t2 + 2.5}]
    rect m5 [expr {$obx1 - 3.5}] [expr {$t1 - 0.1}] [expr {$obx1 + 1.0}] [expr {$t2 + 2.4}]
    via 5 [expr {$obx1 - 3.2}] [expr {$t1 + 0.2}] [expr {$obx1 - 1.3}] [expr {$t2 + 2.1}]
}

# RFOUT pad beside Cout, off its other plate
set rfoutY [expr {($oby1 + $oby2) / 2 - 10.0}]
if {$fsOnTop} {
    rect m5 [expr {$obx2 - 1.0}] [expr {$rfoutY + 2.0}] [expr {$obx2 + 5.0}] [expr {$rfoutY + 10.0}]
    via 5 [expr {$obx2 + 1.5}] [expr {$rfoutY + 2.5}] [expr {$obx2 + 4.5}] [expr {$rfoutY + 9.5}]
    rect m6 [expr {$obx2 + 1.2}] [expr {$rfoutY + 2.2}] [expr {$obx2 + 8.0}] [expr {$rfoutY + 9.8}]
} else {
    rect m6 [expr {$otx2 - 1.0}] [expr {$rfoutY + 2.2}] [expr {$obx2 + 8.0}] [expr {$rfoutY + 9.8}]
}
pad [expr {$obx2 + 7.0}] $rfoutY RFOUT

# CT under MT, its top plate reached from the gate bar's end on Metal5
set ct [mim CT $fx [expr {$mtTie - 3.0 - [size CT w] - 1.2}]]
lassign [dict get $ct top] ttx1 tty1 ttx2 tty2
lassign [dict get $ct bottom] tbx1 tby1 tbx2 tby2
lassign [dict get $mt gate] g1 g2
set tgX [expr {$mtRight - 2.4}]
stack $tgX [expr {$g1 + 0.1}] [expr {$tgX + 1.8}] [expr {$g2 - 0.1}] 1 5
rect m5 $tgX [expr {$g1 + 0.1}] [expr {$tgX + 1.8}] [expr {$tby2 + 1.0}]
via 5 $tgX [expr {$tby2 + 0.7}] [expr {$tgX + 1.8}] [expr {$tby2 + 1.7}]
rect m6 [expr {$tgX - 0.32}] [expr {$tty2 - 1.0}] [expr {$tgX + 2.12}] [expr {$tby2 + 2.02}]
# MT's source current leaves along the whole tie, not through the bus
rect m5 [expr {$fx + 0.55}] [expr {$mtTie + 0.2}] [expr {$tgX - 0.75}] [expr {$tby2 - 0.5}]
stack [expr {$fx + 0.6}] [expr {$mtTie + 0.0}] [expr {$tgX - 0.8}] [expr {$mtTie + 0.4}] 1 5

# RT beside CT, level with its middle, NTAIL on Metal4 from its trunk
set rtY [expr {($tby1 + $tby2 - [size RT l] - 0.86) / 2}]
set rt [res RT $rtX $rtY]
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

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# The bias generator's ground returns at the VSS pad, where Ls meets ground,
# so that the follower's current does not lift the replica above M1's source.
set vssX [dict get $trunk VSS]
via 5 [expr {$vssX - 0.5}] [expr {$rowA + 2.5}] [expr {$vssX + 0.5}] [expr {$rowA + 3.5}]
rect m6 [expr {$vssX - 0.82}] [expr {$rowA + 2.18}] [expr {$vssPadX + 2.0}] [expr {$rowA + 3.82}]
trunk VSS [expr {$rowA + 3.0}]

# VSS link from the pad to the follower: down beside the trunks, then along
# under RL and RB into CT's bottom plate, which MT's tie joins
set linkRight [expr {$linkLeft + $linkWidth}]
if {$linkRight + 1.64 > $lrPadX + 1e-6} {
    error "the VSS link at x $linkRight meets the LR pad at x $lrPadX"
}
set bandTop    [expr {min($rlStackBottom, $rbStackBottom) - 2.5}]
set bandBottom [expr {$bandTop - $linkWidth - 1.0}]
if {$bandBottom < $vddY + 1.0 + 1.64} {
    error "the VSS link's run at y $bandBottom meets the VDD strap"
}
rect m5 $linkLeft $bandBottom $linkRight [expr {$rowA + 4.0}]
rect m6 $linkLeft $bandBottom $linkRight [expr {$rowA + 4.0}]
rect m5 $linkLeft $bandBottom [expr {$tbx1 + 1.0}] $bandTop
rect m6 $linkLeft $bandBottom [expr {$tbx1 - 0.9}] $bandTop
via 5 [expr {$linkLeft + 0.5}] [expr {$bandBottom + 0.5}] [expr {$linkRight - 0.5}] [expr {$rowA - 1.0}]
via 5 [expr {$linkRight + 0.5}] [expr {$bandBottom + 0.5}] [expr {$tbx1 - 1.5}] [expr {$bandTop - 0.5}]

# CCAS beside the trunks, top plate to the VCAS stack, bottom plate merged
# with the VSS trunk
set ccasSide [size CCAS w]
set ccasX [expr {$vssX - 3.5 - $ccasSide - 1.2}]
set ccas [mim CCAS $ccasX [expr {$ringBottom - $ccasSide - 1.2}]]
lassign [dict get $ccas top] x1 y1 x2 y2
rect m6 [expr {$x2 - 3.0}] [expr {$y2 - 1.0}] [expr {$vcasX + 0.82}] [expr {$vcasY + 0.82}]
rect m5 [expr {$ccasX + $ccasSide + 1.0}] [expr {$y1 + 4.0}] [expr {$vssX + 0.15}] [expr {$y1 + 20.0}]
via 5 [expr {$x2 + 2.0}] [expr {$y1 + 5.0}] [expr {$vssX}] [expr {$y1 + 19.0}]
rect m6 [expr {$x2 + 1.7}] [expr {$y1 + 4.7}] [expr {$linkLeft + 1.0}] [expr {$y1 + 19.3}]

# the bias generator's VCAS MIM beside it, plates joined
set cvcasSide [size CVCAS w]
set cvcasX [expr {$ccasX - 4.0 - $cvcasSide - 1.2}]
mim CVCAS $cvcasX [expr {$ringBottom - $cvcasSide - 1.2}]
rect m6 [expr {$cvcasX + $cvcasSide}] [expr {$y1 + 10.0}] [expr {$x1 + 1.0}] [expr {$y1 + 16.0}]
rect m5 [expr {$cvcasX + $cvcasSide}] [expr {$y1 + 2.0}] [expr {$ccasX + 1.0}] [expr {$y1 + 8.0}]

# VDD trunk to the strap
set vddX [dict get $trunk VDD]
via 5 [expr {$vddX - 0.5}] [expr {$vddY - 0.5}] [expr {$vddX + 0.5}] [expr {$vddY + 0.5}]
rect m6 [expr {$vddPadX + 19.0}] [expr {$vddY - 1.0}] [expr {$vddX + 0.82}] [expr {$vddY + 1.0}]
via 6 [expr {$vddPadX + 20.0}] [expr {$vddY - 1.0}] [expr {$vddPadX + 22.0}] [expr {$vddY + 1.0}]
trunk VDD $vddY

# PD pad below the left end of the lower row
set pdX [dict get $trunk PD]
set pdY [expr {$tieY - 30.0}]
pad 5.0 $pdY PD
via 5 [expr {$pdX - 0.5}] [expr {$pdY + 9.5}] [expr {$pdX + 0.5}] [expr {$pdY + 10.5}]
rect m6 [expr {$pdX - 0.82}] [expr {$pdY + 9.18}] 6.0 [expr {$pdY + 10.82}]
trunk PD [expr {$pdY + 10.0}]

# VBG rail's rise to its run over the pads
set rail [channel $channelY $tracks [dict create VBG $vbgX]]
lassign [dict get $rail VBG] r1 r2
rect via4 [expr {$vbgX - 0.1}] [expr {$r1 + 0.1}] [expr {$vbgX + 0.1}] [expr {$r2 - 0.1}]
rect m5 [expr {$vbgX - 0.2}] $r1 [expr {$vbgX + 0.2}] $vbgTop

# ==============================================================================
# Ports and output
# ==============================================================================

foreach {net x y} $labels {
    terminal $net m7 $x $y
}
gds write build/layout/lna_core_magic.gds
quit -noprompt
