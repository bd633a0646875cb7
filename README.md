# hulmod

hulmod is a third-order, 3-bit, multi-rate switched-capacitor delta-sigma modulator for the
general-purpose ADC of a microcontroller on IHP SG13G2. It converts a ±0.6 V differential input
with a 40 MHz master clock into a 3-bit code stream, for 72 dB SNDR in a 300 kHz band. The circuit
is hand-written SPICE on sg13_lv devices at 1.2 V, with the kit's cap_cmim capacitors, rppd
resistors and sg13g2 standard cells, and a SystemVerilog sequencer that runs through d_cosim in
the whole-circuit transient.

The first integrator samples the input on four banks of 400 fF per side, each at a quarter of the
master clock. A bank tracks the input for three and a half cycles through a bootstrapped switch, samples on its own PH1F fall and
is released into the first integrator on the PH2F edge of its cycle together with the charge of the
3-bit DAC. Every master cycle therefore brings one input sample and one DAC charge, and the loop is
time-invariant at 40 MHz. The second and third integrators run at the full rate with capacitors
ten times smaller.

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

The loop is a CIFF structure with delaying integrators (c1 = 1, c2 = 0.5, c3 = 0.25) and an input
feed-forward. Its noise transfer function at the master rate is
(1 - z^-1)^3 / (1 - 2.1996 z^-1 + 1.6893 z^-2 - 0.4444 z^-3).

## Results

