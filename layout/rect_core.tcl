# CURRENT DENSITY
# The switch paths carry 30 mA peak within the average-current limits of the
# SKY130 high-density standard cell library's technology LEF (nominal corner),
# layer sections met1, met2 and met3, DCCURRENTDENSITY AVERAGE at Tj = 90 C:
# 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3. The average switch current
# is about 1 mA, so holding the peak to these limits leaves a wide margin.
#  - RFP, RFN, VOUT and GND buses: met3, 6 um wide, 40 mA.
#  - Straps: met2 and met3 stacked, 2.783 um wide, three per net and device,
#    26 mA each, with via2 between every pair of fingers.
#  - Finger columns: met1 widened to 0.4 um. A strap feeds them every 3.3 um,
#    so a column carries at most 1.1 mA (2.8 mA/um) in MN and 0.55 mA in MP.

drc off
cellname create rect_core_cells
load rect_core_cells

set bus_width 6.0

# PRIMITIVES
# While sketching, rows are laid out for their terminals only and nothing is drawn

set sketching 0

proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$::sketching} {
        return
    }
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc centred {layer x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc label_at {name layer x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
}

# Via stack from a metal1 bar (0.23 um) up to metal4, across or along the bar
proc stack_m1_m4 {x y {along horizontal}} {
    if {$along eq "horizontal"} {
        centred via1 $x $y 0.32 0.26
    } else {
        centred via1 $x $y 0.26 0.32
    }
    centred m2 $x $y 0.4 0.4
    centred via2 $x $y 0.28 0.28
    centred m3 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
    centred m4 $x $y 0.4 0.4
}

proc stack_m2_m4 {x y} {
    centred m2 $x $y 0.4 0.4
    centred via2 $x $y 0.28 0.28
    centred m3 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
    centred m4 $x $y 0.4 0.4
}

# DEVICES

proc device {name type w l nf} {
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    # Metal1 on the ring's sides only: contacts on all four sides crowd the corners
    dict set p viagl 100
    dict set p viagr 100
    cellname create dev_$name
    load dev_$name
    box values 0 0 0 0
    sky130::${type}_draw $p
    load rect_core_cells
    select clear
}

proc place {name x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell dev_$name child 0 0
}

# GEOMETRY
# Positions on a generator device, from its centre

proc is_pfet {type} {
    return [string match *pfet* $type]
}

proc pitch {l} {
    return [expr {$l + 0.29}]
}

proc column_x {l nf k} {
    return [expr {($k - $nf / 2.0) * [pitch $l]}]
}

proc finger_x {l nf i} {
    return [expr {($i + 0.5 - $nf / 2.0) * [pitch $l]}]
}

proc gate_y {type w} {
    if {[is_pfet $type]} {
        return [expr {$w / 2.0 + 0.32}]
    }
    return [expr {$w / 2.0 + 0.275}]
}

proc ring_x {l nf} {
    return [expr {$nf / 2.0 * [pitch $l] + 0.67}]
}

proc ring_y {type w} {
    if {[is_pfet $type]} {
        return [expr {$w / 2.0 + 1.01}]
    }
    return [expr {$w / 2.0 + 0.965}]
}

# The n-well of a PMOS and the HV marker of an NMOS reach this far past the ring
proc margin {type} {
    if {[is_pfet $type]} {
        return 0.475
    }
    return 0.33
}

proc half_height {type w} {
    return [expr {[ring_y $type $w] + [margin $type]}]
}

# Metal1 bars over the poly contacts, joining every finger's gate
proc gate_bars {type x y w l nf} {
    set gy [gate_y $type $w]
    set reach [expr {$l / 2.0 - 0.02}]
    if {$reach < 0.23} {
        set reach 0.23
    }
    set x1 [expr {$x + [finger_x $l $nf 0] - $reach}]
    set x2 [expr {$x + [finger_x $l $nf [expr {$nf - 1}]] + $reach}]
    rect m1 $x1 [expr {$y + $gy - 0.115}] $x2 [expr {$y + $gy + 0.115}]
    rect m1 $x1 [expr {$y - $gy - 0.115}] $x2 [expr {$y - $gy + 0.115}]
}

# PASS STAGE
# Even columns (both ends) of MP and MN carry the terminal on the outer bus,
# odd ones the centre bus (VOUT for MP, GND for MN). Six strap levels cross each
# 20 um finger, alternating between the two nets.

set pass_mn_y 15.3
set pass_mp_y 40.1
set axis 30.2

proc mirror {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}

proc level {y i} {
    set y1 [expr {$y - 9.6 + $i * 3.283}]
    return [list $y1 [expr {$y1 + 2.783}]]
}

# Strap of one level over the listed devices {x y l nf w}, from the first
# column of its parity to the far edge of its bus. Columns outside the level
# get no via.
proc strap {side parity bus_lo bus_hi y1 y2 devices} {
    set vias {}
    foreach dev $devices {
        lassign $dev x y l nf w
        set vy1 [expr {max($y1 + 0.05, $y - $w / 2.0 + 0.1)}]
        set vy2 [expr {min($y2 - 0.05, $y + $w / 2.0 - 0.1)}]
        if {$vy2 - $vy1 < 0.4} {
            continue
        }
        for {set k $parity} {$k <= $nf} {incr k 2} {
            lappend vias [list [expr {$x + [column_x $l $nf $k]}] $vy1 $vy2]
        }
    }
    set xs [lsort -real [lmap via $vias {lindex $via 0}]]
    if {$side eq "low"} {
        set x1 [expr {$bus_lo + 0.5}]
        set x2 [expr {[lindex $xs end] + 0.43}]
    } else {
        set x1 [expr {[lindex $xs 0] - 0.43}]
        set x2 [expr {$bus_hi - 0.5}]
    }
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    foreach via $vias {
        lassign $via cx vy1 vy2
        rect via1 [expr {$cx - 0.13}] $vy1 [expr {$cx + 0.13}] $vy2
    }
    set vy1 [expr {$y1 + 0.05}]
    set vy2 [expr {$y2 - 0.05}]
    foreach dev $devices {
        lassign $dev x y l nf
        for {set i 0} {$i < $nf} {incr i} {
            set fx [expr {$x + [finger_x $l $nf $i]}]
            if {$fx - 0.14 > $x1 + 0.05 && $fx + 0.14 < $x2 - 0.05} {
                rect via2 [expr {$fx - 0.14}] $vy1 [expr {$fx + 0.14}] $vy2
            }
        }
    }
    rect via2 [expr {$bus_lo + 0.6}] $vy1 [expr {$bus_hi - 0.6}] $vy2
    return [list $x1 $x2]
}

# Via1 where a ground strap crosses an NMOS guard ring side
proc ring_taps {x1 x2 y1 y2 devices} {
    foreach dev $devices {
        lassign $dev x y l nf
        foreach rx [list [expr {$x - [ring_x $l $nf]}] [expr {$x + [ring_x $l $nf]}]] {
            if {$rx - 0.3 > $x1 && $rx + 0.3 < $x2} {
                rect via1 [expr {$rx - 0.13}] [expr {$y1 + 0.05}] [expr {$rx + 0.13}] [expr {$y2 - 0.05}]
            }
        }
    }
}

# Finger columns widened to 0.4 um of metal1 for current
proc columns {x y l nf w} {
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + [column_x $l $nf $k]}]
        rect m1 [expr {$cx - 0.2}] [expr {$y - $w / 2.0}] [expr {$cx + 0.2}] [expr {$y + $w / 2.0}]
    }
}

