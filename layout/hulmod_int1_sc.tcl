source [file join [file dirname [file normalize [info script]]] draw.tcl]

set top hulmod_int1_sc

# unit capacitor
# Every bank and each integrating capacitor is two equal square cap_cmim
# units in parallel. The side comes from CAP_UNIT (um) so that the array
# follows the bank size; 11.5 um gives 200.2 fF a unit and 400.4 fF a bank.

set unit 11.5
if {[info exists env(CAP_UNIT)] && $env(CAP_UNIT) ne ""} {
    set unit $env(CAP_UNIT)
}
# the plate is centred on its cell, so an odd 5 nm step would put its edges off grid
if {abs($unit * 100 - round($unit * 100)) > 1e-6} {
    error "CAP_UNIT $unit is not a multiple of 0.01 um"
}
set pitch [expr {$unit + 1.8}]
set cmfb_side 6.0

# one row per half, common centroid about its middle, dummies at both ends
set row {dummy 0 1 2 3 int int 3 2 1 0 dummy}

# track levels, from the switches towards the capacitors
# Nets of the capacitor array and of the common-mode feedback share a level
# where their spans do not meet. The summing node runs between two grounded
# shields, and the output beside the references, to keep both away from the
# bottom-plate tracks, which swing with the input.
set levels {
    0 {OUT}
    1 {VREFN}
    2 {VCMI}
    3 {IN}
    4 {B3 VDD}
    5 {B2 VCTL}
    6 {B1}
    7 {B0}
    8 {SHIELD}
    9.5 {SUM}
    11 {SHIELD}
    12 {T3 IBIAS}
    13 {T2 VCM}
    14 {T1 RC}
    15 {T0 R}
    16 {VSS}
}
set track_pitch 0.75
set track_width 0.4

set gate_buses {TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 P1S P1SB P2S P2SB
    TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3}
set bus_pitch 0.55

set ports {INP INN SUMP SUMN OUTP OUTN VCTL VREFN VCMI VCM IBIAS TRK0 TRK1 TRK2 TRK3
    TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3
    P1S P1SB P2S P2SB VDD VSS}

# net of a half: per-side names get P or N, shared ones stay
proc side_net {net side} {
    if {[regexp {^(IN|OUT|SUM|R|RC|T[0-3]|B[0-3])$} $net]} {
        return $net$side
    }
    return $net
}

proc track_y {net} {
    global levels track_pitch track_base
    foreach {level names} $levels {
        if {[lsearch -exact $names $net] >= 0} {
            return [expr {$track_base + $level * $track_pitch}]
        }
    }
    error "no track level for $net"
}

# every drop to a track is recorded so that the tracks span what they serve
proc drop {side net x y} {
    global spans
    set sign [expr {$side eq "P" ? 1 : -1}]
    set track [expr {$sign * [track_y $net]}]
    draw::vertical [side_net $net $side] $x $y $track
    draw::square via4 $x $track 0.2
    dict lappend spans $side,$net $x
}

load $top

# vertical plan of the P half, mirrored for N
set channel_half [expr {[llength $gate_buses] * $bus_pitch / 2.0 + 0.5}]
set rail_outer [expr {$channel_half + 0.3}]
set ring_line [expr {$rail_outer + 0.32}]

# switch cells, the P variant with its gate contact towards the channel
# The generator's guard ring sits too close to the gate end that has no
# contact (pSD.i, pSD.j), so the gate-to-ring space is widened.
set sizes {nmos1 {sg13_lv_nmos 1} nmos4 {sg13_lv_nmos 4} pmos2 {sg13_lv_pmos 2}}
set cells [dict create]
set ring_height 0
foreach {name size} $sizes {
    lassign $size kind width
    set upper [draw::device $kind w $width l 0.13 nf 1 guard 1 topc 0 botc 1 diff_gate_space 0.3]
    set lower [draw::device $kind w $width l 0.13 nf 1 guard 1 topc 1 botc 0 diff_gate_space 0.3]
    dict set cells $name P $upper
    dict set cells $name N $lower
    dict set cells $name width $width
    set ring [dict get [draw::pins $upper $top] ring]
    set ring_height [expr {max($ring_height, [lindex $ring 3] - [lindex $ring 1])}]
}
# The switch row is kept tall enough for the bootstrapped track switch of
# each bank (about eight small devices and a boost capacitor) beside the
# release switches. The input track level (IN) is kept free for it as well.
set room_height 12.0
set room_width 24.0
set stack_base [expr {$rail_outer + max($room_height, $ring_line - $rail_outer + $ring_height + 0.6)}]
set track_base [expr {$stack_base + 0.8 + 0.8}]
set band_top [expr {$track_base + [lindex $levels end-1] * $track_pitch}]
set plate_edge [expr {$band_top + 3.1}]

