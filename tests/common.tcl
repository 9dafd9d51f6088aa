# ==============================================================================
# common.tcl    Procedures shared by the post-script tests
# ==============================================================================
#
# The test sets root, scratch, script and datafile before it sources this
# file.

set failures 0
file delete -force $scratch
file mkdir $scratch

proc case {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "FAIL $name: $message"
        incr ::failures
    } else {
        puts "PASS $name"
    }
}

proc run {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root $script] {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        set output [regsub {\n?child process exited abnormally$} $output {}]
    }
    list $status $output
}

proc figures {script args} {
    lassign [run $script {*}$args] status output
    if {$status} {
        error "exit $status: $output"
    }
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

proc expect {result name want tolerance} {
    if {![dict exists $result $name]} {
        error "no figure $name"
    }
    set got [dict get $result $name]
    if {!(abs($got - $want) <= $tolerance)} {
        error "$name = $got, expected $want within $tolerance"
    }
}

# The script must exit non-zero, print no figure, and say why (pattern).
proc refused {pattern script args} {
    lassign [run $script {*}$args] status output
    if {$status == 0} {
        error "exit 0: $output"
    }
    if {[regexp -line {^\w+ = } $output]} {
        error "exit $status, yet figures were printed: $output"
    }
    if {![string match -nocase *$pattern* $output]} {
        error "exit $status, but the message is not about '$pattern': $output"
    }
}

proc simulate {deck folder {temperature {}}} {
    file mkdir $folder
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {$temperature ne {}} {
        set text [regsub -line {^\.temp .*$} $text ".temp $temperature"]
    }
    set channel [open [file join $folder [file tail $deck]] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& ngspice.log} message]
    cd $here
    if {$status} {
        error "ngspice on [file tail $deck]: $message"
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes text into the scratch area under name, folders included.
proc write {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Writes text as the data file of the script in a new folder of the scratch area.
proc place {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder $::datafile] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}
