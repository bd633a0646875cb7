Tracking distortion of the first-integrator banks, four banks rotating on a -6 dBFS sine

.param period=25n
.param ramp=100n
.param reset=8
.param settle=12
.param samples=420
.param periods=1
.param fin={periods/(samples*period)}
.param stop={(reset + settle + samples)*period}
.csparam reset={reset}
.csparam settle={settle}
.csparam samples={samples}
.csparam periods={periods}
.csparam stop={stop}

* supply and references, ramped from 0 V in 100 ns
VVDD vdd_src 0 pwl(0 0 {ramp} {vdd})
RVDD vdd_src VDD 0.5
VREFN refn_src 0 pwl(0 0 {ramp} 0.2)
RREFN refn_src VREFN 10
VVCM vcm_src 0 pwl(0 0 {ramp} 0.6)
RVCM vcm_src VCM 10
VVCMI vcmi_src 0 pwl(0 0 {ramp} 0.2)
RVCMI vcmi_src VCMI 10

* the amplifier is left out, so its summing nodes, outputs, CMFB control and bias are held here
VSUMP SUMP 0 pwl(0 0 {ramp} 0.2)
VSUMN SUMN 0 pwl(0 0 {ramp} 0.2)
VOUTP OUTP 0 pwl(0 0 {ramp} 0.6)
VOUTN OUTN 0 pwl(0 0 {ramp} 0.6)
VVCTL VCTL 0 pwl(0 0 {ramp} 0.4)
VIBIAS IBIAS 0 pwl(0 0 {ramp} 0.5)

* input, 0.3 V peak differential around 0.6 V behind 100 ohm per side
VINP inp_src 0 sin(0.6 0.15 {fin})
RINP inp_src INP 100
VINN inn_src 0 sin(0.6 -0.15 {fin})
RINN inn_src INN 100

* phases as unit pulses scaled by the supply ramp, 100 ps edges, 50 ohm each
VU1 u1 0 pulse(0 1 0.5n 100p 100p 11.4n {period})
VU1D u1d 0 pulse(0 1 0.5n 100p 100p 11.9n {period})
VU2 u2 0 pulse(0 1 13n 100p 100p 11.4n {period})
VU2D u2d 0 pulse(0 1 13n 100p 100p 11.9n {period})
VUK uk 0 pulse(0 1 6.25n 100p 100p 12.4n {period})
BPH1F ph1f_src 0 v=v(u1)*v(vdd_src)
BPH1FD ph1fd_src 0 v=v(u1d)*v(vdd_src)
BPH2F ph2f_src 0 v=v(u2)*v(vdd_src)
BPH2FD ph2fd_src 0 v=v(u2d)*v(vdd_src)
BCLK clk_src 0 v=v(uk)*v(vdd_src)
RPH1F ph1f_src PH1F 50
RPH1FD ph1fd_src PH1FD 50
RPH2F ph2f_src PH2F 50
RPH2FD ph2fd_src PH2FD 50
RCLK clk_src CLK 50

* common-mode refresh held in its precharge state, chopper at rest
BPH2S ph2s_src 0 v=v(vdd_src)
RPH1S 0 PH1S 50
RPH2S ph2s_src PH2S 50
RCHOP 0 CHOP 50

* bank select, none in reset, then one-hot from bank 0, changing at the CLK rise
* each edge is centred on the rise so that the selects cross at half supply
VS0 s0 0 pulse(0 1 {reset*period + 6.2n} 100p 100p {period - 100p} {4*period})
VS1 s1 0 pulse(0 1 {(reset + 1)*period + 6.2n} 100p 100p {period - 100p} {4*period})
VS2 s2 0 pulse(0 1 {(reset + 2)*period + 6.2n} 100p 100p {period - 100p} {4*period})
VS3 s3 0 pulse(0 1 {(reset + 3)*period + 6.2n} 100p 100p {period - 100p} {4*period})
BSEL0 sel0_src 0 v=v(s0)*v(vdd_src)
BSEL1 sel1_src 0 v=v(s1)*v(vdd_src)
BSEL2 sel2_src 0 v=v(s2)*v(vdd_src)
BSEL3 sel3_src 0 v=v(s3)*v(vdd_src)
RSEL0 sel0_src SEL0 50
RSEL1 sel1_src SEL1 50
RSEL2 sel2_src SEL2 50
RSEL3 sel3_src SEL3 50

XDRV PH1F PH1FD PH2F PH2FD PH1S PH2S CLK SEL0 SEL1 SEL2 SEL3 CHOP
+ P1 P1B P1D P1DB P2 P2B P2DB P1S P1SB P2S P2SB CKB CH CHB CHM CHMB DP2 DCKB CLR CLRB
+ TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3
+ REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 VDD 0 hulmod_drivers

XSC INP INN SUMP SUMN OUTP OUTN VCTL VREFN VCMI VCM IBIAS TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3
+ TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 P1S P1SB P2S P2SB VDD 0 hulmod_int1_sc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(xsc.t0p) v(xsc.b0p) v(xsc.t0n) v(xsc.b0n) v(xsc.t1p) v(xsc.b1p) v(xsc.t1n) v(xsc.b1n)
+ v(xsc.t2p) v(xsc.b2p) v(xsc.t2n) v(xsc.b2n) v(xsc.t3p) v(xsc.b3p) v(xsc.t3n) v(xsc.b3n)
+ v(xsc.g0p) v(xsc.ch0p) v(xsc.cl0p) v(xsc.k0p) v(xsc.x0p) v(inp) v(vdd) v(trk0) v(trkb0) v(top0) v(rel0) v(rlb0)
tran 1n $&stop
rusage time
let bank0 = v(xsc.t0p) - v(xsc.b0p) - v(xsc.t0n) + v(xsc.b0n)
let bank1 = v(xsc.t1p) - v(xsc.b1p) - v(xsc.t1n) + v(xsc.b1n)
let bank2 = v(xsc.t2p) - v(xsc.b2p) - v(xsc.t2n) + v(xsc.b2n)
let bank3 = v(xsc.t3p) - v(xsc.b3p) - v(xsc.t3n) + v(xsc.b3n)
wrdata tracking.dat bank0 bank1 bank2 bank3
wrdata tracking_probe.dat v(xsc.g0p) v(xsc.ch0p) v(xsc.cl0p) v(xsc.k0p) v(xsc.x0p) v(xsc.b0p) v(xsc.t0p) v(inp) v(vdd) v(trk0) v(trkb0) v(top0) v(rel0) v(rlb0)
echo "reset $&reset settle $&settle samples $&samples periods $&periods" > tracking.record
.endc
.end