# One side of the pass stage. sign is +1 for the RFP side (outer bus at the
# left) and -1 for the RFN side.
proc pass_side {sign mp mn mnat} {
    global pass_mn_y pass_mp_y bus_width axis
    set centre [list [expr {$axis - $bus_width / 2.0}] [expr {$axis + $bus_width / 2.0}]]
    if {$sign > 0} {
        set outer [list 0 $bus_width]
        set outer_side low
        set centre_side high
        set mp_x 16.6
        set mn_x 12.45
        set nat_x 20.6
    } else {
        set outer [list [expr {2.0 * $axis - $bus_width}] [expr {2.0 * $axis}]]
        set outer_side high
        set centre_side low
        set mp_x [mirror 16.6]
        set mn_x [mirror 12.45]
        set nat_x [mirror 20.6]
    }

    device $mp sky130_fd_pr__pfet_g5v0d10v5 20 0.5 20
    device $mn sky130_fd_pr__nfet_g5v0d10v5 20 0.5 10
    device $mnat sky130_fd_pr__nfet_05v0_nvt 10 0.9 2
    place $mp $mp_x $pass_mp_y
    place $mn $mn_x $pass_mn_y
    place $mnat $nat_x $pass_mn_y
    gate_bars pfet $mp_x $pass_mp_y 20 0.5 20
    gate_bars nfet $mn_x $pass_mn_y 20 0.5 10
    gate_bars nfet $nat_x $pass_mn_y 10 0.9 2
    columns $mp_x $pass_mp_y 0.5 20 20
    columns $mn_x $pass_mn_y 0.5 10 20
    columns $nat_x $pass_mn_y 0.9 2 10

    set mp_dev [list [list $mp_x $pass_mp_y 0.5 20 20]]
    set mn_dev [list [list $mn_x $pass_mn_y 0.5 10 20]]
    set both [concat $mn_dev [list [list $nat_x $pass_mn_y 0.9 2 10]]]

    foreach i {0 1 2 3 4 5} {
        lassign [level $pass_mp_y $i] y1 y2
        if {$i % 2 == 0} {
            strap $outer_side 1 {*}$outer $y1 $y2 $mp_dev
        } else {
            strap $centre_side 0 {*}$centre $y1 $y2 $mp_dev
        }
    }

    # Level 1 stays off the native device, whose gate rises through it
    foreach i {0 1 2 3 4 5} {
        lassign [level $pass_mn_y $i] y1 y2
        if {$i % 2 == 0} {
            set span [strap $centre_side 1 {*}$centre $y1 $y2 $both]
            ring_taps {*}$span $y1 $y2 $both
        } elseif {$i == 1} {
            strap $outer_side 0 {*}$outer $y1 $y2 $mn_dev
        } else {
            strap $outer_side 0 {*}$outer $y1 $y2 $both
        }
    }
}

pass_side 1 MP1 MN1 MN3
pass_side -1 MP2 MN2 MN4

# Buses
set top_of_pass [expr {$pass_mp_y + [half_height pfet 20] + 0.5}]
rect m3 0 0 $bus_width $top_of_pass
rect m3 [expr {2.0 * $axis - $bus_width}] 0 [expr {2.0 * $axis}] $top_of_pass
set centre_lo [expr {$axis - $bus_width / 2.0}]
set centre_hi [expr {$axis + $bus_width / 2.0}]
set split_y [expr {($pass_mn_y + [half_height nfet 20] + $pass_mp_y - [half_height pfet 20]) / 2.0}]
rect m3 $centre_lo 0 $centre_hi [expr {$split_y - 0.5}]
rect m3 $centre_lo [expr {$split_y + 0.5}] $centre_hi $top_of_pass

# Low-side gates: each NMOS pair takes its gate from the opposite terminal on
# a metal4 wire under the stage. MN drops from its bottom gate bar on metal2,
# the native device on metal4 across the straps below it.
set mn_bar [expr {$pass_mn_y - [gate_y nfet 20]}]
set nat_bar [expr {$pass_mn_y - [gate_y nfet 10]}]
set mn_drop [expr {12.45 + [finger_x 0.5 10 0]}]
set nat_drop [expr {20.6 + [finger_x 0.9 2 0]}]
set gate_rfn_y 2.4
set gate_rfp_y 1.0

proc low_gate {x y_bar y_wire} {
    centred via1 $x $y_bar 0.32 0.26
    rect m2 [expr {$x - 0.2}] [expr {$y_wire - 0.2}] [expr {$x + 0.2}] [expr {$y_bar + 0.13}]
    stack_m2_m4 $x $y_wire
}

# The native drop returns to metal2 under the straps, to pass the other wire
proc native_gate {x y_bar y_wire} {
    set y_turn 5.0
    stack_m1_m4 $x $y_bar
    rect m4 [expr {$x - 0.2}] $y_turn [expr {$x + 0.2}] $y_bar
    stack_m2_m4 $x $y_turn
    rect m2 [expr {$x - 0.2}] $y_wire [expr {$x + 0.2}] $y_turn
    stack_m2_m4 $x $y_wire
}

