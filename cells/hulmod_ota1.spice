.subckt hulmod_ota1 INP INN OUTP OUTN CHOP CHOPB CMC1 CMC1B CMC2 CMC2B VCM IBIAS IB2 IB3 VDD VSS

* input chopper
XMCI1 GA CHOP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives gate capacitance only, strong at 0.2 V
XMCI2 GB CHOP INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCI1
XMCI3 GB CHOPB INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCI1
XMCI4 GA CHOPB INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCI1

* input pair and tail
* pair wells sit on the tail to lower the source voltage, so the tail stays saturated at ss and -40 C
XM1 DA GA TAIL TAIL sg13_lv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ half of one side, 45 uA per side, gate area kept small for the feedback factor
XM2 DB GB TAIL TAIL sg13_lv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as M1
XM3 DA GA TAIL TAIL sg13_lv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ second half of M1
XM4 DB GB TAIL TAIL sg13_lv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ second half of M2
* the pmos model loses current per width above about 12 um, so wide devices are split into instances
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ a third of the 90 uA tail
XMT2 TAIL VBP VDD VDD sg13_lv_pmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MT1
XMT3 TAIL VBP VDD VDD sg13_lv_pmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MT1

* output chopper
XMCO1 DA CHOP FA VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ passes the pair current at the folding level
XMCO2 DB CHOP FB VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MCO1
XMCO3 DA CHOPB FB VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MCO1
XMCO4 DB CHOPB FA VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MCO1

* folding sinks and their cascodes
XMS1 SA VCTL VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 80 uA, long for matching and 1/f noise
XMS2 SB VCTL VSS VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MS1
XMSC1 FA VCS SA VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ the nmos early voltage is only about 2 V, so the sink is cascoded
XMSC2 FB VCS SB VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MSC1

* output branch
XMNC1 OUTN VCN FA VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 25 uA, long because the nmos intrinsic gain sets the dc gain
XMNC2 OUTP VCN FB VSS sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MNC1
XMPC1 OUTN VCP PA VDD sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ low saturation voltage at the top of the swing
XMPC2 OUTP VCP PB VDD sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MPC1
XMP1 PA VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 25 uA, sets the positive slew rate
XMP2 PB VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as MP1

* bias reference
* the input is a cascoded copy of one seventh of a sink, so IBIAS is also the common-mode reference level
XMB1 IBR IBIAS VSS VSS sg13_lv_nmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ carries a seventh of the sink current, wider than a seventh because narrow nmos are weaker per width
XMB2 IBIAS VCS IBR VSS sg13_lv_nmos w=2.6u l=0.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ cascode at the sink cascode gate, so MB1 sees the sink drain voltage
XMB3 VBP IBIAS VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ narrower than MB1 because its drain sits higher
XMB4 VBP VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ pmos unit, 10 uA
XMB5 IB2 VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit for the second integrator
XMB6 IB3 VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit for the third integrator

* cascode gate levels
XMB7 VCS VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit
XMB8 VCS VCS VSS VSS sg13_lv_nmos w=1.0u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow diode, sink cascode gate plus a saturation voltage
XMB9 VCN VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit
XMB10 VCN VCN VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ narrow diode, leaves the sink stack two saturation voltages
XMB11 VCP IBIAS VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as MB3
XMB12 VCP VCP VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ narrow diode, leaves the pmos source its saturation voltage

* switched-capacitor common-mode feedback
XCSP OUTP VCTL cap_cmim w=6u l=6u $ 55 fF, about a quarter of the control node, light on the outputs
XCSN OUTN VCTL cap_cmim w=6u l=6u $ as XCSP
XCRP RP RCP cap_cmim w=6u l=6u $ equal to the sense capacitor, halves the level error each refresh
XCRN RN RCN cap_cmim w=6u l=6u $ as XCRP
XMR1 RP CMC1 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gates at the output level, refreshed once per frame
XMR2 RP CMC1B OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos twice the nmos
XMR3 RN CMC1 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR1
XMR4 RN CMC1B OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MR2
XMR5 RP CMC2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR1
XMR6 RP CMC2B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MR2
XMR7 RN CMC2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR1
XMR8 RN CMC2B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MR2
XMR9 RCP CMC1 VCTL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ control side near 0.4 V, nmos alone
XMR10 RCN CMC1 VCTL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR9
XMR11 RCP CMC2 IBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR9
XMR12 RCN CMC2 IBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MR9
* a device at the edge of conduction gives the control node a dc path for the operating point, and it leaks far less
* than one refresh moves within a frame; at ss and -40 C gate leakage wins and the node must be set by the phases
XMLK VCTL IBIAS IBIAS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, leakage only

* wire loads
XCW1 FA VSS cparasitic c=5f
XCW2 FB VSS cparasitic c=5f
XCW3 OUTP VSS cparasitic c=10f
XCW4 OUTN VSS cparasitic c=10f
.ends hulmod_ota1
