.subckt hulmod_comp UP Y1P Y2P Y3P UN Y1N Y2N Y3N TAPP TAPN RST CKB Q QB VDD VSS

* summer, p side
XCUP GP UP cap_cmim w=4.055u l=4.055u $ unit weight for u, sets the loop's b0
XC1P GP Y1P cap_cmim w=3.62u l=3.62u $ 0.8004 of unit
XC2P GP Y2P cap_cmim w=3.075u l=3.075u $ 0.5804 of unit
XC3P GP Y3P cap_cmim w=2.42u l=2.42u $ 0.3624 of unit
XWP GP VSS cparasitic c=2f

* summer, n side
XCUN GN UN cap_cmim w=4.055u l=4.055u $ mirror of p side
XC1N GN Y1N cap_cmim w=3.62u l=3.62u $ mirror of p side
XC2N GN Y2N cap_cmim w=3.075u l=3.075u $ mirror of p side
XC3N GN Y3N cap_cmim w=2.42u l=2.42u $ mirror of p side
XWN GN VSS cparasitic c=2f

* threshold reset to ladder taps
XRP GP RST TAPP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taps sit at 0.26 to 0.43 V, so one nmos settles the plate after the clk fall at ss -40 C
XRN GN RST TAPN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of p side

* strongarm, pmos input
XT TAIL CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ tail current sets the integration time
XIP DP GP TAIL VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ area for offset, gate cap counts in the summer gain, and a larger pair needs a larger summer than int2 settles at ss -40 C
XIN DN GN TAIL VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XIP
XLP OP ON DP VDD sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.18 um because each nm of length mismatch at 0.13 um moved the threshold by 0.8 mV
XLN ON OP DN VDD sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XLP
XKP OP ON VSS VSS sg13_lv_nmos w=1.5u l=0.18u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ twice the area of the first cut for mismatch at the same speed
XKN ON OP VSS VSS sg13_lv_nmos w=1.5u l=0.18u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to XKP
XZP OP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only, small to keep the output nodes light
XZN ON CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only
XDP DP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the input pair drains so no charge is left from the last decision
XDN DN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the input pair drains

* output buffers
XOPN OPB OP OPS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ stacked pair puts the threshold above the common-mode rise of op and on before regeneration
XOPM OPS OP VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ as XOPN
XOPP OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, it loads op
XONN ONB ON ONS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ mirror of the op buffer
XONM ONS ON VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ mirror of the op buffer
XONP ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of the op buffer

* sr latch, nand pair
XQN1 QN ONB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the pmos width
XQN2 Q QB QN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XQN1
XQP1 Q ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two dac gates and a bridge
XQP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XQP1
XBN1 QBN OPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of the q side
XBN2 QB Q QBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of the q side
XBP1 QB OPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of the q side
XBP2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of the q side

.ends hulmod_comp
