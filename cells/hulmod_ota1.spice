.subckt hulmod_ota1 INP INN OUTP OUTN VCTL CHOP CHOPB CHM CHMB IBIAS IB2 IB3 CLR VCMI VDD VSS

* clear while no bank is selected (reset): the summing nodes on VCMI, so that they stay in the input
* range while the supply ramps and the common-mode feedback has not yet taken hold of the outputs
XMZ1 INP CLR VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes 0.2 V from a low supply, small on the summing node
XMZ2 INN CLR VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MZ1

* input chopper, breaks before it makes
XMCI1 GA CHOP INP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ its resistance is white noise in series with the pair, so wider than the gate load needs
XMCI2 GB CHOP INN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as MCI1
XMCI3 GB CHOPB INP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as MCI1
XMCI4 GA CHOPB INN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as MCI1

* input pair and tail
* pair wells sit on the tail to lower the source voltage, so the tail stays saturated at ss and -40 C
XM1 FA GA TAIL TAIL sg13_lv_pmos w=62u l=0.4u ng=8 as=14.105p ad=11.78p ps=81.14u pd=65.04u $ about 58 uA per side, wide for a gm/id near 13 because gm sets the white noise
XM2 FB GB TAIL TAIL sg13_lv_pmos w=62u l=0.4u ng=8 as=14.105p ad=11.78p ps=81.14u pd=65.04u $ as M1
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=60u l=0.35u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 117 uA tail, fingers below the 10 um where the model loses current per width

* folding sinks
XMS1 FA VCTL VSS VSS sg13_lv_nmos w=34.2u l=1u ng=4 as=9.063p ad=6.498p ps=53.42u pd=35.72u $ about 97 uA, the pair half plus the output branch, wide for a low saturation voltage
XMS2 FB VCTL VSS VSS sg13_lv_nmos w=34.2u l=1u ng=4 as=9.063p ad=6.498p ps=53.42u pd=35.72u $ as MS1

* output chopper between the folding nodes and the cascode sources, makes before it breaks
* the pair, the sinks and the boosters all sit on the folding nodes, so their flicker is chopped with the input
XMCO1 FA CHM SA VSS sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ carries the 39 uA output branch with under 10 mV of drop
XMCO2 FB CHM SB VSS sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ as MCO1
XMCO3 FA CHMB SB VSS sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ as MCO1
XMCO4 FB CHMB SA VSS sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ as MCO1

* regulated output cascodes
XMNC1 OUTN GNA SA VSS sg13_lv_nmos w=26u l=0.5u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ 39 uA, wide for a low gate level, short because the booster supplies the gain
XMNC2 OUTP GNB SB VSS sg13_lv_nmos w=26u l=0.5u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ as MNC1

* cascode boosters, one five-transistor amplifier per folding node
* they hold each folding node at IBR, the drain level of the reference copy, so the sinks mirror it exactly
* pmos wells on VDD raise the source so the output can reach the cascode gate
XMGT1 GSA VBP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half a unit, 5 uA
XMGR1 GMA IBR GSA VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for gain, well on VDD
XMGF1 BA FA GSA VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MGR1
XMGD1 GMA GMA VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMGO1 BA GMA VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MGD1
XMGT2 GSB VBP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as MGT1
XMGR2 GMB IBR GSB VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MGR1
XMGF2 BB FB GSB VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MGR1
XMGD2 GMB GMB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MGD1
XMGO2 BB GMB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MGD1

* booster output chopper, so each booster drives the cascode that its folding node feeds
* transmission gates because the cascode gates sit at 0.5 to 0.6 V, where an nmos alone is off at ss and -40 C
XMCG1 BA CHM GNA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ moves only gate charge
XMCG2 BA CHMB GNA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos half of the gate
XMCG3 BB CHM GNB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MCG1
XMCG4 BB CHMB GNB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCG2
XMCG5 BA CHMB GNB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MCG1
XMCG6 BA CHM GNB VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCG2
XMCG7 BB CHMB GNA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MCG1
XMCG8 BB CHM GNA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MCG2
* the booster loop is slowed on purpose, because a faster booster raised the hold-state crossover and cost
* margin at ss and -40 C; the capacitors sit on the cascode gates, so the gate resistance adds a zero, not a pole
XCGA GNA VSS cap_cmim w=6u l=6u $ 55 fF, booster dominant pole
XCGB GNB VSS cap_cmim w=6u l=6u $ as XCGA

* output sources and their chopper
* the source chopper is pmos on CHOP and CHOPB, whose common low gap makes it close before it opens
XMP1 PA VBP VDD VDD sg13_lv_pmos w=45.6u l=1u ng=6 as=10.944p ad=8.664p ps=63.68u pd=47.88u $ 39 uA, long because its output resistance sets the gain
XMP2 PB VBP VDD VDD sg13_lv_pmos w=45.6u l=1u ng=6 as=10.944p ad=8.664p ps=63.68u pd=47.88u $ as MP1
XMCP1 PA CHOPB QA VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ under 10 mV of drop, which comes off the top of the swing
XMCP2 PB CHOPB QB VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ as MCP1
XMCP3 PA CHOP QB VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ as MCP1
XMCP4 PB CHOP QA VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ as MCP1
XMPC1 OUTN VCP QA VDD sg13_lv_pmos w=75u l=0.5u ng=8 as=17.0625p ad=14.25p ps=97.39u pd=78.04u $ low saturation voltage at the top of the swing
XMPC2 OUTP VCP QB VDD sg13_lv_pmos w=75u l=0.5u ng=8 as=17.0625p ad=14.25p ps=97.39u pd=78.04u $ as MPC1

* noise bandwidth
XCL OUTP OUTN cap_cmim w=11u l=11u $ 183 fF across the outputs, lowers the closed-loop noise bandwidth to what the 40 ns settling needs

* bias reference
* the input is a copy of about a tenth of a sink at the folding level, so IBIAS is also the common-mode reference level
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

.ends hulmod_ota1