Every figure below comes from `signoff run signoff/hulmod.toml` (the last step of `make test`) in
the run named under the table, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 105 C), cold
(ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C). The two drawn leaves of the first integrator,
hulmod_int1_sc and hulmod_ota1, are checked in signoff/hulmod_int1.toml (DRC, LVS and the
capacitor-ratio row) and simulated from their extracted layout in every bench that holds them; the
Netlist column says which rows those are, and the other blocks are schematic. "Where" names the corner and input of the worst figure. The rows after
the specification's own are the project's: the loop equations, the summing-node common mode and
output swing in start-up, the first integrator's in-loop fractions, the sampler's distortion and the
first amplifier's unchopped flicker noise. Rows that show no figure belong to parts not built yet or read a run that gave none,
and they and every row not met are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| first-integrator OTA DC gain | at least 60 | 62.4709 | dB | slow | 62.471 | 69.82 | met | first integrator extracted |
| first-integrator differential loop phase margin, integrating, loaded by its next stage | at least 55 | 85.2174 | deg | fast | 85.217 | 89.808 | met | first integrator extracted |
| first-integrator CMFB loop phase margin, switched capacitors held in one phase | at least 55 | 87.1303 | deg | fast | 87.13 | 92.41 | met | first integrator extracted |
| first-integrator lowest differential and CMFB loop phase margin in the real PH1F and PH2F switch states | at least 55 | 79.6262 | deg | fast | 79.626 | 85.361 | met | first integrator extracted |
| first integrator to 0.05% of its own final value after a 0.4 V step | at most 40 | 29.0535 | ns | slow | 20.596 | 29.053 | met | first integrator extracted |
| second-integrator differential loop phase margin | at least 55 | 89.6517 | deg | fast | 89.652 | 119.46 | met | schematic |
| second-integrator CMFB loop phase margin | at least 55 | 91.3259 | deg | fast | 91.326 | 113.18 | met | schematic |
| third-integrator differential loop phase margin | at least 55 | 85.3351 | deg | fast | 85.335 | 99.386 | met | schematic |
| third-integrator CMFB loop phase margin | at least 55 | 92.5257 | deg | fast | 92.526 | 108.23 | met | schematic |
| second-integrator lowest differential and CMFB loop phase margin in the real PH1F and PH2F switch states | at least 55 | 84.2369 | deg | fast | 84.237 | 95.468 | met | schematic |
| third-integrator lowest differential and CMFB loop phase margin in the real PH1F and PH2F switch states | at least 55 | 80.1479 | deg | fast | 80.148 | 90.977 | met | schematic |
| second integrator to 0.5% of its own final value after a 0.4 V step | at most 10 | 9.8568 | ns | cold | 5.4458 | 9.8568 | met | schematic |
| third integrator to 0.5% of its own final value after a 0.4 V step | at most 10 | 6.9561 | ns | cold | 3.283 | 6.9561 | met | schematic |
| comparator decision at 5 mV overdrive | at most 2 | 1.80774 | ns | cold | 0.408 | 1.8077 | met | schematic |
| comparator offset sigma before any trim | at most 10 | 7.80966 | mV | tt, sigma of 30 samples | 7.80966 | 7.80966 | met | schematic |
| mean code over 128 master cycles after 32 start-up cycles, against the ideal, at -0.5, 0 and +0.5 of full scale | at most 1 | 0.334821 | % FSR | tt vin=-0.3 | 0 | 0.33482 | met | first integrator extracted |
| mean code over 128 master cycles after 32 start-up cycles, against the ideal, at -0.5, 0 and +0.5 of full scale | at most 1 | 0.334821 | % FSR | tt vin=-0.3 | 0 | 0.33482 | met | first integrator extracted |
| worst integrator output common-mode error at the end of the 32 start-up cycles after the supply ramp | at most 50 | 26.9593 | mV | cold vin=0.3 | 3.3991 | 26.959 | met | first integrator extracted |
| power from every supply and reference, on transistors | at most 2.6 | 1.05374 | mW | tt vin=0.0 | 1.0534 | 1.0537 | met | first integrator extracted |
| model mean code against the transistors' at the same DC input | at most 1 | 0.334821 | % FSR | tt vin=-0.3 | 0.11161 | 0.33482 | met | first integrator extracted |
| model SNDR in 300 kHz at -6 dBFS, nominal DAC matching, noise from .noise estimates | at least 72 | 70.336 | dB | slow | 70.336 | 72.19 | missed | model, block decks with the first integrator extracted |
| model SNDR in 300 kHz at -2 dBFS | at least 76 | 75.306 | dB |  |  |  | missed (stretch) | model, block decks with the first integrator extracted |
| model SNDR in 300 kHz at -6 dBFS with a fixed-seed DAC mismatch | at least 66 | 68.113 | dB |  |  |  | met (stretch) | model, block decks with the first integrator extracted |
| failed checks of the self-checking sequencer bench | at most 0 | 0 | checks | tt | 0 | 0 | met | logic |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | logic |
| routing and DRC violations of the sequencer in the kit's OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met | logic |
| setup slack at the slow Liberty corner with a 5% derate | at least 0 | 4.5498 | ns | tt | 4.5498 | 4.5498 | met | logic |
| hold slack at the slow Liberty corner with a 5% derate | at least 0 | 0.3633 | ns | tt | 0.3633 | 0.3633 | met | logic |
| setup slack at the fast Liberty corner with a 5% derate | at least 0 | 4.8441 | ns | tt | 4.8441 | 4.8441 | met | logic |
| hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.121 | ns | tt | 0.121 | 0.121 | met | logic |
| worst integrator's rms step error against the loop equations, each step predicted from the recorded previous state and code | at most 10 | 8.813 | % | slow vin=-0.3 | 3.55 | 8.813 | met | first integrator extracted |
| highest summing-node common mode of any integrator over cycles 4 to 32, against the top of the OTA input range (open-loop gain within 3 dB of its value at VCMI at the cold corner) | at most 0.55 | 0.4568 | V | cold vin=-0.3 | 0.2567 | 0.4568 | met | first integrator extracted |
| lowest summing-node common mode of any integrator over cycles 4 to 32, against the bottom of the OTA input range and the switch junctions | at least -0.1 | 0.0638 | V | fast vin=0.0 | 0.0638 | 0.1065 | met | first integrator extracted |
| largest differential integrator output over cycles 4 to 32, against the swing of 0.2 V per side | at most 0.4 | 0.2147 | V | cold vin=0.3 | 0.1075 | 0.2147 | met | first integrator extracted |
| spread of the first integrator's delivered bank and DAC fractions over the four cycles of a frame | at most 0.1 | 1.0417 | % | cold | 0.6257 | 1.0417 | missed | first integrator extracted |
| worse of HD2 and HD3 of the first-integrator banks sampling a 95 kHz, -6 dBFS sine from 100 ohm per side, four banks rotating | at most -88 | -104.468 | dBc | cold | -118.64 | -104.47 | met | first integrator extracted |
| OTA1 flicker that the choppers do not modulate, 1 kHz to 300 kHz, at the modulator input (.noise estimate) | at most 8 | 0.431 | uV | slow | 0.345 | 0.431 | met | first integrator extracted |

