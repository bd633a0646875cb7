# Quantizer: hulmod_comp, hulmod_ladder and hulmod_flash

## Design

The quantizer is a flash of seven comparator slices (hulmod_comp) on one rppd ladder (hulmod_ladder), assembled in hulmod_flash. Every slice has its own passive summer. Per side, four cap_cmim capacitors in the ratio 1 : 0.8004 : 0.5804 : 0.3624 (unit 25.3 fF) have their bottom plates on the flash's shared summer nodes for u, y1, y2 and y3, and their top plates on one gate of the comparator's input pair. In PH1F the flash connects the shared nodes to INP/INN and the integrator outputs through transmission gates. In PH2F it shorts each P node to its N node, and each top plate is reset through one NMOS to a ladder tap, the P plate of slice k to tap 6 - k and the N plate to tap k. The threshold of slice k is therefore subtracted as charge, and the input pair always decides near 0 V differential.

The summer gain from each side's u node to its top plate is one third, with the gate and wiring capacitance included. The taps are 28.6 mV apart, so the differential threshold at the top plates is (k - 3) x 57 mV, which is (k - 3) x 0.1714 V at the quantizer input w. Tk is high when w exceeds that threshold, and T0 has the lowest threshold.

The comparator is a StrongARM with a PMOS input pair and an NMOS-reset, followed by a NOR SR latch. The taps sit between 0.257 and 0.429 V, so the input pair has ample gate drive at 1.08 V and the top-plate reset is a single NMOS. The StrongARM evaluates while CLK is high (its tail and reset devices are driven from CKB), and its outputs return low while CLK is low, which leaves the SR latch holding the last decision through PH2F.

The ladder is 28 identical rppd units (2 x 2 um) between VREFP and VREFN, about 89 to 97 uA over the corners (0.08 mW). Taps R0 to R6 are units 2 to 8 above VREFN, and each tap is decoupled by a 0.39 pF cap_cmim.

## Ports

hulmod_comp

| port | function |
|---|---|
| UP, Y1P, Y2P, Y3P | shared bottom-plate nodes, P side (u, y1, y2, y3) |
| UN, Y1N, Y2N, Y3N | shared bottom-plate nodes, N side |
| TAPP, TAPN | ladder taps for the P and N top plates |
| RST | top-plate reset, PH2F |
| CKB | complement of CLK |
| Q, QB | SR latch outputs, Q high when w is above the slice threshold |
| VDD, VSS | supply |

hulmod_ladder

| port | function |
|---|---|
| VREFP, VREFN | 1.0 V and 0.2 V references |
| R0 to R6 | taps at 0.257 V + n x 28.6 mV |
| VSS | ground and rppd body |

hulmod_flash has the port list of the architecture plan. Slice k takes TAPP = R(6 - k) and TAPN = Rk.

## Sizes

| device | size | reason |
|---|---|---|
| summer caps | 4.055, 3.62, 3.075, 2.42 um square | weights 1, 0.8004, 0.5804, 0.3624 with the perimeter term |
| input pair | PMOS 2 / 0.25 um | offset against gate capacitance in the summer |
| tail | PMOS 6 / 0.13 um | decision time at ss, 1.08 V, -40 C |
| top-plate reset | NMOS 2 / 0.13 um | settles the plate after the CLK fall at the cold corner |
| u gates in the flash | NMOS 8 um, PMOS 16 um | 0.6 V at ss, 1.08 V, -40 C into seven slices |

Every slice has 21 MOSFETs. The flash adds 24, so the quantizer has 171.

## Measured figures

All figures are schematic. decision_ns is the worse of the centre and both outer slices, rising Q and rising QB, at 5 mV of u overdrive (comp_tran). offset_mv is the nominal offset of slice 0 referred to the top plates (comp_offset), and its sigma is over 30 mismatch samples at tt.

| corner | decision_ns (comp_tran) | offset_mv, nominal (comp_offset) | offset sigma, mV (comp_offset) |
|---|---|---|---|
| tt | 0.63 | -1.6 | 8.5 |
| slow | 1.14 | 0.2 | |
| cold | 1.47 | -0.4 | |
| fast | 0.38 | -3.7 | |

The offset search refers the u threshold to the top plates by the summer gain of one third. A staircase through the code-bin centres at tt gave codes 0 to 7 in order from the whole flash.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

The first summer used a 33 fF unit with an estimated 10 fF of gate and wiring capacitance. The real load was about 6 fF, so the gain was 0.343 rather than one third, the outer thresholds moved inward by more than 5 mV at u, and the outer slices of comp_tran gave no decision. The unit was reduced to 22.2 fF, and to 25.3 fF after the reset switch was widened, which measured 0.3335.

At ss, 1.08 V, -40 C the outer slices failed comp_tran and slice 0 read 4.7 mV of offset, with taps between 0.31 and 0.49 V. The 1 um reset NMOS at the highest tap had only about 0.59 V of gate drive, and after the CLK fall it could not return the top plate to the tap within the 5.75 ns left of PH2F, so the input pair's gate charge from the last decision remained. The taps were moved down by three units (0.257 to 0.429 V) and the switch widened to 2 um, which also gave the input pair more gate drive and brought the cold decision from 1.7 ns to 1.47 ns.

The offset search stopped at the cold corner because the SR latch output read -0.5 uV when low and the check for a missing reading tested for a negative value. The check now looks for the -1 sentinel alone.

The PMOS halves of the u and y1 summer gates were first drawn as one finger of 16 um and 12 um.
The kit's sg13_lv models are fitted for widths of 10 um or less per finger, and a 16 um PMOS in one
finger carries 13 % less current than the same width in two fingers, so those four devices are now
two fingers each. comp_tran carries its own copy of the flash's summer switches, which follows
the cell.

## Open points

The outer slices carry a systematic threshold error. At the fast corner, comp_offset reads -3.7 mV at the top plates (11 mV at u) for slice 0, while the plates in comp_tran show only about 1.2 mV, which is the charge injected by the two reset switches at taps 171 mV apart. The rest is not yet explained. comp_tran always toggles the latch and comp_offset never does, so a decision-dependent memory through the input pair's gate charge, which the reset switch must remove in the 5.75 ns after the CLK fall, is the first suspect. The error is noise-shaped in the loop and far below the 57 mV step.

The offset sigma of 8.5 mV leaves little margin. A larger input pair would need a larger summer unit to keep the gain at one third.

