comp_tran: hulmod_comp decision time at 5 mV overdrive, centre and outer slices of the flash
.include $ROOT/cells/hulmod_flash.spice

.param vcm=0.6 lsb=0.171429 over=5m far=50m

* supply, references and common mode
VSUP VDD 0 {vdd}
VRP RPS 0 1.0
VRN RNS 0 0.2
VCMS CMS 0 {vcm}

* phases
* P1 and P2 overlap until 0.3 ns, so every summer plate starts on a driven node. A short first
* cycle (CLK high from 4 to 11.5 ns) leaves the tail and the top plates as any earlier decision
* would, and ordinary 40 MHz cycles follow with CLK rising at 24, 49, 74 and 99 ns.
VP1 P1S 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1.8n 0 1.9n {vdd} 8.9n {vdd} 9n 0 18.15n 0 18.25n {vdd} 29.75n {vdd} 29.85n 0 43.25n 0 43.35n {vdd} 54.75n {vdd} 54.85n 0 68.25n 0 68.35n {vdd} 79.75n {vdd} 79.85n 0 93.25n 0 93.35n {vdd} 104.75n {vdd} 104.85n 0)
VP1B P1BS 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.8n {vdd} 1.9n 0 8.9n 0 9n {vdd} 18.15n {vdd} 18.25n 0 29.75n 0 29.85n {vdd} 43.25n {vdd} 43.35n 0 54.75n 0 54.85n {vdd} 68.25n {vdd} 68.35n 0 79.75n 0 79.85n {vdd} 93.25n {vdd} 93.35n 0 104.75n 0 104.85n {vdd})
VP2 P2S 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 9.9n 0 10n {vdd} 17.15n {vdd} 17.25n 0 30.75n 0 30.85n {vdd} 42.25n {vdd} 42.35n 0 55.75n 0 55.85n {vdd} 67.25n {vdd} 67.35n 0 80.75n 0 80.85n {vdd} 92.25n {vdd} 92.35n 0 105.75n 0 105.85n {vdd})
VP2B P2BS 0 pwl(0 0 1.3n 0 1.4n {vdd} 9.9n {vdd} 10n 0 17.15n 0 17.25n {vdd} 30.75n {vdd} 30.85n 0 42.25n 0 42.35n {vdd} 55.75n {vdd} 55.85n 0 67.25n 0 67.35n {vdd} 80.75n {vdd} 80.85n 0 92.25n 0 92.35n {vdd} 105.75n {vdd} 105.85n 0)
VCKB CKBS 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 11.5n 0 11.6n {vdd} 24n {vdd} 24.1n 0 36.5n 0 36.6n {vdd} 49n {vdd} 49.1n 0 61.5n 0 61.6n {vdd} 74n {vdd} 74.1n 0 86.5n 0 86.6n {vdd} 99n {vdd} 99.1n 0)

* flash with its own source resistors
.subckt rig UPS UNS CMS RPS RNS P1S P1BS P2S P2BS CKBS CKB
+ T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDD VSS
RUP UPS INP 100
RUN UNS INN 100
RY1P CMS Y1P 100
RY1N CMS Y1N 100
RY2P CMS Y2P 100
RY2N CMS Y2N 100
RY3P CMS Y3P 100
RY3N CMS Y3N 100
RRP RPS VREFP 10
RRN RNS VREFN 10
RP1 P1S P1 50
RP1B P1BS P1B 50
RP2 P2S P2 50
RP2B P2BS P2B 50
RCKB CKBS CKB 50
XF INP INN Y1P Y1N Y2P Y2N Y3P Y3N P1 P1B P2 P2B CKB VREFP VREFN
+ T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDD VSS hulmod_flash
.ends rig

* u of the tested slices, set by the control section
VUCP UCP 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm} 35n {vcm} 35.1n {vcm} 60n {vcm} 60.1n {vcm} 85n {vcm} 85.1n {vcm})
VUCN UCN 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm} 35n {vcm} 35.1n {vcm} 60n {vcm} 60.1n {vcm} 85n {vcm} 85.1n {vcm})
VULP ULP 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm} 35n {vcm} 35.1n {vcm} 60n {vcm} 60.1n {vcm} 85n {vcm} 85.1n {vcm})
VULN ULN 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm} 35n {vcm} 35.1n {vcm} 60n {vcm} 60.1n {vcm} 85n {vcm} 85.1n {vcm})
VUHP UHP 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm} 35n {vcm} 35.1n {vcm} 60n {vcm} 60.1n {vcm} 85n {vcm} 85.1n {vcm})
VUHN UHN 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm} 35n {vcm} 35.1n {vcm} 60n {vcm} 60.1n {vcm} 85n {vcm} 85.1n {vcm})

