# Magic layout of rect_core, drawn with the kit's device generators.
#
# Units are microns. Devices are generator subcells, placed by their centres.
# The pass stage has its own straps and buses. The other blocks sit in rows, and
# every terminal of a row is lifted on metal2 to a channel above the row, where
# each net owns one metal3 track. A net that meets more than one channel also
# owns a metal4 spine at the right of the rows, with a via3 on each of its tracks.

# CURRENT DENSITY
# The switch paths are sized for 30 mA peak against the average-current limits
# of the kit's technology LEF for sky130_fd_sc_hd (layers met1 to met3,
# DCCURRENTDENSITY AVERAGE at Tj = 90 C): 2.8 mA/um on met1 and met2, 6.8 mA/um
# on met3. Only the peak is held to the average limit, so the real margin is
# several times larger (the switch average is about 1 mA).
#  - RFP, RFN, VOUT and GND buses: met3, 6 um wide, 40 mA.
#  - Straps: met2 and met3 stacked, two 4.425 um straps per net and device,
#    43 mA each, with via2 between every pair of fingers.
#  - Finger columns: met1, 0.23 um, fed every 5 um by a strap, so no column
#    segment carries more than 0.6 mA at the 30 mA peak.

drc off
cellname create rect_core
load rect_core

set bus_width 6.0

# PRIMITIVES

proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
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
    load rect_core
    select clear
}

proc place {name x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell dev_$name child 0 0
}

# Geometry of a generator device about its centre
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

# Outline including the n-well or the HV marker
proc half_width {type l nf} {
    return [expr {[ring_x $l $nf] + 0.5}]
}

