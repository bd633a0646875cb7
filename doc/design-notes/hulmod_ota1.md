# hulmod_ota1

hulmod_ota1 is the first integrator's amplifier. It is a fully differential folded cascode with a PMOS input pair, NMOS folding sinks, NMOS and PMOS output cascodes and PMOS current sources. The pair is chopped at fs/2 by two NMOS choppers, one ahead of the pair gates and one between the pair drains and the folding nodes, so the output polarity is the same in both CHOP states and the pair's offset and 1/f noise are moved to fs/2. The cell contains 50 MOSFETs.

## Operation

The tail carries about 90 µA (45 µA per pair half) at typical, each folding sink about 80 µA and each output branch about 25 µA. The cell draws about 200 µA from VDD at typical, including the two 10 µA outputs IB2 and IB3. The input common mode is VCMI (0.2 V), and the pair wells sit on the tail to keep the tail saturated at ss, 1.08 V and -40 °C.

Each folding sink is cascoded because the sg13_lv NMOS has an Early voltage of only about 2 V at these lengths. Without the sink cascode the gain stayed near 50 dB.

The 10 µA IBIAS input flows into a cascoded copy of one seventh of a sink (MB1, MB2), so the IBIAS pin voltage is also the gate level at which the sinks carry their nominal current. The common-mode feedback is switched-capacitor. The sense capacitors (55 fF) connect the outputs to the sink gates (VCTL). The refresh capacitors (55 fF) are charged between VCM and the IBIAS level while CMC2 is high and are put in parallel with the sense capacitors while CMC1 is high. The output-side switches are transmission gates and the control-side switches are NMOS, because VCTL stays near 0.4 V.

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

All figures are schematic. The DC gain and the loop margins come from the int1_ac bench, with the chopper in one state and the CMFB held in its precharge phase.

| figure | tt | slow | cold | fast | limit |
|---|---|---|---|---|---|
| dc_gain_db (int1_ac, schematic) | 56.0 | 44.6 | 57.7 | 58.6 | ≥ 60 |
| pm_dm_deg (int1_ac, schematic) | 88.6 | 92.2 | 98.3 | 86.0 | ≥ 55 |
| pm_cm_deg (int1_ac, schematic) | 82.7 | 86.4 | 81.6 | 79.6 | ≥ 55 |
| pm_phases_deg (int1_ac, schematic) | 66.7 | 69.5 | 59.9 | 65.6 | ≥ 55 |
| loop crossover, integrating with next stage, MHz (int1_ac, schematic) | 39.5 | 27.4 | 61.4 | 52.2 | |

The crossover at a feedback factor near 0.33 corresponds to a GBW of about 120 MHz at typical and 83 MHz at the slow corner, short of the 130 MHz target.

## Design failures

The DC gain misses 60 dB at every corner. At typical the folding node conductance is set about equally by the pair (L = 0.4 µm) and the cascoded sinks, and the NMOS output cascode has an intrinsic gain of only about 20. A third NMOS in the output stack leaves little drain-source voltage for the output cascode at a 0.6 V output, and at 105 °C the narrow diodes that set VCS and VCN rise with the falling mobility, so the output cascode enters triode and the gain falls to 44.6 dB. A gain-boosted or regulated NMOS cascode, or VCN from a replica of the sink stack, is the likely fix, and it needs devices that the 50-device budget does not have at present.

The sg13_lv PMOS model delivers less current per width above about 12 µm per instance (a 64 µm device at the same gate voltage gave 0.6 µA against 12 µA from an 8 µm one). Wide PMOS devices are therefore split into instances of at most 12 µm, and the tail is three instances.

The IBIAS level first sat 50 mV above the level that the sinks needed, so the switched-capacitor loop would have held the outputs about 100 mV off VCM. Narrow NMOS devices carry less current per width in this kit, so the one-seventh copy was widened from 1.74 µm to 2.6 µm, which brings the error to 6 mV at typical and 11 mV at the slow corner.

VCTL has no DC path except through the switches. In an operating point the gate leakage of the sinks pulled it to 0.16 V, which starved the pair and put the tail in triode. A minimum NMOS with its gate and source on IBIAS now gives the node a DC path, but at ss and -40 °C its leakage is smaller than the gate leakage and the operating point is still wrong (VCTL above VDD). Benches must therefore start with both CMFB phases high, which puts VCTL on the IBIAS level and the outputs near VCM, and then refresh the loop before measuring.
