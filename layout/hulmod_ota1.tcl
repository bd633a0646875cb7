source [file join [file dirname [file normalize [info script]]] draw.tcl]

set top hulmod_ota1
set schematic [file join [file dirname [file normalize [info script]]] .. cells $top.spice]

set ports {INP INN OUTP OUTN VCTL CHOP CHOPB CHM CHMB IBIAS IB2 IB3 CLR VCMI VDD VSS}

# schematic devices
proc read_devices {path} {
    set devices [dict create]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        if {![regexp {^X(\w+)\s} $line -> name]} continue
        set cut [string first "\$" $line]
        if {$cut >= 0} {set line [string range $line 0 [expr {$cut - 1}]]}
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set parameters [dict create]
        foreach word $words {
            if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {dict set parameters $key $value}
        }
        if {[lsearch $words cap_cmim] == 2} {
            dict set devices $name [dict create model cap_cmim nets [lrange $words 0 1] parameters $parameters]
        } elseif {[lsearch -glob $words sg13_lv_*] == 4} {
            dict set devices $name [dict create model [lindex $words 4] nets [lrange $words 0 3] parameters $parameters]
        } else {
            error "X$name is neither a MOSFET nor a cap_cmim"
        }
    }
    return $devices
}

set devices [read_devices $schematic]

# mirror partners, A half left of the axis and B half right of it
set partners {
    MS1 MS2 MNC1 MNC2 MCO1 MCO2 MCO4 MCO3 MCI1 MCI2 MCI4 MCI3 MZ1 MZ2
    MGT1 MGT2 MGR1 MGR2 MGF1 MGF2 MGD1 MGD2 MGO1 MGO2
    MCG1 MCG3 MCG2 MCG4 MCG7 MCG5 MCG8 MCG6
    MP1 MP2 MCP1 MCP2 MCP3 MCP4 MPC1 MPC2 CGA CGB
}
set net_partners {GA GB INP INN FA FB SA SB OUTN OUTP GNA GNB GSA GSB GMA GMB BA BB PA PB QA QB}
proc partner_net {net} {
    global net_partners
    set index [lsearch -exact $net_partners $net]
    if {$index < 0} {return $net}
    return [lindex $net_partners [expr {$index ^ 1}]]
}
proc half_of {net} {
    global net_partners
    set index [lsearch -exact $net_partners $net]
    if {$index < 0} {return C}
    return [expr {$index % 2 ? "B" : "A"}]
}

# groups: rail height, body net and devices from the axis outwards
# Every device stands with its guard ring on the group's rail. A group
# marked mirrored starts at the given distance left of the axis (or one
# ring gap beside a centred group) and its partners go to the same places
# right of it. The bias groups form one column right of everything else.
set groups {
    sinks   {rail 0    body VSS mirrored 0.8  devices {MNC1 MCO1 MCO4 MS1}}
    bias_n1 {rail 0    body VSS column 1    devices {MB1 MB2 MB3 MB11}}
    chopper {rail 13   body VSS mirrored 0.8  devices {MCI1 MCI4 MZ1 MCG1 MCG7 MGO1 MGD1}}
    bias_n2 {rail 13   body VSS column 1    devices {MB8 MRL}}
    pair    {rail 26   body TAIL centred 0    devices {PAIR}}
    booster {rail 26   body VDD mirrored 10.5 devices {MCG2 MCG8 MGF1 MGR1 MGT1}}
    bias_p3 {rail 26   body VDD column 1    devices {MB4 MB5 MB6 MB7}}
    tail    {rail 39.5 body VDD centred 0     devices {MT1}}
    cascode {rail 39.5 body VDD beside tail   devices {MCP3 MCP1 MPC1}}
    bias_p4 {rail 39.5 body VDD column 1    devices {MB12}}
    sources {rail 54   body VDD mirrored 0.8  devices {MP1}}
}
set ring_gap 1.6
# straps and stubs reach this far past the ring line, into the gap
set overhang 0.5

# generated cells
# Widths are per finger, since gencell_makecell does not divide by nf. The
# gate contact is on top only, with the gate-to-ring space widened as in
# hulmod_int1_sc (pSD.i, pSD.j). From l = 0.42 um the fingers keep their
# own gate pads, because the generator's Metal2 gate strap comes 0.15 um
# from the source and drain strips there (M2.b); Metal3 joins the gates
# instead. Shorter fingers keep the strap, since their pads are too close
# to stand apart (M1.b).
set cells [dict create]
proc mos_cell {model width length fingers args} {
    global cells top
    set key [list $model $width $length $fingers $args]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set cell [draw::device $model w $width l $length nf $fingers guard 1 diff_gate_space 0.3 {*}$args]

    load $cell
    box values 0 0 0 0
    if {$fingers == 1} {
        set labels {D S G}
    } elseif {[dict get $args conn_gates]} {
        set labels {D0 S1 G}
    } else {
        set labels {D0 S1 G0}
    }
    lassign $labels first_label second_label gate_label
    findlabel $first_label
    lassign [box values] first centre
    findlabel $second_label
    set pitch [expr {[lindex [box values] 0] - $first}]
    findlabel $gate_label
    set gate_y [lindex [box values] 1]
    set ring [property FIXED_BBOX]
    load $top

    # via1 strip on each contact, as the generator sizes it
    set strip [expr {$width - 0.14 - ($length >= 0.42 || $width < 0.58 ? 0.01 : 0.22)}]
    set strip [expr {max($strip, 0.2) / 2.0}]
    set contacts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [expr {$first + $index * $pitch}]
    }
    set info [dict create cell $cell ring $ring centre $centre strip $strip gate_y $gate_y \
        contacts $contacts pitch $pitch fingers $fingers length $length width $width]
    dict set cells $key $info
    return $info
}

