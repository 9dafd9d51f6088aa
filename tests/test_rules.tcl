# ==============================================================================
# test_rules.tcl    Tests of the layout rule scripts (LU.b and wide-line space)
# ==============================================================================
#
# Layouts are drawn at test time, by the small GDS writer below or by Magic
# from tests/cases/*.mag and the kit's device generator, into build/tests/rules.
# Lengths in the tests are in um; the files use a 1 nm database unit.

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests rules]
set lu_b      layout/rules/lu_b.tcl
set wide      layout/rules/wide_space.tcl
set magicrc   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set decks     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks]

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# Layers by the kit's names (layers_def.drc).
set layer {
    Activ {1 0}  nSDblock {7 21}  M1 {8 0}  M2 {10 0}  pSD {14 0}  M3 {30 0}
    NWell {31 0}  PWellblock {46 21}  M4 {50 0}  M5 {67 0}  TM2 {134 0}
}

proc record {type kind {data {}}} {
    return "[binary format Scc [expr {4 + [string length $data]}] $type $kind]$data"
}

proc real8 {x} {
    set exponent 64
    while {$x >= 1} {
        set x [expr {$x / 16.0}]
        incr exponent
    }
    while {$x > 0 && $x < 1 / 16.0} {
        set x [expr {$x * 16.0}]
        incr exponent -1
    }
    binary format W [expr {($exponent << 56) | wide(round($x * 2**56))}]
}

proc text {string} {
    if {[string length $string] % 2} {
        append string \0
    }
    return $string
}

proc dbu {values} {
    lmap value $values {expr {round($value * 1000)}}
}

