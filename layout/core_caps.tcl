# Pump core capacitor fields and VH doubler

namespace eval core_caps {
    namespace path ::paint
    # MIM unit outline from its metal3 corner, in um
    variable unit_width 31.86
    variable m3_half_height 15.2
    variable plate_left 0.395
    variable plate_right 30.005
    variable plate_half_height 14.805

    # Field pitch, leaving 1 um of metal3 between units and room for a metal4 bridge between rows
    variable pitch_x 33.0
    variable pitch_y 32.0
    variable bus_height 5.0
    variable bus_gap 1.0
}

# Place one 30 x 30 um MIM unit with its metal3 corner at (x, y)
proc core_caps::mim_unit {name x y {flip 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 30 l 30
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

# Return the x range of a unit's top plate
proc core_caps::plate_span {x} {
    variable plate_left
    variable plate_right
    return [list [expr {$x + $plate_left}] [expr {$x + $plate_right}]]
}

# Open a cell and clear whatever an earlier run left in it
proc core_caps::open_cell {cell} {
    load $cell -silent
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
}

# Save a cell with the generator cells it uses, then return to the caller's cell
proc core_caps::close_cell {cell previous} {
    writeall force $cell {*}[cellname list children $cell]
    if {$previous ni [list "" "(UNNAMED)" $cell]} {load $previous -silent}
}

proc core_caps::draw_fly {{units 22} {columns 4} {cell mamcp_core_fly}} {
    variable pitch_x
    variable pitch_y
    variable bus_height
    variable bus_gap
    variable unit_width
    variable m3_half_height
    variable plate_half_height
    set previous [cellname list self]
    open_cell $cell

    set row_base [expr {$bus_height + $bus_gap}]
    set unit_height [expr {2 * $m3_half_height}]
    set plate_inset [expr {$m3_half_height - $plate_half_height}]

    # Place units row by row from the pin edge
    for {set index 0} {$index < $units} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row_base + $row * $pitch_y}]
        mim_unit XC[expr {$index + 1}] $x $y

        # Fill bottom plate metal3 up to the next unit
        set has_right [expr {$column < $columns - 1 && $index + 1 < $units}]
        set x1 [expr {$has_right ? $x + $pitch_x : $x + $unit_width}]
        set y1 [expr {$index + $columns < $units ? $y + $pitch_y : $y + $unit_height}]
        rect metal3 $x $y $x1 $y1

        # Bridge the top plate to the unit below or to the bus
        lassign [plate_span $x] plate_x0 plate_x1
        set bridge_y0 [expr {$row == 0 ? $bus_height - 0.5 : $y - $pitch_y + $unit_height - $plate_inset - 0.5}]
        rect metal4 $plate_x0 $bridge_y0 $plate_x1 [expr {$y + $plate_inset + 0.5}]
    }

    # Draw the plate buses along the pin edge
    set bus_width [expr {($columns - 1) * $pitch_x + $unit_width}]
    rect metal3 0 0 $bus_width $row_base
    rect metal4 0 0 $bus_width $bus_height

    pin TOP metal4 0 0 $bus_width $bus_height
    pin BOTTOM metal3 0 0 $bus_width $bus_height

    close_cell $cell $previous
}

# Draw the rail capacitors, one row of four units a rail, every top plate on VSS
# Each row's bottom plate is its rail and leaves on the left edge, so the columns of top plates join on VSS alone.
proc core_caps::draw_decap {{rails {VIND VIN VH VH}} {cell mamcp_core_decap}} {
    variable pitch_x
    variable pitch_y
    variable bus_height
    variable bus_gap
    variable unit_width
    variable m3_half_height
    variable plate_half_height
    variable decap_exits
    set previous [cellname list self]
    open_cell $cell

    set columns 4
    set rows [llength $rails]
    set width [expr {($columns - 1) * $pitch_x + $unit_width}]
    set row_base [expr {$bus_height + $bus_gap}]
    set unit_height [expr {2 * $m3_half_height}]
    set plate_inset [expr {$m3_half_height - $plate_half_height}]

    # Place the units row by row, and join each row's bottom plates
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row_base + $row * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            mim_unit XC[lindex $rails $row]$row$column [expr {$column * $pitch_x}] $y
        }
        rect metal3 0 $y $width [expr {$y + $unit_height}]
    }

    # Join each column's top plates down to the VSS bus
    set top_row [expr {$row_base + ($rows - 1) * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        lassign [plate_span [expr {$column * $pitch_x}]] plate_x0 plate_x1
        rect metal4 $plate_x0 [expr {$bus_height - 0.5}] $plate_x1 [expr {$top_row + $plate_inset + 0.5}]
    }
    rect metal4 0 0 $width $bus_height

    # Label the pins, each rail at its row's left end
    set decap_exits {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row_base + $row * $pitch_y + 2.0}]
        pin [lindex $rails $row] metal3 0 $y 4 [expr {$y + 4}]
        lappend decap_exits [lindex $rails $row] $y
    }
    pin VSS metal4 0 0 $width $bus_height

    close_cell $cell $previous
}

