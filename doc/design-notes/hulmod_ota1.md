# hulmod_ota1

hulmod_ota1 is the first integrator's amplifier core. It is a fully differential folded cascode with a PMOS input pair, NMOS folding sinks, gain-boosted NMOS output cascodes and cascoded PMOS output sources, and the sense and refresh capacitors of its switched-capacitor CMFB sit in hulmod_int1_sc, so the control node VCTL is a port. Four choppers move at fs/2 with CHOP: one ahead of the pair gates, one between the folding nodes and the output cascodes, one on the booster outputs and one between the PMOS sources and their cascodes. The pair, the sinks, the boosters and the sources therefore all sit inside the chopping, and only the cascodes, the chopper switches and the bias (whose noise is common mode) stay outside. The cell contains 54 MOSFETs and one 183 fF capacitor across the outputs.

## Operation

At typical the tail carries 126 µA (63 µA per pair side), each folding sink 106 µA and each output branch 43 µA; each cascode booster takes 5 µA (operating point of the int1_noise deck at tt, schematic, a scratch rerun of that deck). The input common mode is VCMI (0.2 V), and the pair wells sit on the tail to keep the tail saturated at ss, 1.08 V and -40 °C.

The pair drains and the sinks meet at the folding nodes FA and FB. The output chopper (MCO1 to MCO4, on the overlapping phases CHM and CHMB, so one path is always closed) connects FA and FB crosswise to the cascode sources SA and SB. The pair's signal current arrives at the folding nodes already chopped by the input chopper and is demodulated there, while the pair's and the sinks' own flicker noise, which arrives at baseband, leaves at fs/2. The PMOS sources MP1 and MP2 reach their cascodes through a PMOS chopper on CHOP and CHOPB (MCP1 to MCP4); the two phases are both low in the gap between them, so both paths conduct for a moment and the 43 µA source never sees an open drain. Each booster senses its own folding node and drives, through a transmission-gate chopper (MCG1 to MCG8), the cascode that this folding node feeds in the present state.

The sg13_lv NMOS reaches an intrinsic gain of only about 20 at the drain-source voltages that fit under a 0.6 V output, so the NMOS output cascodes are regulated. Each booster is a five-transistor amplifier with a PMOS input pair, which compares its folding node with IBR. The cascode gates carry 55 fF each, which keeps the booster loop slower than the amplifier's own crossover in the hold state.

The 10 µA IBIAS input flows into a copy of about a tenth of a sink (MB1), cascoded by MB2. MB2's gate comes from a narrow diode, so IBR sits about one saturation voltage plus 60 to 90 mV above ground and tracks the sink's saturation voltage over temperature. The boosters hold the folding nodes on IBR, so the sinks and MB1 see the same drain voltage and the IBIAS pin voltage is the gate level at which the sinks carry their nominal current; the switched-capacitor CMFB in hulmod_int1_sc refers VCTL to it. A 0.15/10 µm NMOS (MRL) from VCTL to IBIAS with its gate on the cascode bias gives VCTL a DC level against gate leakage.

The 183 fF capacitor across the outputs lowers the closed-loop noise bandwidth of the integrating phase, so less of the white noise is sampled (int1_noise prints the noise bandwidth), while the 40 ns settling row still holds at slow and cold.

While no bank is selected (reset), CLR holds both summing nodes on VCMI through a 1 µm NMOS each (MZ1, MZ2). During the 100 ns supply ramp of the modulator bench the outputs rise before the CMFB takes hold, and the integrating capacitors would carry the summing nodes up with them.

Every device is drawn with at most 10 µm per finger.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | input | summing nodes, common mode VCMI |
| OUTP, OUTN | output | outputs, common mode VCM |
| VCTL | input | CMFB control node, the sink gates |
| CHOP, CHOPB | input | non-overlapping chopper phases (input and source choppers) |
| CHM, CHMB | input | overlapping chopper phases (output and booster choppers) |
| IBIAS | input | 10 µA into the cell |
| IB2, IB3 | output | 10 µA each out of the cell |
| CLR | input | summing nodes on VCMI while no bank is selected |
| VCMI | reference | 0.2 V, the level of the clear |
| VDD, VSS | supply | |

## Measured figures

All figures are schematic, from the clean-clone CI run of commit 97dbd94 (int1_ac, int1_step, int1_noise). The DC gain, the loop margins and the swing gain come from int1_ac with the chopper in one state; the swing gain is the open-loop incremental gain with the outputs at VCM ± 0.2 V, and the worse end is given.

| figure | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| dc_gain_db (int1_ac) | 68.0 | 62.5 | 66.3 | 69.8 | ≥ 60 |
| pm_dm_deg (int1_ac) | 85.7 | 86.7 | 90.6 | 84.9 | ≥ 55 |
| pm_cm_deg (int1_ac) | 88.1 | 89.3 | 94.8 | 87.8 | ≥ 55 |
| pm_phases_deg (int1_ac) | 79.0 | 80.3 | 85.5 | 77.9 | ≥ 55 |
| swing_gain_db at ±0.2 V per side (int1_ac) | 65.8 | 52.2 | 60.0 | 69.0 | > 54 at cold |
| loop crossovers over the three states, MHz (int1_ac) | 37 to 82 | 28 to 65 | 39 to 96 | 49 to 104 | |
| settle_ns (int1_step) | | 31.7 | 17.1 | | ≤ 40 at slow and cold |

### Noise

