# ==============================================================================
# test_sp.tcl    Tests of the S-parameter post script
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set cases     [file join $root tests cases]
set scratch   [file join $root build tests sp]
set datafile  sp.dat
set script    benches/post/sp.tcl

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

source [file join $root tests common.tcl]

proc db {x} {
    expr {20 * log10($x)}
}

# ------------------------------------------------------------------------------
# Known two-ports from ngspice
# ------------------------------------------------------------------------------

# Matched attenuator of loss L: S21 = a = 10^(-L/20), S11 = S22 = 0,
# so K = (1 + a^4) / (2 a^2), |D| = a^2 and mu = 1 / a^2.
case sp_attenuator_ngspice {
    set folder [file join $scratch attenuator]
    simulate [file join $cases attenuator_sp.cir] $folder
    set a [expr {10 ** (-6.0206 / 20)}]
    set result [figures $script $folder]
    expect $result k_min       [expr {(1 + $a**4) / (2 * $a**2)}] 1e-3
    expect $result delta_max   [expr {$a**2}] 1e-4
    expect $result mu_min      [expr {1 / $a**2}] 1e-3
    expect $result s21_min_db  -6.0206 1e-3
    expect $result s21_6g5_db  -6.0206 1e-3
    if {[dict get $result s11_max_db] > -100 || [dict get $result s22_max_db] > -100} {
        error "a matched attenuator reads S11 [dict get $result s11_max_db] dB"
    }
}

# Series 50 ohm, then 50 ohm shunt at port 2. Normalised ABCD is
# [2 1; 1 1], sum 5, so S11 = 1/5, S22 = -1/5, S21 = S12 = 2/5,
# D = -1/25 - 4/25 = -1/5, K = (1 - 1/25 - 1/25 + 1/25) / (8/25) = 3,
# mu = (24/25) / (|-1/5 + 1/25| + 4/25) = 3.
case sp_lpad_ngspice {
    set folder [file join $scratch lpad]
    simulate [file join $cases lpad_sp.cir] $folder
    set result [figures $script $folder]
    expect $result k_min       3.0 1e-3
    expect $result delta_max   0.2 1e-4
    expect $result mu_min      3.0 1e-3
    expect $result s21_min_db  [db 0.4] 1e-3
    expect $result s11_max_db  [db 0.2] 1e-3
    expect $result s22_max_db  [db 0.2] 1e-3
}

# Series 50 + j50 ohm, z = 1 + j: S11 = S22 = z / (z + 2) = 0.4 + 0.2j,
# S21 = S12 = 2 / (z + 2) = 0.6 - 0.2j, D = -0.2 + 0.4j. Any lone series
# element gives K = 1. D conj(S11) = 0.2j, so mu = 0.8 / (0.4 + 0.4) = 1;
# without the conjugate it would read 0.83.
case sp_series_complex {
    set folder [place series [slurp [file join $cases sp_series_rl.dat]]]
    set result [figures $script $folder]
    expect $result k_min       1.0 1e-4
    expect $result mu_min      1.0 1e-4
    expect $result delta_max   [expr {sqrt(0.2)}] 1e-4
    expect $result s21_min_db  [expr {10 * log10(0.4)}] 1e-3
    expect $result s11_max_db  [expr {10 * log10(0.2)}] 1e-3
}

# ------------------------------------------------------------------------------
# Worst point at either end
# ------------------------------------------------------------------------------

# Both files hold the same rows in opposite order, with worse values at 2 and
# 12 GHz (outside the band). In band, S21 is least at 0.3 and S11, S22 are
# greatest at 0.35 and 0.4. K is least at the matched row with S21 = 0.9,
# |D| greatest there (0.81), and mu least at the 2 and 12 GHz rows:
# 0.19 / (|0.9 - 0.8075 x 0.9| + 0.0025) = 1.0811.
foreach {name file s21_at k_at edge_low edge_high} {
    sp_worst_low   sp_edges_low.dat   3.1   0.1  0.3  0.55
    sp_worst_high  sp_edges_high.dat  10.6  30   0.55 0.3
} {
    case $name {
        set folder [place $name [slurp [file join $cases $file]]]
        set result [figures $script $folder]
        expect $result s21_min_db       [db 0.3] 1e-3
        expect $result s21_min_freq_ghz $s21_at 1e-6
        expect $result s11_max_db       [db 0.35] 1e-3
        expect $result s22_max_db       [db 0.4] 1e-3
        expect $result k_min            [expr {(1 + 0.9**4) / (2 * 0.9**2)}] 1e-4
        expect $result k_min_freq_ghz   $k_at 1e-6
        expect $result delta_max        0.81 1e-4
        expect $result mu_min           1.08108 1e-4
        expect $result s21_3g1_db       [db $edge_low] 1e-3
        expect $result s21_10g6_db      [db $edge_high] 1e-3
        expect $result s21_6g5_db       [expr {([db 0.5] + [db 0.6]) / 2}] 1e-3
    }
}

