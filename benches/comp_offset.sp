comp_offset: hulmod_comp offset of slice 0 in the flash by successive approximation
.include $ROOT/cells/hulmod_flash.spice

.param vcm=0.6 lsb=0.171429

* supply, references and common mode
VSUP VDD 0 {vdd}
VRP RPS 0 1.0
RRP RPS VREFP 10
VRN RNS 0 0.2
RRN RNS VREFN 10
VCMS CMS 0 {vcm}

* phases
* P1 and P2 overlap until 0.3 ns, so every summer plate starts on a driven node. A short first
* cycle (CLK high from 4 to 11.5 ns) leaves the tail and the top plates as any earlier decision
* would, and the decision is taken at the CLK rise at 24 ns.
VP1 P1S 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1.8n 0 1.9n {vdd} 8.9n {vdd} 9n 0 18.15n 0 18.25n {vdd} 29.75n {vdd} 29.85n 0 43.25n 0 43.35n {vdd} 54.75n {vdd} 54.85n 0 68.25n 0 68.35n {vdd} 79.75n {vdd} 79.85n 0 93.25n 0 93.35n {vdd} 104.75n {vdd} 104.85n 0)
RP1 P1S P1 50
VP1B P1BS 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.8n {vdd} 1.9n 0 8.9n 0 9n {vdd} 18.15n {vdd} 18.25n 0 29.75n 0 29.85n {vdd} 43.25n {vdd} 43.35n 0 54.75n 0 54.85n {vdd} 68.25n {vdd} 68.35n 0 79.75n 0 79.85n {vdd} 93.25n {vdd} 93.35n 0 104.75n 0 104.85n {vdd})
RP1B P1BS P1B 50
VP2 P2S 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 9.9n 0 10n {vdd} 17.15n {vdd} 17.25n 0 30.75n 0 30.85n {vdd} 42.25n {vdd} 42.35n 0 55.75n 0 55.85n {vdd} 67.25n {vdd} 67.35n 0 80.75n 0 80.85n {vdd} 92.25n {vdd} 92.35n 0 105.75n 0 105.85n {vdd})
RP2 P2S P2 50
VP2B P2BS 0 pwl(0 0 1.3n 0 1.4n {vdd} 9.9n {vdd} 10n 0 17.15n 0 17.25n {vdd} 30.75n {vdd} 30.85n 0 42.25n 0 42.35n {vdd} 55.75n {vdd} 55.85n 0 67.25n 0 67.35n {vdd} 80.75n {vdd} 80.85n 0 92.25n 0 92.35n {vdd} 105.75n {vdd} 105.85n 0)
RP2B P2BS P2B 50
VCKB CKBS 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 11.5n 0 11.6n {vdd} 24n {vdd} 24.1n 0 36.5n 0 36.6n {vdd} 49n {vdd} 49.1n 0 61.5n 0 61.6n {vdd} 74n {vdd} 74.1n 0 86.5n 0 86.6n {vdd} 99n {vdd} 99.1n 0)
RCKB CKBS CKB 50

* u set by the search from 1 ns, y1 to y3 at vcm
VUP UPS 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm-1.5*lsb})
RUP UPS INP 100
VUN UNS 0 pwl(0 {vcm} 1n {vcm} 1.1n {vcm+1.5*lsb})
RUN UNS INN 100
RY1P CMS Y1P 100
RY1N CMS Y1N 100
RY2P CMS Y2P 100
RY2N CMS Y2N 100
RY3P CMS Y3P 100
RY3N CMS Y3N 100

XF INP INN Y1P Y1N Y2P Y2N Y3P Y3N P1 P1B P2 P2B CKB VREFP VREFN
+ T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDD 0 hulmod_flash

* dac unit gates on slice 0
XLT LT T0 VDD 0 sg13g2_inv_1
XLB LB TB0 VDD 0 sg13g2_inv_1

* every slice lies above u, so every latch starts low
.ic v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0
.ic v(tb0)={vdd} v(tb1)={vdd} v(tb2)={vdd} v(tb3)={vdd} v(tb4)={vdd} v(tb5)={vdd} v(tb6)={vdd}

.control
set num_threads=1
save v(vdd) v(t0)
let ideal = -3*0.171429
let u = ideal
let step = 64m
let n = 0

while n < 10
  let vp = 0.6 + u/2
  let vn = 0.6 - u/2
  alter @vup[pwl] = [ 0 0.6 1n 0.6 1.1n $&vp ]
  alter @vun[pwl] = [ 0 0.6 1n 0.6 1.1n $&vn ]
  tran 10p 28.3n
  let half = v(vdd)[0]/2
  let qv = -1
  meas tran qv find v(t0) at=28.2n
  if qv < -0.5
    echo "no q reading"
    quit 1
  end
  if qv > half
    let u = u - step
  else
    let u = u + step
  end
  let step = step/2
  let n = n + 1
end

* the summer gain of one third refers u to the input pair gates
let offset_u = (u - ideal)*1000
let offset = offset_u/3
echo "offset_mv = $&offset"
echo "offset_u_mv = $&offset_u"
.endc

.end
