.subckt hulmod_int3_sc INP INN SUMP SUMN OUTP OUTN VCMI VCM P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS

* input tracking
Xtrack_np INP P1D BOTTOMP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with the pmos, 0.1 % track at ss and -40 C
Xtrack_pp INP P1DB BOTTOMP VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ carries the upper half of the swing at 1.08 V
Xtrack_nn INN P1D BOTTOMN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with the pmos, 0.1 % track at ss and -40 C
Xtrack_pn INN P1DB BOTTOMN VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ carries the upper half of the swing at 1.08 V
Xtop_p TOPP P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes 0.2 V, strongly on
Xtop_n TOPN P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes 0.2 V, strongly on

* sampling capacitors
Xsample_p TOPP BOTTOMP cap_cmim w=6.8u l=6.8u $ 70 fF, the unit of this integrator
Xsample_n TOPN BOTTOMN cap_cmim w=6.8u l=6.8u $ 70 fF, the unit of this integrator

* integrating phase
Xcm_np BOTTOMP P2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ each plate to vcm, not to the other plate, so the capacitors also hold the summing node common mode
Xcm_pp BOTTOMP P2B VCM VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ twice the width of a plate-to-plate short, which had both capacitors in series
Xcm_nn BOTTOMN P2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Xcm_np
Xcm_pn BOTTOMN P2B VCM VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as Xcm_pp
Xrelease_p TOPP P2 SUMP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ near 0.2 V, small next to the ota time constant
Xrelease_n TOPN P2 SUMN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ near 0.2 V, small next to the ota time constant

* integrating capacitors, four units for c3 = 0.25
Xintegrate_p1 SUMP OUTP cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_p2 SUMP OUTP cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_p3 SUMP OUTP cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_p4 SUMP OUTP cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_n1 SUMN OUTN cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_n2 SUMN OUTN cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_n3 SUMN OUTN cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner
Xintegrate_n4 SUMN OUTN cap_cmim w=6.8u l=6.8u $ same unit as the sampling capacitor, so the ratio holds at every corner

* clear while no bank is selected (reset): summing nodes on VCMI and the outputs shorted, so the
* integrating capacitors start with no differential charge and the summing nodes at their level
Xclear_p SUMP CLR VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes 0.2 V, strongly on, small on the summing node
Xclear_n SUMN CLR VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Xclear_p
Xzero_n OUTP CLR OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outputs near 0.6 V, with the pmos
Xzero_p OUTP CLRB OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pmos twice the nmos

* wire loads
Xwire_sump SUMP VSS cparasitic c=4f
Xwire_sumn SUMN VSS cparasitic c=4f
Xwire_outp OUTP VSS cparasitic c=8f
Xwire_outn OUTN VSS cparasitic c=8f
Xwire_bottomp BOTTOMP VSS cparasitic c=3f
Xwire_bottomn BOTTOMN VSS cparasitic c=3f

.ends hulmod_int3_sc