proc half_height {type w} {
    return [expr {[ring_y $type $w] + 0.5}]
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
# Columns alternate: even ones (both ends) carry the terminal on the outer bus
# for MP and MN, the odd ones the centre bus. Each device has four strap levels.

set pass_mn_y 15.3
set pass_mp_y 40.1
set axis 30.2

proc mirror {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}

proc level {y i} {
    set y1 [expr {$y - 9.6 + $i * 4.925}]
    return [list $y1 [expr {$y1 + 4.425}]]
}

# Strap of one level over the listed devices, from the first column of its
# parity to the bus edge at bus_x (the side of the bus facing the devices)
proc strap {side parity bus_lo bus_hi y1 y2 devices} {
    set xs {}
    foreach dev $devices {
        lassign $dev x l nf
        for {set k $parity} {$k <= $nf} {incr k 2} {
            lappend xs [expr {$x + [column_x $l $nf $k]}]
        }
    }
    set xs [lsort -real $xs]
    if {$side eq "low"} {
        set x1 [expr {$bus_lo + 0.5}]
        set x2 [expr {[lindex $xs end] + 0.43}]
    } else {
        set x1 [expr {[lindex $xs 0] - 0.43}]
        set x2 [expr {$bus_hi - 0.5}]
    }
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    set vy1 [expr {$y1 + 0.05}]
    set vy2 [expr {$y2 - 0.05}]
    foreach cx $xs {
        rect via1 [expr {$cx - 0.13}] $vy1 [expr {$cx + 0.13}] $vy2
    }
    foreach dev $devices {
        lassign $dev x l nf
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
        lassign $dev x l nf
        foreach rx [list [expr {$x - [ring_x $l $nf]}] [expr {$x + [ring_x $l $nf]}]] {
            if {$rx - 0.3 > $x1 && $rx + 0.3 < $x2} {
                rect via1 [expr {$rx - 0.13}] [expr {$y1 + 0.05}] [expr {$rx + 0.13}] [expr {$y2 - 0.05}]
            }
        }
    }
}

# One side of the pass stage. sign is +1 for the RFP side (outer bus at the
# left) and -1 for the RFN side.
proc pass_side {sign mp mn mnat} {
    global pass_mn_y pass_mp_y bus_width axis
    if {$sign > 0} {
        set outer [list 0 $bus_width]
        set centre [list [expr {$axis - $bus_width / 2.0}] [expr {$axis + $bus_width / 2.0}]]
        set outer_side low
        set centre_side high
        set mp_x 16.6
        set mn_x 12.45
        set nat_x 20.6
    } else {
        set outer [list [expr {2.0 * $axis - $bus_width}] [expr {2.0 * $axis}]]
        set centre [list [expr {$axis - $bus_width / 2.0}] [expr {$axis + $bus_width / 2.0}]]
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

    set mp_dev [list [list $mp_x 0.5 20]]
    set mn_dev [list [list $mn_x 0.5 10]]
    set both [list [list $mn_x 0.5 10] [list $nat_x 0.9 2]]

    # MP: levels 0 and 2 to the outer bus, 1 and 3 to VOUT
    foreach i {0 1 2 3} {
        lassign [level $pass_mp_y $i] y1 y2
        if {$i % 2 == 0} {
            strap $outer_side 1 {*}$outer $y1 $y2 $mp_dev
        } else {
            strap $centre_side 0 {*}$centre $y1 $y2 $mp_dev
        }
    }

    # MN and the native device: level 0 reaches MN only, level 3 passes over the
    # native device's top, and levels 1 and 2 take both
    lassign [level $pass_mn_y 0] y1 y2
    if {$sign > 0} {
        strap $outer_side 0 {*}$outer $y1 $y2 $mn_dev
    } else {
        strap $outer_side 0 {*}$outer $y1 $y2 $mn_dev
    }
    lassign [level $pass_mn_y 1] y1 y2
    set span [strap $centre_side 1 {*}$centre $y1 $y2 $both]
    ring_taps {*}$span $y1 $y2 $both
    lassign [level $pass_mn_y 2] y1 y2
    strap $outer_side 0 {*}$outer $y1 $y2 $both
    lassign [level $pass_mn_y 3] y1 y2
    set span [strap $centre_side 1 {*}$centre $y1 $y2 $mn_dev]
    ring_taps {*}$span $y1 $y2 $both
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
# metal4 under the stage, dropped from the bottom gate bars on metal2
proc low_gate {x y_bar y_wire} {
    centred via1 $x $y_bar 0.32 0.26
    rect m2 [expr {$x - 0.2}] [expr {$y_wire - 0.2}] [expr {$x + 0.2}] [expr {$y_bar + 0.13}]
    stack_m2_m4 $x $y_wire
}

set mn_bar [expr {$pass_mn_y - [gate_y nfet 20]}]
set nat_bar [expr {$pass_mn_y - [gate_y nfet 10]}]
set mn_drop [expr {12.45 + [finger_x 0.5 10 0]}]
set nat_drop [expr {20.6 + [finger_x 0.9 2 0]}]
set gate_rfn_y 2.4
set gate_rfp_y 1.0

low_gate $mn_drop $mn_bar $gate_rfn_y
low_gate $nat_drop $nat_bar $gate_rfn_y
low_gate [mirror $mn_drop] $mn_bar $gate_rfp_y
low_gate [mirror $nat_drop] $nat_bar $gate_rfp_y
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
# A device entry is: name type w l nf drain gate source body, with w the total
# width and the drain on the even columns. A matched entry is: name type w l
# fingers body, one single-finger device per {drain gate source} in fingers,
# each on its own diffusion inside one guard ring.

set row_gap 2.0
set row_width 130.0
set track_pitch 0.8
set spine_pitch 0.8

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

# Half width and half height of an entry's outline
proc footprint {entry} {
    global kinds
    if {[is_matched $entry]} {
        lassign $entry name type w l fingers
        set n [llength $fingers]
        set rx [expr {($n - 1) / 2.0 * [matched_pitch $l] + $l / 2.0 + 0.145 + 0.67}]
        return [list [expr {$rx + 0.5}] [half_height [dict get $kinds $type] $w]]
    }
    lassign $entry name type w l nf
    set type [dict get $kinds $type]
    return [list [half_width $type $l $nf] [half_height $type [expr {double($w) / $nf}]]]
}

proc draw_entry {entry} {
    global kinds
    lassign $entry name type w l
    set type [dict get $kinds $type]
    set p [sky130::${type}_defaults]
    if {[is_matched $entry]} {
        set nf [llength [lindex $entry 4]]
        dict set p doverlap 0
        dict set p w $w
    } else {
        set nf [lindex $entry 4]
        dict set p w [expr {double($w) / $nf}]
    }
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    dict set p viagr 100
    cellname create dev_$name
    load dev_$name
    box values 0 0 0 0
    sky130::${type}_draw $p
    load rect_core
    select clear
}

# Terminals of a placed entry as {net x y_via kind}
proc terminals {entry x y} {
    global kinds
    set result {}
    if {[is_matched $entry]} {
        lassign $entry name type w l fingers body
        set type [dict get $kinds $type]
        set n [llength $fingers]
        set offset [expr {$l / 2.0 + 0.145}]
        set top [expr {$y + $w / 2.0 - 0.19}]
        set i 0
        foreach finger $fingers {
            lassign $finger drain gate source
            set xf [expr {$x + ($i - ($n - 1) / 2.0) * [matched_pitch $l]}]
            set side [expr {$i % 2 == 0 ? -1 : 1}]
            lappend result [list $drain [expr {$xf + $side * $offset}] $top column]
            lappend result [list $source [expr {$xf - $side * $offset}] $top column]
            lappend result [list $gate $xf [expr {$y + [gate_y $type $w]}] bar]
            incr i
        }
        set rx [expr {($n - 1) / 2.0 * [matched_pitch $l] + $offset + 0.67}]
        lappend result [list $body [expr {$x + $rx}] [expr {$y + [ring_y $type $w] - 0.4}] column]
        return $result
    }
    lassign $entry name type w l nf drain gate source body
    set type [dict get $kinds $type]
    set w [expr {double($w) / $nf}]
    set top [expr {$y + $w / 2.0 - 0.19}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend result [list $net [expr {$x + [column_x $l $nf $k]}] $top column]
    }
    lappend result [list $gate [expr {$x + [finger_x $l $nf 0]}] [expr {$y + [gate_y $type $w]}] bar]
    lappend result [list $body [expr {$x + [ring_x $l $nf]}] [expr {$y + [ring_y $type $w] - 0.4}] column]
    return $result
}

# Rename a block's entries for one instance: ports through the map, inner
# nets and device names with the prefix
proc instance {entries prefix map} {
    set result {}
    foreach entry $entries {
        set renamed [list ${prefix}_[lindex $entry 0] {*}[lrange $entry 1 3]]
        set rename {net {
            upvar map map prefix prefix
            if {[dict exists $map $net]} {
                return [dict get $map $net]
            }
            return ${prefix}_$net
        }}
        if {[is_matched $entry]} {
            set fingers {}
            foreach finger [lindex $entry 4] {
                lappend fingers [lmap net $finger {apply $rename $net}]
            }
            lappend renamed $fingers [apply $rename [lindex $entry 5]]
        } else {
            lappend renamed [lindex $entry 4] {*}[lmap net [lrange $entry 5 8] {apply $rename $net}]
        }
        lappend result $renamed
    }
    return $result
}

# Split entries into rows no wider than row_width
proc fill {entries} {
    global row_gap row_width
    set rows {}
    set current {}
    set width 0.0
    foreach entry $entries {
        set size [expr {2.0 * [lindex [footprint $entry] 0] + $row_gap}]
        if {$width + $size > $row_width && [llength $current] > 0} {
            lappend rows $current
            set current {}
            set width 0.0
        }
        lappend current $entry
        set width [expr {$width + $size}]
    }
    if {[llength $current] > 0} {
        lappend rows $current
    }
    return $rows
}

# Place a row with its bottom at y; returns {terminals top_y right_x}
proc row {entries x0 y} {
    global row_gap kinds
    set x $x0
    set top $y
    set all {}
    foreach entry $entries {
        lassign [footprint $entry] hw hh
        set cx [expr {$x + $hw}]
        set cy [expr {$y + $hh}]
        draw_entry $entry
        place [lindex $entry 0] $cx $cy
        if {![is_matched $entry] && [lindex $entry 4] > 1} {
            lassign $entry name type w l nf
            gate_bars [dict get $kinds $type] $cx $cy [expr {double($w) / $nf}] $l $nf
        }
        lappend all {*}[terminals $entry $cx $cy]
        set x [expr {$cx + $hw + $row_gap}]
        if {$cy + $hh > $top} {
            set top [expr {$cy + $hh}]
        }
    }
    return [list $all $top [expr {$x - $row_gap}]]
}

# Lift every terminal on metal2 to its net's track in the channel starting at
# y. Returns the track height of each net.
proc channel {terminals y} {
    global track_pitch
    set tracks [dict create]
    set landings [dict create]
    foreach t $terminals {
        set net [lindex $t 0]
        if {![dict exists $tracks $net]} {
            dict set tracks $net [expr {$y + 0.6 + [dict size $tracks] * $track_pitch}]
        }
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
    {XMB1 p5 20 0.5 2 WELL VOUT RF WELL}
    {XMB2 p5 20 0.5 2 WELL RF VOUT WELL}
    {XMB3 nn 4 0.9 1 RF RF WELL GND}
}

# GATE COMPARATOR
# The reference diode XMPR sits between its two sense devices, with a dummy at
# each end, so that the three see the same surroundings.

set comparator_matched {
    {XMPARB p5 0.42 0.5 {{WELL WELL WELL} {DON NA RF} {NA NA VDDC} {DOFF NA RF} {WELL WELL WELL}} WELL}
}

set comparator {
    {XMCA  p5 5    5   1 VDDC NA VDDC WELL}
    {XMRR1 n5 0.42 18  1 NA VDDC NR1 GND}
    {XMRR2 n5 0.42 18  1 NR1 VDDC NR2 GND}
    {XMRR3 n5 0.42 18  1 NR2 VDDC NR3 GND}
    {XMRR4 n5 0.42 18  1 NR3 VDDC NR4 GND}
    {XMRR5 n5 0.42 18  1 NR4 VDDC NR5 GND}
    {XMRR6 n5 0.42 18  1 NR5 VDDC NR6 GND}
    {XMRR7 n5 0.42 18  1 NR6 VDDC NR7 GND}
    {XMRR8 n5 0.42 18  1 NR7 VDDC GND GND}
    {XMLA1 n5 0.42 20  1 DON VDDC LA1 GND}
    {XMLA2 n5 0.42 20  1 LA1 VDDC LA2 GND}
    {XMLA3 n5 0.42 20  1 LA2 VDDC LA3 GND}
    {XMLA4 n5 0.42 20  1 LA3 VDDC LA4 GND}
    {XMLA5 n5 0.42 20  1 LA4 VDDC GND GND}
    {XMLB1 n5 0.42 8   1 DOFF VDDC LB1 GND}
    {XMLB2 n5 0.42 8   1 LB1 VDDC LB2 GND}
    {XMLB3 n5 0.42 8   1 LB2 VDDC LB3 GND}
    {XMLB4 n5 0.42 8   1 LB3 VDDC LB4 GND}
    {XMLB5 n5 0.42 8   1 LB4 VDDC GND GND}
    {XMI1N n5 2    0.5 1 AB DON GND GND}
    {XMI1P p5 1    0.5 1 AB DON VDDC VDDC}
    {XMI2N n5 1    0.5 1 A AB GND GND}
    {XMI2P p5 2    0.5 1 A AB VDDC VDDC}
    {XMI3N n5 2    0.5 1 BB DOFF GND GND}
    {XMI3P p5 1    0.5 1 BB DOFF VDDC VDDC}
    {XMI4N n5 1    0.5 1 B BB GND GND}
    {XMI4P p5 2    0.5 1 B BB VDDC VDDC}
    {XMI5N n5 1    0.5 1 AC A GND GND}
    {XMI5P p5 2    0.5 1 AC A VDDC VDDC}
    {XMR1N n5 1    0.5 1 RDY B R0 GND}
    {XMR0N n5 1    0.5 1 R0 G GND GND}
    {XMR2N n5 1    0.5 1 RDY RDYB GND GND}
    {XMR1P p5 2    0.5 1 R1 B VDDC VDDC}
    {XMR0P p5 2    0.5 1 R1 G VDDC VDDC}
    {XMR2P p5 2    0.5 1 RDY RDYB R1 VDDC}
    {XMR3N n5 1    0.5 1 RDYB AC GND GND}
    {XMR4N n5 1    0.5 1 RDYB RDY GND GND}
    {XMR3P p5 2    0.5 1 R2 AC VDDC VDDC}
    {XMR4P p5 2    0.5 1 RDYB RDY R2 VDDC}
    {XMG1N n5 2    0.5 1 GB A G1 GND}
    {XMG2N n5 2    0.5 1 G1 RDY GND GND}
    {XMG3N n5 1    0.5 1 GB G GND GND}
    {XMG1P p5 2    0.5 1 G2 G VDDC VDDC}
    {XMG2P p5 2    0.5 1 GB A G2 VDDC}
    {XMG3P p5 2    0.5 1 GB RDY G2 VDDC}
    {XMG4N n5 2    0.5 1 G BB G3 GND}
    {XMG5N n5 2    0.5 1 G3 RDYB GND GND}
    {XMG6N n5 1    0.5 1 G AB GND GND}
    {XMG7N n5 1    0.5 1 G GB GND GND}
    {XMG4P p5 4    0.5 1 G4 AB VDDC VDDC}
    {XMG5P p5 4    0.5 1 G5 GB G4 VDDC}
    {XMG6P p5 4    0.5 1 G BB G5 VDDC}
    {XMG7P p5 4    0.5 1 G RDYB G5 VDDC}
    {XMD1N n5 2    0.5 1 D1 G GND GND}
    {XMD1P p5 4    0.5 1 D1 G VDDC VDDC}
    {XMD2N n5 8    0.5 1 D2 D1 GND GND}
    {XMD2P p5 16   0.5 1 D2 D1 VDDC WELL}
    {XMD3N n5 30   0.5 2 GATE D2 GND GND}
    {XMD3P p5 60   0.5 4 GATE D2 VDDC WELL}
}

# SPEED BANK
# Each fast leg's sense pair and reference are split in two fingers and laid
# out as A B R R B A between dummies, a common centroid for all three.

set speed_bank {
    {XMPD  n5 0.42 20  1 SLOW VDDC PD1 GND}
    {XMPD2 n5 0.42 20  1 PD1 VDDC GND GND}
    {XMS1N n5 4    0.5 1 FAST0 SLOW GND GND}
    {XMS1P p5 0.42 4   1 FAST0 SLOW VDDC VDDC}
    {XMS2N n5 0.42 0.5 1 SLOWB FAST0 GND GND}
    {XMS2P p5 0.84 0.5 1 SLOWB FAST0 VDDC VDDC}
    {XMS3N n5 0.42 0.5 1 FAST SLOWB GND GND}
    {XMS3P p5 0.84 0.5 1 FAST SLOWB VDDC VDDC}
}

set speed_leg_matched {
    {XMPARB p5 2.5 0.5 {{WELL WELL WELL} {DON NA RF} {DOFF NA RF} {NA NA VDDC} {NA NA VDDC} {DOFF NA RF} {DON NA RF} {WELL WELL WELL}} WELL}
}

set speed_leg {
    {XMRR n5 0.42 12  1 NA FAST GND GND}
    {XMSW p5 0.42 0.5 1 NA FAST VDDC WELL}
    {XMCA p5 10   5   1 VDDC NA VDDC WELL}
    {XMLA n5 0.42 8.3 1 DON FAST GND GND}
    {XMLB n5 0.42 3.3 1 DOFF FAST GND GND}
}

# INSTANCES

set side_p {RF RFP WELL WELLP GATE GATEP DON DONP DOFF DOFFP VDDC VDDC GND GND VOUT VOUT}
set side_n {RF RFN WELL WELLN GATE GATEN DON DONN DOFF DOFFN VDDC VDDC GND GND VOUT VOUT}
set bank_ports {SLOW SLOW VDDC VDDC GND GND}

set blocks [list \
    [concat [instance $bulk_switch BULKP $side_p] [instance $bulk_switch BULKN $side_n]] \
    [concat [instance $speed_bank BANK $bank_ports] \
        [instance [concat $speed_leg_matched $speed_leg] LEGP [concat $side_p FAST BANK_FAST]] \
        [instance [concat $speed_leg_matched $speed_leg] LEGN [concat $side_n FAST BANK_FAST]]] \
    [instance [concat $comparator_matched $comparator] CMPP $side_p] \
    [instance [concat $comparator_matched $comparator] CMPN $side_n] \
]

# CHANNELS AND SPINES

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
set channels [list [list $tracks0 $spans0]]

set y [expr {$channel0_y + 1.2 + [llength $pass_nets] * $track_pitch + 1.0}]
set right [expr {2.0 * $axis}]
foreach block $blocks {
    foreach entries [fill $block] {
        lassign [row $entries 0.0 $y] terms top row_right
        set tracks [channel $terms [expr {$top + 0.5}]]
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
        lappend channels [list $tracks $spans]
        set right [expr {max($right, $row_right)}]
        set y [expr {$top + 0.5 + 1.2 + [dict size $tracks] * $track_pitch + 1.0}]
    }
}

# A spine for every net that meets more than one channel
set count [dict create]
foreach channel $channels {
    foreach net [dict keys [lindex $channel 0]] {
        dict incr count $net
    }
}
set spine_x [dict create]
dict for {net n} $count {
    if {$n > 1} {
        dict set spine_x $net [expr {$right + 2.0 + [dict size $spine_x] * $spine_pitch}]
    }
}

set spine_y [dict create]
foreach channel $channels {
    lassign $channel tracks spans
    dict for {net ty} $tracks {
        lassign [dict get $spans $net] x1 x2
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x2 [expr {max($x2, $sx)}]
            centred via3 $sx $ty 0.32 0.32
            dict lappend spine_y $net $ty
        }
        rect m3 [expr {$x1 - 0.3}] [expr {$ty - 0.2}] [expr {$x2 + 0.3}] [expr {$ty + 0.2}]
    }
}
dict for {net sx} $spine_x {
    set ys [lsort -real [dict get $spine_y $net]]
    rect m4 [expr {$sx - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$sx + 0.2}] [expr {[lindex $ys end] + 0.3}]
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
    label_at $net metal3 [expr {[dict get $spine_x $net] - 1.0}] [dict get $tracks0 $net]
}
set vddc_y [lindex [lsort -real [dict get $spine_y VDDC]] 0]
label_at VDDC metal4 [dict get $spine_x VDDC] [expr {$vddc_y + 0.4}]
foreach channel $channels {
    lassign $channel tracks spans
    if {[dict exists $tracks SLOW]} {
        label_at SLOW metal3 [expr {[lindex [dict get $spans SLOW] 0] - 0.25}] [dict get $tracks SLOW]
    }
}

select top cell
puts "rect_core: [box size] (internal units)"
gds write build/rect_core.gds
quit -noprompt
