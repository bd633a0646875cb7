* hulmod_int1 settling after a 0.4 V differential output step, from a supply ramp

.include $ROOT/cells/hulmod_int1.spice
.include $ROOT/cells/hulmod_int2.spice
.include $ROOT/cells/hulmod_flash.spice
* the next stage has floating plates that only the shunt gives an operating point
.option rshunt=1e12

* supply, bias and references, ramped from 0 V in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias pwl(0 0 100n 10u)
xld3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcms vcms 0 pwl(0 0 100n 0.6)
rcm vcms vcm 10
vcmis vcmis 0 pwl(0 0 100n 0.2)
rcmi vcmis vcmi 10
vrefns vrefns 0 pwl(0 0 100n 0.2)
rrefn vrefns vrefn 10

* input at the reference level while the banks rotate, then 0.4 V differential at a 0.3 V common mode
* so the bank 0 packet is about the in-loop net packet (+35 fC per side)
vips vips 0 pwl(0 0 100n 0.2 700n 0.2 705n 0.5)
rip vips inp 100
vins vins 0 pwl(0 0 100n 0.2 700n 0.2 705n 0.1)
rin vins inn 100

* phase shapes at unit amplitude, scaled by the supply below
* each bank samples in its own cycle of frames 1 to 6 and is released in the following PH2F
vtop0 ntop0 0 pulse(0 1 112n 100p 100p 13.4n 100n 6)
vtop0s utop0 ntop0 pulse(0 1 812n 100p 100p 1u 2u)
vtrk0 ntrk0 0 pulse(0 1 112.5n 100p 100p 12.9n 100n 6)
vtrk0s utrk0 ntrk0 pulse(0 1 812.5n 100p 100p 1u 2u)
vrel0 nrel0 0 pulse(0 1 113n 100p 100p 11.4n 100n 6)
vrel0s urel0 nrel0 pulse(0 1 813n 100p 100p 1u 2u)
vrlb0 nrlb0 0 pulse(0 1 113n 100p 100p 11.9n 100n 6)
vrlb0s urlb0 nrlb0 pulse(0 1 813n 100p 100p 1u 2u)
vtop1 utop1 0 pulse(0 1 137n 100p 100p 13.4n 100n 6)
vtrk1 utrk1 0 pulse(0 1 137.5n 100p 100p 12.9n 100n 6)
vrel1 urel1 0 pulse(0 1 138n 100p 100p 11.4n 100n 6)
vrlb1 urlb1 0 pulse(0 1 138n 100p 100p 11.9n 100n 6)
vtop2 utop2 0 pulse(0 1 162n 100p 100p 13.4n 100n 6)
vtrk2 utrk2 0 pulse(0 1 162.5n 100p 100p 12.9n 100n 6)
vrel2 urel2 0 pulse(0 1 163n 100p 100p 11.4n 100n 6)
vrlb2 urlb2 0 pulse(0 1 163n 100p 100p 11.9n 100n 6)
vtop3 utop3 0 pulse(0 1 187n 100p 100p 13.4n 100n 6)
vtrk3 utrk3 0 pulse(0 1 187.5n 100p 100p 12.9n 100n 6)
vrel3 urel3 0 pulse(0 1 188n 100p 100p 11.4n 100n 6)
vrlb3 urlb3 0 pulse(0 1 188n 100p 100p 11.9n 100n 6)

* cmfb refresh once per frame from the start, connect in PH1S and precharge in PH2S
vp1 up1s 0 pulse(0 1 0.5n 100p 100p 11.4n 100n)
vp2 up2s 0 pulse(0 1 13n 100p 100p 11.4n 100n)

