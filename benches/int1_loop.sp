int1_loop: delivered packets of hulmod_int1 in every cycle of a frame
.include $ROOT/cells/hulmod_int1.spice
.include $ROOT/cells/hulmod_int2.spice
.include $ROOT/cells/hulmod_flash.spice
.include $ROOT/benches/int1_loop_stimulus.inc

* the configuration's reltol of 1e-3 moved every fraction by under 0.03 % against 1e-4, at a third of
* the time (design note on the extracted first integrator)
.option rshunt=1e12
.param period=25n
.param ramp=100n

* supply and references, each ramped with VDD from 0 V in 100 ns
* the supply is taken straight from its source, because behind 0.5 ohm the ramp stopped at 59 ns
* with 'timestep too small' on VDD once the leaf was extracted
VVDD vdd_src 0 pwl(0 0 {ramp} {vdd})
VVDDL vdd_src VDD 0
VREFP refp_src 0 pwl(0 0 {ramp} 1.0)
RREFP refp_src VREFP 10
VREFN refn_src 0 pwl(0 0 {ramp} 0.2)
RREFN refn_src VREFN 10
VVCM vcm_src 0 pwl(0 0 {ramp} 0.6)
RVCM vcm_src VCM 10
VVCMI vcmi_src 0 pwl(0 0 {ramp} 0.2)
RVCMI vcmi_src VCMI 10
IBIAS 0 IBIAS pwl(0 0 {ramp} 10u)

* input from the tables, 100 ohm per side
RINP inp_src INP 100
RINN inn_src INN 100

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

* bank selection and chopper as the sequencer drives them, from cycle 9, set at the CLK rise
VUS0 us0 0 pulse(0 1 {8*period+6.25n} 80p 80p 24.92n {4*period})
VUS1 us1 0 pulse(0 1 {9*period+6.25n} 80p 80p 24.92n {4*period})
VUS2 us2 0 pulse(0 1 {10*period+6.25n} 80p 80p 24.92n {4*period})
VUS3 us3 0 pulse(0 1 {11*period+6.25n} 80p 80p 24.92n {4*period})
VUCH uch 0 pulse(0 1 {9*period+6.25n} 80p 80p 24.92n {2*period})
BSEL0 SEL0 0 v=v(us0)*v(vdd_src)
BSEL1 SEL1 0 v=v(us1)*v(vdd_src)
BSEL2 SEL2 0 v=v(us2)*v(vdd_src)
BSEL3 SEL3 0 v=v(us3)*v(vdd_src)
BCHOP CHOP 0 v=v(uch)*v(vdd_src)

* latched code from the table, thermometer and complement
BT0 t0_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-0.5)))
BT1 t1_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-1.5)))
BT2 t2_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-2.5)))
BT3 t3_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-3.5)))
BT4 t4_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-4.5)))
BT5 t5_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-5.5)))
BT6 t6_src 0 v=v(vdd_src)*(0.5+0.5*tanh(20*(v(code)-6.5)))
BTB0 tb0_src 0 v=v(vdd_src)-v(t0_src)
BTB1 tb1_src 0 v=v(vdd_src)-v(t1_src)
BTB2 tb2_src 0 v=v(vdd_src)-v(t2_src)
BTB3 tb3_src 0 v=v(vdd_src)-v(t3_src)
BTB4 tb4_src 0 v=v(vdd_src)-v(t4_src)
BTB5 tb5_src 0 v=v(vdd_src)-v(t5_src)
BTB6 tb6_src 0 v=v(vdd_src)-v(t6_src)
RT0 t0_src T0 50
RT1 t1_src T1 50
RT2 t2_src T2 50
RT3 t3_src T3 50
RT4 t4_src T4 50
RT5 t5_src T5 50
RT6 t6_src T6 50
RTB0 tb0_src TB0 50
RTB1 tb1_src TB1 50
RTB2 tb2_src TB2 50
RTB3 tb3_src TB3 50
RTB4 tb4_src TB4 50
RTB5 tb5_src TB5 50
RTB6 tb6_src TB6 50

* phase drivers, first integrator and dac
XDRV PH1F PH1FD PH2F PH2FD PH1S PH2S CLK SEL0 SEL1 SEL2 SEL3 CHOP
+ P1 P1B P1D P1DB P2 P2B P2DB P1S P1SB P2S P2SB CKB CH CHB CHM CHMB DP2 DCKB CLR CLRB
+ TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3
+ REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 VDD 0 hulmod_drivers
XINT1 INP INN SUMP SUMN Y1P Y1N VREFN VCMI VCM IBIAS IB2 IB3
+ TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3
+ REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 CH CHB CHM CHMB P1S P1SB P2S P2SB CLR VDD 0 hulmod_int1
XDAC T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 P1 P2 DP2 DCKB SUMP SUMN
+ VREFP VREFN VCMI VDD 0 hulmod_dac

* next stage, int2 and the seven summers, with y3 held at VCM
XINT2 Y1P Y1N Y2P Y2N VCMI VCM IB2 P1 P1B P1D P1DB P2 P2B CLR CLRB VDD 0 hulmod_int2
XLD3 IB3 IB3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFLASH INP INN Y1P Y1N Y2P Y2N VCM VCM P1 P1B P2 P2B CKB VREFP VREFN
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FTB0 FTB1 FTB2 FTB3 FTB4 FTB5 FTB6 VDD 0 hulmod_flash

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp_src) v(inn_src) v(code) v(Y1P) v(Y1N) v(vdd_src)
tran 0.5n 2.425u
rusage time
wrdata int1_loop.dat v(inp_src) v(inn_src) v(code) v(Y1P) v(Y1N) v(vdd_src)
.endc
.end
