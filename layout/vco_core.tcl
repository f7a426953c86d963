# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc centred {x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    box [expr {$x - $half_width}]um [expr {$y - $half_height}]um [expr {$x + $half_width}]um [expr {$y + $half_height}]um
}

# Metal pads are kept at 0.42 um square or more for the minimum area of Metal2 to Metal5
proc pad {level x y} {
    centred $x $y 0.42 0.42
    paint m$level
}

# One cut from level to level + 1, drawn by the kit's via procedures, which measure in internal units
proc cut {level x y} {
    set size [expr {$level == 5 ? 0.9 : 0.2}]
    centred $x $y $size $size
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut $level $x $y
        pad $level $x $y
    }
    if {$to < 6} {pad $to $x $y}
}

proc wire {level x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect m$level [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect m$level [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A kit device with its origin at x y
proc place {name device x y args} {
    set turn 0
    if {[dict exists $args rotate]} {
        set turn [dict get $args rotate]
        set args [dict remove $args rotate]
    }
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$turn} {rotate $turn}
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x1 + $x2) / 2.0}]um
    move n [expr {$y - ($y1 + $y2) / 2.0}]um
    select clear
}

proc pitch {l} {expr {$l + 0.38}}

proc column {x l fingers k} {expr {$x + ($k - $fingers / 2.0) * [pitch $l]}}

proc gate_offset {w} {expr {$w / 2.0 + 0.22}}

# Devices 0.42 um long or more get shorter source and drain vias, and ones under 0.58 um wide none,
# since the kit's full-length Metal2 there comes within 0.15 um of the gate's.
proc mos {name device x y w l fingers {extra {}}} {
    set options [list w $w l $l nf $fingers conn_gates 1 guard 0]
    if {$l >= 0.42} {lappend options viasrc 80 viadrn 80}
    if {$w < 0.58} {lappend options viasrc 0 viadrn 0}
    place $name $device $x $y {*}$options {*}$extra

    # A single finger's gate pads are under the minimum area of Metal2
    if {$fingers == 1} {
        foreach side {1 -1} {
            set gate_y [expr {$y + $side * [gate_offset $w]}]
            rect m2 [expr {$x - 0.4}] [expr {$gate_y - 0.1}] [expr {$x + 0.4}] [expr {$gate_y + 0.1}]
        }
    }
}

# Vias from the drain and source columns to Metal3 at drain_y and source_y
proc tap_columns {x y l fingers drain_y source_y} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set column_x [column $x $l $fingers $k]
        cut 2 $column_x [expr {$k % 2 ? $y + $source_y : $y + $drain_y}]
    }
}

# Vias from the gate strip to Metal3, on the top (1) or bottom (-1) side
proc tap_gate {x y w l fingers side} {
    set gate_y [expr {$y + $side * [gate_offset $w]}]
    if {$fingers == 1} {
        cut 2 $x $gate_y
        rect m3 [expr {$x - 0.3}] [expr {$gate_y - 0.13}] [expr {$x + 0.3}] [expr {$gate_y + 0.13}]
    } else {
        # One even strip, since the vias' own Metal2 would leave narrow notches between them
        rect m2 [column $x $l $fingers 0] [expr {$gate_y - 0.145}] [column $x $l $fingers $fingers] [expr {$gate_y + 0.145}]
        for {set k 1} {$k < $fingers} {incr k} {cut 2 [column $x $l $fingers $k] $gate_y}
        strap [expr {[column $x $l $fingers 1] - 0.3}] [expr {[column $x $l $fingers [expr {$fingers - 1}]] + 0.3}] $gate_y 0.3
    }
    return $gate_y
}

proc strap {x1 x2 y height} {
    rect m3 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

# Guard rings from the kit: a substrate ring, or an n-well with its tap ring, on the box's outline
proc ring {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "nwell"} {sg13g2::nwell_draw} else {sg13g2::subconn_guard_draw}
}

# A point of a ring up to a Metal3 wire
proc ring_tap {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut 1 $x $y
    pad 2 $x $y
    cut 2 $x $y
}

