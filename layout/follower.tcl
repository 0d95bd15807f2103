# =============================================================================
# follower.tcl  Layout of the bootstrap follower
# =============================================================================

source layout/primitives.tcl

# -----------------------------------------------------------------------------
# Sizes, as in cells/follower.sch (w is the total width, lengths in um)
# -----------------------------------------------------------------------------

set size(cc)  {w 15   l 15}
set size(rh)  {w 0.5  l 200}
set size(m4)  {w 30   l 0.13  ng 6}
set size(m5)  {w 400  l 0.5   ng 40}
set size(rf)  {w 0.5  l 50}
set size(cf)  {w 20   l 20}
set size(mhp) {w 16   l 0.13  ng 4}
set size(mhn) {w 16   l 0.5   ng 4}
set size(mdp) {w 1    l 10    ng 1}
set size(mdn) {w 1    l 0.13  ng 1}
set size(mbp) {w 2    l 0.13  ng 1}
set size(mbn) {w 1    l 0.13  ng 1}

# -----------------------------------------------------------------------------
# Spacing and wire widths (um)
# -----------------------------------------------------------------------------

set gap      1.0
set rail     1.2
set rail_gap 0.8
set wire     0.3
set strap    0.6
set supply   0.8
set channel  0.8
set via_pad  0.5
set via_cut  0.3
set line_gap   0.7
set riser_room 0.4

# Resistor segments in series, an even number so that both ends are at the top
set segments(rh) 10
set segments(rf) 4

# Contact coverage (%) of the M4 and M5 stripes. Shorter stripes halve the
# sidewall capacitance between the anode stripes and their neighbours.
set cover(m4) 50
set cover(m5) 50

# -----------------------------------------------------------------------------
# Drawing helpers of this block
# -----------------------------------------------------------------------------

# TopVia1 between Metal5 and TopMetal1
proc topvia {x y} {
    pad m5 $x $y 0.41
    pad m6 $x $y 0.82
    pad via5 $x $y 0.31
}

# Via1 on a 0.26 um source or drain stripe
proc stripe_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Widen a 0.16 um guard-ring strip outward and put a via1 on it
proc ring_via {x y direction} {
    set outward [expr {$direction in {down left} ? -1 : 1}]
    if {$direction in {up down}} {
        set edge [expr {$y - $outward * 0.08}]
        rect m1 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + $outward * 0.36}]
        rect via1 [expr {$x - 0.2}] [expr {$edge + $outward * 0.03}] [expr {$x + 0.2}] [expr {$edge + $outward * 0.33}]
        rect m2 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + $outward * 0.36}]
        return [expr {$edge + $outward * 0.18}]
    }
    set edge [expr {$x - $outward * 0.08}]
    rect m1 $edge [expr {$y - 0.3}] [expr {$edge + $outward * 0.36}] [expr {$y + 0.3}]
    rect via1 [expr {$edge + $outward * 0.03}] [expr {$y - 0.2}] [expr {$edge + $outward * 0.33}] [expr {$y + 0.2}]
    rect m2 $edge [expr {$y - 0.3}] [expr {$edge + $outward * 0.36}] [expr {$y + 0.3}]
    return [expr {$edge + $outward * 0.18}]
}

# -----------------------------------------------------------------------------
# Device generators
# -----------------------------------------------------------------------------

# MOS with a guard ring. The ring sides in $open get no contact and no
# Metal1, so that the gate can leave through them on Metal1.
proc make_mos {name type open {cover 100}} {
    global size dev
    array set p $size($name)
    set finger [expr {double($p(w)) / $p(ng)}]
    set flags {}
    foreach side $open {
        lappend flags [dict get {top gtc bottom gbc left glc right grc} $side] 0
    }
    lassign [device_cell $type w $finger l $p(l) nf $p(ng) guard 1 full_metal 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 diffcov $cover {*}$flags] dev($name,cell) dev($name,halfx) dev($name,halfy)

    # Geometry as the generator draws it, from the kit rule set
    set rules $sg13g2::ruleset
    foreach key {contact_size gate_to_diffcont gate_to_polycont diff_surround poly_surround diff_spacing diff_gate_space} {
        set $key [dict get $rules $key]
    }
    set pitch [expr {$p(l) + 2 * $gate_to_diffcont}]
    set core [expr {$p(ng) * $pitch + $contact_size + 2 * $diff_surround}]
    set dev($name,pitch)  $pitch
    set dev($name,ng)     $p(ng)
    set dev($name,stripe) [expr {($finger / 2.0 - $diff_surround) * $cover / 100.0}]
    set dev($name,gate)   [expr {$finger / 2.0 + $gate_to_polycont}]
    set dev($name,ringx)  [expr {($core + 2 * ($diff_spacing + $diff_surround) + $contact_size) / 2.0}]
    set dev($name,ringy)  [expr {$dev($name,gate) + $poly_surround + $contact_size + $diff_gate_space + $diff_surround}]
}

