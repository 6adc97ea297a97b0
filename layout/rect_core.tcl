# CURRENT DENSITY
# The switch paths are sized for 16 mA peak within the average-current limits
# of the SKY130 high-density standard cell library's technology LEF (nominal
# corner), layer sections met1, met2 and met3, DCCURRENTDENSITY AVERAGE at
# Tj = 90 C: 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3.
#  - RFP, RFN, VOUT and GND buses: met3, 6 um wide, 40 mA.
#  - Straps: met2 and met3 stacked, 2.783 um wide, three per net and device,
#    26 mA each, with via2 between every pair of fingers.
#  - Finger columns: met1 widened to 0.4 um. A strap feeds them every 3.3 um,
#    so a column carries at most 1.1 mA in MN and 0.55 mA in MP.

drc off
set bus_width 6.0

# PRIMITIVES

proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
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
    stack_m2_m4 $x $y
}

proc stack_m2_m4 {x y} {
    centred m2 $x $y 0.4 0.4
    centred via2 $x $y 0.28 0.28
    centred m3 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
    centred m4 $x $y 0.4 0.4
}

proc start {name} {
    set ::cell $name
    cellname create $name
    load $name
}

# A device drawn again with the same name reuses its first drawing
proc device {name type w l nf {extra {}}} {
    if {[info exists ::drawn($name)]} {
        return
    }
    set ::drawn($name) 1
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $extra {
        dict set p $key $value
    }
    cellname create dev_$name
    load dev_$name
    box values 0 0 0 0
    sky130::${type}_draw $p
    load $::cell
    select clear
}