int1_noise runs .noise on OTA1 in its integrating configuration (bank 0 and the DAC on the summing nodes, the next stage's summer capacitors on the outputs), with the chopper held in one state, and reads the noise across the released bank. Each group's in-band flicker is given at the OTA input, 1 kHz to 300 kHz, with whether the choppers modulate it; tt, slow and cold come from the clean-clone CI run of commit 97dbd94, fast (where the row does not apply) from a single `signoff sim` run of the same circuit. The residual is the unchopped flicker referred to the modulator input by the switched capacitance over the bank's plate capacitance (1.80 to 1.81). These are .noise estimates.

| group, in-band flicker at the OTA input (µV) | chopped | tt | slow | cold | fast |
|---|---|---|---|---|---|
| input pair | yes | 15.9 | 18.8 | 14.0 | 13.3 |
| sinks | yes | 12.1 | 13.4 | 11.4 | 10.7 |
| sources | yes | 6.3 | 7.4 | 5.8 | 5.3 |
| boosters with their mirrors | yes | 7.3 | 8.4 | 6.4 | 6.3 |
| cascodes | no | 0.18 | 0.22 | 0.20 | 0.17 |
| chopper switches | no | 0.03 | 0.06 | 0.06 | 0.02 |
| residual at the modulator input, µV (row ≤ 8 at tt, slow, cold) | | 0.33 | 0.41 | 0.38 | 0.30 |
| OTA1 white noise, nV/√Hz | | 10.8 | 13.6 | 9.3 | 8.6 |
| OTA1 noise bandwidth, MHz | | 90 | 69 | 91 | 119 |
| in-band thermal noise at the modulator input, µV | | 40.6 | 43.6 | 34.3 | 37.6 |
| SNDR estimate, dB | | 73.9 | 73.4 | 75.2 | 74.5 |

The thermal figure adds the kT/C noise of the bank and the DAC capacitance switched onto a summing node, in both phases and on both sides, and OTA1's white noise over its noise bandwidth, sampled once a master cycle; the SNDR estimate adds 10 µV of quantization noise (ideal behavioural loop at -6 dBFS), 9 µV of distortion and the residual to it. At slow it leaves 1.4 dB over the 72 dB of the sndr row.

On the drawn OTA (extracted netlist, doc/design-notes/int1_extracted.md) the groups and the white density are the same to the digits above, the noise bandwidth falls to 75, 56 and 76 MHz at tt, slow and cold, the residual reads 0.35, 0.43 and 0.39 µV and the SNDR estimate 73.9, 73.4 and 75.2 dB.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

In the first cut the DC gain missed 60 dB at every corner (56.0, 44.6, 57.7 and 58.6 dB). The output stack held three NMOS devices (sink, sink cascode and output cascode) under a 0.6 V output, the cascode's intrinsic gain was about 20, and the pair's own conductance at L = 0.4 µm loaded the folding node as much as the cascoded sink did. At 105 °C the narrow diodes that set the two NMOS cascode gates rose with the falling mobility, and the output cascode entered triode. The regulated cascode described above replaced the sink cascode, and the folding node is now held at the replica level IBR at every corner.

The first booster tried was a single NMOS in common gate, its source on the folding node and its gate on a fixed bias. It closes a positive loop around the output cascode, since a rising folding node lowers its current and raises the cascode gate. Every operating point found the latched state with the folding nodes near 0 V and the cascodes off. The PMOS-input five-transistor booster inverts, so it has no such state, because a collapsed folding node drives the cascode gate up.

With the boosters unloaded, the hold-state margin at cold fell to 54.7°, and a faster booster made it worse (51.6° with twice the booster current, 47.3° with a smaller output cascode). The booster's own loop was then fast enough to shape the amplifier's response near the hold-state crossover (about 260 MHz). A 55 fF cap_cmim on each booster output slows it.

The first IBR diode (1 µm by 2 µm) left the folding node only 5 mV above the sink's saturation voltage. It is now 0.7 µm wide, which gives a margin of 60 to 90 mV over the corners.

The sg13_lv models lose current per width above about 10 µm per finger (a 64 µm PMOS at the same gate voltage gave 0.6 µA against 12 µA from an 8 µm one). Every device now has at most 10 µm per finger.

In the first cut VCTL had no DC path except through the switches. In an operating point the gate leakage of the sinks pulled it to 0.16 V, and at ss and -40 °C a minimum NMOS held at the edge of conduction leaked less than the gates. A 0.15/20 µm NMOS with its gate on VDD was tried next; at about 600 kΩ its time constant with the sense capacitors (66 ns) is shorter than the 100 ns frame, so it would override the refresh. MRL with its gate on the cascode bias is about 2.4 MΩ at tt and much higher at cold.

The previous landing's amplifier (75 µA tail, 60 µA sinks, 22 µA sources) chopped only the pair: its output chopper sat between the pair drains and the folding nodes, so the sinks, the sources and the boosters were outside it. .noise of that amplifier open loop, the chopper in one state and 349 fF on each output, gave 35.8 µV rms in 1 kHz to 300 kHz at the input at tt (41.5 µV at slow), 97 to 99 % of it flicker, and the unchopped part was about 23 µV at the OTA input, about 40 µV at the modulator input against 8 µV of budget. Its white noise (about 16 nV/√Hz) over the closed-loop noise bandwidth added 55 to 60 % to the kT/C noise. The output chopper moved behind the folding nodes, the booster outputs and the sources got choppers of their own, the pair was widened for a gm/id near 13 with 1.7 times the current, and the input chopper switches were widened from 2 µm to 8 µm because their resistance is white noise in series with the pair. The banks grew from 349 fF to 400 fF at the same time.
