# =============================================================================
# bias.tcl  Layout of the bias block and its replicas
# =============================================================================

source layout/primitives.tcl

# -----------------------------------------------------------------------------
# Transistors, as in cells/bias.sch (finger width and length in um)
# -----------------------------------------------------------------------------

# The cascode replica repeats the amplifier's fingers (M1 5.5/0.13, M2
# 11/0.13, M3 5/1) with one dummy finger at each end.

#              type  finger_w  fingers  length  dummies
set mos(MP0) { pmos   2         1       1.0     0 }
set mos(MP1) { pmos   2         1       1.0     0 }
set mos(MP2) { pmos   3         1       1.0     0 }
set mos(MPC) { pmos   4         1       1.0     0 }
set mos(M1S) { pmos   5.5       5       0.13    1 }
set mos(M2S) { pmos  11        30       0.13    1 }
set mos(M3S) { nmos   5         5       1.0     1 }
set mos(MB0) { nmos   1         1       1.0     0 }
set mos(MN1) { nmos   1         1       1.0     0 }
set mos(MNL) { nmos   1         1       1.0     0 }
set mos(MBF) { nmos  10         4       0.5     0 }
set mos(M5R) { nmos  10         6       0.5     0 }
set mos(M4R) { nmos   5         1       0.13    0 }
set mos(MCR) { nmos  10         4       0.13    0 }

#              drain  gate   source
set pins(MP0) { vbp   vbp    vdd }
set pins(MP1) { vbnf  vbp    vdd }
set pins(MP2) { vgb   vbp    vdd }
set pins(MPC) { vcd   vbp    vdd }
set pins(M1S) { s1    vbc    vdd }
set pins(M2S) { vbc   vbc    s1  }
set pins(M3S) { vbc   ibias  vss }
set pins(MB0) { ibias ibias  vss }
set pins(MN1) { vbp   ibias  vss }
set pins(MNL) { vcl   ibias  vss }
set pins(MBF) { vbnf  vbnf   vss }
set pins(M5R) { va    vbnf   vss }
set pins(M4R) { vgb   vgb    va  }
set pins(MCR) { vcd   vcd    vbc }

set pmos_row {MP0 MP1 MP2 MPC M1S M2S}
set nmos_row {M3S MB0 MN1 MNL MBF M5R M4R MCR}

# -----------------------------------------------------------------------------
# Resistors and capacitors
# -----------------------------------------------------------------------------

# Anode divider in 1 um by 5.5 um units, top units from vbc, bottom units
# to vss, folded over divider_rows rows of one cell each
set divider_top    17
set divider_bottom 2
set divider_rows   2
set unit_w         1.0
set unit_l         5.5

#              w     l     segments  first  last
set res(RN)  { 0.5   40    4         ibias  vbn }
set res(RNR) { 0.5   40    4         ibias  vbnr }
set res(RS)  { 1.0   12    2         refd   rc }
set res(RCL) { 1.0   38.5  4         vcd    vcl }

#              w    l    top plate
set cap(CG)  { 40   40   vgb }
set cap(CN)  { 15   15   vbn }
set cap(CNR) { 15   15   vbnr }
set cap(CCL) { 10   10   vcl }
set cap(CB)  { 15   15   vbc }
set cap(CR)  { 11.5 11.5 rc }

# -----------------------------------------------------------------------------
# Generator geometry and spacings (um)
# -----------------------------------------------------------------------------

# rppd generator, from the guard-ring centre line
set res_edge     0.56
set res_space    0.48
set head_bottom  0.71
set head_top     1.27
set res_ring     1.98

set device_gap   2.0
set group_gap    3.0
set tap_out      0.6
set riser_pitch  0.8
set track_pitch  0.8
set channel_gap  1.2
set cap_gap      4.0
set bar          0.30
set wire         0.30
set via_pad      0.40
set rail         0.50

# -----------------------------------------------------------------------------
# Risers and tracks
# -----------------------------------------------------------------------------

# Every signal leaves its device on a Metal3 riser and joins a Metal4 track
# of its net in the channel above the devices.
set risers {}