proc place {cell x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0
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


# ROWS
# A row holds guard rings side by side, their tops level, each ring around
# devices of one kind and body. Every terminal rises on metal2 to its net's
# metal3 track in the channel above the row, and a net that meets more than
# one channel has a metal4 link at a fixed x with a via3 on each of its tracks.
#
# A device is {name drain gate source}, its size {w l nf} in the cell's size
# table, w the total width and the drain on the even columns. Neighbours whose
# facing columns are on one net are joined on metal1 and rise once.

set kinds {p sky130_fd_pr__pfet_g5v0d10v5 n sky130_fd_pr__nfet_g5v0d10v5 nn sky130_fd_pr__nfet_05v0_nvt}
set device_gap 0.4
set ring_gap 2.0
set stack_gap 1.0
set chain_shift 0.155 ;# a device without bottom gate contacts is drawn this far above its centre
set track_pitch 0.7

proc new_cell {name sizes} {
    start $name
    set ::size $sizes
    set ::links [dict create]
    set ::ends [dict create]
    set ::tracks [dict create]
    set ::reach [dict create]
    array unset ::pins
}

proc pin {id net x y kind} {
    lappend ::pins($id) [list $net $x $y $kind]
}

# Guard ring of a group, centred at x y, gw and gh measured to its centre line
proc group_ring {kind x y gw gh} {
    set type [dict get $::kinds $kind]
    if {$kind eq "p"} {
        set extra {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    } else {
        set extra {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    }
    set p [dict merge $sky130::ruleset [sky130::${type}_defaults] $extra {viagl 100 viagr 100}]
    set name ring_${::cell}_[incr ::ring_count]
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::guard_ring $gw $gh $p
    load $::cell
    select clear
    place $name $x $y
}

proc item_height {item} {
    set type [dict get $::kinds [lindex $item 1]]
    set entries [lindex $item end]
    if {[lindex $item 0] eq "chain"} {
        lassign [dict get $::size [lindex $item 3]] w
        set n [expr {[llength $entries] / 2}]
        return [expr {($n - 1) * ($w + $::stack_gap) + 2.0 * [half_height $type $w]}]
    }
    set height 0.0
    foreach entry $entries {
        lassign [dict get $::size [lindex $entry 0]] w l nf
        set height [expr {max($height, 2.0 * [half_height $type [expr {double($w) / $nf}]])}]
    }
    return $height
}

# One ring of devices in a row, its left edge at x and its top (facing up) or
# bottom (facing down) at edge
proc group_at {id kind body entries x edge facing} {
    set type [dict get $::kinds $kind]
    set m [margin $type]
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set ring_out [expr {$edge - $sign * $m}]
    set ring_in $ring_out
    set column_end [expr {$ring_out - $sign * [ring_y $type 0]}]
    set pin_y [expr {$column_end - $sign * 0.19}]
    set bridge_y [expr {$column_end - $sign * 0.2}]
    set ring_left [expr {$x + $m}]
    set cx [expr {$ring_left + 0.525 - $::device_gap}]
    set last {}
    foreach entry $entries {
        lassign $entry name drain gate source
        lassign [dict get $::size $name] w l nf
        set wf [expr {double($w) / $nf}]
        set half [expr {$nf / 2.0 * [pitch $l] + 0.145}]
        set cx [expr {$cx + $::device_gap + $half}]
        set cy [expr {$ring_out - $sign * [ring_y $type $wf]}]
        set far [expr {$cy - $sign * [ring_y $type $wf]}]
        set ring_in [expr {$sign > 0 ? min($ring_in, $far) : max($ring_in, $far)}]
        device ${::cell}_$name $type $wf $l $nf {guard 0}
        place dev_${::cell}_$name $cx $cy
        if {$nf > 1} {
            gate_bars $type $cx $cy $wf $l $nf
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set px [expr {$cx + [column_x $l $nf $k]}]
            if {$k == 0 && [lindex $last 0] eq $net} {
                rect m1 [expr {[lindex $last 1] - 0.115}] [expr {$bridge_y - 0.115}] [expr {$px + 0.115}] [expr {$bridge_y + 0.115}]
                continue
            }
            pin $id $net $px $pin_y column
            set last [list $net $px]
        }
        pin $id $gate [expr {$cx + [finger_x $l $nf 0]}] [expr {$cy + $sign * [gate_y $type $wf]}] bar
        set cx [expr {$cx + $half}]
    }
    set ring_right [expr {$cx + 0.525}]
    set ring_top [expr {max($ring_out, $ring_in)}]
    set ring_bottom [expr {min($ring_out, $ring_in)}]
    group_ring $kind [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_top + $ring_bottom) / 2.0}] \
        [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]
    if {$kind eq "p"} {
        rect nwell [expr {$ring_left - $m}] [expr {$ring_bottom - $m}] [expr {$ring_right + $m}] [expr {$ring_top + $m}]
    }
    pin $id $body $ring_right [expr {$ring_out - $sign * 0.4}] column
    return [expr {$ring_right + $m}]
}

# A series chain of long devices, stacked from its ground end upwards in one
# ring. Links alternate between the two sides, the gates share a metal2 strap
# at the centre, and only the top device's free end rises to the channel.
proc chain_at {id kind body key entries x top} {
    set type [dict get $::kinds $kind]
    lassign [dict get $::size $key] w l
    set m [margin $type]
    set n [expr {[llength $entries] / 2}]
    set step [expr {$w + $::stack_gap}]
    set ring_top [expr {$top - $m}]
    set ring_left [expr {$x + $m}]
    set half [expr {[pitch $l] / 2.0 + 0.145}]
    set dx [expr {[pitch $l] / 2.0}]
    set cx [expr {$ring_left + 0.525 + $half}]
    set top_y [expr {$ring_top - [ring_y $type $w]}]
    set bottom_y [expr {$top_y - ($n - 1) * $step}]
    set gy [gate_y $type $w]
    set i 0
    foreach {name nets} $entries {
        lassign $nets a gate b
        set cy [expr {$bottom_y + $i * $step}]
        device ${::cell}_$name $type $w $l 1 {guard 0 botc 0}
        place dev_${::cell}_$name $cx $cy
        set cy [expr {$cy - $::chain_shift}]
        set side [expr {$i % 2 == 0 ? -1 : 1}]
        set jx [expr {$cx + $side * $dx}]
        if {$i > 0} {
            rect m2 [expr {$jx - 0.08}] [expr {$cy - $step}] [expr {$jx + 0.08}] $cy
            centred via1 $jx [expr {$cy - $step}] 0.26 0.32
            centred via1 $jx $cy 0.26 0.32
        } elseif {$a eq $body} {
            rect m1 [expr {$ring_left - 0.1}] [expr {$cy - 0.115}] $jx [expr {$cy + 0.115}]
        } else {
            error "chain $name starts off the body net"
        }
        centred via1 $cx [expr {$cy + $gy}] 0.32 0.26
        incr i
    }
    set top_y [expr {$top_y - $::chain_shift}]
    set bottom_y [expr {$bottom_y - $::chain_shift}]
    rect m2 [expr {$cx - 0.08}] [expr {$bottom_y + $gy}] [expr {$cx + 0.08}] [expr {$top_y + $gy}]
    pin $id $b [expr {$cx - $side * $dx}] [expr {$top_y + $w / 2.0 - 0.19}] column
    pin $id $gate $cx [expr {$top_y + $gy}] bar
    set ring_right [expr {$cx + $half + 0.525}]
    set ring_bottom [expr {$bottom_y + $::chain_shift - [ring_y $type $w]}]
    group_ring $kind [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_top + $ring_bottom) / 2.0}] \
        [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]
    pin $id $body $ring_right [expr {$ring_top - 0.4}] column
    return [expr {$ring_right + $m}]
}