# A ring's top right corner to its supply trunk on Metal3
proc tie {x y net} {
    global trunk
    ring_tap $x $y
    wire 3 $x $y [dict get $trunk $net] $y
    reach $net $y
}

# Trunks run on Metal4 at the right; reach records where a Metal3 wire meets one
set trunk [dict create]
set trunk_x 40.0
foreach net {vss vdd gc vt bank2 bank1 bank0 net15 net12 net9 en enb ibc net1 net3 net2 net4 vc ibt} {
    dict set trunk $net $trunk_x
    set trunk_x [expr {$trunk_x + 1.0}]
}
set reached [dict create]

proc reach {net y} {
    global reached
    dict lappend reached $net $y
}

# Metal4 from a point on Metal3 to y, with a via at each end
proc drop {x y1 y2} {
    cut 3 $x $y1
    cut 3 $x $y2
    wire 4 $x $y1 $x $y2 0.2
}

load vco_core
drc off
box 0 0 0 0

# TANK PORTS
# Sizes are in microns, and x = 0 is the tank's axis. Each pair is drawn as two blocks, the
# device that drives p or sp under its own port and its partner under the other port with the
# gate on the opposite side, so the two halves of the tank see the same wiring turned by 180
# degrees. Cross-coupling wires run on the gate side and cross the axis once.

set p_x -18.0
set n_x 18.0
set sp_x -31.0
set sn_x 31.0
set pad_y 0.0

# From a strap up to a bus, without a Metal3 pad that would crowd the next strap
proc to_bus {x y} {
    cut 3 $x $y
    stack $x $y 4 6
}

# A gate strap up to the other port's bus. The single vias of to_bus would add about 20 ohm to
# the gate row, so Metal3 to Metal5 get five vias each, on the strap's side of the bus.
proc gate_to_bus {x y} {
    set inward [expr {$x < 0 ? 1 : -1}]
    for {set k 0} {$k < 5} {incr k} {
        cut 3 [expr {$x + $inward * 0.5 * $k}] $y
        cut 4 [expr {$x + $inward * 0.5 * $k}] $y
    }
    foreach level {3 4 5} {
        rect m$level [expr {$x - $inward * 0.21}] [expr {$y - 0.21}] [expr {$x + $inward * 2.21}] [expr {$y + 0.21}]
    }
    cut 5 $x $y
}

# Three vias in a column on a resistor head's Metal2, up to the given level
proc head_stack {x y top} {
    foreach offset {-0.5 0 0.5} {
        for {set level 2} {$level < $top} {incr level} {cut $level $x [expr {$y + $offset}]}
    }
    for {set level 3} {$level <= $top} {incr level} {
        rect m$level [expr {$x - 0.21}] [expr {$y - 0.71}] [expr {$x + 0.21}] [expr {$y + 0.71}]
    }
}