# Poly resistor drawn as equal segments, with one dummy segment at each end
proc make_res {name type} {
    global size segments dev
    array set p $size($name)
    if {$segments($name) % 2} {
        error "$name needs an even number of segments"
    }
    set count [expr {$segments($name) + 2}]
    set length [expr {double($p(l)) / $segments($name)}]
    lassign [device_cell $type w $p(w) l $length nx $count bar 0 guard 1 vias 0] dev($name,cell) dev($name,halfx) dev($name,halfy)
    set dev($name,count) $count
    set dev($name,pitch) [expr {$p(w) + 0.48}]
    # End contact 0.28 um past the body, guard ring 0.71 um past the contact
    set dev($name,term)  [expr {$length / 2.0 + 0.28}]
    set dev($name,ringy) [expr {$length / 2.0 + 0.99}]
    set dev($name,ringx) [expr {(($count - 1) * $dev($name,pitch) + $p(w)) / 2.0 + 0.56}]
}

# Single-plate MIM capacitor without guard ring
proc make_cap {name} {
    global size dev
    array set p $size($name)
    lassign [device_cell cap_cmim w $p(w) l $p(l)] dev($name,cell) dev($name,halfx) dev($name,halfy)
}

# Centre of stripe k of a MOS (stripe 0 on the left)
proc stripe {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - $dev($name,ng) / 2.0) * $dev($name,pitch)}]
}

# Centre of segment k of a resistor (segment 0 is the left dummy)
proc segment {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - ($dev($name,count) - 1) / 2.0) * $dev($name,pitch)}]
}

# Via1 on every stripe of one parity, joined by a Metal2 strap from y1 to y2
proc strap {name parity y1 y2} {
    global dev
    set first [stripe $name $parity]
    for {set k $parity} {$k <= $dev($name,ng)} {incr k 2} {
        set last [stripe $name $k]
        rect via1 [expr {$last - 0.1}] $y1 [expr {$last + 0.1}] $y2
    }
    rect m2 [expr {$first - 0.13}] [expr {$y1 - 0.1}] [expr {$last + 0.13}] [expr {$y2 + 0.1}]
}