# Items left to right from x, their tops level when facing up to the channel
# above and their bottoms level when facing down to the channel below; y is
# the row's lower edge. Returns the row's upper edge. An item is {group kind
# body devices}, {chain kind body size devices} or {space width}.
proc row {id x y items {facing up}} {
    set height 0.0
    foreach item $items {
        if {[lindex $item 0] ne "space"} {
            set height [expr {max($height, [item_height $item])}]
        }
    }
    set top [expr {$y + $height}]
    set edge [expr {$facing eq "up" ? $top : $y}]
    foreach item $items {
        switch -- [lindex $item 0] {
            group {set x [expr {[group_at $id {*}[lrange $item 1 end] $x $edge $facing] + $::ring_gap}]}
            chain {set x [expr {[chain_at $id {*}[lrange $item 1 end] $x $top] + $::ring_gap}]}
            space {set x [expr {$x + [lindex $item 1]}]}
        }
    }
    return $top
}

# CHANNELS
# The tracks of a channel stand in the order given, from the bottom. A net
# with a single terminal in the channel and no link is already whole on
# metal1 and does not rise. A track that leaves the cell reaches out to the
# x given for it.
proc span {y nets} {
    return [expr {$y + 0.6 + [llength $nets] * $::track_pitch}]
}

proc channel {id y nets} {
    set risers {}
    set by_net [dict create]
    foreach p $::pins($id) {
        dict lappend by_net [lindex $p 0] $p
    }
    set i 0
    foreach net $nets {
        set ty [expr {$y + 0.6 + $i * $::track_pitch}]
        incr i
        dict lappend ::tracks $net $ty
        set ::track_y($id,$net) $ty
        set xs {}
        if {[dict exists $by_net $net]} {
            foreach p [dict get $by_net $net] {
                lassign $p net x py kind
                if {$kind eq "column"} {
                    centred via1 $x $py 0.26 0.32
                } else {
                    centred via1 $x $py 0.32 0.26
                }
                rect m2 [expr {$x - 0.08}] [expr {min($py, $ty)}] [expr {$x + 0.08}] [expr {max($py, $ty)}]
                lappend risers [list $net $x [expr {min($py, $ty) - 0.23}] [expr {max($py, $ty) + 0.23}]]
                lappend xs $x
            }
            dict unset by_net $net

            # Terminals closer than a via pitch share one landing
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
        if {[dict exists $::links $net]} {
            lappend xs {*}[dict get $::links $net]
        }
        if {[dict exists $::reach "$id $net"]} {
            lappend xs [dict get $::reach "$id $net"]
        }
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
    }
    dict for {net ps} $by_net {
        if {[llength $ps] > 1 || [dict exists $::links $net]} {
            error "channel $id has no track for $net"
        }
    }
    set meets {}
    foreach r1 $risers {
        foreach r2 $risers {
            lassign $r1 n1 x1 a1 b1
            lassign $r2 n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.38 && $a1 < $b2 && $a2 < $b1} {
                lappend meets "$n1/$n2 at [format %.2f $x1]"
            }
        }
    }
    if {[llength $meets] > 0} {
        error "channel $id: risers meet: $meets"
    }
    return [expr {$y + 0.6 + $i * $::track_pitch}]
}

# Links on metal4, reaching a cell edge where the net leaves the cell
proc draw_links {} {
    dict for {net xs} $::links {
        set ys [dict get $::tracks $net]
        foreach x $xs {
            foreach y $ys {
                centred via3 $x $y 0.32 0.32
            }
            if {[dict exists $::ends $net]} {
                lappend ys [dict get $::ends $net]
            }
            set ys [lsort -real $ys]
            rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
        }
    }
}
# PASS STAGE
# Even columns (both ends) of MP and MN carry the terminal on the outer bus,
# odd ones the centre bus (VOUT for MP, GND for MN). Six strap levels cross each
# 20 um finger, alternating between the two nets.