# Place a MOS generator cell centred on (x, y)
proc core_caps::mos {name device x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args viagl 100 viagr 100
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) * 0.0025}]
    set dy [expr {$y - ($y0 + $y1) * 0.0025}]
    if {$dx != 0} {move right [format %.3fum $dx]}
    if {$dy != 0} {move up [format %.3fum $dy]}
    select clear
}

namespace eval core_caps {
    # Device outlines in um: stripe inner and outer edge, stripe half length,
    # gate pad half width and bottom edge, guard-ring metal1 inner edge and half length
    variable outline
    array set outline {
        p16 {0.205 0.435 8.0 0.155 8.205 0.775 8.805}
        nv16 {0.48 0.71 8.0 0.43 8.16 1.15 8.94}
        nv4 {0.48 0.71 2.0 0.43 2.16 1.15 2.94}
        p1  {0.53 0.76 0.5 0.48 0.705 1.1 1.305}
    }

    # Doubler floor plan in um
    variable doubler_width 130.86
    variable device_y 31.5
    variable ring_top 52.5
    variable field_base 57.0
    # five rows of two units a side, ten 30 um units on each of X and Y
    variable pump_rows 5
    variable bus_vin {7 11}
    variable bus_vh {17 21}
    variable track_plate {5 6}
    variable track_own {43 45}
    variable track_other {46.5 48.5}
}

# Paint in the doubler's left-half coordinates, mirrored onto the right half
proc core_caps::half_rect {side layer x0 y0 x1 y1} {
    variable doubler_width
    if {$side eq "right"} {
        lassign [list [expr {$doubler_width - $x1}] [expr {$doubler_width - $x0}]] x0 x1
    }
    rect $layer $x0 $y0 $x1 $y1
}

# Return a device's stripe span on the outer or inner side of its centre
proc core_caps::stripe_span {kind x edge} {
    variable outline
    lassign $outline($kind) inner outer
    # Widen each stripe away from the gate so that a via1 fits
    set outer [expr {$outer + 0.14}]
    if {$edge eq "outer"} {
        return [list [expr {$x - $outer}] [expr {$x - $inner}]]
    }
    return [list [expr {$x + $inner}] [expr {$x + $outer}]]
}

# Run a stripe on metal2 from the device to a metal3 bus or track, ending in a via2
proc core_caps::stripe_exit {side kind x y edge target_y0 target_y1} {
    variable outline
    lassign $outline($kind) inner outer length
    lassign [stripe_span $kind $x $edge] x0 x1
    set stripe_y0 [expr {$y - $length}]
    set stripe_y1 [expr {$y + $length}]
    half_rect $side metal1 $x0 $stripe_y0 $x1 $stripe_y1
    half_rect $side via1 [expr {$x0 + 0.055}] [expr {$stripe_y0 + 0.1}] [expr {$x1 - 0.055}] [expr {$stripe_y1 - 0.1}]
    set wire_y0 [expr {min($stripe_y0, $target_y0)}]
    set wire_y1 [expr {max($stripe_y1, $target_y1)}]
    half_rect $side metal2 $x0 $wire_y0 $x1 $wire_y1
    half_rect $side via2 [expr {$x0 + 0.045}] [expr {$target_y0 + 0.2}] [expr {$x1 - 0.045}] [expr {$target_y1 - 0.2}]
}

# Run a guard-ring side on metal2 to a bus or ring, through via2 or via1 at the far end
proc core_caps::ring_exit {side kind x y edge target_y0 target_y1 via} {
    variable outline
    lassign $outline($kind) inner outer length pad_half pad_y ring_inner ring_length
    set ring_outer [expr {$ring_inner + 0.37}]
    if {$edge eq "outer"} {
        set x0 [expr {$x - $ring_outer}]
        set x1 [expr {$x - $ring_inner}]
    } else {
        set x0 [expr {$x + $ring_inner}]
        set x1 [expr {$x + $ring_outer}]
    }
    set ring_y0 [expr {$y - $ring_length}]
    set ring_y1 [expr {$y + $ring_length}]
    half_rect $side metal1 $x0 $ring_y0 $x1 $ring_y1
    half_rect $side via1 [expr {$x0 + 0.055}] [expr {$ring_y0 + 0.2}] [expr {$x1 - 0.055}] [expr {$ring_y1 - 0.2}]
    half_rect $side metal2 $x0 [expr {min($ring_y0, $target_y0)}] $x1 [expr {max($ring_y1, $target_y1)}]
    half_rect $side $via [expr {$x0 + 0.045}] [expr {$target_y0 + 0.2}] [expr {$x1 - 0.045}] [expr {$target_y1 - 0.2}]
}