# Series links between segments on Metal1, dummies shorted to the vss ring
proc chain {name} {
    global dev wire rail_y via_pad via_cut
    set last [expr {$dev($name,count) - 2}]
    set top [expr {$dev($name,y) + $dev($name,term)}]
    set bottom [expr {$dev($name,y) - $dev($name,term)}]
    set ring_top [expr {$dev($name,y) + $dev($name,ringy)}]
    set ring_bottom [expr {$dev($name,y) - $dev($name,ringy)}]
    for {set k 1} {$k < $last} {incr k} {
        set y [expr {$k % 2 ? $bottom : $top}]
        track m1 0.29 [segment $name $k] $y [segment $name [expr {$k + 1}]] $y
    }
    foreach k [list 0 [expr {$last + 1}]] {
        set x [segment $name $k]
        track m1 $wire $x $top $x $ring_top
        track m1 $wire $x $bottom $x $rail_y
        stack $x $rail_y 1 2 $via_pad $via_cut 1
    }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

drc off
load follower
units microns
snap internal

make_mos m4  sg13_lv_nmos {top}   $cover(m4)
make_mos m5  sg13_lv_nmos {right} $cover(m5)
make_mos mhp sg13_lv_pmos {bottom}
make_mos mhn sg13_lv_nmos {bottom}
make_mos mdp sg13_lv_pmos {bottom}
make_mos mdn sg13_lv_nmos {top}
make_mos mbp sg13_lv_pmos {bottom}
make_mos mbn sg13_lv_nmos {top}
make_res rh  rhigh
make_res rf  rppd
make_cap cc
make_cap cf

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Left to right: RH, M4 over M5, the M5 gate line and RF, with the supply
# rails below and a routing channel above. The hold row sits on M5 right of
# M4: the switch (MHP beside MHN), then the hold inverter (MBP over MBN) and
# the driver (MDP over MDN), with the holdb and hold lines running below it.
# CC lies over RH and CF over M5 and RF, so all routing under them stays on
# Metal1 to Metal4. Their Metal5 connections are kept off the MIM: the g
# stack sits between the plates, the CF tie in the plate margin and the bnf
# stack right of CF.

set rail_y [expr {$rail / 2.0}]
set base   [expr {$rail + $rail_gap}]

set dev(rh,x)  $dev(rh,halfx)
set dev(rh,y)  [expr {$base + $dev(rh,halfy)}]

set dev(m5,x)  [expr {2 * $dev(rh,halfx) + $gap + $dev(m5,halfx)}]
set dev(m5,y)  [expr {$base + $dev(m5,halfy)}]
set dev(m4,x)  [expr {$dev(m5,x) - $dev(m5,halfx) + $dev(m4,halfx)}]
set dev(m4,y)  [expr {$dev(m5,y) + $dev(m5,halfy) + $gap + $dev(m4,halfy)}]

# hold row, its gate lines between the M5 ring and the row
set holdb_y  [expr {$dev(m5,y) + $dev(m5,ringy) + 0.6}]
set hold_y   [expr {$holdb_y + $line_gap}]
set row      [expr {$hold_y + 0.4}]
set column_b [expr {max($dev(mbp,halfx), $dev(mbn,halfx))}]
set column_d [expr {max($dev(mdp,halfx), $dev(mdn,halfx))}]

set dev(mhp,x) [expr {$dev(m4,x) + $dev(m4,halfx) + $gap + $dev(mhp,halfx)}]
set dev(mhn,x) [expr {$dev(mhp,x) + $dev(mhp,halfx) + $gap + $dev(mhn,halfx)}]
set dev(mbn,x) [expr {$dev(mhn,x) + $dev(mhn,halfx) + $gap + $riser_room + $column_b}]
set dev(mbp,x) $dev(mbn,x)
set dev(mdn,x) [expr {$dev(mbn,x) + $column_b + $gap + $column_d}]
set dev(mdp,x) $dev(mdn,x)
foreach name {mhp mhn mbn mdn} {
    set dev($name,y) [expr {$row + $dev($name,halfy)}]
}
foreach {pmos nmos} {mbp mbn mdp mdn} {
    set dev($pmos,y) [expr {$dev($nmos,y) + $dev($nmos,halfy) + $gap + $dev($pmos,halfy)}]
}

set gate_x     [expr {$dev(m5,x) + $dev(m5,halfx) + 0.2}]
set dev(rf,x)  [expr {$gate_x + $gap + $dev(rf,halfx)}]
set dev(rf,y)  [expr {$base + $dev(rf,halfy)}]
set tie_x      [expr {$dev(rf,x) + $dev(rf,ringx) + 0.1}]

set top 0
foreach name {rh m4 rf mhp mhn mbp mdp} {
    set top [expr {max($top, $dev($name,y) + $dev($name,halfy))}]
}
set g_y      [expr {$top + 0.5}]
set vgb_y    [expr {$g_y + $channel}]
set cap_top  [expr {$vgb_y + $channel}]

# CC ends short of the g stack, and CF starts past it over the CF tie
set dev(cc,x) [expr {min($dev(cc,halfx), $dev(m4,x) - 0.8 - $dev(cc,halfx))}]
set dev(cc,y) [expr {$cap_top - $dev(cc,halfy)}]
set dev(cf,x) [expr {max($tie_x + 0.3, $dev(m4,x) + 0.8 + 2 * $dev(cf,halfx)) - $dev(cf,halfx)}]
set dev(cf,y) [expr {$cap_top - $dev(cf,halfy)}]

set bnf_x    [expr {max($dev(rf,x) + $dev(rf,halfx), $dev(cf,x) + $dev(cf,halfx)) + 1.0}]
set left     [expr {min(0, $dev(cc,x) - $dev(cc,halfx))}]
set right    [expr {$bnf_x + 0.82}]

foreach name {rh m4 m5 rf mhp mhn mbp mbn mdp mdn cc cf} {
    place_cell $dev($name,cell) $dev($name,x) $dev($name,y)
}

# -----------------------------------------------------------------------------
# Supply rails, vss on Metal2 under vdd on Metal3
# -----------------------------------------------------------------------------

rect m2 $left 0 $right $rail
rect m3 $left 0 $right $rail
set rail_x [expr {($left + $right) / 2.0}]

# -----------------------------------------------------------------------------
# M5 sink, even stripes to vss and odd stripes to anode
# -----------------------------------------------------------------------------

set x5 $dev(m5,x)
set y5 $dev(m5,y)
set s5 $dev(m5,stripe)
strap m5 1 [expr {$y5 + $s5 - 0.45}] [expr {$y5 + $s5 - 0.15}]
strap m5 0 [expr {$y5 - $s5 + 0.15}] [expr {$y5 - $s5 + 0.45}]
rect m2 [expr {[stripe m5 0] - 0.13}] 0 [expr {[stripe m5 $dev(m5,ng)] + 0.13}] [expr {$y5 - $s5 + 0.55}]
foreach side {-1 1} {
    ring_via [expr {$x5 + $side * ($dev(m5,ringx) - 1.0)}] [expr {$y5 - $dev(m5,ringy)}] down
}

# Both gate bars leave through the open right side of the ring
set gate5 $dev(m5,gate)
foreach side {-1 1} {
    rect m1 [stripe m5 0] [expr {$y5 + $side * $gate5 - 0.08}] [expr {$gate_x + 0.15}] [expr {$y5 + $side * $gate5 + 0.08}]
}
bar m1 $wire $gate_x [expr {$y5 - $gate5 - 0.08}] $g_y

# -----------------------------------------------------------------------------
# M4 follower, even stripes to vdd and odd stripes to anode
# -----------------------------------------------------------------------------

set x4 $dev(m4,x)
set y4 $dev(m4,y)
set s4 $dev(m4,stripe)
strap m4 1 [expr {$y4 - $s4 + 0.15}] [expr {$y4 - $s4 + 0.45}]
strap m4 0 [expr {$y4 + $s4 - 0.45}] [expr {$y4 + $s4 - 0.15}]

# anode straight down from the M4 sources to the M5 drains
set anode_y1 [expr {$y4 - $s4 + 0.3}]
set anode_y2 [expr {$y5 + $s5 - 0.3}]
bar m2 $strap $x4 $anode_y2 $anode_y1

# vdd riser from the drain strap to the rail
set vdd4_x [stripe m4 [expr {$dev(m4,ng) / 2 * 2}]]
stack $vdd4_x [expr {$y4 + $s4 - 0.3}] 2 3 $via_pad $via_cut 1
bar m3 $supply $vdd4_x $rail_y [expr {$y4 + $s4 - 0.3}]

# M4 ring joins the M5 ring below it
foreach side {-1 1} {
    bar m1 $wire [expr {$x4 + $side * ($dev(m4,ringx) - 0.5)}] [expr {$y5 + $dev(m5,ringy) - 0.08}] [expr {$y4 - $dev(m4,ringy) + 0.08}]
}

# Gate leaves through the open top of the ring and climbs to CC
bar m1 $wire $x4 [expr {$y4 + $dev(m4,gate)}] $g_y
stack $x4 $g_y 1 5 $via_pad $via_cut 1
track m5 0.5 $dev(cc,x) $g_y $x4 $g_y

# -----------------------------------------------------------------------------
# Hold switch, MHP beside MHN
# -----------------------------------------------------------------------------

# Drains (odd stripes) climb to the g line. The sources (even stripes) join
# along the bottom and reach vgb through one riser at the MHP edge, which
# keeps vgb wiring away from g.
foreach name {mhp mhn} {
    set x $dev($name,x)
    set y $dev($name,y)
    set s $dev($name,stripe)
    strap $name 1 [expr {$y + $s - 0.45}] [expr {$y + $s - 0.15}]
    strap $name 0 [expr {$y - $s + 0.15}] [expr {$y - $s + 0.45}]
    set drain_x($name) [stripe $name 1]
    track m2 $wire $drain_x($name) [expr {$y + $s - 0.3}] $drain_x($name) $g_y
    set source_x($name) [stripe $name 0]
    stack $source_x($name) [expr {$y - $s + 0.3}] 2 3 $via_pad $via_cut 1
}
track m2 $wire $x4 $g_y $drain_x(mhn) $g_y
set source_y [expr {$dev(mhp,y) - $dev(mhp,stripe) + 0.3}]
track m3 $wire $source_x(mhp) $source_y $source_x(mhn) $source_y
track m3 $wire $source_x(mhp) $source_y $source_x(mhp) $vgb_y
set vgb_x $source_x(mhp)

# The MHP well is tied to vgb, so the PMOS has no body effect
set ring_x [ring_via [expr {$dev(mhp,x) - $dev(mhp,ringx)}] $source_y left]
track m2 0.6 $ring_x $source_y $source_x(mhp) $source_y

# MHN ring down to the M5 ring
foreach side {-1 1} {
    bar m1 $wire [expr {$dev(mhn,x) + $side * $dev(mhn,ringx)}] [expr {$dev(m5,y) + $dev(m5,ringy) - 0.08}] [expr {$dev(mhn,y) - $dev(mhn,ringy) + 0.3}]
}

# Gates leave through the open bottom of the rings to their lines
foreach {name line_y} [list mhp $holdb_y mhn $hold_y] {
    bar m1 $wire $dev($name,x) $line_y [expr {$dev($name,y) - $dev($name,gate)}]
    stack $dev($name,x) $line_y 1 2 $via_pad $via_cut 1
}

# -----------------------------------------------------------------------------
# Hold inverter (MBP over MBN) and driver (MDP over MDN)
# -----------------------------------------------------------------------------

# Sources and rings on the outer side of each column, outputs on the inner
# stripe. A vdd riser on Metal3 drops from each PMOS ring to the rail.
foreach {pmos nmos side} {mbp mbn -1 mdp mdn 1} {
    set x $dev($nmos,x)
    set source [expr {$side < 0 ? 0 : 1}]
    set output [expr {1 - $source}]
    set riser_x($pmos) [expr {$x + $side * ($dev($pmos,halfx) + 0.5)}]

    # output joins both drains, stepping across at the PMOS where the
    # stripes differ
    set output_x($pmos) [stripe $nmos $output]
    stripe_via $output_x($pmos) $dev($nmos,y)
    stripe_via [stripe $pmos $output] $dev($pmos,y)
    track m2 0.26 $output_x($pmos) $dev($nmos,y) $output_x($pmos) $dev($pmos,y)
    track m2 0.26 $output_x($pmos) $dev($pmos,y) [stripe $pmos $output] $dev($pmos,y)

    # input joins both gates
    set gate_y1 [expr {$dev($nmos,y) + $dev($nmos,gate)}]
    set gate_y2 [expr {$dev($pmos,y) - $dev($pmos,gate)}]
    bar m1 $wire $x $gate_y1 $gate_y2
    set input_y($pmos) [expr {($gate_y1 + $gate_y2) / 2.0}]

    # The unused gate pads of the single-finger devices are below the
    # Metal1 minimum area, so widen them
    rect m1 [expr {$x - 0.3}] [expr {$dev($pmos,y) + $dev($pmos,gate) - 0.08}] [expr {$x + 0.3}] [expr {$dev($pmos,y) + $dev($pmos,gate) + 0.08}]
    rect m1 [expr {$x - 0.3}] [expr {$dev($nmos,y) - $dev($nmos,gate) - 0.08}] [expr {$x + 0.3}] [expr {$dev($nmos,y) - $dev($nmos,gate) + 0.08}]

    # PMOS source and ring to the riser
    set direction [expr {$side < 0 ? "left" : "right"}]
    set y $dev($pmos,y)
    stripe_via [stripe $pmos $source] $y
    ring_via [expr {$x + $side * $dev($pmos,ringx)}] $y $direction
    track m2 $wire [stripe $pmos $source] $y $riser_x($pmos) $y
    stack $riser_x($pmos) $y 2 3 $via_pad $via_cut 1
    bar m3 0.4 $riser_x($pmos) $rail_y $y

    # NMOS source to its ring, and the ring down to the M5 ring
    set y $dev($nmos,y)
    stripe_via [stripe $nmos $source] $y
    set ring_x [ring_via [expr {$x + $side * $dev($nmos,ringx)}] $y $direction]
    track m2 $wire [stripe $nmos $source] $y $ring_x $y
    bar m1 $wire $x [expr {$dev(m5,y) + $dev(m5,ringy) - 0.08}] [expr {$y - $dev($nmos,ringy) + 0.08}]
}

# hold from the inverter down to its line and on to the MHN gate
track m2 0.26 $output_x(mbp) $hold_y $output_x(mbp) $dev(mbn,y)
track m2 $wire $dev(mhn,x) $hold_y $output_x(mbp) $hold_y

# holdb from the driver to the MHP gate line, and across to the inverter
# input on Metal3, which steps off the inverter's own output strip
track m2 0.26 $output_x(mdp) $holdb_y $output_x(mdp) $dev(mdn,y)
track m2 $wire $dev(mhp,x) $holdb_y $output_x(mdp) $holdb_y
set step_x [expr {$dev(mbn,x) - 0.6}]
set y $input_y(mbp)
track m1 $wire $step_x $y $dev(mbn,x) $y
stack $step_x $y 1 3 $via_pad $via_cut 1
stack $output_x(mdp) $y 2 3 $via_pad $via_cut 1
track m3 $wire $step_x $y $output_x(mdp) $y

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

chain rh
chain rf

# RH ends to vgb and the g hub
set rh_top [expr {$dev(rh,y) + $dev(rh,term)}]
set rh_vgb [segment rh 1]
set rh_g   [segment rh [expr {$dev(rh,count) - 2}]]
stack $rh_g $rh_top 1 2 $via_pad $via_cut 1
track m2 $wire $rh_g $rh_top $rh_g $g_y
track m2 $wire $rh_g $g_y $x4 $g_y
stack $rh_vgb $rh_top 1 3 $via_pad $via_cut 1
track m3 $wire $rh_vgb $rh_top $rh_vgb $vgb_y
track m3 $wire $rh_vgb $vgb_y $vgb_x $vgb_y

# RF ends to the bnf line and vbnf
set rf_top  [expr {$dev(rf,y) + $dev(rf,term)}]
set rf_bnf  [segment rf 1]
set rf_vbnf [segment rf [expr {$dev(rf,count) - 2}]]
stack $gate_x $g_y 1 2 $via_pad $via_cut 1
track m2 $wire $gate_x $g_y $bnf_x $g_y
stack $rf_bnf $rf_top 1 2 $via_pad $via_cut 1
track m2 $wire $rf_bnf $rf_top $rf_bnf $g_y
stack $rf_vbnf $rf_top 1 2 $via_pad $via_cut 1

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# CF top plate (bnf) leaves on TopMetal1 to the right and drops to the bnf
# line. The strip crosses the MIM edge at right angles, because a TopMetal1
# edge alongside the MIM must keep 0.6 um from it (MIM.e).
track m2 $wire $bnf_x $g_y $bnf_x $dev(cf,y)
stack $bnf_x $dev(cf,y) 2 5 $via_pad $via_cut 1
topvia $bnf_x $dev(cf,y)
track m6 1.64 $dev(cf,x) $dev(cf,y) $bnf_x $dev(cf,y)

# CF bottom plate (vss) drops onto the right side of the RF ring, in the
# plate margin outside the MIM
ring_via [expr {$dev(rf,x) + $dev(rf,ringx)}] $dev(rf,y) right
stack $tie_x $dev(rf,y) 1 5 $via_pad $via_cut 1
track m5 0.5 $tie_x $dev(rf,y) $tie_x $dev(cf,y)

# -----------------------------------------------------------------------------
# Ports, in the order of the schematic
# -----------------------------------------------------------------------------

terminal vdd m3 $rail_x $rail_y $rail_x $rail_y 1 0.15
terminal vss m2 $rail_x $rail_y $rail_x $rail_y 2 0.15
terminal in m6 $dev(cc,x) $dev(cc,y) $dev(cc,x) $dev(cc,y) 3 0.15
terminal anode m2 $x4 [expr {($anode_y1 + $anode_y2) / 2.0}] $x4 [expr {($anode_y1 + $anode_y2) / 2.0}] 4 0.15
terminal vgb m3 $rh_vgb $vgb_y $rh_vgb $vgb_y 5 0.15
terminal vbnf m2 $rf_vbnf $rf_top $rf_vbnf $rf_top 6 0.15
terminal boot_dis m1 $dev(mdn,x) $input_y(mdp) $dev(mdn,x) $input_y(mdp) 7 0.15

# -----------------------------------------------------------------------------
# Write the GDS
# -----------------------------------------------------------------------------

write_gds follower
quit -noprompt
