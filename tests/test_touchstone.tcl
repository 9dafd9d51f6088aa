# ==============================================================================
# test_touchstone.tcl    Tests of the Touchstone converter
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests touchstone]
set datafile  sp.dat
set script    scripts/touchstone.tcl

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

set labels {-corner ss_hot -netlist "extracted core" -command "make touchstone"}

# Converts folder/sp.dat and returns the lines of the Touchstone file.
proc convert {folder} {
    set output [file join $folder lna.s2p]
    lassign [run $::script {*}$::labels [file join $folder sp.dat] $output] status text
    if {$status} {
        error "exit $status: $text"
    }
    split [string trim [slurp $output]] \n
}

proc data_lines {lines} {
    lmap line $lines {
        if {[string match {[#!]*} $line]} continue
        regexp -all -inline {\S+} $line
    }
}

# ------------------------------------------------------------------------------
# Known two-port
# ------------------------------------------------------------------------------

# Every number differs, and S21 is 600 times S12, so a swap of any two
# parameters or of real and imaginary parts shows.
set known {
    {0.1   1.1000000000e-01 -2.2000000000e-01  3.3000000000e+00 -4.4000000000e+00
           5.5000000000e-03  6.6000000000e-03 -7.7000000000e-01  8.8000000000e-02}
    {3.1  -1.2000000000e-01  2.3000000000e-01 -3.4000000000e+00  4.5000000000e+00
          -5.6000000000e-03 -6.7000000000e-03  7.8000000000e-01 -8.9000000000e-02}
    {10.6  1.3000000000e-01  2.4000000000e-01  3.5000000000e+00  4.6000000000e+00
           5.7000000000e-03  6.8000000000e-03  7.9000000000e-01  9.0000000000e-02}
}
set twoport [slurp [file join $cases touchstone_twoport.dat]]

proc same_rows {got want} {
    if {[llength $got] != [llength $want]} {
        error "[llength $got] data lines, expected [llength $want]"
    }
    foreach row $got expected $want {
        set expected [string trim [regsub -all {\s+} $expected " "]]
        if {$row ne $expected} {
            error "line '$row', expected '$expected'"
        }
    }
}

case touchstone_known_twoport {
    set lines [convert [place known $twoport]]
    if {[lindex $lines 0] ne "# GHz S RI R 50"} {
        error "first line '[lindex $lines 0]' is not the option line"
    }
    set comment [lindex $lines 1]
    foreach word {ss_hot "extracted core" "make touchstone"} {
        if {![string match "!*$word*" $comment]} {
            error "comment line '$comment' does not name '$word'"
        }
    }
    same_rows [data_lines $lines] $known
}

# The same numbers with the columns in reverse order must give the same file.
case touchstone_columns_by_name {
    set reversed {}
    foreach line [split [string trim $twoport \n] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set pairs [lreverse [lmap {a b} [lrange $fields 1 end] {list $a $b}]]
        lappend reversed " [join [concat [lindex $fields 0] {*}$pairs] {  }]"
    }
    same_rows [data_lines [convert [place reversed [join $reversed \n]]]] $known
}

# Series 50 ohm, then 50 ohm shunt: S11 = 0.2, S21 = S12 = 0.4, S22 = -0.2,
# over 300 points from 0.1 to 30 GHz.
case touchstone_lpad_ngspice {
    set folder [file join $scratch lpad]
    simulate [file join $cases lpad_sp.cir] $folder
    set rows [data_lines [convert $folder]]
    if {[llength $rows] != 300} {
        error "[llength $rows] data lines, expected 300"
    }
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        lassign $row f r11 i11 r21 i21 r12 i12 r22 i22
        foreach {name got want} [list S11 $r11 0.2 S21 $r21 0.4 S12 $r12 0.4 S22 $r22 -0.2] {
            if {!(abs($got - $want) < 1e-6)} {
                error "$name at $f GHz is $got, expected $want"
            }
        }
    }
    if {[lindex $rows 0 0] != 0.1 || [lindex $rows end 0] != 30} {
        error "frequencies [lindex $rows 0 0] to [lindex $rows end 0] GHz, expected 0.1 to 30"
    }
}

# ------------------------------------------------------------------------------
# Noise parameter block
# ------------------------------------------------------------------------------

# Every column differs, so a swap shows, and the angles have both signs.
set noise_table {frequency  nfmin_db  gamma_mag  gamma_deg  rn_norm
3.1000000000e+09  2.500000  0.150000  105.0000  0.400000
6.5000000000e+09  2.400000  0.060000  -171.0000  0.250000
}
set noise_labels {-noise_command "signoff sim noise_source"}

# Writes the noise table beside sp.dat and converts both.
proc convert_noise {name table args} {
    set folder [place $name $::twoport]
    set noise [file join $folder noise.dat]
    set channel [open $noise w]
    puts -nonewline $channel $table
    close $channel
    set output [file join $folder lna.s2p]
    lassign [run $::script {*}$::labels -noise $noise {*}$args [file join $folder sp.dat] $output] status text
    list $status $text $output
}

case touchstone_noise_block {
    lassign [convert_noise noise_block $noise_table {*}$noise_labels] status text output
    if {$status} {
        error "exit $status: $text"
    }
    set lines [split [string trim [slurp $output]] \n]
    set rows [data_lines $lines]
    same_rows [lrange $rows 0 2] $known
    set want {{3.1 2.500000 0.150000 105.0000 0.400000} {6.5 2.400000 0.060000 -171.0000 0.250000}}
    same_rows [lrange $rows 3 end] $want
    if {![string match "!*signoff sim noise_source*" [lsearch -inline -glob $lines {!*Noise*}]]} {
        error "no comment line names the noise runs"
    }
}

# A reader takes the first frequency that is not above the one before it as
# the start of the noise block, so the block must start below the last
# S-parameter frequency.
case touchstone_noise_not_below {
    set table [string map {3.1000000000e+09 1.0600000000e+10 6.5000000000e+09 1.1000000000e+10} $noise_table]
    lassign [convert_noise noise_not_below $table {*}$noise_labels] status text output
    if {$status == 0 || ![string match "*not below the last S-parameter*" $text] || [file exists $output]} {
        error "exit $status, file [file exists $output]: $text"
    }
}

foreach {name pattern table arguments} [list \
    touchstone_noise_garbled  {not a finite number} [string map {0.400000 O.400000} $noise_table] $noise_labels \
    touchstone_noise_column   {no column rn_norm}   [string map {rn_norm rn_50} $noise_table]         $noise_labels \
    touchstone_noise_command  {-noise_command is required} $noise_table {}] {
    case $name {
        lassign [convert_noise $name $table {*}$arguments] status text output
        if {$status == 0 || ![string match "*$pattern*" $text] || [file exists $output]} {
            error "exit $status, file [file exists $output]: $text"
        }
    }
}

case touchstone_noise_missing {
    set folder [place noise_missing $twoport]
    refused {cannot read} $script {*}$labels -noise [file join $folder noise.dat] {*}$noise_labels \
        [file join $folder sp.dat] [file join $folder lna.s2p]
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

set lines [split [string trim $twoport \n] \n]

# A refused input must leave no Touchstone file behind.
proc refused_whole {name pattern text} {
    set folder [place $name $text]
    refused $pattern $::script {*}$::labels [file join $folder sp.dat] [file join $folder lna.s2p]
    if {[glob -nocomplain -directory $folder *.s2p*] ne {}} {
        error "a file was written: [glob -directory $folder *.s2p*]"
    }
}

case touchstone_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script {*}$labels [file join $scratch empty sp.dat] [file join $scratch empty lna.s2p]
}

case touchstone_garbled_line {
    refused_whole garbled {not a finite number} \
        [join [lreplace $lines 2 2 [string map {4.5000000000e+00 4.5O00000000e+00} [lindex $lines 2]]] \n]
}

case touchstone_ragged_line {
    set row [regexp -all -inline {\S+} [lindex $lines 3]]
    refused_whole ragged {8 fields} [join [lreplace $lines 3 3 [join [lrange $row 0 end-1]]] \n]
}

case touchstone_missing_column {
    set text {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        append text [join [lreplace $fields 5 6] {  }] \n
    }
    refused_whole missing_column {no column S_1_2} $text
}

case touchstone_real_column {
    set text {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        append text [join [lreplace $fields 4 4] {  }] \n
    }
    refused_whole real_column {S_2_1 is real} $text
}

case touchstone_no_corner {
    set folder [place no_corner $twoport]
    refused {-corner is required} $script -netlist x -command y \
        [file join $folder sp.dat] [file join $folder lna.s2p]
}

exit [expr {$failures > 0}]