# Metal2 landing at x y (Metal1 too from level 1) and a riser from there
proc tap {net x y from} {
    if {$from == 1} {
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.105}] [expr {$x + 0.3}] [expr {$y + 0.105}]
        via1 $x $y horz
    }
    stack $x $y 2 3 $::via_pad
    lappend ::risers [list $x $y $net]
}

proc check_risers {} {
    set sorted [lsort -real -index 0 $::risers]
    for {set k 1} {$k < [llength $sorted]} {incr k} {
        lassign [lindex $sorted [expr {$k - 1}]] x1 y1 net1
        lassign [lindex $sorted $k] x2 y2 net2
        if {$x2 - $x1 < $::riser_pitch - 0.001} {
            error "risers of $net1 at $x1 and $net2 at $x2 are too close"
        }
    }
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

proc pitch {name} {
    return [expr {[lindex $::mos($name) 3] + $::pitch_extra}]
}

proc strip_x {name k} {
    return [expr {$::at($name) + $::edge + $k * [pitch $name]}]
}

proc gate_x {name k} {
    return [expr {[strip_x $name $k] + [pitch $name] / 2.0}]
}

proc total {name} {
    lassign $::mos($name) type width fingers length dummies
    return [expr {$fingers + 2 * $dummies}]
}

proc ring_right {name} {
    return [expr {[strip_x $name [total $name]] + $::edge}]
}

proc ring_height {name} {
    return [expr {[lindex $::mos($name) 1] + $::ring_top}]
}

proc place_mos {name x} {
    lassign $::mos($name) type width fingers length dummies
    set ::at($name) $x
    device $name sg13_lv_$type $x 0 w $width l $length nf [total $name] \
        guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates [expr {!$dummies}]
}

# source strips from the outer ones inward, drain strips between them
proc strips_of {name first} {
    lassign $::mos($name) type width fingers length dummies
    set list {}
    for {set k [expr {$dummies + $first}]} {$k <= $dummies + $fingers} {incr k 2} {
        lappend list $k
    }
    return $list
}

# each dummy finger is shorted to the active strip beside it, gate included
proc dummies {name} {
    lassign $::mos($name) type width fingers length
    set low [expr {$::strip_bottom}]
    set high [expr {$width + $::strip_top}]
    set last [expr {[total $name] - 1}]
    foreach {dummy inner outer} [list 0 1 0 $last $last [expr {$last + 1}]] {
        set gate [gate_x $name $dummy]
        set left [expr {min([strip_x $name $inner], [strip_x $name $outer]) - $::pad_half}]
        set right [expr {max([strip_x $name $inner], [strip_x $name $outer]) + $::pad_half}]
        if {$dummy == 0} {
            set riser_left $left
            set riser_right [expr {$gate + $::pad_half}]
        } else {
            set riser_left [expr {$gate - $::pad_half}]
            set riser_right $right
        }
        rect m1 $left $low $right [expr {$low + $::bar}]
        rect m1 $riser_left [expr {$::gate_bottom - $::row_half}] $riser_right [expr {$low + $::bar}]
        rect m1 $left [expr {$high - $::bar}] $right $high
        rect m1 $riser_left [expr {$high - $::bar}] $riser_right \
            [expr {$width + $::gate_top + $::row_half}]
    }

    # active gates joined at both rows
    set first [gate_x $name 1]
    set last_gate [gate_x $name $fingers]
    foreach row [list $::gate_bottom [expr {$width + $::gate_top}]] {
        rect m1 [expr {$first - $::pad_half}] [expr {$row - $::row_half}] \
            [expr {$last_gate + $::pad_half}] [expr {$row + $::row_half}]
    }
}

# Source on a Metal2 strap at the bottom of the strips, drain on one near
# the top, kept low enough to clear the gate landing above it. A source on
# the supply goes to the guard ring, which the rail below ties.
proc wire_mos {name} {
    lassign $::mos($name) type width fingers length dummies
    lassign $::pins($name) drain gate source
    set left $::at($name)
    set right [ring_right $name]
    set supply [expr {$type eq "pmos" ? "vdd" : "vss"}]

    if {$dummies} {
        dummies $name
    }

    if {$fingers == 1} {
        set source_y [expr {($width + $::strip_bottom + $::strip_top) / 2.0}]
        set drain_y $source_y
    } else {
        set source_y [expr {$::strip_bottom + $::bar / 2.0}]
        set drain_y [expr {$width + $::strip_top - 1.5 * $::bar}]
    }

    # source
    set source_strips [strips_of $name 0]
    foreach k $source_strips {
        via1 [strip_x $name $k] $source_y
    }
    set end [expr {[strip_x $name [lindex $source_strips end]] + 0.15}]
    if {$source eq $supply} {
        via1 $left $source_y
        rect m2 [expr {$left - 0.15}] [expr {$source_y - 0.15}] $end [expr {$source_y + 0.15}]
    } else {
        set x [expr {$left - $::tap_out}]
        rect m2 [expr {$x - 0.15}] [expr {$source_y - 0.15}] $end [expr {$source_y + 0.15}]
        tap $source $x $source_y 2
    }

    # drain
    set drain_strips [strips_of $name 1]
    foreach k $drain_strips {
        via1 [strip_x $name $k] $drain_y
    }
    set x [expr {$right + $::tap_out}]
    set start [expr {[strip_x $name [lindex $drain_strips 0]] - 0.15}]
    rect m2 $start [expr {$drain_y - 0.15}] [expr {$x + 0.15}] [expr {$drain_y + 0.15}]
    tap $drain $x $drain_y 2

    # gate, from the top row; a lone short gate row below is widened to the
    # Metal1 minimum area
    set k [expr {$dummies + $fingers / 2}]
    if {$fingers == 1} {
        rect m1 [expr {[gate_x $name 0] - 0.3}] [expr {$::gate_bottom - $::row_half}] \
            [expr {[gate_x $name 0] + 0.3}] [expr {$::gate_bottom + $::row_half}]
    }
    tap $gate [gate_x $name $k] [expr {$width + $::gate_top}] 1
}

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

proc column_x {cell k} {
    lassign $::resistor($cell) x y w l
    return [expr {$x + $::res_edge + $w / 2.0 + $k * ($w + $::res_space)}]
}

proc head_y {cell end} {
    lassign $::resistor($cell) x y w l
    return [expr {$end eq "top" ? $y + $l + $::head_top : $y + $::head_bottom}]
}

proc ring_y {cell end} {
    lassign $::resistor($cell) x y w l
    return [expr {$end eq "top" ? $y + $l + $::res_ring : $y}]
}

proc place_res {cell x y w l count} {
    set ::resistor($cell) [list $x $y $w $l $count]
    device $cell rppd $x $y w $w l $l nx $count guard 1 bar 0 vias 0
}

# both heads of an unused segment to the guard ring
proc short_segment {cell k} {
    set x [column_x $cell $k]
    foreach end {top bottom} {
        bar m1 $::wire $x [expr {min([head_y $cell $end], [ring_y $cell $end])}] \
            [expr {max([head_y $cell $end], [ring_y $cell $end])}]
    }
}

# Units in series, given in order as cell and column. Even units run up
# and odd units down. Neighbours in one cell share a Metal1 link, and the
# fold to the next cell climbs on Metal2.
proc chain {units} {
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        lassign [lindex $units $k] cell1 column1
        lassign [lindex $units [expr {$k + 1}]] cell2 column2
        set out [expr {$k % 2 ? "bottom" : "top"}]
        if {$cell1 eq $cell2} {
            track m1 0.29 [column_x $cell1 $column1] [head_y $cell1 $out] \
                [column_x $cell2 $column2] [head_y $cell2 $out]
        } else {
            set x [column_x $cell1 $column1]
            set y1 [head_y $cell1 $out]
            set y2 [head_y $cell2 [expr {($k + 1) % 2 ? "top" : "bottom"}]]
            via1 $x $y1 horz
            via1 $x $y2 horz
            track m2 $::wire $x $y1 $x $y2
        }
    }
}

