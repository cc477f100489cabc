snap internal
set pitch_x 9.63
set pitch_y 22.02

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

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one unit with its own tap ring; neighbouring rings overlap exactly at these pitches
set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 20 l 8 nf 1 guard 1]

cellname create smivref_inpair
load smivref_inpair

set plan {{D A B B A D} {D B A A B D}}
set gate_of {A INP B INN}
set drain_of {A DP B DN}

# metal2 tracks of each row, from its centre: drains and source across the channel,
# INP over the upper gate contacts and INN over the lower ones
set track_y {DP 4.0 S 0.0 DN -4.0 INP 10.32 INN -10.32}
set track_half {DP 0.25 S 0.25 DN 0.25 INP 0.22 INN 0.22}

# straps joining the rows at both ends of the array; the right end swaps the two sides
# of the pair, so that each drain and gate sees the same coupling in sum
set strap_offset {S 1.4 DP 2.4 DN 3.4 INP 4.4 INN 5.4}
set swapped {S S DP DN DN DP INP INN INN INP}
set ring_edge 4.96
set left_edge [expr {-$ring_edge}]
set right_edge [expr {5 * $pitch_x + $ring_edge}]

set count 0
for {set row 0} {$row < 2} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    for {set column 0} {$column < 6} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        set kind [lindex $plan $row $column]
        getcell $unit child 0 0 parent [um $x0] [um $y0]
        incr count
        identify [expr {$kind eq "D" ? "MD$count" : "M$kind$count"}]

        # sources outward on each half of the row, so the halves mirror
        set source_x [expr {$column < 3 ? $x0 - 4.145 : $x0 + 4.145}]
        set drain_x [expr {$column < 3 ? $x0 + 4.145 : $x0 - 4.145}]

        # a dummy has its gate joined to both diffusions at the four corners
        if {$kind eq "D"} {
            foreach side {-1 1} {
                foreach end {-1 1} {
                    set xa [expr {$x0 + $side * 3.9}]
                    set xb [expr {$x0 + $side * 4.26}]
                    set ya [expr {$y0 + $end * 9.9}]
                    set yb [expr {$y0 + $end * 10.435}]
                    rect metal1 [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
                }
            }
            via1_at $source_x [expr {$y0 + [dict get $track_y S]}]
            via1_at $drain_x [expr {$y0 + [dict get $track_y S]}]
        } else {
            via1_at $source_x [expr {$y0 + [dict get $track_y S]}]
            via1_at $drain_x [expr {$y0 + [dict get $track_y [dict get $drain_of $kind]]}]
            via1_at $x0 [expr {$y0 + [dict get $track_y [dict get $gate_of $kind]]}]
        }
    }

    foreach net {DP S DN INP INN} {
        set y [expr {$y0 + [dict get $track_y $net]}]
        set half [dict get $track_half $net]
        set x1 [expr {$left_edge - [dict get $strap_offset $net]}]
        set x2 [expr {$right_edge + [dict get $strap_offset [dict get $swapped $net]]}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        via2_at $x1 $y
        via2_at $x2 $y
    }

    # tap ring to the source at both outer ring columns
    foreach x [list -4.815 [expr {5 * $pitch_x + 4.815}]] {
        set y [expr {$y0 + [dict get $track_y S]}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 1.2}] [expr {$x + 0.2}] [expr {$y + 1.2}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 1.0}] [expr {$x + 0.085}] [expr {$y + 1.0}]
        rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

set bottom [expr {[dict get $track_y INN] - 0.6}]
set top [expr {$pitch_y + [dict get $track_y INP] + 0.6}]
foreach net {S DP DN INP INN} {
    set x [expr {$left_edge - [dict get $strap_offset $net]}]
    set x_right [expr {$right_edge + [dict get $strap_offset [dict get $swapped $net]]}]
    rect metal3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
    rect metal3 [expr {$x_right - 0.3}] $bottom [expr {$x_right + 0.3}] $top
    pin $net metal3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]
}

select top cell
gds write build/layout/smivref_inpair.gds
quit -noprompt
