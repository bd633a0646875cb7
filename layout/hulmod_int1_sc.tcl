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

# track switch devices, sizes and nets read from the schematic
# Every bank side has the same bootstrapped switch, XMkSn and the boost
# capacitor XCBkS. Nets are kept without their bank and side (G0P is G,
# TRK0 is TRK, INP is IN), so that the drawing can be checked against them.
set schematic [file join [file dirname [file normalize [info script]]] .. cells $top.spice]

proc generic_net {net bank side} {
    if {[regexp "^(\\w+?)$bank$side\$" $net -> stem]} {return $stem}
    if {[regexp "^(\\w+?)$bank\$" $net -> stem]} {return $stem}
    if {$net eq "IN$side"} {return IN}
    return $net
}

proc read_track_switches {path} {
    set devices [dict create]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        if {![regexp {^X(M|CB)([0-3])([PN])(\d*)\s} $line -> type bank side number]} continue
        if {$type eq "M" && [lsearch {3 4 5} $number] >= 0} continue
        set cut [string first "\$" $line]
        if {$cut >= 0} {set line [string range $line 0 [expr {$cut - 1}]]}
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set parameters [dict create]
        foreach word $words {
            if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {dict set parameters $key $value}
        }
        if {$type eq "CB"} {
            set nets [lrange $words 0 1]
            set name boost
            set model cap_cmim
        } else {
            set nets [lrange $words 0 3]
            set name $number
            set model [lindex $words 4]
        }
        set generic {}
        foreach net $nets {lappend generic [generic_net $net $bank $side]}
        dict set devices $bank,$side,$name [dict create model $model nets $generic parameters $parameters]
    }
    return $devices
}

set track_switches [read_track_switches $schematic]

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

# track switches
# Each bank side gets its bootstrapped switch in the room right of its TOP
# switch. Row A stands on the ground rail with its gates towards the channel,
# row B (the PMOS) stands above it turned over, and the switch nets run on
# Metal3 between the rows. The boost capacitor covers both rows.

# device, row, centre from the room's left edge, net of its left pin, and
# where the gate line turns off towards its track or bus
# M7 and M10 share a ring side and a well on CH. The well of M14 is on VDD
# and stays 1.8 um of p-well away from it (NW.b1).
set track_switch_plan {
    1  A 1.0   B  2.2
    11 A 3.4   CL 2.2
    13 A 5.8   K  2.2
    15 A 8.2   B  8.2
    12 A 10.6  K  10.6
    6  A 13.0  CL 13.0
    9  A 15.4  X  15.4
    8  A 17.8  X  19.105
    7  B 13.0  CH 11.9
    10 B 14.53 G  15.63
    14 B 18.85 K  19.95
}
# G runs between K and CH, which follow it while tracking, and away from VDD
set switch_tracks {B IN CL X K G CH VDD}
set switch_track_pitch 0.55
set risers {B 0.745 IN 3.655}
set boost_left 0.2

set switch_cells [dict create]
proc switch_cell {model width length row side} {
    global switch_cells
    set below [expr {($row eq "A") == ($side eq "P")}]
    set key $model,$width,$length,$below
    if {![dict exists $switch_cells $key]} {
        dict set switch_cells $key [draw::device $model w $width l $length nf 1 guard 1 \
            topc [expr {!$below}] botc $below diff_gate_space 0.3 viasrc 0 viadrn 0]
    }
    return [dict get $switch_cells $key]
}

proc plan_device {bank side number row} {
    global track_switches top
    set device [dict get $track_switches $bank,$side,$number]
    set parameters [dict get $device parameters]
    set cell [switch_cell [dict get $device model] [dict get $parameters w] [dict get $parameters l] $row $side]
    return [list $device $cell [draw::pins $cell $top]]
}

# vertical plan in the P half, the same for every bank
set pin_top 0
set row_b_base 0
foreach {number row offset left_net turn} $track_switch_plan {
    for {set bank 0} {$bank < 4} {incr bank} {
        foreach side {P N} {
            if {![dict exists $track_switches $bank,$side,$number]} {
                error "XM$bank$side$number is not in the schematic"
            }
        }
        lassign [plan_device $bank P $number $row] device cell info
        lassign [dict get $info ring] ring_left ring_bottom ring_right ring_top
        set strip_end [expr {([dict get $device parameters w] - 0.14) / 2.0 - 0.145}]
        set pin_y [lindex [dict get $info D] 1]
        if {$row eq "A"} {
            set pin_top [expr {max($pin_top, $ring_line - $ring_bottom + $pin_y + $strip_end)}]
        } else {
            dict set row_b_pins $number [expr {$pin_y - $strip_end - $ring_bottom}]
        }
    }
}
if {[dict size $track_switches] != 8 * ([llength $track_switch_plan] / 5 + 1)} {
    error "the schematic's track switches differ from the drawn plan"
}
set switch_track_base [expr {$pin_top + 0.45}]
proc switch_track {net} {
    global switch_tracks switch_track_base switch_track_pitch
    set index [lsearch $switch_tracks $net]
    if {$index < 0} {error "no switch track for $net"}
    return [expr {$switch_track_base + $index * $switch_track_pitch}]
}
set top_track [switch_track [lindex $switch_tracks end]]
dict for {number lift} $row_b_pins {
    set row_b_base [expr {max($row_b_base, $top_track + 0.45 - $lift)}]
}
# Metal5 wider than 5 um keeps 0.6 um from a parallel track (M5.f)
set boost_top [expr {$track_base - $track_width / 2.0 - 0.65}]

