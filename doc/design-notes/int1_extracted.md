# First integrator on its drawn layout

signoff/hulmod.toml names the layouts of hulmod_ota1 and hulmod_int1_sc ([[cell]] entries), so every bench that holds the first integrator (int1_ac, int1_step, int1_noise, int1_loop, tracking_distortion and the whole modulator) simulates their extracted netlists (Magic, capacitance only, no wire resistance). The other blocks stay on their schematics.

The extracted figures below come from `signoff run signoff/hulmod.toml` on the working tree of the commit that adds this note, before it was committed ("extracted"). The schematic figures come from `signoff sim` on a copy of the configuration without the two [[cell]] entries, on the same sources ("schematic"). Both are at the configuration's four corners; int1_noise does not run at fast.

## Block benches

| figure | netlist | tt | slow | cold | fast |
|---|---|---|---|---|---|
| int1_ac dc_gain_db | schematic | 67.97 | 62.47 | 66.29 | 69.82 |
| | extracted | 67.97 | 62.47 | 66.30 | 69.82 |
| int1_ac pm_dm_deg | schematic | 85.72 | 86.80 | 90.73 | 84.91 |
| | extracted | 85.77 | 86.62 | 89.81 | 85.22 |
| int1_ac pm_cm_deg | schematic | 88.29 | 89.54 | 95.15 | 87.88 |
| | extracted | 87.46 | 88.56 | 92.41 | 87.13 |
| int1_ac pm_phases_deg | schematic | 79.27 | 80.67 | 85.67 | 78.14 |
| | extracted | 80.27 | 81.20 | 85.36 | 79.63 |
| int1_ac swing_gain_db | schematic | 65.81 | 52.16 | 59.97 | 68.98 |
| | extracted | 65.80 | 52.16 | 59.98 | 68.98 |
| int1_step settle_ns | schematic | 21.01 | 30.26 | 16.76 | 16.68 |
| | extracted | 26.33 | 29.05 | 20.60 | not run |
| int1_noise residual_uv (at most 8) | schematic | 0.330 | 0.414 | 0.375 | |
| | extracted | 0.345 | 0.431 | 0.391 | |
| int1_noise ota_white_nv | schematic | 10.85 | 13.56 | 9.32 | |
| | extracted | 10.85 | 13.56 | 9.32 | |
| int1_noise ota_bandwidth_mhz | schematic | 91.1 | 69.0 | 92.0 | |
| | extracted | 75.4 | 56.4 | 75.9 | |
| int1_noise sndr_db (.noise estimate) | schematic | 73.93 | 73.37 | 75.21 | |
| | extracted | 73.94 | 73.41 | 75.25 | |
| tracking_distortion hd_worst_dbc | extracted | -117.7 | -108.4 | -104.5 | -118.6 |

The signoff run runs int1_step at slow and cold and judges it at slow, where the specification sets it; the extracted figure at tt comes from `signoff sim signoff/hulmod.toml int1_step --corner tt` on the same tree. The drawn layout settles 5.3 ns slower at tt and 3.8 ns slower at cold, and 1.2 ns faster at slow. The wiring of the drawn OTA (36 fF on each folding node, 31 fF on each output) lowers the OTA's noise bandwidth by about a sixth and leaves its white density unchanged, so the in-band thermal estimate moves by less than 0.1 dB. The loop margins move by at most 2.7 degrees (common mode at cold).

## In the loop

int1_loop, bank and DAC fractions of each position of the frame, their spread and the dependence on the packet:

| figure | tt schematic | tt extracted | slow schematic | slow extracted | cold extracted | fast extracted |
|---|---|---|---|---|---|---|
| bank fractions 0 to 3 | 0.9921, 0.9911, 0.9925, 0.9906 | 0.9836, 0.9828, 0.9836, 0.9804 | 0.9589, 0.9564, 0.9588, 0.9541 | 0.9378, 0.9352, 0.9356, 0.9267 | 0.9810, 0.9827, 0.9835, 0.9740 | 0.9993, 0.9993, 1.0005, 0.9989 |
| DAC fractions 0 to 3 | 0.9859, 0.9882, 0.9865, 0.9873 | 0.9646, 0.9743, 0.9669, 0.9741 | 0.9482, 0.9479, 0.9480, 0.9449 | 0.9179, 0.9268, 0.9208, 0.9257 | 0.9636, 0.9763, 0.9689, 0.9713 | 0.9815, 0.9925, 0.9833, 0.9924 |
| fraction_spread_pct (at most 0.1) | 0.2305 | 0.9995 | 0.5033 | 1.1880 | 1.3019 | 1.1201 |
| packet_dependence_pct | -0.260 | -0.685 | 0.106 | -0.744 | -1.591 | -0.523 |
| leak_per_cycle | 0.0019 | 0.0048 | 0.0101 | 0.0138 | 0.0072 | 0.0005 |

