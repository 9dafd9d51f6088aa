# ==============================================================================
# gds.tcl    GDS reader, flattener and rectangle geometry of the rule scripts
# ==============================================================================
#
# Sourced by lu_b.tcl and wide_space.tcl. Coordinates are in database units
# until they are printed. A rectangle is a list {x1 y1 x2 y2} with x1 < x2 and
# y1 < y2, and a region is a list of rectangles, which may overlap.

namespace eval gds {
    # Layers of the kit by the names of its DRC deck
    # (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc).
    variable kit {
        activ_drw      {1 0}
        nsd_block      {7 21}
        metal1_drw     {8 0}
        metal2_drw     {10 0}
        psd_drw        {14 0}
        metal3_drw     {30 0}
        nwell_drw      {31 0}
        pwell_block    {46 21}
        metal4_drw     {50 0}
        metal5_drw     {67 0}
        topmetal2_drw  {134 0}
    }

    # Record names by type, the data type each one must carry (0 none, 1 bits,
    # 2 int16, 3 int32, 5 real8, 6 string) and its length in bytes where that
    # is fixed (0 where it is not).
    variable record {
        0x00 {HEADER 2 6}          0x01 {BGNLIB 2 28}     0x02 {LIBNAME 6 0}
        0x03 {UNITS 5 20}          0x04 {ENDLIB 0 4}      0x05 {BGNSTR 2 28}
        0x06 {STRNAME 6 0}         0x07 {ENDSTR 0 4}      0x08 {BOUNDARY 0 4}
        0x09 {PATH 0 4}            0x0a {SREF 0 4}        0x0b {AREF 0 4}
        0x0c {TEXT 0 4}            0x0d {LAYER 2 6}       0x0e {DATATYPE 2 6}
        0x0f {WIDTH 3 8}           0x10 {XY 3 0}          0x11 {ENDEL 0 4}
        0x12 {SNAME 6 0}           0x13 {COLROW 2 8}      0x15 {NODE 0 4}
        0x16 {TEXTTYPE 2 6}        0x17 {PRESENTATION 1 6}
        0x19 {STRING 6 0}          0x1a {STRANS 1 6}      0x1b {MAG 5 12}
        0x1c {ANGLE 5 12}          0x1f {REFLIBS 6 0}     0x20 {FONTS 6 0}
        0x21 {PATHTYPE 2 6}        0x22 {GENERATIONS 2 6} 0x23 {ATTRTABLE 6 0}
        0x26 {ELFLAGS 1 6}         0x2a {NODETYPE 2 6}    0x2b {PROPATTR 2 6}
        0x2c {PROPVALUE 6 0}       0x2d {BOX 0 4}         0x2e {BOXTYPE 2 6}
        0x2f {PLEX 3 8}            0x30 {BGNEXTN 3 8}     0x31 {ENDEXTN 3 8}
        0x34 {STRCLASS 1 6}        0x36 {FORMAT 2 6}      0x37 {MASK 6 0}
        0x38 {ENDMASKS 0 4}        0x39 {LIBDIRSIZE 2 6}  0x3a {SRFNAME 6 0}
        0x3b {LIBSECUR 2 0}
    }

    # Records each element may hold, besides ELFLAGS, PLEX and properties,
    # and those it must hold.
    variable parts {
        BOUNDARY {LAYER DATATYPE XY}
        BOX      {LAYER BOXTYPE XY}
        PATH     {LAYER DATATYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY}
        NODE     {LAYER NODETYPE XY}
        TEXT     {LAYER TEXTTYPE PRESENTATION PATHTYPE WIDTH STRANS MAG ANGLE XY STRING}
        SREF     {SNAME STRANS MAG ANGLE XY}
        AREF     {SNAME STRANS MAG ANGLE COLROW XY}
    }
    variable needs {
        BOUNDARY {LAYER DATATYPE XY}
        BOX      {LAYER BOXTYPE XY}
        PATH     {LAYER DATATYPE XY}
        NODE     {LAYER NODETYPE XY}
        TEXT     {LAYER TEXTTYPE XY STRING}
        SREF     {SNAME XY}
        AREF     {SNAME COLROW XY}
    }
}

