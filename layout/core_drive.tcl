# Pump core drivers

namespace eval core_drive {
    namespace path ::paint

    # Generator geometry in um for each device kind: well margin outside the guard ring centre line,
    # guard ring centre line to outer strip centre, and gate pad row offsets beyond the strip ends.
    variable geometry
    array set geometry {
        nfet_01v8      {0.265 0.57 0.16 0.39}
        nfet_01v8_lvt  {0.265 0.57 0.16 0.39}
        pfet_01v8_lvt  {0.265 0.57 0.205 0.435}
        pfet_g5v0d10v5 {0.475 0.67 0.205 0.435}
        nfet_g5v0d10v5 {0.325 0.67 0.16 0.39}
        nfet_05v0_nvt  {0.325 0.67 0.16 0.39}
    }
}

# Generate a device away from the cell, to be placed later
proc core_drive::device {name kind w l nf args} {
    variable geometry
    lassign $geometry($kind) margin inset padlow padhigh

    # Generate each device at its own spot, because Magic refuses an exact copy on top of another
    variable spot
    if {![info exists spot]} {set spot 0}
    incr spot
    box [expr {-100 * $spot}]um -100um [expr {-100 * $spot}]um -100um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf {*}$args
    box 0um 0um 1um 1um
    set unit [expr {double([lindex [box values] 2])}]
    select cell $name
    lassign [lmap value [box values] {expr {$value / $unit}}] x1 y1 x2 y2
    select clear

    set device [dict create name $name kind $kind w $w nf $nf x1 $x1 y1 $y1 x2 $x2 y2 $y2]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set gx [expr {($x2 - $x1) / 2.0 - $margin}]
    set gy [expr {($y2 - $y1) / 2.0 - $margin}]
    set pitch [expr {2.0 * ($gx - $inset) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx - $gx + $inset + $i * $pitch}]
    }
    dict set device strips $strips
    dict set device cx $cx
    dict set device cy $cy
    dict set device gx $gx
    dict set device gy $gy
    dict set device padlow $padlow
    dict set device padhigh $padhigh
    return $device
}

# Move a placed device and its recorded geometry
proc core_drive::move_device {device dx dy} {
    set dx [grid $dx]
    set dy [grid $dy]
    select cell [dict get $device name]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    foreach key {x1 x2 cx} {dict set device $key [expr {[dict get $device $key] + $dx}]}
    foreach key {y1 y2 cy} {dict set device $key [expr {[dict get $device $key] + $dy}]}
    set strips {}
    foreach x [dict get $device strips] {lappend strips [expr {$x + $dx}]}
    dict set device strips $strips
    return $device
}

# Place a device centred on x with its bottom or top edge at y
proc core_drive::place {device x y edge} {
    set y1 $y
    if {$edge eq "top"} {
        set y1 [expr {$y - ([dict get $device y2] - [dict get $device y1])}]
    }
    set x1 [expr {$x - [width $device] / 2.0}]
    return [move_device $device [expr {$x1 - [dict get $device x1]}] [expr {$y1 - [dict get $device y1]}]]
}

proc core_drive::width {device} {
    return [expr {[dict get $device x2] - [dict get $device x1]}]
}

# Look up strip ends, gate pad rows and guard ring rows of a placed device
proc core_drive::strip_low {device} {
    return [expr {[dict get $device cy] - [dict get $device w] / 2.0}]
}

proc core_drive::strip_high {device} {
    return [expr {[dict get $device cy] + [dict get $device w] / 2.0}]
}

proc core_drive::pad_row {device side} {
    set low [dict get $device padlow]
    set high [dict get $device padhigh]
    if {$side eq "top"} {
        set top [strip_high $device]
        return [list [expr {$top + $low}] [expr {$top + $high}]]
    }
    set bottom [strip_low $device]
    return [list [expr {$bottom - $high}] [expr {$bottom - $low}]]
}

proc core_drive::guard_row {device side} {
    if {$side eq "top"} {
        return [expr {[dict get $device cy] + [dict get $device gy]}]
    }
    return [expr {[dict get $device cy] - [dict get $device gy]}]
}

proc core_drive::strip_first {device} {
    return [lindex [dict get $device strips] 0]
}

proc core_drive::strip_last {device} {
    return [lindex [dict get $device strips] end]
}