* slice 3, slice 0 and slice 6
XMID UCP UCN CMS RPS RNS P1S P1BS P2S P2BS CKBS CKBM
+ M0 M1 M2 QM M4 M5 M6 MB0 MB1 MB2 QBM MB4 MB5 MB6 VDD 0 rig
XLOW ULP ULN CMS RPS RNS P1S P1BS P2S P2BS CKBS CKBL
+ QL L1 L2 L3 L4 L5 L6 QBL LB1 LB2 LB3 LB4 LB5 LB6 VDD 0 rig
XHIGH UHP UHN CMS RPS RNS P1S P1BS P2S P2BS CKBS CKBH
+ H0 H1 H2 H3 H4 H5 QH HB0 HB1 HB2 HB3 HB4 HB5 QBH VDD 0 rig

* dac unit gates on the tested outputs
XLQM LQM QM VDD 0 sg13g2_inv_1
XLBM LBM QBM VDD 0 sg13g2_inv_1
XLQL LQL QL VDD 0 sg13g2_inv_1
XLBL LBL QBL VDD 0 sg13g2_inv_1
XLQH LQH QH VDD 0 sg13g2_inv_1
XLBH LBH QBH VDD 0 sg13g2_inv_1

* latches start as the first decision leaves them
.ic v(m0)={vdd} v(m1)={vdd} v(m2)={vdd} v(qm)=0 v(m4)=0 v(m5)=0 v(m6)=0
.ic v(mb0)=0 v(mb1)=0 v(mb2)=0 v(qbm)={vdd} v(mb4)={vdd} v(mb5)={vdd} v(mb6)={vdd}
.ic v(ql)=0 v(l1)=0 v(l2)=0 v(l3)=0 v(l4)=0 v(l5)=0 v(l6)=0
.ic v(qbl)={vdd} v(lb1)={vdd} v(lb2)={vdd} v(lb3)={vdd} v(lb4)={vdd} v(lb5)={vdd} v(lb6)={vdd}
.ic v(h0)={vdd} v(h1)={vdd} v(h2)={vdd} v(h3)={vdd} v(h4)={vdd} v(h5)={vdd} v(qh)=0
.ic v(hb0)=0 v(hb1)=0 v(hb2)=0 v(hb3)=0 v(hb4)=0 v(hb5)=0 v(qbh)={vdd}

.control
set num_threads=1
save v(vdd) v(ckbm) v(ckbl) v(ckbh) v(qm) v(qbm) v(ql) v(qbl) v(qh) v(qbh)
let lsb = 0.171429
let far = 50m
let over = 5m

* trip point of each tested slice, one decision after the short first cycle per step
let tm = 0
let tl = -3*lsb
let th = 3*lsb
let step = 64m
let n = 0
while n < 9
  let mp = 0.6 + tm/2
  let mn = 0.6 - tm/2
  let lp = 0.6 + tl/2
  let ln = 0.6 - tl/2
  let hp = 0.6 + th/2
  let hn = 0.6 - th/2
  alter @vucp[pwl] = [ 0 0.6 1n 0.6 1.1n $&mp 35n $&mp 35.1n $&mp 60n $&mp 60.1n $&mp 85n $&mp 85.1n $&mp ]
  alter @vucn[pwl] = [ 0 0.6 1n 0.6 1.1n $&mn 35n $&mn 35.1n $&mn 60n $&mn 60.1n $&mn 85n $&mn 85.1n $&mn ]
  alter @vulp[pwl] = [ 0 0.6 1n 0.6 1.1n $&lp 35n $&lp 35.1n $&lp 60n $&lp 60.1n $&lp 85n $&lp 85.1n $&lp ]
  alter @vuln[pwl] = [ 0 0.6 1n 0.6 1.1n $&ln 35n $&ln 35.1n $&ln 60n $&ln 60.1n $&ln 85n $&ln 85.1n $&ln ]
  alter @vuhp[pwl] = [ 0 0.6 1n 0.6 1.1n $&hp 35n $&hp 35.1n $&hp 60n $&hp 60.1n $&hp 85n $&hp 85.1n $&hp ]
  alter @vuhn[pwl] = [ 0 0.6 1n 0.6 1.1n $&hn 35n $&hn 35.1n $&hn 60n $&hn 60.1n $&hn 85n $&hn 85.1n $&hn ]
  tran 10p 28.3n
  let half = v(vdd)[0]/2
  let qmv = -1
  let qlv = -1
  let qhv = -1
  meas tran qmv find v(qm) at=28.2n
  meas tran qlv find v(ql) at=28.2n
  meas tran qhv find v(qh) at=28.2n
  if qmv < -0.5 or qlv < -0.5 or qhv < -0.5
    echo "no q reading"
    quit 1
  end
  if qmv > half
    let tm = tm - step
  else
    let tm = tm + step
  end
  if qlv > half
    let tl = tl - step
  else
    let tl = tl + step
  end
  if qhv > half
    let th = th - step
  else
    let th = th + step
  end
  let step = step/2
  let n = n + 1