low_gate $mn_drop $mn_bar $gate_rfn_y
native_gate $nat_drop $nat_bar $gate_rfn_y
low_gate [mirror $mn_drop] $mn_bar $gate_rfp_y
native_gate [mirror $nat_drop] $nat_bar $gate_rfp_y
rect m4 [expr {$mn_drop - 0.2}] [expr {$gate_rfn_y - 0.3}] [expr {2.0 * $axis - 3.0}] [expr {$gate_rfn_y + 0.3}]
centred via3 [expr {2.0 * $axis - 3.0}] $gate_rfn_y 0.32 0.32
rect m4 3.0 [expr {$gate_rfp_y - 0.3}] [expr {[mirror $mn_drop] + 0.2}] [expr {$gate_rfp_y + 0.3}]
centred via3 3.0 $gate_rfp_y 0.32 0.32
centred m4 [expr {2.0 * $axis - 3.0}] $gate_rfn_y 0.6 0.6
centred m4 3.0 $gate_rfp_y 0.6 0.6

# Points where the rows above reach the pass stage: net, x, y, kind
set mp_gate_y [expr {$pass_mp_y + [gate_y pfet 20]}]
set mp_ring_y [expr {$pass_mp_y + [ring_y pfet 20] - 0.4}]
set mp_ring_x [expr {16.6 - [ring_x 0.5 20]}]
set taps [list \
    [list RFP 3.0 [expr {$top_of_pass - 1.0}] bus] \
    [list RFN [expr {2.0 * $axis - 3.0}] [expr {$top_of_pass - 1.0}] bus] \
    [list VOUT [expr {$axis + 1.5}] [expr {$top_of_pass - 1.0}] bus] \
    [list GND [expr {$axis - 1.5}] [expr {$split_y - 2.0}] bus] \
    [list GATEP [expr {16.6 + [finger_x 0.5 20 9]}] $mp_gate_y bar] \
    [list GATEN [expr {[mirror 16.6] + [finger_x 0.5 20 10]}] $mp_gate_y bar] \
    [list WELLP $mp_ring_x $mp_ring_y side] \
    [list WELLN [mirror $mp_ring_x] $mp_ring_y side] \
]

# ROWS
# The blocks other than the pass stage are drawn in rows. Every terminal rises
# on metal2 to the channel above its row, where each net has one metal3 track.
# A net that meets more than one channel also has a metal4 spine, with a via3
# on each of its tracks.
#
# A table row is: name row type w l nf drain gate source body, with w the total
# width and the drain on the even columns. A matched row is: name row type w l
# fingers body, one single-finger device per {drain gate source} in fingers,
# each on its own diffusion. A finger narrower than w adds its width.

set row_gap 2.0
set track_pitch 1.1
set spine_pitch 1.6

set kinds [dict create \
    p5 sky130_fd_pr__pfet_g5v0d10v5 \
    n5 sky130_fd_pr__nfet_g5v0d10v5 \
    nn sky130_fd_pr__nfet_05v0_nvt]

proc is_matched {entry} {
    return [expr {[llength $entry] == 6}]
}

proc matched_pitch {l} {
    return [expr {$l + 0.89}]
}

# Height of an entry inside its ring, n-well or HV marker included
proc entry_height {entry} {
    global kinds
    return [expr {2.0 * [half_height [dict get $kinds [lindex $entry 1]] [finger_width $entry]]}]
}

proc draw_entry {entry} {
    global kinds
    if {$::sketching} {
        return
    }
    lassign $entry name type w l
    set type [dict get $kinds $type]
    if {[is_matched $entry]} {
        set i 0
        foreach finger [lindex $entry 4] {
            draw_device ${name}_$i $type [finger_w $entry $finger] $l 1
            incr i
        }
        return
    }
    set nf [lindex $entry 4]
    draw_device $name $type [expr {double($w) / $nf}] $l $nf
}

proc draw_device {name type w l nf} {
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    cellname create dev_$name
    load dev_$name
    box values 0 0 0 0
    sky130::${type}_draw $p
    load rect_core_cells
    select clear
}

# A matched finger may carry its own width after its nets. Fingers are drawn
# one by one with their tops on the entry's widest finger, so every terminal
# keeps the row's heights.
proc finger_w {entry finger} {
    if {[llength $finger] > 3} {
        return [lindex $finger 3]
    }
    return [lindex $entry 2]
}

proc place_entry {entry x y} {
    if {$::sketching} {
        return
    }
    if {![is_matched $entry]} {
        place [lindex $entry 0] $x $y
        return
    }
    lassign $entry name type w l fingers
    set n [llength $fingers]
    set i 0
    foreach finger $fingers {
        set wf [finger_w $entry $finger]
        set xf [expr {$x + ($i - ($n - 1) / 2.0) * [matched_pitch $l]}]
        place ${name}_$i $xf [expr {$y + ($w - $wf) / 2.0}]
        incr i
    }
}

# Terminals of a placed entry as {net x y_via kind}, kind being left or right
# for the end columns
proc terminals {entry x y} {
    global kinds
    set result {}
    if {[is_matched $entry]} {
        lassign $entry name type w l fingers
        set type [dict get $kinds $type]
        set n [llength $fingers]
        set offset [expr {$l / 2.0 + 0.145}]
        set top [expr {$y + $w / 2.0 - 0.19}]
        set i 0
        foreach finger $fingers {
            lassign $finger drain gate source
            set xf [expr {$x + ($i - ($n - 1) / 2.0) * [matched_pitch $l]}]
            set side [expr {$i % 2 == 0 ? -1 : 1}]
            set outer [expr {$i == 0 ? "left" : ($i == $n - 1 ? "right" : "column")}]
            set drain_kind [expr {$side < 0 && $i == 0 || $side > 0 && $i == $n - 1 ? $outer : "column"}]
            set source_kind [expr {$side > 0 && $i == 0 || $side < 0 && $i == $n - 1 ? $outer : "column"}]
            lappend result [list $drain [expr {$xf + $side * $offset}] $top $drain_kind]
            lappend result [list $source [expr {$xf - $side * $offset}] $top $source_kind]
            lappend result [list $gate $xf [expr {$y + [gate_y $type $w]}] bar]
            incr i
        }
        return $result
    }
    lassign $entry name type w l nf drain gate source
    set type [dict get $kinds $type]
    set w [expr {double($w) / $nf}]
    set top [expr {$y + $w / 2.0 - 0.19}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        set kind [expr {$k == 0 ? "left" : ($k == $nf ? "right" : "column")}]
        lappend result [list $net [expr {$x + [column_x $l $nf $k]}] $top $kind]
    }
    lappend result [list $gate [expr {$x + [finger_x $l $nf 0]}] [expr {$y + [gate_y $type $w]}] bar]
    return $result
}

