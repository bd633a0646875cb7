# Switches

Every switch in the modulator is an sg13_lv device of minimum length (0.13 µm) or a transmission gate of two. A switch that passes VCMI, VREFN or a summing node near 0.2 V is a single NMOS, a switch to VREFP is a single PMOS, and a switch at mid-rail is a transmission gate whose PMOS is twice the NMOS width (2.5 times in the second and third integrators). The gates are driven from kit standard cells, so an NMOS that is on has VDD on its gate and a PMOS that is on has 0 V.

## Switch types

| switch | cell and instances | devices, W (µm) | passes | closed during |
|---|---|---|---|---|
| bank_input | hulmod_int1_sc, XMkP1, XMkN1 (k = 0 to 3), bootstrapped | N 1, gate 0.9 of VDD above the input | input, 0.45 to 0.75 V | tracking, three cycles |
| bank_top | hulmod_int1, XMkP3, XMkN3 | N 1 | VCMI | tracking |
| bank_release | hulmod_int1, XMkP4, XMkN4 | N 4 | summing node, 0.14 to 0.2 V | PH2F of the bank's cycle |
| bank_bottom | hulmod_int1, XMkP5, XMkN5 | N 4 | VREFN | PH2FD of the bank's cycle |
| dac_unit_p | hulmod_dac, XDP0 to XDP6, XEP0 to XEP6 | P 1 | rail, VREFP or VREFN | latch holds a one |
| dac_unit_n | hulmod_dac, XDN0 to XDN6, XEN0 to XEN6 | N 0.5 | VREFN | latch holds a zero |
| dac_return | hulmod_dac, XDR0 to XDR6, XER0 to XER6 | N 0.5 | VREFN | rail at VREFN |
| dac_rail_p | hulmod_dac, XRPP, XRNP | P 6 | VREFP | PH2F rise to the next CLK rise |
| dac_rail_n | hulmod_dac, XRPN, XRNN | N 3 | VREFN | CLK rise to the PH2F rise |
| dac_top_vcmi | hulmod_dac, XTPR, XTNR | N 2 | VCMI | PH1F |
| dac_top_sum | hulmod_dac, XTPS, XTNS | N 4 | summing node | PH2F |
| int2_input | hulmod_int2, Xtrack_np, Xtrack_pp, Xtrack_nn, Xtrack_pn | N 4, P 10 | y1, 0.4 to 0.8 V | PH1FD |
| int2_short | hulmod_int2, Xshort_n, Xshort_p | N 4, P 10 | bottom plates, 0.6 V | PH2F |
| int2_top | hulmod_int2, Xtop_p, Xtop_n | N 2 | VCMI | PH1F |
| int2_release | hulmod_int2, Xrelease_p, Xrelease_n | N 2 | summing node | PH2F |
| int3_input | hulmod_int3, Xtrack_np, Xtrack_pp, Xtrack_nn, Xtrack_pn | N 2, P 5 | y2, 0.4 to 0.8 V | PH1FD |
| int3_short | hulmod_int3, Xshort_n, Xshort_p | N 2, P 5 | bottom plates, 0.6 V | PH2F |
| int3_top | hulmod_int3, Xtop_p, Xtop_n | N 1 | VCMI | PH1F |
| int3_release | hulmod_int3, Xrelease_p, Xrelease_n | N 1 | summing node | PH2F |
| sum_u | hulmod_flash, XUPN, XUPP, XUNN, XUNP | N 8, P 16 (two fingers) | u, 0.4 to 0.8 V | PH1F |
| sum_y1 | hulmod_flash, XAPN, XAPP, XANN, XANP | N 6, P 12 (two fingers) | y1, 0.4 to 0.8 V | PH1F |
| sum_y2 | hulmod_flash, XBPN, XBPP, XBNN, XBNP | N 5, P 10 | y2, 0.4 to 0.8 V | PH1F |
| sum_y3 | hulmod_flash, XCPN, XCPP, XCNN, XCNP | N 3, P 6 | y3, 0.4 to 0.8 V | PH1F |
| sum_short | hulmod_flash, XUSN, XUSP, XASN, XASP, XBSN, XBSP | N 3, P 6 | bottom plates, 0.6 V | PH2F |
| sum_short_y3 | hulmod_flash, XCSN, XCSP | N 2, P 4 | bottom plates, 0.6 V | PH2F |
| sum_reset | hulmod_comp, XRP, XRN | N 2 | ladder tap, 0.257 to 0.429 V | PH2F |
| cmfb_gate | hulmod_ota1, XMR1 to XMR8; hulmod_ota2, Xconnect_tpn to Xconnect_tnp, Xcharge_tpn to Xcharge_tnp | N 1, P 2 | outputs, 0.4 to 0.8 V, and VCM | PH1S and PH2S (OTA1), PH1F and PH2F (OTA2) |
| cmfb_control | hulmod_ota1, XMR9 to XMR12; hulmod_ota2, Xconnect_bp, Xconnect_bn, Xcharge_bp, Xcharge_bn | N 1 | sink gate and IBIAS level, 0.33 to 0.51 V | as cmfb_gate |
| chop_in | hulmod_ota1, XMCI1 to XMCI4 | N 8 | summing node, 0.14 to 0.2 V | CH or CHB |
| chop_out | hulmod_ota1, XMCO1 to XMCO4 | N 6.5 | folding node, 0.24 to 0.25 V at tt | CHM or CHMB |

