# Dimensions are in um, converted to Magic's 5 nm internal grid by to_grid.
units internal
snap internal
load wh_vco

proc to_grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [to_grid [expr {min($x0, $x1)}]] [to_grid [expr {min($y0, $y1)}]] \
        [to_grid [expr {max($x0, $x1)}]] [to_grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make $index
}

# Centred squares: contacts and their landing pads
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# FIXED_BBOX of an instance in um
proc outline {name} {
    return [lmap value [instance list abutment $name] {expr {$value / 200.0}}]
}

# ROWS AND CHANNEL
# PMOS devices hang from the channel with their gate contact facing it, and
# NMOS devices stand on it the same way. The channel has a bottom half of
# metal3 tracks reached from the NMOS row and a top half reached from the
# PMOS row, so stubs of the two rows never cross. Metal4 jumpers join the
# halves of a net.
set row_pitch 0.7
set ring_pitch 1.2
set bottom_rows {
    {outn1 outn2 outn3 CK} {vis cout} {outp1 outp2 outp3 cmir} {visw}
    {pdb cbar} {IBV} {PD}
}
set top_rows {
    {outn1} {outn2} {outn3} {outp1} {outp2} {outp3}
    {pdb tail1 tail2 tail3 ctail nor} {IBV} {cmir} {cout} {cbar} {PD} {CK}
}
set ring_nets {outn1 outp1 outn2 outp2 outn3 outp3}

# Rows that carry ring outputs keep a wider pitch to cut their coupling.
# The top half orders them by phase, outn1 to outp3, so that neighbours
# differ by one stage (60 degrees) and never by half a period.
proc stack_rows {rows half start} {
    global track ring_nets row_pitch ring_pitch
    set y $start
    set previous_ring -1
    foreach nets $rows {
        set ring [expr {[lsearch $ring_nets [lindex $nets 0]] >= 0}]
        if {$previous_ring >= 0} {
            set y [expr {$y + ($ring || $previous_ring ? $ring_pitch : $row_pitch)}]
        }
        foreach net $nets {set track($half,$net) $y}
        set previous_ring $ring
    }
    return $y
}
set nmos_top 0.0
set y [stack_rows $bottom_rows bottom [expr {$nmos_top + 0.8}]]
set y [stack_rows [lreverse $top_rows] top [expr {$y + 1.0}]]
set pmos_bottom [expr {$y + 0.8}]

# DEVICES
# place NAME MODEL W L NETS SIDE X: NETS is drain gate source, SIDE puts the
# drain on the left (dl) or the right (dr). Each instance is drawn at X and
# returns the right edge of its outline.
set stubs {}
set devices {}

proc place {name model w l nets side x {gate_side channel}} {
    global nmos_top pmos_bottom devices
    set pmos [string match pfet* $model]
    if {$pmos} {
        set options {topc 0 botc 1 viagt 100 viagb 0}
    } elseif {$gate_side eq "channel"} {
        set options {topc 1 botc 0 viagb 100 viagt 0}
    } else {
        set options {topc 0 botc 1 viagb 100 viagt 0}
    }
    box values [to_grid $x] 0 [to_grid $x] 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$options
    lassign [outline $name] x0 y0 x1 y1
    select clear
    select cell $name
    if {$pmos} {
        move n [to_grid [expr {$pmos_bottom - $y0}]]
    } else {
        move s [to_grid [expr {$y1 - $nmos_top}]]
    }
    select clear
    lassign [outline $name] x0 y0 x1 y1
    lappend devices [list $name $pmos $x0 $y0 $x1 $y1 $w $l $nets $side $gate_side]
    return [expr {$x1 + 0.5}]
}

# Strip centres of source and drain, and the offset at which their metal2
# stubs run, clear of the gate's via stack
proc strip_offset {l} {return [expr {$l / 2.0 + 0.145}]}
proc stub_offset {l} {return [expr {max($l / 2.0 + 0.145, 0.5)}]}

# BIAS
set left 1.5
set x $left
set x [place ref pfet_01v8_lvt 4 2 {IBV IBV VDD} dl $x]
set x [place refoff pfet_01v8 1 0.15 {IBV pdb VDD} dl $x]
set x [place pdinvp pfet_01v8 1 0.15 {pdb PD VDD} dl $x]
set bias_right $x

set x $left
set x [place vi nfet_01v8 4 1 {IBV VCTRL vis} dl $x far]
set x [place visw nfet_01v8 2 0.15 {visw pdb VSS} dl $x]
set x [place pdinvn nfet_01v8 0.5 0.15 {pdb PD VSS} dl $x]