# Rename a block's entries for one instance: ports through the map, inner nets
# and device names with the prefix. Returns {row entry} pairs, the row taken
# out of the entry.
proc instance {entries prefix map} {
    set rename {net {
        upvar map map prefix prefix
        if {[dict exists $map $net]} {
            return [dict get $map $net]
        }
        return ${prefix}_$net
    }}
    set result {}
    foreach entry $entries {
        set row [lindex $entry 1]
        set renamed [list ${prefix}_[lindex $entry 0] {*}[lrange $entry 2 4]]
        if {[llength $entry] == 7} {
            set fingers {}
            foreach finger [lindex $entry 5] {
                lappend fingers [concat [lmap net [lrange $finger 0 2] {apply $rename $net}] [lrange $finger 3 end]]
            }
            lappend renamed $fingers [apply $rename [lindex $entry 6]]
        } else {
            lappend renamed [lindex $entry 5] {*}[lmap net [lrange $entry 6 9] {apply $rename $net}]
        }
        lappend result $row $renamed
    }
    return $result
}

# Entries of one row, in table order
proc pick {pairs name} {
    set result {}
    foreach {row entry} $pairs {
        if {$row eq $name} {
            lappend result $entry
        }
    }
    return $result
}

# GROUPS
# Neighbouring devices of one kind and body share one guard ring, drawn by the
# kit's ring generator, and sit 0.4 um apart inside it. Their tops line up, so
# every terminal is equally near the channel. Next to each other, columns of one
# net are joined on metal1, as are end columns on the body's net and the ring,
# and rise once.

set device_gap 0.4

# Magic writes the HV marker of a cell from that cell's own diffusion, so NMOS
# devices of different widths in one ring would leave notches between their
# markers. The top cell is therefore written flattened, where the marker is
# drawn once over each ring, and an NMOS ring may hold any widths.
proc neighbourhood {entry} {
    switch -- [lindex $entry 1] {
        p5 {return "p [lindex $entry end]"}
        nn {return "native [finger_width $entry]"}
    }
    return "n"
}

proc groups {entries} {
    set result {}
    set current {}
    foreach entry $entries {
        if {[llength $current] > 0 && [neighbourhood $entry] ne [neighbourhood [lindex $current 0]]} {
            lappend result $current
            set current {}
        }
        lappend current $entry
    }
    if {[llength $current] > 0} {
        lappend result $current
    }
    return $result
}

# Half width of a device's diffusion, from its centre
proc core {entry} {
    if {[is_matched $entry]} {
        lassign $entry name type w l fingers
        return [expr {([llength $fingers] - 1) / 2.0 * [matched_pitch $l] + $l / 2.0 + 0.29}]
    }
    lassign $entry name type w l nf
    return [expr {$nf / 2.0 * [pitch $l] + 0.145}]
}

proc finger_width {entry} {
    if {[is_matched $entry]} {
        return [lindex $entry 2]
    }
    return [expr {double([lindex $entry 2]) / [lindex $entry 4]}]
}

proc group_width {group} {
    global device_gap kinds
    set width [expr {2.0 * (0.525 + [margin [dict get $kinds [lindex $group 0 1]]]) - $device_gap}]
    foreach entry $group {
        set width [expr {$width + 2.0 * [core $entry] + $device_gap}]
    }
    return $width
}

proc row_width {entries} {
    global row_gap
    set width [expr {-$row_gap}]
    foreach group [groups $entries] {
        set width [expr {$width + [group_width $group] + $row_gap}]
    }
    return $width
}

