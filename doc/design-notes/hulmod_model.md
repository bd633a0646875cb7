# Real-number model

model/hulmod_model.sv is the modulator at the level of its loop equations, one master cycle per
CLK rise, in SystemVerilog with real variables. model/hulmod_model_tb.sv clocks it as the pins
are clocked (eight cycles of reset, PH1S at the rise of every fourth cycle) and writes one code per
cycle. Icarus runs both.

In cycle n, with k the bank's position in the frame, the model computes

    u   = (vin + k2 vin^2 + k3 vin^3 + n_bank + n_dac + n_ota1 + n_flicker)(1 + β_k)  (bank k)
    w   = vin + a1 g_y1 y1 + a2 y2 + a3 y3                                      (summers)
    T_j = w > (j - 3) lsb + e_j + o_j,  j = 0..6                                (flash)
    d   = 0.6 / 7 * sum_j (2 T_j - 1)(1 + m_j)                                  (DAC)
    y1 += a_k u - b_k d + o_k - leak1 y1 + g (u - d)^3 + m d_prev
    y2 += c2 y1 - leak2 y2 + n_2
    y3 += c3 y2 - leak3 y3 + n_3

where the second and third integrators take the outputs held before the update, as delaying
integrators do. A decision within the unresolved band of a threshold keeps the latch's previous
state. The summer weights a1 to a3 and the threshold step are the design's capacitor and ladder
ratios; every other term comes from a block deck at the corner of the run.

| term | deck | how |
|---|---|---|
| a_k, b_k, o_k, leak1, g, m, g_y1 | int1_loop | its fit of every step of y1, per position in the frame |
| c2, c3 | int2_step, int3_step | output at the end of an 11.4 ns PH2F over the input step times the design gain |
| leak2, leak3 | int2_ac, int3_ac | c / A from the OTA's DC gain |
| e_j | comp_tran | trip points of slices 0, 3 and 6 at u, linear between them |
| o_j | comp_offset | one fixed-seed draw per slice from the sigma of six mismatch samples at the corner |
| unresolved band | comp_tran | 5 mV where the decision at 5 mV takes longer than the CLK high time, else none |
| k2, k3 | tracking_distortion | from HD2 and HD3 at -6 dBFS and 286 kHz, both taken positive |
| n_bank, n_dac, n_ota1, n_flicker | int1_noise | in-band .noise estimates at the input, as white sequences |
| n_2, n_3 | kT/C | 4 kT / C of each integrator's sampling unit, C from an AC run on the kit's cap_cmim |
| m_j, β_k | kit | cap_cmim's 1 % over the square root of the area in um^2, differential |

The sampler's terms come from the tracking_distortion deck with a third of its record, one tone
period at 286 kHz. Tracking distortion grows with the input frequency, so these terms bound the ones
at the model's 95 kHz from above, and the run takes a third of the time. At tt the short record read
HD3 -110.0 dBc against -117.7 dBc for the bench's own record (scratch rerun of the tt deck of the
clean-clone CI run of commit 847bb03).

Each noise source is its own seeded sequence from $dist_normal, and the mismatch draws are made
once from the model's seed for that purpose (mismatch_seed, 0 for nominal matching).

## Bench

The model bench (scripts/model_bench.py, a command bench of signoff/hulmod.toml) runs the decks at
the corner with the corner's header and the cells' netlist, the first integrator extracted,
two decks at a time from the longest, writes the parameter file and runs the model on a coherent tone near 95 kHz
(bin 77 of 2^15, 93.99 kHz) for 2048 cycles of start-up and 2^15 cycles of record.
scripts/spectrum.py fits the tone weighted by a seven-term Blackman-Harris window, so that an
event at the record's edge does not bias it, and integrates the residual from bin 7 to 300 kHz.