The CMFB control level is the sink replica level. It was read from the integrator step benches at 0.33 V (ff, 105 °C), 0.40 to 0.42 V (typical), 0.41 to 0.44 V (ss, 105 °C) and 0.45 to 0.51 V (ss, -40 °C), the upper value in each pair being the second amplifier's.

## On-resistance

The switches bench places a copy of each switch, with the sizes and junction areas of its cell, between two sources 1 mV apart that are centred on the voltage it passes. The resistance is 1 mV over the mean of the two source currents, which removes junction leakage to the bulk. Each figure is printed as the switch name, the voltage with p for the decimal point and `_ohm` (for example `bank_input_0p45_ohm`). The bench is not a signoff row. `make switches` runs it at the three settings below, all at 1.08 V, and leaves each deck and log in build/switches/. The figures are schematic and come from that run; the bank_input rows come from its rerun with the bootstrapped track switch, whose gate the bench holds 0.9 of VDD above the input.

| switch | V | ss, -40 °C (Ω) | ss, 105 °C (Ω) | ff, 105 °C (Ω) |
|---|---|---|---|---|
| bank_input | 0.45 | 1408 | 1509 | 1194 |
| bank_input | 0.6 | 1508 | 1591 | 1243 |
| bank_input | 0.75 | 1612 | 1675 | 1292 |
| bank_top | 0.14 | 1350 | 1460 | 1160 |
| bank_top | 0.2 | 1770 | 1790 | 1330 |
| bank_release | 0.14 | 277 | 311 | 259 |
| bank_release | 0.2 | 354 | 374 | 294 |
| bank_bottom | 0.14 | 277 | 311 | 259 |
| bank_bottom | 0.2 | 354 | 374 | 294 |
| dac_unit_p | 1.0 | 2870 | 3190 | 2070 |
| dac_unit_p | 0.2 | 4.8e11 | 2.1e8 | 4.6e6 |
| dac_unit_n | 0.2 | 4000 | 3970 | 2830 |
| dac_return | 0.2 | 4000 | 3970 | 2830 |
| dac_rail_p | 1.0 | 499 | 558 | 365 |
| dac_rail_n | 0.2 | 493 | 515 | 401 |
| dac_top_vcmi | 0.14 | 608 | 669 | 545 |
| dac_top_vcmi | 0.2 | 786 | 811 | 623 |
| dac_top_sum | 0.14 | 277 | 311 | 259 |
| dac_top_sum | 0.2 | 354 | 374 | 294 |
| int2_input | 0.4 | 1450 | 1010 | 524 |
| int2_input | 0.6 | 6780 | 1920 | 618 |
| int2_input | 0.8 | 637 | 595 | 344 |
| int2_short | 0.6 | 6780 | 1920 | 618 |
| int2_top | 0.2 | 786 | 811 | 623 |
| int2_release | 0.14 | 608 | 669 | 545 |
| int2_release | 0.2 | 786 | 811 | 623 |
| int3_input | 0.4 | 3500 | 2310 | 1140 |
| int3_input | 0.6 | 13700 | 3950 | 1270 |
| int3_input | 0.8 | 1260 | 1180 | 680 |
| int3_short | 0.6 | 13700 | 3950 | 1270 |
| int3_top | 0.2 | 1770 | 1790 | 1330 |
| int3_release | 0.14 | 1350 | 1460 | 1160 |
| int3_release | 0.2 | 1770 | 1790 | 1330 |
| sum_u | 0.4 | 595 | 438 | 244 |
| sum_u | 0.6 | 4080 | 1090 | 344 |
| sum_u | 0.8 | 397 | 371 | 214 |
| sum_y1 | 0.4 | 862 | 620 | 338 |
| sum_y1 | 0.6 | 5530 | 1500 | 469 |
| sum_y1 | 0.8 | 528 | 492 | 284 |
| sum_y2 | 0.4 | 1090 | 772 | 415 |
| sum_y2 | 0.6 | 6690 | 1840 | 575 |
| sum_y2 | 0.8 | 637 | 595 | 344 |
| sum_y3 | 0.4 | 2090 | 1430 | 736 |
| sum_y3 | 0.6 | 11300 | 3160 | 989 |
| sum_y3 | 0.8 | 1060 | 984 | 569 |
| sum_short | 0.6 | 11300 | 3160 | 989 |
| sum_short_y3 | 0.6 | 17100 | 4820 | 1510 |
| sum_reset | 0.257 | 1060 | 1010 | 726 |
| sum_reset | 0.429 | 5160 | 3000 | 1460 |
| cmfb_gate | 0.4 | 8490 | 5360 | 2520 |
| cmfb_gate | 0.6 | 35200 | 9850 | 3080 |
| cmfb_gate | 0.8 | 3120 | 2890 | 1660 |
| cmfb_control | 0.4 | 8490 | 5420 | 2760 |
| cmfb_control | 0.45 | 18500 | 8730 | 3670 |
| cmfb_control | 0.5 | 61300 | 16500 | 5250 |
| chop_in | 0.14 | 127 | 146 | 123 |
| chop_in | 0.2 | 160 | 173 | 139 |
| chop_out | 0.25 | 257 | 260 | 196 |