# RING STAGES
# Every stage has the same devices at the same offsets, mirrored about the
# pair. The tail is split in two halves of 6/2 that flank the pair. Stage 1
# takes its inputs crossed, which closes the loop inverting.
set stage_left $bias_right
for {set stage 1} {$stage <= 3} {incr stage} {
    if {$stage == 1} {
        set gate_a outn3
        set gate_b outp3
    } else {
        set gate_a outp[expr {$stage - 1}]
        set gate_b outn[expr {$stage - 1}]
    }
    set outn outn$stage
    set outp outp$stage
    set tail tail$stage
    set x $stage_left
    set x [place cap${stage}a pfet_01v8_lvt 4 5.0 [list VDD $outn VDD] dl $x]
    set x [place tail${stage}a pfet_01v8_lvt 6 2 [list $tail IBV VDD] dr $x]
    set x [place in${stage}a pfet_01v8_lvt 4 0.5 [list $outn $gate_a $tail] dl $x]
    set x [place in${stage}b pfet_01v8_lvt 4 0.5 [list $outp $gate_b $tail] dr $x]
    set x [place tail${stage}b pfet_01v8_lvt 6 2 [list $tail IBV VDD] dl $x]
    set x [place cap${stage}b pfet_01v8_lvt 4 5.0 [list VDD $outp VDD] dr $x]
    set stage_right $x

    # loads centred under the pair
    set centre [expr {($stage_left + $stage_right) / 2.0}]
    set x [expr {$centre - 2 * 2.43}]
    set x [place cc${stage}a nfet_01v8 1.3 1 [list $outn $outp VSS] dl $x]
    set x [place ld${stage}a nfet_01v8 2 1 [list $outn $outn VSS] dl $x]
    set x [place ld${stage}b nfet_01v8 2 1 [list $outp $outp VSS] dr $x]
    set x [place cc${stage}b nfet_01v8 1.3 1 [list $outp $outn VSS] dr $x]
    if {$stage == 1} {
        set x [place hold nfet_01v8 0.5 0.15 {outn1 PD VSS} dl [expr {$x + 1.0}]]
    }
    set stage_left $stage_right
}

# CONVERTER AND BUFFER
set x $stage_left
set x [place ctail pfet_01v8_lvt 4 2 {ctail IBV VDD} dr $x]
set x [place cina pfet_01v8_lvt 4 0.5 {cmir outp3 ctail} dl $x]
set x [place cinb pfet_01v8_lvt 4 0.5 {cout outn3 ctail} dr $x]
set x [place invp pfet_01v8 0.42 0.15 {cbar cout VDD} dl $x]
set x [place norpa pfet_01v8 2 0.15 {nor cbar VDD} dl $x]
set x [place norpb pfet_01v8 2 0.15 {CK PD nor} dr $x]
set right [expr {$x + 1.0}]

set x [expr {$stage_left + 0.5}]
set x [place cmira nfet_01v8 1 0.5 {cmir cmir VSS} dl $x]
set x [place cmirb nfet_01v8 1 0.5 {cout cmir VSS} dr $x]
set x [place coutoff nfet_01v8 0.5 0.15 {cout PD VSS} dl $x]
set x [place invn nfet_01v8 1 0.15 {cbar cout VSS} dl $x]
set x [place norna nfet_01v8 1 0.15 {CK cbar VSS} dl $x]
set x [place nornb nfet_01v8 0.5 0.15 {CK PD VSS} dr $x]
set right [expr {max($right, $x + 1.0)}]

# RAILS
set nmos_low $nmos_top
set pmos_high $pmos_bottom
foreach device $devices {
    lassign $device name pmos x0 y0 x1 y1
    if {$pmos} {set pmos_high [expr {max($pmos_high, $y1)}]} else {set nmos_low [expr {min($nmos_low, $y0)}]}
}
set vdd_low [expr {$pmos_high + 0.115}]
set vdd_high [expr {$vdd_low + 1.2}]
set vss_high [expr {$nmos_low - 0.115}]
set vss_low [expr {$vss_high - 1.2}]
pin VDD metal1 0 $vdd_low $right $vdd_high 1
pin VSS metal1 0 $vss_low $right $vss_high 2