start pass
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

    # Metal1 on the ring sides only, because contacts on all four sides crowd the corners
    device $mp sky130_fd_pr__pfet_g5v0d10v5 20 0.5 20 {viagl 100 viagr 100}
    device $mn sky130_fd_pr__nfet_g5v0d10v5 20 0.5 10 {viagl 100 viagr 100}
    device $mnat sky130_fd_pr__nfet_05v0_nvt 10 0.9 2 {viagl 100 viagr 100}
    place dev_$mp $mp_x $pass_mp_y
    place dev_$mn $mn_x $pass_mn_y
    place dev_$mnat $nat_x $pass_mn_y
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

# Points where the comparators and the lower blocks meet the stage
set mp_gate_y [expr {$pass_mp_y + [gate_y pfet 20]}]
set gatep_x [expr {16.6 + [finger_x 0.5 20 0]}]
set wellp_x [expr {16.6 - [ring_x 0.5 20]}]
set wellp_y [expr {$pass_mp_y - [ring_y pfet 20] + 0.4}]
stack_m1_m4 $gatep_x $mp_gate_y
stack_m1_m4 [mirror $gatep_x] $mp_gate_y
stack_m1_m4 $wellp_x $wellp_y vertical
stack_m1_m4 [mirror $wellp_x] $wellp_y vertical

# GATE COMPARATOR WITH ITS FAST LEG
# Drawn once for the RFP side with its output stage at the right edge, and
# placed mirrored for the RFN side. The bias capacitors and the long-channel
# loads and references stand at the bottom, then the sense row and the logic
# rows in the order of the signal path, so the switch gate is driven from the
# top right corner, level with the switch's gate bar. The slow unit and the
# leg each have their sense and reference devices in one ring of equal
# fingers, with a dummy at each end. The start-up holds and stack keepers
# stand at the left ends of the latch and driver rows, and the sense clamps
# right of the squaring row.

