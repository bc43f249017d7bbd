# Layout painting helpers

namespace eval paint {
    namespace export rect pin
}

# Round to the 5 nm grid
proc paint::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle in um
proc paint::rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Paint a rectangle, label it and make it a port
proc paint::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Place a cell with its lower-left corner at (x, y) in um and name the instance
proc paint::place {cell instance x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $instance
    select clear
}
