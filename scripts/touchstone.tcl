# ==============================================================================
# touchstone.tcl    Touchstone file from an sp bench run
# ==============================================================================
#
# Usage: tclsh scripts/touchstone.tcl -corner NAME -netlist TEXT -command TEXT
#                                     ?-noise FILE -noise_command TEXT?
#                                     SP_DAT S2P
#
# SP_DAT is the sp.dat of one run of benches/sp.sp. S2P is written in
# Touchstone 1.1, frequency in GHz and real and imaginary parts against 50 ohm.
# FILE is a noise parameter table from scripts/noise_parameters.tcl, written
# after the S-parameters as the noise parameter block.

source [file join [file dirname [info script]] .. benches post rf.tcl]

rf::main {
    set defaults [dict create -corner {} -netlist {} -command {} -noise {} -noise_command {}]
    lassign [rf::options $defaults $argv] option arguments
    set noise [dict get $option -noise]
    if {$noise eq {} && [dict get $option -noise_command] ne {}} {
        rf::fail "-noise_command needs -noise"
    }
    dict for {key value} $option {
        if {$key in {-noise -noise_command} && $noise eq {}} {
            continue
        }
        if {[string trim $value] eq {}} {
            rf::fail "$key is required"
        }
        if {[string match *\n* $value]} {
            rf::fail "$key must be one line"
        }
    }
    if {[llength $arguments] != 2} {
        rf::fail "expected SP_DAT and S2P, got: $arguments"
    }
    lassign $arguments input output

    set data [rf::load $input]
    set frequency [rf::scale $data frequency]
    foreach name {S_1_1 S_2_1 S_1_2 S_2_2} {
        set column($name) [rf::column $data $name complex]
    }

    # Two-port data lines hold S11, S21, S12, S22 in that order. The numbers
    # are copied as ngspice wrote them, so nothing is rounded.
    set lines [list "# GHz S RI R 50"]
    lappend lines [format "! Corner %s on the %s, from: %s" \
        [dict get $option -corner] [dict get $option -netlist] [dict get $option -command]]
    foreach f $frequency s11 $column(S_1_1) s21 $column(S_2_1) \
            s12 $column(S_1_2) s22 $column(S_2_2) {
        lappend lines [join [list [format %.10g [expr {$f / 1e9}]] {*}$s11 {*}$s21 {*}$s12 {*}$s22] " "]
    }

    # noise parameter block
    # Touchstone 1.1 tells the noise block from the S-parameters only by its
    # first frequency, which must lie below the last S-parameter frequency.
    if {$noise ne {}} {
        set table [rf::load $noise]
        set noise_frequency [rf::scale $table frequency]
        if {!([lindex $noise_frequency 0] < [lindex $frequency end])} {
            rf::fail [format "noise data start at %g Hz, not below the last S-parameter frequency %g Hz" \
                [lindex $noise_frequency 0] [lindex $frequency end]]
        }
        lappend lines [format "! Noise parameters fitted by scripts/noise_parameters.tcl, from: %s" \
            [dict get $option -noise_command]]
        lappend lines "! GHz, NFmin dB, |Gamma_opt|, angle of Gamma_opt in degrees, Rn / 50 ohm"
        foreach f $noise_frequency nfmin [rf::column $table nfmin_db] magnitude [rf::column $table gamma_mag] \
                angle [rf::column $table gamma_deg] rn [rf::column $table rn_norm] {
            lappend lines [join [list [format %.10g [expr {$f / 1e9}]] $nfmin $magnitude $angle $rn] " "]
        }
    }

    # written whole or not at all
    set scratch $output.tmp
    set channel [open $scratch w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $scratch $output
}