| figure | run |
|---|---|
| sndr_db | -6 dBFS, nominal matching, every noise source |
| sndr_2dbfs_db | -2 dBFS |
| sndr_mismatch_db | -6 dBFS, DAC unit and bank mismatch from mismatch_seed 1 |
| sndr_mismatch_seed_1_db to _8_db | the same over eight seeds, for the spread |
| sndr_noiseless_db | -6 dBFS with every noise source off |
| noise_*_uv | each source's in-band rms where it enters (.noise or kT/C estimates) |
| noise_added_uv | in-band error added by all sources together, from the two runs above |
| idle_noise_uv | in-band rms at zero input |

The modulator bench prints model_error_pct at tt: its post script runs int1_loop, int2_step,
int3_step, int2_ac and int3_ac at tt, runs the model at the run's DC input with its noise sources
off (the transistors are silent in transient) and compares the mean codes of cycles 33 to 160.

## Where the SNDR is lost

The model was rerun with its parameter files changed one term at a time, to find which measured
term costs the SNDR. The tt file is from `signoff sim` of the model bench on the tree of commit
234b800, the slow and fast files from the clean-clone CI run of commit 847bb03. Every figure is
the model's, with the first integrator extracted, at -6 dBFS.

| parameters | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| as measured, noise off | 75.24 | 74.76 | 73.65 |
| bank fractions set to their mean | 75.69 | 75.32 | 73.14 |
| DAC fractions set to their mean | 80.23 | 81.21 | 74.70 |
| packet dependence set to 0 | 76.28 | 75.53 | 77.01 |
| fractions and step offsets at their means, packet dependence 0 | 85.36 | 86.43 | 82.94 |
| as measured, noise on | 71.29 | 70.52 | 70.91 |
| DAC fractions at their mean, noise on | 73.00 | 72.44 | 71.64 |
| fractions and offsets at their means, packet dependence 0, noise on | 73.48 | 72.85 | 73.93 |
| the same with the first integrator's thermal noise power halved | 76.35 | 75.63 | 76.55 |

The DAC delivers about 0.6 % less in position 1 of the frame than in the other three at every
corner, and that alone costs 5 to 6 dB of the noiseless figure at tt and slow. At fast the packet
dependence costs more. With every fraction equal, the thermal noise of the first integrator
(kT/C of the banks and the DAC, and OTA1) still leaves less than 1 dB above 72 dB at slow, so the
row needs both the fractions and the noise improved.

### Schematic against layout, and a faster OTA1

Scratch `signoff sim` runs of the model bench with --schematic (both first-integrator leaves on
their schematics, every block deck rerun) on the tree of commit d578b5a, against the clean-clone CI
run of commit 3674967 with the leaves extracted:

| model, -6 dBFS | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| leaves extracted (CI run) | 71.29 | 70.34 | 71.32 |
| leaves schematic | 73.05 | 70.55 | 73.55 |
| leaves schematic, noise off | 82.43 | 74.21 | 80.79 |
| attempt 2a: schematic, OTA1 tail 90 um (x1.5) | 73.11 | 72.14 | not run |
| attempt 2a, noise off | 79.67 | 76.87 | not run |
| attempt 2b: as 2a, reference sink MB1 4.1 to 5.3 um | 72.61 | 70.32 | not run |

The drawn leaves cost about 2 dB at tt and fast, where the schematic meets the row; at slow the
schematic misses too (HD3 of the output -75.0 dBc, the bank fractions 0.966 to 0.970). Attempt 2
raised OTA1's tail from 117 uA to about 175 uA, to settle faster in PH2F. With the tail alone the
model met 72 dB at slow on the schematic, but int1_loop then read fractions above 1 (1.007 to
1.011 at tt) and a negative leak (-0.011 per cycle), which a settling circuit cannot give; the
larger tail moves the control node of the common-mode feedback away from the reference copy that
MB1 trims. With MB1 scaled to the new sink current the slow figure fell back to 70.32 dB, and
int1_step at slow read 36.1 ns and an output common mode 50 mV above VCM (against 31.7 ns and
9.6 mV before). The change is not in the cell: the sinks, the reference copy and the CMFB levels
would have to be redesigned together with the tail, and OTA1 redrawn.