The drawn layout costs about 1 % of the bank packet and 1 to 2 % of the DAC packet at tt, and it splits the DAC fraction between positions 0 and 2 and positions 1 and 3 by about 1 % at every corner, which is most of the spread. In this bench those two pairs are the two chopper states and also the odd and even codes with the positive and negative packets (design review, R14), so the split is not yet tied to one of them. Two scratch runs at tt with one leaf drawn and the other schematic (`signoff sim` on copies of the configuration with one [[cell]] entry each) place it in hulmod_int1_sc: with only the OTA drawn the spread is 0.2349 % (DAC fractions 0.9831, 0.9854, 0.9838, 0.9853), with only the switched-capacitor leaf drawn 0.9742 % (0.9679, 0.9774, 0.9700, 0.9763). The two summing nodes carry the same wiring to within 0.01 fF in the extracted leaf; the top plate of bank 3 couples 5.9 fF to each summing node against 4.5 fF for the other banks (bank 3 delivers the least at every corner, but it does so on the schematic too). Retiming the chopper to the PH2F fall left the split as it was (third attempt in signoff/pending). The loss at slow is mostly the schematic's own (0.956 against 0.991 at tt), where the OTA's gain at the edge of its swing is lowest (52.2 dB).

The int1_loop figures are converged: the tt run of the extracted netlist rerun from the same deck at reltol 1e-5 with trtol 1 (2998 s of analysis) gave bank fractions 0.9828, 0.9821, 0.9829 and 0.9797, DAC fractions 0.9640, 0.9736, 0.9662 and 0.9734, a spread of 0.9931 % against 0.9995 %, a packet dependence of -0.690 % against -0.685 %, and y1_decision_weight 1.0029 against 1.0031. Every fraction moved by less than 0.08 %.

The bench now runs at the configuration's reltol of 1e-3. The decks of the clean-clone CI run of commit 847bb03 (reltol 1e-4) were rerun by hand at 1e-3 at tt, slow and fast. Every bank and DAC fraction moved by at most 0.06 %, the spread read 0.6972, 0.9536 and 0.6257 % against 0.6785, 0.9195 and 0.6102 %, and the packet dependence 0.320, -0.244 and 0.682 % against 0.296, -0.244 and 0.644 %. The analysis took 439, 525 and 485 s against 1015 s for the tt deck at 1e-4 rerun beside them.

With the code and packet tables of periods seven and five, the DAC fraction of position 1 is the
lowest at every corner. Two scratch `signoff sim` runs of int1_loop at tt on the tree of commit
3674967 looked for its cause, five runs at a time on eight cores:

| int1_loop at tt | DAC fractions 0 to 3 | bank fractions 0 to 3 | fraction_spread_pct |
|---|---|---|---|
| drawn first integrator (DAC note, before its attempt) | 0.9673, 0.9618, 0.9686, 0.9681 | | 0.6972 |
| drawn, CMFB refreshed in every cycle (PH1S and PH2S at the master rate) | 0.9634, 0.9596, 0.9648, 0.9672 | 0.9828, 0.9797, 0.9821, 0.9821 | 0.7864 |
| schematic of both leaves (--schematic) | 0.9867, 0.9840, 0.9866, 0.9857 | 0.9931, 0.9905, 0.9932, 0.9915 | 0.2734 |

Position 1 stays lowest with OTA1's common-mode feedback refreshed in every cycle, so the refresh
once per frame is not its cause, and it is lowest on the schematic too, by 0.26 % there against
0.6 % drawn, so the layout enlarges a dip that the circuit already has. The drawn leaves also lower
every fraction by about 2 %, as the summing-node parasitics slow the settling that PH2F leaves
5 % short (design review, R15). The mechanism of the dip on the schematic is not found.

## What the drawn netlist needed in the benches

- scripts/noise_figures.py sorted OTA1's devices into groups by their schematic names, which the extracted netlist does not keep, so every device fell into the unchopped group and the residual read 37.7 to 48.2 µV. The script now finds each extracted device in the schematic by its model, gate, drain and source nets and length (fingers and swapped drain and source included), leaves dummies out, and fails on any device it cannot place.
- int1_ac's open-loop operating point with the outputs held 0.4 V apart failed at cold on the extracted OTA, and ngspice's transient fallback ran for more than 30 minutes, so signoff stopped the run. The outputs now start from a .nodeset at the level the servo holds them at; the figures at the other corners moved by at most 0.005 dB.
- The whole-modulator run at cold with vin = 0.3 stopped with 'timestep too small' at 3.532 µs, 7.4 ns into a cycle, with steps already capped at 0.25 ns (doc/design-notes/modulator_bench.md). The cap is now 0.1 ns.