# Run a gate on metal1 from its top or bottom pad to a track, with via1 and optionally via2
proc core_caps::gate_exit {side kind x y end target_y0 target_y1 offset {via2 1}} {
    variable outline
    lassign $outline($kind) inner outer length pad_half pad_y
    if {$end eq "top"} {
        set wire_y0 [expr {$y + $pad_y}]
        set wire_y1 $target_y1
    } else {
        set wire_y0 $target_y0
        set wire_y1 [expr {$y - $pad_y}]
    }
    half_rect $side metal1 [expr {$x - $pad_half}] $wire_y0 [expr {$x + $pad_half}] $wire_y1

    # Grow the unused pad, which alone is under the metal1 minimum area
    if {$end eq "top"} {
        set spare_y0 [expr {$y - $pad_y - 0.4}]
        set spare_y1 [expr {$y - $pad_y}]
    } else {
        set spare_y0 [expr {$y + $pad_y}]
        set spare_y1 [expr {$y + $pad_y + 0.4}]
    }
    half_rect $side metal1 [expr {$x - $pad_half}] $spare_y0 [expr {$x + $pad_half}] $spare_y1
    set via_x [expr {$x + $offset}]
    half_rect $side metal1 [expr {min($via_x - 0.3, $x - $pad_half)}] $target_y0 \
        [expr {max($via_x + 0.3, $x + $pad_half)}] $target_y1
    half_rect $side metal2 [expr {$via_x - 0.3}] $target_y0 [expr {$via_x + 0.3}] $target_y1
    half_rect $side via1 [expr {$via_x - 0.13}] [expr {$target_y0 + 0.2}] [expr {$via_x + 0.13}] [expr {$target_y1 - 0.2}]
    if {$via2} {
        half_rect $side via2 [expr {$via_x - 0.14}] [expr {$target_y0 + 0.2}] [expr {$via_x + 0.14}] [expr {$target_y1 - 0.2}]
    }
}

# Draw one half of the doubler, the left half with X and BX
proc core_caps::doubler_half {side} {
    variable doubler_width
    variable device_y
    variable ring_top
    variable field_base
    variable pump_rows
    variable bus_vin
    variable bus_vh
    variable track_plate
    variable track_own
    variable track_other
    variable pitch_x
    variable pitch_y
    variable unit_width
    variable plate_left
    variable plate_right

    if {$side eq "left"} {
        lassign {X BX CX XNA XPA} node plate cap native pull_up
        set flip 0
    } else {
        lassign {Y BY CY XNB XPB} node plate cap native pull_up
        set flip 1
    }

    # Place the cross-coupled pair, the pull-up nearest the axis
    set y $device_y
    mos $native sky130_fd_pr__nfet_05v0_nvt [half_x $side 24] $y w 16 l 0.9
    mos $pull_up sky130_fd_pr__pfet_01v8_lvt [half_x $side 40] $y w 16 l 0.35

    # Give each node its own track, so the two crossings stack rather than mirror
    lassign $bus_vin vin0 vin1
    lassign $bus_vh vh0 vh1
    lassign $track_plate plate0 plate1
    if {$side eq "left"} {
        lassign $track_own own0 own1
        lassign $track_other other0 other1
    } else {
        lassign $track_other own0 own1
        lassign $track_own other0 other1
    }

    # Wire the cross-coupled pair
    stripe_exit $side nv16 24 $y outer $vin0 $vin1
    stripe_exit $side nv16 24 $y inner $own0 $own1
    gate_exit $side nv16 24 $y top $other0 $other1 0
    ring_exit $side nv16 24 $y outer [expr {$ring_top - 1}] $ring_top via1
    stripe_exit $side p16 40 $y outer $own0 $own1
    stripe_exit $side p16 40 $y inner $vh0 $vh1
    gate_exit $side p16 40 $y top $other0 $other1 0.7
    ring_exit $side p16 40 $y outer $vh0 $vh1 via2
    half_rect $side metal3 17 $own0 [expr {$doubler_width - 22.86}] $own1

    # Place the pump capacitor block above the empty bottom row and bridge every top plate upward
    set block_base [expr {$field_base + $pitch_y}]
    set top_row [expr {$block_base + ($pump_rows - 1) * $pitch_y}]
    set index 0
    for {set row 0} {$row < $pump_rows} {incr row} {
        set y [expr {$block_base + $row * $pitch_y}]
        foreach column {0 1} {
            set x [expr {$column * $pitch_x}]
            mim_unit ${cap}[incr index] [unit_x $side $x] $y $flip
            half_rect $side metal4 [expr {$x + $plate_left}] [expr {$y + 29.505}] \
                [expr {$x + $plate_right}] [expr {$y + $pitch_y + 0.895}]
        }
    }

    # Collect the top row's bridges
    set outer0 $plate_left
    set inner1 [expr {$pitch_x + $plate_right}]
    half_rect $side metal4 $outer0 [expr {$top_row + $pitch_y - 1.1}] $inner1 [expr {$top_row + $pitch_y + 1.9}]

    # Drop the top plates through the empty outer slot onto the node track
    half_rect $side metal4 18 $own0 23 [expr {$block_base + 0.895}]
    half_rect $side via3 18.2 [expr {$own0 + 0.2}] 22.8 [expr {$own1 - 0.2}]

    # Join the bottom plates and bring them down the same slot to the plate pin on the outer edge
    set inner_right [expr {$pitch_x + $unit_width}]
    half_rect $side metal3 0 $block_base $inner_right [expr {$top_row + 30.4}]
    half_rect $side metal3 0 $field_base $unit_width $block_base
    half_rect $side metal3 4 41 14 [expr {$field_base + 0.5}]
    half_rect $side metal3 0 41 14 45

    # Label the inner nets
    box [format %.3fum [half_x $side 9]] 43um [format %.3fum [half_x $side 9]] 43um
    label $plate FreeSans 1um 0 0 0 c metal3
    box [format %.3fum [half_x $side 20.5]] 50um [format %.3fum [half_x $side 20.5]] 50um
    label $node FreeSans 1um 0 0 0 c metal4
}

