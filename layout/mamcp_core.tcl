# Pump core layout

set layout_folder [file dirname [file normalize [info script]]]
foreach part {paint core_caps core_switch core_drive core_head} {
    source [file join $layout_folder $part.tcl]
}

namespace eval core {
    namespace path ::paint
    # flying-capacitor units, as in the schematic
    variable fly_units 28

    # device row, left to right, with 20 um gaps for the pin stubs
    variable x
    array set x {
        plate1 20 s1 71.56 shift1 116.81 s2 168.43 plate2 213.68 shift2 265.24 keep 316.86
        s3 357.58 plate3 402.83 s4 454.39 keep4 507.44 boost_x 552.87 doubler 597.84
        p2r 748.7 boost_y 787.63 head 832.6
        fly1 40 fly2 190 fly3 340 decap 597.84
    }
    # the output switch's cell is wider by the shift of its larger boost capacitor
    variable switch_width
    array set switch_width {s1 25.25 s2 25.25 s3 25.25 s4 33.05}
    variable fly_y 50
    # rail capacitors above the doubler's five pump rows
    variable decap_y 259

    # channel tracks below the row: layer, bottom and top
    # The phase and keeper tracks sit 2 um apart, and each runs only as far as its drops, to keep their coupling small.
    variable track
    array set track {
        VSS {metal2 -6 -2} VIN {metal3 -14 -10} VIND {metal3 -21 -17} VH {metal3 -25 -23}
        GL1 {metal3 -29 -27.5} GL2 {metal3 -33 -31.5} GH1 {metal3 -37 -36} GH2 {metal3 -41 -40}
        Q1 {metal3 -45 -44} Q3 {metal3 -49 -48} P1 {metal3 -53 -52} P2 {metal3 -57 -56} RUN {metal3 -61 -60}
        Q4 {metal3 -65 -64} VOUT {metal3 -69 -68} PRE {metal3 -73 -72}
    }
    variable reach
    variable left -4
    variable right 1010

    # stage-node links over the row, on metal4
    variable link_y {40 48}
}

