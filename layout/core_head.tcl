# Pump core driver-rail header

namespace eval core_head {
    namespace path ::paint

    # gate doubler floor plan in um
    variable pair_width 24.0
    variable pair_y 18.0
    variable pair_top 29.0
    variable bus_runh {7 9}
    variable bus_hg {10 12}
    variable track_own {23 24}
    variable track_other {25.5 26.5}

    # chain drivers, widths per finger
    variable runh_stages {{1.5 1.5 1 VIN} {10 2 1 VIN 1}}
    variable clock_stages {{1.5 1.5 1 VIN} {6 2 1 VIND}}

    # gap between the parts of the row, and the height of the capacitor row
    variable gap 8.0
    variable cap_y 34.0
}

# Draw one half of the gate doubler, the left half with X
proc core_head::pair_half {side} {
    variable pair_y
    variable pair_top
    variable bus_runh
    variable bus_hg
    variable track_own
    variable track_other
    variable pair_width
    set core_caps::doubler_width $pair_width

    if {$side eq "left"} {
        lassign {XNX XPX} native pull_up
        lassign $track_own own0 own1
        lassign $track_other other0 other1
    } else {
        lassign {XNY XPY} native pull_up
        lassign $track_other own0 own1
        lassign $track_own other0 other1
    }
    lassign $bus_runh runh0 runh1
    lassign $bus_hg hg0 hg1
    set y $pair_y

    # Place the native pull-down and the PMOS pull-up
    core_caps::mos $native sky130_fd_pr__nfet_05v0_nvt [core_caps::half_x $side 4] $y w 4 l 0.9
    core_caps::mos $pull_up sky130_fd_pr__pfet_01v8_lvt [core_caps::half_x $side 9.5] $y w 1 l 1

    # Wire the native from RUNH to its node, gated by the other node
    core_caps::stripe_exit $side nv4 4 $y outer $runh0 $runh1
    core_caps::stripe_exit $side nv4 4 $y inner $own0 $own1
    core_caps::gate_exit $side nv4 4 $y top $other0 $other1 0
    core_caps::ring_exit $side nv4 4 $y outer [expr {$pair_top - 1}] $pair_top via1

    # Wire the PMOS from its node to HG, its well on HG
    core_caps::stripe_exit $side p1 9.5 $y outer $own0 $own1
    core_caps::stripe_exit $side p1 9.5 $y inner $hg0 $hg1
    core_caps::gate_exit $side p1 9.5 $y top $other0 $other1 0.9
    core_caps::ring_exit $side p1 9.5 $y outer $hg0 $hg1 via2

    # Run the node's own track across both halves
    core_caps::half_rect $side metal3 2.0 $own0 [expr {$pair_width - 2.0}] $own1
}

# Draw the gate doubler, two cross-coupled halves from RUNH onto HG
proc core_head::pair {{cell mamcp_core_hgate}} {
    variable pair_width
    variable pair_top
    variable bus_runh
    variable bus_hg
    variable track_own
    variable track_other
    set previous [cellname list self]
    core_caps::open_cell $cell

    pair_half left
    pair_half right

    # Ring the devices with substrate ties and double its bottom side on metal2
    core_caps::substrate_ring 0 0 $pair_width $pair_top 1.0
    rect metal1 0 0 $pair_width 4
    rect metal2 0 0 $pair_width 4
    rect via1 0.3 0.3 [expr {$pair_width - 0.3}] 3.7

    # Run the buses across the cell
    rect metal3 0 {*}[lindex $bus_runh 0] $pair_width [lindex $bus_runh 1]
    rect metal3 0 [lindex $bus_hg 0] $pair_width [lindex $bus_hg 1]

    pin VSS metal2 0 0 $pair_width 4
    pin RUNH metal3 0 [lindex $bus_runh 0] $pair_width [lindex $bus_runh 1]
    pin HG metal3 0 [lindex $bus_hg 0] $pair_width [lindex $bus_hg 1]
    pin X metal3 2.0 [lindex $track_own 0] 4.0 [lindex $track_own 1]
    pin Y metal3 [expr {$pair_width - 4.0}] [lindex $track_other 0] [expr {$pair_width - 2.0}] [lindex $track_other 1]
    core_caps::close_cell $cell $previous
    return [list 0 0 $pair_width $pair_top]
}

