# =============================================================================
# feedback.tcl  Layout of the switched rppd feedback network
# =============================================================================

source layout/primitives.tcl

# -----------------------------------------------------------------------------
# Sizes, as in cells/feedback.sch (um)
# -----------------------------------------------------------------------------

set rf_w        0.5
set rf_l        50.8
set rf_segments 4
set rf_dummies  1

set rl_w        1.0
set rl_l        11.8
set rl_segments 1
set rl_dummies  0

set cl_w        9.5
set cl_l        9.5

# Cf_h at the MIM.a minimum, under the generator's 2 um floor, because the
# output shunt does the damping and every fF here costs bandwidth
set ch_w        1.15
set ch_l        1.15

set ms_w        60.0
set ms_ng       12
set ms_l        0.3
set msp_w       32.0
set msp_ng      4
set msp_l       0.13
set mdp_w       2.0
set mdp_l       0.13
set mdn_w       1.0
set mdn_l       0.13

# -----------------------------------------------------------------------------
# Spacing (um)
# -----------------------------------------------------------------------------

set gap         1.0
set channel     1.6
set strap       0.3
set pad_size    0.5
set top_pad     1.64

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# moves a placed device so that its outline starts at x and is centred on yc
proc centre {name x yc} {
    select cell $name
    lassign [box values] - y1 - y2
    move_device $name $x [expr {$yc - ($y2 - $y1) / 2.0}]
}

proc resistor {name w l segments dummies} {
    set unit [on_grid [expr {double($l) / $segments}]]
    device $name rppd 0 0 w $w l $unit nx [expr {$segments + 2 * $dummies}] guard 1 bar 0 vias 0
}

proc head {name k count end} {
    label_at $name R$end[expr {$count == 1 ? "" : "_$k"}]
}

# segments in series and dummies to the guard ring, returning both ends
proc chain {name segments dummies} {
    set count [expr {$segments + 2 * $dummies}]
    lassign [ring $name] rx1 ry1 rx2 ry2

    # dummies
    if {$dummies > 0} {
        foreach k [list 0 [expr {$count - 1}]] {
            lassign [head $name $k $count 1] xt yt
            lassign [head $name $k $count 2] xb yb
            track m1 0.26 $xt $yt $xt $ry2
            track m1 0.26 $xb $yb $xb $ry1
        }
    }

    # series links
    for {set k $dummies} {$k < $dummies + $segments - 1} {incr k} {
        set end [expr {($k - $dummies) % 2 == 0 ? 2 : 1}]
        track m1 0.3 {*}[head $name $k $count $end] {*}[head $name [expr {$k + 1}] $count $end]
    }

    set last [expr {$dummies + $segments - 1}]
    list [head $name $dummies $count 1] [head $name $last $count [expr {$segments % 2 == 0 ? 1 : 2}]]
}

# x of every source and drain column of a device, and its centre y
proc columns {name fingers} {
    if {$fingers == 1} {
        lassign [label_at $name S] xs yc
        return [list [list $xs [lindex [label_at $name D] 0]] $yc]
    }
    lassign [label_at $name D0] x0 yc
    set pitch [expr {[lindex [label_at $name S1] 0] - $x0}]
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$x0 + $k * $pitch}]
    }
    return [list $xs $yc]
}

# y of the gate contacts above and below a device centred on yc
proc gates {name yc} {
    set gy [lindex [label_at $name G] 1]
    list [expr {max($gy, 2 * $yc - $gy)}] [expr {min($gy, 2 * $yc - $gy)}]
}

# gate contacts and resistor heads come with 0.16 um of Metal1, too little
# area and too narrow to hold a Via1
proc landing {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.105}] [expr {$x + 0.3}] [expr {$y + 0.105}]
}

proc between {a b} {
    expr {($a + $b) / 2.0}
}

# -----------------------------------------------------------------------------
# Switch row, centred on y = 0
# -----------------------------------------------------------------------------

load feedback -silent
set mos {guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1}

