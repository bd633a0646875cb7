# Corner crossings

The four corners of the configuration pair the process with one supply and one temperature each. The crossings below pair them the other way, so that a block which only works when its process, supply, temperature and passives move together is found. `make crossings` runs each block's shortest bench once at each crossing, from the deck that `signoff sim` writes at tt, with scripts/crossings.sh changing only the model sections, the supply and the temperature. A bench with mismatch samples is rerun from its first sample on the nominal models. Every run is kept in build/crossings/BENCH/CROSSING.

| crossing | MOS | VDD (V) | temperature (°C) | R and C |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 | -40 | typical |
| ff_hot_low | ff | 1.08 | 105 | typical |
| ss_hot_bcs | ss | 1.08 | 105 | best case |
| ff_cold_wcs | ff | 1.32 | -40 | worst case |

The first integrator's figures (int1_ac, int1_step, tracking_distortion and int1_loop) are on its extracted layout (hulmod_ota1 and hulmod_int1_sc drawn, the other blocks schematic) and come from scripts/crossings.sh on the working tree of the commit that names the layouts in signoff/hulmod.toml. The other figures are schematic, from scripts/crossings.sh on the working tree of commit d47df60 and of commit 2baf9bb (the benches and cells of those blocks are the same).

## Integrators

| figure | limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| int1_ac dc_gain_db | at least 60 | 66.30 | 63.63 | 62.47 | 69.82 |
| int1_ac swing_gain_db | | 59.98 | 57.52 | 52.16 | 68.98 |
| int1_ac pm_dm_deg | at least 55 | 89.30 | 84.85 | 85.89 | 85.85 |
| int1_ac pm_cm_deg | at least 55 | 91.97 | 87.73 | 88.83 | 86.78 |
| int1_ac pm_phases_deg | at least 55 | 84.85 | 79.28 | 80.44 | 80.21 |
| int1_step settle_ns | at most 40 | 19.64 | 29.60 | 28.16 | 22.81 |
| int2_ac dc_gain_db | | 41.55 | 37.79 | 38.46 | 42.36 |
| int2_ac pm_dm_deg | at least 55 | 118.56 | 92.62 | 98.93 | 90.56 |
| int2_ac pm_cm_deg | at least 55 | 112.51 | 93.01 | 97.97 | 90.97 |
| int2_ac pm_phases_deg | at least 55 | 94.68 | 89.35 | 93.64 | 86.12 |
| int2_step settle_ns | at most 10 | 9.10 | 7.47 | 7.88 | 6.39 |
| int3_ac dc_gain_db | | 41.54 | 37.79 | 38.46 | 42.36 |
| int3_ac pm_dm_deg | at least 55 | 94.58 | 89.42 | 97.08 | 86.79 |
| int3_ac pm_cm_deg | at least 55 | 109.04 | 94.41 | 100.16 | 91.44 |
| int3_ac pm_phases_deg | at least 55 | 83.84 | 85.45 | 88.52 | 82.26 |
| int3_step settle_ns | at most 10 | 6.37 | 4.43 | 4.74 | 3.94 |

Every integrator row holds at every crossing. The closest are int2_step at ss_cold_typ (9.10 ns against 10) and int1_step at ff_hot_low (29.60 ns against 40). The first integrator's gain at its swing is lowest at ss_hot_bcs (52.2 dB), as at the slow corner.

## Comparator

| figure | limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| comp_tran decision_ns | at most 2 | 1.787 | 0.712 | 1.157 | 0.405 |
| comp_tran trip_low_mv | | -25.25 | -11.25 | -17.75 | 5.75 |
| comp_tran trip_centre_mv | | 3.25 | 0.25 | 0.75 | 6.25 |
| comp_tran trip_high_mv | | 29.75 | 11.25 | 17.75 | -5.75 |
| comp_offset offset_mv, nominal | | -8.375 | -3.708 | -5.958 | 1.958 |
| comp_offset offset_u_mv, nominal | | -25.13 | -11.13 | -17.88 | 5.88 |

The trip points are the errors at u of slices 0, 3 and 6 against the ideal thresholds. comp_offset on the nominal models measures the systematic error of slice 0, which agrees with comp_tran's low trip point. The decision time holds at every crossing. The outer slices lie outside the ideal on both sides at the three crossings with ss or 1.08 V, and inside it at ff_cold_wcs, the same pattern as at the configuration's corners. This error is listed in signoff/pending (comp_margin).

## Switches

`make switches` gives the on-resistance of every switch at ss, -40 °C, ss, 105 °C and ff, 105 °C, all at 1.08 V. The rerun for this page gave the figures in doc/switches.md unchanged. Passive corners do not enter that bench.

## First integrator in its loop

int1_loop at reltol 1e-4, extracted first integrator:

| figure | limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| bank fractions 0 to 3 | | 0.9878, 0.9880, 0.9902, 0.9806 | 0.9621, 0.9596, 0.9622, 0.9565 | 0.9569, 0.9533, 0.9554, 0.9466 | 0.9947, 0.9943, 0.9954, 0.9938 |
| DAC fractions 0 to 3 | | 0.9705, 0.9823, 0.9750, 0.9777 | 0.9443, 0.9523, 0.9465, 0.9514 | 0.9376, 0.9469, 0.9396, 0.9452 | 0.9768, 0.9859, 0.9785, 0.9860 |
| fraction_spread_pct | at most 0.1 | 1.209 | 0.836 | 1.084 | 0.941 |
| packet_dependence_pct | | -1.538 | -0.382 | -0.677 | -0.493 |
| leak_per_cycle | | 0.0060 | 0.0107 | 0.0124 | 0.0012 |
| y1_decision_weight | | 0.9955 | 0.9996 | 0.9962 | 1.0046 |

The spread misses its row at every crossing, as at every corner of the configuration (signoff/pending, int1_fraction_spread). The fractions are lowest at 105 C and 1.08 V (ss_hot_bcs and ff_hot_low), where OTA1's gain at its swing is lowest, as at the slow corner.

## First-integrator sampler

tracking_distortion, four banks rotating, extracted hulmod_int1_sc:

| figure | limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| hd2_dbc | | -142.0 | -143.8 | -149.6 | -140.3 |
| hd3_dbc | | -106.4 | -116.7 | -110.8 | -121.3 |
| hd_worst_dbc | at most -88 | -106.4 | -116.7 | -110.8 | -121.3 |
| hd_held_worst_dbc | | -102.1 | -110.3 | -105.9 | -119.7 |
| boost_least_v | | 0.908 | 0.902 | 0.891 | 1.131 |
| stress_over_vdd_mv | | 184.0 | 112.3 | 144.2 | 143.8 |

The sampler holds its row at every crossing with at least 18 dB to spare; the worst is ss_cold_typ, as cold is among the corners.
