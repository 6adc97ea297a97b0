# CURRENT DENSITY
# The switch paths carry 16 mA peak. Limits are DCCURRENTDENSITY AVERAGE at
# Tj = 90 C from the technology LEF of the SKY130 high-density standard cells
# (nominal corner): 2.8 mA/um on met1 and met2, 6.8 mA/um on met3.
#  - RFP, RFN, VOUT and GND buses: met3, 6 um wide, 40 mA.
#  - Straps: met2 and met3 stacked, 2.783 um wide, 26 mA each, three per net
#    on MP and MN, with via2 between every pair of fingers.
#  - Finger columns: met1 widened to 0.4 um. A strap feeds them every 3.3 um,
#    so a column carries at most 1.1 mA in MN and 0.55 mA in MP.

drc off
set bus_width 6.0

# PRIMITIVES
proc fmt {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Concentric squares, given as layer and side
proc squares {x y layers} {
    foreach {layer side} $layers {
        centred $layer $x $y $side $side
    }
}

proc label_at {name layer x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
}

proc via1_at {x y} { squares $x $y {via1 0.26 m1 0.36 m2 0.36} }
proc stack_m2_m4 {x y} { squares $x $y {m2 0.4 via2 0.28 m3 0.5 via3 0.32 m4 0.4} }

# Via stack from a metal1 bar (0.23 um) up to metal4, across or along the bar
proc stack_m1_m4 {x y {along horizontal}} {
    centred via1 $x $y {*}[dict get {horizontal {0.32 0.26} vertical {0.26 0.32}} $along]
    stack_m2_m4 $x $y
}

proc start {name} {
    set ::cell $name
    cellname create $name
    load $name
}

# A device drawn again with the same name reuses its first drawing
proc device {name type w l nf {extra {}}} {
    if {[info exists ::drawn($name)]} return
    set ::drawn($name) 1
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf] $extra]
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

# Pin positions of a drawn cell, for the wiring of the level above
proc port {name layer x y} {
    set ::pin($::cell,$name) [list $x $y]
}

# GEOMETRY
# Positions on a generator device, from its centre
proc is_pfet {type} { string match *pfet* $type }
proc pitch {l} { expr {$l + 0.29} }
proc column_x {l nf k} { expr {($k - $nf / 2.0) * [pitch $l]} }
proc finger_x {l nf i} { column_x $l $nf [expr {$i + 0.5}] }
proc gate_y {type w} { expr {$w / 2.0 + ([is_pfet $type] ? 0.32 : 0.275)} }
proc ring_x {l nf} { expr {$nf / 2.0 * [pitch $l] + 0.67} }
proc ring_y {type w} { expr {$w / 2.0 + ([is_pfet $type] ? 1.01 : 0.965)} }
# The n-well of a PMOS and the HV marker of an NMOS reach this far past the ring
proc half_height {type w} { expr {[ring_y $type $w] + ([is_pfet $type] ? 0.475 : 0.33)} }

# PASS STAGE
start pass
set pass_mn_y 15.3
set pass_mp_y 40.1
set axis 30.2
proc mirror {x} { expr {2.0 * $::axis - $x} }

# Switch device with metal1 bars over both rows of gate contacts and its
# finger columns widened to 0.4 um. Metal1 goes on the ring sides only,
# because contacts on all four sides crowd the corners.
proc switch_device {name model x y w l nf} {
    device $name sky130_fd_pr__$model $w $l $nf {viagl 100 viagr 100}
    place dev_$name $x $y
    set reach [expr {max($l / 2.0 - 0.02, 0.23)}]
    set x1 [expr {$x + [finger_x $l $nf 0] - $reach}]
    set x2 [expr {$x + [finger_x $l $nf [expr {$nf - 1}]] + $reach}]
    foreach bar_y [list [expr {$y + [gate_y $model $w]}] [expr {$y - [gate_y $model $w]}]] {
        rect m1 $x1 [expr {$bar_y - 0.115}] $x2 [expr {$bar_y + 0.115}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        centred m1 [expr {$x + [column_x $l $nf $k]}] $y 0.4 $w
    }
    return [list $x $y $l $nf $w]
}

# Strap of level i over the listed devices, from 0.43 um past the outermost
# via column to 0.5 um short of the far edge of its bus. Levels count up from
# 9.6 um below the centre of the first device. Columns outside the level get
# no via.
proc strap {i parity bus devices {net {}}} {
    lassign $bus bus_lo bus_hi
    set y1 [expr {[lindex $devices 0 1] - 9.6 + $i * 3.283}]
    set y2 [expr {$y1 + 2.783}]
    set xs {}
    foreach device $devices {
        lassign $device x y l nf w
        set vy1 [expr {max($y1 + 0.05, $y - $w / 2.0 + 0.1)}]
        set vy2 [expr {min($y2 - 0.05, $y + $w / 2.0 - 0.1)}]
        if {$vy2 - $vy1 < 0.4} continue
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set cx [expr {$x + [column_x $l $nf $k]}]
            rect via1 [expr {$cx - 0.13}] $vy1 [expr {$cx + 0.13}] $vy2
            lappend xs $cx
        }
    }
    set xs [lsort -real $xs]
    set x1 [expr {min([lindex $xs 0] - 0.43, $bus_lo + 0.5)}]
    set x2 [expr {max([lindex $xs end] + 0.43, $bus_hi - 0.5)}]
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2

    # Via2 between the fingers and over the bus
    set vy1 [expr {$y1 + 0.05}]
    set vy2 [expr {$y2 - 0.05}]
    foreach device $devices {
        lassign $device x y l nf
        for {set f 0} {$f < $nf} {incr f} {
            set fx [expr {$x + [finger_x $l $nf $f]}]
            if {$fx - 0.14 > $x1 + 0.05 && $fx + 0.14 < $x2 - 0.05} {
                rect via2 [expr {$fx - 0.14}] $vy1 [expr {$fx + 0.14}] $vy2
            }
        }
    }
    rect via2 [expr {$bus_lo + 0.6}] $vy1 [expr {$bus_hi - 0.6}] $vy2
    if {$net ne "GND"} return

    # Ground straps tap the guard ring sides they cross
    foreach device $devices {
        lassign $device x y l nf
        foreach rx [list [expr {$x - [ring_x $l $nf]}] [expr {$x + [ring_x $l $nf]}]] {
            if {$rx - 0.3 > $x1 && $rx + 0.3 < $x2} {
                rect via1 [expr {$rx - 0.13}] $vy1 [expr {$rx + 0.13}] $vy2
            }
        }
    }
}

# One side of the pass stage, with the terminal bus given as its two edges
proc pass_side {mp mn nat mp_x mn_x nat_x outer} {
    global pass_mn_y pass_mp_y centre
    set mp [list [switch_device $mp pfet_g5v0d10v5 $mp_x $pass_mp_y 20 0.5 20]]
    set mn [list [switch_device $mn nfet_g5v0d10v5 $mn_x $pass_mn_y 20.83 0.5 12]]
    set both [concat $mn [list [switch_device $nat nfet_05v0_nvt $nat_x $pass_mn_y 10 0.9 2]]]

    # MP takes the terminal on its odd columns and VOUT on the even ones. MN
    # and the native device take GND on their odd columns and guard rings and
    # the terminal on the even ones. Level 1 stays off the native device,
    # whose gate via stack sits in it.
    foreach i {0 2 4} {
        strap $i 1 $outer $mp
        strap [expr {$i + 1}] 0 $centre $mp
        strap $i 1 $centre $both GND
        strap [expr {$i + 1}] 0 $outer [expr {$i == 0 ? $mn : $both}]
    }
}

