load wh_charge_pump

set track_pitch 0.7
set spine_pitch 0.7
set device_gap 1.2

set pins {}
set rails {}
set reach {}
set tracks {}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A via1 on first metal, to be joined by a stub to the channel
proc pin {channel net x y {across 0}} {
    global pins
    if {$across} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend pins [list $channel $net $x $y]
}

# DEVICES
# The generator's bounding box has its lower left at (x0, y0). The gate is contacted on
# top only and the ring's bottom side carries first metal, which the row rail joins.
# The gate's via sits left of the ring, clear of the source and drain stubs.
proc terminals {x0 y0 model w l drain gate source} {
    if {[string match pfet* $model]} {
        set ring 0.655
        set strip 0.18
        set poly 0.14
    } else {
        set ring 0.63
        set strip 0.155
        set poly 0.12
    }
    set contact_y [expr {$y0 + $w + $ring - $strip - 0.16}]
    set gate_y [expr {$y0 + $w + $ring + $poly}]
    return [list \
        [list $source [expr {$x0 + 0.57}] $contact_y] \
        [list $drain [expr {$x0 + $l + 0.86}] $contact_y] \
        [list $gate [expr {$x0 - 0.45}] $gate_y]]
}

proc mos {channel x0 y0 name model w l drain gate source} {
    box values [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 botc 0 viagb 100
    foreach terminal [terminals $x0 $y0 $model $w $l $drain $gate $source] {
        lassign $terminal net x y
        pin $channel $net $x $y
    }
    set gate_y [lindex $terminal 2]
    rect metal1 [expr {$x0 - 0.58}] [expr {$gate_y - 0.115}] [expr {$x0 + $l / 2.0 + 0.715}] [expr {$gate_y + 0.115}]
    set ring [expr {[string match pfet* $model] ? 0.655 : 0.63}]
    return [list [expr {$x0 + $l + 1.43}] [expr {$y0 + $w + 2 * $ring}]]
}

# Vertical extent of the stub from a pin to its track
proc stub {channel net y} {
    global tracks
    set track_y [dict get $tracks $channel $net]
    return [list [expr {min($y - 0.16, $track_y - 0.185)}] [expr {max($y + 0.16, $track_y + 0.185)}]]
}

# Whether a new stub keeps metal2 spacing from the stubs of other nets already in the channel
proc clear {channel net x y} {
    global pins
    lassign [stub $channel $net $y] low high
    foreach pin $pins {
        lassign $pin other_channel other_net other_x other_y
        if {$other_channel != $channel || $other_net eq $net || abs($other_x - $x) >= 0.45} continue
        lassign [stub $channel $other_net $other_y] other_low other_high
        if {$low < $other_high + 0.14 && $other_low < $high + 0.14} {
            return 0
        }
    }
    return 1
}

# Places a row from x = 1 and returns its right edge and top. A row whose channel is
# already assigned drops its stubs across the other row's, so each device moves right
# until all three of its stubs are clear.
proc row {channel y0 body devices} {
    global device_gap rails tracks
    set x 1.0
    set top $y0
    foreach device $devices {
        lassign $device name model w l drain gate source
        if {[dict exists $tracks $channel]} {
            for {set step 0} {$step < 400} {incr step} {
                set blocked 0
                foreach terminal [terminals $x $y0 $model $w $l $drain $gate $source] {
                    if {![clear $channel {*}$terminal]} {
                        set blocked 1
                    }
                }
                if {!$blocked} break
                set x [expr {$x + 0.05}]
            }
        }
        lassign [mos $channel $x $y0 $name $model $w $l $drain $gate $source] right device_top
        set top [expr {max($top, $device_top)}]
        set x [expr {$right + $device_gap}]
    }
    set right [expr {$x - $device_gap}]
    lappend rails [list $body $y0 [expr {$right - 0.025}]]
    if {$body eq "VDD"} {
        rect nwell 0.735 [expr {$y0 - 0.265}] [expr {$right + 0.265}] [expr {$top + 0.265}]
    }
    return [list $right $top]
}

# Nets of a row in order of appearance
proc row_nets {devices} {
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 4 6] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# Every terminal rises or falls on metal2 to its net's metal3 track in a channel between
# rows. Nets seen in two channels, the rails and the ports also run on metal2 spines at
# the left.
proc channel {index base nets} {
    global tracks track_pitch
    set y [expr {$base + 0.6}]
    foreach net $nets {
        dict set tracks $index $net $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.6}]
}

