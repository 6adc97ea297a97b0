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
# A row entry: name type w l nf drain gate source body. Even columns take the
# drain. Each terminal rises on metal2 from its via1 to its net's track.

set row_gap 2.0
set track_pitch 0.8
set spine_pitch 0.8

# Terminals of one placed device as {net x y_via kind}
proc terminals {entry x y} {
    lassign $entry name type w l nf drain gate source body
    set result {}
    set top [expr {$y + $w / 2.0 - 0.19}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend result [list $net [expr {$x + [column_x $l $nf $k]}] $top column]
    }
    lappend result [list $gate [expr {$x + [finger_x $l $nf 0]}] [expr {$y + [gate_y $type $w]}] bar]
    lappend result [list $body [expr {$x + [ring_x $l $nf]}] [expr {$y + [ring_y $type $w] - 0.4}] column]
    return $result
}

# Place a row with its bottom at y; returns {terminals top_y right_x}
proc row {entries x0 y} {
    global row_gap
    set x $x0
    set top $y
    set all {}
    foreach entry $entries {
        lassign $entry name type w l nf
        set hw [half_width $type $l $nf]
        set hh [half_height $type $w]
        set cx [expr {$x + $hw}]
        set cy [expr {$y + $hh}]
        device $name $type $w $l $nf
        place $name $cx $cy
        if {$nf > 1} {
            gate_bars $type $cx $cy $w $l $nf
        }
        lappend all {*}[terminals $entry $cx $cy]
        set x [expr {$cx + $hw + $row_gap}]
        if {$cy + $hh > $top} {
            set top [expr {$cy + $hh}]
        }
    }
    return [list $all $top [expr {$x - $row_gap}]]
}

# Lift every terminal to the track of its net in the channel starting at y
# (nets in the order of tracks). Returns the track y of each net.
proc channel {terminals nets y} {
    global track_pitch
    set tracks [dict create]
    set i 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 0.6 + $i * $track_pitch}]
        incr i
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
        centred m2 $x $ty 0.28 0.46
        centred via2 $x $ty 0.28 0.28
    }
    return $tracks
}

# Draw the tracks of a channel from each net's leftmost point to its right end
proc tracks {tracks spans} {
    dict for {net ty} $tracks {
        lassign [dict get $spans $net] x1 x2
        rect m3 [expr {$x1 - 0.3}] [expr {$ty - 0.2}] [expr {$x2 + 0.3}] [expr {$ty + 0.2}]
    }
}

# BULK SWITCHES
# XMB1 and XMB2 in the well they switch, the native start-up diode beside them

set bulk_rows {
    {XMB1P sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2 WELLP VOUT RFP WELLP}
    {XMB2P sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2 WELLP RFP VOUT WELLP}
    {XMB3P sky130_fd_pr__nfet_05v0_nvt 4 0.9 1 RFP RFP WELLP GND}
    {XMB3N sky130_fd_pr__nfet_05v0_nvt 4 0.9 1 RFN RFN WELLN GND}
    {XMB2N sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2 WELLN RFN VOUT WELLN}
    {XMB1N sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2 WELLN VOUT RFN WELLN}
}

# CHANNELS AND SPINES

set pass_nets {RFP RFN VOUT GND GATEP GATEN WELLP WELLN}
set channel0_y [expr {$top_of_pass + 0.5}]
set channel0_top [expr {$channel0_y + 1.2 + [llength $pass_nets] * $track_pitch}]

set row_y [expr {$channel0_top + 1.0}]
lassign [row $bulk_rows 7.5 $row_y] bulk_terms bulk_top bulk_right
set bulk_nets {RFP RFN VOUT GND WELLP WELLN}
set bulk_tracks [channel $bulk_terms $bulk_nets [expr {$bulk_top + 0.5}]]

set right [expr {max($bulk_right, 2.0 * $axis) + 2.0}]
set spine_x [dict create]
set i 0
foreach net $pass_nets {
    dict set spine_x $net [expr {$right + $i * $spine_pitch}]
    incr i
}

# Channel 0: tracks from the stage's tap points to the spines, and drops on
# metal4 from each track down to its tap
set tracks0 [dict create]
set i 0
foreach net $pass_nets {
    dict set tracks0 $net [expr {$channel0_y + 0.6 + $i * $track_pitch}]
    incr i
}
set spans0 [dict create]
foreach tap $taps {
    lassign $tap net x y kind
    set ty [dict get $tracks0 $net]
    dict set spans0 $net [list $x [dict get $spine_x $net]]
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
tracks $tracks0 $spans0

# Spans of the bulk channel reach the spines
set spans1 [dict create]
foreach t $bulk_terms {
    lassign $t net x
    if {[dict exists $spans1 $net]} {
        lassign [dict get $spans1 $net] x1 x2
        dict set spans1 $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans1 $net [list $x $x]
    }
}
dict for {net span} $spans1 {
    lassign $span x1 x2
    dict set spans1 $net [list $x1 [dict get $spine_x $net]]
}
tracks $bulk_tracks $spans1

# Spines from channel 0 to the highest track of each net
dict for {net sx} $spine_x {
    set y1 [dict get $tracks0 $net]
    set y2 $y1
    if {[dict exists $bulk_tracks $net]} {
        set y2 [dict get $bulk_tracks $net]
        centred via3 $sx $y2 0.32 0.32
    }
    centred via3 $sx $y1 0.32 0.32
    rect m4 [expr {$sx - 0.2}] [expr {$y1 - 0.3}] [expr {$sx + 0.2}] [expr {$y2 + 0.3}]
}

# LABELS
label_at RFP metal3 3.0 4.0
label_at RFN metal3 [expr {2.0 * $axis - 3.0}] 4.0
label_at VOUT metal3 [expr {$axis - 1.5}] [expr {$top_of_pass - 1.0}]
rect m3 0 [expr {$top_of_pass + 40}] 1 [expr {$top_of_pass + 41}]
label_at VDDC metal3 0.5 [expr {$top_of_pass + 40.5}]
rect m3 3 [expr {$top_of_pass + 40}] 4 [expr {$top_of_pass + 41}]
label_at SLOW metal3 3.5 [expr {$top_of_pass + 40.5}]
label_at GND metal3 $axis 10.0
dict for {net ty} $tracks0 {
    if {$net in {GATEP GATEN WELLP WELLN}} {
        label_at $net metal3 [expr {[dict get $spine_x $net] - 1.0}] $ty
    }
}

select top cell
puts "rect_core: [box size] (internal units)"
gds write build/rect_core.gds
quit -noprompt
