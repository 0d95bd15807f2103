# =============================================================================
# primitives.tcl  Drawing primitives shared by the layout scripts
# =============================================================================
# Coordinates are in um (the kit's magicrc sets units microns) and every
# corner is snapped to the 5 nm grid.

# -----------------------------------------------------------------------------
# Geometry of the kit's MOS generator
# -----------------------------------------------------------------------------

# offsets from the guard-ring centre line, with guard 1 and no vias
set edge         0.51
set pitch_extra  0.38
set strip_bottom 0.66
set strip_top    0.52
set gate_bottom  0.37
set gate_top     0.81
set ring_top     1.18
set pad_half     0.13
set row_half     0.08

# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

proc on_grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# square of side 2 half centred on x y
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# straight wire between two centre points, ends half a width past them
proc track {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# vertical wire that stops exactly at both ends
proc bar {layer width x y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

# Via stack from Metal $from up to Metal $to at x y. Each metal gets a square
# of side $metal (TopMetal1 1.64 um) and each cut a square of side $cut
# (TopVia1 0.62 um). Metal1 gets no square unless $base is set, so a stack
# can land on a source or drain column as drawn by the generator.
proc stack {x y from to {metal 0.5} {cut 0.2} {base 0}} {
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1 && !$base} {
            continue
        }
        pad m$level $x $y [expr {($level == 6 ? 1.64 : $metal) / 2.0}]
    }
    for {set level $from} {$level < $to} {incr level} {
        pad via$level $x $y [expr {($level == 5 ? 0.62 : $cut) / 2.0}]
    }
}

# Via1 through the kit's own routine, which adds its enclosures
proc via1 {x y {direction vert}} {
    box values [on_grid [expr {$x - 0.1}]] [on_grid [expr {$y - 0.1}]] \
        [on_grid [expr {$x + 0.1}]] [on_grid [expr {$y + 0.1}]]
    # the routine measures the box in internal units
    set current [units]
    units internal
    sg13g2::via1_draw $direction
    units {*}$current
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# Label on paint of its own layer in the top cell; a number makes it a port.
# With half above zero a square of that half width is painted under it.
proc terminal {name layer x1 y1 x2 y2 {number 0} {half 0}} {
    if {$half > 0} {
        pad $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $half
    }
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    if {$number > 0} {
        port make $number
    }
}

# -----------------------------------------------------------------------------
# Devices from the kit's generators
# -----------------------------------------------------------------------------

# Instance of a generated device placed at x y; returns its outline
proc device {name type x y args} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    return [box values]
}

# moves a placed device so that its outline starts at x y
proc move_device {name x y} {
    select cell $name
    move to [on_grid $x] [on_grid $y]
    select cell $name
    return [box values]
}

# generated cell without an instance, and its half width and half height
# from a trial placement at the origin
proc device_cell {type args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    box values 0 0 0 0
    set use [getcell $cell child 0 0 parent 0 0]
    select cell $use
    lassign [box values] x1 y1 x2 y2
    delete
    select clear
    return [list $cell [expr {max(-$x1, $x2)}] [expr {max(-$y1, $y2)}]]
}

# instance of a generated cell centred on x y
proc place_cell {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
    select clear
}

# position of a label that the generator put in a device; findlabel leaves
# the box where it was when the label is missing
proc label_at {name label} {
    box values -1000 -1000 -1000 -1000
    findlabel $name/$label
    set at [lrange [box values] 0 1]
    if {[lindex $at 0] == -1000} {
        error "no label $label in $name"
    }
    return $at
}

# centre line of a generated guard ring
proc ring {name} {
    instance list abutment $name
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

proc write_gds {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
