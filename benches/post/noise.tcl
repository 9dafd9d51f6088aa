# ==============================================================================
# noise.tcl    Noise figure and device shares from noise.dat
# ==============================================================================
#
# Usage: tclsh benches/post/noise.tcl ?-source NAME? ?DIR?
#
# NAME is the source resistor (default rsrc). Its noise is left out of the
# shares, because the source is referred to 290 K.

source [file join [file dirname [info script]] rf.tcl]

set band_low    3.1e9
set band_high  10.6e9
set reference   290.0
set kelvin      273.15

rf::main {
    set source rsrc
    set arguments $argv
    if {[lindex $arguments 0] eq "-source"} {
        if {[llength $arguments] < 2} {
            rf::fail "-source needs a device name"
        }
        set source [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set data [rf::load [file join [rf::directory $arguments] noise.dat]]
    set frequency [rf::scale $data frequency]
    set inoise [rf::column $data inoise_spectrum]
    set onoise [rf::column $data onoise_spectrum]
    set temperature [rf::column $data source_temp]
    set resistance [rf::column $data source_res]
    set k $rf::boltzmann

    # noise figure with the source referred to 290 K
    foreach input $inoise celsius $temperature rs $resistance {
        lappend nf_db [rf::noise_figure_db $input $celsius $rs]
    }
    rf::emit nf_max_db  [lindex [rf::worst $frequency $nf_db $band_low $band_high max] 0]
    rf::emit nf_3g1_db  [rf::at $frequency $nf_db 3.1e9]
    rf::emit nf_6g5_db  [rf::at $frequency $nf_db 6.5e9]
    rf::emit nf_10g6_db [rf::at $frequency $nf_db 10.6e9]

    # ngspice also writes parts such as onoise_m1_id or onoise_r1_thermal. A
    # column is taken as a part when its name extends another device's name
    # by an underscore, so only the device totals are summed. The extracted
    # core writes some 8000 columns, so each name's prefixes up to an
    # underscore are looked up instead of comparing every pair of names.
    set devices [dict create]
    foreach name [rf::names $data] {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set devices [string range $name 7 end] {}
        }
    }
    set totals {}
    foreach device [dict keys $devices] {
        set part 0
        for {set at [string first _ $device]} {$at >= 0} {set at [string first _ $device $at+1]} {
            if {[dict exists $devices [string range $device 0 $at-1]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend totals $device
        }
    }
    if {[llength $totals] == 0} {
        rf::fail "no onoise_ device columns, so no shares (run .noise with pts_per_summary 1)"
    }
    if {$source ni $totals} {
        rf::fail "no column onoise_$source for the source resistor"
    }

    # shares of F - 1
    set labels {}
    foreach device $totals {
        if {$device eq $source} {
            continue
        }
        set label [regsub -all {[^A-Za-z0-9_]} $device _]
        if {[info exists column($label)]} {
            rf::fail "devices $device and another both read as $label"
        }
        lappend labels $label
        set column($label) [rf::column $data onoise_$device]
        set share($label) {}
    }
    set source_noise [rf::column $data onoise_$source]
    for {set index 0} {$index < [llength $frequency]} {incr index} {
        set gain [expr {([lindex $onoise $index] / [lindex $inoise $index])**2}]
        set rs [lindex $resistance $index]
        set celsius [lindex $temperature $index]

        # The source's own output noise checks that source_temp and source_res
        # describe the resistor that ngspice simulated.
        set expected [expr {$gain * 4 * $k * ($celsius + $kelvin) * $rs}]
        set found [expr {[lindex $source_noise $index]**2}]
        if {abs($found / $expected - 1) > 0.01} {
            rf::fail [format "onoise_%s at %g Hz is %.4g V^2/Hz, not %.4g as its temperature and resistance give" \
                $source [lindex $frequency $index] $found $expected]
        }

        set scale [expr {$gain * 4 * $k * $reference * $rs}]
        foreach label $labels {
            lappend share($label) [expr {[lindex $column($label) $index]**2 / $scale}]
        }
    }

    foreach {point tag} {3.1e9 3g1 10.6e9 10g6} {
        set sum 0.0
        foreach label $labels {
            set value [rf::at $frequency $share($label) $point]
            rf::emit share_${tag}_$label $value
            set sum [expr {$sum + $value}]
        }
        rf::emit share_${tag}_sum $sum
    }
}