# metal2 of the rooms, checked for spacing as it is drawn
set room_metal2 {}
proc room_m2 {net x1 y1 x2 y2 {draw 1}} {
    global room_metal2
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach other $room_metal2 {
        lassign $other other_net other_left other_bottom other_right other_top
        if {$other_net eq $net} continue
        if {$left < $other_right + 0.21 && $other_left < $right + 0.21 &&
                $bottom < $other_top + 0.21 && $other_bottom < $top + 0.21} {
            error "metal2 of $net at ($left, $bottom) meets metal2 of $other_net"
        }
    }
    lappend room_metal2 [list $net $left $bottom $right $top]
    if {$draw} {draw::rect m2 $left $bottom $right $top}
}

# metal2 from a point to a switch track, with its via
proc to_track {net side x y drops_name} {
    upvar $drops_name drops
    set sign [expr {$side eq "P" ? 1 : -1}]
    set track [expr {$sign * [switch_track $net]}]
    set step [expr {$track > $y ? 0.15 : -0.15}]
    set end [expr {$track + $step}]
    # Metal2 area of at least 0.144 um2 (M2.d)
    if {abs($end - $y + $step) < 0.75} {
        set end [expr {$y - $step + ($step > 0 ? 0.75 : -0.75)}]
    }
    room_m2 $net [expr {$x - 0.1}] [expr {$y - $step}] [expr {$x + 0.1}] $end
    draw::square via2 $x $track 0.2
    dict lappend drops $net $x
}

