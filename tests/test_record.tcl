# ==============================================================================
# test_record.tcl    Tests of the sweep record table
# ==============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set scratch   [file join $root build tests record]
set datafile  values.csv
set script    scripts/record.tcl

source [file join $root tests common.tcl]

# ------------------------------------------------------------------------------
# Procedures
# ------------------------------------------------------------------------------

# A run folder as signoff sim leaves it: spec/values.csv and one log a bench
# and corner.
proc sweep {name values logs} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder spec]
    set channel [open [file join $folder spec values.csv] w]
    puts -nonewline $channel $values
    close $channel
    foreach {path text} $logs {
        file mkdir [file dirname [file join $folder spec $path]]
        set channel [open [file join $folder spec $path] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc table {args} {
    lassign [run $::script {*}$args] status output
    if {$status} {
        error "exit $status: $output"
    }
    return $output
}

proc cell {output row column} {
    foreach line [split $output \n] {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[lindex $fields 1] eq $row} {
            return [lindex $fields [expr {$column + 1}]]
        }
    }
    error "no row $row in: $output"
}

set header "row,where,value,unit,netlist\n"
set good [sweep good "${header}s21_band,tt,10.13,dB,schematic\ns21_band,ss_hot,8.1,dB,schematic\nnf_band,tt,4.3,dB,schematic\n" {
    power/tt/run.log     "supply_ma = 12.1\npd_current_ua = 0.015\n"
    power/ss_hot/run.log "supply_ma = 10.6\npd_current_ua = 0.0026\n"
}]

# ------------------------------------------------------------------------------
# Known tables
# ------------------------------------------------------------------------------

case record_pivot {
    set output [table $good Title]
    if {[cell $output "s21_band (dB)" 1] ne "10.13" || [cell $output "s21_band (dB)" 2] ne "8.1"} {
        error "corners swapped or lost: $output"
    }
    if {[cell $output "nf_band (dB)" 2] ne "not run"} {
        error "a missing value must read 'not run': $output"
    }
}

case record_extracted_view {
    set folder [sweep extracted "${header}s21_band,tt,10.1,dB,configured\n" {}]
    set output [table $folder Title]
    if {![string match "*Netlist: extracted layout (configured).*" $output]} {
        error "view not named: $output"
    }
    if {![string match "*Netlist: schematic.*" [table $good Title]]} {
        error "schematic view renamed"
    }
}

case record_bench_figure {
    set output [table $good Title pd_current_ua]
    if {[cell $output pd_current_ua 1] ne "0.015" || [cell $output pd_current_ua 2] ne "0.0026"} {
        error "bench figure misplaced: $output"
    }
}

case record_swept_parameter {
    set folder [sweep swept "${header}s21_band,tt ll=2.3n,10.1,dB,schematic\n" {
        sp/tt_ll_2.3n/post.log "s21_3g1_db = 10.4\n"
    }]
    set output [table $folder Title s21_3g1_db]
    if {[cell $output s21_3g1_db 1] ne "10.4"} {
        error "swept folder not found: $output"
    }
}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

case record_missing_run {
    refused "no" $script [file join $scratch nothing] Title
}

case record_bad_header {
    refused "header" $script [sweep header "name,value\ns21_band,10\n" {}] Title
}

case record_garbled_value {
    refused "not a number" $script [sweep garbled "${header}s21_band,tt,1O.1,dB,schematic\n" {}] Title
}

case record_short_line {
    refused "fields" $script [sweep short "${header}s21_band,tt,10.1\n" {}] Title
}

case record_empty {
    refused "no row" $script [sweep empty $header {}] Title
}

case record_figure_not_printed {
    refused "no supply_mw" $script $good Title supply_mw
}

exit [expr {$failures > 0}]
