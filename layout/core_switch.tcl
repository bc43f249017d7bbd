# Pump core switch cells

namespace eval core_switch {
    namespace path ::paint
    namespace export mamcp_core_cts_draw mamcp_core_keep_draw mamcp_core_keep4_draw
}

# Place a kit device with its origin at (x, y) um
proc core_switch::device {device name x y orient args} {
    variable generated

    # Reuse a device cell drawn earlier in the session rather than redraw it
    set key [list $device {*}$args]
    if {[info exists generated($key)] && [cellname list exists $generated($key)] ne "0"} {
        set def $generated($key)
    } else {
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name {*}$args
        set def [instance list celldef $name]
        select cell $name
        delete
        set generated($key) $def
    }
    box 0um 0um 0um 0um
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
    variable devices
    lappend devices $def
}

# Draw a tap ring of width 0.41 um whose outer edge is (x1, y1) to (x2, y2)
proc core_switch::ring {diff cont x1 y1 x2 y2} {
    set w 0.41
    foreach layer [list $diff locali metal1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
        rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
        rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
    }

    # Stop the side cuts short of the corners
    foreach layer [list $cont viali] {
        rect $layer [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
        rect $layer [expr {$x1 + 0.12}] [expr {$y2 - 0.29}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        rect $layer [expr {$x1 + 0.12}] [expr {$y1 + 0.5}] [expr {$x1 + 0.29}] [expr {$y2 - 0.5}]
        rect $layer [expr {$x2 - 0.29}] [expr {$y1 + 0.5}] [expr {$x2 - 0.12}] [expr {$y2 - 0.5}]
    }
}

# Stack vias from metal1 up to metal4 over one pad
proc core_switch::stack {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set inset 0.1
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Drop a via1 onto a finger's metal1 strip
proc core_switch::finger_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Remember the caller's cell and box
proc core_switch::enter {cell} {
    variable devices {}
    variable caller [cellname list window]
    variable saveunits [units]
    units internal
    variable savebox [box values]
    load $cell
    select top cell
    select area
    delete
    select clear
}

# Save the cell and return to the caller's
proc core_switch::leave {cell} {
    variable caller
    variable savebox
    variable saveunits
    variable devices

    # Write the device cells beside the cell so that its .mag reloads
    writeall force {*}[lsort -unique $devices]
    save $cell
    if {$caller ne "" && $caller ne $cell} {
        load $caller
    }
    units internal
    box values {*}$savebox
    units {*}$saveunits
}

# Draw a charge-transfer switch of nf 5 um fingers with its boost capacitor
# The output switch's larger capacitor pushes the gate stack, the keeper and the well to the right by shift.
proc core_switch::mamcp_core_cts_draw {{cell mamcp_core_cts} {nf 10} {cap 17} {shift 0}} {
    enter $cell

    # Place switch, keeper and boost capacitor
    set first 3.1
    set last [expr {$first + 0.79 * $nf}]
    set xs_x [expr {($first + $last) / 2.0}]
    set xs_y 8.1
    set xr_x [expr {21.5 + $shift}]
    set xr_y 6.7
    set right [expr {25.25 + $shift}]
    device sky130_fd_pr__pfet_g5v0d10v5 xs $xs_x $xs_y 0 \
        w 5 l 0.5 nf $nf guard 0 botc 0
    device sky130_fd_pr__pfet_g5v0d10v5 xr $xr_x $xr_y 0 \
        w 7 l 0.5 nf 2 guard 0 topc 0

    # Mirror the capacitor so that its top plate faces the gate via stack
    set cap_x [expr {$cap / 2.0 + 1.3}]
    set cap_y [expr {max(8.875, $cap / 2.0 + 0.375)}]
    device sky130_fd_pr__cap_mim_m3_1 xcb $cap_x $cap_y h w $cap l $cap

    # Draw the well on TO with its n-tap ring
    rect nwell 1.6 1.6 [expr {$right - 1.5}] 12.25
    ring mvnsubdiff mvnsubdiffcont 1.93 1.93 [expr {$right - 1.84}] 11.91

    # Draw the substrate ring on VSS
    ring mvpsubdiff mvpsubdiffcont 0 0 $right 13.75

    # Strap FROM on even and TO on odd switch fingers
    rect metal2 2.95 5.5 [expr {$last + 0.15}] 7.95
    rect metal2 3.6 8.25 [expr {$xr_x + 1.1}] 10.3
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$first + 0.79 * $j}]
        if {$j % 2 == 0} {
            finger_via $x 5.55 7.9
        } else {
            finger_via $x 8.3 10.25
        }
    }

    # Tie the keeper source and the n-tap ring to TO
    foreach x [list [expr {$xr_x - 0.79}] [expr {$xr_x + 0.79}]] {
        finger_via $x 8.3 10.25
    }
    rect metal2 [expr {$right - 3.05}] 6.3 $right 10.3
    rect via1 [expr {$right - 2.25}] 6.4 [expr {$right - 1.84}] 10.2

    # Join the switch gates to the keeper drain
    rect metal1 3.265 10.625 [expr {$xr_x + 0.115}] 10.855
    rect metal1 [expr {$xr_x - 0.115}] 10.3 [expr {$xr_x + 0.115}] 10.855

    # Lift GATE to the capacitor top plate
    # The stack's metal3 stays 1.34 um clear of the MIM (capm.11), so it sits past the pin.
    stack [expr {$xr_x - 0.9}] 10.54 [expr {$xr_x - 0.1}] 11.34
    set plate_right [expr {$cap_x + $cap / 2.0 + 0.535}]
    rect metal4 [expr {$plate_right - 0.335}] 10.54 [expr {$xr_x - 0.1}] 11.34

    # Join the keeper gates and bring KEEP down
    rect metal1 [expr {$xr_x - 0.625}] 2.8 [expr {$xr_x + 0.625}] 3.175
    rect metal2 [expr {$xr_x - 0.5}] 0 [expr {$xr_x + 0.5}] 3.175
    rect via1 [expr {$xr_x - 0.3}] 2.84 [expr {$xr_x + 0.3}] 3.135

    # Extend the capacitor bottom plate to the edge
    rect metal3 0 4.9 3.6 8.9

    # Draw the FROM exit and the VSS pad
    rect metal2 0 3.95 3.0 7.95
    rect metal2 6.0 0 10.0 4.0
    rect via1 6.1 0.075 9.9 0.335

    # Label the ports
    pin FROM metal2 0 3.95 3.0 7.95
    pin TO metal2 [expr {$right - 3.05}] 6.3 $right 10.3
    rect metal4 [expr {$xr_x - 1.4}] 10.54 [expr {$xr_x - 0.4}] 17.75
    pin GATE metal4 [expr {$xr_x - 1.4}] 10.54 [expr {$xr_x - 0.4}] 17.75
    pin LINE metal3 0 4.9 3.6 8.9
    pin KEEP metal2 [expr {$xr_x - 0.5}] 0 [expr {$xr_x + 0.5}] 3.175
    pin VSS metal2 6.0 0 10.0 4.0

    leave $cell
}