proc parameter {name key} {
    global devices
    return [dict get $devices $name parameters $key]
}

# cell and per-contact nets of a device as drawn in the A half
# Multi-finger devices put the source on the outer contacts, as the
# schematic's as and ad assume.
proc device_plan {name} {
    global devices
    if {$name eq "PAIR"} {
        set nets {TAIL TAIL FA TAIL FB TAIL FB TAIL FA TAIL FA TAIL FB TAIL FB TAIL FA TAIL TAIL}
        set gates {TAIL GA GA GB GB GB GB GA GA GA GA GB GB GB GB GA GA TAIL}
        foreach device {M1 M2} net {FA FB} gate {GA GB} {
            lassign [dict get $devices $device nets] drain device_gate source body
            if {$drain ne $net || $device_gate ne $gate || $source ne "TAIL" || $body ne "TAIL"} {
                error "X$device is not the pair device the layout draws"
            }
            if {[parameter $device ng] != 8} {error "X$device must have eight fingers"}
        }
        set length [parameter M1 l]
        set width [expr {[parameter M1 w] / 8.0}]
        if {[parameter M2 l] != $length || [parameter M2 w] != [parameter M1 w]} {error "XM1 and XM2 differ"}
        set info [mos_cell sg13_lv_pmos $width $length 18 conn_gates 0 topc 1 botc 1]
        return [list $info $nets $gates TAIL]
    }
    set device [dict get $devices $name]
    lassign [dict get $device nets] drain gate source body
    set fingers [parameter $name ng]
    set width [expr {double([parameter $name w]) / $fingers}]
    set length [parameter $name l]
    set extra [list topc 1 botc 0 conn_gates [expr {$fingers > 1 && $length < 0.42}]]
    # A contact on a dogbone finger comes too near the long gate contact (M1.b)
    if {$width < 0.3} {lappend extra polycov 80 viagate 80}
    set info [mos_cell [dict get $device model] $width $length $fingers {*}$extra]
    set nets {}
    for {set index 0} {$index <= $fingers} {incr index} {
        if {$fingers == 1} {
            lappend nets [expr {$index == 0 ? $drain : $source}]
        } else {
            lappend nets [expr {$index % 2 == 0 ? $source : $drain}]
        }
    }
    set gates [lrepeat $fingers $gate]
    return [list $info $nets $gates $body]
}

load $top

# placement
# A placed device keeps its cell info, its contact and gate nets from left
# to right as drawn, its group and its half. A B device is drawn from its
# A partner's cell turned about the axis, so its nets are taken in reverse.
set placed [dict create]
set spans [dict create]

proc partner_of {name} {
    global partners
    set index [lsearch -exact $partners $name]
    if {$index < 0} {return $name}
    return [lindex $partners [expr {$index ^ 1}]]
}

proc place_device {name group x side} {
    global placed groups spans devices
    set plan_name [expr {$side eq "B" ? [partner_of $name] : $name}]
    lassign [device_plan $plan_name] info nets gates body
    if {$side eq "B"} {
        set mapped {}
        foreach net [lreverse $nets] {lappend mapped [partner_net $net]}
        set nets $mapped
        set mapped {}
        foreach net [lreverse $gates] {lappend mapped [partner_net $net]}
        set gates $mapped
    }
    if {$name ne "PAIR"} {
        lassign [dict get $devices $name nets] drain gate source body
        if {[lsort -unique $nets] ne [lsort -unique [list $drain $source]] || [lsort -unique $gates] ne $gate} {
            error "X$name would be drawn on $nets with gate $gates"
        }
    }
    if {$body ne [dict get $groups $group body]} {error "X$name has its body on $body, not on its rail"}
    lassign [dict get $info ring] left bottom right ring_top
    set y [expr {[dict get $groups $group rail] - $bottom}]
    draw::place [dict get $info cell] $x $y X$name
    dict set placed $name [dict create info $info nets $nets gates $gates x [draw::snap $x] \
        y [draw::snap $y] group $group side $side]
    dict lappend spans $group,$side [list [expr {$x + $left}] [expr {$x + $right}] [expr {$y + $ring_top}]]
}

set column 0
foreach pass {core column} {
    dict for {group spec} $groups {
        if {[dict exists $spec column] != ($pass eq "column")} continue
        set names [dict get $spec devices]
        if {[dict exists $spec beside]} {
            set centred [lindex [dict get $groups [dict get $spec beside] devices] 0]
            set edge [expr {[lindex [dict get [lindex [device_plan $centred] 0] ring] 0] - $ring_gap}]
            dict set spec mirrored [expr {-$edge}]
        }
        if {[dict exists $spec mirrored]} {
            set edge [expr {-[dict get $spec mirrored]}]
            foreach name $names {
                lassign [dict get [lindex [device_plan $name] 0] ring] left bottom right
                set x [draw::snap [expr {$edge - $right}]]
                place_device $name $group $x A
                place_device [partner_of $name] $group [expr {-$x}] B
                set column [expr {max($column, -$x - $left)}]
                set edge [expr {$x + $left - $ring_gap}]
            }
        } elseif {[dict exists $spec centred]} {
            place_device [lindex $names 0] $group [dict get $spec centred] C
        } else {
            set edge [expr {$column + 2 * $ring_gap}]
            foreach name $names {
                lassign [dict get [lindex [device_plan $name] 0] ring] left bottom right
                set x [expr {$edge - $left}]
                place_device $name $group $x C
                set edge [expr {$x + $right + $ring_gap}]
            }
        }
    }
}

