# Layout of hulmod_ota1

hulmod_ota1 is drawn by layout/hulmod_ota1.tcl, which `make layout` runs in Magic beside hulmod_int1_sc. The script reads every device of cells/hulmod_ota1.spice, draws it with the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators at exactly its w, l and ng, places it on a fixed floor plan and wires it with straight Metal3, Metal4 and Metal5 pieces and stacked vias. It stops with the device's name when a schematic device has no place in the plan or when its nets differ from what the plan draws. The cell is 72.6 µm wide and 79.7 µm high.

![Layout of hulmod_ota1](../plots/hulmod_ota1_layout.png)

The picture shows build/layout/hulmod_ota1.gds as written by `make layout`, drawn by `$PYTHON_EXE layout/plot_layout.py build/layout/hulmod_ota1.gds doc/plots/hulmod_ota1_layout.png 1200`.

## Floor plan

The core is mirrored about a vertical axis. The A half (FA, SA, GA, GNA, PA, QA and OUTN) lies left of it and the B half right of it. Every B device is the cell of its A partner placed at the mirrored position, with its nets taken in reverse order. The devices stand in rows, each with its guard ring on a Metal1 rail that ties the rings of the row to the body net.

| rail (µm) | group | devices, from the axis outwards | body |
|---|---|---|---|
| 54 | output sources | MP1 / MP2 | VDD |
| 39.5 | tail and output cascodes | MT1 on the axis, then MCP3, MCP1, MPC1 / MCP4, MCP2, MPC2 | VDD |
| 26 | input pair | XM1 and XM2 as one 18-finger device on the axis | TAIL |
| 26 | boosters | MCG2, MCG8, MGF1, MGR1, MGT1 / MCG4, MCG6, MGF2, MGR2, MGT2 | VDD |
| 13 | input chopper and booster loads | MCI1, MCI4, MZ1, MCG1, MCG7, MGO1, MGD1 / MCI2, MCI3, MZ2, MCG3, MCG5, MGO2, MGD2 | VSS |
| 0 | folding sinks and NMOS cascodes | MNC1, MCO1, MCO4, MS1 / MNC2, MCO2, MCO3, MS2 | VSS |

The input pair is one row of 18 fingers of 7.75 µm by 0.4 µm. The two outer fingers are dummies with gate, source and drain on TAIL, and the 16 inner ones pair up on shared drains in the order A B B A A B B A, so both devices have their centroid on the axis. GA meets the gate contacts on the top side of the row and GB those on the bottom side. The input chopper stands directly below the pair, the output chopper MCO between the sinks and the NMOS cascodes, and the source chopper MCP between MT1 and the PMOS cascodes. The booster NMOS loads and the NMOS halves of the booster output chopper sit in the chopper row under their PMOS devices.

The bias devices form one column right of the core, in the row of their kind: MB1, MB2, MB3 and MB11 on the ground rail at 0 µm, MB8 and MRL at 13 µm, MB4 to MB7 at 26 µm and MB12 at 39.5 µm. The three capacitors sit below the sink row with their plates 4 µm under the rail: XCL (11 µm) on the axis between the output cascodes, and XCGA and XCGB (6 µm) 11.4 µm left and right of it under their cascode gates.

Each group of VDD devices is covered by one n-well rectangle, so that neighbouring devices leave no well gap. The pair keeps its generator well on TAIL, at least 1.8 µm from the VDD wells (NW.b1).

## Wiring

| layer | use |
|---|---|
| Metal1 | guard rings, body rails, dummy gates of the pair tied to its ring |
| Metal2 | the generator's source, drain and gate pads, grown where they are below the minimum area |
| Metal3 | one strap a net across each device (two for a narrow single finger, one stub a contact), the pair's gate straps 1 µm longer on their own side |
| Metal4 | vertical drops from the straps and rails to the tracks, and the supply joins |
| Metal5 | one horizontal track a net, 0.3 µm wide on 0.6 µm slots, ports labelled at its left end |
| TopMetal1 | top plate stubs of the capacitors |

Every net has one Metal5 track, except VDD and VSS, which have one a rail height. The supply tracks are joined on Metal4 at two mirrored places, as far out as Metal4 is free, so that both halves see the same joins.

The partner nets take their slots first, a pair at a time, and the two nets of a pair are placed as mirror images. Drops of either half stay 0.6 µm off the axis, so the tracks of a pair that only meet on the axis (OUTN and OUTP, SA and SB, GA and GB, GNA and GNB, PA and PB) share one slot. GSA and GSB, GMA and GMB share one slot as well. Four pairs cross the axis, because a chopper or a cross-coupled device in the other half sits on each: FA and FB, QA and QB, BA and BB, INP and INN. These take slots 1.2 µm apart (FA at 10.47 µm and FB at 11.67 µm), and the slot between them and the slot outside each stay empty along their spans. Each of these nets then has only its partner beside it on Metal5, at 0.9 µm.

The other nets follow, TAIL first, then the rest by the number of their pins. Each takes the free slot with the least Metal4, counting the length of track that lies on another net's Metal3 strap at half weight. A drop that has to cross the input pair counts three times its length there, and no track runs over the pair between its gate straps. The clock tracks (CHOP, CHOPB, CHM, CHMB and CLR) never take a slot next to a partner net's track, and each strap of a partner net that a clock drop would cross adds 5 µm to the cost of the slot.