# Draw the keeper-phase clamps and capacitors
proc core_switch::mamcp_core_keep_draw {} {
    enter mamcp_core_keep

    # Place the two clamps in the device row
    set dq_x 3.38
    set rq_x 12.3
    set row_y 3.7
    device sky130_fd_pr__pfet_g5v0d10v5 xdq1 $dq_x $row_y 0 \
        w 1 l 0.5 guard 0 botc 0
    device sky130_fd_pr__nfet_05v0_nvt xrq3 $rq_x $row_y 0 \
        w 1 l 0.9 guard 0 topc 0

    # Stack the capacitors over the row on one bottom plate, XCQ3 below
    device sky130_fd_pr__cap_mim_m3_1 xcq3 6.93 6.35 h w 12 l 12
    device sky130_fd_pr__cap_mim_m3_1 xcq1 6.93 21.85 h w 12 l 12

    # Draw the well on VIN with its n-tap ring
    rect nwell 1.6 1.6 5.2 5.75
    ring mvnsubdiff mvnsubdiffcont 1.93 1.93 4.83 5.41

    # Draw the substrate ring on VSS
    ring mvpsubdiff mvpsubdiffcont 0 0 20.72 7.25

    # Tie the XDQ1 gate and source to VSS
    rect metal1 [expr {$dq_x - 0.51}] 3.9 [expr {$dq_x - 0.08}] 4.455
    rect via1 [expr {$dq_x - 0.48}] 3.95 [expr {$dq_x - 0.11}] 4.4
    rect metal2 0 2.7 3.3 6.7
    rect via1 0 2.8 0.41 6.6

    # Run Q1 under XCQ3 and up between the capacitors
    # The gap between the capacitors is wide enough for the stack's metal3 to clear both by 1.34 um (capm.11).
    finger_via [expr {$dq_x + 0.395}] 3.1 3.95
    rect metal2 3.6 3.07 4.2 14.5
    stack 3.6 13.7 4.4 14.5
    rect metal4 3.6 13.7 4.4 16.5

    # Tie the XRQ3 source to the n-tap ring
    rect metal1 4.5 3.55 [expr {$rq_x - 0.48}] 4.05

    # Run Q3 up the right of both capacitors
    finger_via [expr {$rq_x + 0.595}] 3.4 4.3
    rect metal2 12.5 3.37 15.9 4.33
    stack 15.1 3.45 15.9 4.25
    rect metal4 15.1 3.45 17.1 29.3
    rect metal4 13.2 5.0 15.1 7.0

    # Bring GL2 down from the XRQ3 gate
    rect metal1 [expr {$rq_x - 0.4}] 2.7 [expr {$rq_x + 0.4}] 3.195
    rect via1 [expr {$rq_x - 0.3}] 2.75 [expr {$rq_x + 0.3}] 3.15
    rect metal2 [expr {$rq_x - 0.5}] 0 [expr {$rq_x + 0.5}] 3.195

    # Bring VIN down from the n-tap ring
    rect metal2 1.2 0 5.2 2.34
    rect via1 2.1 2.0 4.7 2.27

    # Join the bottom plates on the left edge
    rect metal3 0 11.75 1.0 15.75

    # Extend the top plates to the edge
    rect metal4 2.43 27.3 6.43 29.3
    rect metal4 13.29 28.1 17.29 29.3

    # Label the ports
    pin Q1 metal4 2.43 28.1 6.43 29.3
    pin Q3 metal4 13.29 28.1 17.29 29.3
    pin GH2 metal3 0 11.75 1.0 15.75
    pin GL2 metal2 [expr {$rq_x - 0.5}] 0 [expr {$rq_x + 0.5}] 3.195
    pin VIN metal2 1.2 0 5.2 2.34
    pin VSS metal2 0 2.7 3.3 6.7

    leave mamcp_core_keep
}