# ------------------------------------------------------------------------------
# Running a rule script
# ------------------------------------------------------------------------------

# Any error, including one of the reader, ends the script with exit 2.
proc gds::main {body} {
    if {[catch {uplevel #0 $body} message] == 1} {
        puts stderr "[file tail $::argv0]: $message"
        exit 2
    }
}

proc gds::arguments {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh [file tail $::argv0] GDS ?CELL?"
    }
    return [list [lindex $arguments 0] [lindex $arguments 1]]
}

# A length in micrometres as a whole number of database units.
proc gds::units {um scale} {
    set units [expr {$um / $scale}]
    if {abs($units - round($units)) > 1e-6} {
        error "$um um is not a whole number of database units ($scale um)"
    }
    return [expr {round($units)}]
}

proc gds::um {value scale} {
    format %.3f [expr {$value * $scale}]
}

proc gds::where {rect scale} {
    lassign $rect x1 y1 x2 y2
    return "([um $x1 $scale], [um $y1 $scale]) to ([um $x2 $scale], [um $y2 $scale]) um"
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Reads the GDS file and returns a dict: cell (the cell flattened), scale (um
# per database unit) and layers, a dict from "layer datatype" to the region
# of that layer in the flattened cell. Only the layers listed are kept. With
# no cell named, the file must hold one top cell.
proc gds::load {path cell layers} {
    variable record
    variable parts
    variable needs
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path is empty"
    }
    if {$size < 6 || ![binary scan $data Sucucu length type kind] || $type != 0 || $kind != 2} {
        error "$path is not a GDS file (no HEADER record)"
    }

    set shapes [dict create]
    set refs   [dict create]
    set scale  {}
    set struct {}
    set element {}
    set pos 0
    set ended 0
    while {$pos < $size} {
        if {$pos + 4 > $size} {
            error "$path is truncated at byte $pos"
        }
        binary scan $data @${pos}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            error "$path is garbled: record of $length bytes at byte $pos"
        }
        if {$pos + $length > $size} {
            error "$path is truncated: record at byte $pos runs past the end"
        }
        set key [format 0x%02x $type]
        if {![dict exists $record $key]} {
            error "$path is garbled: unknown record type $key at byte $pos"
        }
        lassign [dict get $record $key] name want fixed
        if {$kind != $want} {
            error "$path is garbled: $name record with data type $kind at byte $pos"
        }
        if {$fixed && $length != $fixed} {
            error "$path is garbled: $name record of $length bytes at byte $pos"
        }
        set body [string range $data $pos+4 [expr {$pos + $length - 1}]]
        set n [expr {$length - 4}]
        if {($want == 2 && $n % 2) || ($want == 3 && $n % 4) || ($want == 5 && $n % 8)} {
            error "$path is garbled: $name record of $length bytes at byte $pos"
        }
        set at $pos
        incr pos $length

        switch -- $name {
            UNITS {
                set scale [expr {[real8 $body 8] * 1e6}]
                if {!($scale > 0)} {
                    error "$path is garbled: database unit $scale um"
                }
            }
            BGNSTR {
                if {$struct ne {} || $scale eq {}} {
                    error "$path is garbled: cell begins at byte $at out of place"
                }
                set struct "?"
            }
            STRNAME {
                if {$struct ne "?"} {
                    error "$path is garbled: cell name at byte $at out of place"
                }
                set struct [string trimright $body \0]
                if {[dict exists $refs $struct]} {
                    error "$path defines cell $struct twice"
                }
                dict set refs $struct {}
                dict set shapes $struct {}
            }
            ENDSTR {
                if {$struct eq {} || $element ne {}} {
                    error "$path is garbled: ENDSTR at byte $at out of place"
                }
                set struct {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$struct in {{} ?} || $element ne {}} {
                    error "$path is garbled: $name at byte $at out of place"
                }
                set element [dict create type $name seen {} strans 0 mag 1.0 angle 0.0 \
                                 width 0 pathtype 0]
            }
            LAYER - DATATYPE - BOXTYPE - TEXTTYPE - NODETYPE - PATHTYPE - COLROW
            - WIDTH - BGNEXTN - ENDEXTN - XY - SNAME - STRING - STRANS - MAG - ANGLE
            - PRESENTATION - ELFLAGS - PLEX - PROPATTR - PROPVALUE {
                if {$element eq {}} {
                    error "$path is garbled: $name at byte $at outside an element"
                }
                set type [dict get $element type]
                if {$name ni [dict get $parts $type] && $name ni {ELFLAGS PLEX PROPATTR PROPVALUE}} {
                    error "$path is garbled: $name at byte $at in a $type"
                }
                if {$name in [dict get $element seen] && $name ni {PROPATTR PROPVALUE}} {
                    error "$path is garbled: a second $name at byte $at in a $type"
                }
                dict lappend element seen $name
                switch -- $want {
                    1 {binary scan $body Su value}
                    2 {binary scan $body S* value}
                    3 {binary scan $body I* value}
                    5 {set value [real8 $body 0]}
                    6 {set value [string trimright $body \0]}
                }
                dict set element [string tolower $name] $value
            }
            ENDEL {
                if {$element eq {}} {
                    error "$path is garbled: ENDEL at byte $at outside an element"
                }
                foreach part [dict get $needs [dict get $element type]] {
                    if {$part ni [dict get $element seen]} {
                        error "$path is garbled: [dict get $element type] ending at byte $at has no $part"
                    }
                }
                switch -- [element $element $layers $struct] {
                    shape {dict lappend shapes $struct $element}
                    ref   {dict lappend refs $struct $element}
                }
                set element {}
            }
            ENDLIB {
                if {$struct ne {}} {
                    error "$path is garbled: ENDLIB inside cell $struct"
                }
                set ended 1
                break
            }
        }
    }
    if {!$ended} {
        error "$path is truncated: no ENDLIB record"
    }
    # Writers pad the file to a block with zero bytes after ENDLIB.
    if {[string trim [string range $data $pos end] \0] ne {}} {
        error "$path is garbled: data after ENDLIB at byte $pos"
    }
    if {[dict size $refs] == 0} {
        error "$path holds no cells"
    }

    if {$cell eq {}} {
        set used {}
        dict for {name list} $refs {
            foreach ref $list {
                lappend used [dict get $ref sname]
            }
        }
        set tops [lmap name [dict keys $refs] {
            if {$name in $used} continue
            set name
        }]
        if {[llength $tops] != 1} {
            error "$path has [llength $tops] top cells ([join $tops {, }]): name one"
        }
        set cell [lindex $tops 0]
    } elseif {![dict exists $refs $cell]} {
        error "$path has no cell $cell"
    }

    set flat [dict create]
    set result [flatten $cell $shapes $refs flat {}]
    set out [dict create]
    foreach layer $layers {
        dict set out $layer [expr {[dict exists $result $layer] ? [dict get $result $layer] : {}}]
    }
    return [dict create cell $cell scale $scale layers $out]
}

# GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction.
proc gds::real8 {body offset} {
    binary scan $body @${offset}Wu word
    set head [expr {$word >> 56}]
    set value [expr {($word & 0x00ffffffffffffff) / 2.0**56 * 16.0**(($head & 0x7f) - 64)}]
    expr {$head & 0x80 ? -$value : $value}
}

# What a finished element is: shape (on a layer that is needed), ref, or {}
# for one that is skipped. A shape or reference is read out only when its
# cell is flattened, so a cell that is not placed may hold what this reader
# cannot take.
proc gds::element {element layers struct} {
    set type [dict get $element type]
    if {$type in {SREF AREF}} {
        return ref
    }
    if {$type in {TEXT NODE}} {
        return {}
    }
    set xy [dict get $element xy]
    set layer [layer $element]
    set what "on layer [join $layer /] in cell $struct"
    # checked on every layer, as signs of a garbled file
    if {$type ne "PATH" && ([llength $xy] < 8 || [lindex $xy 0] != [lindex $xy end-1]
                            || [lindex $xy 1] != [lindex $xy end])} {
        error "polygon $what does not end where it starts"
    }
    if {$type eq "PATH" && [dict get $element width] <= 0} {
        error "path $what has no width"
    }
    expr {$layer in $layers ? "shape" : ""}
}

proc gds::layer {element} {
    list [dict get $element layer] \
         [dict get $element [expr {[dict get $element type] eq "BOX" ? "boxtype" : "datatype"}]]
}

# The rectangles of a shape.
proc gds::rects {element struct} {
    set what "on layer [join [layer $element] /] in cell $struct"
    if {[dict get $element type] eq "PATH"} {
        return [path $element $what]
    }
    polygon [dict get $element xy] $what
}

# A reference as {child mirror turn origins}: mirrored about x or not, turned
# counterclockwise by turn quarters, and placed at each origin.
proc gds::placement {element struct} {
    set type [dict get $element type]
    set xy [dict get $element xy]
    set child [dict get $element sname]
    set bits [dict get $element strans]
    if {$bits & 0x0006} {
        error "reference to $child in cell $struct uses absolute magnification or angle"
    }
    if {abs([dict get $element mag] - 1.0) > 1e-9} {
        error "reference to $child in cell $struct is magnified by [dict get $element mag]"
    }
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-6} {
        error "reference to $child in cell $struct is turned by $angle degrees"
    }
    set mirror [expr {($bits & 0x8000) != 0}]
    set turn [expr {$quarter % 4}]
    if {$type eq "SREF"} {
        if {[llength $xy] != 2} {
            error "SREF in cell $struct has [expr {[llength $xy] / 2}] points"
        }
        return [list $child $mirror $turn [list $xy]]
    }
    if {[llength $xy] != 6} {
        error "AREF in cell $struct has [expr {[llength $xy] / 2}] points"
    }
    lassign [dict get $element colrow] columns rows
    lassign $xy x0 y0 xc yc xr yr
    if {$columns < 1 || $rows < 1 || ($xc - $x0) % $columns || ($yc - $y0) % $columns
            || ($xr - $x0) % $rows || ($yr - $y0) % $rows} {
        error "AREF in cell $struct has a pitch off the database grid"
    }
    set origins {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend origins [list \
                [expr {$x0 + $c * ($xc - $x0) / $columns + $r * ($xr - $x0) / $rows}] \
                [expr {$y0 + $c * ($yc - $y0) / $columns + $r * ($yr - $y0) / $rows}]]
        }
    }
    list $child $mirror $turn $origins
}