proc comparator {} {
    # SIZES: w (total), l, drawn fingers
    new_cell comparator {
        XMPR {0.84 0.5 2}  XMPA {2.94 0.5 7}  XMPB {2.94 0.5 7}  XMDUM {0.42 0.5 1}  XMCA {5 5 1}
        XMRR {0.42 18 1}  XMLA {1.1 20 1}  XMLB {1.7 11 1}
        XMI1N {4 0.5 2}  XMI1P {0.6 0.5 1}  XMI2N {2 0.5 1}  XMI2P {4 0.5 2}  XMI5N {1 0.5 1}  XMI5P {2 0.5 1}
        XMI3N {6 0.5 2}  XMI3P {3 0.5 1}  XMI4N {1 0.5 1}  XMI4P {2 0.5 1}  XMCLN {0.42 0.5 1}  XMCLP {1 0.5 1}
        XMA1N {1 0.5 1}  XMA2N {1 0.5 1}  XMA3N {1 0.5 1}  XMA4N {1 0.5 1}  XMA5N {1 0.5 1}
        XMA6N {0.42 0.5 1}  XMA7N {0.42 0.5 1}
        XMA1P {2 0.5 1}  XMA2P {2 0.5 1}  XMA3P {2 0.5 1}  XMA4P {2 0.5 1}  XMA5P {2 0.5 1}
        XMG1N {2 0.5 1}  XMG2N {2 0.5 1}  XMG3N {1 0.5 1}  XMG4N {1 0.5 1}  XMG5N {1 0.5 1}
        XMG6N {3 0.5 1}  XMG7N {3 0.5 1}  XMG8N {0.42 0.5 1}  XMG9N {0.42 0.5 1}  XMG10N {0.42 0.5 1}
        XMG1P {2 0.5 1}  XMG2P {2 0.5 1}  XMG3P {2 0.5 1}
        XMG4P {3 0.5 1}  XMG5P {3 0.5 1}  XMG6P {3 0.5 1}  XMG7P {3 0.5 1}
        XMD1N {12 0.5 2}  XMD2N {12 0.5 2}  XMD3N {6 0.5 1}  XMD5N {0.42 0.5 1}
        XMD1P {12 0.5 2}  XMD2P {12 0.5 2}  XMD3P {12 0.5 2}
        XMD4N {20 0.5 4}  XMD4P {40 0.5 8}
        LEG_XMPR {1.25 0.5 1}  LEG_XMPA {10 0.5 8}  LEG_XMPB {20 0.5 16}  LEG_XMDUM {1.25 0.5 1}
        LEG_XMSW {0.42 0.5 1}  LEG_XMCA {40 5 4}
        LEG_XMRR {0.42 12 1}  LEG_XMLA {0.84 12 1}
        LEG_XMLB {1.68 4.5 1}
        XMHA {0.42 1 1}  XMHB {0.42 1 1}  XMHG {6 0.5 2}  XMHD {0.42 0.5 1}  XMHL {0.42 0.5 1}
        XMKA1 {0.42 0.5 1}  XMKG1 {0.42 0.5 1}  XMKG3 {0.42 0.5 1}  XMKD1 {0.42 0.5 1}
    }

    # Metal4 links, by x
    set ::links {
        GND 0.4 VDDC 1.4 NA 3.5 B 10.5 A 12.0 ARMB 14.0 LEG_NA 16.0 GATE 16.5 AC 17.0 AB 18.5 CL 20.5 BB 22.0
        DOFF 24.0 DON 26.0 ARM 27.5 GX 31.0 START 34.0 FAST 37.5 WELL 45.5
    }
    set ::ends {GND -1.5 FAST -2.5 VDDC -3.5 START -4.5}
    set ::reach {{4 RF} 46.5 {7 GATE} 46.5}

    # BIAS
    set y [row 3 0 0 {
        {group p VDDC {{XMCA VDDC NA VDDC} {LEG_XMCA VDDC LEG_NA VDDC}}}
        {group n GND {{LEG_XMLB DOFF FAST GND}}}
    }]
    set y [channel 3 $y {GND VDDC FAST NA LEG_NA DOFF}]

    # LOADS AND REFERENCES
    set y [row 1 0 $y {
        {chain n GND XMLA {XMLA7 {GND VDDC LA6} XMLA6 {LA6 VDDC LA5} XMLA5 {LA5 VDDC LA4} XMLA4 {LA4 VDDC LA3}
            XMLA3 {LA3 VDDC LA2} XMLA2 {LA2 VDDC LA1} XMLA1 {LA1 VDDC DON}}}
        {chain n GND XMRR {XMRR8 {GND VDDC NR7} XMRR7 {NR7 VDDC NR6} XMRR6 {NR6 VDDC NR5} XMRR5 {NR5 VDDC NR4}
            XMRR4 {NR4 VDDC NR3} XMRR3 {NR3 VDDC NR2} XMRR2 {NR2 VDDC NR1} XMRR1 {NR1 VDDC NA}}}
    }]
    set y [channel 1 $y {GND VDDC NA DON}]

    set y [row 2 0 $y {
        {chain n GND LEG_XMRR {LEG_XMRR4 {GND FAST LEG_NR3} LEG_XMRR3 {LEG_NR3 FAST LEG_NR2}
            LEG_XMRR2 {LEG_NR2 FAST LEG_NR1} LEG_XMRR1 {LEG_NR1 FAST LEG_NA}}}
        {chain n GND XMLB {XMLB5 {GND VDDC LB4} XMLB4 {LB4 VDDC LB3} XMLB3 {LB3 VDDC LB2} XMLB2 {LB2 VDDC LB1}
            XMLB1 {LB1 VDDC DOFF}}}
        {chain n GND LEG_XMLA {LEG_XMLA2 {GND FAST LEG_LA} LEG_XMLA1 {LEG_LA FAST DON}}}
    }]
    set y [channel 2 $y {GND VDDC FAST LEG_NA DOFF DON}]

    # SENSE
    set y [row 4 0 $y {
        {group p WELL {{XMDUM WELL WELL WELL} {XMPA DON NA RF} {XMPR NA NA VDDC} {XMPB DOFF NA RF}
            {XMDUM WELL WELL WELL} {LEG_XMDUM WELL WELL WELL} {LEG_XMPA DON LEG_NA RF}
            {LEG_XMPR LEG_NA LEG_NA VDDC} {LEG_XMPB DOFF LEG_NA RF} {LEG_XMDUM WELL WELL WELL}
            {LEG_XMSW LEG_NA FAST VDDC}}}
    }]
    # Holds, facing the sense channel
    set nets {WELL FAST NA LEG_NA RF START DOFF DON VDDC GND}
    row 4 27.7 [span $y $nets] {
        {group n GND {{XMHB DOFF START GND} {XMHA GND START DON}}}
    } down
    set y [channel 4 $y $nets]

    # SQUARING AND CLOSURE SENSE, ARM LATCH
    # The arm latch faces down into the squaring row's channel
    set below [row 5 0 $y {
        {group n GND {{XMI1N AB DON GND} {XMI2N GND AB A} {XMI5N AC A GND} {XMI3N GND DOFF BB}
            {XMI4N GND BB B}}}
        {group p VDDC {{XMI1P AB DON VDDC} {XMI2P VDDC AB A} {XMI5P AC A VDDC} {XMI4P VDDC BB B}}}
        {group p WELL {{XMI3P BB DOFF VDDC}}}
    }]
    set nets {WELL DON DOFF AB A BB VDDC GND AC B CL A2 A3 ARMB ARM A1 GATE}
    set y [row 5 10.12 [span $below $nets] {
        {group n GND {{XMA1N ARMB CL A1} {XMA2N A1 B GND} {XMKA1 A1 GATE GND} {XMA3N GND ARM ARMB} {XMA5N ARM ARMB GND}
            {XMA4N GND AC ARM} {XMA7N A3 AC GND} {XMA6N GND ARM A2}}}
        {group p VDDC {{XMA1P VDDC ARM A2} {XMA2P A2 CL ARMB} {XMA3P ARMB B A2} {XMA5P ARM ARMB A3}
            {XMA4P A3 AC VDDC}}}
    } down]
    channel 5 $below $nets

    # GATE LATCH, DRIVER AND OUTPUT STAGE
    # The driver faces down into the gate latch's channel
    set below [row 7 7.56 [expr {$y + 2.0}] {
        {group n GND {{XMHL G2 START GND} {XMKG3 GND B G3} {XMKG1 G1 AB GND} {XMG1N GX A G1} {XMG2N G1 ARMB GND}
            {XMG5N GND GX G} {XMG6N G BB G3} {XMG7N G3 ARM GND} {XMG3N GND G GX} {XMG4N G AB GND}
            {XMG8N GND G G2} {XMG9N G4 AB GND} {XMG10N GND GX G5}}}
        {group p VDDC {{XMG4P VDDC AB G4} {XMG5P G4 GX G5} {XMG6P G5 BB G} {XMG7P G ARM G5}}}
        {group p WELL {{XMG1P VDDC G G2} {XMG2P G2 A GX} {XMG3P GX ARMB G2}}}
    }]
    set nets {G1 G3 G2 G4 G5 A AB ARMB G BB VDDC GND START B GX ARM WELL CL D1 D2 DRV GATE}
    row 7 3.17 [span $below $nets] {
        {group p VDDC {{XMCLP CL GATE VDDC}}}
        {group n GND {{XMHG GATE START VDDC} {XMKD1 D1 B GND} {XMHD GND START D2} {XMD5N D2 GX GND}
            {XMD3N GND GX DRV} {XMD1N D1 BB DRV} {XMD2N D1 ARM GND} {XMD4N GND DRV GATE} {XMCLN GND GATE CL}}}
        {group p WELL {{XMD1P D2 GX VDDC} {XMD2P D2 ARM DRV} {XMD3P D2 BB DRV} {XMD4P VDDC DRV GATE}}}
    } down
    channel 7 $below $nets

    draw_links
}

