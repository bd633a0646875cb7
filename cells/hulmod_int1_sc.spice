.subckt hulmod_int1_sc INP INN SUMP SUMN OUTP OUTN VCTL VREFN VCMI VCM IBIAS TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 P1S P1SB P2S P2SB VDD VSS

* integrating capacitors, top plate on the summing node
XCIPA SUMP OUTP cap_cmim w=11.5u l=11.5u $ equal to one bank, c1 = 1
XCIPB SUMP OUTP cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XCINA SUMN OUTN cap_cmim w=11.5u l=11.5u $ as XCIP
XCINB SUMN OUTN cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array

* bank 0
XC0PA T0P B0P cap_cmim w=11.5u l=11.5u $ two units of 200 fF for 400 fF, the kT/C share of the thermal budget at the slow corner
XC0PB T0P B0P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM0P1 B0P G0P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ track gate, bootstrapped, small so that its turn-off kick leaves the floating top plate above ground
XCB0P CH0P CL0P cap_cmim w=10u l=10u $ boost capacitor, 152 fF, about ten times the gate node, so the gate drive is 0.9 of VDD
XM0P6 CL0P TRKB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ boost capacitor bottom to ground while open
XM0P7 CH0P G0P VDD CH0P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the boost capacitor to VDD within 13 ns open, well on the boost node
XM0P8 G0P VDD X0P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, keeps the boosted gate off the pull-down's drain
XM0P9 X0P TRKB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate pull-down, gate off 0.4 ns after the PH1FD fall, before the bottom-plate switch closes
XM0P10 G0P K0P CH0P CH0P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ boost capacitor onto the gate while tracking
XM0P11 CL0P G0P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ boost capacitor bottom follows the input, so Vgs stays at the stored VDD
XM0P12 K0P TRK0 CL0P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starts the boost pmos at the track edge
XM0P13 K0P G0P CL0P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the boost pmos gate at the input above VDD minus a threshold
XM0P14 K0P TRK0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ boost pmos off while open
XM0P15 CL0P TRK0 B0P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the boost capacitor bottom on the plate until the gate is up, else it is pulled below ground
XM0P3 T0P TOP0 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, its charge sets the sampling error and it has three cycles
XM0P4 T0P REL0 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ well below the loop time constant at 0.2 V
XM0P5 B0P RLB0 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as the release switch
XC0NA T0N B0N cap_cmim w=11.5u l=11.5u $ as XC0P
XC0NB T0N B0N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM0N1 B0N G0N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB0N CH0N CL0N cap_cmim w=10u l=10u $ as XCB0P
XM0N6 CL0N TRKB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM0N7 CH0N G0N VDD CH0N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM0N8 G0N VDD X0N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM0N9 X0N TRKB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM0N10 G0N K0N CH0N CH0N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM0N11 CL0N G0N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM0N12 K0N TRK0 CL0N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM0N13 K0N G0N CL0N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM0N14 K0N TRK0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM0N15 CL0N TRK0 B0N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
XM0N3 T0N TOP0 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM0N4 T0N REL0 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM0N5 B0N RLB0 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* bank 1
XC1PA T1P B1P cap_cmim w=11.5u l=11.5u $ as XC0P
XC1PB T1P B1P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM1P1 B1P G1P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB1P CH1P CL1P cap_cmim w=10u l=10u $ as XCB0P
XM1P6 CL1P TRKB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM1P7 CH1P G1P VDD CH1P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM1P8 G1P VDD X1P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM1P9 X1P TRKB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM1P10 G1P K1P CH1P CH1P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM1P11 CL1P G1P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM1P12 K1P TRK1 CL1P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM1P13 K1P G1P CL1P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM1P14 K1P TRK1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM1P15 CL1P TRK1 B1P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
XM1P3 T1P TOP1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM1P4 T1P REL1 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM1P5 B1P RLB1 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5
XC1NA T1N B1N cap_cmim w=11.5u l=11.5u $ as XC0P
XC1NB T1N B1N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM1N1 B1N G1N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB1N CH1N CL1N cap_cmim w=10u l=10u $ as XCB0P
XM1N6 CL1N TRKB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM1N7 CH1N G1N VDD CH1N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM1N8 G1N VDD X1N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM1N9 X1N TRKB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM1N10 G1N K1N CH1N CH1N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM1N11 CL1N G1N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM1N12 K1N TRK1 CL1N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM1N13 K1N G1N CL1N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM1N14 K1N TRK1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM1N15 CL1N TRK1 B1N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
XM1N3 T1N TOP1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM1N4 T1N REL1 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM1N5 B1N RLB1 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* bank 2
XC2PA T2P B2P cap_cmim w=11.5u l=11.5u $ as XC0P
XC2PB T2P B2P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM2P1 B2P G2P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB2P CH2P CL2P cap_cmim w=10u l=10u $ as XCB0P
XM2P6 CL2P TRKB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM2P7 CH2P G2P VDD CH2P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM2P8 G2P VDD X2P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM2P9 X2P TRKB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM2P10 G2P K2P CH2P CH2P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM2P11 CL2P G2P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM2P12 K2P TRK2 CL2P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM2P13 K2P G2P CL2P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM2P14 K2P TRK2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM2P15 CL2P TRK2 B2P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
XM2P3 T2P TOP2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM2P4 T2P REL2 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM2P5 B2P RLB2 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5
XC2NA T2N B2N cap_cmim w=11.5u l=11.5u $ as XC0P
XC2NB T2N B2N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM2N1 B2N G2N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB2N CH2N CL2N cap_cmim w=10u l=10u $ as XCB0P
XM2N6 CL2N TRKB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM2N7 CH2N G2N VDD CH2N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM2N8 G2N VDD X2N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM2N9 X2N TRKB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM2N10 G2N K2N CH2N CH2N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM2N11 CL2N G2N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM2N12 K2N TRK2 CL2N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM2N13 K2N G2N CL2N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM2N14 K2N TRK2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM2N15 CL2N TRK2 B2N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
XM2N3 T2N TOP2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM2N4 T2N REL2 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM2N5 B2N RLB2 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5

