# hulmod_int1

hulmod_int1 is the first integrator. It is two leaf cells: hulmod_ota1, the amplifier core with the CMFB control node VCTL as a port, and hulmod_int1_sc, the switched-capacitor network. hulmod_int1_sc holds four input banks of 400 fF per side (two 200 fF cap_cmim units each, 11.5 um square), one 400 fF integrating capacitor per side (c1 = 1), the bank switches with their bootstrapped track switches, and the sense and refresh capacitors of OTA1's switched-capacitor CMFB with their switches. The split puts both feedback loops across the boundary between the two leaves: the differential loop at the OTA outputs and the common-mode loop at VCTL, where int1_ac places its break sources. hulmod_int1_sc is drawn (layout/hulmod_int1_sc.tcl) and checked in signoff/hulmod_int1.toml; the benches of the project's configuration simulate its schematic, because the whole modulator stopped with 'timestep too small' at fast with its extracted netlist (see the pending list).

## Operation

Each bank tracks the input through a bootstrapped NMOS gate (see Input sampler) while its top plate sits on VCMI. It samples at its own PH1F fall, top plate first, and is released in the following PH2F, when its top plate moves to the summing node and its bottom plate to VREFN. A P bottom plate that moves from INP down to VREFN raises OUTP. The DAC units of hulmod_dac connect to SUMP and SUMN in the same PH2F, so the amplifier only sees the net packet. The amplifier's CMFB is refreshed by P2S (precharge) and P1S (connect), and its chopper follows CHOP.

| port | direction | function |
|---|---|---|
| INP, INN | input | modulator input |
| SUMP, SUMN | inout | summing nodes, also driven by the DAC |
| OUTP, OUTN | output | y1 |
| VREFN, VCMI, VCM | reference | 0.2 V, 0.2 V and 0.6 V |
| IBIAS, IB2, IB3 | bias | as in hulmod_ota1 |
| TRKk, TRKBk | input | track gate of bank k and its complement |
| TOPk | input | top plate of bank k on VCMI |
| RELk | input | top plate of bank k on the summing node |
| RLBk | input | bottom plate of bank k on VREFN |
| CHOP, CHOPB | input | amplifier chopper |
| P1S, P1SB, P2S, P2SB | input | CMFB connect and precharge |
| CLR | input | summing nodes on VCMI while no bank is selected (hulmod_int1 only, to hulmod_ota1) |
| VDD, VSS | supply | |

hulmod_int1 also passes CHM and CHMB (the overlapping chopper phases) to hulmod_ota1.

## Measured figures

The int1_step bench starts the way the whole modulator does. VDD, the references, IBIAS and the phase amplitudes ramp from 0 V in 100 ns, and PH1S and PH2S refresh the CMFB once per 100 ns frame from the start. From 100 ns to 700 ns every bank samples and is released in its own cycle with both inputs at VREFN, which gives the summing nodes their level through the top plates without moving the outputs. The inputs then step to 0.5 V and 0.1 V (0.4 V differential at a 0.3 V common mode, a common-mode packet of about 35 fC per side, close to the in-loop net packet). Bank 0 samples at 812 ns and is released at 813 ns. The outputs carry the next stage (140 fF and seven 19 fF capacitors per side). The settling time runs from the release edge to the last entry into a band of 0.05 % of the step around the value at 899 ns, just before the next CMFB connect.

| figure | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| settle_ns (int1_step, schematic) | 20.4 | 31.7 | 17.1 | 16.5 | ≤ 40 at slow and cold |
| step, V (int1_step, schematic) | 0.3994 | 0.3978 | 0.3993 | 0.3995 | |
| cm_start_mv, output common mode before the step against VCM (int1_step, schematic) | 9.2 | 1.1 | -1.5 | 18.8 | |
| cm_end_mv, output common mode at 899 ns against VCM (int1_step, schematic) | 22.4 | 9.6 | 6.3 | 37.9 | |

