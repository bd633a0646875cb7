# hulmod

hulmod is a third-order, 3-bit, multi-rate switched-capacitor delta-sigma modulator for the
general-purpose ADC of a microcontroller on IHP SG13G2. It converts a ±0.6 V differential input
with a 40 MHz master clock into a 3-bit code stream, for 72 dB SNDR in a 300 kHz band. The circuit
is hand-written SPICE on sg13_lv devices at 1.2 V, with the kit's cap_cmim capacitors, rppd
resistors and sg13g2 standard cells, and a SystemVerilog sequencer that runs through d_cosim in
the whole-circuit transient.

The first integrator samples the input on four banks of 349 fF per side, each at a quarter of the
master clock. A bank tracks the input for three and a half cycles, samples on its own PH1F fall and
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

RESULTS_TABLE

## Blocks

| cell | content |
|---|---|
| hulmod | top level, the blocks below and the sequencer through d_cosim |
| hulmod_int1 | four input banks, integrating capacitors, switches, instance of hulmod_ota1 |
| hulmod_ota1 | folded cascode with PMOS input, chopped at fs/2, SC common-mode feedback refreshed by PH1S and PH2S, bias for the whole modulator |
| hulmod_int2, hulmod_int3 | sampling and integrating capacitors, switches, instance of hulmod_ota2 |
| hulmod_ota2 | smaller folded cascode with SC common-mode feedback |
| hulmod_flash | seven hulmod_comp, one hulmod_ladder, shared summer switches |
| hulmod_comp | passive summer, StrongARM, SR latch |
| hulmod_ladder | rppd string with decoupled taps |
| hulmod_dac | seven 37.4 fF units per side on switched reference rails |
| hulmod_drivers | phase buffers and bank gating from kit standard cells |
| rtl/hulmod_seq.sv | divide-by-four sequencer |

The design of each cell, its figures and the failures met on the way are in doc/design-notes/.
The review of the plan and its coverage is in doc/design_review.rst, and the on-resistance of
every switch at the corner crossings is in doc/switches.md.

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
make, a C++ compiler, Python 3 with NumPy and pytest, the IHP SG13G2 kit at
$PDK_ROOT/ihp-sg13g2, and `signoff`, the sign-off command of this workplace, which judges every
row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Run the whole modulator at typical with vin = 0.3 V, printing the mean code and its error:

    make modulator

Run the tests (the command that CI runs):

    make test

`make test` lints the sequencer, runs the unit tests of the figure scripts, builds the sequencer
library for d_cosim, and runs `signoff run` on signoff/hulmod.toml. `make switches` runs the
switch on-resistance bench at the corner crossings.

## Open items

Rows not met, and parts not built yet, are listed with their reasons in signoff/pending, which
CI prints after every run.