The table is the spec group of `signoff run signoff/hulmod.toml` in the clean-clone run of
`bash .ci/run` on commit 3674967 (made by `make results`, which runs scripts/results_table.py on
its report). The model rows come from the model bench, whose parameters come from the block decks
at each corner with the first integrator extracted; its noise is a .noise estimate. Every row of
the specification is met except the model's SNDR at -6 dBFS (71.29 dB at tt, 70.34 dB at slow, 71.32 dB at fast) and
the spread of the first integrator's in-loop fractions, which are listed in signoff/pending with
their analysis; the stretch rows are printed and gate nothing.

![Integrator outputs and output code of the whole modulator at tt with vin = 0.3 V](doc/plots/modulator_tt.png)

The plot shows the 160 master cycles of the whole-modulator run at tt with vin = 0.3 V of the same
run (first integrator extracted, drawn with scripts/plot_modulator.py, as `make plots` does). The
grey band is the supply ramp, the 8 cycles of reset and the rest of the 32 start-up cycles. The
mean code over cycles 33 to 160 is 5.250, the ideal.

One whole-modulator run (one corner, one input, 4 us) holds 533 sg13_lv MOSFETs in the schematic
blocks and the extracted first integrator besides the standard cells, and its steps are capped at
0.1 ns at the low supply of slow and cold. In the clean-clone run of `bash .ci/run` on commit
3674967 (empty HOME, ../shared beside it, eight cores, while the transistor validation transient
ran beside it on a ninth thread) the twelve took 784 to 793 s of ngspice analysis time
each at tt, 1107 to 1129 s at slow, 1169 to 1853 s at cold and 1402 to 1474 s at fast, on one
thread each and eight benches at a time, against the 480 s of the budget. The whole of
`bash .ci/run` took 5345 s against the 30 minutes of the plan: 4152 s in the specification's rows
and 1164 s in the planted faults. It ended in SIGNOFF OPEN, with only the rows and the fault listed
in signoff/pending open.

The datasheet (doc/datasheet.md) gives the electrical characteristics at every corner, the
model's SNDR figures and plots, the noise budget and the sequencer's timing closure. The model and
its bench are described in doc/design-notes/hulmod_model.md.

## Blocks

| cell | content |
|---|---|
| hulmod | top level, the blocks below and the sequencer through d_cosim |
| hulmod_int1 | hulmod_ota1 and hulmod_int1_sc |
| hulmod_int1_sc | four input banks with bootstrapped track switches, integrating capacitors, switches, the capacitors and switches of OTA1's common-mode feedback (drawn) |
| hulmod_ota1 | folded cascode with PMOS input, pair, sinks, sources and boosters chopped at fs/2, bias for the whole modulator (drawn) |
| hulmod_int2, hulmod_int3 | hulmod_ota2 and hulmod_int2_sc or hulmod_int3_sc |
| hulmod_int2_sc, hulmod_int3_sc | sampling and integrating capacitors with their switches |
| hulmod_ota2 | smaller folded cascode with SC common-mode feedback |
| hulmod_flash | seven hulmod_comp, one hulmod_ladder, shared summer switches |
| hulmod_comp | passive summer, StrongARM, SR latch |
| hulmod_ladder | rppd string with decoupled taps |
| hulmod_dac | seven 37.4 fF units per side on switched reference rails |
| hulmod_drivers | phase buffers and bank gating from kit standard cells |
| rtl/hulmod_seq.sv | divide-by-four sequencer |
| model/hulmod_model.sv | real-number model of the loop, its parameters from the block decks |