# head where unit k starts (in) or ends (out)
proc unit_head {units k which} {
    lassign [lindex $units $k] cell column
    set up [expr {$k % 2 == 0}]
    set end [expr {($which eq "in") == $up ? "bottom" : "top"}]
    return [list [column_x $cell $column] [head_y $cell $end] $cell $end]
}

# -----------------------------------------------------------------------------
# Placement, PMOS group
# -----------------------------------------------------------------------------

drc off
load bias -silent
units microns

set x 1.0
set vdd_tap 0.0
foreach name $pmos_row {
    place_mos $name $x
    set x [expr {[ring_right $name] + $device_gap}]
}
set pmos_right [ring_right [lindex $pmos_row end]]

# -----------------------------------------------------------------------------
# Placement, NMOS group and resistors
# -----------------------------------------------------------------------------

set x [expr {$pmos_right + $group_gap}]
set vss_tap [expr {$x - 1.0}]
foreach name $nmos_row {
    place_mos $name $x
    set x [expr {[ring_right $name] + $device_gap}]
}

foreach name {RN RNR RCL RS} {
    lassign $res($name) w l segments
    set unit [on_grid [expr {double($l) / $segments}]]
    place_res $name $x 0 $w $unit [expr {$segments + 2}]
    set x [expr {$x + ($segments + 1) * ($w + $res_space) + $w + 2 * $res_edge + $device_gap}]
}