set centre [list [expr {$axis - $bus_width / 2.0}] [expr {$axis + $bus_width / 2.0}]]
pass_side MP1 MN1 MN3 16.6 13.24 21.4 [list 0 $bus_width]
pass_side MP2 MN2 MN4 [mirror 16.6] [mirror 13.24] [mirror 21.4] [list [mirror $bus_width] [mirror 0]]

# Terminal buses outside, GND and VOUT in the centre
set top_of_pass [expr {$pass_mp_y + [half_height pfet 20] + 0.5}]
set split_y [expr {($pass_mn_y + [half_height nfet 20.83] + $pass_mp_y - [half_height pfet 20]) / 2.0}]
rect m3 0 0 $bus_width $top_of_pass
rect m3 [mirror $bus_width] 0 [mirror 0] $top_of_pass
rect m3 [lindex $centre 0] 0 [lindex $centre 1] [expr {$split_y - 0.5}]
rect m3 [lindex $centre 0] [expr {$split_y + 0.5}] [lindex $centre 1] $top_of_pass

# Low-side gates
# Each NMOS pair takes its gate from the opposite terminal on a metal4 wire
# under the stage (RFN at y = 2.4, RFP at y = 1.0). MN drops on metal2 from
# its lower gate bar. The native device crosses the straps below it on metal4,
# then turns to metal2 at y = 5 to pass the other wire.
set mn_bar [expr {$pass_mn_y - [gate_y nfet 20.83]}]
set nat_bar [expr {$pass_mn_y - [gate_y nfet 10]}]
set mn_drop [expr {13.24 + [finger_x 0.5 12 0]}]
set nat_drop [expr {21.4 + [finger_x 0.9 2 0]}]
foreach {mn_x nat_x y wire_end bus_x} [list \
        $mn_drop $nat_drop 2.4 [expr {$mn_drop - 0.2}] [mirror 3.0] \
        [mirror $mn_drop] [mirror $nat_drop] 1.0 [expr {[mirror $mn_drop] + 0.2}] 3.0] {
    centred via1 $mn_x $mn_bar 0.32 0.26
    rect m2 [expr {$mn_x - 0.2}] [expr {$y - 0.2}] [expr {$mn_x + 0.2}] [expr {$mn_bar + 0.13}]
    stack_m2_m4 $mn_x $y
    stack_m1_m4 $nat_x $nat_bar
    rect m4 [expr {$nat_x - 0.2}] 5.0 [expr {$nat_x + 0.2}] $nat_bar
    stack_m2_m4 $nat_x 5.0
    rect m2 [expr {$nat_x - 0.2}] $y [expr {$nat_x + 0.2}] 5.0
    stack_m2_m4 $nat_x $y
    rect m4 $wire_end [expr {$y - 0.3}] $bus_x [expr {$y + 0.3}]
    centred via3 $bus_x $y 0.32 0.32
    centred m4 $bus_x $y 0.6 0.6
}

# Points where the comparators and the lower blocks meet the stage
set mp_gate_y [expr {$pass_mp_y + [gate_y pfet 20]}]
set gatep_x [expr {16.6 + [finger_x 0.5 20 0]}]
set wellp_x [expr {16.6 - [ring_x 0.5 20]}]
set wellp_y [expr {$pass_mp_y - [ring_y pfet 20] + 0.4}]
foreach {gate_x well_x} [list $gatep_x $wellp_x [mirror $gatep_x] [mirror $wellp_x]] {
    centred via1 $gate_x $mp_gate_y 0.32 0.26
    centred m2 $gate_x $mp_gate_y 0.4 0.4
    stack_m1_m4 $well_x $wellp_y vertical
}

# WELL DIODES
# XMB5 sits above each MP beside the VOUT bus and takes the well from the
# ring's side bar, raised past the ring. The drains of the two face each other
# across the axis on one VOUT bar.
device XMB5 sky130_fd_pr__nfet_05v0_nvt 2 2 1 {guard 0 viagate 0 topc 1 botc 0}
set ring_right [expr {16.6 + [ring_x 0.5 20]}]
set ring_top [expr {$pass_mp_y + [ring_y pfet 20]}]
proc diode_x {x} { expr {$::diode_side ? [mirror $x] : $x} }
proc diode_rect {layer x1 y1 x2 y2} { rect $layer [diode_x $x1] $y1 [diode_x $x2] $y2 }
foreach diode_side {0 1} {
    place dev_XMB5 [diode_x 28.4] 53.6
    diode_rect m1 [expr {$ring_right - 0.115}] [expr {$ring_top - 0.2}] [expr {$ring_right + 0.115}] 51.83
    diode_rect m1 [expr {$ring_right - 0.115}] 51.6 27.37 51.83
    diode_rect m1 27.14 51.6 27.37 52.6
    centred viali [diode_x 28.4] 54.72 0.17 0.17
    diode_rect m1 28.225 54.575 29.66 54.865
    diode_rect m1 29.43 52.9 29.66 54.865
}
rect m1 29.43 52.9 [mirror 29.43] 53.13
squares $axis 53.015 {via1 0.26 m1 0.36 m2 0.4 via2 0.28 m3 0.5}
rect m3 [lindex $centre 0] 51.5 [lindex $centre 1] 54.0
foreach {layer d} {mvpsd 0 mvpsc 0.12 locali 0.04} {
    rect $layer [expr {27.2 + $d}] [expr {55.4 + $d}] [expr {33.2 - $d}] [expr {55.81 - $d}]
}
# SENSE ROWS, LOADS AND SQUARING INVERTERS

set leg_load_width 1.45 ;# XLEG_MLA1/2 finger width, 1.3 to 2.0
set G 35.7 ;# cell y of the gap between the sense rows, to which every y below is relative

namespace eval sense {
    # Groups of layer, width and wires, each wire running from x1 y1 to x2 y2 along one axis
    proc wires {args} {
        foreach {layer w segments} $args {
            foreach {x1 y1 x2 y2} $segments {
                set h [expr {$x1 == $x2 ? $w / 2.0 : 0}]
                set v [expr {$x1 == $x2 ? 0 : $w / 2.0}]
                area $layer [expr {$x1 - $h}] [expr {$y1 - $v}] [expr {$x2 + $h}] [expr {$y2 + $v}]
            }
        }
    }
    proc columns {args} {foreach {layer w xs y1 y2} $args {foreach x $xs {wires $layer $w [list $x $y1 $x $y2]}}}
    proc area {layer args} {foreach {x1 y1 x2 y2} $args {rect $layer $x1 [expr {$::G + $y1}] $x2 [expr {$::G + $y2}]}}
    proc steps {x0 dx n} {for {set k 0} {$k < $n} {incr k} {lappend out [expr {$x0 + $dx * $k}]}; return $out}

