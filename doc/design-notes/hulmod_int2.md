# hulmod_int2 and hulmod_int3

hulmod_int2 and hulmod_int3 are the second and third integrators of the loop, y2[n+1] = y2[n] + c2 y1[n] and y3[n+1] = y3[n] + c3 y2[n]. Both are non-inverting, delaying and parasitic-insensitive switched-capacitor integrators around one hulmod_ota2. They differ only in their capacitors and switch sizes.

| cell | sampling capacitor per side | integrating capacitor per side | coefficient | own MOSFETs | with the OTA |
|---|---|---|---|---|---|
| hulmod_int2 | one unit, cap_cmim 9.6 × 9.6 µm (140 fF) | two units (280 fF) | c2 = 0.5 | 10 | 45 |
| hulmod_int3 | one unit, cap_cmim 6.8 × 6.8 µm (70 fF) | four units (280 fF) | c3 = 0.25 | 10 | 45 |

Each ratio is built from identical instances, so it holds at every corner.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | previous integrator output, 0.4 to 0.8 V |
| OUTP, OUTN | output | 0.6 V common mode, ±0.2 V per side |
| VCMI | reference | 0.2 V, top plates in PH1F and the OTA input common mode |
| VCM | reference | 0.6 V, for the OTA's CMFB |
| IBIAS | input | 10 µA into the OTA's bias diode |
| P1, P1B | input | PH1F and its complement |
| P1D, P1DB | input | PH1FD and its complement |
| P2, P2B | input | PH2F and its complement |
| CLR, CLRB | input | clear while no bank is selected, and its complement |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

In PH1F the bottom plate of each sampling capacitor tracks its input through a transmission gate on P1D, and the top plate sits on VCMI through an NMOS on P1. The top plate opens first, at the P1 fall, and the input gate opens at the P1D fall half a nanosecond later. In PH2F a transmission gate takes each bottom plate to VCM and an NMOS on P2 connects each top plate to its summing node. SUMP, the summing node reached from INP, carries the integrating capacitor to OUTP and drives the OTA input that pulls OUTP down, so a positive differential input raises the differential output by the coefficient times the input. The OTA's CMFB refresh capacitors are connected in PH1F (CMC1 = P1) and precharged in PH2F (CMC2 = P2).

The tracking gates pass 0.4 to 0.8 V. Their on-resistance at ss, 1.08 V and -40 °C peaks near 0.5 V, at 7.6 kΩ for the 4 µm NMOS and 10 µm PMOS of hulmod_int2 (1.1 ns with 140 fF) and at 21 kΩ for the half-size gate of hulmod_int3 (1.5 ns with 70 fF). Tracking to 0.1 % takes 6.9 time constants, 7.3 ns and 10.3 ns, within the 11.5 ns of PH1F. The margin of hulmod_int3 is small, and its gate can be made twice as wide, without more devices, if the output impedance of hulmod_int2 adds to it. The top-plate and release switches only pass voltages near 0.2 V and are small NMOS devices.

The outputs carry 8 fF of estimated wiring, the summing nodes 4 fF and the bottom plates 3 fF, as cparasitic instances.

## Summing-node common mode

Each bottom plate returns to VCM in PH2F, so the sampling capacitors carry the difference between
VCMI and the summing node's common mode in every cycle and hold it near VCMI. The first cut shorted
the two bottom plates to each other instead. Shorted plates carry no common-mode charge, and in the
whole-modulator run at tt (modulator bench, vin = 0.3 V, schematic) the summing nodes of int2 and
int3 then sat between 0.42 and 0.59 V through reset and were still between 0.26 and 0.38 V after
100 cycles, far from VCMI and near the top of the OTA2 input range at the cold corner, where the
open-loop gain falls by 6 dB at an input common mode of 0.6 V. A transmission gate per plate to VCM
(twice the width of the old short, because the two capacitors are no longer in series) costs four
MOSFETs per cell. int2_settling at the cold corner moved from 7.8 to 8.5 ns (int2_step, schematic).