# divider rows share their guard-ring lines
set divider_units [expr {$divider_top + $divider_bottom}]
set per_row [expr {($divider_units + $divider_rows - 1) / $divider_rows}]
set row_pitch [expr {$unit_l + $res_ring}]
for {set row 0} {$row < $divider_rows} {incr row} {
    place_res D$row $x [expr {$row * $row_pitch}] $unit_w $unit_l [expr {$per_row + 2}]
}
set divider_right [expr {$x + ($per_row + 1) * ($unit_w + $res_space) + $unit_w + 2 * $res_edge}]
set block_right [expr {$divider_right + 1.0}]

set row_height 0
foreach name [concat $pmos_row $nmos_row] {
    set row_height [expr {max($row_height, [ring_height $name])}]
}
foreach name {RN RNR RCL RS} {
    lassign $resistor($name) rx ry w l
    set row_height [expr {max($row_height, $l + $res_ring)}]
}
set row_height [expr {max($row_height, $divider_rows * $row_pitch)}]

# -----------------------------------------------------------------------------
# Transistor wiring
# -----------------------------------------------------------------------------

foreach name [concat $pmos_row $nmos_row] {
    wire_mos $name
}

# Metal2 rails under the guard rings, each ring tied by a via on its lower
# side. A Metal1 rail would run alongside the lower gate rows closer than
# the wide-line spacing allows.
set rail_y [expr {-$rail / 2.0 + 0.1}]
foreach name [concat $pmos_row $nmos_row RN RNR RCL RS D0] {
    if {[info exists at($name)]} {
        set ring_left $at($name)
    } else {
        set ring_left [lindex $resistor($name) 0]
    }
    via1 $ring_left 0 horz
}
rect m2 [expr {$vdd_tap - 0.5}] [expr {$rail_y - $rail / 2.0}] [expr {$pmos_right + 0.3}] \
    [expr {$rail_y + $rail / 2.0}]
rect m2 [expr {$vss_tap - 0.5}] [expr {$rail_y - $rail / 2.0}] [expr {$block_right + 0.5}] \
    [expr {$rail_y + $rail / 2.0}]
foreach {x net} [list $vdd_tap vdd $vss_tap vss $block_right vss] {
    stack $x $rail_y 2 3 $via_pad
    lappend risers [list $x $rail_y $net]
}

# -----------------------------------------------------------------------------
# Resistor wiring
# -----------------------------------------------------------------------------

foreach name {RN RNR RCL RS} {
    lassign $res($name) w l segments first last
    short_segment $name 0
    short_segment $name [expr {$segments + 1}]
    set units {}
    for {set k 1} {$k <= $segments} {incr k} {
        lappend units [list $name $k]
    }
    chain $units
    lassign [unit_head $units 0 in] x y
    tap $first $x $y 1
    lassign [unit_head $units [expr {$segments - 1}] out] x y
    tap $last $x $y 1
}