slow and cold come from the clean-clone CI run of commit 97dbd94; tt and fast, where the row does not apply, from single `signoff sim` runs of int1_step on the present OTA1 before its summing-node clear was added (the clear is off in this bench). The previous OTA1 settled in 21.9, 24.1, 25.3 and 17.8 ns. The rise of 8 to 19 mV between the two is the bank's own common-mode packet, which the CMFB removes over the next refreshes. In the loop the DAC cancels most of it.

## Input sampler

Each bank side tracks through one bootstrapped NMOS (XMkS1, 1 µm), whose gate is driven from a 152 fF boost capacitor (XCBkS) that is charged to VDD while the gate is open. While tracking, the capacitor sits between the input and the gate, so the gate is a fixed 0.90 to 0.92 of VDD above the input at every input level (0.97 to 1.19 V over the corners) and the on-resistance no longer follows the input. The devices are written flat in hulmod_int1_sc, eleven MOSFETs and the capacitor for each of the eight bank sides, with the gates TRKk and TRKBk from hulmod_drivers. The whole modulator now holds 533 sg13_lv MOSFETs besides its standard cells (a count over the cell netlists).

| device | W (µm) | between | gate | function |
|---|---|---|---|---|
| XMkS1 | 1 | bottom plate and input | G | track switch |
| XCBkS | 10 by 10 | CH and CL | | boost capacitor |
| XMkS6 | 1 | CL and VSS | TRKBk | capacitor bottom to ground while open |
| XMkS7 (PMOS) | 1 | CH and VDD | G | capacitor top to VDD while open, well on CH |
| XMkS8 | 1 | G and X | VDD | cascode, keeps the boosted gate off the pull-down |
| XMkS9 | 1 | X and VSS | TRKBk | gate pull-down |
| XMkS10 (PMOS) | 1 | CH and G | K | capacitor top onto the gate while tracking, well on CH |
| XMkS11 | 1 | CL and input | G | capacitor bottom onto the input while tracking |
| XMkS12 | 1 | K and CL | TRKk | pulls K down at the track edge |
| XMkS13 | 0.5 | K and CL | G | holds K at the input level while tracking |
| XMkS14 (PMOS) | 0.5 | K and VDD | TRKk | keeps XMkS10 off while open |
| XMkS15 | 0.5 | CL and bottom plate | TRKk | holds CL at the plate until the gate is up |

A bank's gate is open from its PH1FD fall to the PH1FD rise of the next cycle, 13 ns in normal running and in every cycle of reset, when the banks track in PH1FD alone. That is enough to recharge the boost capacitor completely at every corner, and the gate drive at the first sample after reset equals the lowest one of the record. The gate comes within 0.3 V of the bottom plate at most 0.39 ns after the PH1FD fall (slow), at least 0.3 ns before the bottom-plate switch closes. The track switch is kept small because its turn-off charge lands on the bottom plate, which floats with the top plate once the top-plate switch has opened. With 1 µm the top plate stays above ground while its charge is held (lowest 57 to 96 mV over the corners), so no junction or off switch on it conducts.

The largest gate-source or gate-drain voltage of any of these devices is VDD in both phases. At the track edges it overshoots VDD by up to 108 mV (ss, 1.08 V, -40 °C) for at most 0.2 ns, from the coupling of the TRKk edge into K and from CL rising to the plate before the gate does.

### Tracking distortion

The tracking_distortion bench drives hulmod_drivers from bench phases (50 Ω, 100 ps edges) and a one-hot bank select that rotates at the CLK rise after eight cycles of reset, and places hulmod_int1_sc with all four banks on one input behind 100 Ω per side. The summing nodes are held at VCMI, the outputs at VCM and VCTL at 0.4 V, because the amplifier plays no part in sampling. The input is a coherent 95.24 kHz sine of 0.3 V peak differential (-6 dBFS) around 0.6 V, exactly one period in the 420-sample record that follows the reset and twelve more cycles. Each master cycle contributes the differential voltage across the capacitors of the bank that sampled in it, read 12.95 ns into the cycle, when the track gate is open and the release switches are not yet closed. scripts/tracking_figures.py takes HD2 and HD3 from the FFT of that record. It also reads the record at 12.45 ns, after the top-plate switch has opened and before the track gate does, which is the held charge itself (hd_held_worst_dbc). The later read also carries the bottom plate's turn-off step through the top plate's parasitic capacitance.