# capacitor columns
set columns {}
for {set index 0} {$index < [llength $row]} {incr index} {
    lappend columns [expr {$index * $pitch}]
}
set array_right [expr {[lindex $columns end] + $unit / 2.0 + 0.6}]
set sense_x [expr {$array_right + 0.6 + $cmfb_side / 2.0 + 0.6}]
set refresh_x [expr {$sense_x + $cmfb_side + 1.8}]

set unit_cell [draw::device cap_cmim w $unit l $unit]
set cmfb_cell [draw::device cap_cmim w $cmfb_side l $cmfb_side]

# one capacitor with its plate stubs
# The top plate leaves on TopMetal1 and drops through TopVia1 beside the
# plate, more than 1.17 um from the MIM contact. The bottom plate leaves on
# a Metal5 tab whose Via4 keeps 0.81 um from the MIM (MIM.i).
set forbidden {}
proc capacitor {side cell side_length x top_net bottom_net} {
    global plate_edge forbidden
    set sign [expr {$side eq "P" ? 1 : -1}]
    set offset [expr {min(2.0, $side_length / 2.0 - 1.1)}]
    set centre [expr {$sign * ($plate_edge + $side_length / 2.0 + 0.6)}]
    draw::place $cell $x $centre

    set top_x [expr {$x - $offset}]
    set via5_y [expr {$plate_edge - 1.42}]
    set via4_y [expr {$via5_y - 1.0}]
    draw::rect m6 [expr {$top_x - 0.82}] [expr {$sign * ($plate_edge + 1.1)}] \
        [expr {$top_x + 0.82}] [expr {$sign * ($plate_edge - 2.24)}]
    draw::rect m5 [expr {$top_x - 0.41}] [expr {$sign * ($via5_y + 0.41)}] \
        [expr {$top_x + 0.41}] [expr {$sign * ($via4_y - 0.25)}]
    draw::square via5 $top_x [expr {$sign * $via5_y}] 0.62
    draw::square via4 $top_x [expr {$sign * $via4_y}] 0.2
    drop $side $top_net $top_x [expr {$sign * $via4_y}]

    set bottom_x [expr {$x + $offset}]
    set tab_via [expr {$plate_edge - 0.9}]
    draw::rect m5 [expr {$bottom_x - 0.3}] [expr {$sign * ($plate_edge + 0.1)}] \
        [expr {$bottom_x + 0.3}] [expr {$sign * ($plate_edge - 1.15)}]
    draw::square via4 $bottom_x [expr {$sign * $tab_via}] 0.2
    drop $side $bottom_net $bottom_x [expr {$sign * $tab_via}]

    lappend forbidden $top_x $bottom_x
}

set spans [dict create]
foreach side {P N} {
    foreach part $row x $columns {
        switch -- $part {
            dummy {set nets {VSS VSS}}
            int {set nets {SUM OUT}}
            default {set nets [list T$part B$part]}
        }
        capacitor $side $unit_cell $unit $x {*}$nets
    }
    capacitor $side $cmfb_cell $cmfb_side $sense_x OUT VCTL
    capacitor $side $cmfb_cell $cmfb_side $refresh_x R RC
}

# switches
# Each device sits with its guard ring on the rail line. Drain and source
# rise on Metal2 to stacks at two heights and go up to their tracks on
# Metal4. The gate runs across the channel to the mirrored device.
proc free_x {x} {
    global forbidden
    set moved 1
    while {$moved} {
        set moved 0
        foreach column $forbidden {
            if {abs($x - $column) < 1.0} {
                set x [expr {$column + 1.0}]
                set moved 1
            }
        }
    }
    return [draw::snap $x]
}