# BULK SWITCHES
# Both switches in one row under the pass stage, each beside its terminal's
# bus, with the ground drop between them

proc bulk_switches {y} {
    new_cell bulk {
        XMB1 {20 0.5 2}
        XMB2 {20 0.5 2}
        XMB3 {16 0.9 2}
    }
    set ::links [list GND $::axis_x VOUT [expr {$::axis_x + 2.0}] WELLP 55.0 WELLN [flip 55.0]]
    set ::reach [list {1 RFP} 51.0 {1 RFN} [flip 51.0]]
    set top [row 1 $::bulk_x $y {
        {group p WELLP {{XMB1 WELLP VOUT RFP} {XMB2 WELLP RFP VOUT}}}
        {group nn GND {{XMB3 RFP RFP WELLP}}}
    }]
    row 1 [flip [expr {$::bulk_x + $::bulk_width}]] $y {
        {group nn GND {{XMB3 RFN RFN WELLN}}}
        {group p WELLN {{XMB2 WELLN RFN VOUT} {XMB1 WELLN VOUT RFN}}}
    }
    set top [channel 1 $top {GND WELLP WELLN VOUT RFP RFN}]
    draw_links
    return $top
}

# SLOW INPUT AND START-UP SIGNAL

proc slow_input {y} {
    new_cell slow_input {
        XMPD  {0.42 20 1}
        XMS1N {4 0.5 1}
        XMS1P {0.42 4 1}
        XMS2N {0.42 0.5 1}
        XMS2P {0.84 0.5 1}
        XMS3N {0.42 0.5 1}
        XMS3P {0.84 0.5 1}
        XMUP  {0.42 2 1}
        XMUN  {0.42 2 1}
        XMUS  {0.42 0.5 1}
        XMUD  {0.42 20 1}
    }
    set ::links [list VDDC 57.0 FAST 58.0 GND $::axis_x START 59.0]
    set ::ends {GND -1.5 FAST -2.5 VDDC -3.5 START -4.5}
    set ::reach [list {1 SLOW} $::bulk_x {8 RFP} 51.0 {8 RFN} [flip 51.0]]
    set top [row 1 [expr {$::bulk_x + 1.0}] $y {
        {chain n GND XMPD {XMPD2 {GND VDDC PD1} XMPD {PD1 VDDC SLOW}}}
        {group n GND {{XMS1N FAST0 SLOW GND} {XMS2N GND FAST0 SLOWB} {XMS3N FAST SLOWB GND}}}
        {group p VDDC {{XMS1P FAST0 SLOW VDDC} {XMS2P VDDC FAST0 SLOWB} {XMS3P FAST SLOWB VDDC}}}
    }]
    set top [channel 1 $top {GND VDDC SLOW FAST0 SLOWB FAST}]

    # START-UP SIGNAL
    # XMUS sits in its own well on CHARGE, apart from every other well
    set top [row 8 [expr {$::bulk_x + 1.0}] [expr {$top + 2.0}] {
        {group nn GND {{XMUP RFP RFP CHARGE}}}
        {group p CHARGE {{XMUS START VDDC CHARGE}}}
        {chain n GND XMUD {XMUD {GND VDDC START}}}
        {group nn GND {{XMUN CHARGE RFN RFN}}}
    }]
    set top [channel 8 $top {GND VDDC CHARGE START RFP RFN}]
    draw_links
    return $top
}