end
let centre = tm*1000
let low = (tl + 3*lsb)*1000
let high = (th - 3*lsb)*1000
echo "trip_centre_mv = $&centre"
echo "trip_low_mv = $&low"
echo "trip_high_mv = $&high"

* far below, 5 mV above, far above and 5 mV below each trip point
let ma = 0.6 + (tm - far)/2
let mb = 0.6 + (tm + over)/2
let mc = 0.6 + (tm + far)/2
let md = 0.6 + (tm - over)/2
let la = 0.6 + (tl - far)/2
let lb = 0.6 + (tl + over)/2
let lc = 0.6 + (tl + far)/2
let ld = 0.6 + (tl - over)/2
let ha = 0.6 + (th - far)/2
let hb = 0.6 + (th + over)/2
let hc = 0.6 + (th + far)/2
let hd = 0.6 + (th - over)/2
let man = 1.2 - ma
let mbn = 1.2 - mb
let mcn = 1.2 - mc
let mdn = 1.2 - md
let lan = 1.2 - la
let lbn = 1.2 - lb
let lcn = 1.2 - lc
let ldn = 1.2 - ld
let han = 1.2 - ha
let hbn = 1.2 - hb
let hcn = 1.2 - hc
let hdn = 1.2 - hd
alter @vucp[pwl] = [ 0 0.6 1n 0.6 1.1n $&ma 35n $&ma 35.1n $&mb 60n $&mb 60.1n $&mc 85n $&mc 85.1n $&md ]
alter @vucn[pwl] = [ 0 0.6 1n 0.6 1.1n $&man 35n $&man 35.1n $&mbn 60n $&mbn 60.1n $&mcn 85n $&mcn 85.1n $&mdn ]
alter @vulp[pwl] = [ 0 0.6 1n 0.6 1.1n $&la 35n $&la 35.1n $&lb 60n $&lb 60.1n $&lc 85n $&lc 85.1n $&ld ]
alter @vuln[pwl] = [ 0 0.6 1n 0.6 1.1n $&lan 35n $&lan 35.1n $&lbn 60n $&lbn 60.1n $&lcn 85n $&lcn 85.1n $&ldn ]
alter @vuhp[pwl] = [ 0 0.6 1n 0.6 1.1n $&ha 35n $&ha 35.1n $&hb 60n $&hb 60.1n $&hc 85n $&hc 85.1n $&hd ]
alter @vuhn[pwl] = [ 0 0.6 1n 0.6 1.1n $&han 35n $&han 35.1n $&hbn 60n $&hbn 60.1n $&hcn 85n $&hcn 85.1n $&hdn ]
tran 10p 110n
let half = v(vdd)[0]/2

* q rises in cycle 2 (clk at 49 ns), qb in cycle 4 (clk at 99 ns)
let worst = 0
let failed = 0
let start = 45n
foreach out q qb
  foreach flash m l h
    let delay = -1
    meas tran delay trig v(ckb$flash) val=$&half fall=1 td=$&start targ v($out$flash) val=$&half rise=1 td=$&start
    if delay < 0 or delay > 10n
      let failed = 1
      echo "no decision on $out$flash"
    else
      echo "$out$flash decided in $&delay s"
      if delay > worst
        let worst = delay
      end
    end
  end
  let start = 95n
end
if failed > 0
  let worst = 99n
end
let decision = worst*1e9
echo "decision_ns = $&decision"
.endc

.end
