# =============================================================================
# amplifier.tcl  Magic layout of the cascoded amplifier
# =============================================================================

source layout/primitives.tcl

# -----------------------------------------------------------------------------
# Sizes, as in cells/amplifier.sch (w is finger_w times fingers, um)
# -----------------------------------------------------------------------------

#               finger_w  fingers  length
set size(M1)  {  5.5      12       0.13 }
set size(M2)  { 11        60       0.13 }
set size(M3)  {  5        12       1.0  }
set size(MCL) {  4         1       0.13 }

#               width  length
set size(RX)  {  1     19 }

# CX is split into equal plates, the largest that the generator draws
#               side  columns  rows
set size(CX)  { 30    2        2 }

# -----------------------------------------------------------------------------
# Spacings (um)
# -----------------------------------------------------------------------------

set ring_gap     0.70
set row_gap      1.50
set bar          0.30
set bar_inset    0.10
set wire         0.20
set shunt_gap    2.00

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# kit MOS in a guard ring, gates joined except on M1 with its dummies
proc place {name type x y fingers} {
    lassign $::size($name) width count length
    device $name $type $x $y w $width l $length nf $fingers \
        guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$name ne "M1"}]
    set ::device($name) [list $x $y $width $length $fingers]
}

proc pitch {name} {
    lassign $::device($name) x y width length
    return [expr {$length + $::pitch_extra}]
}

proc strip_x {name k} {
    lassign $::device($name) x
    return [expr {$x + $::edge + $k * [pitch $name]}]
}

proc gate_x {name k} {
    return [expr {[strip_x $name $k] + [pitch $name] / 2.0}]
}

proc ring_left {name} {
    return [lindex $::device($name) 0]
}

proc ring_right {name} {
    lassign $::device($name) x y width length fingers
    return [expr {[strip_x $name $fingers] + $::edge}]
}

proc ring_bottom {name} {
    return [lindex $::device($name) 1]
}

proc ring_high {name} {
    lassign $::device($name) x y width
    return [expr {$y + $width + $::ring_top}]
}

# centre of the lower and the upper m2 bar across the strips
proc bar_low {name inset} {
    lassign $::device($name) x y
    return [expr {$y + $::strip_bottom + $::bar / 2.0 + $inset}]
}

proc bar_high {name inset} {
    lassign $::device($name) x y width
    return [expr {$y + $width + $::strip_top - $::bar / 2.0 - $inset}]
}

# vias on the given strips and an m2 bar from x1 to x2
proc strap {name strips y x1 x2} {
    foreach k $strips {
        via1 [strip_x $name $k] $y
    }
    rect metal2 $x1 [expr {$y - $::bar / 2.0}] $x2 [expr {$y + $::bar / 2.0}]
}

# last strip up to the given one with the parity of first
proc last_like {first last} {
    return [expr {$last - (($last - $first) % 2)}]
}