dict for {name device} $devices {
    if {[dict get $device model] eq "cap_cmim" || $name in {M1 M2}} continue
    if {![dict exists $placed $name]} {error "X$name is not placed"}
}

# capacitors below the sinks, plates leaving upwards
# The top plate leaves on TopMetal1 and drops through TopVia1 beside the
# plate, and the bottom plate leaves on a Metal5 tab, with the distances of
# hulmod_int1_sc (MIM.i). Both continue on a short Metal5 jog to wherever
# their Metal4 finds room through the rows above. The top plate leaves on
# the side of its own half, so that XCGA and XCGB are mirrored and the two
# plates of XCL each sit in the half of their net.
set plate_edge -4.0
set capacitors {CL 0 CGA -11.4 CGB 11.4}
set pins {}
set straps {}
set cap_cells [dict create]
foreach {name x} $capacitors {
    lassign [dict get $devices $name nets] top_net bottom_net
    set side [dict get $devices $name parameters w]
    if {$side != [dict get $devices $name parameters l]} {error "X$name is not square"}
    if {![dict exists $cap_cells $side]} {
        dict set cap_cells $side [draw::device cap_cmim w $side l $side]
    }
    draw::place [dict get $cap_cells $side] $x [expr {$plate_edge - $side / 2.0 - 0.6}] X$name

    set offset [expr {min(2.0, $side / 2.0 - 1.1)}]
    if {[half_of $top_net] eq "B"} {set offset [expr {-$offset}]}
    set key [expr {[half_of $top_net] eq "B" ? [partner_of $name] : $name}]
    set top_x [expr {$x - $offset}]
    set via5_y [expr {$plate_edge + 1.42}]
    set via4_y [expr {$via5_y + 1.0}]
    draw::rect m6 [expr {$top_x - 0.82}] [expr {$plate_edge - 1.1}] [expr {$top_x + 0.82}] [expr {$plate_edge + 2.24}]
    draw::rect m5 [expr {$top_x - 0.41}] [expr {$via5_y - 0.41}] [expr {$top_x + 0.41}] [expr {$via4_y + 0.25}]
    draw::square via5 $top_x $via5_y 0.62
    lappend pins [dict create net $top_net kind m5 x1 [expr {$top_x - 1.5}] x2 [expr {$top_x + 1.5}] \
        y $via4_y key $key:[expr {$name eq "CL" ? "plate" : "top"}] side [half_of $top_net] home $top_x]

    set bottom_x [expr {$x + $offset}]
    set tab_via [expr {$plate_edge + 0.9}]
    draw::rect m5 [expr {$bottom_x - 0.3}] [expr {$plate_edge - 0.1}] [expr {$bottom_x + 0.3}] [expr {$plate_edge + 1.15}]
    lappend pins [dict create net $bottom_net kind m5 x1 [expr {$bottom_x - 1.5}] x2 [expr {$bottom_x + 1.5}] \
        y $tab_via key $key:[expr {$name eq "CL" ? "plate" : "bottom"}] side [half_of $bottom_net] home $bottom_x]
}
set slot_low [expr {$plate_edge + 2.67 + 0.4}]

# device pins
# Source and drain reach Metal3 through Via2 on the generator's Metal2
# strips, the gate on its Metal2 pad. A multi-finger device gets one Metal3
# strap a net across its ring, a single finger one stub a contact. Each
# pin later drops on Metal4 from anywhere along its strap or stub.
proc add_pin {net x1 x2 y key side {kind m3}} {
    global pins straps
    if {$kind eq "m3"} {
        set rect [list [expr {$x1 - 0.12}] [expr {$y - 0.15}] [expr {$x2 + 0.12}] [expr {$y + 0.15}]]
        foreach other $straps {
            lassign $other other_net other_left other_bottom other_right other_top
            if {$other_net ne $net && [lindex $rect 0] < $other_right + 0.21 && $other_left < [lindex $rect 2] + 0.21 &&
                    [lindex $rect 1] < $other_top + 0.21 && $other_bottom < [lindex $rect 3] + 0.21} {
                error "Metal3 of $net ($key) at $rect meets Metal3 of $other"
            }
        }
        lappend straps [list $net {*}$rect]
        draw::rect m3 {*}$rect
    }
    lappend pins [dict create net $net kind $kind x1 [draw::snap $x1] x2 [draw::snap $x2] \
        y [draw::snap $y] key $key side $side]
}

