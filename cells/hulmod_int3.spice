.subckt hulmod_int3 INP INN OUTP OUTN VCMI VCM IBIAS P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS

* ota, sump drives the input that pulls outp down
Xota SUMN SUMP OUTP OUTN P1 P1B P2 P2B VCM IBIAS VDD VSS hulmod_ota2

* sampling and integrating capacitors with their switches
Xsc INP INN SUMP SUMN OUTP OUTN VCMI VCM P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS hulmod_int3_sc
.ends hulmod_int3
