# ==============================================================================
# test_noise.tcl    Tests of the noise figure post script
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests noise]
set datafile  noise.dat
set script    benches/post/noise.tcl
set boltzmann 1.380649e-23

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

# Rows of a network with a given NF (dB) at each frequency, power gain 0.25
# and a 50 ohm source at 27 C. M1 makes 3/4 of F - 1 and RL the rest. The
# column onoise_m.xdut.xm1_id repeats M1 as a part and must not count.
proc synthetic {frequencies profile} {
    set k $::boltzmann
    set rs 50.0
    set celsius 27.0
    set gain 0.25
    set names {frequency inoise_spectrum onoise_spectrum source_temp source_res \
               onoise_m.xdut.xm1 onoise_m.xdut.xm1_id onoise_rl onoise_rsrc}
    set text " [join [lmap name $names {format %-15s $name}]]\n"
    foreach f $frequencies nf $profile {
        set excess [expr {4 * $k * 290 * $rs * (10 ** ($nf / 10.0) - 1)}]
        set own [expr {4 * $k * ($celsius + 273.15) * $rs}]
        set m1 [expr {sqrt($gain * 0.75 * $excess)}]
        set values [list $f [expr {sqrt($excess + $own)}] [expr {sqrt($gain * ($excess + $own))}] \
                    $celsius $rs $m1 $m1 [expr {sqrt($gain * 0.25 * $excess)}] [expr {sqrt($gain * $own)}]]
        append text " [join [lmap value $values {format %15.8e $value}]]\n"
    }
    return $text
}

# Appends name and value pairs as columns, each with its one value in every row.
proc add_columns {text columns} {
    set lines [split [string trim $text \n] \n]
    set header [lindex $lines 0]
    set rows [lrange $lines 1 end]
    foreach {name value} $columns {
        append header " $name"
        set rows [lmap row $rows {string cat $row " $value"}]
    }
    join [linsert $rows 0 $header] \n
}

proc drop_column {text name} {
    set lines [split [string trim $text \n] \n]
    set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $name]
    join [lmap line $lines {join [lreplace [regexp -all -inline {\S+} $line] $index $index]}] \n
}

# ------------------------------------------------------------------------------
# Matched attenuator from ngspice
# ------------------------------------------------------------------------------