dict for {name device} $placed {
    dict with device {}
    set ring [dict get $info ring]
    set left [expr {$x + [lindex $ring 0] - $overhang}]
    set right [expr {$x + [lindex $ring 2] + $overhang}]
    set centre [expr {$y + [dict get $info centre]}]
    set gate_y [expr {$y + [dict get $info gate_y]}]
    set strip [dict get $info strip]
    set fingers [dict get $info fingers]
    set contacts {}
    foreach contact [dict get $info contacts] {lappend contacts [expr {$x + $contact}]}
    set key_name [expr {$side eq "B" ? [partner_of $name] : $name}]

    # gate pads, grown away from the channel to meet the Metal2 area (M2.d)
    set gate_xs {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate_x [expr {([lindex $contacts $finger] + [lindex $contacts [expr {$finger + 1}]]) / 2.0}]
        lappend gate_xs $gate_x
        draw::rect m2 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.4}]
        if {$name eq "PAIR"} {
            set lower_y [expr {2 * $centre - $gate_y}]
            draw::rect m2 [expr {$gate_x - 0.15}] [expr {$lower_y - 0.4}] [expr {$gate_x + 0.15}] [expr {$lower_y + 0.1}]
        }
    }

    # A single finger whose strip is long enough gets two full straps,
    # otherwise one stub a contact, outwards. A short strip is lengthened
    # away from the gate to meet the Metal2 area, and the contact of a
    # dogbone finger gets more Metal1 (M1.d).
    set reach [expr {min(1.0, max(0.26, $strip - 0.3))}]
    set stubs [expr {$fingers == 1 && ($strip < $reach + 0.1 || $gate_y - $centre - $reach < 0.51)}]
    if {$stubs} {
        foreach contact $contacts net $nets index {0 1} {
            if {$strip < 0.4} {
                draw::rect m2 [expr {$contact - 0.1}] [expr {$centre + $strip + 0.045 - 0.8}] \
                    [expr {$contact + 0.1}] [expr {$centre - $strip}]
            }
            if {$strip < 0.11} {
                draw::rect m1 [expr {$contact - 0.15}] [expr {$centre - 0.33}] [expr {$contact + 0.15}] $centre
            }
            draw::square via2 $contact $centre 0.2
            if {$index == 0} {
                add_pin $net $left $contact $centre $key_name:c[expr {$side eq "B" ? 1 : 0}] $side
            } else {
                add_pin $net $contact $right $centre $key_name:c[expr {$side eq "B" ? 0 : 1}] $side
            }
        }
    }
    if {$fingers == 1} {
        set gate_x [lindex $gate_xs 0]
        draw::square via2 $gate_x $gate_y 0.2
        set gate_left $left
        set gate_right $right
        if {abs($gate_y - $centre) < 0.51} {
            set gate_left [expr {[lindex $contacts 0] + 0.45}]
            set gate_right [expr {[lindex $contacts 1] - 0.45}]
        }
        add_pin [lindex $gates 0] $gate_left $gate_right $gate_y $key_name:g $side
        if {$stubs} continue
    }

    # straps across the device
    if {$name eq "PAIR"} {
        set levels [list TAIL $centre FA [expr {$centre + 1.2}] FB [expr {$centre - 1.2}]]
    } elseif {$fingers == 1 && $side eq "B"} {
        set levels [list [lindex $nets 1] [expr {$centre - $reach}] [lindex $nets 0] [expr {$centre + $reach}]]
    } else {
        set levels [list [lindex $nets 0] [expr {$centre - $reach}] [lindex $nets 1] [expr {$centre + $reach}]]
    }
    foreach {net level} $levels {
        foreach contact $contacts contact_net $nets {
            if {$contact_net eq $net} {draw::square via2 $contact $level 0.2}
        }
        if {$name eq "PAIR" && $net ne "TAIL"} {
            add_pin $net $left $right $level PAIR:drain [half_of $net]
        } else {
            add_pin $net $left $right $level $key_name:[expr {$level < $centre ? "low" : "high"}] $side
        }
    }
    if {$fingers == 1} continue
    if {$name eq "PAIR"} {
        set lower_y [expr {2 * $centre - $gate_y}]
        foreach gate_x $gate_xs net $gates {
            switch -- $net {
                GA {draw::square via2 $gate_x $gate_y 0.2}
                GB {draw::square via2 $gate_x $lower_y 0.2}
                TAIL {
                    # dummy fingers, gate tied to the ring
                    set ring_top [expr {$y + [lindex $ring 3]}]
                    draw::rect m1 [expr {$gate_x - 0.13}] $gate_y [expr {$gate_x + 0.13}] $ring_top
                }
            }
        }
        # The gate straps reach 1 um past the ring and drop there, because a
        # drop from the upper strap across the pair would load GA alone.
        add_pin GA [expr {$left - 1.0}] $right $gate_y PAIR:gate A
        lset pins end [dict replace [lindex $pins end] x2 [draw::snap [expr {$left - 0.5}]]]
        add_pin GB $left [expr {$right + 1.0}] $lower_y PAIR:gate B
        lset pins end [dict replace [lindex $pins end] x1 [draw::snap [expr {$right + 0.5}]]]
        set pair_band [list $left $right $lower_y $gate_y]
    } else {
        foreach gate_x $gate_xs {draw::square via2 $gate_x $gate_y 0.2}
        add_pin [lindex $gates 0] $left $right $gate_y $key_name:g $side
    }
}

