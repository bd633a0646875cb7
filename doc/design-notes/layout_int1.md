# Layout of the first integrator

The first integrator is drawn as two leaves that hulmod_int1 joins: hulmod_int1_sc, the switched-capacitor network, and hulmod_ota1, the amplifier core. Each leaf has a Magic Tcl script in layout/ that places the kit's generated devices (the cap_cmim, sg13_lv_nmos and sg13_lv_pmos generators of the kit's Magic set-up) and draws every wire itself. `make layout` runs the scripts in Magic with the kit's rc file and writes build/layout/CELL.mag, CELL.gds and CELL.log. The .mag and GDS files are build products and are never committed. This note covers hulmod_int1_sc, and hulmod_ota1_layout.md covers hulmod_ota1.

![Layout of hulmod_int1_sc](../plots/hulmod_int1_sc_layout.png)

The picture shows build/layout/hulmod_int1_sc.gds with its track switches, as written by `make layout`, drawn by `$PYTHON_EXE layout/plot_layout.py build/layout/hulmod_int1_sc.gds doc/plots/hulmod_int1_sc_layout.png 1200`.

## Floor plan

The block is mirrored about a horizontal axis, with the P half above and the N half below. From the axis outwards each half contains the gate channel, the switch row, the track band and one row of capacitors.

Each capacitor row holds twelve square cap_cmim units in the order D 0 1 2 3 I I 3 2 1 0 D, where k is a unit of bank k, I a unit of the integrating capacitor and D a dummy. Every bank and the integrating capacitor are two equal units, placed symmetrically about the middle of the row, so a linear gradient along the row moves all five capacitors of a half alike. The rows are straight, so every active unit has the same surroundings: the next unit or a dummy on either side, its own plate stubs towards the band and nothing outward. The dummies have both plates on VSS. The sense and refresh capacitors of the common-mode feedback (6 µm by 6 µm) continue the row on the right, beside the feedback switches.

Every unit leaves the row towards the band. The top plate drops from TopMetal1 through TopVia1 to Metal5 beside the plate, and the bottom plate leaves on a Metal5 tab. Both continue on Metal4 to their own Metal5 track. The band holds one track level per net, from the switch row outwards:

| level | P half | N half | note |
|---|---|---|---|
| 0 | OUTP | OUTN | next to the references only |
| 1, 2 | VREFN, VCMI | VREFN, VCMI | joined at the left end |
| 3 | INP | INN | fed by the track switches |
| 4 to 7 | B3P to B0P | B3N to B0N | VDD and VCTL share levels 4 and 5 in the feedback part |
| 8, 11 | shield | shield | VSS, full width |
| 9.5 | SUMP | SUMN | 1.1 µm from each shield |
| 12 to 15 | T3P to T0P | T3N to T0N | IBIAS, VCM, RCP and RP share them in the feedback part |
| 16 | VSS | VSS | dummies |

The level pitch is 0.75 µm and the tracks are 0.4 µm wide. Nets that exist in both halves (VSS, VCMI, VREFN, VDD, VCTL, VCM, IBIAS) are joined by Metal4 verticals beyond both ends of the rows.

The switch row places the release (REL, 4 µm), top-plate (TOP, 1 µm) and bottom-plate (RLB, 4 µm) switches of bank k below the first columns of its slot of three unit columns, and the twelve feedback switches beside the feedback capacitors. Each device has the generator's guard ring, and a Metal1 rail along the rings ties them to VSS (NMOS) or VDD (PMOS). Drain and source rise on Metal2 to via stacks and continue on Metal4 to their tracks. The P and N devices of one function face each other across the gate channel and share one Metal2 gate line. Each gate line meets its Metal3 bus in the channel, and the buses run to the left edge, where the gate ports are labelled.

## Unit size

