# hulmod_int1

hulmod_int1 is the first integrator. It holds four input banks of one 349 fF cap_cmim per side, one 349 fF integrating capacitor per side (c1 = 1), the bank switches and one hulmod_ota1. It contains 40 MOSFETs of its own.

## Operation

Each bank tracks the input through a transmission gate (NMOS 5 µm, PMOS 10 µm) while its top plate sits on VCMI. It samples at its own PH1F fall, top plate first, and is released in the following PH2F, when its top plate moves to the summing node and its bottom plate to VREFN. A P bottom plate that moves from INP down to VREFN raises OUTP. The DAC units of hulmod_dac connect to SUMP and SUMN in the same PH2F, so the amplifier only sees the net packet. The amplifier's CMFB is refreshed by P2S (precharge) and P1S (connect), and its chopper follows CHOP.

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
| VDD, VSS | supply | |

## Measured figures

The int1_step bench releases bank 0 with a 0.4 V differential input at a 0.3 V common mode, which gives a common-mode packet of about 35 fC per side, close to the in-loop net packet. The outputs carry the next stage (140 fF and seven 19 fF capacitors per side). The settling time runs from the release edge to the last entry into a band of 0.05 % of the step around the value 99 ns later.

| figure | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| settle_ns (int1_step, schematic) | 23.1 | 36.8 | 25.8 | 16.2 | ≤ 40 at slow and cold |
| output step, V (int1_step, schematic) | 0.396 | 0.385 | 0.398 | 0.398 | |
| output common mode at the end, V (int1_step, schematic) | 0.611 | 0.603 | 0.597 | 0.623 | |

## Design failures

With the CMFB phases idle from an ordinary operating point, the outputs started at 0.03 V at ss and -40 °C because VCTL had no valid DC level, and sixteen refresh cycles were not enough to recover. The step then came out at 0.09 V. The bench now holds both CMFB phases high for the first 5 ns, which sets the sense capacitors near their equilibrium charge, and then runs sixteen refresh cycles at the master rate before the step.

The summing nodes also have no DC path while every release switch is open. The bench ties them to VCMI through bank 3 for the first 5 ns.