# body rails
# A Metal1 rail runs under the bottom side of every ring of a group and
# half, and a via stack at each end takes it up.
dict for {key members} $spans {
    lassign [split $key ,] group side
    set rail [dict get $groups $group rail]
    set body [dict get $groups $group body]
    set left 1e9
    set right -1e9
    foreach member $members {
        set left [expr {min($left, [lindex $member 0])}]
        set right [expr {max($right, [lindex $member 1])}]
    }
    set rail_y [expr {$rail - 0.12}]
    draw::rect m1 [expr {$left - 0.8}] [expr {$rail_y - 0.2}] [expr {$right + 0.8}] [expr {$rail_y + 0.2}]
    # an end that meets the rail of a neighbouring group is taken up once
    foreach end [list [expr {$left - 0.5}] [expr {$right + 0.5}]] tag {left right} {
        set near 0
        foreach pin $pins {
            if {[dict get $pin kind] eq "m1" && [dict get $pin net] eq $body &&
                    abs([dict get $pin y] - $rail_y) < 0.01 && abs([dict get $pin x1] - $end) < 1.0} {
                set near 1
            }
        }
        if {!$near} {add_pin $body $end $end $rail_y $group:$side:$tag C m1}
    }
}

# n-wells
# The generator's wells of neighbouring PMOS devices on VDD are joined into
# one rectangle a cluster, so that no gap under 0.62 um stays between them
# (NW.b). The pair keeps its own well on TAIL, 1.8 um from the others (NW.b1).
set clusters {}
dict for {key members} $spans {
    lassign [split $key ,] group side
    if {[dict get $groups $group body] ne "VDD"} continue
    set rail [dict get $groups $group rail]
    foreach member $members {
        lassign $member left right ring_top
        lappend clusters [list $rail [expr {$left - 0.46}] [expr {$right + 0.46}] [expr {$ring_top + 0.46}]]
    }
}
set clusters [lsort -real -index 1 $clusters]
set wells {}
foreach member $clusters {
    lassign $member rail left right ring_top
    set joined 0
    for {set index 0} {$index < [llength $wells]} {incr index} {
        lassign [lindex $wells $index] other_rail other_left other_right other_top
        if {$other_rail == $rail && $left < $other_right + 2.0} {
            lset wells $index [list $rail $other_left [expr {max($right, $other_right)}] [expr {max($ring_top, $other_top)}]]
            set joined 1
            break
        }
    }
    if {!$joined} {lappend wells $member}
}
foreach well $wells {
    lassign $well rail left right ring_top
    draw::rect nwell $left [expr {$rail - 0.46}] $right $ring_top
}

# supply bands
# VDD and VSS get one track for each rail height, joined on Metal4 later.
set rails [lsort -real -unique [lmap {group spec} $groups {dict get $spec rail}]]
proc track_net {net y} {
    global rails
    if {$net ni {VDD VSS}} {return $net}
    set band [lindex $rails 0]
    foreach rail $rails {
        if {$rail <= $y + 0.5} {set band $rail}
    }
    return $net@$band
}

# track slots on Metal5
# Each net takes the free slot that keeps its Metal4 short and its track off
# the Metal3 straps of other nets. Partner nets are placed together. Where
# their spans leave room they share one slot, so that both halves see the
# same wiring. Partners whose spans cross take slots 1.2 um apart, and the
# slot between them and the slots outside them stay empty along their
# spans, so that each sees only its partner on Metal5, and that weakly.
set slot_pitch 0.6
set slot_high 0
dict for {name device} $placed {
    set slot_high [expr {max($slot_high, [dict get $device y] + [lindex [dict get $device info ring] 3] + 1.0)}]
}
set slots {}
for {set y $slot_low} {$y <= $slot_high} {set y [expr {$y + $slot_pitch}]} {
    lappend slots [draw::snap $y]
}

# The drops of either half stay 0.6 um off the axis, so that partner
# tracks which meet there can still share a slot.
set pins [lmap pin $pins {
    switch -- [dict get $pin side] {
        A {dict set pin x2 [draw::snap [expr {min([dict get $pin x2], -0.6)}]]}
        B {dict set pin x1 [draw::snap [expr {max([dict get $pin x1], 0.6)}]]}
    }
    set pin
}]

set net_pins [dict create]
foreach pin $pins {
    dict lappend net_pins [track_net [dict get $pin net] [dict get $pin y]] $pin
}

set clocks {CHOP CHOPB CHM CHMB CLR}

# partner nets first, then the tail, which must stay beside the pair
set order {}
foreach {a b} $net_partners {
    if {[dict exists $net_pins $a]} {lappend order $a}
    if {[dict exists $net_pins $b]} {lappend order $b}
}
lappend order TAIL
set others {}
dict for {net list} $net_pins {
    if {$net ni $order} {lappend others [list $net [llength $list]]}
}
foreach item [lsort -integer -decreasing -index 1 $others] {lappend order [lindex $item 0]}

proc net_span {net} {
    global net_pins
    set left 1e9
    set right -1e9
    foreach pin [dict get $net_pins $net] {
        set left [expr {min($left, [dict get $pin x1])}]
        set right [expr {max($right, [dict get $pin x2])}]
    }
    return [list [expr {$left - 0.3}] [expr {$right + 0.3}]]
}

proc strap_overlap {net slot} {
    global straps
    lassign [net_span $net] left right
    set net [lindex [split $net @] 0]
    set length 0
    foreach strap $straps {
        lassign $strap other x1 y1 x2 y2
        if {$other eq $net || $y2 < $slot - 0.45 || $y1 > $slot + 0.45} continue
        set length [expr {$length + max(0, min($x2, $right) - max($x1, $left))}]
    }
    return $length
}