# Guard ring of a group, centred at x y, gw and gh measured to its centre line
proc group_ring {name kind x y gw gh} {
    global kinds
    if {$::sketching} {
        return
    }
    set type [dict get $kinds $kind]
    if {$kind eq "p5"} {
        set extra {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    } else {
        set extra {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    }
    set p [dict merge $sky130::ruleset [sky130::${type}_defaults] $extra {viagl 100 viagr 100}]
    cellname create ring_$name
    load ring_$name
    box values 0 0 0 0
    sky130::guard_ring $gw $gh $p
    load rect_core_cells
    select clear
    place_cell ring_$name $x $y
}

proc place_cell {cell x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0
}

# Place a row with its top at y + height; returns {terminals top_y right_x}
proc row {entries x0 y height} {
    global row_gap device_gap kinds
    set x $x0
    set all {}
    foreach group [groups $entries] {
        set kind [lindex $group 0 1]
        set type [dict get $kinds $kind]
        set m [margin $type]
        set body [lindex $group 0 end]
        set ring_top [expr {$y + $height - $m}]
        set column_top [expr {$ring_top - [ring_y $type 0]}]
        set bridge_y [expr {$column_top - 0.2}]
        set ring_left [expr {$x + $m}]
        set ring_bottom $ring_top
        set cx [expr {$ring_left + 0.525 - $device_gap}]
        set terms {}
        foreach entry $group {
            set half [core $entry]
            set cx [expr {$cx + $device_gap + $half}]
            set wf [finger_width $entry]
            set cy [expr {$ring_top - [ring_y $type $wf]}]
            set ring_bottom [expr {min($ring_bottom, $cy - [ring_y $type $wf])}]
            draw_entry $entry
            place_entry $entry $cx $cy
            if {![is_matched $entry] && [lindex $entry 4] > 1} {
                gate_bars $type $cx $cy $wf [lindex $entry 3] [lindex $entry 4]
            }
            lappend terms [terminals $entry $cx $cy]
            set cx [expr {$cx + $half}]
        }
        set ring_right [expr {$cx + 0.525}]

        # Joins on metal1
        set previous {}
        set count [llength $terms]
        for {set i 0} {$i < $count} {incr i} {
            foreach t [lindex $terms $i] {
                lassign $t net tx ty where
                if {$where eq "left" && $i == 0 && $net eq $body} {
                    rect m1 [expr {$ring_left - 0.115}] [expr {$bridge_y - 0.115}] [expr {$tx + 0.115}] [expr {$bridge_y + 0.115}]
                } elseif {$where eq "right" && $i == $count - 1 && $net eq $body} {
                    rect m1 [expr {$tx - 0.115}] [expr {$bridge_y - 0.115}] [expr {$ring_right + 0.115}] [expr {$bridge_y + 0.115}]
                } elseif {$where eq "left" && $previous ne "" && [lindex $previous 0] eq $net} {
                    rect m1 [expr {[lindex $previous 1] - 0.115}] [expr {$bridge_y - 0.115}] [expr {$tx + 0.115}] [expr {$bridge_y + 0.115}]
                } else {
                    lappend all [list $net $tx $ty [expr {$where eq "bar" ? "bar" : "column"}]]
                }
                if {$where eq "right"} {
                    set previous [list $net $tx]
                }
            }
        }

        set gw [expr {$ring_right - $ring_left}]
        set gh [expr {$ring_top - $ring_bottom}]
        group_ring [lindex $group 0 0] $kind [expr {($ring_left + $ring_right) / 2.0}] \
            [expr {($ring_top + $ring_bottom) / 2.0}] $gw $gh
        if {$kind eq "p5"} {
            rect nwell [expr {$ring_left - $m}] [expr {$ring_bottom - $m}] [expr {$ring_right + $m}] [expr {$ring_top + $m}]
        }
        lappend all [list $body $ring_right [expr {$ring_top - 0.4}] column]
        set x [expr {$ring_right + $m + $row_gap}]
    }
    return [list $all [expr {$y + $height}] [expr {$x - $row_gap}]]
}

# Lift every terminal on metal2 to its net's track in the channel starting at
# y, at the levels that pack_tracks chose. Returns the track height of each net.
set quiet {VDDC GND VOUT RFP RFN WELLP WELLN BANK_FAST}

# The comparator's turn-on path, whose tracks are packed first
set urgent {DON AB A GX DRV GATE}

proc is_urgent {net} {
    global urgent
    regsub {^(CMP[PN]_)|[PN]$} $net {} base
    return [expr {$base in $urgent}]
}

proc channel {terminals y levels} {
    global track_pitch
    set tracks [dict create]
    set landings [dict create]
    dict for {net level} $levels {
        dict set tracks $net [expr {$y + 0.6 + $level * $track_pitch}]
    }
    foreach t $terminals {
        lassign $t net x yv kind
        set ty [dict get $tracks $net]
        if {$kind eq "column"} {
            centred via1 $x $yv 0.26 0.32
        } else {
            centred via1 $x $yv 0.32 0.26
        }
        rect m2 [expr {$x - 0.08}] $yv [expr {$x + 0.08}] $ty
        dict lappend landings $net $x
    }

    # Terminals of one net closer than a via pitch share one landing
    dict for {net xs} $landings {
        set ty [dict get $tracks $net]
        set xs [lsort -real $xs]
        set first [lindex $xs 0]
        set last $first
        foreach x [concat [lrange $xs 1 end] 1e9] {
            if {$x - $last < 0.7} {
                set last $x
                continue
            }
            rect m2 [expr {$first - 0.14}] [expr {$ty - 0.23}] [expr {$last + 0.14}] [expr {$ty + 0.23}]
            centred via2 $first $ty 0.28 0.28
            set first $x
            set last $x
        }
    }
    return $tracks
}

# BULK SWITCHES
# XMB1 and XMB2 in the well they switch, the native start-up diode beside them

set bulk_switch {
    {XMB1 bulk p5 20 0.5 2 WELL VOUT RF WELL}
    {XMB2 bulk p5 20 0.5 2 WELL RF VOUT WELL}
    {XMB3 bulk nn 4 0.9 1 RF RF WELL GND}
}

# GATE COMPARATOR
# The reference diode XMPR sits between its two sense devices, with a dummy at
# each end. The sense row holds every device on DON and DOFF, the loads at its
# ends, so both sense nodes stay on one short track. A single finger's drain and
# source are interchangeable, and they are listed so that chained devices meet
# on metal1.
#
# The logic row holds the gate latch, the driver and the arm latch, from the
# left, so that the nets two of them share stay short. The gate latch lies over
# the sense inverter that drives AB, and the AC inverter sits beside the A
# inverter to keep A, which is on the turn-on path, off the arm latch.

set comparator {
    {XMLA1  sense   n5 1    20  1 LA1 VDDC DON GND}
    {XMI1N  sense   n5 4    0.5 1 AB DON GND GND}
    {XMI1P  sense   p5 0.6  0.5 1 AB DON VDDC VDDC}
    {XMPARB sense   p5 1.5  0.5 {{WELL WELL WELL} {DON NA RF} {NA NA VDDC 0.42} {DOFF NA RF} {WELL WELL WELL}} WELL}
    {XMI3P  sense   p5 3    0.5 1 BB DOFF VDDC WELL}
    {XMI3N  sense   n5 6    0.5 2 GND DOFF BB GND}
    {XMLB1  sense   n5 1.1  11  1 DOFF VDDC LB1 GND}
    {XMG7P  logic   p5 3    0.5 1 G5 ARM G VDDC}
    {XMG6P  logic   p5 3    0.5 1 G BB G5 VDDC}
    {XMG5P  logic   p5 3    0.5 1 G5 GX G4 VDDC}
    {XMG4P  logic   p5 3    0.5 1 G4 AB VDDC VDDC}
    {XMI2P  logic   p5 4    0.5 1 VDDC AB A VDDC}
    {XMI5P  logic   p5 2    0.5 1 AC A VDDC VDDC}
    {XMG3N  logic   n5 1    0.5 1 GX G GND GND}
    {XMG5N  logic   n5 1    0.5 1 GND GX G GND}
    {XMG4N  logic   n5 1    0.5 1 GND AB G GND}
    {XMG6N  logic   n5 3    0.5 1 G BB G3 GND}
    {XMG7N  logic   n5 3    0.5 1 G3 ARM GND GND}
    {XMG9N  logic   n5 0.42 0.5 1 G4 AB GND GND}
    {XMG10N logic   n5 0.42 0.5 1 GND GX G5 GND}
    {XMD5N  logic   n5 0.42 0.5 1 D2 GX GND GND}
    {XMG8N  logic   n5 0.42 0.5 1 GND G G2 GND}
    {XMG1N  logic   n5 2    0.5 1 GX A G1 GND}
    {XMG2N  logic   n5 2    0.5 1 G1 ARMB GND GND}
    {XMI2N  logic   n5 2    0.5 1 GND AB A GND}
    {XMI5N  logic   n5 1    0.5 1 AC A GND GND}
    {XMG3P  logic   p5 2    0.5 1 G2 ARMB GX WELL}
    {XMG2P  logic   p5 2    0.5 1 GX A G2 WELL}
    {XMG1P  logic   p5 2    0.5 1 G2 G VDDC WELL}
    {XMD1P  logic   p5 12   0.5 2 D2 GX VDDC WELL}
    {XMD2P  logic   p5 12   0.5 2 D2 ARM DRV WELL}
    {XMD3P  logic   p5 12   0.5 2 D2 BB DRV WELL}
    {XMD4P  logic   p5 40   0.5 4 GATE DRV VDDC WELL}
    {XMD2N  logic   n5 12   0.5 2 GND ARM D1 GND}
    {XMD1N  logic   n5 12   0.5 2 DRV BB D1 GND}
    {XMD3N  logic   n5 6    0.5 1 DRV GX GND GND}
    {XMD4N  logic   n5 20   0.5 2 GATE DRV GND GND}
    {XMI4P  logic   p5 2    0.5 1 B BB VDDC VDDC}
    {XMCLP  logic   p5 1    0.5 1 VDDC GATE CL VDDC}
    {XMA3P  logic   p5 2    0.5 1 A2 B ARMB VDDC}
    {XMA2P  logic   p5 2    0.5 1 ARMB CL A2 VDDC}
    {XMA1P  logic   p5 2    0.5 1 A2 ARM VDDC VDDC}
    {XMA5P  logic   p5 2    0.5 1 ARM ARMB A3 VDDC}
    {XMA4P  logic   p5 2    0.5 1 A3 AC VDDC VDDC}
    {XMCLN  logic   n5 0.42 0.5 1 GND GATE CL GND}
    {XMA6N  logic   n5 0.42 0.5 1 A2 ARM GND GND}
    {XMA7N  logic   n5 0.42 0.5 1 GND AC A3 GND}
    {XMI4N  logic   n5 1    0.5 1 B BB GND GND}
    {XMA2N  logic   n5 1    0.5 1 GND B A1 GND}
    {XMA1N  logic   n5 1    0.5 1 A1 CL ARMB GND}
    {XMA3N  logic   n5 1    0.5 1 ARMB ARM GND GND}
    {XMA5N  logic   n5 1    0.5 1 GND ARMB ARM GND}
    {XMA4N  logic   n5 1    0.5 1 ARM AC GND GND}
    {XMLA2  ladder  n5 1    20  1 LA1 VDDC LA2 GND}
    {XMLA3  ladder  n5 1    20  1 LA2 VDDC LA3 GND}
    {XMLA4  ladder  n5 1    20  1 LA3 VDDC LA4 GND}
    {XMLA5  ladder  n5 1    20  1 LA4 VDDC LA5 GND}
    {XMLA6  ladder  n5 1    20  1 LA5 VDDC LA6 GND}
    {XMLA7  ladder2 n5 1    20  1 LA6 VDDC GND GND}
    {XMLB2  ladder2 n5 1.1  11  1 LB1 VDDC LB2 GND}
    {XMLB3  ladder2 n5 1.1  11  1 LB2 VDDC LB3 GND}
    {XMLB4  ladder2 n5 1.1  11  1 LB3 VDDC LB4 GND}
    {XMLB5  ladder2 n5 1.1  11  1 LB4 VDDC GND GND}
    {XMCA   legbias p5 5    5   1 VDDC NA VDDC VDDC}
    {XMRR1  legbias n5 0.42 18  1 NA VDDC NR1 GND}
    {XMRR2  bias    n5 0.42 18  1 NR1 VDDC NR2 GND}
    {XMRR3  bias    n5 0.42 18  1 NR2 VDDC NR3 GND}
    {XMRR4  bias    n5 0.42 18  1 NR3 VDDC NR4 GND}
    {XMRR5  bias    n5 0.42 18  1 NR4 VDDC NR5 GND}
    {XMRR6  bias2   n5 0.42 18  1 NR5 VDDC NR6 GND}
    {XMRR7  bias2   n5 0.42 18  1 NR6 VDDC NR7 GND}
    {XMRR8  bias2   n5 0.42 18  1 NR7 VDDC GND GND}
}

# SPEED BANK
# The SLOW input sits with the bulk switches. Each fast leg joins the rows of
# its comparator.

set speed_bank {
    {XMPD  bulk n5 0.42 20  1 SLOW VDDC PD1 GND}
    {XMPD2 bulk n5 0.42 20  1 PD1 VDDC GND GND}
    {XMS1N bulk n5 4    0.5 1 FAST0 SLOW GND GND}
    {XMS1P bulk p5 0.42 4   1 FAST0 SLOW VDDC VDDC}
    {XMS2N bulk n5 0.42 0.5 1 SLOWB FAST0 GND GND}
    {XMS2P bulk p5 0.84 0.5 1 SLOWB FAST0 VDDC VDDC}
    {XMS3N bulk n5 0.42 0.5 1 FAST SLOWB GND GND}
    {XMS3P bulk p5 0.84 0.5 1 FAST SLOWB VDDC VDDC}
}

# The leg's sense pair and reference use 5 um fingers, a quarter finger for
# XMPR, laid out as B A B R B A B between dummies.
set speed_leg {
    {XMLA1  sense   n5 0.84 12  1 DON FAST LA GND}
    {XMPARB sense   p5 5    0.5 {{WELL WELL WELL} {DOFF NA RF} {DON NA RF} {DOFF NA RF} {NA NA VDDC 1.25} {DOFF NA RF} {DON NA RF} {DOFF NA RF} {WELL WELL WELL}} WELL}
    {XMLB   sense   n5 1.68 5.5 1 GND FAST DOFF GND}
    {XMCA   legbias p5 40   5   4 VDDC NA VDDC VDDC}
    {XMSW   legbias p5 0.42 0.5 1 VDDC FAST NA WELL}
    {XMRR1  legbias n5 0.42 12  1 NA FAST NR1 GND}
    {XMRR2  legbias n5 0.42 12  1 NR1 FAST NR2 GND}
    {XMLA2  ladder2 n5 0.84 12  1 LA FAST GND GND}
    {XMRR3  bias2   n5 0.42 12  1 NR2 FAST NR3 GND}
    {XMRR4  bias2   n5 0.42 12  1 NR3 FAST GND GND}
}

# INSTANCES
# The RFP side's blocks fill the left half of each row, the RFN side's the
# right half, each row centred in its half.

set side_p {RF RFP WELL WELLP GATE GATEP DON DONP DOFF DOFFP VDDC VDDC GND GND VOUT VOUT FAST BANK_FAST}
set side_n {RF RFN WELL WELLN GATE GATEN DON DONN DOFF DOFFN VDDC VDDC GND GND VOUT VOUT FAST BANK_FAST}
set bank_ports {SLOW SLOW VDDC VDDC GND GND}

set left [concat \
    [instance $bulk_switch BULKP $side_p] \
    [instance $speed_bank BANK $bank_ports] \
    [instance $comparator CMPP $side_p] \
    [instance $speed_leg LEGP $side_p]]
set right [concat \
    [instance $bulk_switch BULKN $side_n] \
    [instance $comparator CMPN $side_n] \
    [instance $speed_leg LEGN $side_n]]

# Loads at the ends of the sense row, the leg's matched devices beside the unit's
proc sense_row {pairs} {
    set entries [pick $pairs sense]
    set order {CMP*_XMLA1 LEG*_XMLA1 CMP*_XMI1N CMP*_XMI1P CMP*_XMPARB LEG*_XMPARB
        CMP*_XMI3P CMP*_XMI3N LEG*_XMLB CMP*_XMLB1}
    return [lmap pattern $order {lsearch -inline -glob $entries "$pattern *"}]
}

set row_names {bulk sense logic legbias ladder ladder2 bias bias2}
set half_width 0.0
foreach side [list $left $right] {
    foreach name $row_names {
        set half_width [expr {max($half_width, [row_width [pick $side $name]])}]
    }
}
set right_x0 [expr {max($half_width + 4.0, 2.0 * $axis + 2.0)}]

# CHANNELS AND SPINES
# The rows are first sketched for their terminals, so that spines can be placed
# and tracks packed before anything is drawn. Nets whose spans do not come near
# each other share a track height. The turn-on path's nets lie lowest, then the
# nets with more terminals.

proc row_plan {name} {
    global left right half_width right_x0
    if {$name eq "sense"} {
        set left_entries [sense_row $left]
        set right_entries [sense_row $right]
    } else {
        set left_entries [pick $left $name]
        set right_entries [pick $right $name]
    }
    set height 0.0
    foreach entry [concat $left_entries $right_entries] {
        set height [expr {max($height, [entry_height $entry])}]
    }
    set x_left [expr {($half_width - [row_width $left_entries]) / 2.0}]
    set x_right [expr {$right_x0 + ($half_width - [row_width $right_entries]) / 2.0}]
    return [list $left_entries $right_entries $height $x_left $x_right]
}

proc spans_of {terms} {
    set spans [dict create]
    foreach t $terms {
        lassign $t net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# A net with one terminal in a channel and no spine is already complete on
# metal1, and needs neither riser nor track
proc connected {terms spine_x} {
    set count [dict create]
    foreach t $terms {
        dict incr count [lindex $t 0]
    }
    set result {}
    foreach t $terms {
        set net [lindex $t 0]
        if {[dict get $count $net] > 1 || [dict exists $spine_x $net]} {
            lappend result $t
        }
    }
    return $result
}

proc pack_tracks {terms spine_x} {
    global quiet
    set spans [spans_of $terms]
    set pins [dict create]
    foreach t $terms {
        dict incr pins [lindex $t 0]
    }
    set order {}
    dict for {net span} $spans {
        lassign $span x1 x2
        if {[dict exists $spine_x $net]} {
            set x1 [expr {min($x1, [dict get $spine_x $net])}]
            set x2 [expr {max($x2, [dict get $spine_x $net])}]
        }
        dict set spans $net [list $x1 $x2]
        lappend order [list $net [expr {$net in $quiet}] [dict get $pins $net] [expr {$x2 - $x1}] [is_urgent $net]]
    }
    set order [lsort -real -index 3 $order]
    set order [lsort -integer -decreasing -index 2 $order]
    set order [lsort -integer -decreasing -index 4 $order]
    set order [lsort -integer -index 1 $order]
    set levels [dict create]
    set taken [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] x1 x2
        for {set level 0} {1} {incr level} {
            set free 1
            if {[dict exists $taken $level]} {
                foreach {u1 u2} [dict get $taken $level] {
                    if {$x1 < $u2 + 1.0 && $u1 < $x2 + 1.0} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} {
                break
            }
        }
        dict set levels $net $level
        dict lappend taken $level $x1 $x2
    }
    return $levels
}

set pass_nets {RFP RFN VOUT GND GATEP GATEN WELLP WELLN}
set channel0_y [expr {$top_of_pass + 0.5}]
set tracks0 [dict create]
foreach net $pass_nets {
    dict set tracks0 $net [expr {$channel0_y + 0.6 + [dict size $tracks0] * $track_pitch}]
}
set spans0 [dict create]
foreach tap $taps {
    lassign $tap net x
    dict set spans0 $net [list $x $x]
}

# Sketch
set sketching 1
set sketches [list $spans0]
foreach name $row_names {
    lassign [row_plan $name] left_entries right_entries height x_left x_right
    lassign [row $left_entries $x_left 0.0 $height] terms
    lassign [row $right_entries $x_right 0.0 $height] more
    lappend sketches [spans_of [concat $terms $more]]
}
set sketching 0

# Length of track that a spine at x adds to the spans
proc spine_cost {x spans} {
    set cost 0.0
    foreach span $spans {
        lassign $span x1 x2
        set cost [expr {$cost + max(0.0, $x1 - $x, $x - $x2)}]
    }
    return $cost
}

# A spine for every net that meets more than one channel, where it adds the
# least track (of those places, the nearest to the middle of its tracks) or as
# near there as the spines already placed allow. Drops from channel 0 into
# the pass stage take their places first. Spines are kept apart by the
# channels they reach, as their heights are not known yet.
set occupied {}
foreach tap $taps {
    lassign $tap net x
    lappend occupied [list $x -1 0]
}
set spine_channels [dict create]
set spine_middles [dict create]
set spine_spans [dict create]
set index 0
foreach spans $sketches {
    dict for {net span} $spans {
        dict lappend spine_channels $net $index
        dict lappend spine_middles $net [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        dict lappend spine_spans $net $span
    }
    incr index
}
set spine_x [dict create]
dict for {net indices} $spine_channels {
    if {[llength $indices] < 2} {
        continue
    }
    set i1 [lindex $indices 0]
    set i2 [lindex $indices end]
    set middles [lsort -real [dict get $spine_middles $net]]
    set middle [lindex $middles [expr {[llength $middles] / 2}]]
    set spans [dict get $spine_spans $net]
    set best $middle
    foreach x [concat {*}$spans] {
        set difference [expr {[spine_cost $x $spans] - [spine_cost $best $spans]}]
        if {$difference < -0.01 || (abs($difference) <= 0.01 && abs($x - $middle) < abs($best - $middle))} {
            set best $x
        }
    }
    set want [expr {round($best / $spine_pitch) * $spine_pitch}]
    for {set k 0} {1} {incr k} {
        set x [expr {$want + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * $spine_pitch}]
        set free 1
        foreach used $occupied {
            lassign $used ux u1 u2
            if {abs($ux - $x) < $spine_pitch - 0.01 && $u1 <= $i2 && $i1 <= $u2} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
    }
    dict set spine_x $net $x
    lappend occupied [list $x $i1 $i2]
}

# Rows and their channels
set channels [list [list $tracks0 $spans0]]
set y [expr {$channel0_y + 1.2 + [llength $pass_nets] * $track_pitch + 1.0}]
foreach name $row_names {
    lassign [row_plan $name] left_entries right_entries height x_left x_right
    lassign [row $left_entries $x_left $y $height] terms top
    lassign [row $right_entries $x_right $y $height] more top_right
    lappend terms {*}$more
    set top [expr {max($top, $top_right)}]
    set terms [connected $terms $spine_x]
    set tracks [channel $terms [expr {$top + 0.5}] [pack_tracks $terms $spine_x]]
    lappend channels [list $tracks [spans_of $terms]]
    set y [expr {[lindex [lsort -real [concat [expr {$top + 0.5}] [dict values $tracks]]] end] + 0.6 + 1.0}]
}

set spine_tracks [dict create]
foreach channel $channels {
    dict for {net ty} [lindex $channel 0] {
        dict lappend spine_tracks $net $ty
    }
}
dict for {net x} $spine_x {
    set ys [lsort -real [dict get $spine_tracks $net]]
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

set drawn [dict create]
foreach channel $channels {
    lassign $channel tracks spans
    dict for {net ty} $tracks {
        lassign [dict get $spans $net] x1 x2
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x1 [expr {min($x1, $sx)}]
            set x2 [expr {max($x2, $sx)}]
            centred via3 $sx $ty 0.32 0.32
        }
        set key [format %.3f $ty]
        if {[dict exists $drawn $key]} {
            foreach {u1 u2} [dict get $drawn $key] {
                if {$x1 < $u2 + 1.0 && $u1 < $x2 + 1.0} {
                    error "tracks of $net and another net meet at y = $ty"
                }
            }
        }
        dict lappend drawn $key $x1 $x2
        rect m3 [expr {$x1 - 0.3}] [expr {$ty - 0.2}] [expr {$x2 + 0.3}] [expr {$ty + 0.2}]
    }
}

# Drops on metal4 from channel 0 down to the pass stage
foreach tap $taps {
    lassign $tap net x y kind
    set ty [dict get $tracks0 $net]
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$ty + 0.2}]
    centred via3 $x $ty 0.32 0.32
    if {$kind eq "bus"} {
        centred via3 $x $y 0.32 0.32
        centred m4 $x $y 0.4 0.4
    } elseif {$kind eq "side"} {
        stack_m1_m4 $x $y vertical
    } else {
        stack_m1_m4 $x $y
    }
}

# LABELS
label_at RFP metal3 3.0 4.0
label_at RFN metal3 [expr {2.0 * $axis - 3.0}] 4.0
label_at VOUT metal3 [expr {$axis - 1.5}] [expr {$top_of_pass - 1.0}]
label_at GND metal3 $axis 10.0
foreach net {GATEP GATEN WELLP WELLN} {
    label_at $net metal3 [expr {[lindex [dict get $spans0 $net] 0] - 0.25}] [dict get $tracks0 $net]
}
set vddc_y [lindex [lsort -real [dict get $spine_tracks VDDC]] 0]
label_at VDDC metal4 [dict get $spine_x VDDC] [expr {$vddc_y + 0.4}]
foreach channel $channels {
    lassign $channel tracks spans
    if {[dict exists $tracks SLOW]} {
        label_at SLOW metal3 [expr {[lindex [dict get $spans SLOW] 0] - 0.25}] [dict get $tracks SLOW]
    }
}

select top cell
puts "rect_core: [box size] (internal units)"
# Flattened, for one HV marker over each ring
flatten rect_core
load rect_core
gds write build/rect_core.gds
quit -noprompt