# Rectangles of a closed Manhattan polygon, band by band under the even-odd
# rule.
proc gds::polygon {xy what} {
    set edges {}
    set ys {}
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "polygon $what has an edge that is not horizontal or vertical"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set xs [lsort -integer [lmap edge $edges {
            lassign $edge x a b
            if {$a > $low || $b < $high} continue
            set x
        }]]
        foreach {a b} $xs {
            if {$b > $a} {
                lappend rects [list $a $low $b $high]
            }
        }
    }
    return $rects
}

# Rectangles of a Manhattan path: each segment widened, and lengthened by half
# the width at inner corners and by the path type's extension at the ends. A
# segment shorter than the width is refused, since writers and readers do not
# agree on the outline of such a path.
proc gds::path {element what} {
    set xy [dict get $element xy]
    set half [expr {[dict get $element width] / 2}]
    if {[dict get $element width] % 2} {
        error "path $what has an odd width, [dict get $element width] database units"
    }
    switch -- [dict get $element pathtype] {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {set begin [dict get $element bgnextn]; set end [dict get $element endextn]}
        default {error "path $what has round or unknown ends"}
    }
    set count [expr {[llength $xy] / 2 - 1}]
    set rects {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {abs($x2 - $x1) + abs($y2 - $y1) < 2 * $half} {
            error "path $what has a segment shorter than its width"
        }
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $count - 1 ? $end : $half}]
        if {$y1 == $y2 && $x1 != $x2} {
            set s [expr {$x2 > $x1 ? 1 : -1}]
            set a [expr {$x1 - $s * $head}]
            set b [expr {$x2 + $s * $tail}]
            lappend rects [list [expr {min($a, $b)}] [expr {$y1 - $half}] \
                               [expr {max($a, $b)}] [expr {$y1 + $half}]]
        } elseif {$x1 == $x2 && $y1 != $y2} {
            set s [expr {$y2 > $y1 ? 1 : -1}]
            set a [expr {$y1 - $s * $head}]
            set b [expr {$y2 + $s * $tail}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($a, $b)}] \
                               [expr {$x1 + $half}] [expr {max($a, $b)}]]
        } else {
            error "path $what has a segment that is not horizontal or vertical"
        }
    }
    return [lmap rect $rects {
        lassign $rect a b c d
        if {$a >= $c || $b >= $d} continue
        set rect
    }]
}