# A drop of another net that has to cross the input pair counts three
# times its length there, and a clock drop that has to cross a strap of a
# partner net counts 5 um more.
proc slot_cost {net slot} {
    global net_pins pair_band straps clocks
    lassign $pair_band pair_left pair_right pair_low pair_high
    set cost [expr {0.5 * [strap_overlap $net $slot]}]
    foreach pin [dict get $net_pins $net] {
        set y [dict get $pin y]
        set cost [expr {$cost + abs($slot - $y)}]
        if {$net in $clocks} {
            foreach strap $straps {
                lassign $strap other x1 y1 x2 y2
                if {[half_of $other] ne "C" && $x1 <= [dict get $pin x1] && $x2 >= [dict get $pin x2] &&
                        ($y1 + $y2) / 2.0 > min($y, $slot) && ($y1 + $y2) / 2.0 < max($y, $slot)} {
                    set cost [expr {$cost + 5}]
                }
            }
        }
        if {$net ni {TAIL FA FB GA GB} && [dict get $pin x1] >= $pair_left && [dict get $pin x2] <= $pair_right} {
            set crossed [expr {min($pair_high, max($slot, $y)) - max($pair_low, min($slot, $y))}]
            if {$crossed > 0} {set cost [expr {$cost + 2 * $crossed}]}
        }
    }
    return $cost
}

# a quiet slot only has to stay clear of tracks
proc slot_free {slot left right {quiet 0}} {
    global reserved
    foreach other $reserved {
        lassign $other other_slot other_left other_right other_quiet
        if {$quiet && $other_quiet} continue
        if {abs($other_slot - $slot) < 0.001 && $left < $other_right + 0.6 && $other_left < $right + 0.6} {
            return 0
        }
    }
    return 1
}

# clocks keep a slot away from the tracks of partner nets
proc beside_partner {slot left right} {
    global reserved slot_pitch
    foreach other $reserved {
        lassign $other other_slot other_left other_right other_quiet other_net
        if {$other_quiet || [half_of $other_net] eq "C"} continue
        if {abs(abs($other_slot - $slot) - $slot_pitch) < 0.001 && $left < $other_right && $other_left < $right} {
            return 1
        }
    }
    return 0
}

proc take_slot {net slot} {
    global reserved track_y reach
    lassign [net_span $net] left right
    lappend reserved [list $slot $left $right 0 $net]
    dict set track_y $net $slot
    dict set reach $net [list $left $right]
}

# No track runs over the input pair between its gate straps. A track there
# would be crossed by the drop from the upper gate strap only, and one half
# of the pair would see it.
set reserved {}
lassign $pair_band pair_left pair_right pair_low pair_high
foreach slot $slots {
    if {$slot > $pair_low - 0.45 && $slot < $pair_high + 0.45} {
        lappend reserved [list $slot $pair_left $pair_right 1]
    }
}
set track_y [dict create]
set reach [dict create]
foreach net $order {
    if {[dict exists $track_y $net]} continue
    lassign [net_span $net] left right
    set partner [partner_net $net]
    if {$partner eq $net || ![dict exists $net_pins $partner]} {
        set choices [lmap slot $slots {list [slot_cost $net $slot] $slot}]
        set found 0
        foreach choice [lsort -real -index 0 $choices] {
            set slot [lindex $choice 1]
            if {$net in $clocks && [beside_partner $slot $left $right]} continue
            if {[slot_free $slot $left $right]} {
                take_slot $net $slot
                set found 1
                break
            }
        }
        if {!$found} {error "no free track for $net"}
        continue
    }

    lassign [net_span $partner] partner_left partner_right
    set crossing [expr {$left < $partner_right + 0.6 && $partner_left < $right + 0.6}]
    set choices {}
    for {set index 0} {$index < [llength $slots]} {incr index} {
        set slot [lindex $slots $index]
        if {!$crossing} {
            lappend choices [list [expr {[slot_cost $net $slot] + [slot_cost $partner $slot]}] $slot $slot]
            continue
        }
        if {$index + 2 >= [llength $slots]} continue
        set upper [lindex $slots [expr {$index + 2}]]
        foreach {own other} [list $slot $upper $upper $slot] {
            set skew [expr {abs([strap_overlap $net $own] - [strap_overlap $partner $other])}]
            lappend choices [list [expr {[slot_cost $net $own] + [slot_cost $partner $other] + 2 * $skew}] $own $other]
        }
    }
    set found 0
    foreach choice [lsort -real -index 0 $choices] {
        lassign $choice cost own other
        if {![slot_free $own $left $right] || ![slot_free $other $partner_left $partner_right]} continue
        if {$crossing} {
            if {$own < $other} {
                set below [list [expr {$own - $slot_pitch}] $left $right]
                set above [list [expr {$other + $slot_pitch}] $partner_left $partner_right]
            } else {
                set below [list [expr {$other - $slot_pitch}] $partner_left $partner_right]
                set above [list [expr {$own + $slot_pitch}] $left $right]
            }
            set between [list [expr {($own + $other) / 2.0}] [expr {min($left, $partner_left)}] [expr {max($right, $partner_right)}]]
            if {![slot_free {*}$below 1] || ![slot_free {*}$above 1] || ![slot_free {*}$between 1]} continue
        }
        take_slot $net $own
        take_slot $partner $other
        if {$crossing} {
            lappend reserved [list [draw::snap [lindex $below 0]] {*}[lrange $below 1 2] 1]
            lappend reserved [list [draw::snap [lindex $above 0]] {*}[lrange $above 1 2] 1]
            lappend reserved [list [draw::snap [lindex $between 0]] {*}[lrange $between 1 2] 1]
        }
        set found 1
        break
    }
    if {!$found} {error "no free tracks for $net and $partner"}
}