# SINK ROW
# Units interleaved about Xna2 so that the main, auxiliary and tail sinks share one centroid
set sink_units {
    {dummy_n1 nfet_01v8 2 8 VSS VSS VSS}
    {bt1 nfet_01v8 2 8 tail nbias VSS}
    {na1 nfet_01v8 2 8 nsa nbias VSS}
    {nm nfet_01v8 2 8 nsm nbias VSS}
    {na2 nfet_01v8 2 8 nsa nbias VSS}
    {nr nfet_01v8 2 8 nbias nbias VSS}
    {na3 nfet_01v8 2 8 nsa nbias VSS}
    {bt2 nfet_01v8 2 8 tail nbias VSS}
    {dummy_n2 nfet_01v8 2 8 VSS VSS VSS}
}
set top [lindex [row 1 0 VSS $sink_units] 1]
set top [channel 1 $top [row_nets $sink_units]]

# SOURCE ROW
# The main source and the NMOS reference's feed flank Xpa2, so that they share a centroid
# with the auxiliary units. The bias diodes take the outer places.
set source_units {
    {dummy_p1 pfet_01v8 4 8 VDD VDD VDD}
    {pr1 pfet_01v8 4 8 IBCP IBCP VDD}
    {pr2 pfet_01v8 4 8 IBCP IBCP VDD}
    {pa1 pfet_01v8 4 8 psa IBCP VDD}
    {pm pfet_01v8 4 8 psm IBCP VDD}
    {pa2 pfet_01v8 4 8 psa IBCP VDD}
    {pf pfet_01v8 4 8 nbias IBCP VDD}
    {pa3 pfet_01v8 4 8 psa IBCP VDD}
    {pr3 pfet_01v8 4 8 IBCP IBCP VDD}
    {pr4 pfet_01v8 4 8 IBCP IBCP VDD}
    {pr5 pfet_01v8 4 8 IBCP IBCP VDD}
    {dummy_p2 pfet_01v8 4 8 VDD VDD VDD}
}
set top [lindex [row 2 [expr {$top + 0.6}] VDD $source_units] 1]
set top [channel 2 $top [concat {VSS rep} [row_nets $source_units]]]
set upper_base $top