    # Contacts and vias. at takes groups of a kind and its list of x y points
    proc pad {x y layers} {foreach {layer w h} $layers {centred $layer $x [expr {$::G + $y}] $w $h}}
    proc pc {x y} {pad $x $y {poly 0.27 0.33 locali 0.17 0.33 polycont 0.17 0.17}}
    proc mc {x y} {pad $x $y {locali 0.17 0.33 metal1 0.29 0.29 viali 0.17 0.17}}
    proc v1 {x y} {pad $x $y {metal1 0.32 0.32 metal2 0.32 0.32 via1 0.26 0.26}}
    proc drop {x y} {mc $x $y; v1 $x $y}
    proc stack {x y} {pc $x $y; drop $x $y}
    proc at {args} {foreach {kind points} $args {foreach {x y} $points {$kind $x $y}}}

    # The width w is per finger. Devices carry no heads of their own, so each is centred on its diffusion
    proc dev {table} {
        foreach {name kind w l nf x y} $table {
            set type [dict get {p pfet_g5v0d10v5 n nfet_g5v0d10v5 v nfet_05v0_nvt} $kind]
            device $name sky130_fd_pr__$type $w $l $nf {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
            place dev_$name $x [expr {$::G + $y}]
        }
    }

    # Tap strip, and a supply rail over one tied to its trunk near the left edge
    proc strip {x1 x2 y layers} {
        foreach {layer w inset} $layers {wires $layer $w [list [expr {$x1 + $inset}] $y [expr {$x2 - $inset}] $y]}
    }
    proc tap {kind x1 x2 y} {strip $x1 $x2 $y [list mv${kind}sd 0.41 0 locali 0.17 0.04 mv${kind}sc 0.17 0.12]}
    proc rail {kind x1 x2 y trunk} {
        tap $kind $x1 $x2 $y
        strip $x1 $x2 $y {viali 0.17 0.2}
        wires metal1 0.3 [list 0 $y $x2 $y]
        v1 $trunk $y
    }

    # Series NMOS chains, each along one row with tops level and gates joined by a poly bar below
    proc chain {table} {
        foreach {w l top cols bar x0} $table {
            set name [string map {. p} chain_n_${w}_$l]
            foreach a [lrange $cols 0 end-1] b [lrange $cols 1 end] {
                dev [list $name n $w $l 1 [expr {($a + $b) / 2.0}] [expr {$top - $w / 2.0}]]
                area poly [expr {min($a, $b) + 0.145}] [expr {$top - $w}] [expr {max($a, $b) - 0.145}] $bar
            }
            wires poly 0.33 [list $x0 $bar [expr {max([lindex $cols 0], [lindex $cols end]) - 0.145}] $bar]
        }
    }
}

proc sense::draw {} {
    # SENSE ROWS
    dev {XMPR p 0.42 0.5 2 8.52 0.56  XMPA p 0.42 0.5 7 12.765 0.56  XMPB p 0.42 0.5 7 18.295 0.56
        XLEG_MPR p 1.25 0.5 1 8.125 -0.975  XLEG_MPA p 1.25 0.5 8 12.37 -0.975  XLEG_MPB p 1.25 0.5 16 21.85 -0.975
        XLEG_MSW p 0.42 0.5 1 8.125 -2.74  dummy_0p42 p 0.42 0.5 1 6.645 0.56  dummy_0p42 p 0.42 0.5 1 22.145 0.56
        XMI3P p 2 0.5 1 23.525 1.55  dummy_1p25 p 1.25 0.5 1 6.645 -0.975  dummy_1p25 p 1.25 0.5 1 29.255 -0.975}
    # The well steps in below the fast row, to keep its HV marker 0.7 um from the DOFF load's
    area nwell 5.7 -2.2 30.35 2.9  5.7 -3.5 29.55 -2.2

    # DON AND DOFF IN THE GAP
    columns locali 0.17 [concat [steps 10 1.58 8] 15.53] -0.37 0.37  locali 0.17 [steps 22.64 1.58 4] -0.37 0
    wires locali 0.17 {5.115 0 14.825 0  16.235 0 30.785 0}  poly 0.5 {23.525 0.035 23.525 0.6}
    pc 23.525 0.2

    # NA BAR, RF COMB AND XMPR SOURCE ABOVE THE SLOW ROW
    columns poly 0.5 [concat 8.125 8.915 [steps 10.395 0.79 14]] 0.7 1.2  locali 0.17 [steps 10.79 1.58 7] 0.75 1.62
    wires locali 0.17 {7.73 0.75 7.73 1.12  9.31 0.75 9.31 1.12  10.705 1.535 20.355 1.535  8.52 0.75 8.52 1.6}
    wires poly 0.33 {7.595 1.12 20.915 1.12}  metal1 0.29 {8.52 1.5 8.52 2.9}
    wires metal2 0.32 {7.73 -9.8 7.73 1.12  9.31 1.12 9.31 4.5  9.15 4.5 11.74 4.5  11.58 4.5 11.58 5.6}
    at stack {7.73 1.12  9.31 1.12}  mc {8.52 1.5}

    # LEG_NA BAR, RF COMB AND XLEG_MSW BELOW THE FAST ROW
    columns poly 0.5 [concat 8.125 [steps 9.605 0.79 24]] -2.1 -1.5  locali 0.17 [steps 9.21 1.58 13] -2.4 -1.58
    foreach x [steps 9.21 1.58 13] {mc $x -2.4}
    wires poly 0.33 {7.595 -2 28.025 -2}  poly 0.5 {8.125 -3.3 8.125 -2.9}  metal2 0.32 {16.32 -29.015 16.32 -2.85}
    wires locali 0.17 {7.73 -2.55 7.73 -1.58  8.52 -2.55 8.52 -1.58  16.32 -2.9 16.32 -2}
    wires metal1 0.29 {0 -2.3 8.665 -2.3  0 -3.3 8.27 -3.3}  metal1 0.3 {9.065 -2.4 46.5 -2.4}
    at pc {7.73 -2  16.32 -2  8.125 -3.3}  mc {8.52 -2.3  8.125 -3.3}  drop {16.32 -2.85}  v1 {0.3 -2.3  1.9 -3.3}

    # DUMMY GATES AND WELL TAPS
    wires poly 0.5 {6.645 1.12 6.645 0.7  22.145 1.12 22.145 0.7  6.645 -2 6.645 -1.5  29.255 -2 29.255 -1.5}
    area locali 6.165 0.75 7.125 2  21.665 0.75 22.625 2  6.165 -2.75 7.125 -1.58  28.775 -2.95 29.735 -1.58
    at pc {6.645 1.12  22.145 1.12  6.645 -2  29.255 -2}
    foreach {x1 x2 y} {6.1 22.5 2.005  6.165 7.125 -2.75  24 29.2 -2.95} {tap n $x1 $x2 $y}
    wires viali 0.17 {24.2 -2.95 29.0 -2.95}  metal1 0.3 {24 -2.95 46.5 -2.95}

    # INVERTERS AND XMCA
    foreach {x1 x2} {5.6 10.3  24.3 26.4} {rail p $x1 $x2 3.555 1.1}
    rail n 5.6 26.6 9.6 0.3
    area nwell 5.27 6.49 26.93 10.15  10.5 5.67 22.1 6.5
    dev {XMI1N n 2 0.5 2 6.79 5.15  XMI2N n 2 0.5 1 7.975 5.15  XMI5N n 1 0.5 1 9.555 5.65  XMI3N n 2 0.5 2 23.92 5.15
        XMI1P p 0.6 0.5 1 6.395 7.12  XMI2P p 2 0.5 2 8.37 7.82  XMI5P p 2 0.5 1 9.555 7.82  XMI4N n 1 0.5 1 25.695 5.65
        XMI4P p 1 0.5 1 25.695 7.32  XMCA p 2.5 5 2 16.3 7.25}
    columns poly 0.5 {6.395 7.975 9.555 25.695} 6.1 6.9  poly 0.5 {7.185 23.525 24.315} 6.1 6.625
    wires poly 0.5 {8.765 6.295 8.765 6.9  23.525 2.5 23.525 4.2}
    wires poly 0.33 {6.145 6.46 7.435 6.46  7.725 6.46 9.015 6.46  23.275 6.46 24.565 6.46  11.155 5.6 21.445 5.6}
    area poly 11.155 5.6 16.155 6  16.445 5.6 21.445 6
    columns locali 0.17 {6.0 7.58 9.16 24.71 25.3} 3.555 5.17  locali 0.17 {6.0 7.58 9.16 25.3 11.01 16.3 21.59} 7.4 9.6
    wires locali 0.17 {23.13 3.555 23.13 4.17  23.13 2.53 23.13 2.75}  metal1 0.3 {0 2.75 23.3 2.75}
    at pc {6.395 6.46  7.975 6.46  9.555 6.46  23.525 6.46  25.695 6.46}  stack {11.58 5.6}
    at mc {23.13 3.555  23.13 2.75}  v1 {0.3 2.75}

    # SENSE OUTPUTS AND SQUARED OUTPUTS
    wires locali 0.17 {5.2 -12.335 5.2 6.545  30.7 -12.335 30.7 0  23.92 2.53 23.92 4.17  5.115 6.46 6.48 6.46
        6.705 6.46 8.06 6.46  8.285 6.46 9.64 6.46  22.515 6.46 23.61 6.46  23.835 6.46 25.78 6.46}
    columns locali 0.17 {6.79 8.37 9.95 22.6 23.92 26.09} 6.13 9  metal2 0.32 {6.79 8.37 9.95 22.6 23.92 26.09} 9 10.15
    at drop {6.79 9  8.37 9  9.95 9  22.6 9  23.92 9  26.09 9}

    # LOADS, HOLDS AND CLAMPS
    chain {1.1 20 -3.9 {5.2 25.49} -5.965 0.135  1.7 11 -3.9 {30.7 41.99} -5.965 25
        1.68 3.45 -6.5 {30.7 34.44} -8.865 29  0.42 18 -11.45 {26.02 7.73} -12.85 0.135}
    chain [list $::leg_load_width 12 -6.5 {5.2 17.49 29.78} -8.865 1.735]
    dev {XMHA n 0.42 1 1 4.555 -10.16  XMHB n 0.42 1 1 30.055 -10.16  XMRR1 n 0.42 18 1 16.875 -10.16
        XLEG_MRR4 n 0.42 12 1 37.435 -10.16  XMCN v 0.42 4 1 3.055 -11.66  XMCF v 0.42 4 1 32.845 -11.66}
    area poly 0.135 -9.585 25.875 -9.255  7.875 -9.95 25.875 -9.42  31.435 -9.95 43.435 -8.865
    wires poly 0.5 {4.555 -11 4.555 -10.3  30.055 -11 30.055 -10.3  4.6 -12.3 4.6 -11.8  31.3 -12.3 31.3 -11.8}
    # XMCF takes its VDDC from the poly gate bar of XMLA1 and XMLB1 (x = 34.99), to avoid a metal run across the chains
    wires locali 0.17 {26.02 -11.5 26.02 -10.3  7.73 -10 7.73 -9.7  4.515 -12.25 5.285 -12.25
        30.615 -12.25 31.385 -12.25  34.99 -11.5 34.99 -5.965}
    wires metal1 0.29 {0 -10.93 30.2 -10.93}  metal1 0.32 {0.14 -11.66 1.055 -11.66}
    wires metal1 0.3 {0.9 -7.5 34.6 -7.5  0.9 -10.25 31.45 -10.25}
    at pc {4.555 -10.93  30.055 -10.93  4.6 -12.25  31.3 -12.25  34.99 -5.965}  drop {7.73 -9.8}
    at mc {4.555 -10.93  30.055 -10.93  29.78 -7.5  34.44 -7.5  3.91 -10.25  29.41 -10.25  31.29 -10.25  0.91 -11.66}
    at v1 {1.1 -7.5  1.1 -10.25  0.3 -11.66}

    # LA, NR, LEG_NR AND LB CHAINS
    foreach y {-13.45 -19.97 -25.83} {rail p 2.5 46.2 $y 1.1}
    chain {1.1 20 -14.05 {45.78 25.49 5.2} -15.515 0.135  1.1 20 -16.05 {5.2 25.49 45.78} -17.515 0.135
        1.1 20 -18.05 {45.78 25.49 5.2} -19.515 0.135  0.42 18 -20.6 {7.73 26.02 44.31} -21.385 0.135
        0.42 18 -21.9 {44.31 26.02 7.73} -22.685 0.135  0.42 18 -23.2 {7.73 26.02 44.31} -23.985 0.135
        0.42 12 -24.5 {6.71 19 31.29 43.58} -25.285 1.735  1.7 11 -26.41 {45.76 34.47 23.18 11.89 0.6} -28.475 0.135}
    wires locali 0.17 {45.78 -14.1 45.78 -13.9  5.2 -16.1 5.2 -15.1  45.78 -18.1 45.78 -17.1  44.31 -21.95 44.31 -20.98
        7.73 -23.25 7.73 -22.28  44.31 -25.83 44.31 -23.58  0.6 -26.46 0.6 -25.83}
    wires metal1 0.14 {25.49 -13.9 45.78 -13.9}  metal1 0.29 {0.9 -18.6 5.2 -18.6}
    wires metal2 0.32 {25.49 -13.9 25.49 -4.45  7.73 -20.81 7.73 -11.66  43.58 -24.71 43.58 -10.16
        41.99 -27.26 41.99 -4.75  6.55 -24.71 16.48 -24.71  41.83 -27.26 45.92 -27.26}
    at drop {25.49 -4.45  41.99 -4.75  7.73 -11.66  7.73 -20.81  6.71 -24.71  43.58 -24.71  43.58 -10.16  45.76 -27.26}
    foreach y {-5.965 -9.42 -12.85 -15.515 -17.515 -19.515 -21.385 -22.685 -23.985 -28.475} {stack 0.3 $y}
    at stack {1.9 -8.865  1.9 -25.285}  mc {45.78 -13.9  5.2 -18.6  0.6 -25.83}  v1 {1.1 -18.6  25.49 -13.9}

    # BYPASS CAPACITOR ON LEG_NA
    dev {XLEG_MCA p 5 5 8 23.25 -31.88}
    area nwell 1.615 -35.39 44.885 -29.05
    foreach x [steps 2.235 5.29 8] {area poly $x -29.38 [expr {$x + 5}] -29.015}
    columns locali 0.17 [steps 2.09 5.29 9] -34.855 -34.36
    wires poly 0.33 {2.235 -29.015 44.265 -29.015}
    stack 16.32 -29.015
    rail n 1.95 44.55 -34.855 0.3

    # TRUNKS AND PORTS
    wires metal2 0.4 {0.3 -34.855 0.3 9.6  1.1 -25.83 1.1 3.555  1.9 -25.285 1.9 -3.3}
    foreach {name layer x y} {VDDC metal1 0 9.6  GND metal1 0 3.555  FAST metal1 0 -3.3  START metal1 0 -10.93
        RF metal1 46.5 -2.4  WELL metal1 46.5 -2.95  AB metal2 6.79 10.15  A metal2 8.37 10.15  AC metal2 9.95 10.15
        DOFF metal2 22.6 10.15  BB metal2 23.92 10.15  B metal2 26.09 10.15} {port $name $layer $x [expr {$::G + $y}]}
}

start sense
sense::draw
# LATCHES, DRIVER AND OUTPUT STAGE

namespace eval logic {
    proc li_vertical {x y1 y2} {rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
    proc li_horizontal {x1 x2 y} {rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]}
    proc m1_vertical {x y1 y2 {w 0.14}} {rect metal1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
    proc m1_horizontal {x1 x2 y {w 0.14}} {rect metal1 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
    proc poly {x y1 y2} {rect poly [expr {$x - 0.135}] $y1 [expr {$x + 0.135}] $y2}
    proc pad {x y layers} {foreach {layer w h} $layers {centred $layer $x $y $w $h}}
    proc mcon {x y} {pad $x $y {viali 0.17 0.17 metal1 0.23 0.29}}
    proc via {x y {w 0.26} {h 0.32}} {pad $x $y [list via1 0.26 0.26 metal1 $w $h metal2 $w $h]}
    proc head {x y} {pad $x $y {polycont 0.17 0.17 locali 0.17 0.33 viali 0.17 0.17 metal1 0.23 0.29}}

    # Poly from the device edge at y1 to a head at y, ending 0.165 um past its centre
    proc gate {x y1 y} {
        poly $x $y1 [expr {$y > $y1 ? $y + 0.165 : $y - 0.165}]
        head $x $y
    }

    # Tap strip centred on y, contacts every 0.6 um
    proc taps {diff contact x1 x2 y {tie 1}} {
        rect $diff $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        rect locali $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
        for {set x [expr {$x1 + 0.22}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {
            centred $contact $x $y 0.17 0.17
            if {$tie} {mcon $x $y}
        }
    }

    proc draw {} {
        lassign {8.8 11.2} yn yp  ;# top of the N row, bottom of the P row
        array set track {1 9.13 2 9.56 3 9.99 4 10.42 5 10.85}  ;# gate tracks in the gap

        # DEVICES
        foreach {cell type w nf extra} {
            n042 nfet 0.42 1 {}  n1 nfet 1 1 {}  n2 nfet 2 1 {}  n3 nfet 3 1 {}  n6 nfet 6 1 {}
            p1 pfet 1 1 {}  p2 pfet 2 1 {}  p6 pfet 6 1 {}
            hold nfet 6 1 {viadrn 100}  outn nfet 16 2 {viasrc 100}  outp pfet 20 2 {viasrc 100}
        } {
            set height($cell) [expr {double($w) / $nf}]  ;# the generator takes the finger width
            device $cell sky130_fd_pr__${type}_g5v0d10v5 $height($cell) 0.5 $nf \
                [list guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 {*}$extra]
        }

        # Rows on either side of the gap
        foreach {y side cells} [list $yn -1 {
            n042 17.035  n1 18.425 n1 19.215 n042 20.605  n042 21.995 n1 23.385 n1 24.175
            n1 25.735 n2 27.125 n2 27.915 n042 29.305  n1 30.865 n1 31.655 n042 33.045 n042 33.835 n2 35.225 n2 36.015
            n3 38.365 n6 39.755 n6 40.545 n042 41.935  outn 43.72 hold 45.505
        } $yp 1 {
            p1 17.035  p1 18.425 p1 19.215 p1 20.605  p2 21.995 p2 23.385  p2 27.125 p2 27.915 p2 29.305
            p2 33.045 p2 33.835 p2 35.225 p2 36.015  p6 39.755 p6 40.545 p6 41.935  outp 43.72
        }] {
            foreach {cell x} $cells {place dev_$cell $x [expr {$y + $side * $height($cell) / 2.0}]}
        }

        # Under the N row, XMKA1 and XMA3N share the poly of the device above
        place dev_n042 17.035 7.87
        place dev_n1 20.605 7.58
        foreach x {17.035 20.605} {rect poly [expr {$x - 0.25}] 8.08 [expr {$x + 0.25}] 8.38}

        # Keepers and holds with heads below (XMKG1, XMHL, XMHD, XMKG3, XMKD1, XMHG)
        foreach {x y} {27.915 6.12  29.305 7.7  41.935 7.7  38.965 2.05  39.755 2.05} {
            place dev_n042 $x $y
            gate $x [expr {$y - 0.21}] [expr {$y - 0.485}]
        }
        gate 45.505 2.8 2.525

        # GATE HEADS
        foreach x {17.035 18.425 19.215 20.605 21.995 23.385 27.125 27.915 29.305
                   33.045 33.835 35.225 36.015 39.755 40.545 41.935 43.325} {poly $x $yn $yp}
        gate 17.035 $yp 12.52
        foreach {x t} {18.425 3 19.215 3 20.605 5  21.995 1 23.385 2 24.175 1  25.735 1 27.125 4 27.915 2 29.305 1  30.865 3
                       31.655 2 33.045 2 33.835 3 35.225 5 36.015 2  38.365 3 39.755 5 40.545 2 41.935 3  43.325 5} {
            gate $x $yn $track($t)
        }

        # The second output finger takes DRV through short poly links by each row
        foreach y {8.875 10.925} {rect poly 43.325 $y 44.115 [expr {$y + 0.2}]}

        # LOCAL NETS
        foreach x {17.43 20.21 22.39 23.78 28.91 34.23 41.54} {li_vertical $x $yn $yp}
        foreach {x1 x2 y} {19.61 20.21 11.7  22.39 22.99 12.2  26.13 26.73 8.4  28.31 28.91 12.2  34.23 34.83 12.2
                           40.94 41.54 14.2  38.76 39.36 8.4  37.97 40.94 9.075  35.62 38.57 4.0} {li_horizontal $x1 $x2 $y}
        foreach {x y1 y2} {31.26 8.8 9.215  28.91 7.9 8.4  27.52 6.3 6.8  41.54 7.9 8.4  37.97 8.8 9.16  40.94 8.8 9.16
                           40.15 9.0 11.2  40.15 2.2 2.8  35.62 4.0 6.8  38.57 2.2 4.0} {li_vertical $x $y1 $y2}
        # N contact to P contact, under the heads at the N edge of the gap
        foreach {xn xp} {18.03 18.82  26.73 27.52  32.65 33.44  36.41 35.62} {
            li_vertical $xn $yn [expr {$yn + 0.36}]
            li_horizontal $xn $xp [expr {$yn + 0.275}]
            li_vertical $xp [expr {$yn + 0.19}] $yp
        }
        # P contacts joined above the row top y
        foreach {x1 x2 y} {18.03 19.61 12.2  26.73 28.31 13.2  34.83 36.41 13.2  39.36 40.94 17.2} {
            foreach x [list $x1 $x2] {li_vertical $x $y [expr {$y + 0.36}]}
            li_horizontal $x1 $x2 [expr {$y + 0.275}]
        }

        # A1 and the ARMB drain of XMA3N
        foreach {x y} {17.43 7.9  18.82 7.9  20.21 7.58} {mcon $x $y}
        m1_horizontal 17.43 18.82 7.9
        rect metal1 19.84 7.435 20.21 7.725
        m1_vertical 19.91 7.51 $track(2)

        # GAP TRACKS
        foreach {x t} {17.43 3  18.82 2  23.78 5  27.52 3  31.26 1  35.62 1  40.15 5} {mcon $x $track($t)}
        foreach {x1 x2 t} {21.995 24.175 1  25.735 35.62 1  18.82 27.915 2  31.655 33.045 2  36.015 40.545 2
                           17.43 18.425 3  27.52 41.935 3  20.605 39.755 5  40.15 43.325 5} {m1_horizontal $x1 $x2 $track($t)}

        # GND
        foreach {x top} {16.64 8.38 19.61 7.8 21.0 8.38 21.6 8.38 22.99 7.8 24.57 7.8 25.34 7.8 28.31 6.8 29.7 8.38
                         30.47 7.8 32.05 7.8 33.44 8.38 34.83 6.8 39.36 2.8 42.33 8.38 42.93 0.8 44.51 0.8} {li_vertical $x 0.3 $top}
        rect metal1 0 0 46.5 0.48
        taps mvpsd mvpsc 0.3 46.2 0.24
        port GND metal1 0 0.24

        # VDDC
        foreach {x bottom} {16.64 12.2 21.0 12.2 21.6 13.2 29.7 13.2 32.65 13.2
                            42.33 17.2 42.93 21.2 44.51 21.2 45.9 8.8} {li_vertical $x $bottom 21.7}
        rect metal1 0 21.5 46.2 21.98
        rect locali 16.3 21.56 46.0 21.92
        for {set x 16.6} {$x < 46.0} {set x [expr {$x + 0.6}]} {mcon $x 21.74}
        port VDDC metal1 0 21.74

        # N-WELLS
        # The taps of the VDDC wells share the li of the VDDC rail, so they get no mcons of their own.
        foreach {x1 x2 top y tie} {16.165 24.255 22.23 21.74 0  32.175 36.885 22.23 21.74 0
                                   26.255 30.175 23.13 22.64 1  38.885 44.985 23.13 22.64 1} {
            rect nwell $x1 10.87 $x2 $top
            taps mvnsd mvnsc [expr {$x1 + 0.33}] [expr {$x2 - 0.33}] $y $tie
        }
        rect metal1 26.3 22.4 46.5 22.88
        port WELL metal1 46.5 22.64

        # GATE
        # GATE reaches the closure sense through a head above XMCLP, so the long run stays out of the gap.
        m1_horizontal 16.965 43.72 18.0
        m1_vertical 17.035 12.52 18.07
        m1_vertical 43.72 8.7 11.3 0.23
        rect metal1 43.605 4.885 45.225 5.115
        rect metal1 43.605 15.75 46.5 16.25
        port GATE metal1 46.5 16.0

        # START
        # The drain column of XMD4N reaches the bottom of the row, so START crosses it on metal2.
        m1_horizontal 0 42.6 0.76 0.2
        foreach {x y} {29.305 7.215 41.935 7.215 45.505 2.525} {m1_vertical $x 0.76 $y}
        foreach x {42.6 45.505} {via $x 0.76 0.32 0.26}
        rect metal2 42.44 0.63 45.665 0.89
        port START metal1 0 0.76

        # INPUTS
        # XMKG1 takes AB from a branch of the port stub under the gate latch. Both DOFF keepers share one bar.
        foreach {name x y} [list B 19.215 $track(3) AC 21.995 $track(1) A 27.125 $track(4) BB 36.015 $track(2) \
                                 AB 31.655 $track(2) DOFF 40.9 1.565] {
            rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $y
            via $x $y
            port $name metal2 $x 0
        }
        rect metal2 27.845 5.565 31.725 5.705
        via 27.915 5.635
        m1_horizontal 38.965 40.9 1.565 0.23

        # ARM AND G CLAMPS
        # Left of the rows, with sources on one VDDC riser. ARM runs out on
        # track 5, and G on track 4, which it reaches from track 1 over a
        # metal2 hop beside the gate at 25.735.
        foreach {cell w y} {clampa 1 12.6  clampg 0.42 8.0} {
            device $cell sky130_fd_pr__nfet_05v0_nvt $w 4 1 {guard 0 viagate 0 topc 0 botc 1}
            place dev_$cell 11.0 $y
        }
        m1_vertical 8.855 7.945 21.5 0.23
        foreach {head top} {11.98 12.3  7.67 7.9} {
            mcon 11.0 $head
            rect metal1 10.885 [expr {$head - 0.145}] 13.26 [expr {$head + 0.085}]
            rect metal1 13.03 [expr {$head - 0.145}] 13.26 $top
        }
        rect metal1 13.03 10.78 13.26 12.3
        m1_horizontal 13.03 20.605 $track(5)
        rect metal1 13.03 7.9 13.26 10.49
        m1_horizontal 13.03 26.43 $track(4)
        foreach t {4 1} {via 26.3 $track($t)}
        rect metal2 26.17 $track(1) 26.43 $track(4)
    }
}

start logic
logic::draw
# BULK SWITCHES, SLOW INPUT AND START-UP SIGNAL

namespace eval bottom {
    variable flip 0  ;# 1 while the RFN bulk switch is drawn, mirrored about x = 30

    proc mirror {x} {expr {$::bottom::flip ? 60 - $x : $x}}
    proc wire {layer args} {foreach {x1 y1 x2 y2} [concat {*}$args] {rect $layer [mirror $x1] $y1 [mirror $x2] $y2}}
    proc vias {args} {foreach {x y} $args {via1_at [mirror $x] $y}}
    proc mcon {x y} {foreach {layer w h} {viali 0.17 0.17 metal1 0.23 0.29} {centred $layer $x $y $w $h}}

    # A device with one gate head is centred on its outline, so y is shifted to put the channel at y
    proc fet {name kind w l nf x y heads {extra {}}} {
        lassign [dict get {none {0 0} top {1 0} bottom {0 1} both {1 1}} $heads] top bottom
        set type [dict get {n nfet_g5v0d10v5 p pfet_g5v0d10v5 v nfet_05v0_nvt} $kind]
        device $name sky130_fd_pr__$type $w $l $nf [list guard 0 viagate 0 topc $top botc $bottom {*}$extra]
        place dev_$name [mirror $x] [expr {$y + ($top - $bottom) * ($kind eq "p" ? 0.18 : 0.155)}]
    }

    # Taps, with each layer inset from the diffusion edge
    proc inset {layer d x1 y1 x2 y2} {rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]}
    proc rail {x1 y1 x2 y2} {foreach {layer d} {metal1 0 viali 0.06} {inset $layer $d $x1 $y1 $x2 $y2}}
    proc tap {kind x1 y1 x2 y2 {metal 1}} {
        lassign [lsort -real [list [mirror $x1] [mirror $x2]]] x1 x2
        foreach {layer d} [list $kind 0 [string map {sd sc} $kind] 0.12 locali 0.04] {inset $layer $d $x1 $y1 $x2 $y2}
        if {$metal} {rail [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]}
    }

    # BULK SWITCH
    proc bulk_switch {prefix rf well side} {
        variable flip [expr {$side eq "right"}]
        fet ${prefix}3 v 8 0.9 2 2.6 7.0 bottom {viagate 100}
        fet ${prefix}1 p 10 0.5 2 5.7 8.0 top {viagate 100}
        fet ${prefix}2 p 10 0.5 2 7.28 8.0 bottom {viagate 100}

        # Substrate tap beside the native diode, switch well and its tap
        tap mvpsd 0.3 3.0 0.71 11.0
        wire metal1 {0.39 2.36 0.62 3.06}
        vias 0.505 2.54
        wire nwell {4.435 2.67 9.25 13.33}
        tap mvnsd 8.5 3.0 8.91 13.0

        # Straps
        wire metal1 {1.575 2.55 7.905 2.84} {2.485 2.55 2.715 3.0} {5.585 2.55 5.815 3.0}  ;# terminal
        wire metal1 {5.075 13.2 7.395 13.5} {7.165 13.0 7.395 13.5}  ;# VOUT
        vias 2.6 6.0  5.7 6.0  5.3 13.35  6.1 13.35  7.28 13.35
        wire metal2 {0 9.0 9.1 10.0}  ;# well
        vias 1.41 9.5  3.79 9.5  4.91 9.5  6.49 9.5  8.07 9.5  8.705 9.5
        port $rf metal2 [mirror 0.5] 6.0
        port $well metal2 [mirror 0.5] 9.5
        set flip 0
    }

    proc draw {} {
        bulk_switch XPMB RFP WELLP left
        bulk_switch XNMB RFN WELLN right

        # RAILS
        foreach {name y1 y2} {VDDC 0.0 0.6 FAST 0.88 1.28 START 1.56 1.96 GND 2.24 2.84} {
            rect metal2 0 $y1 60 $y2
            port $name metal2 5 [expr {($y1 + $y2) / 2}]
        }

        # VOUT RUN AND GND DROP
        # VOUT crosses under the GND drop on metal1 so that both ports reach the top edge.
        wire metal2 {4.8 13.0 30.5 14.0} {32.5 13.0 55.2 14.0} {30.9 2.24 32.1 14.0}
        wire metal1 {30.0 13.0 33.0 14.0}
        vias 30.2 13.3  30.2 13.7  32.8 13.3  32.8 13.7  31.5 3.255
        port VOUT metal2 29.0 13.5
        port GND metal2 31.5 13.5

        # GND TAP STRIP
        # The metal1 rail is broken where START, VDDC, SLOW and FAST drop to the rails, and the li carries GND across.
        tap mvpsd 9.8 3.05 50.2 3.46 0
        foreach {x1 x2} {9.84 14.805 15.445 19.68 20.32 36.58 37.22 40.465 41.105 50.16} {rail $x1 3.11 $x2 3.4}

        # DEVICES
        foreach {name kind w l x y heads} {
            XMUP v 0.42 2 11.69 7.64 top  XMUC v 0.42 2 13.98 7.64 top  XMUN v 0.42 2 43.59 7.64 top
            XMUS p 0.42 0.5 14.73 9.66 bottom  XMUD n 0.42 6 19.09 5.70 top  XMPD2 n 0.42 20 26.09 6.67 both
            XMPD n 0.42 20 26.09 7.64 bottom  XMS1N n 4 0.5 37.9 5.85 top  XMS1P p 0.42 4 36.15 9.66 none
            XMS2N n 0.42 0.5 39.6 7.64 top  XMS3N n 0.42 0.5 40.39 7.64 top
            XMS2P p 0.84 0.5 39.6 9.87 bottom  XMS3P p 0.84 0.5 40.39 9.87 bottom
        } {fet $name $kind $w $l 1 $x $y $heads}

        # START GENERATOR
        wire nwell {13.86 9.12 15.6 11.3}
        tap mvnsd 14.19 10.56 15.27 10.97

        # Native gates to drains, and the outer drains to RFP and RFN
        wire locali {10.46 8.04 10.69 8.21} {14.98 8.04 15.21 8.21} {44.59 8.04 44.82 8.21}
        wire locali {10.46 7.8 10.63 8.21} {15.04 7.8 15.21 8.21} {44.65 7.8 44.82 8.21}
        wire metal1 {10.43 5.82 10.66 7.85} {44.62 5.82 44.85 7.85}
        wire metal2 {0 5.5 10.7 6.5} {44.5 5.5 60 6.5}
        vias 10.545 6.0  44.735 6.0

        # START, CHARGE and the XMUS gate
        wire metal1 {15.01 1.6 15.24 9.87} {15.01 5.55 16.06 5.85}
        vias 15.125 1.76
        wire metal1 {12.72 7.85 12.95 11.8} {14.22 9.87 14.45 11.8} {42.33 7.85 42.56 11.8} {12.72 11.5 42.56 11.8}
        wire locali {14.98 9.045 16.2 9.215}
        mcon 16.05 9.13
        wire metal1 {15.905 8.985 16.195 10.88}

        # PULL-DOWN STACK AND VDDC RAIL
        wire metal1 {15.83 6.46 16.06 7.85} {36.12 3.14 36.35 6.88} {22.12 3.14 22.35 5.85} {19.855 0.12 20.145 10.88}
        foreach y {6.185 7.155} {mcon 20 $y}
        vias 20 0.3
        wire nwell {33.35 9.12 41.8 11.3}
        tap mvnsd 33.7 10.56 41.45 10.97
        wire metal1 {15.9 10.65 41.7 10.88} {33.89 9.87 34.12 10.8} {39.88 10.29 40.11 10.8}

        # SLOW INPUT
        wire poly {37.65 8.25 38.15 9.45} {39.35 8.25 39.85 9.0} {40.14 8.25 40.64 9.0}
        wire locali {36.15 7.8 36.32 8.21} {36.15 8.04 37.65 8.21}
        wire metal1 {36.755 0 37.045 8.24}
        mcon 36.9 8.125
        port SLOW metal1 36.9 0.15
        wire metal1 {38.18 7.85 38.41 9.45} {39.09 7.85 39.32 9.45} {39.09 8.01 40.37 8.24}  ;# FAST0 and SLOWB
        wire metal1 {40.67 7.85 40.9 9.45} {40.64 0.9 40.93 7.85}  ;# FAST
        wire metal1 {37.39 3.14 37.62 3.85} {39.88 3.14 40.11 7.43}  ;# sources to the GND strip
        wire locali {38.21 9.045 39.35 9.215}
        mcon 38.295 9.13
        centred viali 40.225 8.125 0.17 0.17
        vias 40.785 1.08
    }
}

start bottom
bottom::draw
# COMPARATOR
# The squared outputs cross from the sense part to the logic part above it on
# metal1 tracks, one per net. DOFF is kept away from BB, its complement.
set sense_top 45.85
set logic_y 50.6

start comparator
place sense 0 0
place logic 0 $logic_y
foreach {net y} {AB 46.1 A 46.9 AC 47.7 DOFF 48.5 B 49.3 BB 50.1} {
    set xs [lindex $pin(sense,$net) 0]
    set xl [lindex $pin(logic,$net) 0]
    rect m2 [expr {$xs - 0.16}] $sense_top [expr {$xs + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$xl - 0.07}] [expr {$y - 0.16}] [expr {$xl + 0.07}] $logic_y
    foreach x [list $xs $xl] { via1_at $x $y }
    rect m1 [expr {min($xs, $xl)}] [expr {$y - 0.115}] [expr {max($xs, $xl)}] [expr {$y + 0.115}]
}

# CORE
# The pass stage sits between the comparators with its MP gate bar level with
# their GATE pins. The supplies, FAST and START run on metal2 rails along the
# bottom and rise on metal3 spines beside each comparator.
set pass_x 48.0
set axis_x [expr {$pass_x + $axis}]
set bottom_x [expr {$axis_x - 30.0}]
set bottom_y -3.3
set supplies {VDDC 0.0 0.6 -0.6  FAST 0.88 1.28 -2.2  START 1.56 1.96 -3.0  GND 2.24 2.84 -1.4} ;# net, rail y1 y2, spine x

proc flip {x} { expr {2.0 * $::axis_x - $x} }
proc at {x} { expr {$::side > 0 ? $x : [flip $x]} } ;# RFP-side x on the current side
proc pin_y {part net} { expr {[lindex $::pin($part,$net) 1] + ($part eq "logic" ? $::logic_y : 0)} }
set gate_y [pin_y logic GATE]
set pass_y [expr {$gate_y - $mp_gate_y}]

start rect_core_cells
place comparator 0 0
select top cell
lassign [box values] bx1 by1 bx2 by2
place comparator [expr {2.0 * $axis_x - ($bx1 + $bx2) / 200.0}] 0
sideways
place pass $pass_x $pass_y
place bottom $bottom_x $bottom_y

# Rails under the comparators, continuing those of the bottom block
foreach {net y1 y2 x} $supplies {
    rect m2 -3.3 [expr {$bottom_y + $y1}] [flip -3.3] [expr {$bottom_y + $y2}]
}

# Ground drop from the bottom block into the stage's centre bus
set ground_x [expr {$bottom_x + 31.5}]
rect m2 [expr {$ground_x - 0.6}] [expr {$bottom_y + 13.0}] [expr {$ground_x + 0.6}] [expr {$pass_y + 0.9}]
rect via2 [expr {$ground_x - 0.4}] [expr {$pass_y + 0.2}] [expr {$ground_x + 0.4}] [expr {$pass_y + 0.7}]

# VOUT drops on metal5 to clear the ground bus and the low-side gate wires
set vout_x [expr {$bottom_x + 29.0}]
set vout_bottom [expr {$bottom_y + 13.5}]
set vout_top [expr {$pass_y + $split_y + 2.0}]
squares $vout_x $vout_top {via3 0.32 m4 1.4 via4 1.18}
squares $vout_x $vout_bottom {via2 0.28 m3 0.5 via3 0.32 m4 1.4 via4 1.18}
rect m5 [expr {$vout_x - 0.8}] [expr {$vout_bottom - 0.8}] [expr {$vout_x + 0.8}] [expr {$vout_top + 0.8}]

foreach side {1 -1} {
    # Supply spines, from the rail up to the last pin, which is the highest
    foreach {net y1 y2 x} $supplies {
        foreach part {sense logic} {
            if {![info exists pin($part,$net)]} continue
            set y [pin_y $part $net]
            rect m1 [at [expr {$x - 0.2}]] [expr {$y - 0.1}] [at 0.0] [expr {$y + 0.1}]
            squares [at $x] $y {via1 0.26 m1 0.36 m2 0.4 via2 0.28}
        }
        set rail_y [expr {$bottom_y + ($y1 + $y2) / 2.0}]
        centred via2 [at $x] $rail_y 0.28 0.28
        rect m3 [expr {[at $x] - 0.25}] [expr {$rail_y - 0.25}] [expr {[at $x] + 0.25}] [expr {$y + 0.25}]
    }

    # Terminal from RF to the stage's bus, which runs down to the bottom block
    set rf_y [pin_y sense RF]
    rect m1 [at 46.5] [expr {$rf_y - 0.15}] [at 49.2] [expr {$rf_y + 0.15}]
    squares [at 49.0] $rf_y {via1 0.26 m1 0.36 m2 0.4 via2 0.28}
    rect m3 [at $pass_x] [expr {$bottom_y + 5.5}] [at [expr {$pass_x + $bus_width}]] $pass_y
    centred via2 [at [expr {$pass_x + $bus_width / 2.0}]] [expr {$bottom_y + 6.0}] [expr {$bus_width - 1.0}] 0.6

    # Switch well on a metal4 spine to the stage's corner and the bottom block
    set spine [at 47.2]
    set bottom_well_y [expr {$bottom_y + 9.5}]
    foreach part {sense logic} {
        set y [pin_y $part WELL]
        rect m1 [at 46.5] [expr {$y - 0.15}] [at 47.5] [expr {$y + 0.15}]
        centred m1 $spine $y 0.44 0.38
        stack_m1_m4 $spine $y
    }
    rect m4 [expr {$spine - 0.2}] [expr {$bottom_well_y - 0.2}] [expr {$spine + 0.2}] [expr {$y + 0.2}]
    rect m4 $spine [expr {$pass_y + $wellp_y - 0.2}] [at [expr {$pass_x + $wellp_x}]] [expr {$pass_y + $wellp_y + 0.2}]
    stack_m2_m4 [at 56.5] $bottom_well_y
    rect m4 $spine [expr {$bottom_well_y - 0.2}] [at 56.5] [expr {$bottom_well_y + 0.2}]

    # Switch gate on metal2 from the output stage to the MP gate bar
    rect m1 [at 46.5] [expr {$gate_y - 0.25}] [at 47.1] [expr {$gate_y + 0.25}]
    via1_at [at 46.85] $gate_y
    rect m2 [at 46.6] [expr {$gate_y - 0.25}] [at [expr {$pass_x + $gatep_x + 0.2}]] [expr {$gate_y + 0.25}]
}

# Flattened, so that the HV markers of neighbouring devices merge
flatten rect_core
load rect_core

# LABELS
label_at RFP metal3 [expr {$pass_x + 3.0}] [expr {$pass_y + 4.0}]
label_at RFN metal3 [flip [expr {$pass_x + 3.0}]] [expr {$pass_y + 4.0}]
label_at VOUT metal3 [expr {$axis_x - 1.5}] [expr {$pass_y + $top_of_pass - 1.0}]
label_at GND metal2 [expr {$axis_x + 10.0}] [expr {$bottom_y + 2.54}]
label_at VDDC metal2 [expr {$axis_x + 10.0}] [expr {$bottom_y + 0.3}]
label_at SLOW metal1 [expr {$bottom_x + 36.9}] [expr {$bottom_y + 0.15}]
label_at GATEP metal2 [expr {$pass_x + 1.0}] $gate_y
label_at GATEN metal2 [flip [expr {$pass_x + 1.0}]] $gate_y
label_at WELLP metal4 47.2 [expr {$pass_y + 20.0}]
label_at WELLN metal4 [flip 47.2] [expr {$pass_y + 20.0}]

gds write build/rect_core.gds
quit -noprompt
