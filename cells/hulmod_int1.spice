.subckt hulmod_int1 INP INN SUMP SUMN OUTP OUTN VREFN VCMI VCM IBIAS IB2 IB3 TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 CHOP CHOPB CHM CHMB P1S P1SB P2S P2SB CLR VDD VSS

* amplifier core, summing node P drives the inverting input
XOTA SUMN SUMP OUTP OUTN VCTL CHOP CHOPB CHM CHMB IBIAS IB2 IB3 CLR VCMI VDD VSS hulmod_ota1

* banks, integrating capacitors, switches and the common-mode feedback network
XSC INP INN SUMP SUMN OUTP OUTN VCTL VREFN VCMI VCM IBIAS TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3
+ TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 P1S P1SB P2S P2SB VDD VSS hulmod_int1_sc
.ends hulmod_int1
