# ==============================================================================
# record.tcl    Tabulate a signoff sim run for the records
# ==============================================================================
#
# Usage: tclsh scripts/record.tcl ?-worst FIGURE=SIDE,...? ?-samples N? DIR TITLE ?FIGURE ...?
#
# DIR is the --out folder of signoff sim. Each row of spec/values.csv gives a
# line of the table, and each FIGURE is read from the "name = value" lines
# that the benches printed at each corner. A run with mismatch samples gets a
# table of its own, a line a sample, and the worst sample of each figure.
# Every figure there needs its side in -worst (least or greatest), and a
# -worst name that is no row of values.csv is read from the logs.

proc refuse {message} {
    puts stderr "record.tcl: $message"
    exit 1
}

# A plain decimal only, because Tcl also takes nan, inf and hex as doubles.
proc number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        refuse "$where: '$text' is not a number"
    }
    return $text
}

proc label {row} {
    if {$::unit_of($row) eq ""} {
        return $row
    }
    return "$row ($::unit_of($row))"
}

proc cell {row where} {
    if {![info exists ::value($row,$where)]} {
        return "not run"
    }
    format %.4g $::value($row,$where)
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set sides    {}
set expected {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option setting]
    if {$setting eq ""} {
        refuse "$option needs a value"
    }
    switch -- $option {
        -worst {
            foreach pair [split $setting ,] {
                if {![regexp {^(\w+)=(least|greatest)$} $pair -> figure side]} {
                    refuse "-worst: '$pair' is not FIGURE=least or FIGURE=greatest"
                }
                if {[dict exists $sides $figure]} {
                    refuse "-worst names $figure twice"
                }
                dict set sides $figure $side
            }
        }
        -samples {
            if {![string is integer -strict $setting] || $setting < 1} {
                refuse "-samples: '$setting' is not a count"
            }
            set expected $setting
        }
        default {
            refuse "unknown option $option"
        }
    }
}

if {[llength $argv] < 2} {
    refuse "usage: tclsh scripts/record.tcl ?-worst FIGURE=SIDE,...? ?-samples N? DIR TITLE ?FIGURE ...?"
}
lassign $argv directory title
set extras [lrange $argv 2 end]

# ------------------------------------------------------------------------------
# Rows from values.csv
# ------------------------------------------------------------------------------

set path [file join $directory spec values.csv]
if {![file readable $path]} {
    refuse "no $path"
}
set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel

if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    refuse "$path: unexpected header '[lindex $lines 0]'"
}
set rows {}
set corners {}
set netlists {}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        refuse "$path: '$line' has [llength $fields] fields, not 5"
    }
    lassign $fields row where figure unit netlist
    set value($row,$where) [number $figure "$path: $row at $where"]
    set unit_of($row) $unit
    if {$row ni $rows} {lappend rows $row}
    if {$where ni $corners} {lappend corners $where}
    if {$netlist ni $netlists} {lappend netlists $netlist}
}
if {![llength $rows]} {
    refuse "$path holds no row"
}

# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

foreach figure [dict keys $sides] {
    if {$figure ni $rows && $figure ni $extras} {
        lappend extras $figure
    }
}

# signoff names a run folder after its corner, with any swept parameter
# appended (ss_hot_ll_2.3n) or its sample (ss_hot_sample_3), which is exactly
# the "where" of values.csv once '=' and ' ' become '_'.
foreach figure $extras {
    foreach where $corners {
        set folder [string map {= _ " " _} $where]
        foreach log [glob -nocomplain [file join $directory spec * $folder {*.log}]] {
            set channel [open $log r]
            set text [read $channel]
            close $channel
            if {[regexp -line "^$figure = (\\S+)\$" $text -> found]} {
                set value($figure,$where) [number $found "$log: $figure"]
                break
            }
        }
        if {![info exists value($figure,$where)]} {
            refuse "no $figure printed at $where"
        }
    }
    lappend rows $figure
    set unit_of($figure) ""
}

# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

