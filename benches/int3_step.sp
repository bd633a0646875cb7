third integrator 0.4 V output step
.include $ROOT/cells/hulmod_int3.spice
.include $ROOT/cells/hulmod_flash.spice
* the next stage has floating plates that only the shunt gives an operating point
.option rshunt=1e12

* supply, references and bias
Vsupply vdd 0 {vdd}
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vcmi vcmi_src 0 0.2
Rcmi vcmi_src vcmi 10
Ibias vdd ibias 10u

* every phase starts high, which resets the summing nodes to vcmi, the outputs to vcm and the cmfb node to its replica level
* then sixteen ordinary cycles, one sample and a 40 ns integrating window
Vp1 p1_mid 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.4n 25n 17)
Vp1_reset p1_src p1_mid pulse({vdd} 0 0 0.1n 0.1n 1 2 1)
Rp1 p1_src p1 50
Vp1b p1b_mid 0 pulse({vdd} 0 0.5n 0.1n 0.1n 11.4n 25n 17)
Vp1b_reset p1b_src p1b_mid pulse({-vdd} 0 0 0.1n 0.1n 1 2 1)
Rp1b p1b_src p1b 50
Vp1d p1d_mid 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.9n 25n 17)
Vp1d_reset p1d_src p1d_mid pulse({vdd} 0 0 0.1n 0.1n 1 2 1)
Rp1d p1d_src p1d 50
Vp1db p1db_mid 0 pulse({vdd} 0 0.5n 0.1n 0.1n 11.9n 25n 17)
Vp1db_reset p1db_src p1db_mid pulse({-vdd} 0 0 0.1n 0.1n 1 2 1)
Rp1db p1db_src p1db 50
Vp2 p2_mid 0 pulse(0 {vdd} 13n 0.1n 0.1n 11.4n 25n 16)
Vp2_long p2_long p2_mid pulse(0 {vdd} 413n 0.1n 0.1n 39.9n 100n 1)
Vp2_reset p2_src p2_long pulse({vdd} 0 0 0.1n 0.1n 1 2 1)
Rp2 p2_src p2 50
Vp2b p2b_mid 0 pulse({vdd} 0 13n 0.1n 0.1n 11.4n 25n 16)
Vp2b_long p2b_long p2b_mid pulse(0 {-vdd} 413n 0.1n 0.1n 39.9n 100n 1)
Vp2b_reset p2b_src p2b_long pulse({-vdd} 0 0 0.1n 0.1n 1 2 1)
Rp2b p2b_src p2b 50

* differential input for c3 x 1.6 V = 0.4 V, applied before the last sample
* a 0.4 V step needs the inputs 0.2 V beyond either rail, so they return to 0.6 V once the tracking gates are open
* to keep the off gates from leaking the sample away in the window
Vinp inp_src 0 pulse(0.6 1.4 390n 0.1n 0.1n 22.6n 2u 1)
Rinp inp_src inp 100
Vinn inn_src 0 pulse(0.6 -0.2 390n 0.1n 0.1n 22.6n 2u 1)
Rinn inn_src inn 100

Xdut inp inn outp outn vcmi vcm ibias p1 p1b p1d p1db p2 p2b 0 vdd vdd 0 hulmod_int3

* next stage held in its sampling state, its comparators in reset
Vnext_hi next_hi_src 0 {vdd}
Rnext_hi next_hi_src next_hi 50
Rnext_lo next_lo 0 50
Vnext_refp next_refp_src 0 1.0
Rnext_refp next_refp_src next_refp 10
Vnext_refn next_refn_src 0 0.2
Rnext_refn next_refn_src next_refn 10
Xnext_flash vcm vcm vcm vcm vcm vcm outp outn next_hi next_lo next_lo next_hi next_hi next_refp next_refn
+ nt0 nt1 nt2 nt3 nt4 nt5 nt6 ntb0 ntb1 ntb2 ntb3 ntb4 ntb5 ntb6 vdd 0 hulmod_flash

.control
set num_threads=1
save v(outp) v(outn)
tran 20p 452.9n

* settling from the window rise to the last entry into the 0.5 % band
let vout = v(outp) - v(outn)
meas tran vstart find vout at=412.9n
meas tran vfinal find vout at=452.8n
let band = 0.005 * abs(vfinal - vstart)
let error = abs(vout - vfinal)
let tsettle = 0
meas tran tsettle when error=band fall=last
if tsettle > 413n
  let settle_ns = (tsettle - 413n) * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "error: settling measure failed"
end
let step_v = vfinal - vstart
let cm_mv = 1000 * (0.5 * (v(outp)[length(vout) - 1] + v(outn)[length(vout) - 1]) - 0.6)
* integrator gain delivered within the 11.4 ns of PH2F, for the model
meas tran vph2f find vout at=424.4n
let ph2f_gain = (vph2f - vstart) / 1.6
echo "step_v = $&step_v"
echo "ph2f_gain = $&ph2f_gain"
echo "cm_error_mv = $&cm_mv"
.endc
.end
