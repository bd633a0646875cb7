# Whole-modulator bench

benches/modulator.sp runs hulmod on transistors for 4 us (160 master cycles) from a 100 ns supply ramp, with a DC input behind 100 ohm per side and the sequencer in d_cosim. scripts/modulator_figures.py reads the codes, the integrator outputs and the summing nodes from it. The deck carries three numerical settings of its own.

| setting | value | reason |
|---|---|---|
| xtrtol | 7 | XSPICE would otherwise cut trtol to 1, which more than doubled the run time |
| rshunt | 1e12 | floating capacitor islands stalled the supply ramp at slow and fast, vin = 0.3 |
| largest step | 0.1 ns at 1.08 V (slow, cold), none at 1.2 and 1.32 V | a long step taken while a slice regenerates ended the cold run (below) |

## Step limit

At cold (ss, 1.08 V, -40 C) with vin = 0.3, the run stopped with 'timestep too small' at 3.308 us, 7.7 ns into a cycle (clean-clone run of commit 97dbd94, schematic). The same deck with trapezoidal integration stopped in the same way at 1.433 us, which made a short reproduction. Saving the flash there showed slice 5 close to metastable after the CLK rise: its StrongARM outputs were 3 mV apart 0.85 ns after the rise and 51 mV apart 1.66 ns after it, growing with a time constant of about 0.19 ns. The simulator had taken steps of 0.15 to 0.29 ns through that growth. From the last accepted point no step converged down to 1e-21 s, and every ladder resistor reported a voltage beyond its model's range in the rejected attempts, so the Newton iterations diverged. More iterations (itl4 = 40 and 100), a larger gmin (1e-10) and the sparse solver in place of KLU stopped at the same instant with the same number of points. Bridge delays of 50 ps, reltol = 5e-4, xtrtol of 1 or 3, rshunt = 1e10 and a 0.5 ns step limit each ran through, but only by moving the trajectory.

A limit of 0.25 ns, below the steps taken in the regeneration above, came first. With it all twelve whole-modulator runs (tt, slow, cold and fast at vin = -0.3, 0 and 0.3) ran to the end (signoff sim runs in build/ver_cs and build/ver_tf, schematic, OTA1 without its estimated wire loads). The runs at cold took 39,300 to 39,700 points against 32,100 to 34,400 before, about a fifth more time.

With the drawn first integrator (doc/design-notes/int1_extracted.md) the same run stopped again, at 3.532 us, 7.4 ns into cycle 142 and 1.2 ns after the CLK rise, with the 0.25 ns limit in place (signoff run on the working tree of the commit that made the cap 0.1 ns, before it was made). A rerun of its deck saving every node from 3.52 us stopped at the same instant. Over the last accepted step two things moved at once: slice 5 was resolving late (its TB5 fell from 0.96 to 0.76 V, and with it the gates of the DAC switches XDP5 and XDN5), and the chopper phases were changing (CH rose from 0.74 to 0.92 V and CHMB fell from 0.28 to 0.10 V), since CHOP follows the CLK rise through the sequencer. No node of the comparators or the DAC was beyond its rails; the bootstrapped gates of the banks stood at 1.39 to 1.68 V, as they do in every cycle. Two scratch reruns of that deck ran to the end: a 0.1 ns limit (1111 s of analysis, against 947 s to the stop and 999 to 1085 s for the other two cold runs at 0.25 ns), reltol 1e-4 with the 0.25 ns limit (1914 s), both with their figures within the rows (dc_error_pct 0 in both, state_error_pct 8.47 and 7.95 %, sum_cm_high_v 0.457 and 0.456 V). The bench now limits every step to 0.1 ns.

The mechanism is not fully shown: a single accepted point from which no step converges means that the last solution or a device evaluation at it is unusable, and this was not traced to one device. A slice that is close to metastable is an ordinary event in the loop, so the step limit stays in the bench.

The cap is kept only at the low supply of slow and cold, where the comparators regenerate slowest
and where the run stopped. Scratch `signoff sim` runs of the modulator bench on the tree of commit
e73bb25 with the drawn first integrator, five runs at a time on eight cores, gave:

| run | cap | analysis time (s) | dc_error_pct | model_error_pct | state_error_pct | sum_cm_high_v | power_mw |
|---|---|---|---|---|---|---|---|
| tt, vin = 0.3 | 0.1 ns | 874.7 | 0.11161 | 0.11161 | 3.947 | 0.2754 | 1.0536 |
| tt, vin = 0.3 | none | 599.6 | 0 | 0.22321 | 3.735 | 0.2746 | 1.0534 |
| fast, vin = 0.3 | 0.1 ns | 842.1 | 0 | not printed (tt only) | 3.423 | 0.2578 | 1.343 |
| fast, vin = 0.3 | none | 657.3 | 0 | not printed (tt only) | 3.6 | 0.2579 | 1.343 |
| fast, vin = -0.3 | none | 645.9 | 0.33482 | not printed (tt only) | 5.839 | 0.2575 | 1.3431 |

The two tt runs differ by one decision in the 128 cycles of the mean code (1/128 of a code is
0.11 % of the full-scale range), which is the size of a trajectory moved by the step control,
and the other figures by under 6 %; the two fast runs at vin = 0.3 agree within 5 %. Every figure
stays far inside its row, and the runs without the cap took 22 to 31 % less time. Slow and cold
were not rerun; they keep the cap.

## Transistor validation

benches/validation.sp runs the same circuit (benches/modulator_fixture.inc, shared with the DC
bench) with a coherent -6 dBFS tone in place of the DC input, for 3200 master cycles: two start-ups
of 64 cycles and a record of 3072. The tone sits in bin 7 of 3072 cycles, 91.146 kHz, the coherent
bin nearest 95 kHz that lies above the window's DC lobe of seven bins, so that HD3 (273 kHz) falls
in the band; a 2048-cycle record would put the nearest bin, 5, inside that lobe, where
scripts/spectrum.py refuses it. scripts/validation_figures.py reads the codes, takes the SNDR of
the record after one start-up and after both, runs the block decks at the run's corner and the
model on the same tone and record with its noise sources and comparator offset draws off (the
transistors are silent in transient and carry no mismatch), and prints the difference.
signoff/hulmod_validation.toml adds this bench to the sign-off configuration and judges no row, so
CI does not run it; `make validation` runs it at tt, and `make validation TIGHT=1` reruns it with
reltol 1e-4 and trtol and xtrtol 2 for the convergence check. At tt the supply is 1.2 V and the
step is not capped (see the step limit above).

The first run at tt (scratch `signoff sim` on the tree of commit 3674967, first integrator
extracted) took 12637 s of analysis on one thread, 3.95 s per master cycle, and wrote a 51 MB
record. It read 77.02 dB after one start-up and 77.13 dB after two, against 80.48 dB for the model
with its noise off; the figures and what they show are in the datasheet's section on the model
against the transistors and in the design review (R17).
