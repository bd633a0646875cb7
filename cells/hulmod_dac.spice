.subckt hulmod_dac T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 P1 P2 RP2 RCKB SUMP SUMN
+ VREFP VREFN VCMI VDD VSS

* switched reference rails, VREFP from the PH2F rise to the next CLK rise
* the rails return only after the top plates are back on VCMI, because a plate left floating
* would be pushed below ground and bleed the summing node through its switches
XGATE RAILG RP2 RCKB VDD VSS sg13g2_nor2_2
XRPP RAILP RAILG VREFP VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ seven units through 10 ohm reference, tau well under 1 ns
XRPN RAILP RAILG VREFN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ back to VREFN at the CLK rise, with the top plates on VCMI
XRNP RAILN RAILG VREFP VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as RAILP
XRNN RAILN RAILG VREFN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as RAILP
XCRP RAILP VSS cparasitic c=8f $ rail wire along seven units
XCRN RAILN VSS cparasitic c=8f $ rail wire along seven units

* unit drivers, P side follows T and N side its complement
* a plate on the rail follows it up, and a second nmos takes it back to VREFN when the rail falls
* a unit whose latch changes at the CLK rise moves only while its top plate sits on VCMI
XDP0 BP0 TB0 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 37 fF unit settles in tens of ps
XDN0 BP0 TB0 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds VREFN against top-plate coupling
XDR0 BP0 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the plate to VREFN while the rail is low, which the pmos cannot do
XDP1 BP1 TB1 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XDN1 BP1 TB1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDR1 BP1 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDP2 BP2 TB2 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XDN2 BP2 TB2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDR2 BP2 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDP3 BP3 TB3 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XDN3 BP3 TB3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDR3 BP3 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDP4 BP4 TB4 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XDN4 BP4 TB4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDR4 BP4 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDP5 BP5 TB5 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XDN5 BP5 TB5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDR5 BP5 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDP6 BP6 TB6 RAILP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XDN6 BP6 TB6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XDR6 BP6 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP0 BN0 T0 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN0 BN0 T0 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER0 BN0 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP1 BN1 T1 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN1 BN1 T1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER1 BN1 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP2 BN2 T2 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN2 BN2 T2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER2 BN2 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP3 BN3 T3 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN3 BN3 T3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER3 BN3 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP4 BN4 T4 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN4 BN4 T4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER4 BN4 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP5 BN5 T5 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN5 BN5 T5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER5 BN5 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XEP6 BN6 T6 RAILN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as unit 0
XEN6 BN6 T6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0
XER6 BN6 RAILG VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as unit 0

* unit capacitors, 42.9 fF against the 400 fF bank for a full scale of 0.6 V
XCP0 TOPP BP0 cap_cmim w=5.295u l=5.295u
XCP1 TOPP BP1 cap_cmim w=5.295u l=5.295u
XCP2 TOPP BP2 cap_cmim w=5.295u l=5.295u
XCP3 TOPP BP3 cap_cmim w=5.295u l=5.295u
XCP4 TOPP BP4 cap_cmim w=5.295u l=5.295u
XCP5 TOPP BP5 cap_cmim w=5.295u l=5.295u
XCP6 TOPP BP6 cap_cmim w=5.295u l=5.295u
XCN0 TOPN BN0 cap_cmim w=5.295u l=5.295u
XCN1 TOPN BN1 cap_cmim w=5.295u l=5.295u
XCN2 TOPN BN2 cap_cmim w=5.295u l=5.295u
XCN3 TOPN BN3 cap_cmim w=5.295u l=5.295u
XCN4 TOPN BN4 cap_cmim w=5.295u l=5.295u
XCN5 TOPN BN5 cap_cmim w=5.295u l=5.295u
XCN6 TOPN BN6 cap_cmim w=5.295u l=5.295u
XCTP TOPP VSS cparasitic c=6f $ shared top-plate wire
XCTN TOPN VSS cparasitic c=6f $ shared top-plate wire

* top plates, VCMI in PH1F and the summing node in PH2F
XTPR TOPP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.2 V node, 262 fF in a few ns at ss
XTNR TOPN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as TPR
XTPS TOPP P2 SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in the integrator loop, kept well below the OTA output resistance
XTNS TOPN P2 SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as TPS
.ends hulmod_dac