# Stack metals and vias over a pad, from one metal level to another
proc core::stack {low high x1 y1 x2 y2} {
    set cuts {via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

# Label a net on a shape of the top cell, as a port if asked
proc core::name {net layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net FreeSans 1um 0 0 0 c $layer
    if {$port} {
        port make
    }
}

# Drop a metal4 line from a pad at height top to a channel track, and land it there
proc core::drop {net x1 x2 top} {
    variable track
    variable reach
    lappend reach($net) $x1 $x2
    lassign $track($net) layer bottom ceiling
    rect metal4 $x1 $bottom $x2 $top
    if {$layer eq "metal3"} {
        stack 3 4 $x1 $bottom $x2 $ceiling
    } else {
        stack 2 4 $x1 $bottom $x2 $ceiling
    }
}

# Take a metal3 pin from a cell edge to a pad, and drop it from there to its track
proc core::tap {net x1 x2 y1 y2 edge} {
    rect metal3 [expr {min($x1, $edge)}] $y1 [expr {max($x2, $edge)}] $y2
    stack 3 4 $x1 $y1 $x2 $y2
    drop $net $x1 $x2 $y2
}

# Draw each channel track between its outermost drops, the supplies and P1 from the left edge
proc core::tracks {} {
    variable track
    variable reach
    variable left
    variable right
    foreach net [array names track] {
        lassign $track($net) layer bottom top
        set xs [lsort -real $reach($net)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$net in {VSS VIN P1 P2 RUN PRE VIND}} {
            set x1 $left
        }
        if {$net eq "VSS"} {
            set x2 $right
        }
        rect $layer $x1 $bottom $x2 $top
        if {$net in {VSS VIN P1 P2 RUN PRE VIND}} {
            name $net $layer $x1 $bottom [expr {$x1 + 4}] $top 1
        } else {
            name $net $layer [expr {$x2 - 1}] $bottom $x2 $top
        }
    }
}

# Tie a VSS band on a cell's bottom edge down to the VSS track
proc core::ground {x1 x2} {
    variable reach
    lappend reach(VSS) $x1 $x2
    rect metal2 $x1 -2 $x2 0.5
}

# Wire a tapered driver's supplies from the left edge and its input from the channel
proc core::driver {x0 cell {input ""}} {
    upvar #0 core_drive::pins pins
    tap VIN [expr {$x0 - 5}] [expr {$x0 - 1}] 27.0 29.0 $x0
    tap VIND [expr {$x0 - 10}] [expr {$x0 - 6}] 24.4 26.4 $x0
    if {$input ne ""} {
        lassign $pins($cell,IN) ix1 iy1 ix2 iy2
        rect metal2 [expr {$x0 - 13}] $iy1 [expr {$x0 + $ix2}] $iy2
        stack 2 4 [expr {$x0 - 13}] [expr {$iy1 - 0.2}] [expr {$x0 - 11.6}] [expr {$iy2 + 0.2}]
        drop $input [expr {$x0 - 13}] [expr {$x0 - 11.6}] [expr {$iy2 + 0.2}]
    }
}

# Wire a plate driver: supplies and input to the channel, output up to its flying capacitor
proc core::plate {instance input output} {
    variable x
    variable fly_y
    set x0 $x($instance)
    driver $x0 mamcp_core_plate $input
    ground [expr {$x0 + 2}] [expr {$x0 + 29}]

    # plate line up to the flying capacitor's bottom plate
    set edge [expr {$x0 + 31.56}]
    rect metal3 [expr {$x0 + 22.125}] 9.2 [expr {$edge + 5}] 21.755
    rect metal3 [expr {$edge + 1}] 9.2 [expr {$edge + 5}] [expr {$fly_y + 5}]
    name $output metal3 [expr {$edge + 1}] 30 [expr {$edge + 5}] 34
}

# Wire a switch cell: FROM and LINE from its left edge, TO from its right, KEEP from its bottom
proc core::switch {instance from to line keep gate} {
    variable x
    variable switch_width
    set x0 $x($instance)
    set x1 [expr {$x0 + $switch_width($instance)}]
    set keeper [expr {$x0 + $switch_width($instance) - 3.75}]

    # gate label for the probes
    name $gate metal4 [expr {$keeper - 1.4}] 12.75 [expr {$keeper - 0.4}] 13.75

    # gate line
    tap $line [expr {$x0 - 4}] [expr {$x0 - 2.5}] 4.9 8.9 $x0

    # FROM, up to its stage-node link or down to VIN
    rect metal2 [expr {$x0 - 12}] 3.95 $x0 7.95
    stack 2 4 [expr {$x0 - 12}] 3.95 [expr {$x0 - 8}] 7.95
    if {$from eq "VIN"} {
        drop VIN [expr {$x0 - 12}] [expr {$x0 - 8}] 7.95
    } else {
        riser [expr {$x0 - 12}] [expr {$x0 - 8}] 3.95 0
    }

    # TO, up to its stage-node link and flying capacitor, or down to the VOUT track
    rect metal2 $x1 6.3 [expr {$x1 + 6}] 10.3
    stack 2 4 [expr {$x1 + 2}] 6.3 [expr {$x1 + 6}] 10.3
    if {$to eq "VOUT"} {
        name VOUT metal4 [expr {$x1 + 2}] 6.3 [expr {$x1 + 6}] 10.3 1
        drop VOUT [expr {$x1 + 2}] [expr {$x1 + 6}] 10.3
    } else {
        riser [expr {$x1 + 2}] [expr {$x1 + 6}] 6.3 1
    }

    # keeper phase from the bottom edge
    rect metal2 [expr {$keeper - 0.5}] -1.6 [expr {$keeper + 0.5}] 0.5
    stack 2 4 [expr {$keeper - 0.6}] -1.7 [expr {$keeper + 0.6}] -0.5
    drop $keep [expr {$keeper - 0.6}] [expr {$keeper + 0.6}] -0.5
    ground [expr {$x0 + 6}] [expr {$x0 + 10}]
}

# Run a metal4 riser from a pad up to the stage-node links, and on to the flying capacitor if asked
proc core::riser {x1 x2 y1 to_fly} {
    variable fly_y
    variable link_y
    set top [expr {$to_fly ? $fly_y + 5 : [lindex $link_y 1]}]
    rect metal4 $x1 $y1 $x2 $top
}

# Link the stage nodes over the row
proc core::links {} {
    variable x
    variable link_y
    lassign $link_y y1 y2
    name N1 metal4 [expr {$x(s1) + 27.25}] $y1 [expr {$x(s2) - 8}] $y2
    name N2 metal4 [expr {$x(s2) + 27.25}] $y1 [expr {$x(s3) - 8}] $y2
    name N3 metal4 [expr {$x(s3) + 27.25}] $y1 [expr {$x(s4) - 8}] $y2
}

# Wire a level shifter: supplies and VH from the left, GH down, GL to the right
proc core::shift {instance gate high low} {
    variable x
    set x0 $x($instance)
    set x1 [expr {$x0 + 31.62}]

    name $gate metal2 $x0 18.125 [expr {$x0 + 1.7}] 19.125 1
    tap VIN [expr {$x0 - 5}] [expr {$x0 - 1}] 14.895 18.895 $x0
    tap VSS [expr {$x0 - 10}] [expr {$x0 - 6}] 4.2 8.2 $x0
    tap VH [expr {$x0 - 13.5}] [expr {$x0 - 11.5}] 26.365 29.365 $x0

    # keeper phase down from the bottom edge
    rect metal3 [expr {$x0 + 20.615}] -1.6 [expr {$x0 + 21.805}] 0.5
    stack 3 4 [expr {$x0 + 20.615}] -1.6 [expr {$x0 + 21.805}] -0.4
    drop $high [expr {$x0 + 20.615}] [expr {$x0 + 21.805}] -0.4

    # gate line to the right
    tap $low [expr {$x1 + 2}] [expr {$x1 + 4}] 17.54 20.54 $x1
    ground [expr {$x0 + 2}] [expr {$x0 + 29}]
}

# Wire the keeper-phase parts
proc core::keep {} {
    variable x
    set x0 $x(keep)
    set x1 [expr {$x0 + 20.72}]

    # Q1 over the cell to the left gap, Q3 to the right gap
    rect metal4 [expr {$x0 + 2.43}] 28.1 [expr {$x0 + 6.43}] 32
    rect metal4 [expr {$x0 - 9}] 30 [expr {$x0 + 6.43}] 32
    drop Q1 [expr {$x0 - 9}] [expr {$x0 - 7.5}] 32
    rect metal4 [expr {$x0 + 13.29}] 28.1 [expr {$x0 + 17.29}] 32
    rect metal4 [expr {$x0 + 13.29}] 30 [expr {$x1 + 5}] 32
    drop Q3 [expr {$x1 + 3.5}] [expr {$x1 + 5}] 32

    # GH2 from the left edge
    tap GH2 [expr {$x0 - 3.5}] [expr {$x0 - 2}] 11.75 13.25 $x0

    # VSS from the left edge, round the VIN stub
    rect metal2 [expr {$x0 - 7}] 2.7 $x0 6.7
    rect metal2 [expr {$x0 - 7}] -2 [expr {$x0 - 6}] 6.7

    # Take VIN and GL2 on metal2 clear of the capacitor above the bottom edge, where metal3 must keep 1.34 um away.
    rect metal2 [expr {$x0 + 1.2}] -1 [expr {$x0 + 5.2}] 0.5
    rect metal2 [expr {$x0 - 5.3}] -1 [expr {$x0 + 5.2}] -0.5
    stack 2 4 [expr {$x0 - 5.3}] -1.3 [expr {$x0 - 4.1}] -0.1
    drop VIN [expr {$x0 - 5.3}] [expr {$x0 - 4.1}] -0.1
    rect metal2 [expr {$x0 + 11.8}] -1 [expr {$x0 + 12.8}] 0.5
    rect metal2 [expr {$x0 + 11.8}] -1 [expr {$x1 + 2.7}] -0.5
    stack 2 4 [expr {$x1 + 1.5}] -1.3 [expr {$x1 + 2.7}] -0.1
    drop GL2 [expr {$x1 + 1.5}] [expr {$x1 + 2.7}] -0.1
}

# Wire the S4 keeper phase: Q4 and VOUT down from the bottom edge, GH1 from the left and GL1 from the right
proc core::keep4 {} {
    variable x
    set x0 $x(keep4)
    set x1 [expr {$x0 + 25.43}]
    foreach {net a b} {Q4 4.7 5.1 VOUT 7.4 8.0} {
        rect metal2 [expr {$x0 + $a}] -1.6 [expr {$x0 + $b}] 0.5
        stack 2 4 [expr {$x0 + $a - 0.4}] -1.7 [expr {$x0 + $b + 0.4}] -0.5
        drop $net [expr {$x0 + $a - 0.4}] [expr {$x0 + $b + 0.4}] -0.5
    }
    name Q4 metal2 [expr {$x0 + 4.7}] -1.6 [expr {$x0 + 5.1}] -0.6
    tap GH1 [expr {$x0 - 3.5}] [expr {$x0 - 2}] 13.0 16.0 $x0
    tap GL1 [expr {$x1 + 2}] [expr {$x1 + 3.5}] 1.0 4.0 $x1
    ground [expr {$x0 + 0.5}] [expr {$x0 + 3.5}]
}

# Wire a doubler plate driver: its output up the gap to its right and onto the plate pin at the given edge
proc core::boost {instance input plate_edge} {
    variable x
    set x0 $x($instance)
    set x1 [expr {$x0 + 24.97}]
    driver $x0 mamcp_core_boost $input
    ground [expr {$x0 + 2}] [expr {$x0 + 22}]
    upvar #0 core_drive::pins pins
    lassign $pins(mamcp_core_boost,OUT) ox1 oy1 ox2 oy2
    set lift [expr {$x1 + 1.0}]
    rect metal3 [expr {$x0 + $ox1}] $oy1 [expr {$lift + 1.5}] $oy2
    stack 3 4 $lift $oy1 [expr {$lift + 1.5}] [expr {$oy1 + 1.5}]
    rect metal4 $lift $oy1 [expr {$lift + 1.5}] 45
    stack 3 4 $lift 41 [expr {$lift + 1.5}] 45
    if {$plate_edge > $lift} {
        rect metal3 $lift 41 $plate_edge 45
    } else {
        rect metal3 $plate_edge 41 [expr {$lift + 1.5}] 45
    }
}

# Wire the doubler, with the rail capacitors above it: rails down the left gap, VSS down the right
proc core::doubler {} {
    variable x
    variable decap_y
    set x0 $x(doubler)
    set x1 [expr {$x0 + 130.86}]

    # rails from the left edge, each to its track
    tap VIN [expr {$x0 - 12}] [expr {$x0 - 9}] 7 11 $x0
    tap VH [expr {$x0 - 4}] [expr {$x0 - 1}] 17 21 $x0
    ground [expr {$x0 + 2}] [expr {$x1 - 2}]

    # rail capacitors: each row's bottom plate out of the left edge and down onto its rail
    array set columns {VIND {16 13} VIN {12 9} VH {4 1}}
    set y0 $decap_y
    foreach {net y} $core_caps::decap_exits {
        set y [expr {$y0 + $y}]
        lassign $columns($net) a b
        set a [expr {$x0 - $a}]
        set b [expr {$x0 - $b}]
        rect metal3 $a $y $x0 [expr {$y + 4}]
        stack 3 4 $a $y $b [expr {$y + 4}]
        lappend tops($net) [expr {$y + 4}]
        set span($net) [list $a $b]
    }
    lassign $span(VIND) a b
    drop VIND $a $b [tcl::mathfunc::max {*}$tops(VIND)]
    lassign $span(VIN) a b
    rect metal4 $a 11 $b [tcl::mathfunc::max {*}$tops(VIN)]
    lassign $span(VH) a b
    rect metal4 $a 21 $b [tcl::mathfunc::max {*}$tops(VH)]

    # VSS from the capacitors' top plates down the right gap
    rect metal4 $x1 $y0 [expr {$x1 + 4.5}] [expr {$y0 + 5}]
    rect metal4 [expr {$x1 + 1.5}] -6 [expr {$x1 + 4.5}] [expr {$y0 + 5}]
    stack 2 4 [expr {$x1 + 1.5}] -6 [expr {$x1 + 4.5}] -2
}

# Wire P2R: supplies from the left edge, RUN and P2 from the channel, output across the gap to the BY driver
proc core::p2r {} {
    variable x
    upvar #0 core_drive::pins pins
    set x0 $x(p2r)
    set x1 [expr {$x0 + 18.93}]
    tap VIN [expr {$x0 - 5}] [expr {$x0 - 1}] 27.0 29.0 $x0
    tap VIND [expr {$x0 - 10}] [expr {$x0 - 6}] 24.4 26.4 $x0
    lassign $pins(mamcp_core_p2r,RUN) rx1 ry1 rx2 ry2
    rect metal2 [expr {$x0 - 13}] $ry1 [expr {$x0 + $rx2}] $ry2
    stack 2 4 [expr {$x0 - 13}] [expr {$ry1 - 0.2}] [expr {$x0 - 11.6}] [expr {$ry2 + 0.2}]
    drop RUN [expr {$x0 - 13}] [expr {$x0 - 11.6}] [expr {$ry2 + 0.2}]
    lassign $pins(mamcp_core_p2r,P2) px1 py1 px2 py2
    drop P2 [expr {$x0 + $px1}] [expr {$x0 + $px2}] [expr {$py2}]
    ground [expr {$x0 + 2}] [expr {$x0 + 16}]

    # output to the BY driver's input
    lassign $pins(mamcp_core_p2r,OUT) ox1 oy1 ox2 oy2
    set x2 $x(boost_y)
    lassign $pins(mamcp_core_boost,IN) ix1 iy1 ix2 iy2
    rect metal3 [expr {$x0 + $ox1}] $oy1 [expr {$x1 + 3.0}] $oy2
    rect metal3 [expr {$x1 + 1.8}] $oy1 [expr {$x1 + 3.0}] $iy2
    rect metal2 [expr {$x1 + 1.8}] $iy1 $x2 $iy2
    rect via2 [expr {$x1 + 1.95}] [expr {$iy1 + 0.1}] [expr {$x1 + 2.85}] [expr {$iy2 - 0.1}]
}

# Wire the header: supplies, RUN and the clocks from the channel, VIND out of the right edge
proc core::head {} {
    variable x
    upvar #0 core_drive::pins pins
    set x0 $x(head)
    lassign $core_head::bbox _ _ width
    set x1 [expr {$x0 + $width}]
    tap VIN [expr {$x0 - 5}] [expr {$x0 - 1}] 27.0 29.0 $x0
    lassign $pins(mamcp_core_runh,IN) rx1 ry1 rx2 ry2
    rect metal2 [expr {$x0 - 13}] $ry1 [expr {$x0 + $rx2}] $ry2
    stack 2 4 [expr {$x0 - 13}] [expr {$ry1 - 0.2}] [expr {$x0 - 11.6}] [expr {$ry2 + 0.2}]
    drop RUN [expr {$x0 - 13}] [expr {$x0 - 11.6}] [expr {$ry2 + 0.2}]
    foreach net {P1 P2} {
        lassign $core_head::head_pads($net) a b top
        drop $net [expr {$x0 + $a}] [expr {$x0 + $b}] $top
    }
    lassign $core_head::hg_label hx1 hy1 hx2 hy2
    name HG metal3 [expr {$x0 + $hx1}] $hy1 [expr {$x0 + $hx2}] $hy2
    lassign $core_head::vind_pin vx1 vy1 vx2 vy2
    tap VIND [expr {$x1 + 2}] [expr {$x1 + 4}] $vy1 [expr {$vy1 + 3}] $x1
    ground [expr {$x0 + 2}] [expr {$x1 - 2}]
}

# Wire the output hold after the header: VIN from the left edge, PRE up to the gate, VOUT out of the right edge
proc core::hold {} {
    variable x
    variable right
    lassign $core_head::bbox _ _ head_width
    set x0 [expr {$x(head) + $head_width + 20}]
    set x(hold) $x0
    lassign $core_head::hold_box _ _ width
    set x1 [expr {$x0 + $width}]
    paint::place mamcp_core_hold hold $x0 0
    tap VIN [expr {$x0 - 5}] [expr {$x0 - 1}] 27.0 29.0 $x0

    # PRE from its track onto the gate riser
    lassign $core_head::native_pins(mamcp_core_hold,gate) gx1 gy1 gx2 gy2
    rect metal2 [expr {$x0 - 13}] $gy1 [expr {$x0 + $gx2}] $gy2
    stack 2 4 [expr {$x0 - 13}] [expr {$gy1 - 0.2}] [expr {$x0 - 11.6}] [expr {$gy2 + 0.2}]
    drop PRE [expr {$x0 - 13}] [expr {$x0 - 11.6}] [expr {$gy2 + 0.2}]

    # VOUT from the source strap down to its track
    lassign $core_head::native_pins(mamcp_core_hold,low) vx1 vy1 vx2 vy2
    tap VOUT [expr {$x1 + 2}] [expr {$x1 + 4}] $vy1 [expr {$vy1 + 3}] $x1
    ground [expr {$x0 + 2}] [expr {$x1 - 2}]
    set right [expr {$x1 + 8}]
}

# Precharge a stage node from VIN below the channel, under its switch's TO pad
# The PRE, VSS and VIN lines rise to their tracks and the node drops from the pad, all in the clear span left of the pad.
proc core::precharge {instance} {
    variable x
    variable switch_width
    variable track
    variable reach
    set pad [expr {$x($instance) + $switch_width($instance) + 2}]
    set x0 [expr {$pad - 3.15}]
    set y0 -110.0
    paint::place mamcp_core_pnat ${instance}_pre $x0 $y0
    lassign $core_head::native_pins(mamcp_core_pnat,gate) gx1 gy1 gx2 gy2

    # PRE down onto the gate
    set a [expr {$pad - 4.75}]
    set b [expr {$pad - 3.55}]
    lassign $track(PRE) _ bottom top
    rect metal4 $a [expr {$y0 + $gy1 - 0.2}] $b $top
    stack 3 4 $a $bottom $b $top
    rect metal2 $a [expr {$y0 + $gy1}] [expr {$x0 + $gx2}] [expr {$y0 + $gy2}]
    stack 2 4 $a [expr {$y0 + $gy1 - 0.2}] $b [expr {$y0 + $gy2 + 0.2}]
    lappend reach(PRE) $a $b

    # VSS down onto the cell's VSS band
    set a [expr {$pad - 2.75}]
    set b [expr {$pad - 1.55}]
    lassign $track(VSS) _ bottom top
    rect metal4 $a [expr {$y0 + 0.5}] $b $top
    stack 2 4 $a $bottom $b $top
    stack 2 4 $a [expr {$y0 + 0.5}] $b [expr {$y0 + 3.5}]
    lappend reach(VSS) $a $b

    # VIN down onto the drain strap
    set a [expr {$pad - 1.15}]
    set b [expr {$pad + 0.05}]
    lassign $track(VIN) _ bottom top
    rect metal4 $a [expr {$y0 + 20.0}] $b $top
    stack 3 4 $a $bottom $b $top
    stack 3 4 $a [expr {$y0 + 20.0}] $b [expr {$y0 + 24.0}]
    lappend reach(VIN) $a $b

    # stage node down from the pad onto the source strap
    set a [expr {$pad + 1.39}]
    set b [expr {$pad + 2.79}]
    rect metal4 $a [expr {$y0 + 8.0}] $b 6.3
    stack 3 4 $a [expr {$y0 + 8.0}] $b [expr {$y0 + 12.0}]
}

# Draw the parts
core_caps::draw_fly $core::fly_units 4
core_caps::draw_decap
core_caps::draw_doubler
mamcp_core_cts_draw mamcp_core_cts 10 17 0
mamcp_core_cts_draw mamcp_core_cts_output 20 25 7.8
mamcp_core_keep_draw
mamcp_core_keep4_draw
core_drive::plate
core_drive::driver mamcp_core_boost {{2 1.5 1 VIN} {8 6 2 VIND 0.35 1} {11.6 6 11 VIN 0.35 8}}
core_drive::p2r
core_drive::level_shift
core_head::head
set core_head::hold_box [core_head::native mamcp_core_hold XOH 5 VOUT PRE]
core_head::native mamcp_core_pnat XP 1 NODE PRE

# Place the parts
load mamcp_core
foreach {cell instance} {
    mamcp_core_plate plate1 mamcp_core_plate plate2 mamcp_core_plate plate3
    mamcp_core_cts s1 mamcp_core_cts s2 mamcp_core_cts s3 mamcp_core_cts_output s4
    mamcp_core_shift shift1 mamcp_core_shift shift2 mamcp_core_keep keep mamcp_core_keep4 keep4
    mamcp_core_boost boost_x mamcp_core_doubler doubler mamcp_core_p2r p2r mamcp_core_boost boost_y
    mamcp_core_head head
} {
    paint::place $cell $instance $core::x($instance) 0
}
foreach instance {fly1 fly2 fly3} {
    paint::place mamcp_core_fly $instance $core::x($instance) $core::fly_y
}
paint::place mamcp_core_decap decap $core::x(decap) $core::decap_y

# Wire the row
core::links
core::plate plate1 P1 B1
core::plate plate2 P2 B2
core::plate plate3 P1 B3
core::switch s1 VIN N1 GL2 Q1 K1
core::switch s2 N1 N2 GL1 GH1 K2
core::switch s3 N2 N3 GL2 Q3 K3
core::switch s4 N3 VOUT GL1 Q4 K4
core::shift shift1 G1 GH1 GL1
core::shift shift2 G2 GH2 GL2
core::keep
core::keep4
core::boost boost_x P2 [expr {$core::x(doubler) + 2}]
core::boost boost_y "" [expr {$core::x(doubler) + 130.86 - 2}]
core::doubler
core::p2r
core::head
core::hold
foreach instance {s1 s2 s3} {
    core::precharge $instance
}
core::tracks

# Write the layout
save mamcp_core
writeall force
gds write mamcp_core.gds
quit -noprompt