# drops on Metal4
# The pins with the shortest straps go first, each followed by its partner
# in the other half, which tries the mirror place before it searches along
# its strap.
#
# Metal4 keeps its minimum area (M4.d), and two verticals of one net are
# either on one line or as far apart as two nets, to leave no notch (M4.b,
# V4.b).
proc metal4_span {y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    if {$high - $low < 0.3} {set high [expr {$low + 0.3}]}
    return [list $low $high]
}

proc free_metal4 {net x y1 y2} {
    lassign [metal4_span $y1 $y2] low high
    if {[draw::blocking $net $x $low $high] ne ""} {return 0}
    foreach other $draw::verticals {
        lassign $other other_net other_x other_low other_high other_width
        if {$other_net ne $net || abs($other_x - $x) < 0.001} continue
        set gap [expr {abs($other_x - $x) - (0.26 + $other_width) / 2.0}]
        if {$gap < 0.21 && $low - 0.15 < $other_high + 0.21 && $other_low < $high + 0.15 + 0.21} {return 0}
    }
    return 1
}

proc riser {net x y1 y2} {
    lassign [metal4_span $y1 $y2] low high
    draw::vertical $net $x $low $high
}

# Drops of other nets alongside, weighted by their nearness. A drop keeps
# away from them where its strap allows, because the side coupling of two
# long drops is the largest wiring load on the folding nodes.
proc neighbours {net x1 x2 y track} {
    lassign [metal4_span $y $track] low high
    set near {}
    foreach other $draw::verticals {
        lassign $other other_net other_x other_low other_high
        if {$other_net eq $net || $other_x < $x1 - 1.2 || $other_x > $x2 + 1.2} continue
        set length [expr {min($high, $other_high) - max($low, $other_low)}]
        if {$length > 0} {lappend near [list $other_x $length]}
    }
    return $near
}

proc crowding {near x} {
    set cost 0
    foreach item $near {
        lassign $item other_x length
        set distance [expr {abs($other_x - $x)}]
        if {$distance < 1.2} {set cost [expr {$cost + $length * (1.2 - $distance)}]}
    }
    return $cost
}

proc drop_search {net x1 x2 y track preferred} {
    set candidates {}
    if {$preferred >= $x1 && $preferred <= $x2} {
        lappend candidates [list [draw::snap $preferred] -1]
    }
    set near [neighbours $net $x1 $x2 $y $track]
    for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + 0.05}]} {
        lappend candidates [list [draw::snap $x] [expr {[crowding $near $x] + 0.2 * abs($x - $preferred)}]]
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        if {[free_metal4 $net $x $y $track]} {return $x}
    }
    return ""
}

# A pin whose partner has no drop yet looks for a place where the mirror
# place is free for the partner too.
proc pin_route {pin} {
    global track_y
    set subnet [track_net [dict get $pin net] [dict get $pin y]]
    return [list $subnet [dict get $pin x1] [dict get $pin x2] [dict get $pin y] [dict get $track_y $subnet]]
}

proc mirror_search {pin partner preferred} {
    lassign [pin_route $pin] net x1 x2 y track
    lassign [pin_route $partner] partner_subnet partner_x1 partner_x2 partner_y partner_track
    set low [expr {max($x1, -$partner_x2)}]
    set high [expr {min($x2, -$partner_x1)}]
    set near [neighbours $net $low $high $y $track]
    set partner_near [neighbours $partner_subnet [expr {-$high}] [expr {-$low}] $partner_y $partner_track]
    set candidates {}
    for {set x $low} {$x <= $high + 1e-6} {set x [expr {$x + 0.05}]} {
        set cost [expr {[crowding $near $x] + [crowding $partner_near [expr {-$x}]] + 0.2 * abs($x - $preferred)}]
        lappend candidates [list [draw::snap $x] $cost]
    }
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        if {![free_metal4 $net $x $y $track]} continue
        lassign [metal4_span $y $track] bottom top
        lappend draw::verticals [list $net $x [expr {$bottom - 0.15}] [expr {$top + 0.15}] 0.26]
        set free [free_metal4 $partner_subnet [draw::snap [expr {-$x}]] $partner_y $partner_track]
        set draw::verticals [lrange $draw::verticals 0 end-1]
        if {$free} {return $x}
    }
    return ""
}

