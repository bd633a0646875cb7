# Quantizer: hulmod_comp, hulmod_ladder and hulmod_flash

## Design

The quantizer is a flash of seven comparator slices (hulmod_comp) on one rppd ladder (hulmod_ladder), assembled in hulmod_flash. Every slice has its own passive summer. Per side, four cap_cmim capacitors in the ratio 1 : 0.8004 : 0.5804 : 0.3624 (unit 25.3 fF) have their bottom plates on the flash's shared summer nodes for u, y1, y2 and y3, and their top plates on one gate of the comparator's input pair. In PH1F the flash connects the shared nodes to INP/INN and the integrator outputs through transmission gates. In PH2F it shorts each P node to its N node, and each top plate is reset through one NMOS to a ladder tap, the P plate of slice k to tap 6 - k and the N plate to tap k. The threshold of slice k is therefore subtracted as charge, and the input pair always decides near 0 V differential.

The summer gain from each side's u node to its top plate is one third, with the gate and wiring capacitance included. The taps are 28.6 mV apart, so the differential threshold at the top plates is (k - 3) x 57 mV, which is (k - 3) x 0.1714 V at the quantizer input w. Tk is high when w exceeds that threshold, and T0 has the lowest threshold.

The comparator is a StrongARM with a PMOS input pair and an NMOS reset, followed by a NOR SR latch. The taps sit between 0.257 and 0.429 V, so the input pair has ample gate drive at 1.08 V and the top-plate reset is a single NMOS. The StrongARM evaluates while CLK is high (its tail and reset devices are driven from CKB), and its outputs return low while CLK is low, which leaves the SR latch holding the last decision through PH2F.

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

All figures are schematic, from the clean-clone CI run of commit 97dbd94. Both benches instantiate hulmod_flash itself, with its own summer switches, ladder and the other six slices, and drive u and the integrator outputs from 100 ohm per side. comp_tran first finds the trip point of slices 3, 0 and 6 by successive approximation (nine decisions, 0.25 mV of resolution at u), then steps u to 5 mV on either side of each trip point and gives the worse of rising Q and rising QB as decision_ns. Its trip points are printed at u against the ideal 0 and ±3 x 171.4 mV. comp_offset gives the trip point of slice 0 referred to the input pair gates (u over the summer gain of one third), and its sigma is over 30 mismatch samples at tt.

| corner | decision_ns (comp_tran) | trip point of slices 0, 3, 6 against the ideal, mV at u (comp_tran) | offset sigma, mV at the gates (comp_offset) |
|---|---|---|---|
| tt | 0.66 | -6.75, +2.75, +6.75 | 7.81 |
| slow | 1.18 | -11.75, +0.75, +11.75 | |
| cold | 1.81 | -26.75, +3.25, +26.75 | |
| fast | 0.41 | +1.25, +6.25, -1.25 | |

Both benches start from a defined state: P1 and P2 overlap for the first 0.3 ns so that every summer plate starts on a driven node, the latches start from initial conditions, and a short first cycle leaves the tail and the top plates as any earlier decision would, so no operating point depends on ngspice's transient fallback. The decision is taken at the CLK rise of an ordinary 40 MHz cycle.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

The first summer used a 33 fF unit with an estimated 10 fF of gate and wiring capacitance. The real load was about 6 fF, so the gain was 0.343 rather than one third, the outer thresholds moved inward by more than 5 mV at u, and the outer slices of comp_tran gave no decision. The unit was reduced to 22.2 fF, and to 25.3 fF after the reset switch was widened, which measured 0.3335.

At ss, 1.08 V, -40 C the outer slices failed comp_tran and slice 0 read 4.7 mV of offset, with taps between 0.31 and 0.49 V. The 1 um reset NMOS at the highest tap had only about 0.59 V of gate drive, and after the CLK fall it could not return the top plate to the tap within the 5.75 ns left of PH2F, so the input pair's gate charge from the last decision remained. The taps were moved down by three units (0.257 to 0.429 V) and the switch widened to 2 um, which also gave the input pair more gate drive and brought the cold decision from 1.7 ns to 1.47 ns.

The offset search stopped at the cold corner because the SR latch output read -0.5 uV when low and the check for a missing reading tested for a negative value. The check now looks for the -1 sentinel alone.

The PMOS halves of the u and y1 summer gates were first drawn as one finger of 16 um and 12 um.
The kit's sg13_lv models are fitted for widths of 10 um or less per finger, and a 16 um PMOS in one
finger carries 13 % less current than the same width in two fingers, so those four devices are now
two fingers each.

Before the benches were rewritten on hulmod_flash, comp_tran's operating point came from ngspice's
transient fallback, and both comparator benches carried a copy of the flash's summer switches with
lumped capacitors for the other slices.

A slice with the regeneration devices lengthened to 0.18 um at twice the area and the SR latch
moved behind two small inverters (a stacked NMOS pair in each, for a threshold above the
common-mode rise of the StrongARM outputs) gave an offset sigma of 7.14 mV at the gates (30 samples
at tt) against 8.48 mV, and decided in 0.97 ns at tt and 1.88 ns at cold. In the whole modulator at
tt (vin = 0, schematic) it stopped with 'timestep too small' at 3.457 us, 7.2 ns into a cycle, where
the centre slice's output rose to 1.249 V in its decision. A NAND latch whose two inputs fall
together in a slow decision is driven into its forbidden state. The slice was set aside and the
NOR latch kept; the offset row is met with it.

## Open points

The outer slices' trip points lie outside the ideal by the same amount on both sides at tt, slow and cold (6.75, 11.75 and 26.75 mV at u), and inside it by 1.25 mV at fast, while the centre slice is within 6.25 mV; the set-aside slice of the design failures above read 11.25, 13.75, 25.25 and 7.25 mV outside, with its centre within 0.25 mV. At tt, slow and cold the error takes the sign of the slice's distance from the centre, as a lower summer gain than the one third the ladder is set for would, and it is not an offset. The previous comp_tran saw about 1.2 mV at the plates from the charge of the two reset switches at taps 171 mV apart, which is less than the error. The first suspect is the input pair's gate charge: the P and N plates are reset to taps 171 mV apart while the tail is off, and the decision is taken with both gates near the mid tap and the channel inverted, so the gate capacitance, which changes between the two states, adds a charge that follows the tap difference and its sign. This has not been tested. In the loop the error is a quantizer error, shaped with the quantization noise, and at the plates (8.4 mV at cold) it is far below the 57 mV step.
