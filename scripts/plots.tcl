# ==============================================================================
# plots.tcl    Datasheet plots from the sign-off run
# ==============================================================================
#
# Usage: tclsh scripts/plots.tcl ?RUN? ?OUT?
#
# RUN defaults to build/signoff/lna (the folder of signoff run) and OUT to
# doc/img. RUN may also be the --out folder of signoff sim with sp and noise
# at the four corners. gnuplot draws the PNG files.

source [file join [file dirname [info script]] .. benches post rf.tcl]

set run     [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/lna"}]
set out     [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/img"}]
set corners {tt ss_hot ss_cold ff_cold}
set scratch [file join build plots]
file mkdir $scratch $out

# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

proc write_rows {path columns} {
    set channel [open $path w]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [join [lmap column $columns {lindex $column $index}] " "]
    }
    close $channel
}

rf::main {
    foreach corner $corners {
        set data [rf::load [file join $run spec sp $corner sp.dat]]
        set frequency [rf::scale $data frequency]
        set ghz [lmap f $frequency {expr {$f / 1e9}}]
        set columns [list $ghz]
        foreach name {S_2_1 S_1_1 S_2_2} {
            lappend columns [lmap value [rf::column $data $name complex] {rf::db20 [rf::cabs $value]}]
        }
        write_rows [file join $scratch sp_$corner.txt] $columns

        # Rollett K and mu
        set rollett {}
        set mu {}
        foreach s11 [rf::column $data S_1_1 complex] s21 [rf::column $data S_2_1 complex] \
                s12 [rf::column $data S_1_2 complex] s22 [rf::column $data S_2_2 complex] {
            set loop [rf::cabs [rf::cmul $s12 $s21]]
            set delta [rf::csub [rf::cmul $s11 $s22] [rf::cmul $s12 $s21]]
            set mag11 [rf::cabs $s11]
            set mag22 [rf::cabs $s22]
            lappend rollett [expr {(1 - $mag11**2 - $mag22**2 + [rf::cabs $delta]**2) / (2 * $loop)}]
            set mismatch [rf::cabs [rf::csub $s22 [rf::cmul $delta [rf::conj $s11]]]]
            lappend mu [expr {(1 - $mag11**2) / ($mismatch + $loop)}]
        }
        write_rows [file join $scratch stability_$corner.txt] [list $ghz $rollett $mu]

        set data [rf::load [file join $run spec noise $corner noise.dat]]
        set frequency [rf::scale $data frequency]
        set celsius [lindex [rf::column $data source_temp] 0]
        set ohm [lindex [rf::column $data source_res] 0]
        set figure [lmap density [rf::column $data inoise_spectrum] {
            rf::noise_figure_db $density $celsius $ohm
        }]
        write_rows [file join $scratch nf_$corner.txt] [list [lmap f $frequency {expr {$f / 1e9}}] $figure]
    }

    # --------------------------------------------------------------------------
    # Plots
    # --------------------------------------------------------------------------

    set common {
        set terminal pngcairo size 720,440 font ",10" noenhanced
        set grid
        set key outside right
        set xlabel "Frequency (GHz)"
        set object 1 rectangle from 3.1, graph 0 to 10.6, graph 1 fillcolor rgb "#eeeeee" behind
    }
    set lines {}
    foreach corner $corners {
        lappend lines "'$scratch/sp_$corner.txt' using 1:2 with lines lw 2 title 'S21 $corner'"
    }
    foreach corner $corners {
        lappend lines "'$scratch/sp_$corner.txt' using 1:3 with lines dt 2 title 'S11 $corner'"
    }
    foreach corner $corners {
        lappend lines "'$scratch/sp_$corner.txt' using 1:4 with lines dt 3 title 'S22 $corner'"
    }
    set script "$common
        set output '$out/sparameters.png'
        set xrange \[0:14\]
        set yrange \[-30:20\]
        set ylabel 'dB'
        plot [join $lines {, }]
    "
    set lines {}
    foreach corner $corners {
        lappend lines "'$scratch/nf_$corner.txt' using 1:2 with lines lw 2 title '$corner'"
    }
    append script "
        set output '$out/noise_figure.png'
        set xrange \[3:11\]
        set yrange \[0:7\]
        set ylabel 'Noise figure (dB)'
        unset object 1
        plot [join $lines {, }]
    "
    set lines {}
    foreach corner $corners {
        lappend lines "'$scratch/stability_$corner.txt' using 1:2 with lines lw 2 title 'K $corner'"
    }
    set limit "1 with lines lc rgb 'black' dt 2 notitle"
    append script "
        set terminal pngcairo size 720,560 font \",10\" noenhanced
        set output '$out/stability.png'
        set multiplot layout 2,1
        set lmargin 10
        set rmargin 20
        set xrange \[0:30\]
        set xlabel 'Frequency (GHz)'
        set logscale y
        set format y '1e%T'
        set yrange \[0.5:1e6\]
        set ylabel 'Rollett K'
        plot [join $lines {, }], $limit
    "
    set lines {}
    foreach corner $corners {
        lappend lines "'$scratch/stability_$corner.txt' using 1:3 with lines lw 2 title 'mu $corner'"
    }
    append script "
        unset logscale y
        set format y '%g'
        set yrange \[0.8:*\]
        set ylabel 'mu'
        plot [join $lines {, }], $limit
        unset multiplot
    "
    set channel [open [file join $scratch plots.gp] w]
    puts $channel $script
    close $channel
    exec gnuplot [file join $scratch plots.gp]
}
