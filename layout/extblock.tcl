# ==============================================================================
# extblock.tcl    Adds EXTBlock over every rppd in a GDS file
# ==============================================================================
# Magic writes the kit's rppd without EXTBlock (111/0), and the kit's LVS deck
# finds no resistor without it. Every pSD boundary (14/0) inside a structure
# whose name starts with rppd is copied to 111/0.
#
#   tclsh layout/extblock.tcl IN.gds OUT.gds

lassign $argv input output
if {$output eq ""} {
    puts stderr "usage: tclsh extblock.tcl IN.gds OUT.gds"
    exit 2
}

set handle [open $input rb]
set data [read $handle]
close $handle

# ------------------------------------------------------------------------------
# Record walk
# ------------------------------------------------------------------------------

set BGNSTR   0x05
set STRNAME  0x06
set BOUNDARY 0x08
set LAYER    0x0D
set DATATYPE 0x0E
set ENDEL    0x11

set out      {}
set element  {}
set inside   0
set inRppd   0
set added    0
set position 0
set total    [string length $data]

while {$position < $total} {
    binary scan $data @${position}Sucu length type
    if {$length < 4} {
        puts stderr "extblock: bad record at byte $position"
        exit 1
    }
    set record [string range $data $position [expr {$position + $length - 1}]]
    incr position $length

    if {$type == $STRNAME} {
        set name [string trimright [string range $record 4 end] "\0"]
        set inRppd [string match rppd* $name]
    }
    if {$type == $BOUNDARY} {
        set inside 1
        set element {}
    }
    if {!$inside} {
        append out $record
        continue
    }

    lappend element $type $record
    if {$type != $ENDEL} {
        continue
    }

    # element complete
    set inside 0
    set layer -1
    set datatype -1
    set copy {}
    foreach {recordType body} $element {
        if {$recordType == $LAYER} {
            binary scan $body @4S layer
            append copy [binary format SccS 6 $LAYER 2 111]
        } elseif {$recordType == $DATATYPE} {
            binary scan $body @4S datatype
            append copy [binary format SccS 6 $DATATYPE 2 0]
        } else {
            append copy $body
        }
        append out $body
    }
    if {$inRppd && $layer == 14 && $datatype == 0} {
        append out $copy
        incr added
    }
}

if {$added == 0} {
    puts stderr "extblock: no rppd pSD found in $input"
}

set handle [open $output wb]
puts -nonewline $handle $out
close $handle
puts "extblock: $added EXTBlock shapes added"