The unit side a (µm) is set at the top of layout/hulmod_int1_sc.tcl and can be overridden with CAP_UNIT (for example `make layout CAP_UNIT=11.2`). It must be a multiple of 0.01 µm, because the generator centres the plate on its cell and a 5 nm step would put the plate edges off grid. The kit's cap_cmim gives 1.5 fF/µm² and 0.04 fF/µm of perimeter, so a bank of two units is 2 (1.5 a² + 0.16 a) fF.

| a (µm) | unit (fF) | bank (fF) |
|---|---|---|
| 10.73 | 174.4 | 348.8 |
| 11.50 | 200.2 | 400.4 |

The drawn value is 11.5 µm, for the 400 fF bank. The schematic lists each bank and integrating capacitor as two cap_cmim of w = l = 11.5 µm in parallel, as drawn.

## Track switches

Each bank side has the bootstrapped track switch of the schematic (XMkS1, XMkS6 to XMkS15 and the boost capacitor XCBkS) in a room of 24 µm by 11 µm that starts 1.5 µm right of the bank's TOP switch. The script reads the sizes of these devices from cells/hulmod_int1_sc.spice and checks their nets against its own plan, so a change of width or of the boost capacitor is followed by `make layout`, while a change of connection stops the script with the name of the device.

Row A holds the eight NMOS devices on the ground rail, with their gates towards the channel. M6, M9, M12 and M15 take their gate lines straight across the channel to their N twins and to the TRKk and TRKBk buses. The gates of M1, M11 and M13 are joined by one Metal2 jog inside their rings, and the gate of M8 jogs to its VDD track. Row B holds the PMOS devices above row A and turned over. M7 and M10 share one ring side and one well, whose ring is tied to CH, and M14 has its own well on VDD, 1.8 µm of p-well away (NW.b1). The gate line of M14 turns off right of row A and crosses the channel to the TRK bus. Pins on the body net (VSS, CH, VDD) are tied to their ring on Metal1.

The switch nets run on Metal3 tracks between the rows, at a pitch of 0.55 µm, from row A outwards:

| track | nets it joins |
|---|---|
| B | M1, M15, riser to the bank's bottom-plate track |
| IN | M1, M11, riser to INP or INN |
| CL | M6, M11, M12, M13, M15, boost capacitor bottom plate |
| X | M8, M9 |
| K | M10 gate, M12, M13, M14 |
| G | gates of M1, M7, M11, M13, M8, M10 |
| CH | M7, M10, boost capacitor top plate |
| VDD | M7, M8 gate, M14, one line a half to the VDD join at the right |

G runs between K and CH, which follow it while tracking, and not beside VDD. The VDD line crosses every room in full, so the four banks have the same wiring. The boost capacitor lies over both rows, with its Metal5 plate 0.65 µm below the output track, and both plates leave it on its right edge as the array units do towards the band. The B and IN risers rise on Metal4 under the plate to their Metal5 tracks.

## Ports

Every port is labelled in the top cell, in the schematic's port order.

| ports | layer | where |
|---|---|---|
| TOPk, RELk, RLBk, TRKk, TRKBk, P1S, P1SB, P2S, P2SB | Metal3 | left end of the gate buses |
| INP, INN, VREFN, VCMI, VSS | Metal5 | left end of their tracks |
| SUMP, SUMN, OUTP, OUTN, VCTL, VCM, IBIAS, VDD | Metal5 | right end of their tracks, where hulmod_ota1 will sit |

## Results

The figures below come from `signoff run signoff/hulmod_int1.toml`, on the extracted layout of hulmod_int1_sc with the unit at 11.5 µm and the track switches of the schematic as it stands (M1 at 1 µm, boost capacitor 10 µm by 10 µm). The layout matches cells/hulmod_int1_sc.spice, which carries no wire loads since the block is drawn.

| check | result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | 124 MOSFETs, 32 cap_cmim and 37 ports match |
| area | 18759 µm² (192.2 µm by 97.6 µm), as before the track switches |
| wiring capacitance, all nets | 1541 fF |