set boost_cells [dict create]
set vdd_drops {}
proc track_switch {bank side room_left} {
    global track_switches track_switch_plan risers boost_left boost_top boost_cells
    global ring_line row_b_base gate_lines rings vdd_drops
    set sign [expr {$side eq "P" ? 1 : -1}]
    set drops [dict create]
    set full [list B B$bank$side IN IN$side CL CL$bank$side CH CH$bank$side]

    foreach {number row offset left_net turn} $track_switch_plan {
        lassign [plan_device $bank $side $number $row] device cell info
        lassign [dict get $device nets] drain gate source body
        set width [dict get $device parameters w]
        lassign [dict get $info ring] ring_left ring_bottom ring_right ring_top
        set base [expr {$row eq "A" ? $ring_line : $row_b_base}]
        set origin [expr {$sign * ($base - ($sign > 0 ? $ring_bottom : -$ring_top))}]
        set x [expr {$room_left + $offset}]
        draw::place $cell $x $origin
        if {$row eq "A"} {
            if {$body ne "VSS"} {error "XM$bank$side$number in row A needs its body on VSS"}
            dict lappend rings nmos [list [expr {$x + $ring_left}] [expr {$x + $ring_right}]]
        }

        # source and drain, by the side of the device they leave from
        if {$left_net eq $drain} {
            set pin_nets [list $drain $source]
        } elseif {$left_net eq $source} {
            set pin_nets [list $source $drain]
        } else {
            error "XM$bank$side$number has no $left_net on its source or drain"
        }
        # The generator's Metal2 on a source or drain narrower than 1 um
        # comes within 0.21 um of the gate contact (M2.b), so the cells are
        # made without it and Via1 sits at the end of the Metal1 strip away
        # from the gate. The strip is w - 0.14 long.
        lassign [dict get $info G] gate_x gate_y
        set strip_end [expr {($width - 0.14) / 2.0 - 0.145}]
        foreach pin {D S} net $pin_nets ring_side [list $ring_left $ring_right] {
            lassign [dict get $info $pin] pin_x pin_y
            set via_y [expr {$origin + $pin_y + ($pin_y > $gate_y ? $strip_end : -$strip_end)}]
            set pin_x [expr {$x + $pin_x}]
            set pin_y [expr {$origin + $pin_y}]
            if {$net eq $body} {
                draw::rect m1 [expr {$x + $ring_side}] [expr {$pin_y - 0.15}] $pin_x [expr {$pin_y + 0.15}]
            } elseif {$net eq "VSS"} {
                error "XM$bank$side$number has VSS on a pin that is not tied to its ring"
            }
            if {$net ne "VSS"} {
                draw::square via1 $pin_x $via_y 0.2
                to_track $net $side $pin_x $via_y drops
            }
        }

        # gate, with a jog inside the ring where it turns off
        set pin_y [lindex [dict get $info D] 1]
        set away [expr {$gate_y > $pin_y ? 0.25 : -0.25}]
        set gate_x [expr {$x + $gate_x}]
        set gate_y [expr {$origin + $gate_y}]
        set turn_x [draw::snap [expr {$room_left + $turn}]]
        set start_y $gate_y
        if {abs($turn_x - $gate_x) > 0.001} {
            set start_y [expr {$gate_y + $away}]
            room_m2 $gate [expr {$gate_x - 0.1}] $gate_y [expr {$gate_x + 0.1}] $start_y
            room_m2 $gate [expr {min($gate_x, $turn_x) - 0.1}] [expr {$start_y - 0.1}] \
                [expr {max($gate_x, $turn_x) + 0.1}] [expr {$start_y + 0.1}]
        }
        if {[regexp {^TRKB?$} $gate]} {
            dict set gate_lines $gate$bank,$turn_x,$side [list $turn_x $start_y]
            room_m2 $gate [expr {$turn_x - 0.1}] 0 [expr {$turn_x + 0.1}] $start_y 0
        } else {
            to_track $gate $side $turn_x $start_y drops
        }
    }

    # boost capacitor, both plates leaving on its right
    set boost [dict get $track_switches $bank,$side,boost]
    if {[dict get $boost nets] ne {CH CL}} {error "XCB$bank$side is not between CH and CL"}
    set width [dict get $boost parameters w]
    set length [dict get $boost parameters l]
    if {![dict exists $boost_cells $width,$length]} {
        dict set boost_cells $width,$length [draw::device cap_cmim w $width l $length]
    }
    set centre_x [expr {$room_left + $boost_left + $width / 2.0 + 0.6}]
    set centre_y [expr {$boost_top - $length / 2.0 - 0.6}]
    draw::place [dict get $boost_cells $width,$length] $centre_x [expr {$sign * $centre_y}]
    set edge [expr {$centre_x + $width / 2.0 + 0.6}]
    set offset [expr {min(2.0, $length / 2.0 - 1.1)}]

    set plate_y [expr {$centre_y + $offset}]
    draw::rect m6 [expr {$edge - 1.1}] [expr {$sign * ($plate_y - 0.82)}] \
        [expr {$edge + 2.24}] [expr {$sign * ($plate_y + 0.82)}]
    draw::square via5 [expr {$edge + 1.42}] [expr {$sign * $plate_y}] 0.62
    draw::rect m5 [expr {$edge + 1.01}] [expr {$sign * ($plate_y - 0.41)}] \
        [expr {$edge + 2.67}] [expr {$sign * ($plate_y + 0.41)}]
    set tab_y [expr {$centre_y - $offset}]
    draw::rect m5 [expr {$edge - 0.1}] [expr {$sign * ($tab_y - 0.3)}] \
        [expr {$edge + 1.15}] [expr {$sign * ($tab_y + 0.3)}]
    foreach net {CH CL} plate_x [list [expr {$edge + 2.42}] [expr {$edge + 0.9}]] y [list $plate_y $tab_y] {
        set track [expr {$sign * [switch_track $net]}]
        draw::square via4 $plate_x [expr {$sign * $y}] 0.2
        draw::vertical [dict get $full $net] $plate_x [expr {$sign * $y}] $track
        draw::square via3 $plate_x $track 0.2
        dict lappend drops $net $plate_x
    }

    # input and bottom plate up to their tracks in the band
    foreach {net offset} $risers {
        set x [expr {$room_left + $offset}]
        set track [expr {$sign * [switch_track $net]}]
        set band_net [expr {$net eq "B" ? "B$bank" : $net}]
        set band_y [expr {$sign * [track_y $band_net]}]
        while {[draw::blocking [dict get $full $net] $x $track $band_y] ne ""} {
            set x [expr {$x + 0.1}]
        }
        draw::square via3 $x $track 0.2
        drop $side $band_net $x $track
        dict lappend drops $net $x
    }

    # switch tracks on Metal3, VDD later as one line for all banks
    dict for {net xs} $drops {
        if {$net eq "VDD"} {
            lappend vdd_drops {*}$xs
            continue
        }
        set xs [lsort -real $xs]
        set y [expr {$sign * [switch_track $net]}]
        draw::rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
}

set rooms {}
for {set bank 0} {$bank < 4} {incr bank} {
    set room_left [expr {[dict get $room_starts $bank] + 1.5}]
    set room_right [expr {$room_left + $room_width}]
    lappend rooms $room_right
    foreach side {P N} {
        track_switch $bank $side $room_left
    }
    puts [format "track switch of bank %d: x %.2f to %.2f" $bank $room_left $room_right]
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

# supply of the track switches, one Metal3 line a half from the VDD join
# It crosses every room in full, the first one too, so that all banks see
# the same wiring.
set supply_x [dict get $joins VDD]
set supply_left [expr {[dict get $room_starts 0] + 1.5}]
foreach sign {1 -1} {
    set y [expr {$sign * [switch_track VDD]}]
    draw::rect m3 [expr {min($supply_left, [tcl::mathfunc::min {*}$vdd_drops] - 0.2)}] [expr {$y - 0.15}] \
        [expr {$supply_x + 0.2}] [expr {$y + 0.15}]
    draw::square via3 $supply_x $y 0.2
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

# save renames the edit cell, so each cell is loaded before it is saved
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        load $cell
        save
    }
}
load $top
gds write $top.gds
quit -noprompt
