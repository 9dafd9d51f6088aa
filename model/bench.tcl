# ==============================================================================
# bench.tcl    Model bench: fit the LNA model and compare it with the core
# ==============================================================================
#
# Usage: tclsh model/bench.tcl, from the project's root, as signoff's command
# bench model (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set).

source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] top.tcl]
source [file join [file dirname [info script]] .. benches post twotone.tcl]

set root        [pwd]
set band_low    3.1e9
set band_high   10.6e9
set tone_low    6.5e9
set tone_high   6.6e9
set tone_dbm    {-40 -35}
set sweep_v     0.05
set charge_step 0.02
set noise_points 16
set noise_pairs {{d1 src} {ld d1} {gate d1} {rfin ln1} {fs rfout}}
set osdi        [file join $root build model lna.osdi]

# Core pins and the inner nets that the block runs hold: the cascode node
# D1 and the follower's gate and source
set ports {rfin ln1 x2 vbg gate src d1 ld lr rfout fg fs}
set nodes {rfin rfin ln1 ln1 x2 x2 vbg vbg gate gate src src d1 xcore.xcas_d1 ld ld lr lr
           rfout rfout fg xcore.xfol_fg fs xcore.xfol_fs}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck in a folder of its own. ngspice can exit 0 after an error in
# batch mode, so its log is read too, and every file the deck must write is
# checked.
proc spice {folder deck outputs} {
    file mkdir $folder
    write_file [file join $folder run.sp] $deck
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $::root
    set log [read_file [file join $folder run.log]]
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small} $line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
    foreach output $outputs {
        if {![file isfile [file join $folder $output]]} {
            error "ngspice in $folder wrote no $output"
        }
    }
    return $log
}

# Both runs take lna_top.spice itself, with the extracted core or with the
# fitted model as lna_core.
proc transistor_top {} {
    model::top_level $::root/spice/lna_top.spice $::env(SIGNOFF_NETLIST)
}

proc model_top {card} {
    return "$card\n[model::top_level $::root/spice/lna_top.spice $::root/model/lna_model.spice]"
}

proc head {title} {
    return "$title\n.include $::env(SIGNOFF_HEADER)\n"
}