The design of each cell, its figures and the failures met on the way are in doc/design-notes/.
The review of the plan and its coverage is in doc/design_review.rst, and the on-resistance of
every switch at the corner crossings is in doc/switches.md.

## Layout

The first integrator is drawn as two leaves by the Magic Tcl scripts in layout/ (`make layout`):
hulmod_int1_sc, the banks and integrating capacitors in a common-centroid row with their switches,
and hulmod_ota1, the amplifier core mirrored about its axis with an interdigitated input pair.
Both are DRC clean and LVS matched in signoff/hulmod_int1.toml, and signoff/hulmod.toml simulates
their extracted netlists. The floor plans and the wiring figures are in
doc/design-notes/layout_int1.md and doc/design-notes/hulmod_ota1_layout.md, and the first
integrator's figures on its layout beside its schematic in doc/design-notes/int1_extracted.md.

![Layout of hulmod_int1_sc](doc/plots/hulmod_int1_sc_layout.png)

![Layout of hulmod_ota1](doc/plots/hulmod_ota1_layout.png)

## Ports

| port | direction | value at the testbench |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), ramped from 0 V in 100 ns |
| IBIAS | input | 10 µA into the IP, ramped with VDD |
| VREFP, VREFN | reference | 1.0 V and 0.2 V, each behind 10 Ω |
| VCM | reference | 0.6 V, input and output common mode |
| VCMI | reference | 0.2 V, OTA input common mode |
| INP, INN | input | VCM ± vin/2 behind 100 Ω per side |
| PH1F, PH1FD, PH2F, PH2FD, PH1S, PH2S, CLK | input | non-overlapping phases, 100 ps edges, 50 Ω |
| RST_N | input | low for the first 8 master cycles |
| CODE[2:0], FRAME | output | registered by the sequencer |
| T[6:0] | output | thermometer from the SR latches |

## Use

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Verilator,
Icarus Verilog 13, the OpenROAD flow scripts at $FLOW_HOME with OpenROAD and Yosys, Magic, KLayout
and Netgen, make, a C++ compiler, Python 3 with NumPy and pytest (matplotlib for the plots), the
IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2, and `signoff`, the sign-off command of this workplace, which judges every
row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the whole modulator at typical with vin = 0.3 V, printing the mean code and its error:

    make modulator

Run the tests (the command that CI runs):

    make test

Run the real-number model at one corner, its block decks included (about 20 minutes):

    make model CORNER=slow

Run the transistor validation of the model at typical, outside CI (a whole-modulator transient of
3200 master cycles with a -6 dBFS tone, some hours of one core, then the model on the same record
with its noise off; `TIGHT=1` reruns it with tightened tolerances):

    make validation

`make test` lints the sequencer, runs the unit tests of the figure scripts, builds the sequencer
library for d_cosim, draws the layout (`make layout`, Magic in batch from the scripts in layout/),
and runs `signoff run` on signoff/hulmod_int1.toml (the two drawn first-integrator leaves: DRC,
LVS, extraction and the capacitor-ratio row) and on signoff/hulmod.toml (every row of the
specification, with the first integrator extracted and the other blocks on their schematics). `make switches` runs the
switch on-resistance bench at the corner crossings, `make crossings` runs each block's shortest
bench once at the crossings of the ranges, and `make plots` (with matplotlib) redraws
the plot above from the last signoff run.

## Open items

Rows not met, and parts not built yet, are listed with their reasons in signoff/pending, which
CI prints after every run.
