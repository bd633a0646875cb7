.subckt hulmod_flash INP INN Y1P Y1N Y2P Y2N Y3P Y3N P1 P1B P2 P2B CKB VREFP VREFN T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDD VSS

* summer bottom plates, u
XUPN INP P1 SUP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mid-rail gate sized for ss 1.08 V -40 C, seven unit caps per side
XUPP INP P1B SUP VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ twice the nmos for equal conduction at 0.6 V
XUNN INN P1 SUN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XUPN
XUNP INN P1B SUN VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as XUPP
XUSN SUP P2 SUN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ short has the whole ph2 to settle
XUSP SUP P2B SUN VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XUSN

* summer bottom plates, y1
XAPN Y1P P1 SY1P VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ scaled to the 0.8004 load
XAPP Y1P P1B SY1P VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ twice the nmos
XANN Y1N P1 SY1N VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XAPN
XANP Y1N P1B SY1N VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as XAPP
XASN SY1P P2 SY1N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ short has the whole ph2 to settle
XASP SY1P P2B SY1N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XASN

* summer bottom plates, y2
XBPN Y2P P1 SY2P VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ scaled to the 0.5804 load
XBPP Y2P P1B SY2P VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ twice the nmos
XBNN Y2N P1 SY2N VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XBPN
XBNP Y2N P1B SY2N VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XBPP
XBSN SY2P P2 SY2N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ short has the whole ph2 to settle
XBSP SY2P P2B SY2N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XBSN

* summer bottom plates, y3
XCPN Y3P P1 SY3P VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ scaled to the 0.3624 load
XCPP Y3P P1B SY3P VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the nmos
XCNN Y3N P1 SY3N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XCPN
XCNP Y3N P1B SY3N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XCPP
XCSN SY3P P2 SY3N VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ smallest load, short has the whole ph2
XCSP SY3P P2B SY3N VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XCSN

* shared summer wiring
XWUP SUP VSS cparasitic c=10f
XWUN SUN VSS cparasitic c=10f
XWAP SY1P VSS cparasitic c=10f
XWAN SY1N VSS cparasitic c=10f
XWBP SY2P VSS cparasitic c=10f
XWBN SY2N VSS cparasitic c=10f
XWCP SY3P VSS cparasitic c=10f
XWCN SY3N VSS cparasitic c=10f

* thresholds
XLAD VREFP VREFN R0 R1 R2 R3 R4 R5 R6 VSS hulmod_ladder

* slices, p plate to the mirror tap of the n plate
XS0 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R6 R0 P2 CKB T0 TB0 VDD VSS hulmod_comp
XS1 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R5 R1 P2 CKB T1 TB1 VDD VSS hulmod_comp
XS2 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R4 R2 P2 CKB T2 TB2 VDD VSS hulmod_comp
XS3 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R3 R3 P2 CKB T3 TB3 VDD VSS hulmod_comp
XS4 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R2 R4 P2 CKB T4 TB4 VDD VSS hulmod_comp
XS5 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R1 R5 P2 CKB T5 TB5 VDD VSS hulmod_comp
XS6 SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N R0 R6 P2 CKB T6 TB6 VDD VSS hulmod_comp

.ends hulmod_flash