# Return an x position in left-half coordinates, mirrored for the right half
proc core_caps::half_x {side x} {
    variable doubler_width
    if {$side eq "right"} {return [expr {$doubler_width - $x}]}
    return $x
}

# Return the metal3 corner of a unit slot, mirrored for the right half
proc core_caps::unit_x {side x} {
    variable unit_width
    if {$side eq "right"} {return [expr {[half_x $side $x] - $unit_width}]}
    return $x
}

# Draw the grounded tap ring around the devices
proc core_caps::substrate_ring {x0 y0 x1 y1 width} {
    foreach {a0 b0 a1 b1} [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1] {
        rect metal1 $a0 $b0 $a1 $b1
    }
    set inner0 [expr {$x0 + 0.2}]
    set inner1 [expr {$x1 - 0.2}]
    set low [expr {$y0 + 0.2}]
    set high [expr {$y1 - 0.2}]
    foreach {a0 b0 a1 b1} [list \
        $inner0 $low $inner1 [expr {$low + 0.6}] \
        $inner0 [expr {$high - 0.6}] $inner1 $high \
        $inner0 $low [expr {$inner0 + 0.6}] $high \
        [expr {$inner1 - 0.6}] $low $inner1 $high] {
        rect psubdiff $a0 $b0 $a1 $b1
        rect locali $a0 $b0 $a1 $b1
        set c0 [expr {$a0 + 0.215}]
        set d0 [expr {$b0 + 0.215}]
        set c1 [expr {$a1 - 0.215}]
        set d1 [expr {$b1 - 0.215}]
        rect psubdiffcont $c0 $d0 $c1 $d1
        rect viali $c0 $d0 $c1 $d1
    }
}

proc core_caps::draw_doubler {{cell mamcp_core_doubler}} {
    variable doubler_width
    variable ring_top
    variable bus_vin
    variable bus_vh
    set previous [cellname list self]
    open_cell $cell
    set width $doubler_width

    # Draw both halves as mirror images
    doubler_half left
    doubler_half right

    # Ring the devices with substrate ties and double its bottom side on metal2
    substrate_ring 0 0 $width $ring_top 1.0
    rect metal1 0 0 $width 4
    rect metal2 0 0 $width 4
    rect via1 0.3 0.3 [expr {$width - 0.3}] 3.7

    # Run the supply buses across the cell
    foreach bus [list $bus_vin $bus_vh] {
        rect metal3 0 [lindex $bus 0] $width [lindex $bus 1]
    }

    # Label the pins
    pin VIN metal3 0 [lindex $bus_vin 0] $width [lindex $bus_vin 1]
    pin VSS metal2 0 0 $width 4
    pin BX metal3 0 41 2 45
    pin BY metal3 [expr {$width - 2}] 41 $width 45
    pin VH metal3 0 [lindex $bus_vh 0] $width [lindex $bus_vh 1]
    close_cell $cell $previous
}