# Shapes of a cell with its subcells placed, by layer. Each cell is flattened
# once; a reference is mirrored about x first, then turned counterclockwise,
# then moved to its origin.
proc gds::flatten {name shapes refs memo trail} {
    upvar 1 $memo flat
    if {[dict exists $flat $name]} {
        return [dict get $flat $name]
    }
    if {$name in $trail} {
        error "cell hierarchy loops through $name"
    }
    lappend trail $name
    set result [dict create]
    foreach element [dict get $shapes $name] {
        dict lappend result [layer $element] {*}[rects $element $name]
    }
    foreach element [dict get $refs $name] {
        lassign [placement $element $name] child mirror turn origins
        if {![dict exists $refs $child]} {
            error "cell $name places $child, which the file does not define"
        }
        set below [flatten $child $shapes $refs flat $trail]
        # (x, y) -> (a x + b y + dx, c x + d y + dy)
        lassign [lindex {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}} $turn] a b c d
        if {$mirror} {
            set b [expr {-$b}]
            set d [expr {-$d}]
        }
        dict for {layer rects} $below {
            set placed {}
            foreach origin $origins {
                lassign $origin dx dy
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
                    set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
                    set u2 [expr {$a * $x2 + $b * $y2 + $dx}]
                    set v2 [expr {$c * $x2 + $d * $y2 + $dy}]
                    lappend placed [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                                        [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
                }
            }
            dict lappend result $layer {*}$placed
        }
    }
    dict set flat $name $result
    return $result
}