* bank 3
XC3PA T3P B3P cap_cmim w=11.5u l=11.5u $ as XC0P
XC3PB T3P B3P cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM3P1 B3P G3P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB3P CH3P CL3P cap_cmim w=10u l=10u $ as XCB0P
XM3P6 CL3P TRKB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM3P7 CH3P G3P VDD CH3P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM3P8 G3P VDD X3P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM3P9 X3P TRKB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM3P10 G3P K3P CH3P CH3P sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM3P11 CL3P G3P INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM3P12 K3P TRK3 CL3P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM3P13 K3P G3P CL3P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM3P14 K3P TRK3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM3P15 CL3P TRK3 B3P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
XM3P3 T3P TOP3 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P3
XM3P4 T3P REL3 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P4
XM3P5 B3P RLB3 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM0P5
XC3NA T3N B3N cap_cmim w=11.5u l=11.5u $ as XC0P
XC3NB T3N B3N cap_cmim w=11.5u l=11.5u $ second unit, two per capacitor for the common-centroid array
XM3N1 B3N G3N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P1
XCB3N CH3N CL3N cap_cmim w=10u l=10u $ as XCB0P
XM3N6 CL3N TRKB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P6
XM3N7 CH3N G3N VDD CH3N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P7
XM3N8 G3N VDD X3N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P8
XM3N9 X3N TRKB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P9
XM3N10 G3N K3N CH3N CH3N sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P10
XM3N11 CL3N G3N INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P11
XM3N12 K3N TRK3 CL3N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM0P12
XM3N13 K3N G3N CL3N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P13
XM3N14 K3N TRK3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P14
XM3N15 CL3N TRK3 B3N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM0P15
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
.ends hulmod_int1_sc