device MDP sg13_lv_pmos 0 0 w $mdp_w l $mdp_l nf 1 {*}$mos
set mdp [centre MDP 0 0]
device MDN sg13_lv_nmos 0 0 w $mdn_w l $mdn_l nf 1 {*}$mos
set mdn [centre MDN [expr {[lindex $mdp 2] + $gap}] 0]
device MS sg13_lv_nmos 0 0 w [expr {$ms_w / $ms_ng}] l $ms_l nf $ms_ng {*}$mos
set ms  [centre MS [expr {[lindex $mdn 2] + $gap}] 0]
device MSP sg13_lv_pmos 0 0 w [expr {$msp_w / $msp_ng}] l $msp_l nf $msp_ng {*}$mos
set msp [centre MSP [expr {[lindex $ms 2] + $gap}] 0]

set row_top    [expr {max([lindex $mdp 3], [lindex $mdn 3], [lindex $ms 3], [lindex $msp 3])}]
set row_bottom [expr {min([lindex $mdp 1], [lindex $mdn 1], [lindex $ms 1], [lindex $msp 1])}]

lassign [columns MS $ms_ng] ms_x yc
lassign [columns MSP $msp_ng] msp_x
lassign [columns MDP 1] mdp_x
lassign [columns MDN 1] mdn_x
lassign [gates MS $yc] ms_gate_top
lassign [gates MSP $yc] - msp_gate_bottom
lassign [gates MDP $yc] mdp_gate_top mdp_gate_bottom
lassign [gates MDN $yc] mdn_gate_top mdn_gate_bottom

# -----------------------------------------------------------------------------
# Resistors above the switch, their first heads level
# -----------------------------------------------------------------------------

set rl [resistor RL $rl_w $rl_l $rl_segments $rl_dummies]
set rf [resistor RF $rf_w $rf_l $rf_segments $rf_dummies]
set x_rl [lindex $ms 0]
set x_rf [expr {$x_rl + [lindex $rl 2] - [lindex $rl 0] + $gap}]
set rf [move_device RF $x_rf [expr {$row_top + $channel}]]
set in_y [lindex [head RF $rf_dummies [expr {$rf_segments + 2 * $rf_dummies}] 1] 1]
set rl_head [lindex [head RL $rl_dummies [expr {$rl_segments + 2 * $rl_dummies}] 1] 1]
set rl [move_device RL $x_rl [expr {[lindex $rl 1] + $in_y - $rl_head}]]
lassign [chain RF $rf_segments $rf_dummies] rf_in rf_out
lassign [chain RL $rl_segments $rl_dummies] rl_in rl_br
set br_y [lindex [head RL 0 [expr {$rl_segments + 2 * $rl_dummies}] 2] 1]

# -----------------------------------------------------------------------------
# Capacitor CL left of RL
# -----------------------------------------------------------------------------

# CL sits above the stack that takes its top plate down to br. Both
# TopMetal1 strips to the top plates stay within the plate contact, because
# a strip that sticks out beside it leaves TopMetal1 narrower than TM1.a
set cl [device CL cap_cmim 0 0 w $cl_w l $cl_l]
set cl_size [expr {[lindex $cl 2] - [lindex $cl 0]}]
set cl [move_device CL [expr {$x_rl - 1.2 - $cl_size}] [expr {$br_y + 1.4}]]

set inset [expr {0.8 + $top_pad / 2}]

# -----------------------------------------------------------------------------
# Capacitor CH above the heads of RF
# -----------------------------------------------------------------------------

