snap internal
set unit sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pitch 6.44
set size 6.70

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

cellname create smivref_pnp
load smivref_pnp

# placement, rows from the bottom
set plan {
    {D D  D  D  D}
    {D Q2 Q2 Q2 D}
    {D Q2 Q1 Q2 D}
    {D Q2 Q2 Q2 D}
    {D D  D  D  D}
}

# three emitter tracks over every row, so every unit sees the same metal
set track_y {E8 2.35 A 3.35 VSS 4.35}
set track_half 0.3
set net_of {D VSS Q1 A Q2 E8}
set bus_x {A {-2.0 -1.4} E8 {-1.0 -0.4}}
set right [expr {4 * $pitch + $size}]
set vss_x [list [expr {$right - 0.63}] [expr {$right - 0.17}]]

set count 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        set kind [lindex $plan $row $column]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $unit
        incr count
        identify [expr {$kind eq "D" ? "QD$count" : "${kind}_$count"}]

        # base tied to the collector ring on all four sides
        foreach {bx1 by1 bx2 by2} {0.55 3.1 1.0 3.6  5.7 3.1 6.15 3.6  3.1 0.55 3.6 1.0  3.1 5.7 3.6 6.15} {
            rect locali [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}]
        }

        # emitter to its own track
        set net [dict get $net_of $kind]
        set ty [expr {$y + [dict get $track_y $net]}]
        rect via1 [expr {$x + 3.2}] [expr {$ty - 0.15}] [expr {$x + 3.5}] [expr {$ty + 0.15}]
    }

    foreach net {E8 A VSS} {
        set ty [expr {$row * $pitch + [dict get $track_y $net]}]
        if {$net eq "VSS"} {
            set x1 1.5
            set x2 [lindex $vss_x 1]
            rect via1 [expr {[lindex $vss_x 0] + 0.08}] [expr {$ty - 0.15}] [expr {[lindex $vss_x 1] - 0.08}] [expr {$ty + 0.15}]
        } else {
            set x1 [lindex [dict get $bus_x $net] 0]
            set x2 [expr {4 * $pitch + 5.2}]
            set bx [dict get $bus_x $net]
            rect via1 [expr {[lindex $bx 0] + 0.15}] [expr {$ty - 0.15}] [expr {[lindex $bx 1] - 0.15}] [expr {$ty + 0.15}]
        }
        rect metal2 $x1 [expr {$ty - $track_half}] $x2 [expr {$ty + $track_half}]
    }
}

# emitter buses on the left, VSS strap on the outer collector ring at the right
set bottom [expr {[dict get $track_y E8] - 0.5}]
set top [expr {4 * $pitch + [dict get $track_y VSS] + 0.5}]
foreach net {A E8} {
    set bx [dict get $bus_x $net]
    rect metal1 [lindex $bx 0] $bottom [lindex $bx 1] $top
    pin $net metal1 [lindex $bx 0] $bottom [lindex $bx 1] [expr {$bottom + 1}]
}
rect metal1 [lindex $vss_x 0] 0.2 [lindex $vss_x 1] [expr {$right - 0.2}]
rect mcon [expr {[lindex $vss_x 0] + 0.06}] 0.4 [expr {[lindex $vss_x 1] - 0.06}] [expr {$right - 0.4}]
pin VSS metal1 [lindex $vss_x 0] 0.2 [lindex $vss_x 1] 1.2

select top cell
gds write build/layout/smivref_pnp.gds
quit -noprompt
