# hulmod_ota2

hulmod_ota2 is the amplifier of the second and third integrators. It is a fully differential folded cascode with a PMOS input pair, NMOS folding sinks, NMOS and PMOS cascodes and PMOS current sources, the same topology as hulmod_ota1 without the chopper. The input common mode is VCMI (0.2 V) and the output common mode is VCM (0.6 V). The cell has 35 MOSFETs, including its bias and its switched-capacitor CMFB.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | a rise of INP raises OUTP |
| OUTP, OUTN | output | 0.6 V common mode, ±0.2 V per side |
| CMC1, CMC1B | input | refresh capacitors across the sense capacitors while CMC1 is high (PH1F in the integrators) |
| CMC2, CMC2B | input | refresh capacitors precharged while CMC2 is high (PH2F in the integrators) |
| VCM | reference | 0.6 V |
| IBIAS | input | 10 µA flowing into the pin, which sits at 0.40 to 0.51 V over the corners |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

IBIAS feeds an NMOS diode that is the replica of the folding sinks. Two NMOS mirrors of it feed a PMOS diode, which sets the tail and the current sources, and a weak PMOS diode, which sets the PMOS cascode gate. A PMOS mirror feeds a weak NMOS diode for the NMOS cascode gate. The tail carries 120 µA, each output branch 30 µA and each sink about 90 µA. The supply current is 218 µA at typical.

The tail is large compared with the output branches because the 0.4 V step of the integrators starts with the input pair fully switched. The slew current per side is half the tail, so the 120 µA tail keeps the slewing near 1 ns.

The CMFB controls the gates of the folding sinks (node CMFB). A 30 fF sense capacitor connects each output to that node. A 30 fF refresh capacitor per side is charged between VCM and the replica level (the IBIAS pin) while CMC2 is high and placed across the sense capacitor while CMC1 is high. The output common mode then settles at VCM plus the difference between the sink gate voltage that balances the currents and the replica level. The switches on the output and VCM side are transmission gates, because they pass 0.4 to 0.8 V at ss, 1.08 V and -40 °C. The switches on the CMFB side are NMOS only, because both the CMFB node and the replica level sit near 0.45 V. An NMOS dummy on CMC1B, with half the channel of the two connect switches, takes back the charge that they leave on the CMFB node when CMC1 falls.

The CMFB node has no DC path. In an AC bench it must be tied to IBIAS through a large inductor (the integrator benches use 1 GH), or the operating point is set by leakage.

## Measured figures

The OTA is judged inside the integrators (int2_ac, int2_step, int3_ac, int3_step, schematic), whose figures are in the hulmod_int2 notes. Open-loop figures from a scratch operating-point and AC run outside the signoff configuration, with 300 fF per output, the outputs held at VCM through 1 GH inductors and the inputs at 0.2 V, schematic:

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| DC gain (dB) | 40.3 | 37.9 | 39.9 | 42.5 |
| unity-gain frequency at 300 fF (MHz) | 280 | 237 | 300 | 326 |
| IBIAS pin (V) | 0.42 | 0.44 | 0.51 | 0.40 |
| tail VSD (V) | 0.43 | 0.32 | 0.27 | 0.55 |

## Design failures

Figures in this section come from earlier versions of the cell, simulated on the schematic at the corner named, in the benches named or in scratch runs outside the signoff configuration.

Single wide devices were first drawn with one finger of up to 40 µm. The kit's PSP model loses current above about 10 µm per finger (a 40 µm PMOS carried 4.4 µA where four 10 µm devices carried about 87 µA), so the tail took only 4.5 µA. Every device is now at most 10 µm wide, and wider ones are repeated.

With an 80 µA tail and 40 µA output branches, the 0.4 V step slewed for about 5 ns and settled in 10.5 to 11.5 ns at cold. The tail was raised to 120 µA and the output branches were cut to 30 µA, which also gives the PMOS sources more headroom at 1.08 V.

Without the dummy, the charge of the CMFB connect switches put the output common mode about 37 mV higher in PH2F than in PH1F, and the error at the end of PH2F reached 61 mV at the fast corner. With the dummy it stays within ±21 mV at every corner.

With 0.5 µm CMFB-side switches the refresh moved the output common mode by only about 25 mV per cycle at cold, because the switches pass 0.5 V with a 1.08 V gate. At 1 µm the common mode settles in about 8 cycles from a 250 mV error.