# Band edges between grid points: S21 falls from 0.6 to 0.2 across 10.6 GHz
# and S11 from 0.8 to 0.2 across 3.1 GHz, so both worst values lie on the
# edges, at the mean of their neighbours in dB.
case sp_worst_between_points {
    set folder [place between [slurp [file join $cases sp_edges_between.dat]]]
    set result [figures $script $folder]
    expect $result s21_min_db       [expr {([db 0.6] + [db 0.2]) / 2}] 1e-3
    expect $result s21_min_freq_ghz 10.6 1e-6
    expect $result s11_max_db       [expr {([db 0.8] + [db 0.2]) / 2}] 1e-3
    expect $result s22_max_db       [db 0.1] 1e-3
}

case sp_signoff_dir {
    set ::env(SIGNOFF_DIR) [place signoff_dir [slurp [file join $cases sp_edges_low.dat]]]
    set result [figures $script]
    unset ::env(SIGNOFF_DIR)
    expect $result s21_min_db [db 0.3] 1e-3
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

set good [slurp [file join $cases sp_edges_low.dat]]
set lines [split [string trim $good \n] \n]

case sp_missing_file {
    file mkdir [file join $scratch empty]
    refused {cannot read} $script [file join $scratch empty]
}

case sp_missing_column {
    set text {}
    foreach line $lines {
        append text [join [lrange [regexp -all -inline {\S+} $line] 0 end-2]] \n
    }
    refused {no column S_2_2} $script [place missing_column $text]
}

case sp_real_column {
    set header [regsub {S_2_1\s+S_2_1} [lindex $lines 0] S_2_1]
    set text [join [concat [list $header] [lmap line [lrange $lines 1 end] {
        join [lreplace [regexp -all -inline {\S+} $line] 4 4]
    }]] \n]
    refused {S_2_1 is real} $script [place real_column $text]
}

case sp_garbled_number {
    set text [join [lreplace $lines 4 4 [regsub {1\.00000000e-01} [lindex $lines 4] 1.0e-0x]] \n]
    refused {not a finite number} $script [place garbled $text]
}

case sp_ragged_row {
    set row [regexp -all -inline {\S+} [lindex $lines 3]]
    set text [join [lreplace $lines 3 3 [join [lrange $row 0 end-1]]] \n]
    refused {8 fields} $script [place ragged $text]
}

case sp_band_not_covered {
    set text [join [concat [list [lindex $lines 0]] [lrange $lines 4 end]] \n]
    refused {do not cover 3.1e+09} $script [place band_short $text]
}

case sp_wide_not_covered {
    refused {do not cover 1e+08 to 3e+10} $script [place wide_short [join [lrange $lines 0 end-1] \n]]
}

# The window's start may be missed by less than 0.1%, not by more.
case sp_coverage_tolerance {
    set row [lindex $lines 1]
    set near [join [lreplace $lines 1 1 [regsub {1\.00000000e\+08} $row 1.00050000e+08]] \n]
    figures $script [place near_start $near]
    set far [join [lreplace $lines 1 1 [regsub {1\.00000000e\+08} $row 1.00200000e+08]] \n]
    refused {do not cover} $script [place far_start $far]
}

# The reader keeps its row pattern across calls, so a script that reads
# several wide files (scripts/plots.tcl, noise.dat of the extracted core)
# gets the same columns from each.
case rf_load_twice {
    source [file join $::root benches post rf.tcl]
    set names [list frequency]
    for {set index 0} {$index < 4000} {incr index} {
        lappend names onoise_device$index
    }
    set rows [list [join $names " "]]
    foreach frequency {1e9 2e9} {
        lappend rows [join [lrepeat 4001 $frequency] " "]
    }
    set folder [file join $::scratch wide]
    file mkdir $folder
    set channel [open [file join $folder wide.dat] w]
    puts $channel [join $rows \n]
    close $channel
    set first [rf::load [file join $folder wide.dat]]
    set second [rf::load [file join $folder wide.dat]]
    if {[rf::column $first onoise_device3999] ne [rf::column $second onoise_device3999]} {
        error "the second read differs from the first"
    }
}

exit [expr {$failures > 0}]