The transmission gates are weakest near 0.6 V, where neither device has much overdrive at 1.08 V, and at -40 °C they are three to four times as resistive as at 105 °C on the same models. The NMOS switches at 0.14 to 0.2 V change by less than half across the settings. The unit PMOS of the DAC is practically off at VREFN at every setting.

## Time constants

Each time constant is the highest resistance of the switch among its voltages times the capacitance it charges. The shorting gates join two equal plates, so they see half of one side. The summer plates float while their inputs are sampled, so each summer input sees its seven capacitors in series with the rest of the plate (about 77 fF including the comparator gate), plus 10 fF of wire. The time is the part of the phase in which the switch must settle. A bank tracks from the CLK rise after its release to its next PH1F fall (80 ns), the summers must settle before the comparators fire at the CLK rise, and the DAC return, the DAC top plates and the chopper must settle between the CLK rise and the PH1F fall.

| switch | drives | C (fF) | time (ns) | τ, ss, -40 °C (ns) | τ, ss, 105 °C (ns) | τ, ff, 105 °C (ns) | fewest time constants |
|---|---|---|---|---|---|---|---|
| bank_input | one bank | 349 | 80 | 2.3 | 0.64 | 0.20 | 34 |
| bank_top | one bank | 349 | 80 | 0.62 | 0.62 | 0.46 | 128 |
| bank_release | one bank | 349 | 11.5 | 0.12 | 0.13 | 0.10 | 88 |
| bank_bottom | one bank | 349 | 12 | 0.12 | 0.13 | 0.10 | 92 |
| dac_unit_p at 1.0 V | one unit | 37.4 | 11.5 | 0.11 | 0.12 | 0.08 | 96 |
| dac_unit_p at 0.2 V | one unit | 37.4 | 5.75 | 1.8e7 | 7.8e3 | 170 | below 0.1 |
| dac_unit_n | one unit | 37.4 | 5.75 | 0.15 | 0.15 | 0.11 | 38 |
| dac_return | one unit | 37.4 | 5.75 | 0.15 | 0.15 | 0.11 | 38 |
| dac_rail_p | seven units and the rail wire | 270 | 11.5 | 0.13 | 0.15 | 0.10 | 76 |
| dac_rail_n | seven units and the rail wire | 270 | 5.75 | 0.13 | 0.14 | 0.11 | 41 |
| dac_top_vcmi | seven units and the top wire | 268 | 5.75 | 0.21 | 0.22 | 0.17 | 26 |
| dac_top_sum | seven units and the top wire | 268 | 11.5 | 0.09 | 0.10 | 0.08 | 115 |
| int2_input | sampling capacitor and wire | 143 | 11.5 | 0.97 | 0.28 | 0.09 | 11.9 |
| int2_short | two sampling capacitors in series | 70 | 11.5 | 0.47 | 0.13 | 0.04 | 24 |
| int2_top | sampling capacitor | 140 | 11.5 | 0.11 | 0.11 | 0.09 | 101 |
| int2_release | sampling capacitor | 140 | 11.5 | 0.11 | 0.11 | 0.09 | 101 |
| int3_input | sampling capacitor and wire | 74 | 11.5 | 1.0 | 0.29 | 0.09 | 11.4 |
| int3_short | two sampling capacitors in series | 35 | 11.5 | 0.48 | 0.14 | 0.04 | 24 |
| int3_top | sampling capacitor | 70.5 | 11.5 | 0.12 | 0.13 | 0.09 | 91 |
| int3_release | sampling capacitor | 70.5 | 11.5 | 0.12 | 0.13 | 0.09 | 91 |
| sum_u | seven u capacitors | 129 | 5.75 | 0.53 | 0.14 | 0.04 | 10.9 |
| sum_y1 | seven y1 capacitors | 115 | 5.75 | 0.64 | 0.17 | 0.05 | 9.0 |
| sum_y2 | seven y2 capacitors | 93 | 5.75 | 0.62 | 0.17 | 0.05 | 9.2 |
| sum_y3 | seven y3 capacitors | 67 | 5.75 | 0.76 | 0.21 | 0.07 | 7.6 |
| sum_short | u plates of both sides in series | 94 | 11.5 | 1.1 | 0.30 | 0.09 | 10.8 |
| sum_short_y3 | y3 plates of both sides in series | 37 | 11.5 | 0.63 | 0.18 | 0.06 | 18 |
| sum_reset | one summer plate | 77 | 11.5 | 0.40 | 0.23 | 0.11 | 29 |
| cmfb_gate, OTA1 | refresh capacitor | 55 | 11.5 | 1.9 | 0.54 | 0.17 | 5.9 |
| cmfb_gate, OTA2 | refresh capacitor | 30 | 11.5 | 1.1 | 0.30 | 0.09 | 10.9 |
| cmfb_control, OTA1 | refresh capacitor | 55 | 11.5 | 3.4 | 0.90 | 0.29 | 3.4 |
| cmfb_control, OTA2 | refresh capacitor | 30 | 11.5 | 1.8 | 0.49 | 0.16 | 6.3 |
| chop_in | input pair gates, scaled from 110 fF with the pair's gate area | 284 | 5.75 | 0.045 | 0.049 | 0.039 | 117 |
| chop_out | cascode source, scaled from 25 fF with the devices on it | 40 | 5.75 | 0.010 | 0.010 | 0.008 | 553 |