# LOGIC AND STEERING ROWS
# Both rows share one channel. The NMOS row's stubs fall into it across the PMOS row's,
# so its own nets take the upper tracks and the PMOS row's the lower, and only the shared
# nets can meet. OUT runs beside rep.
set pmos {
    {off_p1 pfet_01v8 1.68 0.15 off1 PD VDD}
    {off_p2 pfet_01v8 1.68 0.15 offb PARK off1}
    {pki_p pfet_01v8 0.84 0.15 parking offb VDD}
    {lki_p pfet_01v8 0.84 0.15 lockdb LOCKD VDD}
    {upm_p1 pfet_01v8 0.84 0.15 upm_b UP VDD}
    {upm_p2 pfet_01v8 0.84 0.15 upm_b offb VDD}
    {upmi_p pfet_01v8 0.84 0.15 upm upm_b VDD}
    {upa_p1 pfet_01v8 0.84 0.15 upa_b UP VDD}
    {upa_p2 pfet_01v8 0.84 0.15 upa_b offb VDD}
    {upa_p3 pfet_01v8 0.84 0.15 upa_b lockdb VDD}
    {upai_p pfet_01v8 0.84 0.15 upa upa_b VDD}
    {dnm_p1 pfet_01v8 0.84 0.15 dnm_b DN VDD}
    {dnm_p2 pfet_01v8 0.84 0.15 dnm_b offb VDD}
    {dnmi_p pfet_01v8 0.84 0.15 dnm dnm_b VDD}
    {dna_p1 pfet_01v8 0.84 0.15 dna_b DN VDD}
    {dna_p2 pfet_01v8 0.84 0.15 dna_b offb VDD}
    {dna_p3 pfet_01v8 0.84 0.15 dna_b lockdb VDD}
    {dnai_p pfet_01v8 0.84 0.15 dna dna_b VDD}
    {pv_t pfet_01v8 2 0.5 dtop offb VDD}
    {spm_o pfet_01v8 0.42 0.5 OUT upm_b psm}
    {dpm pfet_01v8 0.42 0.25 OUT upm OUT}
    {spm_r pfet_01v8 0.42 0.5 rep upm psm}
    {spa_o pfet_01v8 0.42 0.5 OUT upa_b psa}
    {dpa pfet_01v8 0.42 0.25 OUT upa OUT}
    {spa_r pfet_01v8 0.42 0.5 rep upa psa}
    {bl1 pfet_01v8_lvt 4 2 bd bd VDD}
    {bl2 pfet_01v8_lvt 4 2 rep bd VDD}
}
set nmos {
    {off_n1 nfet_01v8 0.42 0.15 offb PD VSS}
    {off_n2 nfet_01v8 0.42 0.15 offb PARK VSS}
    {pki_n nfet_01v8 0.42 0.15 parking offb VSS}
    {lki_n nfet_01v8 0.42 0.15 lockdb LOCKD VSS}
    {upm_n1 nfet_01v8 0.84 0.15 upm_b UP upm_x}
    {upm_n2 nfet_01v8 0.84 0.15 upm_x offb VSS}
    {upmi_n nfet_01v8 0.42 0.15 upm upm_b VSS}
    {upa_n1 nfet_01v8 1.26 0.15 upa_b UP upa_x}
    {upa_n2 nfet_01v8 1.26 0.15 upa_x offb upa_y}
    {upa_n3 nfet_01v8 1.26 0.15 upa_y lockdb VSS}
    {upai_n nfet_01v8 0.42 0.15 upa upa_b VSS}
    {dnm_n1 nfet_01v8 0.84 0.15 dnm_b DN dnm_x}
    {dnm_n2 nfet_01v8 0.84 0.15 dnm_x offb VSS}
    {dnmi_n nfet_01v8 0.42 0.15 dnm dnm_b VSS}
    {dna_n1 nfet_01v8 1.26 0.15 dna_b DN dna_x}
    {dna_n2 nfet_01v8 1.26 0.15 dna_x offb dna_y}
    {dna_n3 nfet_01v8 1.26 0.15 dna_y lockdb VSS}
    {dnai_n nfet_01v8 0.42 0.15 dna dna_b VSS}
    {nr_off nfet_01v8 0.42 0.5 nbias PD VSS}
    {pv_b nfet_01v8 1 0.5 dbot parking VSS}
    {snm_o nfet_01v8 0.42 0.5 OUT dnm nsm}
    {dnm nfet_01v8 0.42 0.25 OUT dnm_b OUT}
    {snm_r nfet_01v8 0.42 0.5 rep dnm_b nsm}
    {sna_o nfet_01v8 0.42 0.5 OUT dna nsa}
    {dna nfet_01v8 0.42 0.25 OUT dna_b OUT}
    {sna_r nfet_01v8 0.42 0.5 rep dna_b nsa}
    {bi1 nfet_01v8_lvt 2 1 bd OUT tail}
    {bi2 nfet_01v8_lvt 2 1 rep rep tail}
}
set shared {}
set pmos_only {}
set nmos_only {}
foreach net [row_nets $pmos] {
    if {$net in [row_nets $nmos]} {
        if {$net ni {OUT rep}} {lappend shared $net}
    } else {
        lappend pmos_only $net
    }
}
foreach net [row_nets $nmos] {
    if {$net ni $shared && $net ni {OUT rep}} {lappend nmos_only $net}
}
lassign [row 3 [expr {$top + 0.6}] VDD $pmos] pmos_right top
set top [channel 3 $top [concat $pmos_only {OUT rep} $shared $nmos_only]]
lassign [row 3 [expr {$top + 0.6}] VSS $nmos] nmos_right top

# PARKING DIVIDER
# Four 75 um bars in one ring, turned to run along x. From the bottom bar up they are
# Xrt1, Xrt2, Xrb1 and Xrb2, joined in series by jogs at alternate ends.
set divider_x 1.0
set divider_y [expr {$top + 0.6}]
box values [grid $divider_x]um [grid $divider_y]um [grid $divider_x]um [grid $divider_y]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rdiv l 75 nx 4 viagr 100
select cell rdiv
clockwise 90
select clear
set left_end [expr {$divider_x + 0.595}]
set right_end [expr {$divider_x + 77.59}]
set bar_y {}
foreach offset {0.74 1.57 2.4 3.23} {
    lappend bar_y [expr {$divider_y + $offset}]
}
lassign $bar_y bar1 bar2 bar3 bar4
rect metal1 $right_end [expr {$bar1 - 0.125}] [expr {$right_end + 0.26}] [expr {$bar2 + 0.125}]
rect metal1 $left_end [expr {$bar2 - 0.125}] [expr {$left_end + 0.26}] [expr {$bar3 + 0.125}]
rect metal1 $right_end [expr {$bar3 - 0.125}] [expr {$right_end + 0.26}] [expr {$bar4 + 0.125}]
pin 5 dtop [expr {$left_end + 0.405}] $bar1 1
pin 5 OUT [expr {$left_end + 1.105}] $bar3 1
pin 5 dbot [expr {$left_end + 1.805}] $bar4 1
lappend rails [list VSS $divider_y [expr {$divider_x + 80.265}]]
set divider_right [expr {$divider_x + 80.29}]
set top [channel 5 [expr {$divider_y + 3.97}] {dtop OUT dbot}]
set block_top $top

