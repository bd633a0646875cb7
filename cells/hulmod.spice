.subckt hulmod VDD VSS IBIAS VREFP VREFN VCM VCMI INP INN PH1F PH1FD PH2F PH2FD PH1S PH2S CLK RST_N
+ CODE0 CODE1 CODE2 FRAME T0 T1 T2 T3 T4 T5 T6

* phases and bank gating
XDRV PH1F PH1FD PH2F PH2FD PH1S PH2S CLK SEL0 SEL1 SEL2 SEL3 CHOP
+ P1 P1B P1D P1DB P2 P2B P2DB P1S P1SB P2S P2SB CKB CH CHB CHM CHMB DP2 DCKB CLR CLRB
+ TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3
+ REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 VDD VSS hulmod_drivers

* loop filter
XINT1 INP INN SUMP SUMN Y1P Y1N VREFN VCMI VCM IBIAS IB2 IB3
+ TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3
+ REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 CH CHB CHM CHMB P1S P1SB P2S P2SB CLR VDD VSS hulmod_int1
XINT2 Y1P Y1N Y2P Y2N VCMI VCM IB2 P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS hulmod_int2
XINT3 Y2P Y2N Y3P Y3N VCMI VCM IB3 P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS hulmod_int3
XCY1P Y1P VSS cparasitic c=10f $ y1 runs to int2 and seven summers
XCY1N Y1N VSS cparasitic c=10f
XCY2P Y2P VSS cparasitic c=8f
XCY2N Y2N VSS cparasitic c=8f
XCY3P Y3P VSS cparasitic c=6f
XCY3N Y3N VSS cparasitic c=6f

* quantizer and feedback
XFLASH INP INN Y1P Y1N Y2P Y2N Y3P Y3N P1 P1B P2 P2B CKB VREFP VREFN
+ T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDD VSS hulmod_flash
XDAC T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 P1 P2 DP2 DCKB SUMP SUMN
+ VREFP VREFN VCMI VDD VSS hulmod_dac

* sequencer, compiled from rtl/hulmod_seq.sv into d_cosim
* bridge and register delays are set here because every XSPICE default is 1 ns
ASQI [CLK RST_N PH1S T6 T5 T4 T3 T2 T1 T0] [DCLK DRST DPH1S DT6 DT5 DT4 DT3 DT2 DT1 DT0] seqin
ASEQ [DCLK DRST DPH1S DT6 DT5 DT4 DT3 DT2 DT1 DT0] [DSEL3 DSEL2 DSEL1 DSEL0 DCHOP DCODE2 DCODE1 DCODE0 DFRAME] seqcore
ASQO [DSEL3 DSEL2 DSEL1 DSEL0 DCHOP DCODE2 DCODE1 DCODE0 DFRAME] [SEL3 SEL2 SEL1 SEL0 CHOP CODE2 CODE1 CODE0 FRAME] seqout
.model seqin adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p
.model seqcore d_cosim simulation="$ROOT/build/cosim/hulmod_seq_cosim.so" delay=120p
.model seqout dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=80p t_fall=80p
.ends hulmod
