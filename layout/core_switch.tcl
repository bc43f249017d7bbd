# Pump core switch cells

namespace eval core_switch {
    namespace path ::paint
    namespace export mamcp_core_cts_draw mamcp_core_keep_draw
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

# Draw the charge-transfer switch
proc core_switch::mamcp_core_cts_draw {} {
    enter mamcp_core_cts

    # Place switch, keeper and boost capacitor
    set xs_x 11.0
    set xs_y 8.1
    set xr_x 21.5
    set xr_y 6.7
    device sky130_fd_pr__pfet_g5v0d10v5 xs $xs_x $xs_y 0 \
        w 5 l 0.5 nf 20 guard 0 botc 0
    device sky130_fd_pr__pfet_g5v0d10v5 xr $xr_x $xr_y 0 \
        w 7 l 0.5 nf 2 guard 0 topc 0

    # Mirror the capacitor so that its top plate faces the gate via stack
    device sky130_fd_pr__cap_mim_m3_1 xcb 9.8 8.875 h w 17 l 17

    # Draw the well on TO with its n-tap ring
    rect nwell 1.6 1.6 23.75 12.25
    ring mvnsubdiff mvnsubdiffcont 1.93 1.93 23.41 11.91

    # Draw the substrate ring on VSS
    ring mvpsubdiff mvpsubdiffcont 0 0 25.25 13.75

    # Strap FROM on even and TO on odd switch fingers
    rect metal2 2.95 5.5 19.05 7.95
    rect metal2 3.6 8.25 22.6 10.3
    for {set j 0} {$j <= 20} {incr j} {
        set x [expr {$xs_x - 7.9 + 0.79 * $j}]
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
    rect metal2 22.2 6.3 25.25 10.3
    rect via1 23.0 6.4 23.41 10.2

    # Join the switch gates to the keeper drain
    rect metal1 3.265 10.625 [expr {$xr_x + 0.115}] 10.855
    rect metal1 [expr {$xr_x - 0.115}] 10.3 [expr {$xr_x + 0.115}] 10.855

    # Lift GATE to the capacitor top plate
    # The stack's metal3 stays 1.34 um clear of the MIM (capm.11), so it sits past the pin.
    stack 20.6 10.54 21.4 11.34
    rect metal4 18.5 10.54 21.4 11.34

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
    pin TO metal2 22.2 6.3 25.25 10.3
    rect metal4 19.5 10.5 20.5 17.75
    pin GATE metal4 19.5 10.5 20.5 17.75
    pin LINE metal3 0 4.9 3.6 8.9
    pin KEEP metal2 [expr {$xr_x - 0.5}] 0 [expr {$xr_x + 0.5}] 3.175
    pin VSS metal2 6.0 0 10.0 4.0

    leave mamcp_core_cts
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

namespace import core_switch::mamcp_core_cts_draw core_switch::mamcp_core_keep_draw