# Bottom plate (Metal5) on out, straight above its head, top plate on in.
# The plate contact must fill the plate: with the generator's 0.2 um inset
# it is too narrow for one Vmim and its 0.36 um enclosure, and no cut is
# written (MIM.h).
set ch [device CH cap_cmim 0 0 w $ch_w l $ch_l wmin $ch_w lmin $ch_l cap_surround 0]
set ch_half [expr {([lindex $ch 2] - [lindex $ch 0]) / 2.0}]
set ch_x [lindex $rf_out 0]
set ch_y [on_grid [expr {[lindex $rf 3] + 1.4}]]
set ch [move_device CH [expr {$ch_x - $ch_half}] [expr {$ch_y - $ch_half}]]
set ch_y [between [lindex $ch 1] [lindex $ch 3]]
set ch_x [between [lindex $ch 0] [lindex $ch 2]]

# -----------------------------------------------------------------------------
# in
# -----------------------------------------------------------------------------

set x_cl_in [expr {[lindex $cl 2] + 0.6}]
set cl_in_y [expr {min(max($in_y, [lindex $cl 1] + 0.9), [lindex $cl 3] - 0.9)}]
stack $x_cl_in $in_y 3 5
track m5 $pad_size $x_cl_in $in_y $x_cl_in $cl_in_y
track m5 $pad_size $x_cl_in $cl_in_y [expr {[lindex $cl 2] - 0.3}] $cl_in_y

foreach head [list $rl_in $rf_in] {
    landing {*}$head
    stack {*}$head 1 3
}
track m3 $pad_size $x_cl_in $in_y {*}$rf_in

# up beside CH and across on TopMetal1 as wide as its plate contact
lassign $rf_in x_rf_in
track m3 $pad_size {*}$rf_in $x_rf_in $ch_y
stack $x_rf_in $ch_y 3 6
track m6 $top_pad $x_rf_in $ch_y $ch_x $ch_y

# -----------------------------------------------------------------------------
# out
# -----------------------------------------------------------------------------

set x_out [expr {max([lindex $rf 2], [lindex $msp 2]) + 0.5}]
set off [on_grid [expr {min($ms_w / $ms_ng, $msp_w / $msp_ng) / 4.0}]]
set out_y [expr {$yc - $off}]
set br_strap_y [expr {$yc + $off}]

landing {*}$rf_out
stack {*}$rf_out 1 5
track m5 $pad_size {*}$rf_out $ch_x $ch_y
track m2 $strap {*}$rf_out $x_out [lindex $rf_out 1]
track m2 $strap $x_out [lindex $rf_out 1] $x_out $out_y

# Sources of the switch on the even columns, drains on the odd ones. The
# straps run on Metal3 because on Metal2 they couple br to out across every
# column they pass, and that coupling is feedback capacitance in the high
# range.
track m3 $strap [lindex $ms_x 0] $out_y $x_out $out_y
stack $x_out $out_y 2 3
foreach xs [list $ms_x $msp_x] {
    set k 0
    foreach x $xs {
        stack $x [expr {$k % 2 == 0 ? $out_y : $br_strap_y}] 1 3
        incr k
    }
}

# -----------------------------------------------------------------------------
# br
# -----------------------------------------------------------------------------

set x_rl_br [lindex $rl_br 0]
set x_br_last [lindex $msp_x end-[expr {$msp_ng % 2 == 0 ? 1 : 0}]]
track m3 $strap [expr {min($x_rl_br, [lindex $ms_x 1])}] $br_strap_y $x_br_last $br_strap_y
landing {*}$rl_br
stack {*}$rl_br 1 2
track m2 $strap {*}$rl_br $x_rl_br $br_strap_y
stack $x_rl_br $br_strap_y 2 3

# CL top plate comes down below CL
set x_cl_br [expr {[lindex $cl 2] - $inset}]
stack $x_cl_br $br_y 2 6
track m2 $strap $x_cl_br $br_y $x_rl_br $br_y
rect m6 [expr {$x_cl_br - $top_pad / 2}] $br_y [expr {$x_cl_br + $top_pad / 2}] [expr {[lindex $cl 1] + 1.3}]

# -----------------------------------------------------------------------------
# rangeb
# -----------------------------------------------------------------------------

