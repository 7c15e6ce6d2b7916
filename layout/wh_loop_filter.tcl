load wh_loop_filter

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

# Metal 1 up to metal 4 on one spot
proc stack {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set inset 0.15
    foreach via {via1 via2 via3} {
        rect $via [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# C1 ARRAY
# Twelve columns of seven 30 x 30 um units at the generator's own array pitch. The
# bottom right place holds C2, which leaves the 83 units of C1.
set pitch_x 33.06
set pitch_y 31.6
set columns 12
set rows 7

proc is_c1 {column row} {
    return [expr {!($column == $::columns - 1 && $row == 0)}]
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {![is_c1 $column $row]} continue
        place [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1_${column}_${row} w 30 l 30
    }
}

# Bottom plates as one metal 3 sheet on VSS
# The sheet leaves out the place below and right of C2, so VCTRL runs over no metal 3.
set array_right [expr {($columns - 1) * $pitch_x + 31.86}]
set array_top [expr {($rows - 1) * $pitch_y + 30.4}]
set slot_left [expr {($columns - 2) * $pitch_x + 31.86}]
rect metal3 0 0 $slot_left $array_top
rect metal3 $slot_left 30.4 $array_right $array_top

# Top plates joined up each column on metal 4, into a bus above the array
set bus_bottom [expr {$array_top + 1.0}]
set bus_top [expr {$bus_bottom + 5.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    for {set row 0} {$row < $rows} {incr row} {
        if {![is_c1 $column $row]} continue
        set y [expr {$row * $pitch_y}]
        set next [expr {$row == $rows - 1 ? $bus_bottom + 0.5 : $y + $pitch_y + 1.0}]
        rect metal4 [expr {$x + 10}] [expr {$y + 29}] [expr {$x + 20}] $next
    }
}

# ZERO RESISTOR
# Both segments in one guard ring, which is the block's substrate tie
set resistor_x 403.0
place $resistor_x 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 rzero l 52 nx 2
set centre_x [expr {$resistor_x + 1.495}]     ;# cell origin, between the two segments
set centre_y 28.645

# Series joint at the top ends
rect metal1 [expr {$centre_x - 0.88}] [expr {$centre_y + 27.05}] [expr {$centre_x + 0.88}] [expr {$centre_y + 27.95}]

# Guard ring to VSS, up to metal 3 and over to the C1 sheet
set guard_top [expr {$centre_y + 28.56}]
rect locali [expr {$centre_x - 1.3}] $guard_top [expr {$centre_x + 1.3}] [expr {$guard_top + 1.2}]
rect mcon [expr {$centre_x - 1.0}] [expr {$guard_top + 0.4}] [expr {$centre_x + 1.0}] [expr {$guard_top + 1.0}]
rect metal1 [expr {$centre_x - 1.1}] [expr {$guard_top + 0.3}] [expr {$centre_x + 1.1}] [expr {$guard_top + 4.0}]
foreach layer {metal2 metal3} {
    rect $layer [expr {$centre_x - 1.1}] [expr {$guard_top + 2.0}] [expr {$centre_x + 1.1}] [expr {$guard_top + 4.0}]
}
foreach via {via1 via2} {
    rect $via [expr {$centre_x - 0.95}] [expr {$guard_top + 2.15}] [expr {$centre_x + 0.95}] [expr {$guard_top + 3.85}]
}
rect metal3 [expr {$array_right - 1.0}] [expr {$guard_top + 2.0}] [expr {$centre_x + 1.1}] [expr {$guard_top + 4.0}]

# C2 AND VCTRL
# C2 sits in the free array place, so VCTRL stays short between C2 and the resistor
set c2_x [expr {($columns - 1) * $pitch_x + 6.0}]
set c2_y 6.0
place $c2_x $c2_y
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c2 w 17.2 l 17.2
rect metal3 $slot_left $c2_y [expr {$c2_x + 1.0}] [expr {$c2_y + 17.6}]

rect metal4 [expr {$c2_x + 2}] 1.5 [expr {$c2_x + 10}] [expr {$c2_y + 1}]
rect metal4 [expr {$c2_x + 2}] 1.5 [expr {$resistor_x - 2.0}] 4.5
stack [expr {$resistor_x - 4.0}] 0.3 [expr {$resistor_x - 2.0}] 4.5
rect metal1 [expr {$resistor_x - 4.0}] 0.7 [expr {$centre_x - 0.29}] 1.6

# C1 TO THE RESISTOR
# The long wire goes on c1, where its capacitance only adds to C1
set riser_x [expr {$resistor_x + 4.5}]
stack $riser_x 0.3 [expr {$riser_x + 2.0}] 2.3
rect metal1 [expr {$centre_x + 0.29}] 0.7 [expr {$riser_x + 2.0}] 1.6
rect metal4 $riser_x 0.3 [expr {$riser_x + 4.0}] $bus_top
rect metal4 0.395 $bus_bottom [expr {$riser_x + 4.0}] $bus_top

# PORTS
box values [expr {$resistor_x - 4.0}]um 1.5um [expr {$resistor_x - 2.0}]um 4.5um
label VCTRL FreeSans 1 0 0 0 c metal4
port make 1
box values 0um 0um 4um 4um
label VSS FreeSans 1 0 0 0 c metal3
port make 2

gds write wh_loop_filter.gds
quit -noprompt