# CORE
# The pass stage stands between the two comparators, its MP gate bars level
# with the comparators' gate tracks. The supplies, the fast-mode select and
# START run in metal3 along the bottom edge.

set comparator_width 46.5
set pass_x 48.0
set axis_x [expr {$pass_x + $axis}]
set bulk_x 54.5
set bulk_width 12.52

proc flip {x} {
    return [expr {2.0 * $::axis_x - $x}]
}

comparator
set gate_y $::track_y(7,GATE)
set rf_y $::track_y(4,RF)
set well_y $::track_y(4,WELL)
set pass_y [expr {$gate_y - $mp_gate_y}]
select top cell
lassign [box values] bx1 by1 bx2 by2
set bulk_top [bulk_switches [expr {$pass_y - 20.0}]]
set bulk_well_y(1) $::track_y(1,WELLP)
set bulk_well_y(-1) $::track_y(1,WELLN)
set bulk_rf_y(1) $::track_y(1,RFP)
set bulk_rf_y(-1) $::track_y(1,RFN)
slow_input [expr {$pass_y - 45.0}]
set slow_y $::track_y(1,SLOW)
set start_rf_y(1) $::track_y(8,RFP)
set start_rf_y(-1) $::track_y(8,RFN)

start rect_core_cells
place comparator 0 0
place comparator [expr {2.0 * $axis_x - ($bx1 + $bx2) / 200.0}] 0
sideways
place pass $pass_x $pass_y
place bulk 0 0
place slow_input 0 0

# Supply and select strips
rect m3 0.2 -1.8 [flip 0.2] -1.2
rect m3 1.2 -2.8 [flip 1.2] -2.2
rect m3 1.2 -3.8 [flip 1.2] -3.2
rect m3 33.7 -4.8 [flip 33.7] -4.2
foreach {x y} {0.4 -1.5 37.5 -2.5 1.4 -3.5 34.0 -4.5} {
    centred via3 $x $y 0.32 0.32
    centred via3 [flip $x] $y 0.32 0.32
}
foreach {x y} [list $axis_x -1.5 58.0 -2.5 57.0 -3.5 59.0 -4.5] {
    centred via3 $x $y 0.32 0.32
}