# A pin that finds no room goes to the front of the order and the drops
# are planned again, up to a limit, before anything is drawn.
set widths {}
for {set index 0} {$index < [llength $pins]} {incr index} {
    set pin [lindex $pins $index]
    lappend widths [list $index [expr {[dict get $pin x2] - [dict get $pin x1]}]]
}
set partner_pin [dict create]
for {set index 0} {$index < [llength $pins]} {incr index} {
    set pin [lindex $pins $index]
    dict set partner_pin [dict get $pin key],[dict get $pin side] $index
}
set rest {}
foreach item [lsort -real -index 1 $widths] {
    set index [lindex $item 0]
    if {$index in $rest} continue
    lappend rest $index
    set pin [lindex $pins $index]
    set mirror [expr {[dict get $pin side] eq "A" ? "B" : "A"}]
    if {[dict get $pin side] ne "C" && [dict exists $partner_pin [dict get $pin key],$mirror]} {
        lappend rest [dict get $partner_pin [dict get $pin key],$mirror]
    }
}
set first {}
for {set pass 1} {$pass <= 80} {incr pass} {
    set draw::verticals {}
    set chosen [dict create]
    set plan {}
    set failed ""
    set sequence $first
    foreach index $rest {
        if {$index ni $first} {lappend sequence $index}
    }
    foreach index $sequence {
        set pin [lindex $pins $index]
        dict with pin {}
        set subnet [track_net $net $y]
        set track [dict get $track_y $subnet]
        set preferred [expr {($x1 + $x2) / 2.0}]
        set mirror [expr {$side eq "A" ? "B" : "A"}]
        if {$side ne "C" && [dict exists $chosen $key,$mirror]} {
            set preferred [expr {-[dict get $chosen $key,$mirror]}]
        }
        set x ""
        if {$side ne "C" && ![dict exists $chosen $key,$mirror] && [dict exists $partner_pin $key,$mirror]} {
            set x [mirror_search $pin [lindex $pins [dict get $partner_pin $key,$mirror]] $preferred]
        }
        if {$x eq ""} {set x [drop_search $subnet $x1 $x2 $y $track $preferred]}
        if {$x eq ""} {
            set failed $index
            break
        }
        dict set chosen $key,$side $x
        lassign [metal4_span $y $track] low high
        lappend draw::verticals [list $subnet $x [expr {$low - 0.15}] [expr {$high + 0.15}] 0.26]
        lappend plan [list $index $x]
    }
    if {$failed eq ""} break
    set first [linsert [lsearch -all -inline -not -exact $first $failed] 0 $failed]
}
if {$failed ne ""} {
    set pin [lindex $pins $failed]
    error "no free Metal4 for [dict get $pin net] ([dict get $pin key]) after $pass passes"
}
puts "drops planned in $pass passes"

set draw::verticals {}
set drops [dict create]
foreach item $plan {
    lassign $item index x
    set pin [lindex $pins $index]
    dict with pin {}
    set subnet [track_net $net $y]
    set track [dict get $track_y $subnet]
    riser $subnet $x $y $track
    switch -- $kind {
        m3 {draw::square via3 $x $y 0.2}
        m1 {draw::stack $x $y m1 m4}
        m5 {
            draw::rect m5 [expr {min($x, $home) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $home) + 0.15}] [expr {$y + 0.15}]
            draw::square via4 $x $y 0.2
        }
    }
    draw::square via4 $x $track 0.2
    dict lappend drops $subnet $x
}

# supply joins on Metal4, inside the span that both tracks may take
# Each join is drawn twice, at mirrored places as far out as they are free,
# because a single one beside a drop of one half loads that half only.
proc mirror_join {net left right lower_y upper_y} {
    for {set x [expr {max($left, -$right)}]} {$x <= 1e-6} {set x [expr {$x + 0.05}]} {
        set x [draw::snap $x]
        if {![free_metal4 $net $x $lower_y $upper_y]} continue
        lappend draw::verticals [list $net $x [expr {$lower_y - 0.15}] [expr {$upper_y + 0.15}] 0.26]
        set free [free_metal4 $net [draw::snap [expr {-$x}]] $lower_y $upper_y]
        set draw::verticals [lrange $draw::verticals 0 end-1]
        if {$free} {return [lsort -unique -real [list $x [draw::snap [expr {-$x}]]]]}
    }
    return ""
}

foreach net {VSS VDD} {
    set bands [lsort -real -index 1 [lmap subnet [dict keys $track_y $net@*] {list $subnet [dict get $track_y $subnet]}]]
    for {set index 1} {$index < [llength $bands]} {incr index} {
        lassign [lindex $bands [expr {$index - 1}]] lower lower_y
        lassign [lindex $bands $index] upper upper_y
        lassign [dict get $reach $lower] lower_left lower_right
        lassign [dict get $reach $upper] upper_left upper_right
        set left [expr {max($lower_left, $upper_left) + 0.3}]
        set right [expr {min($lower_right, $upper_right) - 0.3}]
        set xs [mirror_join $net $left $right $lower_y $upper_y]
        if {$xs eq ""} {error "no free Metal4 to join $lower and $upper"}
        foreach x $xs {
            riser $net $x $lower_y $upper_y
            draw::square via4 $x $lower_y 0.2
            draw::square via4 $x $upper_y 0.2
            dict lappend drops $lower $x
            dict lappend drops $upper $x
        }
    }
}

# tracks and port labels
set labelled {}
dict for {subnet xs} $drops {
    set xs [lsort -real $xs]
    set y [dict get $track_y $subnet]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    draw::rect m5 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    set net [lindex [split $subnet @] 0]
    set index [lsearch -exact $ports $net]
    if {$index >= 0 && $net ni $labelled} {
        draw::label $net m5 [expr {$left + 0.15}] $y [expr {$index + 1}]
        lappend labelled $net
    }
}
foreach port $ports {
    if {$port ni $labelled} {error "port $port has no track"}
}

select top cell
puts "hulmod_ota1: bbox [box values]"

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