proc strips {first last step} {
    set list {}
    for {set k $first} {$k <= $last} {incr k $step} {
        lappend list $k
    }
    return $list
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

load amplifier

lassign $size(M1) w1 fingers1
if {$fingers1 % 2} {
    error "M1 needs an even finger count, so that both outer strips are vdd"
}

# M1 carries one dummy finger at each end
place M1 sg13_lv_pmos 0 0 [expr {$fingers1 + 2}]
place M2 sg13_lv_pmos [expr {[ring_right M1] + $ring_gap}] 0 [lindex $size(M2) 1]

# MCL sits over the middle of the M1 gate strap, M3 over the left of M2
set in_x [strip_x M1 [expr {$fingers1 / 2 + 1}]]
set mcl_pitch [expr {[lindex $size(MCL) 2] + $pitch_extra}]
place MCL sg13_lv_nmos [expr {$in_x - $edge - $mcl_pitch}] \
    [expr {[ring_high M1] + $row_gap}] [lindex $size(MCL) 1]
place M3 sg13_lv_nmos [ring_left M2] [expr {[ring_high M2] + $row_gap}] \
    [lindex $size(M3) 1]

# -----------------------------------------------------------------------------
# M1 gate straps and dummies
# -----------------------------------------------------------------------------

lassign $device(M1) x1 y1 w1 l1 total1
set last1 [expr {$total1 - 1}]

foreach row [list [expr {$y1 + $gate_bottom}] [expr {$y1 + $w1 + $gate_top}]] {
    rect metal1 [expr {[gate_x M1 1] - $pad_half}] [expr {$row - $row_half}] \
        [expr {[gate_x M1 $fingers1] + $pad_half}] [expr {$row + $row_half}]
}

# each dummy gate is tied through its own contacts to the vdd strips beside it
set low [expr {$y1 + $strip_bottom}]
set high [expr {$y1 + $w1 + $strip_top}]
foreach {dummy inner outer} [list 0 1 0 $last1 $last1 $total1] {
    set gate [gate_x M1 $dummy]
    set left [expr {min([strip_x M1 $inner], [strip_x M1 $outer]) - $pad_half}]
    set right [expr {max([strip_x M1 $inner], [strip_x M1 $outer]) + $pad_half}]
    if {$dummy == 0} {
        set riser_left $left
        set riser_right [expr {$gate + $pad_half}]
    } else {
        set riser_left [expr {$gate - $pad_half}]
        set riser_right $right
    }
    rect metal1 $left $low $right [expr {$low + $bar}]
    rect metal1 $riser_left [expr {$y1 + $gate_bottom - $row_half}] $riser_right [expr {$low + $bar}]
    rect metal1 $left [expr {$high - $bar}] $right $high
    rect metal1 $riser_left [expr {$high - $bar}] $riser_right [expr {$y1 + $w1 + $gate_top + $row_half}]
}

# -----------------------------------------------------------------------------
# Source and drain straps
# -----------------------------------------------------------------------------

# n1: inner M1 strips and the odd M2 strips, one bar at the bottom of both
set n1_y [bar_low M1 0]
set fingers2 [lindex $device(M2) 4]
strap M1 [strips 2 $fingers1 2] $n1_y \
    [expr {[strip_x M1 2] - 0.15}] [expr {[strip_x M2 1] + 0.15}]
strap M2 [strips 1 $fingers2 2] $n1_y \
    [expr {[strip_x M2 1] - 0.15}] [expr {[strip_x M2 [last_like 1 $fingers2]] + 0.15}]

# vdd: outer M1 strips, both M1 ring sides and the left M2 ring side
set vdd_y [bar_high M1 $bar_inset]
strap M1 [concat 0 [strips 1 [expr {$fingers1 + 1}] 2] $total1] $vdd_y \
    [expr {[ring_left M1] - 0.15}] [expr {[ring_left M2] + 0.15}]
foreach x [list [ring_left M1] [ring_right M1] [ring_left M2]] {
    via1 $x $vdd_y
}

# out: even M2 strips up to the odd M3 strips
set out2_y [bar_high M2 $bar_inset]
strap M2 [strips 0 $fingers2 2] $out2_y \
    [expr {[strip_x M2 0] - 0.15}] [expr {[strip_x M2 [last_like 0 $fingers2]] + 0.15}]
set fingers3 [lindex $device(M3) 4]
set out3_y [bar_low M3 $bar_inset]
strap M3 [strips 1 $fingers3 2] $out3_y \
    [expr {[strip_x M3 1] - 0.15}] [expr {[strip_x M3 [last_like 1 $fingers3]] + 0.15}]
set out_x [strip_x M3 [expr {($fingers3 + 1) / 2}]]
rect metal2 [expr {$out_x - 0.3}] $out2_y [expr {$out_x + 0.3}] $out3_y

# vss: even M3 strips and both M3 ring sides
set vss_y [bar_high M3 $bar_inset]
strap M3 [strips 0 $fingers3 2] $vss_y \
    [expr {[ring_left M3] - 0.15}] [expr {[ring_right M3] + 0.15}]
foreach x [list [ring_left M3] [ring_right M3]] {
    via1 $x $vss_y
}

# -----------------------------------------------------------------------------
# Clamp
# -----------------------------------------------------------------------------

# in: odd MCL strips down to the middle of the M1 gate strap
set fingersc [lindex $device(MCL) 4]
set in_y [bar_low MCL 0]
strap MCL [strips 1 $fingersc 2] $in_y \
    [expr {[strip_x MCL 1] - 0.15}] [expr {[strip_x MCL [last_like 1 $fingersc]] + 0.15}]
set in_gate [expr {$y1 + $w1 + $gate_top}]
via1 $in_x $in_gate horz
rect metal2 [expr {$in_x - $wire / 2.0}] $in_gate [expr {$in_x + $wire / 2.0}] $in_y

# vdd: even MCL strips, left past the ring and down onto the M1 ring
set vddc_y [bar_high MCL 0]
set drop_x [expr {[ring_left MCL] - 0.6}]
strap MCL [strips 0 $fingersc 2] $vddc_y [expr {$drop_x - 0.15}] \
    [expr {[strip_x MCL [last_like 0 $fingersc]] + 0.15}]
via1 $drop_x [ring_high M1] horz
rect metal2 [expr {$drop_x - $wire / 2.0}] [ring_high M1] \
    [expr {$drop_x + $wire / 2.0}] $vddc_y

# gate pads are widened to the Metal1 minimum area
lassign $device(MCL) xc yc wc
set pad_left [expr {[strip_x MCL 0] - $pad_half}]
set pad_right [expr {[strip_x MCL $fingersc] + $pad_half}]
foreach row [list [expr {$yc + $gate_bottom}] [expr {$yc + $wc + $gate_top}]] {
    rect metal1 $pad_left [expr {$row - $row_half}] $pad_right [expr {$row + $row_half}]
}

# substrate ring of the clamp joins the M3 ring
set link_x [ring_right MCL]
set link_y [ring_bottom M3]
rect metal1 [expr {$link_x - 0.15}] [ring_bottom MCL] [expr {$link_x + 0.15}] \
    [expr {$link_y + 0.15}]
rect metal1 [expr {$link_x - 0.15}] [expr {$link_y - 0.15}] [ring_left M3] \
    [expr {$link_y + 0.15}]

# -----------------------------------------------------------------------------
# Output shunt
# -----------------------------------------------------------------------------
# RX stands right of M2 with its top contact level with the out bar, and the
# CX plates lie further right. The plates abut, so their Metal5 bottom plates
# merge into one vss plate, and one TopMetal1 sheet joins the top plates.

lassign $size(RX) rx_w rx_l
lassign $size(CX) cx_side cx_columns cx_rows
set out2_end [strip_x M2 [last_like 0 $fingers2]]

set rx_bottom [lindex [device RX rppd 0 0 w $rx_w l $rx_l bar 0 guard 1 vias 0] 1]
set rx_drop [expr {[lindex [label_at RX R1] 1] - $rx_bottom}]
lassign [move_device RX [expr {[ring_right M2] + $shunt_gap}] [expr {$out2_y - $rx_drop}]] \
    rx_left rx_bottom rx_right rx_high
lassign [label_at RX R1] rx_top_x rx_top_y
lassign [label_at RX R2] rx_end_x rx_end_y

# out: the M2 drain bar runs on to the top contact
rect metal2 $out2_end [expr {$out2_y - $wire / 2.0}] $rx_top_x [expr {$out2_y + $wire / 2.0}]
via1 $rx_top_x $rx_top_y

# vss: the RX ring, up its right side to the level of the M3 vss bar
set ring_x [expr {$rx_right - 0.38}]
set vss_x  [expr {$rx_right + 0.6}]
set tie_y  [expr {($rx_bottom + $rx_high) / 2.0}]
via1 $ring_x $tie_y
rect metal2 $ring_x [expr {$tie_y - $wire / 2.0}] $vss_x [expr {$tie_y + $wire / 2.0}]
bar metal2 $wire $vss_x [expr {$tie_y - $wire / 2.0}] [expr {$vss_y + $wire / 2.0}]
rect metal2 [ring_right M3] [expr {$vss_y - $wire / 2.0}] $vss_x [expr {$vss_y + $wire / 2.0}]

# nx: bottom contact out on Metal2, then up to TopMetal1 beside the plates
set nx_x [expr {$vss_x + 1.5}]
via1 $rx_end_x $rx_end_y
rect metal2 $rx_end_x [expr {$rx_end_y - $wire / 2.0}] $nx_x [expr {$rx_end_y + $wire / 2.0}]
stack $nx_x $rx_end_y 2 6

set cx_pitch [expr {$cx_side + 1.2}]
set cx_x [expr {$nx_x + 2.0}]
set cx_y [expr {$rx_end_y - 4.0}]
for {set column 0} {$column < $cx_columns} {incr column} {
    for {set row 0} {$row < $cx_rows} {incr row} {
        device CX$column$row cap_cmim [expr {$cx_x + $column * $cx_pitch}] \
            [expr {$cx_y + $row * $cx_pitch}] w $cx_side l $cx_side
    }
}
set cx_right [expr {$cx_x + $cx_columns * $cx_pitch}]
set cx_high  [expr {$cx_y + $cx_rows * $cx_pitch}]
rect m6 [expr {$cx_x + 0.8}] [expr {$cx_y + 0.8}] [expr {$cx_right - 0.8}] [expr {$cx_high - 0.8}]
rect m6 [expr {$nx_x - 0.82}] [expr {$rx_end_y - 0.82}] [expr {$cx_x + 2.0}] [expr {$rx_end_y + 0.82}]

# bottom plates to vss
set plate_y [expr {$tie_y + 2.0}]
stack $vss_x $plate_y 2 5
rect m5 [expr {$vss_x - 0.25}] [expr {$plate_y - 0.25}] [expr {$cx_x + 0.3}] [expr {$plate_y + 0.25}]

# -----------------------------------------------------------------------------
# Ports and the cascode node label
# -----------------------------------------------------------------------------

lassign $device(M2) x2 y2 w2
lassign $device(M3) x3 y3 w3
set gate1 [expr {$y1 + $w1 + $gate_top}]
set gate2 [expr {$y2 + $w2 + $gate_top}]
set gate3 [expr {$y3 + $gate_bottom}]
set gatec [expr {$yc + $wc + $gate_top}]
set out_y [expr {($out2_y + $out3_y) / 2.0}]
set vbc_x [gate_x M2 [expr {$fingers2 - 1}]]

#        name  layer   x1                                y1                        x2                                y2                        number
set ports [list \
    vdd  metal2 [expr {[ring_left M1] - 0.15}]     [expr {$vdd_y - 0.15}]    [expr {[ring_left M1] + 0.15}]     [expr {$vdd_y + 0.15}]    1 \
    vss  metal2 [expr {[ring_left M3] - 0.15}]     [expr {$vss_y - 0.15}]    [expr {[ring_left M3] + 0.15}]     [expr {$vss_y + 0.15}]    2 \
    in   metal1 [expr {[gate_x M1 1] - $pad_half}] [expr {$gate1 - $row_half}] [expr {[gate_x M1 1] + $pad_half}] [expr {$gate1 + $row_half}] 3 \
    out  metal2 [expr {$out_x - 0.3}]              [expr {$out_y - 0.3}]     [expr {$out_x + 0.3}]              [expr {$out_y + 0.3}]     4 \
    vbn  metal1 [expr {[gate_x M3 0] - 0.3}]       [expr {$gate3 - $row_half}] [expr {[gate_x M3 0] + 0.3}]     [expr {$gate3 + $row_half}] 5 \
    vbc  metal1 [expr {$vbc_x - 0.3}]              [expr {$gate2 - $row_half}] [expr {$vbc_x + 0.3}]            [expr {$gate2 + $row_half}] 6 \
    vcl  metal1 $pad_left                          [expr {$gatec - $row_half}] $pad_right                       [expr {$gatec + $row_half}] 7 \
    n1   metal2 [expr {[ring_right M1] + 0.2}]     [expr {$n1_y - 0.15}]     [expr {[ring_right M1] + 0.5}]     [expr {$n1_y + 0.15}]     0 \
]
foreach {name layer x1 y1 x2 y2 number} $ports {
    rect $layer $x1 $y1 $x2 $y2
    terminal $name $layer $x1 $y1 $x2 $y2 $number
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

write_gds amplifier
quit -noprompt