# REPLICA CAPACITOR
# Placed right of the upper rows. Both plates come down on fourth metal to the rep and
# VSS tracks of the channel above the source row, which run on under it.
set mim_x [expr {max($pmos_right, $nmos_right, $divider_right) + 2.5}]
set mim_y [expr {$upper_base + 1.0}]
box values [grid $mim_x]um [grid $mim_y]um [grid $mim_x]um [grid $mim_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 crep w 22 l 22
set mim_cx [expr {$mim_x + 11.93}]
set mim_cy [expr {$mim_y + 11.2}]
set rep_x [expr {$mim_cx - 9.5}]
set vss_x [expr {$mim_cx + 11.67}]
set rep_track [dict get $tracks 2 rep]
set vss_track [dict get $tracks 2 VSS]
rect metal4 [expr {$rep_x - 0.5}] [expr {$rep_track - 0.25}] [expr {$rep_x + 0.5}] [expr {$mim_cy - 10.0}]
rect via3 [expr {$rep_x - 0.16}] [expr {$rep_track - 0.16}] [expr {$rep_x + 0.16}] [expr {$rep_track + 0.16}]
rect metal4 [expr {$vss_x - 0.24}] [expr {$vss_track - 0.25}] [expr {$vss_x + 0.24}] [expr {$mim_cy - 10.5}]
rect via3 [expr {$vss_x - 0.16}] [expr {$vss_track - 0.16}] [expr {$vss_x + 0.16}] [expr {$vss_track + 0.16}]
lappend reach [list 2 rep $rep_x] [list 2 VSS $vss_x]

# SPINES
# Every port, both rails and every net seen in two channels gets one
set ports {VDD VSS UP DN LOCKD PD PARK IBCP OUT}
set spine_nets {VSS VDD}
set seen {}
dict for {index nets} $tracks {
    dict for {net y} $nets {
        dict lappend seen $net $index
    }
}
foreach net [concat $ports [lsort [dict keys $seen]]] {
    if {$net in $spine_nets} continue
    if {$net in $ports || [llength [dict get $seen $net]] > 1} {
        lappend spine_nets $net
    }
}
set spine {}
set x -0.8
foreach net $spine_nets {
    dict set spine $net $x
    set x [expr {$x - $spine_pitch}]
}

# TRACKS AND STUBS
set extent {}
foreach pin $pins {
    lassign $pin index net x y
    dict lappend extent "$index $net" $x
    set track_y [dict get $tracks $index $net]
    lassign [stub $index $net $y] low high
    rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
    rect via2 [expr {$x - 0.14}] [expr {$track_y - 0.14}] [expr {$x + 0.14}] [expr {$track_y + 0.14}]
}
foreach entry $reach {
    lassign $entry index net x
    dict lappend extent "$index $net" $x
}
set spine_span {}
dict for {index nets} $tracks {
    dict for {net track_y} $nets {
        set xs [dict get $extent "$index $net"]
        if {[dict exists $spine $net]} {
            set spine_x [dict get $spine $net]
            lappend xs $spine_x
            rect via2 [expr {$spine_x - 0.14}] [expr {$track_y - 0.14}] [expr {$spine_x + 0.14}] [expr {$track_y + 0.14}]
            dict lappend spine_span $net $track_y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track_y - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track_y + 0.17}]
    }
}

# RAILS
foreach rail $rails {
    lassign $rail net y right
    set spine_x [dict get $spine $net]
    rect metal1 [expr {$spine_x - 0.16}] [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    rect metal1 [expr {$spine_x - 0.16}] [expr {$y - 0.13}] [expr {$spine_x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$spine_x - 0.13}] [expr {$y - 0.13}] [expr {$spine_x + 0.13}] [expr {$y + 0.13}]
    dict lappend spine_span $net $y
}

# SPINES AND PORTS
foreach net $spine_nets {
    set spine_x [dict get $spine $net]
    set ys [dict get $spine_span $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in $ports} {
        set high [expr {max($high, $block_top - 0.5)}]
    }
    rect metal2 [expr {$spine_x - 0.14}] [expr {$low - 0.185}] [expr {$spine_x + 0.14}] [expr {$high + 0.185}]
}
set index 1
foreach net $ports {
    set spine_x [dict get $spine $net]
    box values [grid [expr {$spine_x - 0.14}]]um [grid [expr {$block_top - 0.9}]]um \
        [grid [expr {$spine_x + 0.14}]]um [grid [expr {$block_top - 0.5}]]um
    label $net c metal2
    port make $index
    incr index
}

gds write wh_charge_pump.gds
quit -noprompt