Every drop keeps away from the drops of other nets where its strap allows, and a drop of a partner net is searched together with its partner's at the mirrored place. The gate straps of the pair reach 1 µm past its ring and GA and GB drop there, so no gate drop crosses the pair. XCGB is drawn as the mirror of XCGA, and each plate of XCL leaves in the half of its net (OUTN at -2 µm, OUTP at +2 µm).

Two differences remain. The upper gate strap of the pair lies 8.2 µm above the lower one, so the GA drop is that much longer than the GB drop. QA has the VCP track two slots below it, and QB has no track at that distance. The bottom plate of XCL also loads OUTN more than the top plate loads OUTP (2.4 fF against 1.5 fF to the substrate for an 11 µm cap_cmim extracted alone in Magic), which the wiring of OUTP partly offsets.

## Ports

Every port of the schematic is labelled on Metal5 in the top cell, at the left end of its track, with its index in the order of the .subckt line (INP 1 to VSS 16). VDD and VSS are labelled on one of their tracks.

## Results

The figures come from `signoff run signoff/hulmod_int1.toml --only drc,lvs,pex -v` on the layout written by `make layout`. `signoff extract signoff/hulmod_int1.toml hulmod_ota1` gives the same match and writes build/extracted/hulmod_ota1.spice.

| check | result |
|---|---|
| DRC, kit's KLayout deck | no violation (hulmod_int1_sc also clean) |
| LVS | 57 devices and 16 ports match |
| area | 5785.4 µm² (hulmod_ota1.area_um2) |
| wiring capacitance | 508.8 fF (hulmod_ota1.wiring_fF), no wire resistance |

The eight wire loads XCW1 to XCW8 were removed from the schematic, since the extracted netlist carries the wiring. The wiring on the sensitive nodes is well above those estimates, and signoff/hulmod.toml now simulates the extracted netlist in every bench that holds the OTA; doc/design-notes/int1_extracted.md gives its figures beside the schematic's.

The values below come from build/extracted/hulmod_ota1.spice as written by `signoff extract signoff/hulmod_int1.toml hulmod_ota1`. Each is the sum of every capacitor in that netlist with a terminal on the net, a coupling capacitor counting in full on both of its nets. Partner nets must agree within 1 fF or 3 %, whichever is larger.

| nets | A half (fF) | B half (fF) | former wire load (fF) |
|---|---|---|---|
| FA, FB | 36.2 | 36.3 | 5 |
| SA, SB | 14.3 | 14.3 | 3 |
| QA, QB | 37.4 | 36.5 | 3 |
| OUTN, OUTP | 31.2 | 30.9 | 10 |
| GA, GB | 21.0 | 20.2 | none |
| GNA, GNB | 22.3 | 22.2 | none |
| BA, BB | 18.0 | 18.7 | none |
| GSA, GSB | 6.3 | 6.3 | none |
| GMA, GMB | 6.7 | 6.7 | none |
| PA, PB | 20.2 | 20.1 | none |
| INP, INN | 11.7 | 11.8 | none |

LVS compares sizes but not junction areas. Two devices are drawn with junctions that differ from the schematic's as, ad, ps and pd. In the interdigitated pair each device has 11.78 µm² of source area and 65.04 µm of source perimeter against the schematic's 14.105 µm² and 81.14 µm, because its sources are shared with the other device. MRL is a dogbone finger with 0.101 µm² and 1.34 µm on each side against 0.051 µm² and 0.98 µm. MPC1 and MPC2 have fingers of 9.38 µm (75.04 µm in all) because 9.375 µm is off the 5 nm grid. Every other device agrees with the schematic.

## Layout failures and their fixes

- The per-finger width was first computed as an integer quotient in Tcl, so XMNC1/2 came out at 24 µm and XMPC1/2 at 72 µm, and LVS refused them. The width is now divided as a real number.
- INP and INN, and OUTP and OUTN, were shorted where the Metal3 straps of the first A and B devices met on the axis. Every Metal3 strap is now checked against the others as it is drawn, and the rows start 0.8 µm from the axis with 1.6 µm between rings.
- With the generator's Metal2 gate strap (conn_gates 1), fingers of l = 0.42 µm or more had the strap 0.15 µm from the source and drain strips (M2.b). These devices keep separate gate pads and are joined on Metal3. Shorter fingers keep the strap, because their separate pads violate M1.b.
- MRL, a 0.15 µm dogbone finger under a 10 µm gate contact, had its contact Metal1 too near the gate contact (M1.b) and too small (M1.d). Its gate contact and gate via cover 80% of the gate, and its contacts get extra Metal1.
- Short Metal4 drops were below the minimum area (M4.d), and drops of one net 0.1 µm apart left notches (M4.b, V4.b). Drops are at least 0.3 µm long, and two drops of one net are either on one line or a full spacing apart.
- Two rail stacks of one net 0.6 µm apart gave M2.b and M3.b. A rail end within 1 µm of another one of the same net is no longer taken up.
- A drop from the boosters to GNA found no free Metal4. The drops are now planned before anything is drawn, and a pin that finds no room moves to the front of the order for another pass (14 passes at present).
- Partner nets differed by up to 6.6 fF (OUTN 35.0 fF against OUTP 28.4 fF, FA 40.0 fF against FB 43.6 fF). The supply joins were drawn in the A half only, beside the OUTN drop. XCGB was a copy of XCGA rather than its mirror. Partner tracks lay on neighbouring slots with different nets outside them (FB beside IBR), or on different rows (BA and BB), and the GA drop crossed the pair. The joins are now drawn in pairs, the capacitor stubs are mirrored, and the slots and drops are planned a pair at a time as described under Wiring.
