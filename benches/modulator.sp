hulmod whole modulator on transistors, DC input
.include $ROOT/cells/hulmod.spice
.include $ROOT/cells/hulmod_int1.spice
.include $ROOT/cells/hulmod_int2.spice
.include $ROOT/cells/hulmod_int3.spice
.include $ROOT/cells/hulmod_flash.spice

.param vin=0.3
.csparam vin={vin}

.include $ROOT/benches/modulator_fixture.inc

* input, VCM +- vin/2 behind 100 ohm per side
VINP inp_src 0 pwl(0 0 {ramp} {0.6+vin/2})
RINP inp_src INP 100
VINN inn_src 0 pwl(0 0 {ramp} {0.6-vin/2})
RINN inn_src INN 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(CODE0) v(CODE1) v(CODE2)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.y3p) v(xdut.y3n)
+ v(xdut.sump) v(xdut.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint3.sump) v(xdut.xint3.sumn)
+ v(vdd_src) v(refp_src) v(refn_src) v(vcm_src) v(vcmi_src) v(IBIAS)
+ i(VVDD) i(VREFP) i(VREFN) i(VVCM) i(VVCMI)
* steps are capped at 0.1 ns at the low supply, because at ss, 1.08 V, -40 C, vin = 0.3, steps of 0.15
* to 0.29 ns taken while a slice regenerated were followed by 'timestep too small' (0.25 ns still failed
* with the drawn first integrator); at 1.2 and 1.32 V the comparators regenerate faster, and the cap
* there cost 46 % more time for the same figures (design note on the whole-modulator bench)
if vdd_cs < 1.1
  tran 1n 4u 0 0.1n
else
  tran 1n 4u
end
rusage time
wrdata modulator.dat v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(CODE0) v(CODE1) v(CODE2)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.y3p) v(xdut.y3n)
+ v(xdut.sump) v(xdut.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint3.sump) v(xdut.xint3.sumn)
+ v(vdd_src) v(refp_src) v(refn_src) v(vcm_src) v(vcmi_src) v(IBIAS)
+ i(VVDD) i(VREFP) i(VREFN) i(VVCM) i(VVCMI)
echo "vin $&vin" > modulator.vin
.endc
.end