| figure (tracking_distortion, schematic; tt to fast from the clean-clone CI run of commit 97dbd94, ff, 1.08 V, 105 °C from a scratch run of the same deck on the earlier drivers) | tt | slow | cold | fast | ff, 1.08 V, 105 °C | limit |
|---|---|---|---|---|---|---|
| hd2_dbc | -179.0 | -170.6 | -150.1 | -156.0 | -162.4 | ≤ -88 |
| hd3_dbc | -119.1 | -110.0 | -104.5 | -121.9 | -116.3 | ≤ -88 |
| hd_held_worst_dbc | -116.9 | -109.8 | -105.1 | -117.2 | -116.9 | |
| boost_first_v, gate drive at the first sample after reset | 1.096 | 0.995 | 0.996 | 1.192 | 0.970 | |
| top_least_v, lowest top plate while held | 0.073 | 0.096 | 0.095 | 0.057 | 0.084 | |
| stress_over_vdd_mv | 96.7 | 92.3 | 107.6 | 93.2 | 75.1 | |
| analysis time, s | 1182 | 1050 | 1133 | 1141 | 3768 | |

The columns tt to fast come from `signoff sim --schematic`, one bench at one corner on a machine shared with other runs. The ff, 1.08 V, 105 °C column is the cold run's deck rerun by hand with its corner lines changed (mos_ff, res, cap and hbt bcs, 105 °C), on a machine then loaded about twice over, which explains its time. One run takes 17 to 19 minutes of analysis time on a lightly loaded machine, and the bench sets minutes = 60. A record of several tone periods would take one such time for each period.

The cold run repeated by hand with reltol = 1e-4 (1983 s) gave HD3 -100.2 dBc, HD2 -130.2 dBc and -104.5 dBc for the held charge, against -104.5, -150.1 and -105.1 dBc at the configuration's reltol = 1e-3. The samples of the two runs differ by 21 µV rms. The figures are therefore settled to about 4 dB at reltol = 1e-3, which leaves them at least 12 dB inside the limit, but not to a tenth of a dB.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

In the first cut, with the CMFB phases idle from an ordinary operating point, the outputs started at 0.03 V at ss and -40 °C because VCTL had no valid DC level, and sixteen refresh cycles were not enough to recover. The step then came out at 0.09 V. That bench held both CMFB phases high for the first 5 ns, ran sixteen refreshes at the master rate and tied the summing nodes to VCMI through bank 3 for the first 5 ns. hulmod_ota1 now gives VCTL a DC level of its own, and the bench starts from the supply ramp with the refresh at its normal frame rate and no forced state.

The summing nodes have no DC path while every release switch is open. During the ramp they float, and once the banks start to rotate they settle near VCMI (0.18 to 0.19 V before the step), because each released top plate was precharged to VCMI.

## Loop-gain bench

int1_ac instantiates hulmod_ota1 and hulmod_int1_sc with the DAC, hulmod_int2 and hulmod_flash on
the outputs, in three static switch states: the specification's configuration (bank 0 and the DAC on
the summing nodes, the next stage sampling y1), the PH1F hold (every top plate on VCMI, the next
stage sampling) and the PH2F integration (the next stage off). Both loops are broken at once, by a
Tian double injection at the OTA outputs (differential half circuit) and at VCTL (common mode), and
the circuit's symmetry keeps the two apart. The open-loop gain comes from a separate hulmod_ota1
whose outputs are held at VCM and at a set differential level by servos through 1 GH inductors, so
the same deck gives the gain at ±0.2 V of swing per side. Before the old break inside the sense
capacitor was dropped, both ran on the same circuit at tt on the schematic (a scratch copy of
int1_ac): the common-mode margin was 86.72 degrees with the old break and 86.66 degrees with the
new one.

## In-loop packets

