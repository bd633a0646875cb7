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

The int1_step bench starts the way the whole modulator does. VDD, the references, IBIAS and the phase amplitudes ramp from 0 V in 100 ns, and PH1S and PH2S refresh the CMFB once per 100 ns frame from the start. From 100 ns to 700 ns every bank samples and is released in its own cycle with both inputs at VREFN, which gives the summing nodes their level through the top plates without moving the outputs. The inputs then step to 0.5 V and 0.1 V (0.4 V differential at a 0.3 V common mode, a common-mode packet of about 35 fC per side, close to the in-loop net packet). Bank 0 samples at 812 ns and is released at 813 ns. The outputs carry the next stage (140 fF and seven 19 fF capacitors per side). The settling time runs from the release edge to the last entry into a band of 0.05 % of the step around the value at 899 ns, just before the next CMFB connect.

| figure | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| settle_ns (int1_step, schematic) | 21.9 | 24.1 | 25.3 | 17.8 | ≤ 40 at slow and cold |
| step, V (int1_step, schematic) | 0.3995 | 0.3984 | 0.3994 | 0.3996 | |
| cm_start_mv, output common mode before the step against VCM (int1_step, schematic) | 7.2 | -1.1 | -5.7 | 17.4 | |
| cm_end_mv, output common mode at 899 ns against VCM (int1_step, schematic) | 20.2 | 7.9 | 3.1 | 35.6 | |

The rise of 9 to 18 mV between the two is the bank's own common-mode packet, which the CMFB removes over the next refreshes. In the loop the DAC cancels most of it.

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

In the first cut, with the CMFB phases idle from an ordinary operating point, the outputs started at 0.03 V at ss and -40 °C because VCTL had no valid DC level, and sixteen refresh cycles were not enough to recover. The step then came out at 0.09 V. That bench held both CMFB phases high for the first 5 ns, ran sixteen refreshes at the master rate and tied the summing nodes to VCMI through bank 3 for the first 5 ns. hulmod_ota1 now gives VCTL a DC level of its own, and the bench starts from the supply ramp with the refresh at its normal frame rate and no forced state.

The summing nodes have no DC path while every release switch is open. During the ramp they float, and once the banks start to rotate they settle near VCMI (0.18 to 0.19 V before the step), because each released top plate was precharged to VCMI.