# Drop via1 on every other strip, from y1 to y2
proc core_drive::strip_vias {device parity y1 y2} {
    set index 0
    foreach x [dict get $device strips] {
        if {$index % 2 == $parity} {
            rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        incr index
    }
}

# Fill an area with via2, inset from the metal edges
proc core_drive::via2_area {x1 y1 x2 y2} {
    if {$x2 - $x1 >= 0.48 && $y2 - $y1 >= 0.48} {
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Run a gate bar over one pad row, out to a riser at x on either side
proc core_drive::gate_bar {device side x} {
    lassign [pad_row $device $side] y1 y2
    set x1 [expr {min($x - 0.2, [strip_first $device])}]
    set x2 [expr {max($x + 0.2, [strip_last $device])}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Run a gate riser at x with bars on both pad rows of each device
proc core_drive::gate_riser {x y1 y2 args} {
    rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach device $args {
        gate_bar $device top $x
        gate_bar $device bottom $x
    }
}

# Stack vias from a metal1 riser at x up to metal3
proc core_drive::via_stack {x y1 y2} {
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
}

# Drop via1 on the fingers, sources in the outer half (bottom for NMOS, top for PMOS) and drains in the inner half
proc core_drive::finger_vias {device parity} {
    set cy [dict get $device cy]
    set low [strip_low $device]
    set high [strip_high $device]
    set drain [expr {1 - $parity}]
    if {[string index [dict get $device kind] 0] eq "p"} {
        strip_vias $device $parity [expr {$cy + 0.18}] [expr {$high - 0.03}]
        strip_vias $device $drain [expr {$low + 0.03}] [expr {$cy - 0.18}]
    } else {
        strip_vias $device $parity [expr {$low + 0.03}] [expr {$cy - 0.18}]
        strip_vias $device $drain [expr {$cy + 0.18}] [expr {$high - 0.03}]
    }
}

# Join a pad row that no riser reaches, because a lone pad is below the metal1 minimum area
proc core_drive::pad_bar {device side} {
    lassign [pad_row $device $side] y1 y2
    rect metal1 [strip_first $device] $y1 [strip_last $device] $y2
}

# Drop via1 on one side of the guard ring metal, which the generator draws with viagt, viagb, viagl or viagr
proc core_drive::guard_vias {device side} {
    set gx [dict get $device gx]
    set gy [dict get $device gy]
    set cx [dict get $device cx]
    set cy [dict get $device cy]
    if {$side eq "top" || $side eq "bottom"} {
        set y [guard_row $device $side]
        rect metal1 [expr {$cx - $gx + 0.27}] [expr {$y - 0.13}] [expr {$cx + $gx - 0.27}] [expr {$y + 0.13}]
        rect via1 [expr {$cx - $gx + 0.3}] [expr {$y - 0.13}] [expr {$cx + $gx - 0.3}] [expr {$y + 0.13}]
        return
    }
    set x [expr {$side eq "left" ? $cx - $gx : $cx + $gx}]
    rect metal1 [expr {$x - 0.13}] [expr {$cy - $gy + 0.27}] [expr {$x + 0.13}] [expr {$cy + $gy - 0.27}]
    rect via1 [expr {$x - 0.13}] [expr {$cy - $gy + 0.3}] [expr {$x + 0.13}] [expr {$cy + $gy - 0.3}]
}

# Tie the bottom guard ring metal of an NMOS down to the VSS band
proc core_drive::guard_tie {device} {
    set gx [dict get $device gx]
    set cx [dict get $device cx]
    set y [guard_row $device bottom]
    rect metal1 [expr {$cx - $gx + 0.1}] 3.9 [expr {$cx + $gx - 0.1}] [expr {$y + 0.1}]
}

# Find the metal2 span of a column of devices
proc core_drive::span {args} {
    set x1 1e9
    set x2 -1e9
    foreach device $args {
        set x1 [expr {min($x1, [strip_first $device] - 0.2)}]
        set x2 [expr {max($x2, [strip_last $device] + 0.2)}]
    }
    return [list $x1 $x2]
}

# Draw a substrate tap ring with metal1, outer edge on the given box
proc core_drive::tap_ring {x1 y1 x2 y2} {
    set t 0.41
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $t}]] \
        [list $x1 [expr {$y2 - $t}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $t}] $y2] \
        [list [expr {$x2 - $t}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        set a [expr {$a + 0.12}]
        set b [expr {$b + 0.12}]
        set c [expr {$c - 0.12}]
        set d [expr {$d - 0.12}]
        rect psc $a $b $c $d
        rect mcon $a $b $c $d
    }
}

# Open a cell and clear whatever an earlier run left in it
proc core_drive::open_cell {cell} {
    load $cell
    box -100000um -100000um 100000um 100000um
    select area
    delete
    select clear
}

# Save a cell with its device cells and reopen the caller's cell
proc core_drive::finish {cell previous} {
    variable saved
    if {![info exists saved]} {set saved {}}

    # Write a device cell that another driver cell shares only once, to keep its timestamp
    set cells [list $cell]
    foreach instance [cellname list childinst $cell] {
        set definition [instance list celldef $instance]
        if {$definition ni $saved} {
            lappend cells $definition
            lappend saved $definition
        }
    }
    writeall force {*}[lsort -unique $cells]
    popbox
    if {$previous ne "" && $previous ne $cell} {load $previous}
}

# Return the band between the NMOS tops and the PMOS bottoms of a list of {PMOS NMOS ...} columns
proc core_drive::link_band {columns} {
    set low 0
    set high 1e9
    foreach column $columns {
        lassign $column p n
        set low [expr {max($low, [dict get $n y2])}]
        set high [expr {min($high, [dict get $p y1])}]
    }
    return [list [expr {$low + 0.3}] [expr {$high - 0.3}]]
}

# Take a PMOS's sources up onto a metal2 band over its top guard row, from left to far, and return the band
proc core_drive::pull_up_band {p left far} {
    set pcy [dict get $p cy]
    strip_vias $p 0 [expr {$pcy + 0.25}] [expr {[strip_high $p] - 0.05}]
    set band [list $left [expr {$pcy + 0.15}] $far [expr {[guard_row $p top] + 0.2}]]
    rect metal2 {*}$band
    guard_vias $p top
    return $band
}

# Join an inverter column's gates on a metal1 riser at x, and strap the PMOS top pads
proc core_drive::column_gate {p n riser} {
    lassign [pad_row $n bottom] riser_low
    lassign [pad_row $p bottom] _ riser_high
    rect metal1 [expr {$riser - 0.2}] $riser_low [expr {$riser + 0.2}] $riser_high
    gate_bar $p bottom $riser
    gate_bar $n top $riser
    gate_bar $n bottom $riser
    pad_bar $p top
}

# Draw a chain of tapered inverters, each stage {PMOS width, NMOS width, fingers, pull-up rail, PMOS length,
# NMOS fingers}, widths per finger
# The pull-ups of stages whose output is low in power-down sit on VIND, the others on VIN, and every pull-down
# returns to VSS.
proc core_drive::driver {cell stage_list} {
    set previous [cellname list self]
    pushbox
    open_cell $cell

    # Place the stages, PMOS tops and NMOS bottoms aligned
    set nbottom 5.0
    set ptop 29.0
    set gap 3.0
    set x 3.0
    set stages {}
    set index 1
    foreach stage $stage_list {
        lassign $stage pw nw nf rail pl nnf
        if {$pl eq ""} {set pl 0.35}
        if {$nnf eq ""} {set nnf $nf}
        set p [device XP$index pfet_01v8_lvt $pw $pl $nf viagt 100]
        set n [device XN$index nfet_01v8_lvt $nw 0.15 $nnf viagb 100]
        set span [expr {max([width $p], [width $n])}]
        set centre [expr {$x + $span / 2.0}]
        set p [place $p $centre $ptop top]
        set n [place $n $centre $nbottom bottom]
        lappend stages [list $p $n [expr {$x - $gap / 2.0}] $rail]
        set x [expr {$x + $span + $gap}]
        incr index
    }
    set right [expr {$x - $gap + 2.0}]
    set top [expr {$ptop + 2.0}]

    # Find the band shared by every stage between the rows
    lassign [link_band $stages] link_low link_high

    # Wire each stage
    set count [llength $stages]
    set pull_ups {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $stages $k] p n riser rail
        set left [expr {min([strip_first $p], [strip_first $n]) - 0.2}]
        set far [expr {max([strip_last $p], [strip_last $n]) + 0.2}]
        set ncy [dict get $n cy]
        set pcy [dict get $p cy]

        # Run the gate riser and bars
        column_gate $p $n $riser

        # Take the NMOS sources down into the VSS band and the PMOS sources up to their rail
        set nlow [strip_low $n]
        strip_vias $n 0 [expr {$nlow + 0.05}] [expr {$ncy - 0.25}]
        rect metal2 $left 3.9 $far [expr {$ncy - 0.15}]
        lappend pull_ups [list {*}[pull_up_band $p $left $far] $rail]

        # Join the drains into the stage output
        strip_vias $n 1 [expr {$ncy + 0.25}] [expr {[strip_high $n] - 0.05}]
        strip_vias $p 1 [expr {[strip_low $p] + 0.05}] [expr {$pcy - 0.25}]
        rect metal2 $left [expr {$ncy + 0.15}] $far [expr {$pcy - 0.15}]
        if {$k + 1 < $count} {
            set next [lindex [lindex $stages [expr {$k + 1}]] 2]
            rect metal2 $far $link_low [expr {$next + 0.2}] $link_high
            rect via1 [expr {$next - 0.13}] [expr {$link_low + 0.1}] [expr {$next + 0.13}] [expr {$link_high - 0.1}]
        } else {
            set out [list $left [expr {$ncy + 0.15}] $far [expr {min($pcy - 0.15, 24.0)}]]
        }

        guard_tie $n
    }

    # Draw the substrate ring with its wide bottom band
    tap_ring 0 0 $right $top
    rect metal1 0 0 $right 4.0
    rect metal2 0 0 $right 4.0
    rect via1 0.2 0.2 [expr {$right - 0.2}] 3.8

    # Drop each pull-up band onto its metal3 rail
    set rails(VIND) [list 0 24.4 $right 26.4]
    set rails(VIN) [list 0 26.8 $right 29.0]
    set used {}
    foreach band $pull_ups {
        lassign $band x1 y1 x2 y2 rail
        lassign $rails($rail) a b c d
        via2_area $x1 [expr {max($y1, $b)}] $x2 [expr {min($y2, $d)}]
        lappend used $rail
    }

    # Bring the input onto the first riser
    set riser [lindex [lindex $stages 0] 2]
    rect via1 [expr {$riser - 0.13}] [expr {$link_low + 0.1}] [expr {$riser + 0.13}] [expr {$link_high - 0.1}]

    # Strap the output on metal3
    lassign $out x1 y1 x2 y2
    via2_area $x1 $y1 $x2 $y2

    # Label the pins
    variable pins
    foreach rail [lsort -unique $used] {
        pin $rail metal3 {*}$rails($rail)
        set pins($cell,$rail) $rails($rail)
    }
    pin VSS metal2 0 0 $right 4.0
    pin IN metal2 0 $link_low [expr {$riser + 0.2}] $link_high
    pin OUT metal3 $x1 $y1 $right $y2
    set pins($cell,IN) [list 0 $link_low [expr {$riser + 0.2}] $link_high]
    set pins($cell,OUT) [list $x1 $y1 $right $y2]

    finish $cell $previous
    return [list 0 0 [grid $right] [grid $top]]
}

# Draw the plate driver, four tapered inverters
proc core_drive::plate {{cell mamcp_core_plate}} {
    return [driver $cell {{8 4 1 VIN} {10 5 2 VIND} {12 6 4 VIN} {12 6 10 VIND}}]
}

# Draw P2R, the complement of P2 while RUN is high: RUNB, then a NOR of P2 and RUNB
proc core_drive::p2r {{cell mamcp_core_p2r}} {
    set previous [cellname list self]
    pushbox
    open_cell $cell

    # Place three columns, PMOS tops and NMOS bottoms aligned
    set x 3.0
    set gap 3.0
    set columns {}
    foreach {pname pw nname} {XRBP 1.5 XRBN XRPA 6 XRNB XRPB 6 XRNA} {
        set p [device $pname pfet_01v8_lvt $pw 0.35 1 viagt 100]
        set n [device $nname nfet_01v8_lvt 1.5 0.15 1 viagb 100]
        set span [expr {max([width $p], [width $n])}]
        set centre [expr {$x + $span / 2.0}]
        lappend columns [list [place $p $centre 29.0 top] [place $n $centre 5.0 bottom] [expr {$x - $gap / 2.0}]]
        set x [expr {$x + $span + $gap}]
    }
    set out_x [expr {$x - $gap + 0.5}]
    set right [expr {$out_x + 2.5}]
    set top 31.0

    # Find the link band between the rows
    lassign [link_band $columns] link_low link_high

    # Run each column's gate riser and take its NMOS source to VSS
    foreach column $columns {
        lassign $column p n riser
        column_gate $p $n $riser
        set ncy [dict get $n cy]
        strip_vias $n 0 [expr {[strip_low $n] + 0.05}] [expr {$ncy - 0.25}]
        rect metal2 [expr {min([strip_first $p], [strip_first $n]) - 0.2}] 3.9 \
            [expr {max([strip_last $p], [strip_last $n]) + 0.2}] [expr {$ncy - 0.15}]
        guard_tie $n
    }
    lassign $columns c0 c1 c2
    lassign $c0 p0 n0 r0
    lassign $c1 p1 n1 r1
    lassign $c2 p2 n2 r2

    # Draw the RUNB inverter, its output onto the NOR's first riser
    set left [expr {min([strip_first $p0], [strip_first $n0]) - 0.2}]
    set far [expr {max([strip_last $p0], [strip_last $n0]) + 0.2}]
    set pcy [dict get $p0 cy]
    set vin_band [pull_up_band $p0 $left $far]
    strip_vias $n0 1 [expr {[dict get $n0 cy] + 0.25}] [expr {[strip_high $n0] - 0.05}]
    strip_vias $p0 1 [expr {[strip_low $p0] + 0.05}] [expr {$pcy - 0.25}]
    rect metal2 $left [expr {[dict get $n0 cy] + 0.15}] $far [expr {$pcy - 0.15}]
    rect metal2 $far $link_low [expr {$r1 + 0.2}] $link_high
    rect via1 [expr {$r1 - 0.13}] [expr {$link_low + 0.1}] [expr {$r1 + 0.13}] [expr {$link_high - 0.1}]

    # Draw the NOR pull-up, VIND through XRPA then XRPB, with P2M on the inner bands
    set left1 [expr {min([strip_first $p1], [strip_first $n1]) - 0.2}]
    set far1 [expr {max([strip_last $p1], [strip_last $n1]) + 0.2}]
    set far2 [expr {max([strip_last $p2], [strip_last $n2]) + 0.2}]
    set pcy1 [dict get $p1 cy]
    set vind_band [pull_up_band $p1 $left1 $far1]
    set plow [expr {min([strip_low $p1], [strip_low $p2])}]
    strip_vias $p1 1 [expr {[strip_low $p1] + 0.05}] [expr {$pcy1 - 0.25}]
    strip_vias $p2 1 [expr {[strip_low $p2] + 0.05}] [expr {[dict get $p2 cy] - 0.25}]
    rect metal2 $left1 [expr {$plow - 0.1}] $far2 [expr {min($pcy1, [dict get $p2 cy]) - 0.15}]

    # Tie XRPB's well to XRPA's across the top guard rows, above the risers
    set guard [guard_row $p1 top]
    rect metal1 [expr {[dict get $p1 cx] + [dict get $p1 gx] - 0.5}] [expr {$guard - 0.13}] \
        [expr {[dict get $p2 cx] - [dict get $p2 gx] + 0.5}] [expr {$guard + 0.13}]

    # Join P2R: XRPB's outer band and both NOR pull-downs, up the right edge
    set pcy2 [dict get $p2 cy]
    strip_vias $p2 0 [expr {$pcy2 + 0.25}] [expr {[strip_high $p2] - 0.05}]
    rect metal2 [expr {min([strip_first $p2], [strip_first $n2]) - 0.2}] [expr {$pcy2 + 0.15}] [expr {$out_x + 0.6}] [expr {[strip_high $p2] + 0.1}]
    set nhigh [expr {max([strip_high $n1], [strip_high $n2])}]
    strip_vias $n1 1 [expr {[dict get $n1 cy] + 0.25}] [expr {[strip_high $n1] - 0.05}]
    strip_vias $n2 1 [expr {[dict get $n2 cy] + 0.25}] [expr {[strip_high $n2] - 0.05}]
    rect metal2 $left1 [expr {[dict get $n1 cy] + 0.15}] [expr {$out_x + 0.6}] [expr {$nhigh + 0.1}]
    rect metal2 $out_x [expr {[dict get $n1 cy] + 0.15}] [expr {$out_x + 0.6}] [expr {[strip_high $p2] + 0.1}]

    # Draw the substrate ring with its wide bottom band
    tap_ring 0 0 $right $top
    rect metal1 0 0 $right 4.0
    rect metal2 0 0 $right 4.0
    rect via1 0.2 0.2 [expr {$right - 0.2}] 3.8

    # Drop the pull-up sources onto their rails, which end before the output column
    set rail_right [expr {$far1 + 0.5}]
    rect metal3 0 26.8 $rail_right 29.0
    rect metal3 0 24.4 $rail_right 26.4
    lassign $vin_band x1 y1 x2 y2
    via2_area $x1 [expr {max($y1, 26.8)}] $x2 [expr {min($y2, 29.0)}]
    lassign $vind_band x1 y1 x2 y2
    via2_area $x1 [expr {max($y1, 24.4)}] $x2 [expr {min($y2, 26.4)}]

    # Bring RUN onto the first riser and P2 onto the last, P2 through a metal4 pad
    rect via1 [expr {$r0 - 0.13}] [expr {$link_low + 0.1}] [expr {$r0 + 0.13}] [expr {$link_high - 0.1}]
    rect via1 [expr {$r2 - 0.13}] [expr {$link_low + 0.1}] [expr {$r2 + 0.13}] [expr {$link_high - 0.1}]
    rect metal2 [expr {$r2 - 0.35}] $link_low [expr {$r2 + 0.35}] $link_high
    rect via2 [expr {$r2 - 0.2}] [expr {$link_low + 0.1}] [expr {$r2 + 0.2}] [expr {$link_high - 0.1}]
    rect metal3 [expr {$r2 - 0.35}] $link_low [expr {$r2 + 0.35}] $link_high
    rect via3 [expr {$r2 - 0.2}] [expr {$link_low + 0.1}] [expr {$r2 + 0.2}] [expr {$link_high - 0.1}]
    rect metal4 [expr {$r2 - 0.35}] $link_low [expr {$r2 + 0.35}] $link_high

    # Strap the output on metal3
    set out_low [expr {[dict get $n1 cy] + 0.15}]
    rect via2 [expr {$out_x + 0.1}] [expr {$out_low + 0.1}] [expr {$out_x + 0.5}] [expr {$out_low + 1.1}]
    rect metal3 $out_x $out_low $right [expr {$out_low + 1.2}]

    # Label the pins
    variable pins
    set pins($cell,P2) [list [expr {$r2 - 0.35}] $link_low [expr {$r2 + 0.35}] $link_high]
    set pins($cell,OUT) [list $out_x $out_low $right [expr {$out_low + 1.2}]]
    set pins($cell,RUN) [list 0 $link_low [expr {$r0 + 0.2}] $link_high]
    pin VIN metal3 0 26.8 $rail_right 29.0
    pin VIND metal3 0 24.4 $rail_right 26.4
    pin VSS metal2 0 0 $right 4.0
    pin RUN metal2 {*}$pins($cell,RUN)
    pin P2 metal4 {*}$pins($cell,P2)
    pin OUT metal3 {*}$pins($cell,OUT)

    finish $cell $previous
    return [list 0 0 [grid $right] [grid $top]]
}

# Draw the gate-phase level shifter
proc core_drive::level_shift {{cell mamcp_core_shift}} {
    set previous [cellname list self]
    pushbox
    open_cell $cell

    # Generate the devices
    set pi [device XPI pfet_01v8_lvt 2 0.35 1 viagt 100]
    set ni [device XNI nfet_01v8_lvt 1 0.15 1 viagb 100]
    set pa [device XPA pfet_g5v0d10v5 2 0.5 1 viagt 100]
    set pb [device XPB pfet_g5v0d10v5 2 0.5 1 viagt 100]
    set ca [device XCA nfet_05v0_nvt 4 0.9 1 viagl 100]
    set cb [device XCB nfet_05v0_nvt 4 0.9 1 viagr 100]
    set da [device XDA nfet_01v8_lvt 4 0.15 1 viagb 100]
    set db [device XDB nfet_01v8_lvt 4 0.15 1 viagb 100]
    set ph [device XPH pfet_g5v0d10v5 8 0.5 1 viagt 100]
    set nh [device XNH nfet_g5v0d10v5 4 0.5 1 viagb 100]
    set pl [device XPL pfet_g5v0d10v5 10 0.5 2 viagt 100]
    set nl [device XNL nfet_g5v0d10v5 5 0.5 2 viagb 100]

    # Find the column centres and the risers between them
    set gap 3.0
    set x 2.0
    set centres {}
    set risers {}
    foreach column [list [list $pi $ni] [list $pa $ca $da] [list $pb $cb $db] [list $ph $nh] [list $pl $nl]] {
        set span 0
        foreach device $column {set span [expr {max($span, [width $device])}]}
        lappend centres [expr {$x + $span / 2.0}]
        set x [expr {$x + $span + $gap}]
        lappend risers [expr {$x - $gap / 2.0}]
    }
    lassign $centres c0 c1 c2 c3 c4
    lassign $risers input axis output keeper
    set right [expr {$x - $gap + 2.0}]

    # Place three rows, the two shifter halves mirrored about the axis
    set rowb 5.0
    set ni [place $ni $c0 $rowb bottom]
    set da [place $da $c1 $rowb bottom]
    set db [place $db $c2 $rowb bottom]
    set rowm [expr {max([dict get $da y2], [dict get $ni y2]) + 2.5}]
    set pi [place $pi $c0 $rowm bottom]
    set ca [place $ca $c1 $rowm bottom]
    set cb [place $cb $c2 $rowm bottom]
    set nh [place $nh $c3 $rowm bottom]
    set nl [place $nl $c4 $rowm bottom]
    set rowt 0
    foreach device [list $pi $ca $nh $nl] {set rowt [expr {max($rowt, [dict get $device y2] + 2.5)}]}
    set pa [place $pa $c1 $rowt bottom]
    set pb [place $pb $c2 $rowt bottom]
    set ph [place $ph $c3 $rowt bottom]
    set pl [place $pl $c4 $rowt bottom]
    set top 0
    foreach device [list $pa $ph $pl] {set top [expr {max($top, [dict get $device y2] + 2.0)}]}

    # Set the metal3 tracks
    set vssd [list 0 4.2 [expr {$c2 + 2.5}] 8.2]
    set gb_low 9.0
    set gb_high 10.0
    set vin_low [expr {[dict get $pi cy] - 0.8}]
    set vin_high [expr {$vin_low + 4.1}]
    set ab_low [expr {$vin_high + 0.4}]
    set ab_high [expr {$ab_low + 1.0}]
    set a_low [expr {$ab_high + 0.5}]
    set a_high [expr {$a_low + 1.0}]
    set vh_low [expr {[dict get $pa cy] + 0.2}]
    set vh [list 0 $vh_low $right [expr {$top - 1.0}]]
    set g_low [expr {[guard_row $pi top] + 0.6}]
    set g_high [expr {$g_low + 1.0}]

    # Drop the finger vias, right half mirrored
    foreach device [list $pi $ni $pa $ca $da $ph $nh $pl $nl] {finger_vias $device 0}
    foreach device [list $pb $cb $db] {finger_vias $device 1}

    # Draw the input inverter column
    lassign [span $pi $ni] x1 x2
    set ncy [dict get $ni cy]
    set pcy [dict get $pi cy]
    rect metal2 $x1 4.3 $x2 [expr {$ncy - 0.15}]
    rect metal2 $x1 [expr {$ncy + 0.15}] $x2 [expr {$pcy - 0.15}]
    set pi_band [list $x1 [expr {$pcy + 0.15}] $x2 [expr {[guard_row $pi top] + 0.2}]]
    rect metal2 {*}$pi_band
    guard_vias $pi top
    guard_tie $ni
    via2_area $x1 $gb_low $x2 $gb_high

    # Draw both shifter halves
    set bands {}
    foreach {p c d side} [list $pa $ca $da left $pb $cb $db right] {
        lassign [span $p $c $d] x1 x2
        set pcy [dict get $p cy]
        set ccy [dict get $c cy]
        set dcy [dict get $d cy]
        rect metal2 $x1 4.3 $x2 [expr {$dcy - 0.15}]
        rect metal2 $x1 [expr {$dcy + 0.15}] $x2 [expr {$ccy - 0.15}]
        rect metal2 $x1 [expr {$ccy + 0.15}] $x2 [expr {$pcy - 0.15}]
        set band [list $x1 [expr {$pcy + 0.15}] $x2 [expr {[guard_row $p top] + 0.2}]]
        rect metal2 {*}$band
        lappend bands $band [list $x1 4.3 $x2 [expr {$dcy - 0.15}]]
        lappend nodes [list $x1 $x2]
        guard_vias $p top
        guard_tie $d

        # Tie the cascode guard ring down its outer side
        guard_vias $c $side
        set gx [dict get $c gx]
        set gy [dict get $c gy]
        set gxpos [expr {$side eq "left" ? [dict get $c cx] - $gx : [dict get $c cx] + $gx}]
        rect metal2 [expr {$gxpos - 0.15}] 0 [expr {$gxpos + 0.15}] [expr {$ccy + $gy - 0.2}]
    }
    lassign $nodes node_a node_ab

    # Draw the keeper and line driver columns
    foreach {p n} [list $ph $nh $pl $nl] {
        lassign [span $p $n] x1 x2
        set pcy [dict get $p cy]
        set ncy [dict get $n cy]
        rect metal2 $x1 0 $x2 [expr {$ncy - 0.15}]
        rect metal2 $x1 [expr {$ncy + 0.15}] $x2 [expr {$pcy - 0.15}]
        set band [list $x1 [expr {$pcy + 0.15}] $x2 [expr {[guard_row $p top] + 0.2}]]
        rect metal2 {*}$band
        lappend bands $band
        lappend columns [list $x1 [expr {$ncy + 0.15}] $x2 [expr {$pcy - 0.15}]]
        guard_vias $p top
        guard_tie $n
    }
    lassign $columns gh_column gl_column

    # Run the gate risers
    set low [lindex [pad_row $da bottom] 0]
    gate_riser $input $low $g_high $ni $pi $da
    lassign [pad_row $ca bottom] low
    lassign [pad_row $ca top] _ high
    gate_riser $axis $low $high $ca $cb
    lassign [pad_row $pa bottom] low
    lassign [pad_row $pa top] _ high
    gate_riser [expr {$axis - 0.6}] $low $high $pa
    gate_riser [expr {$axis + 0.6}] $low $high $pb
    lassign [pad_row $db bottom] low
    lassign [pad_row $db top] _ high
    gate_riser $output $low $high $db
    lassign [pad_row $nh bottom] low
    lassign [pad_row $ph top] _ high
    gate_riser $output $low $high $nh $ph
    lassign [pad_row $nl bottom] low
    lassign [pad_row $pl top] _ high
    gate_riser $keeper $low $high $nl $pl

    # Link G into the input riser
    rect via1 [expr {$input - 0.13}] [expr {$g_low + 0.1}] [expr {$input + 0.13}] [expr {$g_high - 0.1}]

    # Link GB to the XDB riser on metal3
    rect metal3 [expr {$c0 - 0.5}] $gb_low [expr {$output + 0.3}] $gb_high
    via_stack $output $gb_low $gb_high

    # Link VIN to the cascode gates
    via2_area {*}$pi_band
    via_stack $axis [expr {$vin_low + 0.3}] [expr {$vin_high - 0.3}]

    # Cross-couple the loads through stubs beside the axis
    set pcy [dict get $pa cy]
    rect metal2 [expr {$axis - 0.9}] $ab_low [expr {$axis - 0.3}] [expr {$pcy + 0.3}]
    rect via1 [expr {$axis - 0.73}] [expr {$pcy - 0.3}] [expr {$axis - 0.47}] [expr {$pcy + 0.3}]
    rect metal2 [expr {$axis + 0.3}] $a_low [expr {$axis + 0.9}] [expr {$pcy + 0.3}]
    rect via1 [expr {$axis + 0.47}] [expr {$pcy - 0.3}] [expr {$axis + 0.73}] [expr {$pcy + 0.3}]
    lassign $node_ab x1 x2
    rect metal3 [expr {$axis - 0.9}] $ab_low $x2 $ab_high
    rect via2 [expr {$axis - 0.8}] [expr {$ab_low + 0.1}] [expr {$axis - 0.4}] [expr {$ab_high - 0.1}]
    via2_area $x1 $ab_low $x2 $ab_high
    lassign $node_a x1 x2
    rect metal3 $x1 $a_low [expr {$output + 0.3}] $a_high
    rect via2 [expr {$axis + 0.4}] [expr {$a_low + 0.1}] [expr {$axis + 0.8}] [expr {$a_high - 0.1}]
    via2_area $x1 $a_low $x2 $a_high
    via_stack $output $a_low $a_high

    # Link GH to the line driver riser
    lassign $gh_column x1 y1 x2 y2
    set link_low [expr {[dict get $nl y2] + 0.3}]
    set link_high [expr {[dict get $pl y1] - 0.3}]
    rect metal2 $x2 $link_low [expr {$keeper + 0.2}] $link_high
    rect via1 [expr {$keeper - 0.13}] [expr {$link_low + 0.1}] [expr {$keeper + 0.13}] [expr {$link_high - 0.1}]
    set limit [expr {$vh_low - 0.4}]
    via2_area $x1 $y1 $x2 $limit
    set gh [list $x1 0 $x2 $limit]
    lassign $gl_column x1 y1 x2 y2
    via2_area $x1 $y1 $x2 $limit
    set gl [list $x1 $y1 $right $limit]

    # Draw the substrate ring with its wide bottom band
    tap_ring 0 0 $right $top
    rect metal1 0 0 $right 4.0
    rect metal2 0 0 $right 4.0
    rect via1 0.2 0.2 [expr {$right - 0.2}] 3.8

    # Drop the source bands onto the rails
    foreach band $bands {
        lassign $band x1 y1 x2 y2
        foreach rail [list $vssd $vh] {
            lassign $rail a b c d
            via2_area $x1 [expr {max($y1, $b)}] $x2 [expr {min($y2, $d)}]
        }
    }
    lassign [span $ni] x1 x2
    via2_area $x1 4.3 $x2 [expr {[dict get $ni cy] - 0.15}]

    # Label the pins
    pin VIN metal3 0 $vin_low [expr {$axis + 0.3}] $vin_high
    pin VSS metal2 0 0 $right 4.0
    pin VSSD metal3 {*}$vssd
    pin VH metal3 {*}$vh
    pin G metal2 0 $g_low [expr {$input + 0.2}] $g_high
    pin GH metal3 {*}$gh
    pin GL metal3 {*}$gl

    finish $cell $previous
    return [list 0 0 [grid $right] [grid $top]]
}