# cells: name, elements, name, elements ... with elements
#   box LAYER x1 y1 x2 y2
#   poly LAYER x1 y1 x2 y2 ...
#   path LAYER WIDTH TYPE x1 y1 x2 y2 ...
#   sref CELL x y ?ANGLE? ?MIRROR?
#   aref CELL COLUMNS ROWS x y DX DY ?ANGLE? ?MIRROR?
proc gds_bytes {cells} {
    set out [record 0x00 2 [binary format S 600]]
    append out [record 0x01 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append out [record 0x02 6 [text rules]]
    append out [record 0x03 5 "[real8 1e-3][real8 1e-9]"]
    foreach {name elements} $cells {
        append out [record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append out [record 0x06 6 [text $name]]
        foreach element $elements {
            set args [lassign $element kind]
            switch -- $kind {
                box - poly {
                    set points [lassign $args where]
                    if {$kind eq "box"} {
                        lassign $points x1 y1 x2 y2
                        set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
                    }
                    lappend points {*}[lrange $points 0 1]
                    append out [record 0x08 0]
                    append out [record 0x0d 2 [binary format S [lindex [dict get $::layer $where] 0]]]
                    append out [record 0x0e 2 [binary format S [lindex [dict get $::layer $where] 1]]]
                    append out [record 0x10 3 [binary format I* [dbu $points]]]
                }
                path {
                    set points [lassign $args where width type]
                    append out [record 0x09 0]
                    append out [record 0x0d 2 [binary format S [lindex [dict get $::layer $where] 0]]]
                    append out [record 0x0e 2 [binary format S [lindex [dict get $::layer $where] 1]]]
                    append out [record 0x21 2 [binary format S $type]]
                    append out [record 0x0f 3 [binary format I [dbu $width]]]
                    append out [record 0x10 3 [binary format I* [dbu $points]]]
                }
                sref - aref {
                    if {$kind eq "sref"} {
                        lassign $args cell x y angle mirror
                        set points [list $x $y]
                    } else {
                        lassign $args cell columns rows x y dx dy angle mirror
                        set points [list $x $y [expr {$x + $columns * $dx}] $y \
                                        $x [expr {$y + $rows * $dy}]]
                    }
                    append out [record [expr {$kind eq "sref" ? 0x0a : 0x0b}] 0]
                    append out [record 0x12 6 [text $cell]]
                    append out [record 0x1a 1 [binary format S [expr {$mirror eq "m" ? 0x8000 : 0}]]]
                    if {$angle ne {} && $angle != 0} {
                        append out [record 0x1c 5 [real8 $angle]]
                    }
                    if {$kind eq "aref"} {
                        append out [record 0x13 2 [binary format SS $columns $rows]]
                    }
                    append out [record 0x10 3 [binary format I* [dbu $points]]]
                }
            }
            append out [record 0x11 0]
        }
        append out [record 0x07 0]
    }
    append out [record 0x04 0]
}

proc spill {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc draw {name args} {
    spill [file join $::scratch $name.gds] [gds_bytes $args]
}

# Magic in batch: runs the commands with the scratch folder as its own.
proc magic {name commands} {
    set folder [file join $::scratch magic]
    file mkdir $folder
    foreach mag [glob -directory $::cases *.mag] {
        file copy -force $mag $folder
    }
    spill [file join $folder $name.tcl] "$commands\nquit -noprompt\n"
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc $name.tcl >& $name.log} message]
    cd $here
    set gds [file join $folder $name.gds]
    if {$status || ![file exists $gds]} {
        error "magic did not write $name.gds: $message"
    }
    return $gds
}

# Runs a rule script on a GDS file; the exit status must agree with the count
# of the last line. Returns {count output}.
proc verdict {script gds args} {
    lassign [run $script $gds {*}$args] status output
    if {![regexp -line {^(\w+) violations = (\d+)$} [lindex [split [string trim $output] \n] end] -> - count]} {
        error "exit $status without a count: $output"
    }
    if {$status != ($count > 0)} {
        error "exit $status with $count violations: $output"
    }
    list $count $output
}

proc clean {script gds args} {
    lassign [verdict $script $gds {*}$args] count output
    if {$count != 0} {
        error "expected no violation: $output"
    }
}

# The script finds count violations, and each pattern matches some line.
proc flagged {script gds count args} {
    lassign [verdict $script $gds] found output
    if {$found != $count} {
        error "expected $count violations, got $found: $output"
    }
    foreach pattern $args {
        if {![string match *$pattern* $output]} {
            error "no line with '$pattern': $output"
        }
    }
}

# The script refuses the input with exit 2, no count, and a message about pattern.
proc rejected {pattern script args} {
    lassign [run $script {*}$args] status output
    if {$status != 2} {
        error "exit $status, expected 2: $output"
    }
    if {[regexp -line {violations = } $output]} {
        error "a count was printed: $output"
    }
    if {![string match -nocase *$pattern* $output]} {
        error "the message is not about '$pattern': $output"
    }
}

# A tie: p+ Activ.
proc tie {x1 y1 x2 y2} {
    list [list box Activ $x1 $y1 $x2 $y2] [list box pSD $x1 $y1 $x2 $y2]
}

# Two lines side by side, the second one gap to the right of the first and
# raised so that their facing edges run together over run.
proc pair {where width gap run {height {}} {x 0} {y 0}} {
    if {$height eq {}} {
        set height $run
    }
    set x2 [expr {$x + $width + $gap}]
    set y2 [expr {$y + $height - $run}]
    list [list box $where $x $y [expr {$x + $width}] [expr {$y + $height}]] \
         [list box $where $x2 $y2 [expr {$x2 + $width}] [expr {$y2 + $height}]]
}

# ------------------------------------------------------------------------------
# The kit's layers and numbers
# ------------------------------------------------------------------------------

# The scripts' layers are the kit's drawing layers, and the specification's
# numbers in them are the kit's too.
case rules_kit_numbers {
    set defs [slurp [file join $decks layers_def.drc]]
    set json [slurp [file join $decks sg13g2_tech_default.json]]
    set child [interp create]
    $child eval [list source [file join $root $wide]]
    $child eval [list source [file join $root $lu_b]]
    foreach {name pair} [$child eval {set gds::kit}] {
        if {![regexp -line "^$name = get_polygons\\((\\d+), (\\d+)\\)" $defs -> l d]
                || [list $l $d] ne $pair} {
            error "$name is $pair in the scripts but not in layers_def.drc"
        }
    }
    proc kit {json key} {
        if {![regexp "\"$key\": (\[0-9.\]+)" $json -> value]} {
            error "no $key in the kit's rule values"
        }
        return $value
    }
    foreach {rule - - key width run space} [$child eval {set rules}] {
        foreach {suffix value} [list _w $width _cr $run {} $space] {
            if {[kit $json $key$suffix] != $value} {
                error "$rule: $key$suffix is [kit $json $key$suffix] in the kit, $value in the script"
            }
        }
    }
    if {[kit $json LU_b] != [$child eval {set reach}]} {
        error "LU.b: the kit's LU_b is [kit $json LU_b]"
    }
    interp delete $child
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

case lu_b_clean {
    clean $lu_b [draw clean top [list {box Activ 0 0 10 2} {*}[tie -5 0 -3 2]]]
}

case lu_b_planted_25um {
    flagged $lu_b [draw far25 top [list {box Activ 0 0 2 2} {*}[tie -27 0 -25 2]]] 1 \
        {(0.000, 0.000) to (2.000, 2.000) um} {nearest substrate tie 25.000 um}
}

# The farthest edge of the N+ area at 19.5 and at 20.5 um from the tie.
case lu_b_limit_inside {
    clean $lu_b [draw in19 top [list {box Activ 0 0 19.5 2} {*}[tie -2 0 0 2]]]
    clean $lu_b [draw in19y top [list {box Activ 0 0 2 19.5} {*}[tie 0 -2 2 0]]]
}

case lu_b_limit_outside {
    flagged $lu_b [draw out20 top [list {box Activ 0 0 20.5 2} {*}[tie -2 0 0 2]]] 1 \
        {(20.000, 0.000) to (20.500, 2.000) um}
    flagged $lu_b [draw out20y top [list {box Activ 0 0 2 20.5} {*}[tie 0 -2 2 0]]] 1 \
        {(0.000, 20.000) to (2.000, 20.500) um}
}

# Across a corner the distance is Euclidean: the far corner of the N+ area at
# 14 um along both axes is 19.8 um away, at 14.5 um it is 20.5 um away.
case lu_b_diagonal {
    clean $lu_b [draw diag_in top [list {box Activ 13 13 15 15} {*}[tie 0 0 1 1]]]
    flagged $lu_b [draw diag_out top [list {box Activ 13.5 13.5 15.5 15.5} {*}[tie 0 0 1 1]]] 1
}

# Active inside NWell, under PWell.block or under nSD.block is no N+ area of
# the rule: far from the tie, each passes with its mark and fails without.
case lu_b_not_nplus {
    set marks {{box Activ 50 0 52 2} {box NWell 49 -1 53 3}
               {box Activ 60 0 62 2} {box PWellblock 59 -1 63 3}
               {box Activ 70 0 72 2} {box nSDblock 70 0 72 2}}
    clean $lu_b [draw marked top [list {*}[tie 0 0 2 2] {*}$marks]]
    set bare [lmap element $marks {
        if {[lindex $element 1] ne "Activ"} continue
        set element
    }]
    flagged $lu_b [draw unmarked top [list {*}[tie 0 0 2 2] {*}$bare]] 3
}

# A tie is p+ Activ outside NWell: p+ Activ in NWell, or Activ with no pSD,
# is no tie (the second is N+ area itself).
case lu_b_not_tie {
    flagged $lu_b [draw tie_in_nwell top [list {box Activ 0 0 2 2} {*}[tie 3 0 5 2] \
                                               {box NWell 2.5 -1 6 3}]] \
        1 {no substrate tie in the cell}
    flagged $lu_b [draw tie_no_psd top [list {box Activ 0 0 2 2} {box Activ 3 0 5 2}]] \
        2 {(0.000, 0.000) to (2.000, 2.000) um} {(3.000, 0.000) to (5.000, 2.000) um}
}

# pSD over part of an Activ: that part is the tie and reaches the rest.
case lu_b_split_active {
    clean $lu_b [draw split top {{box Activ 0 0 30 2} {box pSD 10 -1 12 3}}]
    flagged $lu_b [draw split_far top {{box Activ 0 0 40 2} {box pSD 10 -1 12 3}}] 1 \
        {(32.000, 0.000) to (40.000, 2.000) um}
}

# Two ties cover one long N+ area together.
case lu_b_two_ties {
    clean $lu_b [draw two_ties top [list {box Activ 0 0 60 2} {*}[tie 10 3 12 5] {*}[tie 45 3 47 5]]]
}

# A polygon and a path as N+ area.
case lu_b_polygon_path {
    flagged $lu_b [draw poly top [list {poly Activ 0 0 30 0 30 2 2 2 2 20 0 20} {*}[tie -2 0 0 2]]] 1 \
        {(20.000, 0.000) to (30.000, 2.000) um}
    flagged $lu_b [draw path top [list {path Activ 2 0 0 1 30 1} {*}[tie -2 0 0 2]]] 1 \
        {(20.000, 0.000) to (30.000, 2.000) um}
    flagged $lu_b [draw path2 top [list {path Activ 2 2 0 1 30 1} {*}[tie -2 0 0 2]]] 1 \
        {(20.000, 0.000) to (31.000, 2.000) um}
}

# Subcells placed turned and mirrored: with no tie, each N+ rectangle is
# reported where it lands. The cell holds N+ at x 30 to 32, y 5 to 6.
foreach {name element box} {
    r0       {sref dev 10 0}         {(40.000, 5.000) to (42.000, 6.000)}
    r90      {sref dev 10 0 90}      {(4.000, 30.000) to (5.000, 32.000)}
    r180     {sref dev 10 0 180}     {(-22.000, -6.000) to (-20.000, -5.000)}
    r270     {sref dev 10 0 270}     {(15.000, -32.000) to (16.000, -30.000)}
    m0       {sref dev 10 0 0 m}     {(40.000, -6.000) to (42.000, -5.000)}
    m90      {sref dev 10 0 90 m}    {(15.000, 30.000) to (16.000, 32.000)}
    m270     {sref dev 10 0 270 m}   {(4.000, -32.000) to (5.000, -30.000)}
} {
    case lu_b_place_$name [list \
        flagged $lu_b [draw place_$name dev {{box Activ 30 5 32 6}} top [list $element]] 1 $box]
}

# Two levels: mid turns dev by 90 and top mirrors mid, then an array.
case lu_b_place_nested {
    flagged $lu_b [draw nested dev {{box Activ 30 5 32 6}} mid {{sref dev 0 0 90}} \
                       top {{sref mid 100 0 0 m}}] 1 {(94.000, -32.000) to (95.000, -30.000)}
    flagged $lu_b [draw array dev {{box Activ 30 5 32 6}} top {{aref dev 3 2 0 0 100 50}}] 6 \
        {(30.000, 5.000) to (32.000, 6.000)} {(230.000, 55.000) to (232.000, 56.000)}
}

# Magic's own hierarchy: a tie cell (tie at x 30 to 32, y 0 to 2) placed
# with transform (x, y) -> (y, x), so the tie lands at x 0 to 2, y 30 to 32.
# N+ to its right reaches 19.5 and 20.5 um beyond it.
case lu_b_magic_hierarchy {
    clean $lu_b [magic m45_near "load lu_b_m45_near\ngds write m45_near.gds"]
    flagged $lu_b [magic m45_far "load lu_b_m45_far\ngds write m45_far.gds"] 1 \
        {(22.000, 30.000) to (22.500, 32.000) um}
}

# The kit's NMOS from Magic's generator. Alone, its whole Activ (source,
# drain and channels, 2.34 x 2 um) breaks the rule; a substrate tie drawn by
# Magic 19.8 um from the far source/drain edge mends it, and at 20.2 um only
# a 0.2 um strip of that source/drain is left beyond reach.
set nmos "box 0 0 0 0\nmagic::gencell sg13g2::sg13_lv_nmos M1 w 2 l 0.13 nf 4"
case lu_b_kit_nmos {
    lassign [verdict $lu_b [magic nmos "load nmos\n$nmos\ngds write nmos.gds"]] count output
    if {$count != 1 || ![regexp {\(([-0-9.]+), ([-0-9.]+)\) to \(([-0-9.]+), ([-0-9.]+)\)} $output -> x1 y1 x2 y2]} {
        error "expected one region: $output"
    }
    if {abs($x2 - $x1 - 2.34) > 1e-6 || abs($y2 - $y1 - 2.0) > 1e-6} {
        error "the device's N+ area reads [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um: $output"
    }
    set ::nmos_box [list $x1 $y1 $x2 $y2]
}

foreach {name distance} {near 19.8 far 20.2} {
    case lu_b_kit_nmos_tie_$name {
        lassign $::nmos_box x1 y1 x2 y2
        set right [format %.3f [expr {$x2 - $distance}]]
        set left [format %.3f [expr {$right - 2}]]
        set gds [magic nmos_$name "load nmos_$name\n$nmos\nbox ${left}um ${y1}um ${right}um ${y2}um\npaint psc\ngds write nmos_$name.gds"]
        if {$distance < 20} {
            clean $lu_b $gds
        } else {
            flagged $lu_b $gds 1 [format {(%.3f, %.3f) to (%.3f, %.3f) um} \
                                      [expr {$x2 - 0.2}] $y1 $x2 $y2]
        }
    }
}

# ------------------------------------------------------------------------------
# Wide-line space
# ------------------------------------------------------------------------------

case ws_clean {
    clean $wide [draw ws_clean top [concat \
        [pair M2 1 0.3 5] [pair M2 0.2 0.21 5 {} 10] [pair M1 1 0.22 5 {} 20] \
        [pair M3 11 0.6 11 {} 30] [pair TM2 6 5 60 {} 100]]]
}

case ws_planted_m2 {
    flagged $wide [draw ws_m2 top [pair M2 1 0.2 5]] 1 \
        {M2.e   Metal2    (1.000, 0.000) to (1.200, 5.000) um space 0.200 um}
}

case ws_planted_m1 {
    flagged $wide [draw ws_m1 top [pair M1 1 0.2 5]] 1 {M1.e   Metal1    (1.000, 0.000) to (1.200, 5.000) um}
}

case ws_planted_wide_long {
    flagged $wide [draw ws_f top [pair M3 11 0.5 11]] 1 {M3.f   Metal3    (11.000, 0.000) to (11.500, 11.000) um}
}

case ws_planted_tm2 {
    flagged $wide [draw ws_tm2 top [pair TM2 6 4 60]] 1 {TM2.bR TopMetal2 (6.000, 0.000) to (10.000, 60.000) um}
}

case ws_each_metal {
    foreach {where rule} {M3 M3.e M4 M4.e M5 M5.e} {
        flagged $wide [draw ws_$where top [pair $where 1 0.2 5]] 1 "$rule "
    }
}

# Each limit from both sides: space, width and run. The second of each pair
# of lines is moved so that only the named figure changes.
foreach {name where width gap run height want} {
    m1_space_at      M1   1     0.22  5    {}  0
    m1_space_below   M1   1     0.21  5    {}  1
    m1_width_at      M1   0.3   0.2   5    {}  0
    m1_width_above   M1   0.31  0.2   5    {}  2
    m1_run_at        M1   1     0.2   1    5   0
    m1_run_above     M1   1     0.2   1.1  5   1
    m2_space_at      M2   1     0.24  5    {}  0
    m2_space_below   M2   1     0.23  5    {}  1
    m2_width_at      M2   0.39  0.2   5    {}  0
    m2_width_above   M2   0.4   0.2   5    {}  2
    m2_run_at        M2   1     0.2   1    5   0
    m2_run_above     M2   1     0.2   1.05 5   1
    f_space_at       M4   11    0.6   11   {}  0
    f_space_below    M4   11    0.59  11   {}  1
    f_width_at       M4   10    0.5   20   {}  0
    f_width_above    M4   10.05 0.5   20   {}  2
    f_run_at         M4   11    0.5   10   11  0
    f_run_above      M4   11    0.5   10.1 11  1
    tm2_space_at     TM2  6     5     60   {}  0
    tm2_space_below  TM2  6     4.99  60   {}  1
    tm2_width_at     TM2  5     4     60   {}  0
    tm2_width_above  TM2  5.1   4     60   {}  2
    tm2_run_at       TM2  6     4     50   60  0
    tm2_run_above    TM2  6     4     51   60  1
} {
    case ws_$name [list apply {{name where width gap run height want} {
        set gds [draw ws_$name top [pair $where $width $gap $run $height]]
        lassign [verdict $::wide $gds] count output
        # both lines wide: one space, seen from either side, is one violation
        if {$count != ($want > 0)} {
            error "expected [expr {$want > 0}] violations, got $count: $output"
        }
    }} $name $where $width $gap $run $height $want]
}

# A wide line drawn as two narrow rectangles side by side, or as two short
# pieces end to end, is one wide line over one run.
case ws_merged_line {
    flagged $wide [draw ws_side top {{box M2 0 0 0.25 5} {box M2 0.25 0 0.5 5} {box M2 0.7 0 0.9 5}}] 1 \
        {(0.500, 0.000) to (0.700, 5.000) um}
    flagged $wide [draw ws_ends top {{box M2 0 0 1 0.8} {box M2 0 0.8 1 1.6} {box M2 1.2 0 2.2 1.6}}] 1 \
        {over a run of 1.600 um}
    flagged $wide [draw ws_poly top {{poly M2 0 0 1 0 1 5 0.5 5 0.5 10 0 10} {box M2 1.2 0 1.4 5}}] 1 \
        {(1.000, 0.000) to (1.200, 5.000) um}
    flagged $wide [draw ws_path top {{path M2 1 0 0.5 0 0.5 5} {box M2 1.2 0 1.4 5}}] 1 \
        {(1.000, 0.000) to (1.200, 5.000) um}
}

# Lines along x, a slot in one wide line, a corner against a corner.
case ws_shapes {
    flagged $wide [draw ws_along_x top {{box M2 0 0 5 1} {box M2 0 1.2 5 2.2}}] 1 \
        {(0.000, 1.000) to (5.000, 1.200) um}
    flagged $wide [draw ws_slot top {{poly M2 0 0 2.2 0 2.2 5 1.2 5 1.2 1 1 1 1 5 0 5}}] 1 \
        {(1.000, 1.000) to (1.200, 5.000) um}
    clean $wide [draw ws_corner top {{box M2 0 0 5 5} {box M2 5.1 5.1 10 10}}]
}

# A wide line in a subcell turned by 90: its facing edge lands at y = 1.
case ws_placed {
    flagged $wide [draw ws_placed line {{box M2 0 -5 1 0}} top {{sref line 0 0 90} {box M2 0 1.2 5 2}}] 1 \
        {(0.000, 1.000) to (5.000, 1.200) um}
}

case ws_magic {
    flagged $wide [magic ws "load ws_metal2\ngds write ws.gds"] 1 {(1.000, 0.000) to (1.200, 5.000) um}
}

# ------------------------------------------------------------------------------
# A core-sized layout
# ------------------------------------------------------------------------------

# About 530 x 500 um: N+ cells, ties, and lines on every metal, about 6500
# shapes, with one N+ area out of reach (beyond the grid at x = 530) and one
# narrow space beside a wide Metal3 line.
case rules_core_size {
    set elements {}
    for {set i 0} {$i < 50} {incr i} {
        for {set j 0} {$j < 50} {incr j} {
            set x [expr {10 * $i}]
            set y [expr {10 * $j}]
            lappend elements [list box Activ $x $y [expr {$x + 3}] [expr {$y + 1}]]
            lappend elements [list box M1 $x $y [expr {$x + 0.3}] [expr {$y + 6}]]
            if {$i % 2 == 0 && $j % 2 == 0} {
                lappend elements {*}[tie [expr {$x + 5}] $y [expr {$x + 7}] [expr {$y + 1}]]
            }
        }
        foreach where {M2 M3 M4 M5} {
            lappend elements [list box $where [expr {10 * $i}] 0 [expr {10 * $i + 2}] 500]
        }
    }
    lappend elements {box M3 2.2 0 3 100} {box Activ 530 250 532 251}
    lappend elements {box TM2 0 0 30 500} {box TM2 40 0 70 500}
    set gds [draw core top $elements]
    foreach {script count} [list $lu_b 1 $wide 1] {
        set start [clock milliseconds]
        lassign [verdict $script $gds] found output
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        if {$found != $count} {
            error "[file tail $script]: expected $count violations, got $found: $output"
        }
        if {$seconds > 30} {
            error "[file tail $script] took $seconds s"
        }
    }
}

# ------------------------------------------------------------------------------
# make rules
# ------------------------------------------------------------------------------

proc make_rules {gds cell} {
    set status [catch {exec make -s -C $::root rules CORE_GDS=$gds CORE_CELL=$cell 2>@1} output]
    list $status $output
}

# The target fails on a core that is not drawn, passes a clean one and fails
# on a violation of either rule.
case rules_make_target {
    lassign [make_rules [file join $scratch absent.gds] top] status output
    if {!$status || ![string match "*the core is not drawn yet*" $output]} {
        error "a missing core gave: $output"
    }
    set good [list {box Activ 0 0 2 2} {*}[tie 3 0 5 2] {box M2 0 0 1 5}]
    lassign [make_rules [draw make_clean top $good] top] status output
    if {$status} {
        error "a clean core failed: $output"
    }
    foreach {name extra} {make_lu_b {{box Activ 40 0 42 2}} make_wide {{box M2 1.2 0 2.2 5}}} {
        lassign [make_rules [draw $name top [concat $good $extra]] top] status output
        if {!$status} {
            error "$name passed: $output"
        }
    }
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

set good [gds_bytes [list top [list {box Activ 0 0 2 2} {*}[tie 3 0 5 2] {box M2 0 0 1 5}]]]

foreach script [list $lu_b $wide] {
    set tag [file rootname [file tail $script]]

    case ${tag}_missing_file [list rejected {cannot read} $script [file join $scratch nothing.gds]]

    case ${tag}_no_arguments [list rejected {usage} $script]

    case ${tag}_empty_file [list rejected {empty} $script [spill [file join $scratch empty.gds] {}]]

    case ${tag}_truncated [list rejected {truncated} $script \
        [spill [file join $scratch cut_end.gds] [string range $good 0 end-4]]]

    case ${tag}_truncated_record [list rejected {truncated} $script \
        [spill [file join $scratch cut_mid.gds] [string range $good 0 [expr {[string length $good] / 2 + 1}]]]]

    # the record type of the first element (BOUNDARY) made unknown
    set at [expr {[string first [binary format Sc2 4 {8 0}] $good] + 2}]
    case ${tag}_garbled [list rejected {garbled} $script \
        [spill [file join $scratch garbled.gds] [string replace $good $at $at \x7f]]]

    case ${tag}_not_gds [list rejected {gds} $script \
        [spill [file join $scratch text.gds] "this is not a layout\n"]]

    case ${tag}_missing_cell [list rejected {no cell nocell} $script \
        [spill [file join $scratch good.gds] $good] nocell]

    # a cell with metal only, and one with Activ only
    set cell [expr {$script eq $lu_b ? "metal" : "active"}]
    case ${tag}_no_shapes [list rejected {no shapes} $script \
        [draw apart metal {{box M2 0 0 1 1}} active {{box Activ 0 0 1 1}}] $cell]

    case ${tag}_two_tops [list rejected {top cells} $script \
        [draw two_tops a {{box Activ 0 0 1 1}} b {{box M2 0 0 1 1}}]]

    case ${tag}_missing_subcell [list rejected {does not define} $script \
        [draw lost top {{box Activ 0 0 1 1} {box M2 0 0 1 1} {sref ghost 0 0}}]]

    case ${tag}_slanted [list rejected {not horizontal} $script \
        [draw slanted top {{poly Activ 0 0 2 0 2 2} {poly M2 0 0 2 0 2 2}}]]
}

exit [expr {$failures > 0}]
