# ==============================================================================
# ladder.tcl    Chebyshev band-pass input ladder from its prototype
# ==============================================================================
#
# Usage: tclsh scripts/ladder.tcl -f1 HZ -f2 HZ -ls H ?-cgate F? ?-ripple DB?
#                                 ?-order N? ?-r0 OHM? ?-spice FILE?

proc refuse {message} {
    puts stderr "ladder.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set command [concat tclsh scripts/ladder.tcl $argv]
set option [dict create -f1 {} -f2 {} -ls {} -cgate {} -ripple 0.5 -order 3 -r0 50 -spice {}]
if {[llength $argv] % 2} {
    refuse "options come in pairs: $argv"
}
foreach {key value} $argv {
    if {![dict exists $option $key]} {
        refuse "unknown option $key"
    }
    dict set option $key $value
}
foreach key {-f1 -f2 -ls -ripple -order -r0} {
    set value [dict get $option $key]
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        refuse "$key must be a positive number, not '$value'"
    }
}
set f1     [dict get $option -f1]
set f2     [dict get $option -f2]
set ls     [dict get $option -ls]
set ripple [dict get $option -ripple]
set order  [dict get $option -order]
set r0     [dict get $option -r0]
set cgate  [dict get $option -cgate]
if {$cgate ne {} && (![string is double -strict $cgate] || !($cgate > 0 && $cgate < Inf))} {
    refuse "-cgate must be a positive number, not '$cgate'"
}

if {![string is integer -strict $order]} {
    refuse "-order must be an integer, not $order"
}
# Even orders end in a load other than R0, which the 50 ohm gate loop cannot be.
if {$order % 2 == 0} {
    refuse "order $order is even, and an even Chebyshev ladder has unequal terminations"
}
if {$order != 3} {
    refuse "order $order: the input holds three resonators (L1 C1, Lp Cp, gate loop)"
}
if {$f2 <= $f1} {
    refuse "-f2 ($f2) must lie above -f1 ($f1)"
}

# ------------------------------------------------------------------------------
# Low-pass prototype
# ------------------------------------------------------------------------------

set pi [expr {acos(-1)}]
set beta [expr {log(1.0 / tanh($ripple * log(10) / 40))}]
set gamma [expr {sinh($beta / (2 * $order))}]
for {set k 1} {$k <= $order} {incr k} {
    set a($k) [expr {sin((2 * $k - 1) * $pi / (2 * $order))}]
    set b($k) [expr {$gamma**2 + sin($k * $pi / $order)**2}]
}
set g(1) [expr {2 * $a(1) / $gamma}]
for {set k 2} {$k <= $order} {incr k} {
    set g($k) [expr {4 * $a([expr {$k - 1}]) * $a($k) / ($b([expr {$k - 1}]) * $g([expr {$k - 1}]))}]
}
set g([expr {$order + 1}]) 1.0

# ------------------------------------------------------------------------------
# Band-pass transform
# ------------------------------------------------------------------------------

set f0 [expr {sqrt($f1 * $f2)}]
set w0 [expr {2 * $pi * $f0}]
set fbw [expr {($f2 - $f1) / $f0}]
for {set k 1} {$k <= $order} {incr k} {
    if {$k % 2} {
        set l($k) [expr {$g($k) * $r0 / ($w0 * $fbw)}]
        set c($k) [expr {$fbw / ($w0 * $g($k) * $r0)}]
    } else {
        set c($k) [expr {$g($k) / ($w0 * $fbw * $r0)}]
        set l($k) [expr {$fbw * $r0 / ($w0 * $g($k))}]
    }
}
# The gate loop resonates the device's own gate capacitance at f0, which is
# smaller than the prototype's C3, so its L is taken from -cgate where given.
set loop $l(3)
if {$cgate ne {}} {
    set loop [expr {1.0 / ($w0**2 * $cgate)}]
}
if {$ls >= $loop} {
    refuse [format "Ls = %.4g nH is not below L3 = %.4g nH" [expr {$ls * 1e9}] [expr {$loop * 1e9}]]
}
set lg [expr {$loop - $ls}]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

puts [format "Chebyshev order %d, %.3g dB ripple, R0 = %g ohm" $order $ripple $r0]
puts [format "f1 = %.4f GHz, f2 = %.4f GHz, f0 = %.4f GHz, FBW = %.4f" \
    [expr {$f1 / 1e9}] [expr {$f2 / 1e9}] [expr {$f0 / 1e9}] $fbw]
puts ""
puts [format "%-3s %-8s %-8s %-8s %-10s %s" k g branch names "L (nH)" "C (pF)"]
set names {1 {L1 C1} 2 {Lp Cp} 3 {L3 C3}}
for {set k 1} {$k <= $order} {incr k} {
    puts [format "%-3d %-8.4f %-8s %-8s %-10.4f %.4f" $k $g($k) \
        [expr {$k % 2 ? "series" : "shunt"}] [join [dict get $names $k] ,] \
        [expr {$l($k) * 1e9}] [expr {$c($k) * 1e12}]]
}
puts [format "%-3d %-8.4f %s" [expr {$order + 1}] $g([expr {$order + 1}]) load]
puts ""
if {$cgate eq {}} {
    puts [format "Lg = %.4f nH, Ls = %.4f nH, C3 = %.4f pF (target gate capacitance)" \
        [expr {$lg * 1e9}] [expr {$ls * 1e9}] [expr {$c(3) * 1e12}]]
} else {
    puts [format "Lg = %.4f nH, Ls = %.4f nH, L3 = %.4f nH against a gate of %.4f pF (prototype C3 %.4f pF)" \
        [expr {$lg * 1e9}] [expr {$ls * 1e9}] [expr {$loop * 1e9}] [expr {$cgate * 1e12}] [expr {$c(3) * 1e12}]]
}

# ------------------------------------------------------------------------------
# SPICE include
# ------------------------------------------------------------------------------

set spice [dict get $option -spice]
if {$spice ne {}} {
    set channel [open $spice w]
    puts $channel "* generated by scripts/ladder.tcl: $command"
    set c3 [expr {$cgate eq {} ? $c(3) : $cgate}]
    foreach {name value} [list l1 $l(1) c1 $c(1) lp $l(2) cp $c(2) lg $lg ls $ls c3 $c3] {
        puts $channel [format ".param %-3s = %.6e" $name $value]
    }
    close $channel
}