# Draw a native NMOS from VIN to the net source, 20 um a finger, gated by the net gate
proc core_head::native {{cell mamcp_core_hnat} {name XH} {fingers 60} {source VIND} {gate HG}} {
    set previous [cellname list self]
    pushbox
    core_drive::open_cell $cell

    # Place the device
    set n [core_drive::device $name nfet_05v0_nvt 20 0.9 $fingers viagb 100]
    set n [core_drive::place $n [expr {3.0 + [core_drive::width $n] / 2.0}] 5.0 bottom]
    set right [expr {[dict get $n x2] + 2.0}]
    set top [expr {[dict get $n y2] + 2.0}]
    set riser 1.5
    set left [expr {[core_drive::strip_first $n] - 0.2}]
    set far [expr {[core_drive::strip_last $n] + 0.2}]
    set cy [dict get $n cy]
    set low [core_drive::strip_low $n]
    set high [core_drive::strip_high $n]

    # Run the gate riser and bars
    lassign [core_drive::pad_row $n bottom] riser_low
    lassign [core_drive::pad_row $n top] _ riser_high
    rect metal1 [expr {$riser - 0.2}] $riser_low [expr {$riser + 0.2}] $riser_high
    core_drive::gate_bar $n top $riser
    core_drive::gate_bar $n bottom $riser

    # Take the sources onto the lower strap and the drains onto the VIN strap
    core_drive::strip_vias $n 0 [expr {$low + 0.05}] [expr {$cy - 0.25}]
    rect metal2 $left [expr {$low + 0.05}] $far [expr {$cy - 0.15}]
    core_drive::via2_area $left [expr {$low + 0.05}] $far [expr {$cy - 0.35}]
    rect metal3 $left [expr {$low + 0.05}] $right [expr {$cy - 0.25}]
    core_drive::strip_vias $n 1 [expr {$cy + 0.25}] [expr {$high - 0.05}]
    rect metal2 $left [expr {$cy + 0.15}] $far $high
    core_drive::via2_area $left [expr {$cy + 0.35}] $far $high
    rect metal3 0 [expr {$cy + 0.25}] $far 29.0
    core_drive::guard_tie $n

    # Draw the substrate ring with its wide bottom band
    core_drive::tap_ring 0 0 $right $top
    rect metal1 0 0 $right 4.0
    rect metal2 0 0 $right 4.0
    rect via1 0.2 0.2 [expr {$right - 0.2}] 3.8

    # Bring the gate onto the riser
    set gate_low [expr {$cy - 0.5}]
    set gate_high [expr {$cy + 0.5}]
    rect via1 [expr {$riser - 0.13}] [expr {$gate_low + 0.1}] [expr {$riser + 0.13}] [expr {$gate_high - 0.1}]

    variable native_pins
    set native_pins($cell,gate) [list 0 $gate_low [expr {$riser + 0.2}] $gate_high]
    set native_pins($cell,low) [list $left [expr {$low + 0.05}] $right [expr {$cy - 0.25}]]
    pin VIN metal3 0 [expr {$cy + 0.25}] $far 29.0
    pin $source metal3 {*}$native_pins($cell,low)
    pin $gate metal2 {*}$native_pins($cell,gate)
    pin VSS metal2 0 0 $right 4.0

    core_drive::finish $cell $previous
    return [list 0 0 [grid $right] [grid $top]]
}