The int1_sc_caps bench measures, at 10 kHz, the charge that each bank and each integrating capacitor moves into its summing node. It releases one bank with the other three in their track state, as in operation, with the summing nodes and the references at 0.2 V. At its operating point the boosted gates of the tracking banks sit at 1.16 V (schematic, tt), so their bottom plates are held on the input, and the bench needed no change for the bootstrapped switches.

| figure (int1_sc_caps, extracted) | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| worst bank-to-integrating capacitance ratio error, % | 0.154 | 0.140 | 0.144 | 0.171 | ≤ 0.5 |
| spread of the eight bank ratios, % | 0.046 | 0.041 | 0.039 | 0.051 | |
| integrating capacitance, fF | 403.1 | 442.9 | 442.7 | 363.3 | |

P and N give the same ratios to the printed digits. The integrating capacitance is 2.7 fF above the two units, mostly the 2.5 fF of wiring between OUTP and SUMP.

Net capacitances from `signoff extract` (build/extracted/hulmod_int1_sc.spice, extracted layout, typical). Bank 0 P is shown for the nodes of the track switch, and every bank side has the same figures.

| net | total (fF) | largest parts (fF) |
|---|---|---|
| SUMP, SUMN | 57.4 | VSS 33.2, top-plate tracks 4.5 to 5.9 each, OUTP 2.5 |
| OUTP, OUTN | 36.9 | VSS 11.0, VREFN 8.2, RP 6.3, SUMP 2.5, B3P 2.4 |
| VCTL | 33.7 | VCM 7.5, VDD 7.3, VSS 6.6 |
| INP, INN | 51.9 | VCMI 20.0, B3P 12.1, VSS 5.5 |
| G0P | 8.4 | K0P 2.7, VSS 1.8, CH0P 1.4, VDD 1.0 |
| CH0P | 6.0 | VSS 1.8, G0P 1.4, VDD 1.1, CL0P 1.0 |
| CL0P | 10.2 | VSS 3.0, INP 1.5, K0P 1.5, B0P 1.4 |
| K0P | 6.7 | G0P 2.7, CL0P 1.5 |

The summing node carries 57 fF of wiring, against the 15 fF wire load that the schematic assumed, mostly to its grounded shields. The input carries 52 fF against the assumed 20 fF. The input tracks couple to VCMI equally on both halves, so that charge is common-mode. The boost capacitor drives the 8.4 fF of wiring on G besides the gates, and 6.0 fF on its top plate takes from its charge as well.

signoff/hulmod.toml simulates the extracted netlists of both drawn leaves in every bench that holds the first integrator; doc/design-notes/int1_extracted.md compares their figures with the schematic's. An earlier landing attempt that simulated this leaf alone extracted stopped the whole modulator with 'timestep too small' at fast; with both leaves drawn the cold run at vin = 0.3 stopped in the same way, and the whole-modulator bench now limits its steps to 0.1 ns (doc/design-notes/modulator_bench.md).

## Commands

| command | what it does | time |
|---|---|---|
| `make layout` | draws every leaf into build/layout | 1.5 s |
| `signoff extract signoff/hulmod_int1.toml hulmod_int1_sc` | LVS and build/extracted/hulmod_int1_sc.spice | 3 s |
| `signoff run signoff/hulmod_int1.toml` | DRC on one thread, LVS, extraction and the ratio row | 15 s |

`make layout` must run before any `signoff run` or `signoff sim` of signoff/hulmod.toml or signoff/hulmod_int1.toml, because both read build/layout/hulmod_int1_sc.gds and build nothing themselves.

## Design failures

Figures in this section come from earlier versions of the script, from `signoff run` or `signoff sim` on a configuration that compared the drawn part with a schematic of the drawn part alone, at tt unless named. Those of the track switches come from `signoff run signoff/hulmod_int1.toml` and `signoff extract` on the complete block, extracted layout.

The generator's guard ring, with the gate contact on one side only, put the ring's pSD 0.3 µm too close to the open end of the gate. The kit's deck reported pSD.j at all 32 NMOS and pSD.i at the 4 PMOS. The script passes diff_gate_space 0.3 to the generator, which moves the ring away on both ends.

