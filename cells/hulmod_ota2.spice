.subckt hulmod_ota2 INP INN OUTP OUTN CMC1 CMC1B CMC2 CMC2B VCM IBIAS VDD VSS

* bias
Xbias_diode IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.6u l=0.3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ sized so its gate is the replica level the sinks need
Xbias_mirror_p BP IBIAS VSS VSS sg13_lv_nmos w=1.6u l=0.3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 10 uA into the pmos diode
Xbias_diode_p BP BP VDD VDD sg13_lv_pmos w=2.5u l=0.3u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a third of a current source, a quarter of a tail device
Xbias_mirror_pc BPC IBIAS VSS VSS sg13_lv_nmos w=1.6u l=0.3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 10 uA
Xbias_diode_pc BPC BPC VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak diode, keeps the sources about 0.2 V out of triode
Xbias_mirror_nc BNC BP VDD VDD sg13_lv_pmos w=2.5u l=0.3u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 10 uA
Xbias_diode_nc BNC BNC VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak diode, keeps the sinks about 0.2 V out of triode

* input pair
* the kit model loses current above 10 um per finger, so wide devices are repeated
Xtail_1 TAIL BP VDD VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 40 uA, a third of the tail for 1 ns of slewing
Xtail_2 TAIL BP VDD VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 40 uA, a third of the tail for 1 ns of slewing
Xtail_3 TAIL BP VDD VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 40 uA, a third of the tail for 1 ns of slewing
Xinput_p1 FOLDN INP TAIL VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion for gm at 60 uA
Xinput_p2 FOLDN INP TAIL VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion for gm at 60 uA
Xinput_n1 FOLDP INN TAIL VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion for gm at 60 uA
Xinput_n2 FOLDP INN TAIL VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion for gm at 60 uA

* folding sinks and cascodes
Xsink_p FOLDP CMFB VSS VSS sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 90 uA, small gate for the cmfb divider
Xsink_n FOLDN CMFB VSS VSS sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 90 uA, small gate for the cmfb divider
Xcascode_np OUTP BNC FOLDP VSS sg13_lv_nmos w=8u l=0.2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ short for a fast folding node
Xcascode_nn OUTN BNC FOLDN VSS sg13_lv_nmos w=8u l=0.2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ short for a fast folding node
Xcascode_pp OUTP BPC SOURCEP VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ low vsd for the 0.8 V output at 1.08 V
Xcascode_pn OUTN BPC SOURCEN VDD sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ low vsd for the 0.8 V output at 1.08 V
Xsource_p SOURCEP BP VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 30 uA, three units, low vsd at 1.08 V
Xsource_n SOURCEN BP VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 30 uA, three units, low vsd at 1.08 V

* common-mode sense
Xsense_p CMFB OUTP cap_cmim w=4.4u l=4.4u $ 30 fF, about half the cmfb node
Xsense_n CMFB OUTN cap_cmim w=4.4u l=4.4u $ 30 fF, about half the cmfb node

* refresh, precharged to vcm minus the sink replica level
Xrefresh_p REFBP REFTP cap_cmim w=4.4u l=4.4u $ equal to the sense capacitor
Xrefresh_n REFBN REFTN cap_cmim w=4.4u l=4.4u $ equal to the sense capacitor
Xconnect_tpn OUTP CMC1 REFTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output-level gate, sized for ss at -40 C
Xconnect_tpp OUTP CMC1B REFTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output-level gate, sized for ss at -40 C
Xconnect_tnn OUTN CMC1 REFTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output-level gate, sized for ss at -40 C
Xconnect_tnp OUTN CMC1B REFTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output-level gate, sized for ss at -40 C
Xconnect_bp CMFB CMC1 REFBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refreshes within ph1f at ss and -40 C
Xconnect_bn CMFB CMC1 REFBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refreshes within ph1f at ss and -40 C
* dummy takes back the charge both connect switches leave on the cmfb node
Xdummy CMFB CMC1B CMFB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the channel of the two connect switches
Xcharge_tpn VCM CMC2 REFTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail gate, sized for ss at -40 C
Xcharge_tpp VCM CMC2B REFTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mid-rail gate, sized for ss at -40 C
Xcharge_tnn VCM CMC2 REFTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail gate, sized for ss at -40 C
Xcharge_tnp VCM CMC2B REFTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mid-rail gate, sized for ss at -40 C
Xcharge_bp IBIAS CMC2 REFBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica level near 0.45 V, as the connect switch
Xcharge_bn IBIAS CMC2 REFBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica level near 0.45 V, as the connect switch

* wire loads
Xwire_foldp FOLDP VSS cparasitic c=2f
Xwire_foldn FOLDN VSS cparasitic c=2f
Xwire_cmfb CMFB VSS cparasitic c=3f

.ends hulmod_ota2
