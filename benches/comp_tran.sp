comp_tran: hulmod_comp decision time at 5 mV overdrive, centre and outer thresholds

.param vcm=0.6 lsb=0.171429 over=5m far=50m

* one slice with the flash's switches and the load of the other six slices
.subckt fixture TAPP TAPN CM P1 P1B P2 P2B CKB Q QB VDD VSS params: uth=0
VUP UPS 0 pwl(0 {vcm+(uth-far)/2} 40n {vcm+(uth-far)/2} 40.1n {vcm+(uth+over)/2} 65n {vcm+(uth+over)/2} 65.1n {vcm+(uth+far)/2} 90n {vcm+(uth+far)/2} 90.1n {vcm+(uth-over)/2})
VUN UNS 0 pwl(0 {vcm-(uth-far)/2} 40n {vcm-(uth-far)/2} 40.1n {vcm-(uth+over)/2} 65n {vcm-(uth+over)/2} 65.1n {vcm-(uth+far)/2} 90n {vcm-(uth+far)/2} 90.1n {vcm-(uth-over)/2})
RUP UPS INP 100
RUN UNS INN 100
RY1P CM Y1P 100
RY1N CM Y1N 100
RY2P CM Y2P 100
RY2N CM Y2N 100
RY3P CM Y3P 100
RY3N CM Y3N 100

XUPN INP P1 SUP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUPP INP P1B SUP VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XUNN INN P1 SUN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUNP INN P1B SUN VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XUSN SUP P2 SUN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XUSP SUP P2B SUN VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XAPN Y1P P1 SY1P VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XAPP Y1P P1B SY1P VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XANN Y1N P1 SY1N VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XANP Y1N P1B SY1N VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XASN SY1P P2 SY1N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XASP SY1P P2B SY1N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBPN Y2P P1 SY2P VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XBPP Y2P P1B SY2P VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBNN Y2N P1 SY2N VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XBNP Y2N P1B SY2N VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBSN SY2P P2 SY2N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XBSP SY2P P2B SY2N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCPN Y3P P1 SY3P VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCPP Y3P P1B SY3P VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCNN Y3N P1 SY3N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCNP Y3N P1B SY3N VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCSN SY3P P2 SY3N VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSP SY3P P2B SY3N VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* other six slices and the wiring
CLUP SUP 0 162f
CLUN SUN 0 162f
CLAP SY1P 0 131f
CLAN SY1N 0 131f
CLBP SY2P 0 98f
CLBN SY2N 0 98f
CLCP SY3P 0 65f
CLCN SY3N 0 65f

XDUT SUP SY1P SY2P SY3P SUN SY1N SY2N SY3N TAPP TAPN P2 CKB Q QB VDD VSS hulmod_comp

* dac inputs on q and qb
XLQ1 LQ1 Q VDD VDD VSS sg13g2_nand2_1
XLQ2 LQ2 VDD Q VDD VSS sg13g2_nand2_1
XLB1 LB1 QB VDD VDD VSS sg13g2_nand2_1
XLB2 LB2 VDD QB VDD VSS sg13g2_nand2_1
.ends fixture

* supply and references
VSUP VDD 0 {vdd}
VRP RPS 0 1.0
RRP RPS VREFP 10
VRN RNS 0 0.2
RRN RNS VREFN 10
VCMS CMS 0 {vcm}
RCM CMS CM 10

* phases
VP1 P1S 0 pulse(0 {vdd} 0.5n 100p 100p 11.4n 25n)
RP1 P1S P1 50
VP1B P1BS 0 pulse({vdd} 0 0.5n 100p 100p 11.4n 25n)
RP1B P1BS P1B 50
VP2 P2S 0 pulse(0 {vdd} 13n 100p 100p 11.4n 25n)
RP2 P2S P2 50
VP2B P2BS 0 pulse({vdd} 0 13n 100p 100p 11.4n 25n)
RP2B P2BS P2B 50
VCK CKS 0 pulse(0 {vdd} 6.25n 100p 100p 12.4n 25n)
RCK CKS CK 50
VCKB CKBS 0 pulse({vdd} 0 6.25n 100p 100p 12.4n 25n)
RCKB CKBS CKB 50

XLAD VREFP VREFN R0 R1 R2 R3 R4 R5 R6 0 hulmod_ladder

* slices 3, 0 and 6 of the flash
XMID R3 R3 CM P1 P1B P2 P2B CKB QM QBM VDD 0 fixture uth=0
XLOW R6 R0 CM P1 P1B P2 P2B CKB QL QBL VDD 0 fixture uth={-3*lsb}
XHIGH R0 R6 CM P1 P1B P2 P2B CKB QH QBH VDD 0 fixture uth={3*lsb}

.control
set num_threads=1
save v(vdd) v(ck) v(qm) v(qbm) v(ql) v(qbl) v(qh) v(qbh)
tran 10p 115n
let half = v(vdd)[0]/2

* q rises in cycle 2, qb in cycle 4
let worst = 0
let failed = 0
let start = 50n
let count = 0
foreach out qm ql qh qbm qbl qbh
  let d = -1
  meas tran d trig v(ck) val=$&half rise=1 td=$&start targ v($out) val=$&half rise=1 td=$&start
  if d < 0 or d > 10n
    let failed = 1
    echo "no decision on $out"
  else
    echo "$out decided in $&d s"
    if d > worst
      let worst = d
    end
  end
  let count = count + 1
  if count = 3
    let start = 100n
  end
end
if failed > 0
  let worst = 99n
end
let decision = worst*1e9
echo "decision_ns = $&decision"
.endc

.end