That holds the summing nodes in steady running, but not while the supply ramps. With the outputs
of OTA2 pulled up before its CMFB has settled, the summing nodes of int2 and int3 reached 0.62 and
0.63 V at the cold corner in the last cycle of the 100 ns supply ramp, and int3 still read 0.53 V
in the next cycle at tt, slow and fast (single `signoff sim` runs of the modulator bench, vin = 0,
schematic). While no bank is selected
(reset), CLR now holds both summing nodes on VCMI through an NMOS each and shorts the two outputs
through a transmission gate, so the integrating capacitors start from no differential charge with
the summing nodes at their level. The benches of the single integrators tie CLR low.

## Testbenches

int2_step and int3_step drive the real cell. After the reset, sixteen ordinary 40 MHz cycles settle the CMFB, and then one PH1F samples a differential input of 0.8 V (int2) or 1.6 V (int3), which is released in a 40 ns PH2F window. settle_ns is the time from the window's rise to the last entry of the differential output into ±0.5 % of the step around its own final value. The outputs carry the real next stage: hulmod_int3 and hulmod_flash for int2, hulmod_flash for int3.

hulmod_int2 and hulmod_int3 are each an hulmod_ota2 and a switched-capacitor leaf (hulmod_int2_sc, hulmod_int3_sc), and int2_ac and int3_ac place their break sources between the two, with the real next stage on the outputs. Inductors of 1 GH give the summing nodes, bottom plates, outputs and CMFB node their DC levels (VCMI, VCM and the replica level) and are open above a few hertz. The differential loop is broken at the OTA outputs with a Tian double injection. The CMFB loop closes inside the OTA, so it cannot be broken there. pm_cm_deg comes from the common-mode output impedance instead, with the CMFB node free and then held by a 1 µF capacitor, as T = Zheld / Zfree - 1. That ratio is exact except that the held node loads the outputs through the sense capacitors by a few femtofarads more. Three copies run together: integrating and loaded (the specification's configuration), PH1F hold with the next stage and the refresh capacitors connected, and PH2F integrating without the next stage.

## Measured figures

Schematic, from `signoff sim signoff/hulmod.toml BENCH --corner C`.

| figure | bench | tt | slow | cold | fast |
|---|---|---|---|---|---|
| int2 differential phase margin (deg) | int2_ac, schematic | 89.6 | 93.0 | 99.9 | 86.7 |
| int2 CMFB phase margin (deg) | int2_ac, schematic | 91.0 | 91.5 | 91.1 | 91.1 |
| int2 lowest margin in PH1F and PH2F (deg) | int2_ac, schematic | 82.5 | 82.4 | 84.8 | 82.2 |
| int2 settling to 0.5 % (ns) | int2_step, schematic | 5.90 | 7.77 | 7.73 | 4.54 |
| int2 output common-mode error at the end of PH2F (mV) | int2_step, schematic | 6.0 | -6.8 | -14.7 | 19.9 |
| int3 differential phase margin (deg) | int3_ac, schematic | 86.7 | 91.1 | 90.1 | 82.4 |
| int3 CMFB phase margin (deg) | int3_ac, schematic | 91.2 | 91.2 | 91.3 | 92.1 |
| int3 lowest margin in PH1F and PH2F (deg) | int3_ac, schematic | 80.2 | 81.9 | 80.6 | 79.3 |
| int3 settling to 0.5 % (ns) | int3_step, schematic | 3.81 | 5.11 | 6.15 | 2.91 |
| int3 output common-mode error at the end of PH2F (mV) | int3_step, schematic | 6.5 | -7.7 | -16.1 | 20.5 |

The step is 0.390 to 0.395 V instead of 0.4 V because the OTA gain is about 40 dB.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

The first step bench started from the operating point, where the summing nodes sat at about 0.42 V. At cold the tail was then in triode and int2 settled in 10.5 ns. The bench now starts with every phase high, as described above, and settles in 7.7 ns at cold.

A 0.4 V step of int3 needs 1.6 V of differential input, beyond both rails. When the inputs stayed beyond the rails through the window, the off tracking gates (gate at a rail, source 0.2 V beyond it) leaked the sampled charge at 105 °C, and int3 took 16.7 ns at the slow corner. The inputs now return to 0.6 V after the P1D fall, so they are beyond the rails only while they are tracked.

With eight warm-up cycles the output common mode at cold was still 78 mV below VCM at the step, with the first 0.5 µm CMFB switches of hulmod_ota2. Sixteen cycles with the 1 µm switches leave it within 2 mV of its final value.
