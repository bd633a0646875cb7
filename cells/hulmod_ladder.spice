.subckt hulmod_ladder VREFP VREFN R0 R1 R2 R3 R4 R5 R6 VSS

* 28 equal units, 28.6 mV each, taps from 0.257 to 0.429 V
XR1 VREFN N1 VSS rppd w=2u l=2u $ identical units so the tap ratios hold over process
XR2 N1 R0 VSS rppd w=2u l=2u
XR3 R0 R1 VSS rppd w=2u l=2u
XR4 R1 R2 VSS rppd w=2u l=2u
XR5 R2 R3 VSS rppd w=2u l=2u
XR6 R3 R4 VSS rppd w=2u l=2u
XR7 R4 R5 VSS rppd w=2u l=2u
XR8 R5 R6 VSS rppd w=2u l=2u
XR9 R6 N9 VSS rppd w=2u l=2u
XR10 N9 N10 VSS rppd w=2u l=2u
XR11 N10 N11 VSS rppd w=2u l=2u
XR12 N11 N12 VSS rppd w=2u l=2u
XR13 N12 N13 VSS rppd w=2u l=2u
XR14 N13 N14 VSS rppd w=2u l=2u
XR15 N14 N15 VSS rppd w=2u l=2u
XR16 N15 N16 VSS rppd w=2u l=2u
XR17 N16 N17 VSS rppd w=2u l=2u
XR18 N17 N18 VSS rppd w=2u l=2u
XR19 N18 N19 VSS rppd w=2u l=2u
XR20 N19 N20 VSS rppd w=2u l=2u
XR21 N20 N21 VSS rppd w=2u l=2u
XR22 N21 N22 VSS rppd w=2u l=2u
XR23 N22 N23 VSS rppd w=2u l=2u
XR24 N23 N24 VSS rppd w=2u l=2u
XR25 N24 N25 VSS rppd w=2u l=2u
XR26 N25 N26 VSS rppd w=2u l=2u
XR27 N26 N27 VSS rppd w=2u l=2u
XR28 N27 VREFP VSS rppd w=2u l=2u

* tap decoupling
XD0 R0 VSS cap_cmim w=16u l=16u $ absorbs the top-plate charge of two slices and recovers within ph2
XD1 R1 VSS cap_cmim w=16u l=16u
XD2 R2 VSS cap_cmim w=16u l=16u
XD3 R3 VSS cap_cmim w=16u l=16u
XD4 R4 VSS cap_cmim w=16u l=16u
XD5 R5 VSS cap_cmim w=16u l=16u
XD6 R6 VSS cap_cmim w=16u l=16u

* tap wiring
XW0 R0 VSS cparasitic c=5f
XW1 R1 VSS cparasitic c=5f
XW2 R2 VSS cparasitic c=5f
XW3 R3 VSS cparasitic c=5f
XW4 R4 VSS cparasitic c=5f
XW5 R5 VSS cparasitic c=5f
XW6 R6 VSS cparasitic c=5f

.ends hulmod_ladder