set gate_lines [dict create]
set rings [dict create]
proc switch_pair {size x drain source gate} {
    global cells top ring_line stack_base gate_lines rings
    foreach side {P N} {
        set sign [expr {$side eq "P" ? 1 : -1}]
        set cell [dict get $cells $size $side]
        set info [draw::pins $cell $top]
        lassign [dict get $info ring] ring_left ring_bottom ring_right ring_top
        set origin [expr {$sign * ($ring_line - ($sign > 0 ? $ring_bottom : -$ring_top))}]
        draw::place $cell $x $origin

        foreach pin {D S} net [list $drain $source] lift {0 0.8} {
            lassign [dict get $info $pin] pin_x pin_y
            set pin_x [expr {$x + $pin_x}]
            set pin_y [expr {$origin + $pin_y}]
            set stack_y [expr {$sign * ($stack_base + $lift)}]
            draw::rect m2 [expr {$pin_x - 0.1}] $pin_y [expr {$pin_x + 0.1}] \
                [expr {$stack_y + $sign * 0.25}]
            draw::stack $pin_x $stack_y m2 m4
            drop $side $net $pin_x $stack_y
        }

        lassign [dict get $info G] gate_x gate_y
        dict set gate_lines $gate,$x,$side [list [expr {$x + $gate_x}] [expr {$origin + $gate_y}]]
        dict lappend rings [string range $size 0 3] [list [expr {$x + $ring_left}] [expr {$x + $ring_right}]]
    }
}

set room_starts [dict create]
for {set bank 0} {$bank < 4} {incr bank} {
    set cursor [free_x [expr {[lindex $columns [expr {3 * $bank}]] + 4.0}]]
    switch_pair nmos4 $cursor B$bank VREFN RLB$bank
    set cursor [free_x [expr {$cursor + 2.6}]]
    switch_pair nmos4 $cursor T$bank SUM REL$bank
    set cursor [free_x [expr {$cursor + 2.6}]]
    switch_pair nmos1 $cursor T$bank VCMI TOP$bank
    dict set room_starts $bank $cursor
}

set cursor [free_x [expr {max([lindex $columns end] + 4.0, [dict get $room_starts 3] + 1.5 + $room_width + 1.5)}]]
foreach {drain source gate} {R OUT P1S R VCM P2S RC VCTL P1S RC IBIAS P2S} {
    switch_pair nmos1 $cursor $drain $source $gate
    set cursor [free_x [expr {$cursor + 2.6}]]
}
set cursor [free_x [expr {$cursor + 1.4}]]
foreach {drain source gate} {R OUT P1SB R VCM P2SB} {
    switch_pair pmos2 $cursor $drain $source $gate
    set cursor [free_x [expr {$cursor + 3.4}]]
}

# room for the track switches
# Their input track and gate buses are drawn now and reach every room, so
# that the ports exist. The rooms are printed for the next drawing step.
set rooms {}
for {set bank 0} {$bank < 4} {incr bank} {
    set room_left [expr {[dict get $room_starts $bank] + 1.5}]
    set room_right [expr {$room_left + $room_width}]
    lappend rooms $room_right
    puts [format "room for the bank %d track switch: x %.2f to %.2f, |y| %.2f to %.2f" \
        $bank $room_left $room_right [expr {$rail_outer + 0.5}] [expr {$stack_base - 0.5}]]
}

# gate lines and buses
# The buses run in the channel to the left edge, where the gate ports are.
set left_joins {VSS VCMI VREFN}
set right_joins {VDD VCTL VCM IBIAS}
set left_edge [expr {-$pitch / 2.0 - 0.6 * [llength $left_joins] - 1.4}]
set bus_ends [dict create]
foreach room_right $rooms bank {0 1 2 3} {
    dict set bus_ends TRK$bank $room_right
    dict set bus_ends TRKB$bank $room_right
}
foreach side {P N} {
    dict lappend spans $side,IN [expr {$left_edge + 0.3}] [lindex $rooms end]
}
dict for {key point} $gate_lines {
    lassign [split $key ,] gate x side
    if {$side ne "P"} continue
    lassign $point gate_x upper_y
    set lower_y [lindex [dict get $gate_lines $gate,$x,N] 1]
    draw::rect m2 [expr {$gate_x - 0.1}] $upper_y [expr {$gate_x + 0.1}] $lower_y
    set bus [lsearch $gate_buses $gate]
    set bus_y [expr {-$channel_half + 0.5 + ($bus + 0.5) * $bus_pitch}]
    draw::square via2 $gate_x $bus_y 0.2
    draw::rect m3 [expr {$gate_x - 0.15}] [expr {$bus_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$bus_y + 0.15}]
    if {![dict exists $bus_ends $gate] || [dict get $bus_ends $gate] < $gate_x} {
        dict set bus_ends $gate $gate_x
    }
}
foreach gate $gate_buses {
    set bus [lsearch $gate_buses $gate]
    set bus_y [expr {-$channel_half + 0.5 + ($bus + 0.5) * $bus_pitch}]
    draw::rect m3 $left_edge [expr {$bus_y - 0.15}] [expr {[dict get $bus_ends $gate] + 0.15}] [expr {$bus_y + 0.15}]
    draw::label $gate m3 [expr {$left_edge + 0.15}] $bus_y [expr {[lsearch $ports $gate] + 1}]
}

