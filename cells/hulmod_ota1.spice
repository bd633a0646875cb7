.subckt hulmod_ota1 INP INN OUTP OUTN VCTL CHOP CHOPB CHM CHMB IBIAS IB2 IB3 VDD VSS

* input chopper
XMCI1 GA CHOP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives gate capacitance only, strong at 0.2 V
XMCI2 GB CHOP INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCI1
XMCI3 GB CHOPB INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCI1
XMCI4 GA CHOPB INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCI1

* input pair and tail
* pair wells sit on the tail to lower the source voltage, so the tail stays saturated at ss and -40 C
XM1 DA GA TAIL TAIL sg13_lv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ about 37 uA per side, gate area kept small for the feedback factor
XM2 DB GB TAIL TAIL sg13_lv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ as M1
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=36u l=0.35u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ 75 uA tail, fingers below the 10 um where the model loses current per width

* output chopper
XMCO1 DA CHM FA VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ passes the pair current at the folding level
XMCO2 DB CHM FB VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MCO1
XMCO3 DA CHMB FB VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MCO1
XMCO4 DB CHMB FA VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MCO1

* folding sinks
XMS1 FA VCTL VSS VSS sg13_lv_nmos w=19u l=1u ng=2 as=6.46p ad=3.61p ps=39.36u pd=19.76u $ about 60 uA, wide for a low saturation voltage, long for 1/f noise
XMS2 FB VCTL VSS VSS sg13_lv_nmos w=19u l=1u ng=2 as=6.46p ad=3.61p ps=39.36u pd=19.76u $ as MS1

* regulated output cascodes
XMNC1 OUTN GNA FA VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 22 uA, wide for a low gate level, short because the booster supplies the gain
XMNC2 OUTP GNB FB VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as MNC1

* cascode boosters, one five-transistor amplifier per side
* they hold each folding node at IBR, the drain level of the reference copy, so the sinks mirror it exactly
* pmos wells on VDD raise the source so the output can reach the cascode gate
XMGT1 GSA VBP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half a unit, 5 uA
XMGR1 GMA IBR GSA VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for gain, well on VDD
XMGF1 GNA FA GSA VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MGR1
XMGD1 GMA GMA VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMGO1 GNA GMA VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MGD1
XMGT2 GSB VBP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as MGT1
XMGR2 GMB IBR GSB VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MGR1
XMGF2 GNB FB GSB VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MGR1
XMGD2 GMB GMB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MGD1
XMGO2 GNB GMB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MGD1
* the booster loop is slowed on purpose, because a faster booster raised the hold-state crossover and cost
* 15 degrees of margin at ss and -40 C
XCGA GNA VSS cap_cmim w=6u l=6u $ 55 fF, booster dominant pole
XCGB GNB VSS cap_cmim w=6u l=6u $ as XCGA

* output sources
XMPC1 OUTN VCP PA VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ low saturation voltage at the top of the swing
XMPC2 OUTP VCP PB VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ as MPC1
XMP1 PA VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 22 uA, long because its output resistance sets the gain
XMP2 PB VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ as MP1

* bias reference
* the input is a copy of about a sixth of a sink at the folding level, so IBIAS is also the common-mode reference level
XMB1 IBR IBIAS VSS VSS sg13_lv_nmos w=4.1u l=1u ng=1 as=1.394p ad=1.394p ps=8.88u pd=8.88u $ sink ratio trimmed so the control node settles within 10 mV of IBIAS at every corner
XMB2 IBIAS VCS IBR VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ puts IBR, and so the folding nodes, a saturation voltage above ground
XMB3 VBP IBIAS VSS VSS sg13_lv_nmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 10 uA, narrower than MB1 because its drain sits higher
XMB4 VBP VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ pmos unit, 10 uA
XMB5 IB2 VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit for the second integrator
XMB6 IB3 VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit for the third integrator

* reference and cascode gate levels
XMB7 VCS VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit
XMB8 VCS VCS VSS VSS sg13_lv_nmos w=0.7u l=2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ narrow diode, MB2 gate plus a saturation voltage and about 60 mV
XMB11 VCP IBIAS VSS VSS sg13_lv_nmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ as MB3
XMB12 VCP VCP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow diode, leaves the pmos source its saturation voltage

* control node level
XMRL VCTL VCS IBIAS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 2.4 Mohm at typical, a dc level for the control node that gate leakage cannot move

* wire loads
XCW1 FA VSS cparasitic c=5f
XCW2 FB VSS cparasitic c=5f
XCW3 OUTP VSS cparasitic c=10f
XCW4 OUTN VSS cparasitic c=10f
.ends hulmod_ota1