# Draw the S4 keeper phase, a cross-coupled pair on VOUT with its coupling capacitors
proc core_switch::mamcp_core_keep4_draw {} {
    enter mamcp_core_keep4

    # Place the cross-coupled pair, gates on opposite sides so that the two links do not cross
    set y0 4.4
    set qa 3.4
    set qb 6.9
    device sky130_fd_pr__pfet_g5v0d10v5 xpq4 $qa $y0 0 w 1 l 0.5 guard 0 botc 0
    device sky130_fd_pr__pfet_g5v0d10v5 xpr4 $qb [expr {$y0 - 0.36}] 0 w 1 l 0.5 guard 0 topc 0

    # Draw the well on VOUT with its n-tap ring, and the substrate ring on VSS
    rect nwell 1.6 1.6 8.7 7.35
    ring mvnsubdiff mvnsubdiffcont 1.93 1.93 8.37 7.01
    ring mvpsubdiff mvpsubdiffcont 0 0 10.3 8.95

    # Tie the outer sources to the n-tap ring
    rect metal1 2.34 [expr {$y0 - 0.4}] [expr {$qa - 0.28}] [expr {$y0 - 0.1}]
    rect metal1 [expr {$qb + 0.28}] [expr {$y0 - 0.4}] 7.96 [expr {$y0 - 0.1}]

    # Link Q4, XPQ4's drain, under the pair to XPR4's lower gate pad
    rect metal1 [expr {$qa + 0.28}] [expr {$y0 - 1.45}] [expr {$qa + 0.51}] [expr {$y0 - 0.68}]
    rect metal1 [expr {$qa + 0.28}] [expr {$y0 - 1.45}] [expr {$qb + 0.23}] [expr {$y0 - 1.2}]
    rect metal1 [expr {$qb - 0.23}] [expr {$y0 - 1.45}] [expr {$qb + 0.23}] [expr {$y0 - 0.885}]

    # Link R4, XPR4's drain, over the pair to XPQ4's upper gate pad
    rect metal1 [expr {$qb - 0.51}] [expr {$y0 + 0.32}] [expr {$qb - 0.28}] [expr {$y0 + 1.2}]
    rect metal1 [expr {$qa - 0.23}] [expr {$y0 + 0.95}] [expr {$qb - 0.28}] [expr {$y0 + 1.2}]
    rect metal1 [expr {$qa - 0.23}] [expr {$y0 + 0.525}] [expr {$qa + 0.23}] [expr {$y0 + 1.2}]

    # Stack the capacitors beside and over the pair, XCR4 beside
    device sky130_fd_pr__cap_mim_m3_1 xcr4 19.5 5.2 0 w 10 l 10
    device sky130_fd_pr__cap_mim_m3_1 xcq4 11.13 22.2 0 w 20 l 20

    # Take Q4 down to the bottom edge and up to the XCQ4 top plate
    rect metal1 4.77 2.9 5.03 3.22
    rect via1 4.77 2.93 5.03 3.19
    rect metal2 4.7 0 5.1 10.4
    foreach layer {metal2 metal3 metal4} {rect $layer 4.5 9.6 5.3 10.4}
    rect via2 4.6 9.7 5.2 10.3
    rect via3 4.6 9.7 5.2 10.3
    rect metal4 4.5 9.6 5.3 13.0

    # Take R4 across to the XCR4 top plate
    rect metal1 6.2 5.3 6.46 5.65
    rect via1 6.2 5.35 6.46 5.61
    rect metal2 6.1 5.1 12.4 5.7
    foreach layer {metal2 metal3 metal4} {rect $layer 11.6 4.9 12.4 5.7}
    rect via2 11.7 5.0 12.3 5.6
    rect via3 11.7 5.0 12.3 5.6
    rect metal4 11.6 4.9 14.6 5.7

    # Bring VOUT down from the n-tap ring and VSS from the substrate ring
    rect metal1 7.4 1.93 8.0 2.34
    rect via1 7.57 2.0 7.83 2.26
    rect metal2 7.4 0 8.0 2.34
    rect metal2 0.5 0 3.5 1.5
    rect via1 0.6 0.075 3.4 0.335

    # Label the ports
    pin Q4 metal2 4.7 0 5.1 0.5
    pin VOUT metal2 7.4 0 8.0 0.5
    pin VSS metal2 0.5 0 3.5 1.5
    pin GH1 metal3 0 13.0 1.0 16.0
    pin GL1 metal3 24.43 1.0 25.43 4.0

    leave mamcp_core_keep4
}

namespace import core_switch::mamcp_core_cts_draw core_switch::mamcp_core_keep_draw core_switch::mamcp_core_keep4_draw