int1_loop runs hulmod_int1 with the DAC, hulmod_int2 and hulmod_flash as load through hulmod_drivers,
with the banks rotating and the chopper toggling as the sequencer drives them, for 96 cycles at
the configuration's reltol of 1e-3 (1e-4 before; see the note on the extracted integrator). The input and the DAC code follow tables written by scripts/int1_loop_stimulus.py:
codes 2 to 6 in a period of seven cycles and net packets from -0.14 to 0.17 V in a period of five,
each period summing to zero so that y1 stays within its swing. Both periods are prime to the frame
of four, so every position of the frame, and both chopper states, meet every code and packets of
both signs. The tables had even periods before (codes 1 to 6 in six cycles, packets alternating in
sign), which tied the code's parity and the packet's sign to the chopper state and mixed them into
the per-position fractions (design review, R14). The figures of the table below are from those
earlier tables. scripts/int1_loop_figures.py fits every step of y1, held just before the PH1F fall, against
a_k u - b_k d + o_k - leak y1 + g (u - d)^3 + m d_previous, with k the position in the frame, and
prints the bank and DAC fractions of each position, their spread, the cubic term at the largest
packet, the dependence on the previous code, the leak, and y1 at the comparators' decision against
y1 held.

| figure (int1_loop, schematic, clean-clone CI run of commit 97dbd94) | tt | slow | cold | fast |
|---|---|---|---|---|
| bank fractions, positions 0 to 3 (tt) | 0.9914, 0.9904, 0.9918, 0.9898 | | | |
| DAC fractions, positions 0 to 3 (tt) | 0.9852, 0.9874, 0.9857, 0.9865 | | | |
| fraction_spread_pct (at most 0.1) | 0.223 | 0.495 | 0.808 | 0.348 |
| packet_dependence_pct (tt) | -0.258 | | | |
| dac_memory_pct (tt) | 0.005 | | | |
| y1_decision_weight (tt) | 0.996 | | | |

The table is the second attempt, on the present OTA1 (sinks, sources and boosters chopped). The
first run (OTA1 of the previous landing, schematic) gave a spread of 0.205 %, with the two chopper
states apart: bank fractions 0.9962 and 0.9966 in one state, 0.9955 and 0.9951 in the other. The
second keeps the same pattern, positions 0 and 2 against 1 and 3, in the bank and in the DAC
fractions, and its fractions are about 0.5 % lower. A third attempt retimed CHOP with a flip-flop to the PH2F
fall, when the summing nodes sit settled, so that the chopper no longer swaps at the CLK rise while
y1 recovers: with the drawn first integrator the spread at tt went from 0.9995 % to 1.203 %, and
the split of the DAC fractions by chopper state stayed (scratch signoff sim at tt), so the change
was not kept. On the drawn layout the spread is 1.0 to 1.3 % at every corner
(doc/design-notes/int1_extracted.md). The cause is not found, and the row stays open with the
three records.

The first bootstrapped track switch (5 µm, capacitor bottom following the bottom plate, no XMkS15) sampled with HD3 at -74.7 dBc at tt in a scratch run of the tracking_distortion deck, against -146.5 dBc read before the gate opened. At turn-off the pull-down drained the boost capacitor through XMkS10, and the follower dragged the floating bottom plate down with it (by 0.15 V at tt and 0.36 V at ss, 1.08 V and -40 °C), and the held top plate with it below ground. At ss, 1.08 V and -40 °C the floating capacitor bottom also fell to -0.4 V at every track edge (while TRKBk had fallen and the gate was not yet up), and that put 353 mV over VDD on the devices of K. XMkS11 now returns the capacitor bottom to the input, whose source impedance absorbs the drag, and XMkS15 holds it on the plate during the edge.

A pull-down of the capacitor bottom into the gate node, tried to make the gate fall first, left the boosted gate on the drain of an off device, 0.6 V over VDD (scratch run at cold). It was dropped.

With a 2 µm track switch the turn-off charge still took the held top plate to -41 mV, and HD3 was -87.1 dBc at fast and -92.5 dBc at tt in tracking_distortion on the schematic, against -124.6 dBc read before the gate opened. The track switch is now 1 µm. Halving the gate pull-down as well made HD3 worse (-94.9 dBc against -120.6 dBc at fast in scratch runs), so it stays at 1 µm.