set nominal {}
set samples {}
set numbers {}
foreach where $corners {
    if {[regexp {^(.+) sample ([0-9]+)$} $where -> corner number]} {
        lappend samples [list $corner [scan $number %d] $where]
        dict lappend numbers $corner [scan $number %d]
    } else {
        lappend nominal $where
    }
}

if {![llength $samples]} {
    if {[dict size $sides] || $expected ne ""} {
        refuse "$path holds no mismatch sample, yet -worst or -samples is given"
    }
} else {
    # samples in their corner's order, then by number
    set order {}
    foreach corner [dict keys $numbers] {
        set count [expr {$expected ne "" ? $expected : [tcl::mathfunc::max {*}[dict get $numbers $corner]]}]
        for {set number 1} {$number <= $count} {incr number} {
            if {$number ni [dict get $numbers $corner]} {
                refuse "$path has no $corner sample $number"
            }
            lappend order "$corner sample $number"
        }
        foreach number [dict get $numbers $corner] {
            if {$number > $count} {
                refuse "$path has $corner sample $number, beyond the $count samples asked for"
            }
        }
    }
    set samples $order

    set sampled {}
    foreach row $rows {
        foreach where $samples {
            if {[info exists value($row,$where)]} {
                if {![dict exists $sides $row]} {
                    refuse "no worst side for $row, which has mismatch samples; give it as -worst $row=least or $row=greatest"
                }
                lappend sampled $row
                break
            }
        }
    }
    foreach figure [dict keys $sides] {
        if {$figure ni $sampled} {
            refuse "-worst names $figure, which has no value in any mismatch sample"
        }
        foreach where $samples {
            if {![info exists value($figure,$where)]} {
                refuse "$figure has no value at $where"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

puts "<!-- generated by tclsh scripts/record.tcl from a signoff sim run; do not edit -->"
puts ""
puts "# $title"
puts ""
# signoff calls a cell simulated from its extraction "configured" or "layout"
set views [lmap netlist $netlists {
    expr {$netlist in {configured layout} ? "extracted layout ($netlist)" : $netlist}
}]
puts "Netlist: [join $views {, }]."
puts ""

if {![llength $samples]} {
    puts "| Figure | [join $corners { | }] |"
    puts "|---[string repeat {|---} [llength $corners]]|"
    foreach row $rows {
        puts "| [label $row] | [join [lmap where $corners {cell $row $where}] { | }] |"
    }
    exit 0
}

# Rows that ran only in the samples stay out of the nominal table.
if {[llength $nominal]} {
    puts "The nominal run, without mismatch, gave these figures."
    puts ""
    puts "| Figure | [join $nominal { | }] |"
    puts "|---[string repeat {|---} [llength $nominal]]|"
    foreach row $rows {
        set cells [lmap where $nominal {cell $row $where}]
        if {[llength [lsearch -all -not -exact $cells "not run"]]} {
            puts "| [label $row] | [join $cells { | }] |"
        }
    }
    puts ""
}

set figures [dict keys $sides]
puts "Each mismatch sample gave these figures."
puts ""
puts "| Sample | [join [lmap figure $figures {label $figure}] { | }] |"
puts "|---[string repeat {|---} [llength $figures]]|"
foreach where $samples {
    puts "| $where | [join [lmap figure $figures {cell $figure $where}] { | }] |"
}
puts ""

# A tie goes to the first sample.
puts "The worst sample of each figure is its least or its greatest, as named."
puts ""
puts "| Figure | Worst | Value | Sample |"
puts "|---|---|---|---|"
foreach figure $figures {
    set side [dict get $sides $figure]
    set worst [lindex $samples 0]
    foreach where [lrange $samples 1 end] {
        set found $value($figure,$where)
        set held $value($figure,$worst)
        if {($side eq "least" && $found < $held) || ($side eq "greatest" && $found > $held)} {
            set worst $where
        }
    }
    puts "| [label $figure] | $side | [cell $figure $worst] | $worst |"
}
