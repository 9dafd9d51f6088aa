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

# A mismatch run at ss_hot: the nominal run and one sample a list of
# S21, NF, S22 and power. S21, NF and power go in values.csv, S22 in the sp
# post log of each run.
proc mismatch {name nominal samples} {
    lassign $nominal s21 nf s22 power
    set values "row,where,value,unit,netlist\n"
    append values "s21_band,ss_hot,$s21,dB,configured\nnf_band,ss_hot,$nf,dB,configured\n"
    append values "power_tt,ss_hot,$power,mW,configured\n"
    set logs [list sp/ss_hot/post.log "s21_min_db = $s21\ns22_max_db = $s22\n"]
    set number 0
    foreach sample $samples {
        lassign $sample s21 nf s22 power
        incr number
        append values "s21_mismatch,ss_hot sample $number,$s21,dB,configured\n"
        append values "nf_mismatch,ss_hot sample $number,$nf,dB,configured\n"
        append values "power_mismatch,ss_hot sample $number,$power,mW,configured\n"
        lappend logs sp/ss_hot_sample_$number/post.log "s21_min_db = $s21\ns22_max_db = $s22\n"
    }
    sweep $name $values $logs
}

# The row of a figure in the worst table, as {side value sample}.
proc worst {output figure} {
    set table [lindex [regexp -inline {\| Figure \| Worst \|[^#]*} $output] 0]
    foreach line [split $table \n] {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[lindex $fields 1] eq $figure} {
            return [lrange $fields 2 4]
        }
    }
    error "no worst line for $figure in: $output"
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
# Mismatch samples
# ------------------------------------------------------------------------------

# The nominal run lies beyond every sample, and each figure has its least and
# its greatest in different samples, so a swapped side, a wrong sample or a
# nominal run taken as a sample each give another answer.
set nominal {7.90 4.90 -9.20 12.5}
set forward {
    {8.10 4.60 -9.60 11.9}
    {8.30 4.65 -9.70 10.2}
    {8.20 4.70 -9.50 10.8}
}
set first [mismatch first $nominal $forward]
set last  [mismatch last $nominal [lreverse $forward]]
set sides [list -worst s21_mismatch=least,nf_mismatch=greatest,s22_max_db=greatest,power_mismatch=greatest]

case record_samples_table {
    set output [table {*}$sides -samples 3 $first Title]
    if {[cell $output "ss_hot sample 2" 1] ne "8.3" || [cell $output "ss_hot sample 2" 2] ne "4.65" ||
        [cell $output "ss_hot sample 2" 3] ne "-9.7" || [cell $output "ss_hot sample 2" 4] ne "10.2"} {
        error "sample 2 misplaced: $output"
    }
    if {[cell $output "ss_hot sample 3" 3] ne "-9.5"} {
        error "S22 of sample 3 misplaced: $output"
    }
    if {[cell $output "s21_band (dB)" 1] ne "7.9" || [cell $output s22_max_db 1] ne "-9.2"} {
        error "nominal run misplaced: $output"
    }
    if {[string match "*| s21_mismatch (dB) | not run*" $output]} {
        error "a row of the samples alone in the nominal table: $output"
    }
}

# The worst sample of each figure in a record, against a list of figure,
# side, value and sample.
proc expect_worst {output wants} {
    foreach {figure want} $wants {
        if {[worst $output $figure] ne $want} {
            error "$figure: [worst $output $figure], not $want"
        }
    }
}

case record_worst_in_first_sample {
    expect_worst [table {*}$sides $first Title] {
        "s21_mismatch (dB)"   {least 8.1 {ss_hot sample 1}}
        "nf_mismatch (dB)"    {greatest 4.7 {ss_hot sample 3}}
        s22_max_db            {greatest -9.5 {ss_hot sample 3}}
        "power_mismatch (mW)" {greatest 11.9 {ss_hot sample 1}}
    }
}

case record_worst_in_last_sample {
    expect_worst [table {*}$sides $last Title] {
        "s21_mismatch (dB)"   {least 8.1 {ss_hot sample 3}}
        "nf_mismatch (dB)"    {greatest 4.7 {ss_hot sample 1}}
        s22_max_db            {greatest -9.5 {ss_hot sample 1}}
        "power_mismatch (mW)" {greatest 11.9 {ss_hot sample 3}}
    }
}

case record_samples_missing_figure {
    refused "no s11_max_db printed" $script {*}$sides,s11_max_db=greatest $first Title
}

case record_samples_missing_log {
    set folder [mismatch nolog $nominal $forward]
    file delete [file join $folder spec sp ss_hot_sample_2 post.log]
    refused "no s22_max_db printed at ss_hot sample 2" $script {*}$sides $folder Title
}

case record_samples_garbled_value {
    set folder [mismatch garbled_sample $nominal [lreplace $forward 2 2 {8.20 4.70 -9.5O 10.8}]]
    refused "not a number" $script {*}$sides $folder Title
}

case record_samples_nan {
    set folder [mismatch nan_sample $nominal [lreplace $forward 0 0 {8.10 4.60 nan 11.9}]]
    refused "not a number" $script {*}$sides $folder Title
}

case record_samples_no_side {
    refused "no worst side for nf_mismatch" $script \
        -worst s21_mismatch=least,s22_max_db=greatest,power_mismatch=greatest $first Title
}

case record_samples_extra_without_side {
    refused "no worst side for s21_min_db" $script {*}$sides $first Title s21_min_db
}

case record_samples_unknown_side {
    refused "not FIGURE=least" $script -worst s21_mismatch=min $first Title
}

case record_samples_side_twice {
    refused "twice" $script {*}$sides,nf_mismatch=least $first Title
}

case record_samples_count {
    refused "no ss_hot sample 4" $script {*}$sides -samples 4 $first Title
    refused "beyond" $script {*}$sides -samples 2 $first Title
}

case record_samples_value_lost {
    set folder [mismatch lost $nominal $forward]
    set path [file join $folder spec values.csv]
    set text [regsub -line {^nf_mismatch,ss_hot sample 2,.*\n} [slurp $path] {}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    refused "nf_mismatch has no value at ss_hot sample 2" $script {*}$sides $folder Title
}

case record_samples_without_side {
    refused "no worst side for s21_mismatch" $script $first Title
}

case record_worst_without_samples {
    refused "no mismatch sample" $script -worst s21_band=least $good Title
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
