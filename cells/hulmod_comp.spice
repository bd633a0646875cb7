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
XIP DP GP TAIL VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ area for offset, gate cap counts in the summer gain
XIN DN GN TAIL VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XIP
XLP OP ON DP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration, minimum length for speed
XLN ON OP DN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XLP
XKP OP ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration, minimum length for speed
XKN ON OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XKP
XZP OP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only, small to keep the output nodes light
XZN ON CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only
XDP DP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the input pair drains so no charge is left from the last decision
XDN DN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the input pair drains

* sr latch, nor pair
XQN1 Q OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two nand2 inputs and a bridge
XQN2 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XQN1
XQP1 QM OP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the nmos width
XQP2 Q QB QM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XQP1
XBN1 QB ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of the q side
XBN2 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of the q side
XBP1 QBM ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of the q side
XBP2 QB Q QBM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of the q side

.ends hulmod_comp
