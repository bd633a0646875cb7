# hulmod datasheet

hulmod is a third-order, 3-bit, multi-rate switched-capacitor delta-sigma modulator for the
general-purpose ADC of a microcontroller on IHP SG13G2. It converts a ±0.6 V differential input
with a 40 MHz master clock into a 3-bit code stream at 40 MS/s, for a 300 kHz signal band (OSR
66.7). A decimation filter is not part of the IP.

The loop is feed-forward (CIFF) with delaying integrators of gains 1, 0.5 and 0.25 and an input
feed-forward to the quantizer, so the signal transfer is one and the integrators carry only
shaped quantization error. Its noise transfer function at the master rate is
(1 - z^-1)^3 / (1 - 2.1996 z^-1 + 1.6893 z^-2 - 0.4444 z^-3), with an out-of-band gain of 1.5.
The first integrator samples the input on four banks of 400 fF per side, each running at a
quarter of the master clock, and a 3-bit capacitive DAC feeds it in every master cycle, so the loop
is time-invariant at 40 MHz. OTA1 is a folded cascode with a PMOS input, chopped at fs/2. The
quantizer is a flash of seven StrongARM comparators, each with its own passive summer and ladder
threshold. A synthesised sequencer selects the bank, drives the chopper and registers the code.

```
 INP, INN ─┬──────────────────────────────────────────────── u ──┐
           ▼                                                     ▼
          int1 ──y1──► int2 ──y2──► int3 ──y3──────────► seven summers, each with its own
  (4 banks at fs/4, OTA1 chopped)                        ladder threshold (hulmod_flash)
           ▲                                                     │ CLK
           │                                                     ▼
           └── 3-bit cap DAC on every PH2F (hulmod_dac) ◄── T[6:0] ◄── StrongARM + SR latch
 sequencer (CLK, PH1S, RST_N): SEL[3:0] picks the bank, CHOP, CODE[2:0], FRAME
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| IBIAS | input | 10 µA bias current into the IP |
| VREFP, VREFN | reference | 1.0 V and 0.2 V DAC and ladder references |
| VCM | reference | 0.6 V, input and output common mode |
| VCMI | reference | 0.2 V, common mode of the OTA inputs |
| INP, INN | input | differential input, VCM ± vin/2 |
| PH1F, PH1FD, PH2F, PH2FD | input | non-overlapping 40 MHz phases and their delayed-fall copies |
| PH1S, PH2S | input | 10 MHz phases, high during PH1F and PH2F of the frame's first cycle |
| CLK | input | master clock, rises in the middle of PH1F |
| RST_N | input | asynchronous reset, active low |
| CODE[2:0] | output | output code, registered on the CLK fall |
| FRAME | output | high with the code of the frame's first cycle |
| T[6:0] | output | thermometer code of the SR latches |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 105 | °C |
| master clock | | 40 | | MHz |
| input full scale, differential | | ±0.6 | | V |
| source impedance per input | | 100 | | Ω |
| clock edges | | 100 | | ps |

The corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, 105 °C, worst-case passives), cold (ss,
1.08 V, -40 °C) and fast (ff, 1.32 V, -40 °C, best-case passives).

## Phase timing

| phase | time in the 25 ns cycle | first integrator | int2, int3 | quantizer | DAC |
|---|---|---|---|---|---|
| PH1F | 0.5 to 11.9 ns | banks not in their cycle track the input; bank k samples at the PH1F fall | sample y1, y2 | summers sample u, y1 to y3; comparators fire at the CLK rise (6.25 ns) | plates on VREFN and VCMI |
| PH2F | 13 to 24.4 ns | bank k and the DAC are released into the summing node | integrate | summers and comparators reset | units with a latched one go to VREFP |

The sequencer sets SEL on the CLK rise and registers CODE on the CLK fall. SEL is 0000 in reset,
and the DAC stays on VCMI and VREFN while no bank is selected.

## Electrical characteristics

Transistor and model figures are from the clean-clone CI run of commit 3674967 (signoff run of
signoff/hulmod.toml, first integrator extracted, the other blocks schematic; the model's
parameters come from the block decks at each corner with the same netlists). Noise is a .noise estimate in every figure that contains it, because
ngspice has no periodic noise analysis and its devices are silent in transient.

| parameter | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| SNDR in 300 kHz, -6 dBFS, nominal matching | ≥ 72 dB | 71.29 dB | 70.34 dB | slow | model |
| SNDR in 300 kHz, -2 dBFS (stretch) | ≥ 76 dB | 76.01 dB | 75.31 dB | fast | model |
| SNDR, -6 dBFS, DAC mismatch seed 1 (stretch) | ≥ 66 dB | 70.83 dB | 68.11 dB | slow | model |
| SNDR, -6 dBFS, noise sources off | | 75.24 dB | 73.23 dB | fast | model |
| in-band idle-channel noise | | 53.8 µV | 64.4 µV | slow | model |
| DC accuracy, mean code at -0.5, 0, +0.5 FS | ≤ 1 % FSR | 0.335 % | 0.335 % | tt, vin = -0.3 V | extracted int1 |
| model mean code against the transistors' | ≤ 1 % FSR | 0.112 to 0.335 % | 0.335 % | tt, vin = -0.3 V | model and extracted int1 |
| power from every supply and reference | ≤ 2.6 mW | 1.054 mW | 1.344 mW | fast | extracted int1 |
| start-up, output common-mode error after 32 cycles | ≤ 50 mV | 3.52 mV | 27.0 mV | cold, vin = 0.3 V | extracted int1 |
| OTA1 DC gain | ≥ 60 dB | | 62.5 dB | slow | extracted |
| first-integrator settling to 0.05 %, 0.4 V step | ≤ 40 ns at slow and cold | | 29.1 ns | slow | extracted |
| first-integrator phase margins (differential, CMFB, in the switch states) | ≥ 55° | | 79.6° | fast | extracted |
| second and third integrator settling to 0.5 % | ≤ 10 ns | | 9.86 ns | cold | schematic |
| second and third integrator phase margins | ≥ 55° | | 80.1° | fast | schematic |
| comparator decision at 5 mV | ≤ 2 ns | 0.66 ns | 1.81 ns | cold | schematic |
| comparator offset sigma, 30 samples | ≤ 10 mV | 7.81 mV | | tt | schematic |
| sampler HD2 and HD3, -6 dBFS at 95 kHz | ≤ -88 dBc | | -104.5 dBc | cold | extracted |
| OTA1 flicker residual after chopping, 1 kHz to 300 kHz | ≤ 8 µV | 0.35 µV | 0.43 µV | slow | extracted (.noise) |

The SNDR row of the specification is not met at tt, slow and fast, and the figure is listed in
signoff/pending with its analysis (design review, R15). The rest of this section gives the model's
figures at every corner.

| figure (model) | tt | slow | cold | fast |
|---|---|---|---|---|
| sndr_db at -6 dBFS | 71.29 | 70.34 | 72.19 | 71.32 |
| sndr_2dbfs_db | 76.01 | 75.38 | 77.04 | 75.31 |
| sndr_noiseless_db | 75.24 | 73.80 | 75.86 | 73.23 |
| in-band error, all sources, µV | 58.9 | 65.8 | 53.0 | 58.7 |
| in-band error, noise sources off, µV | 37.4 | 44.1 | 34.8 | 47.1 |
| HD2 and HD3 of the output, dBc | -85.7, -82.3 | -84.2, -81.4 | -85.3, -85.7 | -86.2, -76.0 |
| sndr_mismatch_db (seed 1) | 70.83 | 68.11 | 70.16 | 72.15 |
| least over mismatch seeds 1 to 8 | 64.44 | 64.86 | 64.09 | 63.53 |

The DAC mismatch is drawn from the kit's cap_cmim matching for the unit's area (0.13 %
differential), so each seed is one die. Over the eight seeds the model reads 63.5 to 72.2 dB, and
one to three of the eight fall under 66 dB at each corner. Data-weighted averaging in the DAC
is the known cure, and it is not part of this IP.

![Model spectrum at -6 dBFS, tt](plots/model_spectrum_tt.png)

![Model SNDR against input level, tt](plots/model_sndr_tt.png)

![Model spectrum at -6 dBFS, slow](plots/model_spectrum_slow.png)

![Model SNDR against input level, slow](plots/model_sndr_slow.png)

The plots are drawn by scripts/plot_model.py from the parameter files of the model bench runs
above (`make plots` redraws them from the last signoff run). The sweep is run at whole dBFS steps,
so its -6 dBFS point (0.3007 V) differs slightly from the bench's 0.3 V.

## Noise budget

In-band rms of each source where it enters the loop, .noise estimates from int1_noise (the bank,
the DAC and OTA1 at the input) and kT/C of the sampling units of int2 and int3 (at their inputs,
where the first integrator's gain shapes them out of the band), as the model bench printed them in
the clean-clone CI run of commit 3674967 with the first integrator extracted. The model adds them
as seeded white sequences.

| source, µV | tt | slow | cold | fast |
|---|---|---|---|---|
| bank sampling and release | 26.2 | 27.9 | 21.9 | 24.4 |
| DAC | 21.9 | 23.5 | 18.4 | 20.4 |
| OTA1 thermal over its noise bandwidth | 21.9 | 23.5 | 18.7 | 20.2 |
| OTA1 flicker after chopping | 0.35 | 0.43 | 0.39 | 0.32 |
| int2 sampling (at y1) | 20.7 | 22.0 | 17.4 | 19.3 |
| int3 sampling (at y2) | 14.6 | 15.5 | 12.3 | 13.6 |
| added to the output by all sources (model) | 45.5 | 48.8 | 40.0 | 35.0 |

## Power

Power is measured on transistors from every supply and reference over cycles 33 to 160 of the
whole-modulator run: 1.054 mW at tt, 0.836 mW at slow, 0.793 mW at cold and 1.344 mW at fast (vin =
0, clean-clone CI run of commit 3674967). The split by block is not measured. The plan's budget is 0.3 mW for
OTA1, 0.5 mW for the two OTA2, 0.25 mW for the flash, 0.55 mW for the drivers and switches, 0.06 mW
for the bias, 0.08 mW for the ladder and 0.05 mW for the references.

## Sequencer timing closure

The sequencer goes through the kit's stock OpenROAD flow on sg13g2_stdcell (scripts/sequencer_flow.sh,
doc/design-notes/hulmod_seq_flow.md) with a 25 ns clock and a 5 % derate, and is timed at the slow
(1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners one at a time.

| figure | value |
|---|---|
| routing and DRC violations | 0 |
| setup slack, slow | 4.550 ns |
| hold slack, slow | 0.363 ns |
| setup slack, fast | 4.844 ns |
| hold slack, fast | 0.121 ns |

These are from the sequencer_flow bench in the clean-clone CI run of commit 3674967.
sequencer_tb (77474 checks, 0 failures) and sequencer_reset (0 unknown outputs) ran in the same
run.

## Model against transistors

Over the three DC inputs at tt the model's mean code over cycles 33 to 160 lies 0.112 to 0.335 %
of the full-scale range from the transistors' (first integrator extracted, clean-clone CI run of
commit 3674967; 0.223 % at vin = 0.3 V, where the transistors' mean code is the ideal 5.25). The transient
validation of the SNDR on transistors (`make validation`, benches/validation.sp, first integrator
extracted, the other blocks schematic) ran once at tt: a coherent -6 dBFS tone at 91.146 kHz, bin 7
of a 3072-cycle record taken after 64 start-up cycles, 3200 master cycles in all, 12637 s of
ngspice analysis on one thread (scratch `signoff sim` of signoff/hulmod_validation.toml on the tree
of commit 3674967). ngspice's devices are silent in transient, so the figure is SQNR plus
distortion, and the model runs with its noise sources and comparator offset draws off.

| figure, tt, 3072-cycle record | transistors | model, noise off | difference |
|---|---|---|---|
| SNDR after 64 start-up cycles | 77.02 dB | 80.48 dB | -3.46 dB |
| SNDR after 128 start-up cycles | 77.13 dB | | +0.11 dB against 64 |
| HD2 of the output | -99.1 dBc | -89.8 dBc | |
| HD3 of the output | -77.1 dBc | -84.6 dBc | 7.5 dB more on transistors |
| in-band error with the tone, HD2 and HD3 fitted out | 2.6 µV | 14.4 µV | |

Doubling the discarded start-up moves the figure by 0.11 dB. The rerun with tightened reltol and
truncation tolerance (`make validation TIGHT=1`) has not been run, so the figure's numerical
convergence is not shown. The two differ by more than 2 dB, and not in one direction: the
transistors' in-band error is almost all HD3 (30.1 µV in all, 2.6 µV without the harmonics),
while the model carries less HD3 and more shaped quantization noise than the transistors. The
model therefore lacks a third-order mechanism of the circuit, and it overstates what the
position dependence of the first integrator's fractions costs (design review, R15 and R17). The
mechanism of the HD3 is not found yet; the item is listed in signoff/pending.

## Conditions of use

- The phases must be non-overlapping, with PH1F and PH2F at least 11.4 ns wide and CLK rising in
  the middle of PH1F. PH1S must be high at the CLK rise of the frame's first cycle.
- RST_N must be low for at least 8 master cycles after the supply and references have settled.
  SEL stays at 0000 for the first two CLK rises after release, and the first 32 codes after
  power-up should be discarded.
- The inputs must stay within ±0.6 V differential around VCM. At -6 dBFS the in-band SNDR is set
  by the first integrator's fractions and its thermal noise, as listed above.
- IBIAS, VREFP, VREFN, VCM and VCMI must come from sources of at most 10 Ω.
