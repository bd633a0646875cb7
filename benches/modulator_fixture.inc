* supplies, references, bias, phases, reset and the modulator of the whole-modulator benches
* (benches/modulator.sp, benches/validation.sp); each bench drives INP and INN itself
.param period=25n
.param ramp=100n
* XSPICE parts would cut trtol to 1 and more than double the run time
* a 1 Tohm shunt on every node keeps the supply ramp from stalling on floating capacitor islands
.option xtrtol=7 rshunt=1e12
* the supply for the benches' control blocks, which cap the step at the low supply
.csparam vdd_cs={vdd}

* supply and references, each ramped with VDD from 0 V in 100 ns
VVDD vdd_src 0 pwl(0 0 {ramp} {vdd})
RVDD vdd_src VDD 0.5
VREFP refp_src 0 pwl(0 0 {ramp} 1.0)
RREFP refp_src VREFP 10
VREFN refn_src 0 pwl(0 0 {ramp} 0.2)
RREFN refn_src VREFN 10
VVCM vcm_src 0 pwl(0 0 {ramp} 0.6)
RVCM vcm_src VCM 10
VVCMI vcmi_src 0 pwl(0 0 {ramp} 0.2)
RVCMI vcmi_src VCMI 10
IBIAS 0 IBIAS pwl(0 0 {ramp} 10u)

* phases as unit pulses scaled by the supply ramp, 100 ps edges, 50 ohm each
VU1 u1 0 pulse(0 1 0.5n 100p 100p 11.4n {period})
VU1D u1d 0 pulse(0 1 0.5n 100p 100p 11.9n {period})
VU2 u2 0 pulse(0 1 13n 100p 100p 11.4n {period})
VU2D u2d 0 pulse(0 1 13n 100p 100p 11.9n {period})
VUK uk 0 pulse(0 1 6.25n 100p 100p 12.4n {period})
VU1S u1s 0 pulse(0 1 0.5n 100p 100p 11.4n {4*period})
VU2S u2s 0 pulse(0 1 13n 100p 100p 11.4n {4*period})
BPH1F ph1f_src 0 v=v(u1)*v(vdd_src)
BPH1FD ph1fd_src 0 v=v(u1d)*v(vdd_src)
BPH2F ph2f_src 0 v=v(u2)*v(vdd_src)
BPH2FD ph2fd_src 0 v=v(u2d)*v(vdd_src)
BCLK clk_src 0 v=v(uk)*v(vdd_src)
BPH1S ph1s_src 0 v=v(u1s)*v(vdd_src)
BPH2S ph2s_src 0 v=v(u2s)*v(vdd_src)
RPH1F ph1f_src PH1F 50
RPH1FD ph1fd_src PH1FD 50
RPH2F ph2f_src PH2F 50
RPH2FD ph2fd_src PH2FD 50
RCLK clk_src CLK 50
RPH1S ph1s_src PH1S 50
RPH2S ph2s_src PH2S 50

* reset low for the first 8 master cycles
VRST rst_src 0 pwl(0 0 {8*period} 0 {8*period+100p} {vdd})
RRST rst_src RST_N 50

XDUT VDD 0 IBIAS VREFP VREFN VCM VCMI INP INN PH1F PH1FD PH2F PH2FD PH1S PH2S CLK RST_N
+ CODE0 CODE1 CODE2 FRAME T0 T1 T2 T3 T4 T5 T6 hulmod
