namespace eval draw {
    variable grid 0.005
    variable verticals {}
    variable devices {}
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks
# Cuts are stacked directly, which the kit allows from Via1 to Via4. Each
# intermediate metal gets a 0.4 um square so that it meets the minimum area.

proc draw::stack {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set level $first} {$level <= $last} {incr level} {
        if {$level != $first && $level != $last} {
            square [lindex $levels $level] $x $y 0.4
        }
    }
    if {$from eq "m1"} {
        square m1 $x $y 0.4
    }
    for {set level $first} {$level < $last} {incr level} {
        square via[expr {$level + 1}] $x $y 0.2
    }
}

# vertical metal4 between a via stack and a metal5 track

proc draw::blocking {net x y1 y2 {width 0.26}} {
    variable verticals
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    foreach other $verticals {
        lassign $other other_net other_x other_low other_high other_width
        if {$other_net eq $net} continue
        set gap [expr {abs($other_x - $x) - ($width + $other_width) / 2.0}]
        if {$gap < 0.21 && $low < $other_high + 0.21 && $other_low < $high + 0.21} {
            return $other
        }
    }
    return {}
}

proc draw::vertical {net x y1 y2 {width 0.26}} {
    variable verticals
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    set other [blocking $net $x $y1 $y2 $width]
    if {$other ne ""} {
        error "metal4 of $net at x=$x meets metal4 of [lindex $other 0] at x=[lindex $other 1]"
    }
    lappend verticals [list $net $x $low $high $width]
    rect m4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
}

proc draw::label {net layer x y {index ""}} {
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::label $net c $layer
    if {$index ne ""} {
        select area label
        port make $index
        select clear
    }
}

# kit devices
# gencell_makecell draws each distinct device once and returns its cell name.

proc draw::device {kind args} {
    return [magic::gencell_makecell sg13g2::$kind {*}$args]
}

proc draw::place {cell x y {name ""}} {
    set x [snap $x]
    set y [snap $y]
    set instance [getcell $cell child 0 0 parent ${x}um ${y}um]
    if {$name ne ""} {
        select cell $instance
        identify $name
        select clear
        set instance $name
    }
    return $instance
}

# Pin places of a generated MOSFET, relative to its origin: label centres
# of D, S and G, and the guard ring's centre lines (FIXED_BBOX).

proc draw::pins {cell top} {
    variable devices
    if {[dict exists $devices $cell]} {
        return [dict get $devices $cell]
    }
    load $cell
    box values 0 0 0 0
    set info [dict create]
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] x y
        dict set info $pin [list $x $y]
    }
    dict set info ring [property FIXED_BBOX]
    load $top
    dict set devices $cell $info
    return $info
}