The transmission gates and the CMFB control side are slowest at ss and -40 °C. The NMOS at 0.14 to 0.2 V and the PMOS at VREFP are slightly slower at ss and 105 °C. The cmfb_control rows use the 0.5 V figure at every setting, which is pessimistic at 105 °C, where the level is 0.33 to 0.44 V.

## Slow switches

Four switch types settle in fewer than seven time constants of their phase.

The CMFB transmission gates of the first amplifier (XMR1 to XMR8) measure 35 kΩ at 0.6 V at ss and -40 °C, so the 55 fF refresh capacitor has only 5.9 time constants of PH1S or PH2S.

The CMFB control-side NMOS of the first amplifier (XMR9 to XMR12) measure 61 kΩ at 0.5 V at ss and -40 °C, which leaves 3.4 time constants with the same capacitor. The level there is 0.45 to 0.47 V, where the figure lies between 18 kΩ and 61 kΩ. In both CMFB phases the refresh capacitor is charged through a transmission gate and a control-side NMOS in series, so it has fewer time constants than either switch alone.

The CMFB control-side NMOS of the second and third amplifiers (Xconnect_bp, Xconnect_bn, Xcharge_bp, Xcharge_bn) sit at 0.48 to 0.51 V at ss and -40 °C and leave 6.3 time constants of PH1F or PH2F with the 30 fF refresh capacitor.

The unit PMOS of the DAC (XDP0 to XDP6, XEP0 to XEP6) cannot return a plate to VREFN at any setting, with 4.8e11 Ω at ss and -40 °C and 4.6 MΩ at ff and 105 °C. The return NMOS (XDR0 to XDR6, XER0 to XER6) does that instead, with 38 time constants.

The next closest are the y3 summer gates (7.6 time constants before the CLK rise at ss and -40 °C) and the other summer inputs, shorting gates and integrator input gates (9 to 12).
