.subckt hulmod_int1_sc INP INN SUMP SUMN OUTP OUTN VCTL VREFN VCMI VCM IBIAS TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 P1S P1SB P2S P2SB VDD VSS

* integrating capacitors, top plate on the summing node
XCIPA SUMP OUTP cap_cmim w=11.5u l=11.5u $ equal to one bank, c1 = 1
XCIPB SUMP OUTP cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XCINA SUMN OUTN cap_cmim w=11.5u l=11.5u $ as XCIP
XCINB SUMN OUTN cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array

* bank 0
XC0PA T0P B0P cap_cmim w=11.5u l=11.5u $ two units of 200 fF for 400 fF, the kT/C share of the thermal budget at the slow corner
XC0PB T0P B0P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM0P1 B0P TRK0 INP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ track gate, has three cycles to settle 349 fF
XM0P2 B0P TRKB0 INP VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pmos half, carries the upper input range
XM0P3 T0P TOP0 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, its charge sets the sampling error and it has three cycles
XM0P4 T0P REL0 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ well below the loop time constant at 0.2 V
XM0P5 B0P RLB0 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as the release switch
XC0NA T0N B0N cap_cmim w=11.5u l=11.5u $ as XC0P
XC0NB T0N B0N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM0N1 B0N TRK0 INN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM0N2 B0N TRKB0 INN VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM0N3 T0N TOP0 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM0N4 T0N REL0 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM0N5 B0N RLB0 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* bank 1
XC1PA T1P B1P cap_cmim w=11.5u l=11.5u $ as XC0P
XC1PB T1P B1P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM1P1 B1P TRK1 INP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM1P2 B1P TRKB1 INP VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM1P3 T1P TOP1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM1P4 T1P REL1 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM1P5 B1P RLB1 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5
XC1NA T1N B1N cap_cmim w=11.5u l=11.5u $ as XC0P
XC1NB T1N B1N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM1N1 B1N TRK1 INN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM1N2 B1N TRKB1 INN VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM1N3 T1N TOP1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM1N4 T1N REL1 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM1N5 B1N RLB1 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* bank 2
XC2PA T2P B2P cap_cmim w=11.5u l=11.5u $ as XC0P
XC2PB T2P B2P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM2P1 B2P TRK2 INP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM2P2 B2P TRKB2 INP VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM2P3 T2P TOP2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM2P4 T2P REL2 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM2P5 B2P RLB2 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5
XC2NA T2N B2N cap_cmim w=11.5u l=11.5u $ as XC0P
XC2NB T2N B2N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM2N1 B2N TRK2 INN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM2N2 B2N TRKB2 INN VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM2N3 T2N TOP2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM2N4 T2N REL2 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM2N5 B2N RLB2 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* bank 3
XC3PA T3P B3P cap_cmim w=11.5u l=11.5u $ as XC0P
XC3PB T3P B3P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM3P1 B3P TRK3 INP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM3P2 B3P TRKB3 INP VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM3P3 T3P TOP3 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM3P4 T3P REL3 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM3P5 B3P RLB3 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5
XC3NA T3N B3N cap_cmim w=11.5u l=11.5u $ as XC0P
XC3NB T3N B3N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM3N1 B3N TRK3 INN VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XM0P1
XM3N2 B3N TRKB3 INN VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XM0P2
XM3N3 T3N TOP3 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM3N4 T3N REL3 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM3N5 B3N RLB3 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* switched-capacitor common-mode feedback of hulmod_ota1
XCSP OUTP VCTL cap_cmim w=6u l=6u $ 55 fF, light on the outputs
XCSN OUTN VCTL cap_cmim w=6u l=6u $ as XCSP
XCRP RP RCP cap_cmim w=6u l=6u $ equal to the sense capacitor, halves the level error each refresh
XCRN RN RCN cap_cmim w=6u l=6u $ as XCRP
XMR1 RP P1S OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gates at the output level, refreshed once per frame
XMR2 RP P1SB OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos twice the nmos
XMR3 RN P1S OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR1
XMR4 RN P1SB OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MR2
XMR5 RP P2S VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR1
XMR6 RP P2SB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MR2
XMR7 RN P2S VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR1
XMR8 RN P2SB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MR2
XMR9 RCP P1S VCTL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ control side near 0.4 V, nmos alone
XMR10 RCN P1S VCTL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR9
XMR11 RCP P2S IBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR9
XMR12 RCN P2S IBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR9

* wire loads
XCW1 SUMP VSS cparasitic c=15f
XCW2 SUMN VSS cparasitic c=15f
XCW3 INP VSS cparasitic c=20f
XCW4 INN VSS cparasitic c=20f
.ends hulmod_int1_sc