# Every port held at its operating point by a source
proc held_ports {bias} {
    set text "xcore  vdd 0 pd rfin rfout ln1 x2 vbg gate src ld lr lna_core\n"
    append text "vdd    vdd 0 dc {vdd}\nvpd    pd  0 dc 0\n"
    set index 0
    foreach {port node} $::nodes {
        append text [format "vp%-3d %-15s 0 dc %.10e ac 0\n" [incr index] $node [dict get $bias $port]]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# Net of a core pin or inner net inside the amplifier instance xdut
proc top_node {node} {
    if {$node in {rfin rfout}} {
        return $node
    }
    return xdut.$node
}

proc operating_point {directory} {
    set deck [head "Operating point of the amplifier"]
    append deck [transistor_top]
    append deck "xdut   vdd 0 pd rfin rfout lna_top\n"
    append deck "vdd    vdd 0 dc {vdd}\nvpd    pdin 0 dc 0\nrpd    pdin pd 1k\n"
    append deck "rin    rfin 0 50\nrout   rfout 0 50\n"
    append deck ".control\nset num_threads=1\nop\n"
    foreach {port node} $::nodes {
        set node [top_node $node]
        append deck "print v($node)\n"
    }
    append deck ".endc\n.end\n"
    set log [spice [file join $directory op] $deck {}]

    set bias [dict create]
    foreach {port node} $::nodes {
        set node [top_node $node]
        set pattern "^v\\([string map {. \\.} $node]\\) = (\\S+)"
        if {![regexp -line -nocase $pattern $log -> value] || ![rf::finite $value]} {
            error "operating point: no voltage for $port"
        }
        dict set bias $port $value
    }
    return $bias
}

proc admittance_run {directory bias} {
    set count [llength $::ports]
    set currents [lmap index [lsearch -all $::ports *] {format "i(vp%d)" [incr index]}]
    set deck [head "Admittance matrix of the core"]
    append deck ".include $::env(SIGNOFF_NETLIST)\n[held_ports $bias]"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    for {set index 1} {$index <= $count} {incr index} {
        append deck "alter vp$index acmag = 1\n"
        append deck "ac lin 76 $::band_low $::band_high\n"
        append deck "wrdata y$index.dat $currents\n"
        append deck "alter vp$index acmag = 0\n"
    }
    append deck ".endc\n.end\n"
    set folder [file join $directory admittance]
    spice $folder $deck [lmap index [lsearch -all $::ports *] {format y%d.dat [incr index]}]
    model::read_admittance $folder $::ports
}

# Current into the core at one port while another sweeps about its bias
proc sweep_run {directory bias name swept measured} {
    set swept_index [expr {[lsearch $::ports $swept] + 1}]
    set measured_index [expr {[lsearch $::ports $measured] + 1}]
    set centre [dict get $bias $swept]
    set deck [head "Transfer of the core, $swept swept"]
    append deck ".include $::env(SIGNOFF_NETLIST)\n[held_ports $bias]"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck [format "dc vp%d %.10e %.10e %.10e\n" $swept_index \
        [expr {$centre - $::sweep_v}] [expr {$centre + $::sweep_v}] [expr {$::sweep_v / 20}]]
    append deck "wrdata sweep.dat i(vp$measured_index)\n.endc\n.end\n"
    set folder [file join $directory $name]
    spice $folder $deck {sweep.dat}
    set data [rf::load [file join $folder sweep.dat]]
    set swept_v [rf::scale $data v-sweep]
    set current [rf::column $data i(vp$measured_index)]
    model::fit_polynomial [lmap v $swept_v {expr {$v - $centre}}] \
        [lmap i $current {expr {-$i}}] 5
}

# Capacitance of one port to the core at 6.5 GHz with its bias moved by
# -2 to +2 steps; the quadratic C(v) = b0 + b1 v + b2 v^2 gives the charge's
# q2 = b1 / 2 and q3 = b2 / 3.
proc charge_run {directory bias name port} {
    set index [expr {[lsearch $::ports $port] + 1}]
    set centre [dict get $bias $port]
    set omega [expr {2 * acos(-1) * $::tone_low}]
    set offsets {}
    set deck [head "Charge of the core at $port"]
    append deck ".include $::env(SIGNOFF_NETLIST)\n[held_ports $bias]"
    append deck ".control\nset num_threads=1\nalter vp$index acmag = 1\n"
    for {set step -2} {$step <= 2} {incr step} {
        set offset [expr {$step * $::charge_step}]
        lappend offsets $offset
        append deck [format "alter vp%d dc = %.10e\n" $index [expr {$centre + $offset}]]
        append deck "ac lin 1 $::tone_low $::tone_low\nprint i(vp$index)\n"
    }
    append deck ".endc\n.end\n"
    set log [spice [file join $directory $name] $deck {}]
    set pattern "^i\\(vp$index\\) = (\\S+),(\\S+)\\s*$"
    set capacitance {}
    foreach {- real imaginary} [regexp -all -inline -line $pattern $log] {
        if {![rf::finite $imaginary]} {
            error "charge run at $port: '$imaginary' is not a number"
        }
        lappend capacitance [expr {-$imaginary / $omega}]
    }
    if {[llength $capacitance] != [llength $offsets]} {
        error "charge run at $port printed [llength $capacitance] of [llength $offsets] currents"
    }
    lassign [model::fit_polynomial $offsets $capacitance 2] - b1 b2
    list [expr {$b1 / 2.0}] [expr {$b2 / 3.0}]
}

# Short-circuit noise of every port, for the model's noise sources
proc noise_run {directory bias} {
    lassign [model::noise_deck $::ports $::noise_pairs vp5 $::noise_points $::band_low $::band_high] \
        elements control
    set deck [head "Noise of the held ports of the core"]
    append deck ".include $::env(SIGNOFF_NETLIST)\n[held_ports $bias]$elements"
    append deck ".control\n$control.endc\n.end\n"
    set folder [file join $directory noise]
    spice $folder $deck rotation.dat
    model::read_noise $folder $::ports $::noise_pairs
}

# ------------------------------------------------------------------------------
# Model and transistor runs
# ------------------------------------------------------------------------------

proc model_card {parameters} {
    set card ".model lna_core_fitted lna_core_model"
    dict for {name value} $parameters {
        append card [format "\n+ %-8s = %.8e" $name $value]
    }
    return $card
}

# A bench's own deck, with the top level in place of its include
proc bench_deck {bench top prelude} {
    set deck [read_file $::root/benches/$bench.sp]
    set include [regexp -line -inline {^\.include\s+spice/lna_top\.spice\s*$} $deck]
    if {$include eq {} || ![regexp -line {^\.control$} $deck]} {
        error "benches/$bench.sp has no include of spice/lna_top.spice or no control block"
    }
    set deck [string map [list [lindex $include 0] ".include $::env(SIGNOFF_HEADER)\n$top"] $deck]
    regsub -line {^\.control$} $deck ".control\n$prelude" deck
    return $deck
}

proc sp_run {folder top {prelude {}}} {
    spice $folder [bench_deck sp $top $prelude] {sp.dat}
    set data [rf::load [file join $folder sp.dat]]
    list [rf::scale $data frequency] [lmap s [rf::column $data S_2_1 complex] {rf::db20 [rf::cabs $s]}]
}

# Noise figure over the band from the noise bench's own deck, with the source
# referred to 290 K as benches/post/noise.tcl does
proc noise_figure_run {folder top {prelude {}}} {
    spice $folder [bench_deck noise $top $prelude] {noise.dat}
    set data [rf::load [file join $folder noise.dat]]
    set figure [lmap density [rf::column $data inoise_spectrum] \
                     celsius [rf::column $data source_temp] \
                     ohm [rf::column $data source_res] {rf::noise_figure_db $density $celsius $ohm}]
    list [rf::scale $data frequency] $figure
}

proc two_tone_run {folder top dbm} {
    set amplitude [expr {sqrt(8 * 50 * 10 ** (($dbm - 30) / 10.0))}]
    set deck [head "Two-tone run of the model"]
    append deck "$top\n"
    append deck "xdut   vdd 0 pd rfin rfout lna_top\n"
    append deck "vdd    vdd 0 dc 0\nvpd    pd 0 dc 0\n"
    append deck [format "vtone1 tone 0 dc 0 sin(0 %.8e %g)\n" $amplitude $::tone_low]
    append deck [format "vtone2 src tone dc 0 sin(0 %.8e %g)\n" $amplitude $::tone_high]
    append deck "rsrc   src rfin 50\nrload  rfout 0 50\n"
    append deck ".control\nset num_threads=1\npre_osdi $::osdi\n"
    append deck "tran 1p 30n 0 1p\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata twotone.dat v(rfout)\n.endc\n.end\n"
    spice $folder $deck {twotone.dat}
    set data [rf::load [file join $folder twotone.dat]]
    rf::two_tone [rf::scale $data time] [rf::column $data v(rfout)] \
        $::tone_low $::tone_high 20e-9 30e-9 $dbm
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

rf::main {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; run this as signoff's command bench"
        }
    }
    set directory $env(SIGNOFF_DIR)

    # block runs and fit
    set bias [operating_point $directory]
    set admittance [admittance_run $directory $bias]
    set parameters [model::parameters $admittance]
    set input [sweep_run $directory $bias input gate d1]
    set cascode [sweep_run $directory $bias cascode d1 ld]
    set output [sweep_run $directory $bias output ld ld]
    set follower [sweep_run $directory $bias follower fg fs]
    dict set parameters k2  [lindex $input 2]
    dict set parameters k3  [lindex $input 3]
    dict set parameters m2  [lindex $cascode 2]
    dict set parameters m3  [lindex $cascode 3]
    dict set parameters n2  [lindex $output 2]
    dict set parameters n3  [lindex $output 3]
    dict set parameters kf2 [expr {-[lindex $follower 2]}]
    dict set parameters kf3 [expr {-[lindex $follower 3]}]
    foreach {name port} {g gate x d1 d ld f fg} {
        lassign [charge_run $directory $bias charge_$port $port] q2 q3
        dict set parameters q${name}2 $q2
        dict set parameters q${name}3 $q3
    }
    set parameters [dict merge $parameters [model::noise_parameters [noise_run $directory $bias]]]
    set card [model_card $parameters]
    write_file [file join $directory model_card.spice] $card\n
    if {![file isfile $osdi]} {
        error "$osdi does not exist; make model compiles it"
    }

    # S21 of the model and of the transistors
    lassign [sp_run [file join $directory sp_model] [model_top $card] "pre_osdi $osdi"] frequency model_db
    lassign [sp_run [file join $directory sp_transistors] [transistor_top]] scale transistor_db
    if {$scale ne $frequency} {
        error "the model's and the transistors' sp runs have other frequencies"
    }
    set error_db [lmap a $model_db b $transistor_db {expr {abs($a - $b)}}]
    lassign [rf::worst $frequency $error_db $band_low $band_high max] worst where

    # noise figure of the model and of the transistors
    lassign [noise_figure_run [file join $directory noise_model] [model_top $card] "pre_osdi $osdi"] \
        noise_frequency model_nf
    lassign [noise_figure_run [file join $directory noise_transistors] [transistor_top]] scale transistor_nf
    if {$scale ne $noise_frequency} {
        error "the model's and the transistors' noise runs have other frequencies"
    }
    set nf_error [lmap a $model_nf b $transistor_nf {expr {abs($a - $b)}}]
    lassign [rf::worst $noise_frequency $nf_error $band_low $band_high max] nf_worst nf_where

    # two tones on the model
    foreach dbm $tone_dbm {
        set result($dbm) [two_tone_run [file join $directory two_tone$dbm] [model_top $card] $dbm]
    }
    set low [lindex $tone_dbm 0]
    set high [lindex $tone_dbm end]
    set slope [expr {([dict get $result($high) im3_dbm] - [dict get $result($low) im3_dbm]) / ($high - $low)}]

    rf::emit s21_error_db          $worst
    rf::emit s21_error_freq_ghz    [expr {$where / 1e9}]
    rf::emit s21_model_6g5_db      [rf::at $frequency $model_db 6.5e9]
    rf::emit s21_transistor_6g5_db [rf::at $frequency $transistor_db 6.5e9]
    rf::emit nf_error_db           $nf_worst
    rf::emit nf_error_freq_ghz     [expr {$nf_where / 1e9}]
    rf::emit nf_model_6g5_db       [rf::at $noise_frequency $model_nf 6.5e9]
    rf::emit nf_transistor_6g5_db  [rf::at $noise_frequency $transistor_nf 6.5e9]
    rf::emit iip3_dbm              [dict get $result($high) iip3_dbm]
    rf::emit im3_slope             $slope
    rf::emit gate_resistance_ohm   [dict get $parameters r_gate]
    rf::emit gm_ms                 [expr {1000 * [dict get $parameters g_xg]}]
}
