snap internal
set length 376
set pitch 1.89
set row DDABBAABBAABBAABBAABBAABBRRABAABBAABBAABBAABBAABBADD

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# unit order
set units [split $row ""]
foreach {kind wanted} {A 23 B 23 R 2 D 4} {
    if {[llength [lsearch -all $units $kind]] != $wanted} { error "row holds the wrong count of $kind" }
}
set count [llength $units]

# the whole row is one generator cell inside one substrate ring
set array [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l $length nx $count guard 1]
cellname create smivref_res
load smivref_res
box values 0 0 0 0
getcell $array child 0 0 parent 0 0
identify xres

proc unit_x {position} {
    global pitch count
    return [expr {($position - ($count - 1) / 2.0) * $pitch}]
}

# series chains: each link joins the next unit at the far end of the last one.
# A and B end on the units beside R1, so the two OTA inputs get the same short stubs.
set chain_r [lsearch -all $units R]
set centre [lindex $chain_r 0]
set chain_a {}
set chain_b {}
foreach position [lsearch -all $units A] {
    if {$position < $centre} { set chain_a [linsert $chain_a 0 $position] }
}
foreach position [lreverse [lsearch -all $units A]] {
    if {$position > $centre} { lappend chain_a $position }
}
foreach position [lsearch -all $units B] {
    if {$position > $centre} { lappend chain_b $position }
}
foreach position [lsearch -all $units B] {
    if {$position < $centre} { lappend chain_b $position }
}

set links {}
proc add_chain {positions first_side} {
    global links
    set side $first_side
    for {set i 0} {$i < [llength $positions] - 1} {incr i} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        lappend links [list $side [lindex $positions $i] [lindex $positions [expr {$i + 1}]]]
    }
    return [expr {$side eq "top" ? "bottom" : "top"}]
}
set end_a [add_chain $chain_a bottom]
set end_b [add_chain $chain_b bottom]
set end_r [add_chain $chain_r $end_b]
lappend links [list $end_b [lindex $chain_b end] [lindex $chain_r 0]]

# pack the links of each side into metal2 tracks beyond the substrate ring
set tracks {top {} bottom {}}
set placed {}
foreach link [lsort -command {apply {{a b} {
        expr {abs([lindex $b 2] - [lindex $b 1]) - abs([lindex $a 2] - [lindex $a 1])}}}} $links] {
    lassign $link side p q
    set x1 [expr {[unit_x [expr {min($p, $q)}]] - 0.4}]
    set x2 [expr {[unit_x [expr {max($p, $q)}]] + 0.4}]
    set used [dict get $tracks $side]
    for {set t 0} {$t < [llength $used]} {incr t} {
        set free 1
        foreach span [lindex $used $t] {
            if {$x1 < [lindex $span 1] + 0.5 && $x2 > [lindex $span 0] - 0.5} { set free 0 }
        }
        if {$free} break
    }
    if {$t == [llength $used]} { lappend used {} }
    lset used $t [concat [lindex $used $t] [list [list $x1 $x2]]]
    dict set tracks $side $used
    lappend placed [list $side $t $x1 $x2 $p $q]
}
set depth [expr {max([llength [dict get $tracks top]], [llength [dict get $tracks bottom]])}]

# pads end at l/2 + 2.05 and the ring lies at l/2 + 2.56 to 2.73
set pad_end [expr {$length / 2.0 + 2.05}]
set first_track [expr {$length / 2.0 + 3.6}]
set stub_end [expr {$first_track + ($depth - 1) * 1.0 + 0.4}]
proc track_y {side t} {
    global first_track
    set y [expr {$first_track + $t * 1.0}]
    return [expr {$side eq "top" ? $y : -$y}]
}

# equal stubs on every unit end, dummies tied to the ring where their stubs cross it
set ring [expr {$length / 2.0 + 2.645}]
for {set k 0} {$k < $count} {incr k} {
    set x [unit_x $k]
    rect metal1 [expr {$x - 0.3}] [expr {$pad_end - 0.5}] [expr {$x + 0.3}] $stub_end
    rect metal1 [expr {$x - 0.3}] [expr {-$stub_end}] [expr {$x + 0.3}] [expr {0.5 - $pad_end}]
    if {[lindex $units $k] eq "D"} {
        rect mcon [expr {$x - 0.15}] [expr {$ring - 0.085}] [expr {$x + 0.15}] [expr {$ring + 0.085}]
        rect mcon [expr {$x - 0.15}] [expr {-$ring - 0.085}] [expr {$x + 0.15}] [expr {-$ring + 0.085}]
    }
}

foreach track $placed {
    lassign $track side t x1 x2 p q
    set y [track_y $side $t]
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach position [list $p $q] {
        set x [unit_x $position]
        rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# ports on the stubs of the chain ends
proc end_pin {name position side} {
    global stub_end pad_end
    set x [unit_x $position]
    set y1 [expr {$side eq "top" ? $pad_end : -$stub_end}]
    set y2 [expr {$side eq "top" ? $stub_end : -$pad_end}]
    pin $name metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}
end_pin VREF [lindex $chain_a 0] bottom
end_pin TOP2 [lindex $chain_b 0] bottom
end_pin A [lindex $chain_a end] $end_a
end_pin B [lindex $chain_r 0] $end_b
end_pin E8 [lindex $chain_r end] $end_r
end_pin VSS 0 top

select top cell
gds write build/layout/smivref_res.gds
quit -noprompt