# DEVICE WIRING
# Supply terminals run straight out to the guard ring, which is strapped to
# the rail. Other terminals leave towards the channel: the gate on metal1
# and the source and drain on metal2.
foreach device $devices {
    lassign $device name pmos x0 y0 x1 y1 w l nets side gate_side
    lassign $nets drain gate source
    set centre [expr {($x0 + $x1) / 2.0}]
    set strip [strip_offset $l]
    set offset [stub_offset $l]
    if {$side eq "dl"} {
        set terminals [list $drain -1 $source 1]
    } else {
        set terminals [list $source -1 $drain 1]
    }
    if {$pmos} {
        set half top
        set rail VDD
        rect metal1 $x0 [expr {$y1 + 0.115}] $x1 $vdd_low
        set diffusion_near [expr {$y0 + 0.835}]
        set diffusion_far [expr {$diffusion_near + $w}]
        set gate_y [expr {$y0 + 0.515}]
        set toward -1
    } else {
        set half bottom
        set rail VSS
        rect metal1 $x0 [expr {$y0 - 0.115}] $x1 $vss_high
        if {$gate_side eq "channel"} {
            set diffusion_near [expr {$y1 - 0.785}]
            set gate_y [expr {$y1 - 0.51}]
        } else {
            set diffusion_near [expr {$y1 - 0.475}]
            set gate_y [expr {$y0 + 0.51}]
        }
        set diffusion_far [expr {$diffusion_near - $w}]
        set toward 1
    }
    set via_y [expr {$diffusion_near - $toward * 0.16}]

    foreach {net sign} $terminals {
        set strip_x [expr {$centre + $sign * $strip}]
        set stub_x [expr {$centre + $sign * $offset}]
        if {$net eq $rail} {
            set edge [expr {$pmos ? $y1 + 0.115 : $y0 - 0.115}]
            rect metal1 [expr {$strip_x - 0.115}] [expr {$diffusion_far + $toward * 0.05}] \
                [expr {$strip_x + 0.115}] $edge
            continue
        }
        set track_y $track($half,$net)
        square via1 $strip_x $via_y 0.26
        rect metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.16}] [expr {$strip_x + 0.13}] [expr {$via_y + 0.16}]
        rect metal2 [expr {$strip_x - $sign * 0.13}] [expr {$via_y - 0.16}] [expr {$stub_x + $sign * 0.13}] [expr {$via_y + 0.16}]
        rect metal2 [expr {$stub_x - 0.13}] $via_y [expr {$stub_x + 0.13}] $track_y
        rect metal2 [expr {$stub_x - 0.14}] [expr {$track_y - 0.23}] [expr {$stub_x + 0.14}] [expr {$track_y + 0.23}]
        square via2 $stub_x $track_y 0.28
        lappend stubs [list $half $net $stub_x]
    }

    if {$gate_side ne "channel"} {
        set vctrl_gate [list $centre $gate_y]
        continue
    }
    set track_y $track($half,$gate)
    rect metal1 [expr {$centre - 0.13}] $gate_y [expr {$centre + 0.13}] [expr {$track_y + $toward * 0.2}]
    square via1 $centre $track_y 0.26
    rect metal2 [expr {$centre - 0.14}] [expr {$track_y - 0.23}] [expr {$centre + 0.14}] [expr {$track_y + 0.23}]
    square via2 $centre $track_y 0.28
    lappend stubs [list $half $gate $centre]
}

# DEGENERATION RESISTOR
# Laid along the bottom under the rail, its ends rise on metal4 to their
# tracks over the NMOS row.
box values [to_grid 4.5] 0 [to_grid 4.5] 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rdeg l 50 viagl 100
select clear
select cell rdeg
clockwise 90
lassign [outline rdeg] x0 y0 x1 y1
move s [to_grid [expr {$y1 - $vss_low - 0.1}]]
if {$x0 < 4.5} {move e [to_grid [expr {4.5 - $x0}]]}
select clear
lassign [outline rdeg] x0 y0 x1 y1
set middle_x [expr {($x0 + $x1) / 2.0}]
set middle_y [expr {($y0 + $y1) / 2.0}]
foreach {net sign} {vis -1 visw 1} {
    set end_x [expr {$middle_x + $sign * 25.9975}]
    square via1 $end_x $middle_y 0.26
    rect metal1 [expr {$end_x - 0.3}] [expr {$middle_y - 0.13}] [expr {$end_x + 0.3}] [expr {$middle_y + 0.13}]
    square metal2 $end_x $middle_y 0.4
    square via2 $end_x $middle_y 0.28
    square metal3 $end_x $middle_y 0.5
    square via3 $end_x $middle_y 0.34
    set track_y $track(bottom,$net)
    rect metal4 [expr {$end_x - 0.2}] [expr {$middle_y - 0.2}] [expr {$end_x + 0.2}] [expr {$track_y + 0.2}]
    square via3 $end_x $track_y 0.34
    lappend stubs [list bottom $net $end_x]
    lappend risers [list $end_x $track_y]
}