# ------------------------------------------------------------------------------
# Spans (sorted, disjoint intervals as a flat list a1 b1 a2 b2 ...)
# ------------------------------------------------------------------------------

# Pairs {a b} in any order to spans; touching intervals join.
proc gds::spans {pairs} {
    set out {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair a b
        if {[llength $out] && $a <= [lindex $out end]} {
            if {$b > [lindex $out end]} {
                lset out end $b
            }
        } else {
            lappend out $a $b
        }
    }
    return $out
}

proc gds::span_and {p q} {
    set out {}
    set j 0
    set m [llength $q]
    foreach {a b} $p {
        while {$j < $m && [lindex $q $j+1] <= $a} {
            incr j 2
        }
        for {set k $j} {$k < $m && [lindex $q $k] < $b} {incr k 2} {
            set low [expr {max($a, [lindex $q $k])}]
            set high [expr {min($b, [lindex $q $k+1])}]
            if {$high > $low} {
                lappend out $low $high
            }
        }
    }
    return $out
}

proc gds::span_not {p q} {
    set out {}
    set j 0
    set m [llength $q]
    foreach {a b} $p {
        while {$j < $m && [lindex $q $j+1] <= $a} {
            incr j 2
        }
        set start $a
        for {set k $j} {$k < $m && [lindex $q $k] < $b} {incr k 2} {
            if {[lindex $q $k] > $start} {
                lappend out $start [lindex $q $k]
            }
            set start [expr {max($start, [lindex $q $k+1])}]
        }
        if {$start < $b} {
            lappend out $start $b
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Regions
# ------------------------------------------------------------------------------

proc gds::ycoords {args} {
    set ys {}
    foreach rects $args {
        foreach rect $rects {
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
    }
    lsort -real -unique $ys
}

# The region cut into the horizontal bands between successive ys: one span
# list a band, the x extent of the region in it. Every y where a rectangle
# starts or ends must be among ys.
proc gds::slice {rects ys} {
    set order [lsort -real -index 1 $rects]
    set count [llength $order]
    set next 0
    set active {}
    set bands {}
    foreach low [lrange $ys 0 end-1] {
        set active [lmap rect $active {
            if {[lindex $rect 3] <= $low} continue
            set rect
        }]
        while {$next < $count && [lindex $order $next 1] <= $low} {
            if {[lindex $order $next 3] > $low} {
                lappend active [lindex $order $next]
            }
            incr next
        }
        lappend bands [spans [lmap rect $active {list [lindex $rect 0] [lindex $rect 2]}]]
    }
    return $bands
}

# Bands back to rectangles; a span that goes on unchanged into the next band
# stays one rectangle.
proc gds::strips {bands ys} {
    set rects {}
    set open [dict create]
    foreach low [lrange $ys 0 end-1] spans $bands {
        set now [dict create]
        foreach {a b} $spans {
            dict set now [list $a $b] [expr {[dict exists $open [list $a $b]]
                                             ? [dict get $open [list $a $b]] : $low}]
        }
        dict for {span start} $open {
            if {![dict exists $now $span]} {
                lappend rects [list [lindex $span 0] $start [lindex $span 1] $low]
            }
        }
        set open $now
    }
    dict for {span start} $open {
        lappend rects [list [lindex $span 0] $start [lindex $span 1] [lindex $ys end]]
    }
    return $rects
}

# The same region as rectangles that do not overlap.
proc gds::merge {rects} {
    set ys [ycoords $rects]
    strips [slice $rects $ys] $ys
}

# op is and or not.
proc gds::boolean {op a b} {
    set ys [ycoords $a $b]
    set bands [lmap p [slice $a $ys] q [slice $b $ys] {span_$op $p $q}]
    strips $bands $ys
}

proc gds::transpose {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }
}

# Erosion along x by w, keeping only what is left with some width: the
# positions p where [p, p + w] x {y} lies inside the region, for a w+ that is
# a little wider than w.
proc gds::erode {rects w} {
    set ys [ycoords $rects]
    set bands [lmap spans [slice $rects $ys] {
        set out {}
        foreach {a b} $spans {
            if {$b - $a > $w} {
                lappend out $a [expr {$b - $w}]
            }
        }
        set out
    }]
    strips $bands $ys
}

# The part of a region that is wider than w: every point that some square of
# side above w inside the region covers. Erosion by the square (along x, then
# along y) and dilation back.
proc gds::wide {rects w} {
    set core [transpose [erode [transpose [erode $rects $w]] $w]]
    lmap rect $core {
        lassign $rect x1 y1 x2 y2
        list $x1 $y1 [expr {$x2 + $w}] [expr {$y2 + $w}]
    }
}

# The vertical sides of a region, each as long as it runs straight: two lists
# of {x y1 y2}, the left sides (region on their right) and the right sides.
proc gds::sides {rects} {
    set ys [ycoords $rects]
    set out [dict create l {} r {}]
    set open [dict create]
    foreach low [lrange $ys 0 end-1] spans [slice $rects $ys] {
        set now [dict create]
        foreach {a b} $spans {
            foreach key [list [list $a l] [list $b r]] {
                dict set now $key [expr {[dict exists $open $key] ? [dict get $open $key] : $low}]
            }
        }
        dict for {key start} $open {
            if {![dict exists $now $key]} {
                dict lappend out [lindex $key 1] [list [lindex $key 0] $start $low]
            }
        }
        set open $now
    }
    dict for {key start} $open {
        dict lappend out [lindex $key 1] [list [lindex $key 0] $start [lindex $ys end]]
    }
    list [dict get $out l] [dict get $out r]
}

# Spaces along x below space between a side of the metal and a facing side of
# its wide part whose projections overlap by more than run. Returns
# {x1 y1 x2 y2 gap run} a space, the overlap between the two sides. Like the
# kit's deck with KLayout's shielding off, metal between the two sides does
# not shorten the run.
proc gds::facing {metal wide space run} {
    lassign [sides $metal] metal_left metal_right
    lassign [sides $wide] wide_left wide_right
    set found {}
    foreach {near far} [list $metal_right $wide_left $wide_right $metal_left] {
        # far sides by bins of x as wide as the space
        set bins [dict create]
        foreach side $far {
            dict lappend bins [expr {int(floor([lindex $side 0] / double($space)))}] $side
        }
        foreach side $near {
            lassign $side x y1 y2
            set bin [expr {int(floor($x / double($space)))}]
            foreach key [list $bin [expr {$bin + 1}]] {
                if {![dict exists $bins $key]} {
                    continue
                }
                foreach other [dict get $bins $key] {
                    lassign $other u v1 v2
                    set gap [expr {$u - $x}]
                    set low [expr {max($y1, $v1)}]
                    set high [expr {min($y2, $v2)}]
                    if {$gap > 0 && $gap < $space && $high - $low > $run} {
                        lappend found [list $x $low $u $high $gap [expr {$high - $low}]]
                    }
                }
            }
        }
    }
    return $found
}

# Touching or overlapping rectangles in groups; returns {x1 y1 x2 y2 indices}
# a group, the bounding box and the rectangles' places in the list.
proc gds::cluster {rects} {
    set count [llength $rects]
    if {$count == 0} {
        return {}
    }
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lset box 0 [expr {min([lindex $box 0], $x1)}]
        lset box 1 [expr {min([lindex $box 1], $y1)}]
        lset box 2 [expr {max([lindex $box 2], $x2)}]
        lset box 3 [expr {max([lindex $box 3], $y2)}]
    }
    set bin [expr {max(1.0, ([lindex $box 2] - [lindex $box 0] + [lindex $box 3] - [lindex $box 1]) / 64.0)}]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set bins [dict create]
    set i 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set bx [expr {int(floor($x1 / $bin))}]} {$bx <= int(floor($x2 / $bin))} {incr bx} {
            for {set by [expr {int(floor($y1 / $bin))}]} {$by <= int(floor($y2 / $bin))} {incr by} {
                if {[dict exists $bins $bx,$by]} {
                    foreach j [dict get $bins $bx,$by] {
                        lassign [lindex $rects $j] u1 v1 u2 v2
                        if {$u1 <= $x2 && $x1 <= $u2 && $v1 <= $y2 && $y1 <= $v2} {
                            set ri [root $parent $i]
                            set rj [root $parent $j]
                            if {$ri != $rj} {
                                lset parent $ri $rj
                            }
                        }
                    }
                }
                dict lappend bins $bx,$by $i
            }
        }
        incr i
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root $parent $i] $i
    }
    set out {}
    dict for {- members} $groups {
        set box [lindex $rects [lindex $members 0]]
        foreach j $members {
            lassign [lindex $rects $j] x1 y1 x2 y2
            set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
                         [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
        }
        lappend out [list {*}$box $members]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $out]]
}

proc gds::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Euclidean distance between two rectangles (0 when they touch or overlap).
proc gds::distance {p q} {
    lassign $p x1 y1 x2 y2
    lassign $q u1 v1 u2 v2
    set dx [expr {max(0, $u1 - $x2, $x1 - $u2)}]
    set dy [expr {max(0, $v1 - $y2, $y1 - $v2)}]
    expr {hypot($dx, $dy)}
}