# divider, folded row by row; spare columns of the last row are shorted
set units {}
for {set k 0} {$k < $divider_units} {incr k} {
    set row [expr {$k / $per_row}]
    set place [expr {$k % $per_row}]
    set column [expr {$row % 2 ? $per_row - $place : $place + 1}]
    lappend units [list D$row $column]
}
for {set row 0} {$row < $divider_rows} {incr row} {
    short_segment D$row 0
    short_segment D$row [expr {$per_row + 1}]
}
for {set k $divider_units} {$k < $divider_rows * $per_row} {incr k} {
    set row [expr {$k / $per_row}]
    set place [expr {$k % $per_row}]
    short_segment D$row [expr {$row % 2 ? $per_row - $place : $place + 1}]
}
chain $units

lassign [unit_head $units 0 in] x y
tap vbc $x $y 1
lassign [unit_head $units $divider_top in] x y
tap va $x $y 1

# bottom end onto the guard-ring line beside it
lassign [unit_head $units [expr {$divider_units - 1}] out] x y cell end
bar m1 $wire $x [expr {min($y, [ring_y $cell $end])}] [expr {max($y, [ring_y $cell $end])}]

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

set tracks {vdd s1 refd rc vbp ibias vbnf va vcd vbn vbnr vcl vgb vbc vss}
set channel_bottom [expr {$row_height + $channel_gap}]
set k 0
foreach net $tracks {
    set track($net) [expr {$channel_bottom + $k * $track_pitch}]
    set span($net) {}
    incr k
}
set channel_top [expr {$channel_bottom + ($k - 1) * $track_pitch}]

# -----------------------------------------------------------------------------
# Capacitors over the devices and the channel
# -----------------------------------------------------------------------------

# The plates stand side by side over the routing, which stays on Metal1 to
# Metal4, each reaching up over the top tracks. Each top plate leaves sideways on TopMetal1 at the height of its
# track and drops through TopVia1 in the gap after its plate, so that no
# via meets a bottom plate. Each bottom plate drops to the vss track in its
# margin outside the MIM.
set x 1.0
foreach name {CG CN CNR CCL CB CR} {
    lassign $cap($name) w l net
    set size [expr {$w + 1.2}]
    set y [expr {max(0, $track(vss) + 2.0 - $size)}]
    device $name cap_cmim $x $y w $w l $l wmax $w lmax $l

    set drop_x [expr {$x + $size + $cap_gap / 2.0}]
    rect m6 [expr {$x + $size - 2.0}] [expr {$track($net) - 0.82}] \
        [expr {$drop_x + 0.82}] [expr {$track($net) + 0.82}]
    stack $drop_x $track($net) 4 6
    pad m5 $drop_x $track($net) 0.41
    lappend span($net) $drop_x

    set margin_x [expr {$x + 0.3}]
    stack $margin_x $track(vss) 4 5 0.5
    lappend span(vss) $margin_x

    set x [expr {$x + $size + $cap_gap}]
}

# -----------------------------------------------------------------------------
# Risers and tracks
# -----------------------------------------------------------------------------

check_risers
foreach riser $risers {
    lassign $riser x y net
    bar m3 $wire $x $y $track($net)
    stack $x $track($net) 3 4 $via_pad
    lappend span($net) $x
}

foreach net $tracks {
    if {[llength $span($net)] == 0} {
        continue
    }
    set xs [lsort -real $span($net)]
    rect m4 [expr {[lindex $xs 0] - 0.2}] [expr {$track($net) - $wire / 2.0}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$track($net) + $wire / 2.0}]
    set track_left($net) [lindex $xs 0]
}

# -----------------------------------------------------------------------------
# Ports, in the order of the schematic
# -----------------------------------------------------------------------------

set number 0
foreach net {vdd vss ibias vbn vbnf vbc vgb vbnr refd vcl} {
    incr number
    set y $track($net)
    terminal $net m4 [expr {$track_left($net) - 0.15}] [expr {$y - 0.15}] \
        [expr {$track_left($net) + 0.15}] [expr {$y + 0.15}] $number
}

write_gds bias
quit -noprompt