* phase drivers
btop0 top0s 0 v = v(vdd)*(1 - v(utop0))
btrk0 trk0s 0 v = v(vdd)*(1 - v(utrk0))
btrkb0 trkb0s 0 v = v(vdd)*v(utrk0)
brel0 rel0s 0 v = v(vdd)*v(urel0)
brlb0 rlb0s 0 v = v(vdd)*v(urlb0)
btop1 top1s 0 v = v(vdd)*(1 - v(utop1))
btrk1 trk1s 0 v = v(vdd)*(1 - v(utrk1))
btrkb1 trkb1s 0 v = v(vdd)*v(utrk1)
brel1 rel1s 0 v = v(vdd)*v(urel1)
brlb1 rlb1s 0 v = v(vdd)*v(urlb1)
btop2 top2s 0 v = v(vdd)*(1 - v(utop2))
btrk2 trk2s 0 v = v(vdd)*(1 - v(utrk2))
btrkb2 trkb2s 0 v = v(vdd)*v(utrk2)
brel2 rel2s 0 v = v(vdd)*v(urel2)
brlb2 rlb2s 0 v = v(vdd)*v(urlb2)
btop3 top3s 0 v = v(vdd)*(1 - v(utop3))
btrk3 trk3s 0 v = v(vdd)*(1 - v(utrk3))
btrkb3 trkb3s 0 v = v(vdd)*v(utrk3)
brel3 rel3s 0 v = v(vdd)*v(urel3)
brlb3 rlb3s 0 v = v(vdd)*v(urlb3)
bp1 p1ss 0 v = v(vdd)*v(up1s)
bp1b p1sbs 0 v = v(vdd)*(1 - v(up1s))
bp2 p2ss 0 v = v(vdd)*v(up2s)
bp2b p2sbs 0 v = v(vdd)*(1 - v(up2s))
bch chops 0 v = v(vdd)
vchb chopbs 0 0

rtop0 top0s top0 50
rtrk0 trk0s trk0 50
rtrkb0 trkb0s trkb0 50
rrel0 rel0s rel0 50
rrlb0 rlb0s rlb0 50
rtop1 top1s top1 50
rtrk1 trk1s trk1 50
rtrkb1 trkb1s trkb1 50
rrel1 rel1s rel1 50
rrlb1 rlb1s rlb1 50
rtop2 top2s top2 50
rtrk2 trk2s trk2 50
rtrkb2 trkb2s trkb2 50
rrel2 rel2s rel2 50
rrlb2 rlb2s rlb2 50
rtop3 top3s top3 50
rtrk3 trk3s trk3 50
rtrkb3 trkb3s trkb3 50
rrel3 rel3s rel3 50
rrlb3 rlb3s rlb3 50
rp1 p1ss p1s 50
rp1b p1sbs p1sb 50
rp2 p2ss p2s 50
rp2b p2sbs p2sb 50
rch chops chop 50
rchb chopbs chopb 50

xint inp inn sump sumn outp outn vrefn vcmi vcm ibias ib2 ib3
+ trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3
+ top0 top1 top2 top3
+ rel0 rel1 rel2 rel3
+ rlb0 rlb1 rlb2 rlb3
+ chop chopb chop chopb p1s p1sb p2s p2sb 0 vdd 0 hulmod_int1

* next stage held in its sampling state, its comparators in reset
Vnext_hi next_hi_src 0 pwl(0 0 100n {vdd})
Rnext_hi next_hi_src next_hi 50
Rnext_lo next_lo 0 50
Vnext_refp next_refp_src 0 pwl(0 0 100n 1.0)
Rnext_refp next_refp_src next_refp 10
Vnext_refn next_refn_src 0 pwl(0 0 100n 0.2)
Rnext_refn next_refn_src next_refn 10
Xnext outp outn next_y2p next_y2n vcmi vcm ib2 next_hi next_lo next_hi next_lo next_lo next_hi 0 vdd vdd 0 hulmod_int2
Xnext_flash vcm vcm outp outn next_y2p next_y2n vcm vcm next_hi next_lo next_lo next_hi next_hi next_refp next_refn
+ nt0 nt1 nt2 nt3 nt4 nt5 nt6 ntb0 ntb1 ntb2 ntb3 ntb4 ntb5 ntb6 vdd 0 hulmod_flash

.control
set num_threads=1
save outp outn sump sumn
tran 20p 900n

* step of bank 0, released at 813 ns, final value taken before the next cmfb connect
let vd = v(outp) - v(outn)
meas tran v0 find vd at=812.9n
meas tran vf find vd at=899n
let step = vf - v0
let band = 5e-4*abs(step)
let inwindow = (1 + (899.01n - time)/abs(899.01n - time))/2
let err = abs(vd - vf)*inwindow
let tl = -1
meas tran tl when err=band cross=last
let settle_ns = (tl - 813n)/1n
if tl < 813n
  let settle_ns = 999
end

* common mode left by the start-up, and at the end
let vcmo = (v(outp) + v(outn))/2
meas tran cm_start find vcmo at=812.9n
meas tran cm_end find vcmo at=899n
meas tran sum_cm find v(sump) at=812.9n
let cm_start_mv = (cm_start - 0.6)/1m
let cm_end_mv = (cm_end - 0.6)/1m
echo "step = $&step"
echo "cm_start_mv = $&cm_start_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