# body rails on Metal1 along the guard rings
set rail_spans [dict create]
foreach {kind net} {nmos VSS pmos VDD} {
    set left 1e9
    set right -1e9
    foreach span [dict get $rings $kind] {
        set left [expr {min($left, [lindex $span 0] - 0.08)}]
        set right [expr {max($right, [lindex $span 1] + 0.08)}]
    }
    dict set rail_spans $net [list $left $right]
}

# joins of the two halves on Metal4, left and right of everything
set joins [dict create]
set position [expr {-$pitch / 2.0 - 0.6}]
foreach net $left_joins {
    dict set joins $net $position
    set position [expr {$position - 0.6}]
}
set position [expr {$cursor + 1.0}]
foreach net $right_joins {
    dict set joins $net $position
    set position [expr {$position + 0.6}]
}
set right_edge [expr {$position + 0.6}]

dict for {net x} $joins {
    set upper [track_y $net]
    draw::vertical $net $x $upper [expr {-$upper}]
    foreach side {P N} sign {1 -1} {
        draw::square via4 $x [expr {$sign * $upper}] 0.2
        dict lappend spans $side,$net $x
    }
    if {[dict exists $rail_spans $net]} {
        lassign [dict get $rail_spans $net] left right
        set left [expr {min($left, $x - 0.3)}]
        set right [expr {max($right, $x + 0.3)}]
        foreach sign {1 -1} {
            set rail_y [expr {$sign * ($rail_outer + 0.2)}]
            draw::rect m1 $left [expr {$rail_y - 0.2}] $right [expr {$rail_y + 0.2}]
            draw::stack $x $rail_y m1 m4
        }
    }
}

# tracks on Metal5
set to_right {SUM OUT}
foreach side {P N} {
    dict for {key xs} $spans {
        lassign [split $key ,] track_side net
        if {$track_side ne $side} continue
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.3}]
        set right [expr {[lindex $xs end] + 0.3}]
        if {[lsearch $to_right $net] >= 0} {
            set right $right_edge
        }
        set y [expr {($side eq "P" ? 1 : -1) * [track_y $net]}]
        set half [expr {$track_width / 2.0}]
        draw::rect m5 $left [expr {$y - $half}] $right [expr {$y + $half}]

        set name [side_net $net $side]
        if {$name ne $net || $side eq "P"} {
            set index [expr {[lsearch $ports $name] + 1}]
            if {$index > 0} {
                set label_x [expr {[lsearch $to_right $net] >= 0 || [lsearch $right_joins $net] >= 0 ? $right - 0.2 : $left + 0.2}]
                draw::label $name m5 $label_x $y $index
            }
        }
    }
}

# shields of the summing node, tied to the ground join
set ground_x [dict get $joins VSS]
foreach {level names} $levels {
    if {$names ne "SHIELD"} continue
    foreach sign {1 -1} {
        set y [expr {$sign * ($track_base + $level * $track_pitch)}]
        draw::rect m5 [expr {$ground_x - 0.3}] [expr {$y - $track_width / 2.0}] $right_edge [expr {$y + $track_width / 2.0}]
        draw::square via4 $ground_x $y 0.2
    }
}

select top cell
puts "hulmod_int1_sc: unit $unit um, bbox [box values]"

foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {save $cell}
}
gds write $top.gds
quit -noprompt
