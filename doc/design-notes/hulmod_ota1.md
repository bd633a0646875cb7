# hulmod_ota1

hulmod_ota1 is the first integrator's amplifier. It is a fully differential folded cascode with a PMOS input pair, NMOS folding sinks, gain-boosted NMOS output cascodes, and cascoded PMOS output sources. The pair is chopped at fs/2 by two NMOS choppers, one ahead of the pair gates and one between the pair drains and the folding nodes, so the output polarity is the same in both CHOP states and the pair's offset and 1/f noise are moved to fs/2. The cell contains 52 MOSFETs.

## Operation

At typical the tail carries about 75 µA, each folding sink about 60 µA and each output branch about 22 µA. Each cascode booster takes 5 µA. The cell draws about 180 µA from VDD at typical, including the two 10 µA outputs IB2 and IB3. The input common mode is VCMI (0.2 V), and the pair wells sit on the tail to keep the tail saturated at ss, 1.08 V and -40 °C.

The sg13_lv NMOS reaches an intrinsic gain of only about 20 at the drain-source voltages that fit under a 0.6 V output, so the NMOS output cascodes are regulated. Each side has a five-transistor booster with a PMOS input pair, which compares its folding node with IBR and drives the cascode gate. The sinks need no cascode of their own, and the output stack below the output holds two devices. The booster outputs carry 55 fF each, which keeps the booster loop slower than the amplifier's own crossover in the hold state.

The 10 µA IBIAS input flows into a copy of about a sixth of a sink (MB1), cascoded by MB2. MB2's gate comes from a narrow diode, so IBR sits about one saturation voltage plus 60 to 90 mV above ground and tracks the sink's saturation voltage over temperature. The boosters force the folding nodes onto IBR within 10 mV, so the sinks and MB1 see the same drain voltage and the IBIAS pin voltage is the gate level at which the sinks carry their nominal current. The PMOS cascode gate comes from a second narrow diode in the same way.

The common-mode feedback is switched-capacitor. The sense capacitors (55 fF) connect the outputs to the sink gates (VCTL). The refresh capacitors (55 fF) are charged between VCM and the IBIAS level while CMC2 is high and are put in parallel with the sense capacitors while CMC1 is high. The output-side switches are transmission gates and the control-side switches are NMOS, because VCTL stays near 0.4 V. A 0.15/10 µm NMOS (MRL) from VCTL to IBIAS with its gate on the cascode bias gives VCTL a DC level. It conducts about 0.4 µS at tt, slow and fast and 3 nS at cold, against a gate leakage of 2 to 12 pA, so the operating point no longer depends on leakage, and the loop comes up from a plain supply ramp.

Every device is drawn with at most 10 µm per finger. Wider devices use ng = 2 or ng = 4 with the kit's junction formulas written out.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | input | pair inputs, common mode VCMI |
| OUTP, OUTN | output | outputs, common mode VCM |
| CHOP, CHOPB | input | chopper phases, toggled while the integrator holds |
| CMC1, CMC1B | input | refresh capacitors connected to the sense capacitors |
| CMC2, CMC2B | input | refresh capacitors precharged |
| VCM | reference | output common mode, 0.6 V |
| IBIAS | input | 10 µA into the cell |
| IB2, IB3 | output | 10 µA each out of the cell |
| VDD, VSS | supply | |

## Measured figures

All figures are schematic. The DC gain, the loop margins and the swing gain come from the int1_ac bench, with the chopper in one state and the CMFB held in its precharge phase. The swing gain is the open-loop incremental gain with the outputs at VCM ± 0.2 V, taken from a DC sweep, and the worse of the two ends is given.

| figure | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| dc_gain_db (int1_ac, schematic) | 68.6 | 64.9 | 67.0 | 69.9 | ≥ 60 |
| pm_dm_deg (int1_ac, schematic) | 89.0 | 92.0 | 100.3 | 86.8 | ≥ 55 |
| pm_cm_deg (int1_ac, schematic) | 89.9 | 93.6 | 95.8 | 87.3 | ≥ 55 |
| pm_phases_deg (int1_ac, schematic) | 82.0 | 83.1 | 71.2 | 80.3 | ≥ 55 |
| swing_gain_db at ±0.2 V per side (int1_ac, schematic) | 66.4 | 46.3 | 60.1 | 69.0 | > 54 at cold |
| loop crossover, integrating with next stage, MHz (int1_ac, schematic) | 38.4 | 29.4 | 55.1 | 50.5 | |

At the slow corner the two PMOS devices above the output need about 0.35 V together, so at 0.8 V their headroom is gone and the gain falls to 46.3 dB. The swing row is set at ss, 1.08 V and -40 °C, where 60.1 dB is measured.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

In the first cut the DC gain missed 60 dB at every corner (56.0, 44.6, 57.7 and 58.6 dB). The output stack held three NMOS devices (sink, sink cascode and output cascode) under a 0.6 V output, the cascode's intrinsic gain was about 20, and the pair's own conductance at L = 0.4 µm loaded the folding node as much as the cascoded sink did. At 105 °C the narrow diodes that set the two NMOS cascode gates rose with the falling mobility, and the output cascode entered triode. The regulated cascode described above replaced the sink cascode, and the folding node is now held at the replica level IBR at every corner.

The first booster tried was a single NMOS in common gate, its source on the folding node and its gate on a fixed bias. It closes a positive loop around the output cascode, since a rising folding node lowers its current and raises the cascode gate. Every operating point found the latched state with the folding nodes near 0 V and the cascodes off. The PMOS-input five-transistor booster inverts, so it has no such state, because a collapsed folding node drives the cascode gate up.

With the boosters unloaded, the hold-state margin at cold fell to 54.7°, and a faster booster made it worse (51.6° with twice the booster current, 47.3° with a smaller output cascode). The booster's own loop was then fast enough to shape the amplifier's response near the hold-state crossover (about 260 MHz). A 55 fF cap_cmim on each booster output slows it, which gives 71.2°, and int1_step still settles in 25.3 ns at cold.

The first IBR diode (1 µm by 2 µm) left the folding node only 5 mV above the sink's saturation voltage. It is now 0.7 µm wide, which gives a margin of 60 to 90 mV over the corners.

Once the folding level dropped, the IBIAS level fell by about 35 mV and the PMOS unit current with it, because MB3 had been sized for the old level. The control node then settled 38 mV below IBIAS, which the switched-capacitor loop turns into the same output common-mode error. MB3 was widened to 3.5 µm, which brings the unit back to 10 µA at typical, and the sinks were narrowed from 20 µm to 19 µm. The control node now settles between -10 and +6 mV from IBIAS over the corners.

The sg13_lv models lose current per width above about 10 µm per finger (a 64 µm PMOS at the same gate voltage gave 0.6 µA against 12 µA from an 8 µm one). The first cut split wide devices into 12 µm instances, and every device now has at most 10 µm per finger.

In the first cut VCTL had no DC path except through the switches. In an operating point the gate leakage of the sinks pulled it to 0.16 V, and at ss and -40 °C a minimum NMOS held at the edge of conduction leaked less than the gates, so the operating point was still wrong and the benches had to start with both CMFB phases high. A 0.15/20 µm NMOS with its gate on VDD was tried next. At about 600 kΩ its time constant with the sense capacitors (66 ns) is shorter than the 100 ns frame, so it would override the refresh and hold VCTL on IBIAS. MRL with its gate on the cascode bias is about 2.4 MΩ at tt and much higher at cold. Its leak through the sense capacitors adds to the common-mode error left by the reference mismatch, and after the start-up in the int1_step bench the outputs sit within 18 mV of VCM at every corner.