# the M3 climbs in the gap next to MS, clear of the gate contacts of the
# inverter, and lands on the end of the gate bar away from the br wire
lassign $mdp_x - x_mdp_drain
lassign $mdn_x x_mdn_source x_mdn_drain
set x_climb [between [lindex $mdn 2] [lindex $ms 0]]
set ends [list [between {*}[lrange $ms_x 0 1]] [between {*}[lrange $ms_x end-1 end]]]
set x_ms_gate [lindex $ends [expr {abs([lindex $ends 1] - $x_rl_br) > abs([lindex $ends 0] - $x_rl_br)}]]
set channel_y [expr {$row_top + $channel / 2}]
stack $x_mdp_drain $yc 1 2
stack $x_mdn_drain $yc 1 2
track m2 $strap $x_mdp_drain $yc $x_climb $yc
stack $x_climb $yc 2 3
landing $x_ms_gate $ms_gate_top
stack $x_ms_gate $ms_gate_top 1 3
track m3 $strap $x_climb $yc $x_climb $channel_y
track m3 $strap $x_climb $channel_y $x_ms_gate $channel_y
track m3 $strap $x_ms_gate $channel_y $x_ms_gate $ms_gate_top

# -----------------------------------------------------------------------------
# range
# -----------------------------------------------------------------------------

set range_y [expr {$row_bottom - 1.4}]
set x_msp_gate [between [lindex $msp_x 0] [lindex $msp_x 1]]
set x_mdp_gate [between {*}$mdp_x]
set x_mdn_gate [between {*}$mdn_x]
foreach {x y} [list $x_mdp_gate $mdp_gate_bottom $x_mdn_gate $mdn_gate_bottom $x_msp_gate $msp_gate_bottom] {
    landing $x $y
    stack $x $y 1 3
    track m3 $strap $x $y $x $range_y
}
track m3 $strap $x_mdp_gate $range_y $x_msp_gate $range_y
landing $x_mdp_gate $mdp_gate_top
landing $x_mdn_gate $mdn_gate_top

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

# sources to their guard rings
lassign [ring MDP] px1 py1 px2 py2
lassign [ring MDN] nx1 ny1 nx2 ny2
lassign [ring MS] sx1 sy1 sx2 sy2
lassign [ring MSP] qx1 qy1 qx2 qy2
lassign [ring RL] lx1 ly1 lx2 ly2
lassign [ring RF] fx1 fy1 fx2 fy2
foreach {x drain x1 x2} [list [lindex $mdp_x 0] $x_mdp_drain $px1 $px2 $x_mdn_source $x_mdn_drain $nx1 $nx2] {
    track m1 0.26 $x $yc [expr {$x < $drain ? $x1 : $x2}] $yc
}

# vss rings joined
track m1 0.3 $nx2 $yc $sx1 $yc
set x_vss [expr {max($lx1, $sx1) + 0.2}]
track m1 0.3 $x_vss $sy2 $x_vss $ly1
set vss_y [between [expr {max($ly1, $fy1)}] [expr {min($ly2, $fy2)}]]
track m1 0.3 $lx2 $vss_y $fx1 $vss_y

# vdd rail below the row
set vdd_y [expr {$row_bottom - 0.6}]
foreach {x y} [list $px1 $py1 $qx2 $qy1] {
    track m1 0.3 $x $y $x $y
    stack $x $y 1 2
    track m2 $strap $x $y $x $vdd_y
}
track m2 $strap $px1 $vdd_y $qx2 $vdd_y

# -----------------------------------------------------------------------------
# Ports and output
# -----------------------------------------------------------------------------

terminal vdd   metal2 $px1                $vdd_y   $px1                $vdd_y   1
terminal vss   metal1 $sx1                $yc      $sx1                $yc      2
terminal in    metal3 [lindex $rl_in 0]   $in_y    [lindex $rl_in 0]   $in_y    3
terminal out   metal2 $x_out              $yc      $x_out              $yc      4
terminal range metal3 $x_mdp_gate         $range_y $x_mdp_gate         $range_y 5

write_gds feedback
quit -noprompt