# A matched attenuator of available loss L at T kelvin has F = 1 + (L - 1) T / 290.
# The pi pad of 150, 37.5 and 150 ohm has L = 4 (6.02 dB), so NF is 6.73 dB at
# 85 C and 5.33 dB at -40 C. Every one of its resistors adds noise, and their
# shares make up all of F - 1 because the 290 K correction takes out the
# source's own excess.
foreach {name celsius} {noise_attenuator_85c 85 noise_attenuator_m40c -40} {
    case $name {
        set folder [file join $scratch $name]
        simulate [file join $cases attenuator_noise.cir] $folder $celsius
        set factor [expr {1 + 3 * ($celsius + 273.15) / 290}]
        set result [figures $script $folder]
        foreach figure {nf_max_db nf_3g1_db nf_6g5_db nf_10g6_db} {
            expect $result $figure [expr {10 * log10($factor)}] 0.05
        }
        foreach tag {3g1 10g6} {
            foreach resistor {r_xatt_r1 r_xatt_r2 r_xatt_r3} {
                if {![dict exists $result share_${tag}_$resistor] || [dict get $result share_${tag}_$resistor] <= 0} {
                    error "share_${tag}_$resistor missing or not positive"
                }
            }
            expect $result share_${tag}_sum [expr {$factor - 1}] [expr {0.02 * ($factor - 1)}]
            foreach figure [dict keys $result share_${tag}_*] {
                if {[string match *rsrc* $figure] || [string match *thermal* $figure] || [string match *1overf* $figure]} {
                    error "$figure should not be printed"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Worst point at either end
# ------------------------------------------------------------------------------

# The same NF rows in opposite order, worse (9 dB) outside the band.
set frequencies {2e9 3.1e9 5e9 6.5e9 8e9 10.6e9 12e9}
set rising      {9.0 3.5 3.0 2.5 2.8 4.0 9.0}
foreach {name profile edge_low edge_high} [list \
    noise_worst_high $rising 3.5 4.0 \
    noise_worst_low [lreverse $rising] 4.0 3.5] {
    case $name {
        set result [figures $script [place $name [synthetic $frequencies $profile]]]
        expect $result nf_max_db  4.0 1e-4
        expect $result nf_3g1_db  $edge_low 1e-4
        expect $result nf_10g6_db $edge_high 1e-4
        expect $result nf_6g5_db  2.5 1e-4
        foreach {tag nf} [list 3g1 $edge_low 10g6 $edge_high] {
            set excess [expr {10 ** ($nf / 10.0) - 1}]
            expect $result share_${tag}_m_xdut_xm1 [expr {0.75 * $excess}] 1e-4
            expect $result share_${tag}_rl         [expr {0.25 * $excess}] 1e-4
            expect $result share_${tag}_sum        $excess 1e-4
        }
    }
}

# As "wrdata all" writes it: the scale again as a column, and an OSDI part
# whose name holds spaces, which must join the word before it and not count.
case noise_spaced_names {
    set lines [split [string trim [synthetic $frequencies $rising] \n] \n]
    set text " frequency [lindex $lines 0] onoise_rl_body 1/f noise\n"
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        append text " [lindex $fields 0] $line 1.0e-9\n"
    }
    set result [figures $script [place noise_spaced_names $text]]
    expect $result nf_max_db 4.0 1e-4
    expect $result share_10g6_sum [expr {10 ** 0.4 - 1}] 1e-4
    if {[llength [dict keys $result *body*]] > 0} {
        error "a part with a spaced name was counted"
    }
}

# Parts in the extracted core's form, one of them ahead of its device, and
# names that share a start with a device without extending it by an
# underscore. Each part carries 1 nV/sqrt(Hz), a share near 5, which would
# show in the sum.
case noise_part_names {
    set text [add_columns [synthetic $frequencies $rising] {
        onoise_n.xdut.xcore.x12.nsg13_lv_nmos_flicker 1e-9
        onoise_n.xdut.xcore.x12.nsg13_lv_nmos         0.0
        onoise_n.xdut.xcore.x12.nsg13_lv_nmos_idid    1e-9
        onoise_m.xdut.xm1_id_edge                     1e-9
        onoise_rl_thermal                             1e-9
        onoise_rl2                                    0.0
        onoise_r_bias                                 0.0
    }]
    set result [figures $script [place noise_part_names $text]]
    expect $result share_10g6_sum [expr {10 ** 0.4 - 1}] 1e-4
    set want {m_xdut_xm1 n_xdut_xcore_x12_nsg13_lv_nmos r_bias rl rl2 sum}
    set got [lsort [lmap figure [dict keys $result share_3g1_*] {string range $figure 10 end}]]
    if {$got ne $want} {
        error "devices $got, expected $want"
    }
}

# A value that overflows must be refused, and a large finite one in a part
# must not change a figure.
case noise_overflow {
    refused {not a finite number} $script \
        [place overflow [add_columns [synthetic $frequencies $rising] {onoise_rl_thermal 1.0e+999}]]
}

case noise_large_exponent {
    set result [figures $script [place large_exponent [add_columns [synthetic $frequencies $rising] {onoise_rl_thermal 1.0e+200}]]]
    expect $result nf_max_db 4.0 1e-4
    expect $result share_10g6_sum [expr {10 ** 0.4 - 1}] 1e-4
}

case noise_signoff_dir {
    set ::env(SIGNOFF_DIR) [place signoff_dir [synthetic $frequencies $rising]]
    set result [figures $script]
    unset ::env(SIGNOFF_DIR)
    expect $result nf_max_db 4.0 1e-4
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

set good [synthetic $frequencies $rising]

case noise_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script [file join $scratch empty]
}

case noise_missing_column {
    refused {no column source_temp} $script [place missing_column [drop_column $good source_temp]]
}

case noise_garbled_number {
    set lines [split $good \n]
    set text [join [lreplace $lines 2 2 [regsub {2\.70000000e\+01} [lindex $lines 2] 2.7000000Oe+01]] \n]
    refused {not a finite number} $script [place garbled $text]
}

case noise_ragged_row {
    set lines [split [string trim $good \n] \n]
    set text [join [lreplace $lines 3 3 [join [lrange [regexp -all -inline {\S+} [lindex $lines 3]] 0 end-1]]] \n]
    refused {fields} $script [place ragged $text]
}

case noise_band_not_covered {
    set lines [split [string trim $good \n] \n]
    refused {do not cover} $script [place band_short [join [lreplace $lines 1 2] \n]]
}

case noise_no_devices {
    set text $good
    foreach name {onoise_m.xdut.xm1 onoise_m.xdut.xm1_id onoise_rl onoise_rsrc} {
        set text [drop_column $text $name]
    }
    refused {no onoise_ device columns} $script [place no_devices $text]
}

case noise_wrong_source {
    refused {onoise_rs } $script -source rs [place wrong_source $good]
}

# source_temp says 85 C while the resistor was simulated at 27 C.
case noise_source_temperature {
    refused {onoise_rsrc} $script [place hot_label [regsub -all {2\.70000000e\+01} $good 8.50000000e+01]]
}

exit [expr {$failures > 0}]