In the first track order the summing-node track lay between B0P and T3P. SUMP coupled 17.6 fF to B0P, which swings with the input, and OUTP coupled 9.7 fF to B3P. The summing node now runs between two grounded shields, which took its coupling to any bottom plate below 0.3 fF, and OUTP sits beside the references (2.3 fF to B3P). Widening the shield gap from 0.35 µm to 1.1 µm took SUMP from 71.8 fF to 49.5 fF at the former 10.73 µm unit.

The first ratio bench left the three other banks open. Their floating plates bridged neighbouring tracks (up to 16 fF between adjacent bottom-plate tracks and 15 fF between adjacent top-plate tracks), and the bank ratios read 1.0 % to 1.9 % high. With the other banks tracking, as in operation, they read 0.09 % to 0.13 %.

The same bench at 1 MHz with the summing nodes at 0.6 V read a 39.8 % ratio error at the cold corner, because the release switch had 0.48 V of gate drive at ss and -40 °C. The bench now measures at 10 kHz with the nodes at their 0.2 V operating level.

A configuration of kind analog whose only row is the block's area is refused with "no binding row is measured by a bench". The ratio bench gives the configuration its row on the block alone.

LVS refuses a schematic port that has no label on a drawn shape of the top cell, even when nothing connects to it. The INP and INN tracks and the TRK and TRKB buses are therefore drawn before the track switches.

The generated MOSFETs of 0.5 µm width put their source and drain Metal2 0.12 µm from the Metal2 of the gate contact, corner to corner. The kit's deck reported 96 M2.b errors at M13, M14 and M15. The track switch cells are now generated without source and drain vias, and the script puts Via1 at the end of each Metal1 strip away from the gate.

The first boost capacitor reached 0.3 µm below the output track. Its plate is 11.2 µm wide, so a parallel run over 10 µm needs 0.6 µm (M5.f, 4 errors in banks 2 and 3, where OUTP and OUTN run). The plate now stays 0.65 µm from the track.

The first switch tracks started just above the source and drain labels of row A. The Via1 of the 2 µm main switch then lay above the B track, and its Metal2 down to the track had 0.125 µm², under the 0.144 µm² of M2.d, as had the short risers of row B (32 errors). The tracks now start 0.45 µm beyond the last Via1 of row A, row B stands 0.45 µm beyond the last track, and every riser is at least 0.75 µm long.

LVS of the complete block refused the schematic while it still held the wire loads XCW1 to XCW4 ("ideal elements, which can't be drawn"). They were removed once the rest matched.

With VDD between G and CH, and the VDD line starting at the first VDD pin, G of bank 0 had 8.6 fF of wiring and G of banks 1 to 3 had 10.1 fF, 3.3 fF of it to VDD. VDD now has the outer track and crosses every room in full, which gives 8.4 fF on every G.

## Tool traps

- In Magic, `findlabel` on a freshly generated device cell failed with "The box is not in the same coordinate system as the window" and left the pins at the origin. The script resets the box after loading the cell and before `findlabel`.
- A procedure named label in a Tcl namespace hides Magic's own label command, and `::label` failed with an empty message. The script calls `magic::label`.
- Magic exits 0 after an error in its script. The layout target removes the old GDS first and fails on a missing GDS or an error line in the log.
- `writeall` tries to write Magic's unnamed start-up cell. The script saves each named cell instead.
- TopVia1 must stay 1.17 µm from the MIM contact and Via4 0.81 µm from the MIM (MIM.i), and unrelated TopMetal1 must stay 0.6 µm from a MIM (MIM.e), so plate connections leave the plate sideways before they change layer.
- Per the kit notes, 'guard 1' on the cap_cmim generator makes a cap_rfcmim, so the units are drawn without it.
- `save NAME` saves the edit cell under that name, and with the top cell open it failed with "Can't rename cell", so the generated cells were never written. The script loads each cell before it saves it, and `make layout` removes the old .mag files first.