# Place a MIM capacitor with its metal3 centred on (x, y)
proc core_head::capacitor {name size x y} {
    set x0 [expr {$x - $size / 2.0 - 0.93}]
    set y0 [expr {$y - $size / 2.0 - 0.2}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select clear
}

# Stack vias over a pad from one metal level to another
proc core_head::stack {low high x1 y1 x2 y2} {
    set cuts {via1 via2 via3}
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Draw the header: RUNH buffer, gate-pump clocks, gate doubler and the native, with the pump capacitors above
proc core_head::head {{cell mamcp_core_head}} {
    variable runh_stages
    variable clock_stages
    variable gap
    variable cap_y
    variable bus_runh
    variable bus_hg
    variable track_own
    variable track_other
    variable native_pins
    upvar #0 core_drive::pins pins

    # Draw the parts
    lassign [core_drive::driver mamcp_core_runh $runh_stages] _ _ runh_w
    lassign [core_drive::driver mamcp_core_clock $clock_stages] _ _ clock_w
    lassign [pair] _ _ pair_w
    lassign [native] _ _ native_w native_h

    set previous [cellname list self]
    core_drive::open_cell $cell

    # Place the parts in a row
    set x_runh 0.0
    set x_a [expr {$runh_w + $gap}]
    set x_b [expr {$x_a + $clock_w + $gap}]
    set x_pair [expr {$x_b + $clock_w + $gap}]
    set x_native [expr {$x_pair + $pair_w + $gap}]
    set right [expr {$x_native + $native_w}]
    place mamcp_core_runh runh $x_runh 0
    place mamcp_core_clock clock_a $x_a 0
    place mamcp_core_clock clock_b $x_b 0
    place mamcp_core_hgate pair $x_pair 0
    place mamcp_core_hnat native $x_native 0

    # Run VSS and VIN across the gaps
    rect metal2 0 0 $right 4.0
    rect metal3 0 26.8 $x_native 29.0

    # Take RUNH from the buffer to the clocks' pull-up rail and down to the doubler's bus
    lassign $pins(mamcp_core_runh,OUT) ox1 oy1 ox2 oy2
    set runh_x [expr {$runh_w + 0.5}]
    rect metal3 [expr {$x_runh + $ox1}] $oy1 [expr {$runh_x + 1.5}] $oy2
    rect metal3 $runh_x $oy1 [expr {$runh_x + 1.5}] 26.4
    rect metal3 $runh_x 24.4 [expr {$x_b + $clock_w + 1.5 + $gap / 2.0}] 26.4
    set down_x [expr {$x_b + $clock_w + $gap / 2.0}]
    rect metal3 [expr {$down_x - 1.5}] [lindex $bus_runh 0] [expr {$down_x + 1.5}] 26.4
    rect metal3 [expr {$down_x - 1.5}] {*}[lindex $bus_runh 0] $x_pair [lindex $bus_runh 1]

    # Take HG from the doubler's bus to the native's gate
    set hg_x [expr {$x_pair + $pair_w + 1.0}]
    rect metal3 $x_pair [lindex $bus_hg 0] [expr {$hg_x + 1.0}] [lindex $bus_hg 1]
    lassign $native_pins(mamcp_core_hnat,gate) gx1 gy1 gx2 gy2
    rect metal2 $hg_x [expr {$gy1 - 0.3}] [expr {$x_native + $gx2}] [expr {$gy2 + 0.3}]
    rect metal2 $hg_x [lindex $bus_hg 0] [expr {$hg_x + 1.0}] [expr {$gy2 + 0.3}]
    rect via2 [expr {$hg_x + 0.2}] [expr {[lindex $bus_hg 0] + 0.2}] [expr {$hg_x + 0.8}] [expr {[lindex $bus_hg 1] - 0.2}]

    # Bring the clock inputs out on metal4 pads in the gaps
    foreach {name x0} [list P1 $x_a P2 $x_b] {
        lassign $pins(mamcp_core_clock,IN) ix1 iy1 ix2 iy2
        rect metal2 [expr {$x0 - 3.5}] $iy1 [expr {$x0 + $ix2}] $iy2
        stack 2 4 [expr {$x0 - 3.5}] [expr {$iy1 - 0.2}] [expr {$x0 - 2.1}] [expr {$iy2 + 0.2}]
        pin $name metal4 [expr {$x0 - 3.5}] [expr {$iy1 - 0.2}] [expr {$x0 - 2.1}] [expr {$iy2 + 0.2}]
        set pad($name) [list [expr {$x0 - 3.5}] [expr {$x0 - 2.1}] [expr {$iy2 + 0.2}]]
    }

    # Place the capacitors in a row above the parts
    set cx_hold [expr {11.13}]
    set cx_x [expr {$x_b + 13.43 - 2.0}]
    set cx_y [expr {$x_pair + $pair_w + 13.43 - 6.0}]
    capacitor XHC 20 $cx_hold [expr {$cap_y + 10.2}]
    capacitor XCX 25 $cx_x [expr {$cap_y + 12.7}]
    capacitor XCY 25 $cx_y [expr {$cap_y + 12.7}]

    # Lift RUNH onto the hold capacitor's top plate
    stack 3 4 [expr {$runh_x + 0.3}] 20.0 [expr {$runh_x + 1.2}] 21.0
    rect metal4 [expr {$runh_x + 0.3}] 20.0 [expr {$runh_x + 1.2}] [expr {$cap_y + 2.0}]

    # Take the hold capacitor's bottom plate down to VSS
    set strip [expr {$cx_hold + 10.43}]
    rect metal4 $strip 0.5 [expr {$strip + 0.48}] [expr {$cap_y + 2.0}]
    stack 2 4 [expr {$strip - 0.3}] 0.5 [expr {$strip + 0.78}] 3.5

    # Take each clock output up to its capacitor's bottom plate over the rails
    foreach {x0 cap_x} [list $x_a $cx_x $x_b $cx_y] {
        lassign $pins(mamcp_core_clock,OUT) ox1 oy1 ox2 oy2
        set lift [expr {$x0 + $ox2 - 1.4}]
        stack 3 4 $lift $oy1 [expr {$lift + 1.0}] [expr {$oy1 + 1.0}]
        rect metal4 $lift $oy1 [expr {$lift + 1.0}] 31.3
        stack 3 4 $lift 30.3 [expr {$lift + 1.0}] 31.3
        set plate_left [expr {$cap_x - 13.43}]
        rect metal3 $lift 30.3 [expr {$plate_left + 1.0}] 31.3
        rect metal3 $plate_left 30.3 [expr {$plate_left + 1.0}] [expr {$cap_y + 0.5}]
    }

    # Lift X and Y from the doubler's tracks onto the top plates
    set x_lift [expr {$x_pair + 2.2}]
    stack 3 4 $x_lift [lindex $track_own 0] [expr {$x_lift + 0.8}] [lindex $track_own 1]
    rect metal4 $x_lift [lindex $track_own 0] [expr {$x_lift + 0.8}] [expr {$cap_y + 3.0}]
    set y_lift [expr {$x_pair + $pair_w - 3.0}]
    stack 3 4 $y_lift [lindex $track_other 0] [expr {$y_lift + 0.8}] [lindex $track_other 1]
    rect metal4 $y_lift [lindex $track_other 0] [expr {$y_lift + 0.8}] [expr {$cap_y + 3.0}]

    # Label the pins
    lassign $pins(mamcp_core_runh,IN) ix1 iy1 ix2 iy2
    pin RUN metal2 $ix1 $iy1 $ix2 $iy2
    pin VIN metal3 0 26.8 4.0 29.0
    pin VSS metal2 0 0 $right 4.0
    lassign $native_pins(mamcp_core_hnat,low) vx1 vy1 vx2 vy2
    pin VIND metal3 [expr {$right - 4.0}] $vy1 $right $vy2
    pin HG metal3 $x_pair [lindex $bus_hg 0] [expr {$x_pair + 2.0}] [lindex $bus_hg 1]

    variable head_pads
    variable hg_label
    variable vind_pin
    variable bbox
    array set head_pads [array get pad]
    set hg_label [list $x_pair [lindex $bus_hg 0] [expr {$x_pair + 2.0}] [lindex $bus_hg 1]]
    set vind_pin [list [expr {$right - 4.0}] $vy1 $right $vy2]
    set bbox [list 0 0 [grid $right] [grid [expr {$cap_y + 26.0}]]]
    writeall force $cell
    if {$previous ni [list "" "(UNNAMED)" $cell]} {load $previous}
    return $bbox
}