# Ground drop from the stage's centre bus, under the low-side gate wires
rect m3 [expr {$axis_x - 3.0}] [expr {$pass_y - 1.0}] [expr {$axis_x + 3.0}] $pass_y
centred via3 $axis_x [expr {$pass_y - 0.6}] 0.32 0.32
rect m4 [expr {$axis_x - 0.2}] -1.8 [expr {$axis_x + 0.2}] [expr {$pass_y - 0.4}]

# VOUT down to the bulk switches on metal5, over the low-side gate wires
set vout_x [expr {$axis_x + 2.0}]
set vout_top [expr {$pass_y + $split_y + 2.0}]
set vout_bottom $::track_y(1,VOUT)
foreach y [list $vout_top $vout_bottom] {
    centred via3 $vout_x $y 0.32 0.32
    centred m4 $vout_x $y 1.4 1.4
    centred via4 $vout_x $y 1.18 1.18
}
rect m5 [expr {$vout_x - 0.8}] [expr {$vout_bottom - 0.8}] [expr {$vout_x + 0.8}] [expr {$vout_top + 0.8}]

# Each side: terminal bus down to the sense row, gate and well to the stage
foreach side {1 -1} {
    proc at {x} [list expr "$side > 0 ? \$x : 2.0 * $axis_x - \$x"]
    set bus_in [at [expr {$pass_x + 0.0}]]
    set bus_out [at [expr {$pass_x + $bus_width}]]
    rect m3 [at $comparator_width] [expr {$rf_y - 0.2}] $bus_out [expr {$rf_y + 0.2}]
    rect m3 $bus_in [expr {min($rf_y, $bulk_rf_y($side)) - 0.2}] $bus_out $pass_y
    rect m3 [at 50.8] [expr {$start_rf_y($side) - 0.2}] [at 51.2] $bulk_rf_y($side) ;# to the start-up diode

    centred via3 [at $comparator_width] $gate_y 0.32 0.32
    rect m4 [expr {min([at 46.3], [at [expr {$pass_x + $gatep_x + 0.2}]])}] [expr {$gate_y - 0.2}] \
        [expr {max([at 46.3], [at [expr {$pass_x + $gatep_x + 0.2}]])}] [expr {$gate_y + 0.2}]

    set well_tap_y [expr {$pass_y + $wellp_y}]
    rect m4 [expr {min([at 45.3], [at [expr {$pass_x + $wellp_x}]])}] [expr {$well_tap_y - 0.2}] \
        [expr {max([at 45.3], [at [expr {$pass_x + $wellp_x}]])}] [expr {$well_tap_y + 0.2}]
    rect m4 [expr {min([at 45.3], [at 55.2])}] [expr {$bulk_well_y($side) - 0.2}] \
        [expr {max([at 45.3], [at 55.2])}] [expr {$bulk_well_y($side) + 0.2}]
    rect m4 [expr {[at 45.5] - 0.2}] [expr {$bulk_well_y($side) - 0.2}] [expr {[at 45.5] + 0.2}] $well_y
}

select top cell
puts "rect_core: [box size] (internal units)"
# Flattened, for one HV marker over each ring
flatten rect_core
load rect_core

# LABELS
label_at RFP metal3 [expr {$pass_x + 3.0}] [expr {$pass_y + 4.0}]
label_at RFN metal3 [flip [expr {$pass_x + 3.0}]] [expr {$pass_y + 4.0}]
label_at VOUT metal3 [expr {$axis_x - 1.5}] [expr {$pass_y + $top_of_pass - 1.0}]
label_at SLOW metal3 $bulk_x $slow_y
label_at GND metal3 [expr {$axis_x + 10.0}] -1.5
label_at VDDC metal3 [expr {$axis_x + 10.0}] -3.5
label_at GATEP metal4 50.0 $gate_y
label_at GATEN metal4 [flip 50.0] $gate_y
label_at WELLP metal4 50.0 [expr {$pass_y + $wellp_y}]
label_at WELLN metal4 [flip 50.0] [expr {$pass_y + $wellp_y}]

gds write build/rect_core.gds
quit -noprompt
