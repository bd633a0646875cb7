# Corner crossings

The four corners of the configuration pair the process with one supply and one temperature each. The crossings below pair them the other way, so that a block which only works when its process, supply, temperature and passives move together is found. `make crossings` runs each block's shortest bench once at each crossing, from the deck that `signoff sim` writes at tt, with scripts/crossings.sh changing only the model sections, the supply and the temperature. A bench with mismatch samples is rerun from its first sample on the nominal models. Every run is kept in build/crossings/BENCH/CROSSING.

| crossing | MOS | VDD (V) | temperature (°C) | R and C |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 | -40 | typical |
| ff_hot_low | ff | 1.08 | 105 | typical |
| ss_hot_bcs | ss | 1.08 | 105 | best case |
| ff_cold_wcs | ff | 1.32 | -40 | worst case |

The figures below are schematic, with hulmod_ota1 without its former estimated wire loads. They come from scripts/crossings.sh on the working tree of commit d47df60 and of the commit that adds this page (the benches and cells are the same).

## Integrators

| figure | limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| int1_ac dc_gain_db | at least 60 | 66.29 | 63.63 | 62.47 | 69.82 |
| int1_ac swing_gain_db | | 59.97 | 57.52 | 52.16 | 68.98 |
| int1_ac pm_dm_deg | at least 55 | 90.20 | 84.61 | 85.91 | 85.72 |
| int1_ac pm_cm_deg | at least 55 | 94.60 | 88.37 | 89.81 | 87.47 |
| int1_ac pm_phases_deg | at least 55 | 85.07 | 77.91 | 79.56 | 79.06 |
| int1_step settle_ns | at most 40 | 16.18 | 17.87 | 34.66 | 19.34 |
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

Every integrator row holds at every crossing. The closest are int2_step at ss_cold_typ (9.10 ns against 10) and int1_step at ss_hot_bcs (34.66 ns against 40). The first integrator's gain at its swing is lowest at ss_hot_bcs (52.2 dB), as at the slow corner.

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

## Not run yet

tracking_distortion and int1_loop have not been run at the crossings on the present circuit. These are the two longest block benches (about 20 and 25 minutes a run), and they are listed in signoff/pending under corner_crossings.
