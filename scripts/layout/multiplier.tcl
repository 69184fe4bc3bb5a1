# Multiplier layout

# Magic's own IHP generators draw the diodes and the MIM capacitors, because the
# kit's Magic tech has them and its extraction knows their devices. The reservoir
# plates are wider than the generator's 30 um default limit, so that limit is
# raised for them; the kit's DRC deck has no maximum MIM size.

random seed 1
set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output

# Chain and plates
# Coupling capacitors sit above the diode row and storage capacitors below it, so the
# four RF plates lie 30 um apart and the RF tree stays short. Every femtofarad on RF
# detunes the off-core match, which resonates with about 0.2 pF.
set stages 8
set pitch 15.0
set diode_finger_w 6
set diode_l 0.13
set diode_fingers 4
set pump_side 25.8
set reservoir_side 57.7
set upper_y 30.0
set lower_y -32.0
set reservoir_x {15.45 77.45}
set reservoir_y {-78.0 -140.0}

# Block outline (VSS ring with substrate ties)
set ring_left -20.0
set ring_right 122.0
set ring_bottom -176.0
set ring_top 66.0
set ring_width 2.0
set tie_row_y -7.0

load multiplier
tech unlock *

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint metal from one level to another with vias inset from its edges
proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.5 : 0.2}]
        rect [lindex $vias [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Place a generated device with its own origin at (x, y)
proc place {generator name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

proc port_label {name layer x y index} {
    box values [expr {$x - 0.5}]um [expr {$y - 0.5}]um [expr {$x + 0.5}]um [expr {$y + 0.5}]um
    label $name c $layer
    port make $index
}

proc stage_x {k} {
    global pitch
    return [expr {($k - 1) * $pitch}]
}

# Place the diodes in a row, each in its own n-well with an n-tap guard ring
for {set k 1} {$k <= $stages} {incr k} {
    place sg13_lv_pmos M$k [stage_x $k] 0 w $diode_finger_w l $diode_l nf $diode_fingers \
        guard 1 conn_gates 1
}

# Place the pump capacitors: coupling above their diodes, storage below
for {set k 1} {$k < $stages} {incr k} {
    if {$k % 2} {
        place cap_cmim CC$k [stage_x $k] $upper_y w $pump_side l $pump_side
    } else {
        place cap_cmim CS$k [stage_x $k] $lower_y w $pump_side l $pump_side
    }
}

# Place the reservoir plates in two rows under the storage capacitors
set plate 1
foreach y $reservoir_y {
    foreach x $reservoir_x {
        place cap_cmim CL$plate $x $y w $reservoir_side l $reservoir_side wmax 60 lmax 60
        incr plate
    }
}

# Wire each diode: drains, gate and n-well on the cathode strap, sources on the anode strap
# The generator leaves a metal2 strip on every diffusion finger at 0.51 um pitch, drains
# on the outer and middle fingers, so via2 picks the terminal under each metal3 strap.
for {set k 1} {$k <= $stages} {incr k} {
    set x [stage_x $k]
    rect m3 [expr {$x - 1.2}] 0.3 [expr {$x + 2.6}] 3.4
    rect m3 [expr {$x - 1.2}] -2.8 [expr {$x + 1.2}] -0.3
    foreach finger {-1.02 0 1.02} {
        rect via2 [expr {$x + $finger - 0.1}] 0.4 [expr {$x + $finger + 0.1}] 2.7
    }
    foreach finger {-0.51 0.51} {
        rect via2 [expr {$x + $finger - 0.1}] -2.7 [expr {$x + $finger + 0.1}] -0.4
    }
    rect via2 [expr {$x - 0.9}] 3.12 [expr {$x + 0.9}] 3.32
    rect m1 [expr {$x + 1.45}] 0.3 [expr {$x + 2.6}] 2.8
    stack [expr {$x + 1.75}] 0.3 [expr {$x + 2.6}] 2.8 1 3
}

# Join each cathode to the next anode and take the node up or down to its capacitor
for {set k 1} {$k <= $stages} {incr k} {
    set x [stage_x $k]
    set joint [expr {$x + $pitch / 2.0}]
    rect m3 $x 0.3 [expr {$joint + 1.0}] 3.4
    if {$k < $stages} {
        rect m3 [expr {$joint - 1.0}] -2.8 [expr {$x + $pitch}] -0.3
    }
    if {$k % 2} {
        rect m3 [expr {$joint - 1.0}] -2.8 [expr {$joint + 1.0}] 13.0
        stack [expr {$joint - 3.0}] 8.0 [expr {$joint + 3.0}] 13.0 3 5
        rect m5 [expr {$joint - 3.0}] 8.0 [expr {$joint + 3.0}] 17.0
    } else {
        rect m3 [expr {$joint - 1.0}] -14.0 [expr {$joint + 1.0}] 3.4
        stack [expr {$joint - 3.0}] -14.0 [expr {$joint + 3.0}] -9.0 3 6
        if {$k < $stages} {
            rect m6 [expr {$joint - 3.0}] -20.0 [expr {$joint + 3.0}] -9.0
        }
    }
}

# Tie the first anode to VSS at the substrate tie row
set x [stage_x 1]
rect m3 [expr {$x - 8.0}] -2.8 [expr {$x + 1.2}] -0.3
stack [expr {$x - 8.0}] -2.8 [expr {$x - 6.0}] -0.3 1 3
rect m1 [expr {$x - 8.0}] [expr {$tie_row_y - 0.5}] [expr {$x - 6.0}] -0.3

# Join the reservoir's top plates as VL, and bring the last cathode down to them
set vl_x [expr {[stage_x $stages] + $pitch / 2.0}]
set left [expr {[lindex $reservoir_x 0] - 28.0}]
set right [expr {[lindex $reservoir_x 1] + 28.0}]
set middle_x [expr {([lindex $reservoir_x 0] + [lindex $reservoir_x 1]) / 2.0}]
set middle_y [expr {([lindex $reservoir_y 0] + [lindex $reservoir_y 1]) / 2.0}]
set top [expr {[lindex $reservoir_y 0] + 28.0}]
set bottom [expr {[lindex $reservoir_y 1] - 28.0}]
rect m6 $left [expr {$middle_y - 4.0}] $right [expr {$middle_y + 4.0}]
rect m6 [expr {$middle_x - 4.0}] $bottom [expr {$middle_x + 4.0}] $top
rect m6 [expr {$vl_x - 3.0}] [expr {$top - 6.0}] [expr {$vl_x + 3.0}] -9.0
rect m6 [expr {$right - 6.0}] [expr {$top - 6.0}] [expr {$vl_x + 3.0}] $top

# Substrate ties: a ring round the block and a row under the diodes
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}
tie $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
tie $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
tie $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
tie [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top
tie $ring_left [expr {$tie_row_y - 0.5}] $ring_right [expr {$tie_row_y + 0.5}]

# VSS in metal5: one sheet under the storage and reservoir bottom plates, tied to the ring
set sheet_top [expr {$lower_y - 13.0}]
set sheet_bottom [expr {[lindex $reservoir_y 1] - 29.45}]
rect m5 $ring_left $sheet_bottom [expr {$right + 1.5}] $sheet_top
stack $ring_left $sheet_bottom [expr {$ring_left + $ring_width}] $sheet_top 1 5

# RF tree in TopMetal2: equal paths from the port to the four coupling plates
set leaf_bottom [expr {$upper_y + 12.0}]
set pair_y [expr {$upper_y + 24.0}]
set trunk_y [expr {$upper_y + 30.0}]
set half 1.0
for {set k 1} {$k < $stages} {incr k 2} {
    set x [stage_x $k]
    rect m6 [expr {$x - 3.0}] $leaf_bottom [expr {$x + 3.0}] [expr {$leaf_bottom + 8.0}]
    rect via6 [expr {$x - 2.5}] [expr {$leaf_bottom + 3.0}] [expr {$x + 2.5}] [expr {$leaf_bottom + 7.5}]
    rect m7 [expr {$x - $half}] [expr {$leaf_bottom + 3.0}] [expr {$x + $half}] $pair_y
}
foreach {first second} {1 3 5 7} {
    set x1 [stage_x $first]
    set x2 [stage_x $second]
    set branch [expr {($x1 + $x2) / 2.0}]
    rect m7 [expr {$x1 - $half}] [expr {$pair_y - 2.0}] [expr {$x2 + $half}] $pair_y
    rect m7 [expr {$branch - $half}] [expr {$pair_y - 2.0}] [expr {$branch + $half}] $trunk_y
}
set left_branch [expr {([stage_x 1] + [stage_x 3]) / 2.0}]
set right_branch [expr {([stage_x 5] + [stage_x 7]) / 2.0}]
set root [expr {($left_branch + $right_branch) / 2.0}]
rect m7 [expr {$left_branch - $half}] [expr {$trunk_y - 2.0}] [expr {$right_branch + $half}] $trunk_y
rect m7 [expr {$root - $half}] [expr {$trunk_y - 2.0}] [expr {$root + $half}] [expr {$ring_top + 4.0}]

# Label the ports
port_label RF m7 $root [expr {$ring_top + 3.0}] 1
port_label VL m6 $middle_x $middle_y 2
port_label VSS m1 [expr {$ring_left + 1.0}] 0 3

# Write the layout
select top cell
gds write $output/multiplier.gds
puts "multiplier: wrote $output/multiplier.gds"
quit -noprompt