# JUMPERS
# Each jumper runs over the centre of a device in its net's region, clear of
# the resistor's risers.
proc device_centre {name} {
    lassign [outline $name] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}
set jumpers [list IBV ref pdb refoff PD pdinvp cmir cina cout cinb cbar invp CK norpb]
for {set stage 1} {$stage <= 3} {incr stage} {
    lappend jumpers outn$stage in${stage}a outp$stage in${stage}b
}
foreach {net device} $jumpers {
    set jumper_x [device_centre $device]
    set low $track(bottom,$net)
    set high $track(top,$net)
    square via3 $jumper_x $low 0.34
    square via3 $jumper_x $high 0.34
    rect metal4 [expr {$jumper_x - 0.2}] [expr {$low - 0.2}] [expr {$jumper_x + 0.2}] [expr {$high + 0.2}]
    lappend stubs [list bottom $net $jumper_x] [list top $net $jumper_x]
    foreach riser $risers {
        lassign $riser riser_x riser_top
        if {abs($riser_x - $jumper_x) < 0.8 && $riser_top > $low - 0.8} {
            error "jumper of $net meets a resistor riser"
        }
    }
}

# TRACKS
# Ports reach the cell edge, PD and IBV on the left and CK on the right.
lappend stubs [list top IBV 0.3] [list top PD 0.3] [list top CK [expr {$right - 0.2}]]
foreach stub $stubs {
    lassign $stub half net stub_x
    lappend reach($half,$net) $stub_x
}
foreach key [lsort [array names reach]] {
    set low [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
    set extent($key) [list $low $high]
    lassign [split $key ,] half net
    rect metal3 $low [expr {$track($key) - 0.2}] $high [expr {$track($key) + 0.2}]
}

# Nets that share a row must keep clear of each other
foreach rows [list $bottom_rows $top_rows] half {bottom top} {
    foreach nets $rows {
        set spans [lsort -real -index 0 [lmap net $nets {concat $extent($half,$net) $net}]]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 0.5} {
                error "tracks [lindex $spans [expr {$i - 1}] 2] and [lindex $spans $i 2] overlap"
            }
        }
    }
}

pin IBV metal3 0 [expr {$track(top,IBV) - 0.2}] 0.4 [expr {$track(top,IBV) + 0.2}] 4
pin PD metal3 0 [expr {$track(top,PD) - 0.2}] 0.4 [expr {$track(top,PD) + 0.2}] 5
pin CK metal3 [expr {$right - 0.4}] [expr {$track(top,CK) - 0.2}] $right [expr {$track(top,CK) + 0.2}] 6

# VCTRL
# VCTRL drops from the bottom gate contact of the V-I device through the VSS
# rail and runs to the left edge between two VSS metal2 lines under a VSS
# metal3 plate, so no ring or CK wire couples onto the control node.
lassign $vctrl_gate gate_x gate_y
set vctrl_y [expr {$vss_low - 0.6}]
square via1 $gate_x $gate_y 0.26
rect metal1 [expr {$gate_x - 0.3}] [expr {$gate_y - 0.13}] [expr {$gate_x + 0.3}] [expr {$gate_y + 0.13}]
rect metal2 [expr {$gate_x - 0.15}] [expr {$gate_y + 0.16}] [expr {$gate_x + 0.15}] [expr {$vctrl_y - 0.15}]
pin VCTRL metal2 0 [expr {$vctrl_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$vctrl_y + 0.15}] 3

set shield_right [expr {$gate_x + 1.1}]
set shield_top [expr {$vss_high - 0.2}]
set shield_bottom [expr {$vctrl_y - 0.8}]
rect metal2 0 $shield_bottom $shield_right [expr {$vctrl_y - 0.45}]
rect metal2 [expr {$shield_right - 0.5}] $shield_bottom $shield_right $shield_top
rect metal2 0 [expr {$vctrl_y + 0.45}] [expr {$gate_x - 0.45}] $shield_top
for {set via_y [expr {$vss_low + 0.3}]} {$via_y < $shield_top - 0.2} {set via_y [expr {$via_y + 0.5}]} {
    square via1 [expr {$shield_right - 0.25}] $via_y 0.26
    square via1 0.3 $via_y 0.26
}
rect metal3 0 $shield_bottom [expr {$shield_right + 0.1}] $shield_top
square via2 [expr {$shield_right - 0.25}] [expr {$shield_bottom + 0.3}] 0.28
square via2 0.3 [expr {$vss_low + 0.3}] 0.28

select top cell
gds write wh_vco.gds
quit -noprompt
