* hulmod_int1 settling after a 0.4 V differential output step

.include $ROOT/cells/hulmod_int1.spice

* supplies, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xld2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcms vcms 0 0.6
rcm vcms vcm 10
vcmis vcmis 0 0.2
rcmi vcmis vcmi 10
vrefns vrefns 0 0.2
rrefn vrefns vrefn 10

* input, common mode 0.3 V so the bank packet is about the in-loop net packet (+35 fC per side)
vips vips 0 0.5
rip vips inp 100
vins vins 0 0.1
rin vins inn 100

* static levels
vhi hi 0 {vdd}
vlo lo 0 0
vch chops 0 {vdd}
rch chops chop 50
vchb chopbs 0 0
rchb chopbs chopb 50

* bank 0 samples at 420 ns (top plate first) and is released at 421 ns for 100 ns
vtop0 top0s 0 pulse({vdd} 0 420n 100p 100p 1u 2u)
rtop0 top0s top0 50
vtrk0 trk0s 0 pulse({vdd} 0 420.5n 100p 100p 1u 2u)
rtrk0 trk0s trk0 50
vtrkb0 trkb0s 0 pulse(0 {vdd} 420.5n 100p 100p 1u 2u)
rtrkb0 trkb0s trkb0 50
vrel0 rel0s 0 pulse(0 {vdd} 421n 100p 100p 100n 2u)
rrel0 rel0s rel0 50
vrlb0 rlb0s 0 pulse(0 {vdd} 421n 100p 100p 100.5n 2u)
rrlb0 rlb0s rlb0 50

* bank 3 ties the summing nodes to vcmi until 5 ns
vrel3 rel3s 0 pulse({vdd} 0 5n 100p 100p 1u 2u)
rrel3 rel3s rel3 50

* both cmfb phases are high for the first 5 ns, which sets the control node and the sense capacitors near their
* switched-capacitor equilibrium, then sixteen refresh cycles at the master rate settle the output common mode
vp2i p2si 0 pulse({vdd} 0 5n 100p 100p 1u 2u)
vp2 p2ss p2si pulse(0 {vdd} 25.5n 100p 100p 11.5n 25n 16)
rp2 p2ss p2s 50
vp2bi p2sbi 0 pulse({-vdd} 0 5n 100p 100p 1u 2u)
vp2b p2sbs p2sbi pulse({vdd} 0 25.5n 100p 100p 11.5n 25n 16)
rp2b p2sbs p2sb 50
vp1i p1si 0 pulse({vdd} 0 5n 100p 100p 1u 2u)
vp1 p1ss p1si pulse(0 {vdd} 13n 100p 100p 11.5n 25n 16)
rp1 p1ss p1s 50
vp1bi p1sbi 0 pulse({-vdd} 0 5n 100p 100p 1u 2u)
vp1b p1sbs p1sbi pulse({vdd} 0 13n 100p 100p 11.5n 25n 16)
rp1b p1sbs p1sb 50

xint inp inn sump sumn outp outn vrefn vcmi vcm ibias ib2 ib3
+ trk0 hi hi hi trkb0 lo lo lo
+ top0 hi hi hi
+ rel0 lo lo rel3
+ rlb0 lo lo lo
+ chop chopb p1s p1sb p2s p2sb vdd 0 hulmod_int1

* next stage, int2 sampling capacitor and seven summer capacitors per side
xs0p outp vcmi cap_cmim w=9.6u l=9.6u
xs0n outn vcmi cap_cmim w=9.6u l=9.6u
xs1p outp 0 cap_cmim w=3.5u l=3.5u
xs2p outp 0 cap_cmim w=3.5u l=3.5u
xs3p outp 0 cap_cmim w=3.5u l=3.5u
xs4p outp 0 cap_cmim w=3.5u l=3.5u
xs5p outp 0 cap_cmim w=3.5u l=3.5u
xs6p outp 0 cap_cmim w=3.5u l=3.5u
xs7p outp 0 cap_cmim w=3.5u l=3.5u
xs1n outn 0 cap_cmim w=3.5u l=3.5u
xs2n outn 0 cap_cmim w=3.5u l=3.5u
xs3n outn 0 cap_cmim w=3.5u l=3.5u
xs4n outn 0 cap_cmim w=3.5u l=3.5u
xs5n outn 0 cap_cmim w=3.5u l=3.5u
xs6n outn 0 cap_cmim w=3.5u l=3.5u
xs7n outn 0 cap_cmim w=3.5u l=3.5u

.control
set num_threads=1
save outp outn sump sumn
tran 20p 525n
let vd = v(outp) - v(outn)
meas tran v0 find vd at=420n
meas tran vf find vd at=520n
let step = vf - v0
let band = 5e-4*abs(step)
let inwindow = (1 + (520.01n - time)/abs(520.01n - time))/2
let err = abs(vd - vf)*inwindow
let tl = -1
meas tran tl when err=band cross=last
let settle_ns = (tl - 421n)/1n
if tl < 421n
  let settle_ns = 999
end
let vcmo = (v(outp) + v(outn))/2
meas tran cm_out find vcmo at=520n
echo "step = $&step"
echo "settle_ns = $&settle_ns"
.endc
.end