# A pair device with its gate on one side only (1 on top, -1 below). The drains rise at the centre
# to a Metal3 strap, and every source column runs on Metal1 to source_y on the far side, so the
# drain columns stay short. Their vias are kept just long enough for the minimum area of Metal2.
proc pair_mos {name device x y w l fingers side source_y} {
    set cover [expr {min(100, int(ceil(100.0 * 0.8 / ($w - 0.15))))}]
    set gate [expr {$side > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    mos $name $device $x $y $w $l $fingers [list viasrc 0 viadrn $cover viagate 0 diffcov [expr {min(100, $cover + 8)}] {*}$gate]
    for {set k 0} {$k <= $fingers} {incr k} {
        set column_x [column $x $l $fingers $k]
        if {$k % 2} {
            rect m1 [expr {$column_x - 0.08}] $y [expr {$column_x + 0.08}] $source_y
        } else {
            cut 2 $column_x $y
        }
    }
    strap [expr {[column $x $l $fingers 0] - 0.15}] [expr {[column $x $l $fingers [expr {$fingers - $fingers % 2}]] + 0.15}] $y 0.28

    # The kit's Metal1 gate row is strapped on Metal3, with a via stack every fourth finger and at
    # the last one. A Metal2 strip along the row would add capacitance to the well.
    set gate_y [expr {$y + $side * [gate_offset $w]}]
    set taps {}
    for {set k 1} {$k < $fingers - 1} {incr k 4} {lappend taps $k}
    lappend taps [expr {$fingers - 1}]
    foreach k $taps {
        set tap_x [column $x $l $fingers $k]
        cut 1 $tap_x $gate_y
        pad 2 $tap_x $gate_y
        cut 2 $tap_x $gate_y
    }
    strap [expr {[column $x $l $fingers [lindex $taps 0]] - 0.21}] [expr {[column $x $l $fingers [lindex $taps end]] + 0.21}] $gate_y 0.5
    return $gate_y
}

# SECONDARY BIAS RESISTOR
# R5 lies between the secondary's ports

set y -3.0
place xr5 rsil 0 $y w 1 l 61.57 bar 0 guard 0 rotate 90
foreach {x net_x} [list -31.12 $sp_x 31.12 $sn_x] {
    cut 2 $x $y
    pad 2 $x $y
    to_bus $net_x $y
    wire 3 $x $y $net_x $y 0.42
}

# SECONDARY PMOS PAIR
# MP3 under sp with its gate on top, MP4 under sn with its gate below, each in its own n-well
# ring so that the gate resistors can sit on the substrate between them

set y -9.0
set w 2.0
set l 0.2
set fingers 40
set ring_half 2.5
set gn_y [pair_mos xmp3 sg13_lv_pmos -19.8 $y $w $l $fingers 1 [expr {$y - $ring_half}]]
set gp_y [pair_mos xmp4 sg13_lv_pmos 19.8 $y $w $l $fingers -1 [expr {$y + $ring_half}]]
set drain_y $y
to_bus $sp_x $drain_y
to_bus $sn_x $drain_y
strap -8.2 -7.25 $drain_y 0.28
strap 7.25 8.2 $drain_y 0.28
ring nwell -33.5 [expr {$y - $ring_half}] -7.4 [expr {$y + $ring_half}]
ring nwell 7.4 [expr {$y - $ring_half}] 33.5 [expr {$y + $ring_half}]
ring_tap 33.5 [expr {$y + $ring_half}]
tie -7.4 [expr {$y + $ring_half}] vdd

# GATE RESISTORS
# R12 (gn to MP3) and R13 (gp to MP4) lie across the gap, their outer heads on the gate straps and
# their inner heads on the Metal5 runs that cross the axis to the coupling capacitors.
# Gate network of MP3 and MP4, 40 fingers of 2 um contacted at one end, strapped every fourth
# finger: 42 ohm a finger, 7.7 ohm for the row from the resistor's head. With R12 or R13 (74.6 ohm)
# and the Metal5 run from C2 or C3 it is 98 ohm, of which the extraction keeps only the resistor.

set y -9.7
place xr12 rppd -3 $y w 10 l 2.6 bar 0 guard 0 rotate 90
place xr13 rppd 3 $y w 10 l 2.6 bar 0 guard 0 rotate 90
set riser_x 8.9
foreach {side gate_y} [list -1 $gn_y 1 $gp_y] {
    set outer [expr {$side * 4.54}]
    set inner [expr {$side * 1.46}]
    strap [expr {$side * 8.78}] $outer $gate_y 0.5
    head_stack $outer $gate_y 3
    head_stack $inner $gate_y 5
    wire 5 $inner $gate_y [expr {-$side * $riser_x}] $gate_y 0.3
}

# SECONDARY NMOS PAIR
# MN3 and MN4 on the axis, cross-coupled through the sp and sn risers beside them, with R14 and
# R15 from sp and sn to the ring.
# Gate network, five 2 um fingers of 55 ohm fed from one end, two via stacks, the strap to the
# other side's riser and its via: about 34 ohm a side.

set y -19.5
set w 2.0
set l 0.13
set fingers 5
set ring_half 3.5
set mn3_gate [pair_mos xmn3 sg13_lv_nmos -3 $y $w $l $fingers 1 [expr {$y - $ring_half}]]
set mn4_gate [pair_mos xmn4 sg13_lv_nmos 3 $y $w $l $fingers -1 [expr {$y + $ring_half}]]
set sp_riser -7.4
set sn_riser 7.4
strap $sp_riser -2.0 $y 0.28
strap 2.0 $sn_riser $y 0.28
strap -2.4 $sn_riser $mn3_gate 0.3
strap $sp_riser 2.4 $mn4_gate 0.3
foreach {x gate_y} [list $sp_riser $mn4_gate $sn_riser $mn3_gate] {
    wire 4 $x $mn4_gate $x $drain_y 0.2
    foreach join_y [list $gate_y $y $drain_y] {cut 3 $x $join_y}
}
set head_y [expr {$y + 3.8 / 2 + 0.24}]
foreach {name side riser} [list xr14 -1 $sp_riser xr15 1 $sn_riser] {
    set x [expr {$side * 6.0}]
    place $name rppd $x $y w 1 l 3.8 bar 0 guard 0
    cut 3 $riser $head_y
    wire 3 $riser $head_y $x $head_y 0.3
    cut 2 $x $head_y
    rect m1 [expr {$x - 0.25}] [expr {$y - $ring_half}] [expr {$x + 0.25}] [expr {2 * $y - $head_y}]
}
ring psub -8 [expr {$y - $ring_half}] 8 [expr {$y + $ring_half}]
set ring_bottom [expr {$y - $ring_half}]

# SECONDARY COUPLING CAPACITORS
# C3 (p to gp) and C2 (n to gn) under the tank ports, R4 and R3 from vt between them

set y -21.5
place xc3 cap_cmim $p_x $y w 16 l 16
place xc2 cap_cmim $n_x $y w 16 l 16
set y_res -28.0
set length 4.65
place xr4 rppd -4 $y_res w 0.5 l $length bar 0 guard 0
place xr3 rppd 4 $y_res w 0.5 l $length bar 0 guard 0
set top [expr {$y_res + $length / 2 + 0.24}]
set bottom [expr {$y_res - $length / 2 - 0.24}]
foreach x {-4 4} {
    stack $x $top 2 3
    stack $x $bottom 2 3
}
wire 3 -4 $bottom [dict get $trunk vt] $bottom
reach vt $bottom
foreach {side gate_y} [list -1 $gp_y 1 $gn_y] {
    set x [expr {$side * $riser_x}]
    wire 3 [expr {$side * 4}] $top $x $top
    stack $x $top 3 5
    # Both risers start level with gn, so the two carry equal lengths
    wire 5 $x [expr {max($gn_y, $gp_y) - 0.2}] $x [expr {min($y, $top)}] 0.3
    # Bottom plate tab reaching the riser
    rect m5 [expr {$side * 9.6}] [expr {$y - 0.5}] [expr {$side * 8.5}] [expr {$y + 0.5}]
}
ring psub -6 [expr {$y_res - 3.5}] 6 [expr {$y_res + 3.5}]
# The secondary NMOS ring is tied down the axis to this one, so no supply wire passes C2 alone
rect m1 -0.25 [expr {$y_res + 3.5}] 0.25 $ring_bottom
set ring_bottom [expr {$y_res - 3.5}]
ring_tap 6 $ring_bottom
wire 3 6 $ring_bottom [dict get $trunk vss] $ring_bottom
reach vss $ring_bottom

# CORE PMOS PAIR
# MP1 under p with its gate on top, MP2 under n with its gate below.
# Gate network of each, 50 fingers of 4 um, contacted at one end, strapped every fourth finger
# and fed from the other port's bus: 92 ohm a finger, 13.3 ohm for the row, its lead and vias.

set y -37.8
set w 4.0
set l 0.13
set fingers 50
set ring_half 3.3
set mp1_gate [pair_mos xmp1 sg13_lv_pmos -13.3 $y $w $l $fingers 1 [expr {$y - $ring_half}]]
set mp2_gate [pair_mos xmp2 sg13_lv_pmos 13.3 $y $w $l $fingers -1 [expr {$y + $ring_half}]]
strap -1.2 $n_x $mp1_gate 0.5
strap $p_x 1.2 $mp2_gate 0.5
to_bus $p_x $y
to_bus $n_x $y
gate_to_bus $n_x $mp1_gate
gate_to_bus $p_x $mp2_gate
ring nwell -28 [expr {$y - $ring_half}] 28 [expr {$y + $ring_half}]
tie 28 [expr {$y + $ring_half}] vdd

# CORE NMOS PAIR
# MN1 under p with its gate on top, MN2 under n with its gate below. Their sources join on
# Metal1 bars on the far sides, and the tail rises from the bars.
# Gate network of each, 40 fingers of 3 um, contacted at one end, strapped every fourth finger
# and fed from the other port's bus: 74 ohm a finger, 13.2 ohm for the row, its lead and vias.

set y -45.3
set w 3.0
set fingers 40
set bar 2.4
set mn1_gate [pair_mos xmn1 sg13_lv_nmos -11 $y $w $l $fingers 1 [expr {$y - $bar}]]
set mn2_gate [pair_mos xmn2 sg13_lv_nmos 11 $y $w $l $fingers -1 [expr {$y + $bar}]]
strap -1.4 $n_x $mn1_gate 0.5
strap $p_x 1.4 $mn2_gate 0.5
to_bus $p_x $y
to_bus $n_x $y
gate_to_bus $n_x $mn1_gate
gate_to_bus $p_x $mn2_gate
foreach {x side} {-11 -1 11 1} {
    rect m1 [expr {[column $x $l $fingers 1] - 0.08}] [expr {$y + $side * $bar - 0.25}] [expr {[column $x $l $fingers 39] + 0.08}] [expr {$y + $side * $bar + 0.25}]
}
ring psub -23 [expr {$y - 3.2}] 23 [expr {$y + 3.2}]
tie 23 [expr {$y + 3.2}] vss
set pair_y $y

# TAIL
# MN5 as two halves of 50 fingers, its drains tied to the pair's source bars at six points.
# Gate network, 100 fingers of 3.5 um, contacted at the bottom end, Metal2 and Metal3 straps on
# every column, fed from the gc trunk: 83 ohm a finger, 17.2 ohm for the row, its lead and the
# via on the trunk.

set y -52.8
set w 3.5
set fingers 50
foreach {name x} {xmn5a -13.5 xmn5b 13.5} {
    mos $name sg13_lv_nmos $x $y $w $l $fingers {topc 0 botc 1}
    tap_columns $x $y $l $fingers 0.6 -0.6
    tap_gate $x $y $w $l $fingers -1
}
strap -26.4 26.4 [expr {$y + 0.6}] 0.6
strap -26.4 [dict get $trunk vss] [expr {$y - 0.6}] 0.6
reach vss [expr {$y - 0.6}]
set gc_y [expr {$y - [gate_offset $w]}]
strap -26.4 [dict get $trunk gc] $gc_y 0.3
reach gc $gc_y
foreach {x side} {-19 -1 -11 -1 -3 -1 3 1 11 1 19 1} {
    set bar_y [expr {$pair_y + $side * $bar}]
    ring_tap $x $bar_y
    pad 3 $x $bar_y
    drop $x $bar_y [expr {$y + 0.6}]
}
ring psub -28 [expr {$y - 3.0}] 28 [expr {$y + 3.0}]
tie 28 [expr {$y + 3.0}] vss

# FIXED TANK CAPACITORS
# C20 and C21 from p and n to vss, under the buses just above the bank. Their bottom plates reach
# the top corners of bit 2's ring, which is tied to vss.

set bank_y -77.5
set bank_ring_x 9.8
set bank_ring_half 10.6
set size 12.3
set y [expr {$bank_y + 14.6}]
place xc20 cap_cmim $p_x $y w $size l $size
place xc21 cap_cmim $n_x $y w $size l $size
set corner_y [expr {$bank_y + $bank_ring_half}]
foreach side {-1 1} {
    set x [expr {$side * $bank_ring_x}]
    ring_tap $x $corner_y
    stack $x $corner_y 3 5
    set cap_edge [expr {$n_x - $size / 2.0 - 0.6}]
    rect m5 $x [expr {$corner_y - 0.5}] [expr {$side * ($cap_edge + 0.1)}] [expr {$corner_y + 0.5}]
}

# SWITCHED BANK
# Each bit: its capacitors under the tank buses, the switch between them, and the two bias
# resistors beside the switch, fed from the bit's inverter below.
# Gate network of the switches, 2 um fingers contacted at both ends but fed on the top row only,
# Metal2 and Metal3 straps on every column, fed from the bit's trunk: 56 ohm a finger, 37.6, 29.2
# and 24.7 ohm for MN13, MN16 and MN19 with their leads and the via on each trunk.

set bit_y $bank_y
foreach {bit size fingers common} {
    2 12.30 20 net15
    1 8.73 10 net12
    0 6.19 5 net9
} {
    set y $bit_y
    set w 2.0
    place xc_bank${bit}_p cap_cmim $p_x $y w $size l $size
    place xc_bank${bit}_n cap_cmim $n_x $y w $size l $size
    mos xmn_bank$bit sg13_lv_nmos 0 $y $w $l $fingers
    tap_columns 0 $y $l $fingers 0.5 -0.5
    set gate_y [tap_gate 0 $y $w $l $fingers 1]
    set half [expr {$fingers * [pitch $l] / 2.0}]
    strap -10.3 $half [expr {$y + 0.5}] 0.28
    strap -$half 10.3 [expr {$y - 0.5}] 0.28
    strap -$half [dict get $trunk bank$bit] $gate_y 0.3
    reach bank$bit $gate_y
    foreach {side offset} {-1 0.5 1 -0.5} {
        set x [expr {$side * 8.5}]
        place xr_bank${bit}_$side rppd $x $y w 0.5 l 19 bar 0 guard 0
        foreach end {9.74 -9.74} {stack $x [expr {$y + $end}] 2 3}
        drop $x [expr {$y + $offset}] [expr {$y + 9.74}]
        # Bottom plate tab, clear of the dielectric's edge
        set cap_edge [expr {$n_x - $size / 2.0 - 0.6}]
        rect m5 [expr {$side * ($cap_edge + 0.1)}] [expr {$y + $offset - 0.5}] [expr {$side * 9.9}] [expr {$y + $offset + 0.5}]
        stack [expr {$side * 10.3}] [expr {$y + $offset}] 3 5
    }
    wire 3 -8.5 [expr {$y - 9.74}] [dict get $trunk $common] [expr {$y - 9.74}]
    reach $common [expr {$y - 9.74}]
    ring psub -$bank_ring_x [expr {$y - $bank_ring_half}] $bank_ring_x [expr {$y + $bank_ring_half}]
    tie $bank_ring_x [expr {$y + $bank_ring_half}] vss
    set bank_bottom [expr {$y - $size / 2.0}]
    set ring_bottom [expr {$y - $bank_ring_half}]
    set bit_y [expr {$bit_y - 23.0}]
}

# TANK BUSES AND COIL PADS
# p and n run down on TopMetal1 from their pads to the last bank bit, touching the capacitors'
# top plates on the way. sp and sn stop just past the secondary pair.

foreach {net x bottom} [list p $p_x $bank_bottom n $n_x $bank_bottom sp $sp_x -10.4 sn $sn_x -10.4] {
    rect m6 [expr {$x - 2}] $bottom [expr {$x + 2}] [expr {$pad_y + 2}]
    centred $x $pad_y 4 4
    units internal
    sg13g2::via6_draw
    units microns
    centred $x $pad_y 1 1
    label $net c metal7
}

# BIAS ROWS
# Small devices in two rows. Drains and sources rise on Metal4 to tracks above the row, gates
# fall to tracks below, and every track ends on its trunk.

proc track_y {row side net} {
    global tracks
    set index [lsearch [dict get $tracks $row $side] $net]
    set edge [dict get $tracks $row ${side}_edge]
    expr {$side eq "up" ? $edge + 0.6 * $index : $edge - 0.6 * $index}
}

proc to_track {row side net x y} {
    global track_ends
    set target [track_y $row $side $net]
    drop $x $y $target
    dict lappend track_ends "$row $side $net" $x
}

# A transistor of the bias rows: drain, gate and source nets; a diode's gate joins its drain
proc bias_mos {row name device x y w l fingers drain gate source} {
    mos $name $device $x $y $w $l $fingers
    set first [column $x $l $fingers 0]
    set second [column $x $l $fingers 1]
    if {$w < 0.58} {
        # Too short for a via on the columns: leave sideways on Metal1
        rect m1 [expr {$first - 0.7}] [expr {$y - 0.13}] $first [expr {$y + 0.13}]
        rect m1 $second [expr {$y - 0.13}] [expr {$second + 0.7}] [expr {$y + 0.13}]
        set first [expr {$first - 0.6}]
        set second [expr {$second + 0.6}]
        stack $first $y 1 3
        stack $second $y 1 3
        set drain_y $y
        set source_y $y
    } elseif {$fingers == 1} {
        cut 2 $first $y
        cut 2 $second $y
        rect m3 [expr {$first - 0.13}] [expr {$y - 0.3}] [expr {$first + 0.13}] [expr {$y + 0.3}]
        rect m3 [expr {$second - 0.13}] [expr {$y - 0.3}] [expr {$second + 0.13}] [expr {$y + 0.3}]
        set drain_y $y
        set source_y $y
    } else {
        set drain_y [expr {$y + 0.35}]
        set source_y [expr {$y - 0.35}]
        tap_columns $x $y $l $fingers 0.35 -0.35
        strap [expr {$first - 0.1}] [expr {[column $x $l $fingers $fingers] + 0.1}] $drain_y 0.3
        strap [expr {$second - 0.3}] [expr {[column $x $l $fingers [expr {$fingers - 1}]] + 0.3}] $source_y 0.3
    }
    set gate_y [tap_gate $x $y $w $l $fingers -1]
    to_track $row down $gate $x $gate_y
    if {$drain eq $gate} {
        cut 3 $first $drain_y
        wire 4 $first $drain_y $first $gate_y 0.2
        wire 4 $first $gate_y $x $gate_y 0.2
    } else {
        to_track $row up $drain $first $drain_y
    }
    to_track $row up $source $second $source_y
}

# A resistor of the bias rows, lying along the row
proc bias_res {row name x y width length left right} {
    place $name rppd $x $y w $width l $length bar 0 guard 0 rotate 90
    foreach {end net} [list [expr {$x - $length / 2.0 - 0.24}] $left [expr {$x + $length / 2.0 + 0.24}] $right] {
        cut 2 $end $y
        pad 2 $end $y
        rect m3 [expr {$end - 0.21}] [expr {$y - 0.21}] [expr {$end + 0.21}] [expr {$y + 0.21}]
        to_track $row up $net $end $y
    }
}

set tracks [dict create]
set pmos_y [expr {$ring_bottom - 14.4}]
set nmos_y [expr {$pmos_y - 25.0}]
dict set tracks pmos up {vdd enb net3 vt net4 net9 net12 net15}
dict set tracks pmos down {en net1 vt vc bank0 bank1 bank2}
dict set tracks nmos up {vss ibc gc enb net1 net2 vt net9 net12 net15 vdd net4}
dict set tracks nmos down {ibc en enb vc net3 ibt bank0 bank1 bank2}
dict set tracks pmos up_edge [expr {$pmos_y + 4.6}]
dict set tracks pmos down_edge [expr {$pmos_y - 4.6}]
dict set tracks nmos up_edge [expr {$nmos_y + 4.6}]
dict set tracks nmos down_edge [expr {$nmos_y - 4.6}]
set track_ends [dict create]

# Wide devices are folded into fingers of at most 5 um to keep the rows' height
set x -36.0
foreach {name w l fingers drain gate source width} {
    xmp9 1 0.13 1 enb en vdd 2.5
    xmp13 5 0.5 4 net1 net1 vdd 5
    xmp14 5 0.5 4 net3 net1 vdd 5
    xmp11 2.5 0.2 4 vt vt vdd 3.5
    xmp12 1 0.13 1 vt en vdd 2.5
    xmp10 4 0.5 8 vt vc net4 8.5
    xmp15 1 0.13 1 net9 bank0 vdd 2.5
    xmp16 1 0.13 1 net12 bank1 vdd 2.5
    xmp17 1 0.13 1 net15 bank2 vdd 2.5
} {
    set x [expr {$x + $width / 2.0}]
    bias_mos pmos $name sg13_lv_pmos $x $pmos_y $w $l $fingers $drain $gate $source
    set x [expr {$x + $width / 2.0}]
}
ring nwell -37 [expr {$pmos_y - 3.6}] [expr {$x + 1}] [expr {$pmos_y + 3.6}]
tie [expr {$x + 1}] [expr {$pmos_y + 3.6}] vdd

set x -36.0
foreach {name w l fingers drain gate source width} {
    xmn6 2.5 0.13 2 ibc ibc vss 3
    xmn7 2 0.13 1 ibc en gc 2.5
    xmn8 1 0.13 1 gc enb vss 2.5
    xmn9 0.5 0.13 1 enb en vss 3
    xmn10 4 1 2 net1 vc net2 4.5
    xmn22 4 1 2 net3 net3 vss 4.5
    xmn23 4 1 2 vt net3 vss 4.5
    xmn12 3.2 1 2 vt ibt vss 4.5
    xmn11 2 1 1 ibt ibt vss 3
    xmn24 0.5 0.13 1 net9 bank0 vss 3
    xmn25 0.5 0.13 1 net12 bank1 vss 3
    xmn26 0.5 0.13 1 net15 bank2 vss 3
} {
    set x [expr {$x + $width / 2.0}]
    bias_mos nmos $name sg13_lv_nmos $x $nmos_y $w $l $fingers $drain $gate $source
    set x [expr {$x + $width / 2.0}]
}
bias_res nmos xr1 [expr {$x + 8.5}] [expr {$nmos_y + 1.5}] 1.5 12 net2 vss
bias_res nmos xr2 [expr {$x + 14.5}] [expr {$nmos_y - 1.5}] 1.5 26 vdd net4

# Tail bias capacitor C1, left of the rows
set x_cap -50.0
place xc1 cap_cmim $x_cap $nmos_y w 12 l 12
rect m6 [expr {$x_cap + 5}] [expr {$nmos_y + 1.5}] [expr {$x_cap + 10.5}] [expr {$nmos_y + 3.5}]
stack [expr {$x_cap + 9.7}] [expr {$nmos_y + 2.5}] 3 6
to_track nmos up gc [expr {$x_cap + 9.7}] [expr {$nmos_y + 2.5}]
rect m5 [expr {$x_cap + 5}] [expr {$nmos_y - 3}] [expr {$x_cap + 8.6}] [expr {$nmos_y - 2}]
stack [expr {$x_cap + 8.1}] [expr {$nmos_y - 2.5}] 3 5
to_track nmos up vss [expr {$x_cap + 8.1}] [expr {$nmos_y - 2.5}]

ring psub -37 [expr {$nmos_y - 3.6}] [expr {$x + 30}] [expr {$nmos_y + 3.6}]
tie [expr {$x + 30}] [expr {$nmos_y + 3.6}] vss

# Tracks, each to its trunk
dict for {key ends} $track_ends {
    lassign $key row side net
    set y [track_y $row $side $net]
    wire 3 [tcl::mathfunc::min {*}$ends] $y [dict get $trunk $net] $y
    reach $net $y
}

# TRUNKS AND PORT LABELS

dict for {net heights} $reached {
    set x [dict get $trunk $net]
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    foreach y $heights {cut 3 $x $y}
    wire 4 $x [expr {$low - 0.3}] $x [expr {$high + 0.3}] [expr {$net in {vss vdd} ? 0.6 : 0.3}]
    if {$net in {vdd vss vc ibc ibt bank2 bank1 bank0 en}} {
        centred $x $high 0.2 0.2
        label $net c metal4
    }
}

# OUTPUT

select top cell
writeall force
gds write vco_core.gds
quit -noprompt
