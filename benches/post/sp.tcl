# ==============================================================================
# sp.tcl    S-parameter figures from sp.dat
# ==============================================================================
#
# Usage: tclsh benches/post/sp.tcl ?DIR?

source [file join [file dirname [info script]] rf.tcl]

set band_low    3.1e9
set band_high  10.6e9
set wide_low    0.1e9
set wide_high  30.0e9

rf::main {
    set data [rf::load [file join [rf::directory $argv] sp.dat]]
    set frequency [rf::scale $data frequency]
    foreach name {S_1_1 S_2_1 S_1_2 S_2_2} {
        set column($name) [rf::column $data $name complex]
    }

    # per point
    foreach f $frequency s11 $column(S_1_1) s21 $column(S_2_1) \
            s12 $column(S_1_2) s22 $column(S_2_2) {
        set mag11 [rf::cabs $s11]
        set mag22 [rf::cabs $s22]
        set loop [rf::cabs [rf::cmul $s12 $s21]]
        if {$loop == 0} {
            rf::fail "S12 S21 is zero at $f Hz, so K is undefined"
        }
        set delta [rf::csub [rf::cmul $s11 $s22] [rf::cmul $s12 $s21]]
        set mag_delta [rf::cabs $delta]

        lappend s21_db [rf::db20 [rf::cabs $s21]]
        lappend s11_db [rf::db20 $mag11]
        lappend s22_db [rf::db20 $mag22]
        lappend rollett [expr {(1 - $mag11**2 - $mag22**2 + $mag_delta**2) / (2 * $loop)}]
        lappend determinant $mag_delta
        set mismatch [rf::cabs [rf::csub $s22 [rf::cmul $delta [rf::conj $s11]]]]
        lappend mu [expr {(1 - $mag11**2) / ($mismatch + $loop)}]
    }

    # band
    lassign [rf::worst $frequency $s21_db $band_low $band_high min] s21_min s21_where
    rf::emit s21_min_db       $s21_min
    rf::emit s21_min_freq_ghz [expr {$s21_where / 1e9}]
    rf::emit s11_max_db       [lindex [rf::worst $frequency $s11_db $band_low $band_high max] 0]
    rf::emit s22_max_db       [lindex [rf::worst $frequency $s22_db $band_low $band_high max] 0]

    # stability
    lassign [rf::worst $frequency $rollett $wide_low $wide_high min] k_min k_where
    rf::emit k_min            $k_min
    rf::emit k_min_freq_ghz   [expr {$k_where / 1e9}]
    rf::emit delta_max        [lindex [rf::worst $frequency $determinant $wide_low $wide_high max] 0]
    rf::emit mu_min           [lindex [rf::worst $frequency $mu $wide_low $wide_high min] 0]

    # datasheet points
    rf::emit s21_3g1_db       [rf::at $frequency $s21_db 3.1e9]
    rf::emit s21_6g5_db       [rf::at $frequency $s21_db 6.5e9]
    rf::emit s21_10g6_db      [rf::at $frequency $s21_db 10.6e9]
}
