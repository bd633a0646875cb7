# hulmod_dac

The feedback DAC has seven cap_cmim units per side (w = l = 4.94 um, 37.4 fF at typical). A unit
sized from the same area and perimeter formula as the 15.2 um bank capacitor keeps the ratio
bank to unit at 9.333 within 0.2 % across the capacitor corners, so the full scale of the loop is
0.6 V differential with VREFP - VREFN = 0.8 V.

Each unit's bottom plate has a PMOS to a switched rail and two NMOS to VREFN, one gated by the
unit's latch output and one by the rail control. The rail of each side is an inverter between
VREFP and VREFN whose input (RAILG) is NOR(RP2, RCKB). RP2 and RCKB are PH2F and the inverted CLK,
which the drivers hold low while no bank is selected, so the rail sits at VREFP from the PH2F rise
to the next CLK rise in normal running and stays on VREFN through reset. A P-side unit follows its latch output T and an N-side unit follows TB. All
units that hold a one rise together on the PH2F edge. They return at the next CLK rise, after the
top plates have left the summing node on the PH2F fall and come back to VCMI on the PH1F rise, and
the latch outputs change only after that edge, so a decision never moves a plate that is on the
summing node.

The top plates of each side are joined. They sit on VCMI through an NMOS during PH1F and reach
the summing node through an NMOS during PH2F, so no DAC switch passes a mid-rail voltage.

| quantity | value |
|---|---|
| unit capacitor | 37.4 fF (typical), 7 per side |
| charge per unit | 29.9 fC at 0.8 V |
| MOSFETs | 54 (including one kit NOR2) |

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

The first rail returned to VREFN on the PH2FD fall, after the top plates had opened, as the plan
has it for the reference switches. The floating top plates were then pushed down by up to 0.8 V
times the share of units that held a one, below ground, where the top-plate switches and junctions
can return charge from the summing node. The rails now return at the next CLK rise, when the top
plates sit on VCMI again.

That alone did not mend the loop gain. Each unit was a plain inverter between its rail and VREFN,
and when the rail fell the PMOS could not pull a plate below about 0.55 V, so the plate stayed
there until its latch changed and the next release moved it by less than 0.8 V. In the
whole-modulator run at typical with vin = 0.3 V (modulator bench, schematic), the first integrator's
DAC term was 0.70 of its ideal with the first rail and 0.74 with the later rail, and the mean code
read 6.06 and 6.23 against the ideal 5.25 (11.6 % and 13.5 % of full scale). A charge bench of the
DAC alone (seven units per side into a summing node held at 0.15 V, a scratch run outside the
signoff configuration) showed the same history-dependent loss, up to 26 fC per side in one cycle.
A second NMOS gated by the rail control now takes every plate to VREFN while the rail is low. The
same bench then gave 29.90 fC per unit in every cycle, and the whole-modulator run met its DC rows
at every corner.

## Earlier rails for the SNDR

The model loses several dB of SNDR to the first integrator's delivered DAC fraction, which is about
2 % below the bank's and 0.6 % lower in position 1 of the frame than in the other three
(doc/design-notes/hulmod_model.md). Scratch int1_loop runs at tt (`signoff sim` on a copy of the
tree of commit 234b800, extracted first integrator) found the cause of most of the gap outside the
cell. The first integrator has not settled when PH2F ends, since its summing-node difference decays
with a time constant of about 3.4 ns and about 5 % of its peak is left at the PH2F fall. The 1 um
unit PMOS brings the plates to VREFP about 1.5 ns into PH2F, after the bank's packet, so the late
part of the DAC packet gets less of that time. With ideal bottom plates the DAC fractions rose by
0.49 %, and with ideal bottom plates and ideal top-plate switches they read 0.974, 0.968, 0.974 and
0.973, still 1.26 % below the bank and still low in position 1. The 10 ohm reference sources of the
bench leave 0.798 V between the plates, which costs another 0.25 %.

The attempt made 4 um unit PMOS, 12 um rail PMOS, and a rail gate taken from PH1FD (P1D in
hulmod_drivers) in place of PH2F, so that the rails rise about 0.35 ns before PH2F while the top
plates float. Three times every width alone gave 0.1 %, because the rail's NOR2 then switched slowly.

| int1_loop | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| DAC fractions | 0.9673, 0.9618, 0.9686, 0.9681 | 0.9716, 0.9661, 0.9720, 0.9714 | 0.9287, 0.9245, 0.9334, 0.9306 | 0.9384, 0.9338, 0.9413, 0.9383 |
| fraction_spread_pct | 0.6972 | 0.6144 | 0.9536 | 0.8786 |
| packet_dependence_pct | 0.3197 | 0.3720 | -0.2443 | -0.2173 |

The model given these int1_loop figures, with its other parameters unchanged, read 72.01 dB at tt
(71.29 dB before) and 71.50 dB at slow (70.84 dB before, from the slow int1_loop deck of the
clean-clone CI run of commit 847bb03 rerun at reltol 1e-3), and 75.41 and 76.20 dB with its noise
off. The dip of position 1 is left, so the gain is small. The change is not in the cell, because it
has not been run through the whole-modulator bench or at cold and fast, and the comparators' latches
would drive four times the gate load on T and TB.

## Unit gating

Gating each unit with a NAND2 of PH2FD and the latch output gives the same timing but needs
fourteen kit NAND2 cells (56 MOSFETs). The whole-modulator transient is paid per MOSFET (about
4 us of CPU for each MOSFET evaluation, measured here on a chain of 100 kit inverters), so the
switched rails, which need 22 MOSFETs with their gate and the return devices, were chosen instead.
