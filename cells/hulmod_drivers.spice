.subckt hulmod_drivers PH1F PH1FD PH2F PH2FD PH1S PH2S CLK SEL0 SEL1 SEL2 SEL3 CHOP
+ P1 P1B P1D P1DB P2 P2B P2DB P1S P1SB P2S P2SB CKB CH CHB CHM CHMB DP2 DCKB CLR CLRB
+ TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3 TOP0 TOP1 TOP2 TOP3
+ REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 VDD VSS

* phase buffers, each true output one inverter after its complement
XI1B P1B PH1F VDD VSS sg13g2_inv_8
XI1T P1 P1B VDD VSS sg13g2_inv_8
XI1DB P1DB PH1FD VDD VSS sg13g2_inv_4
XI1DT P1D P1DB VDD VSS sg13g2_inv_4
XI2B P2B PH2F VDD VSS sg13g2_inv_8
XI2T P2 P2B VDD VSS sg13g2_inv_8
XI2DB P2DB PH2FD VDD VSS sg13g2_inv_8
* while no bank is selected (reset) P1S and P2S are both high, so OTA1's CMFB is held in its reset
* state: outputs on VCM, VCTL on the IBIAS level, sense capacitors charged to their difference
XI1SB P1SB PH1S IDLE VDD VSS sg13g2_nor2_2
XI1ST P1S P1SB VDD VSS sg13g2_inv_2
XI2SB P2SB PH2S IDLE VDD VSS sg13g2_nor2_2
XI2ST P2S P2SB VDD VSS sg13g2_inv_2
XICB CKB CLK VDD VSS sg13g2_inv_8
XCP1 P1 VSS cparasitic c=20f $ phase tree to int2, int3, flash and dac
XCP1B P1B VSS cparasitic c=15f
XCP2 P2 VSS cparasitic c=20f
XCP2B P2B VSS cparasitic c=15f
XCCKB CKB VSS cparasitic c=20f $ clock tree to seven comparators and the dac

* sequencer outputs
XSB0 SELB0 SEL0 VDD VSS sg13g2_inv_2
XST0 SELT0 SELB0 VDD VSS sg13g2_inv_2
XSB1 SELB1 SEL1 VDD VSS sg13g2_inv_2
XST1 SELT1 SELB1 VDD VSS sg13g2_inv_2
XSB2 SELB2 SEL2 VDD VSS sg13g2_inv_2
XST2 SELT2 SELB2 VDD VSS sg13g2_inv_2
XSB3 SELB3 SEL3 VDD VSS sg13g2_inv_2
XST3 SELT3 SELB3 VDD VSS sg13g2_inv_2

* chopper phases, one pair that never overlaps and one that always does
* the input chopper breaks before it makes so that the summing nodes are never shorted, while the
* choppers in the current paths make before they break so that no folding or source current is cut off
XCHI CHI CHOP VDD VSS sg13g2_inv_1
XCHT CHT CHI VDD VSS sg13g2_inv_1
XCHD1 CHD1 CHT VDD VSS sg13g2_inv_1
XCHD CHD CHD1 VDD VSS sg13g2_inv_1
XCHN CH CHT CHD VDD VSS sg13g2_and2_1
XCHNB CHB CHT CHD VDD VSS sg13g2_nor2_1
XCHM CHM CHT CHD VDD VSS sg13g2_or2_1
XCHMB CHMB CHT CHD VDD VSS sg13g2_nand2_1

* no bank selected (reset)
* the banks then track in PH1F alone and the DAC rails stay on VREFN, because a DAC packet with no
* bank charge against it lifts the summing nodes out of the OTA1 input range; the DAC top plates keep
* moving between VCMI and the summing nodes, which holds the summing nodes near VCMI
XIDLE IDLE SELT0 SELT1 SELT2 SELT3 VDD VSS sg13g2_nor4_1
XANY ANY IDLE VDD VSS sg13g2_inv_1
* clear of the second and third integrators while no bank is selected
XCLB CLRB IDLE VDD VSS sg13g2_inv_1
XCLT CLR CLRB VDD VSS sg13g2_inv_1
XDP2 DP2 P2B IDLE VDD VSS sg13g2_nor2_1
XDCK DCKB CLK IDLE VDD VSS sg13g2_nor2_1

* bank gating, so that every bank samples on the PH1F edge itself
* TRK = PH1FD or (not SEL and not IDLE), TOP = PH1F or not SEL, REL = PH2F and SEL, RLB = PH2FD and SEL
XK0 KEEP0 SELB0 ANY VDD VSS sg13g2_nand2_1
XT0 TRK0 P1DB KEEP0 VDD VSS sg13g2_nand2_2
XTB0 TRKB0 TRK0 VDD VSS sg13g2_inv_2
XP0 TOP0 P1B SELT0 VDD VSS sg13g2_nand2_1
XR0 REL0 P2B SELB0 VDD VSS sg13g2_nor2_1
XL0 RLB0 P2DB SELB0 VDD VSS sg13g2_nor2_1
XK1 KEEP1 SELB1 ANY VDD VSS sg13g2_nand2_1
XT1 TRK1 P1DB KEEP1 VDD VSS sg13g2_nand2_2
XTB1 TRKB1 TRK1 VDD VSS sg13g2_inv_2
XP1 TOP1 P1B SELT1 VDD VSS sg13g2_nand2_1
XR1 REL1 P2B SELB1 VDD VSS sg13g2_nor2_1
XL1 RLB1 P2DB SELB1 VDD VSS sg13g2_nor2_1
XK2 KEEP2 SELB2 ANY VDD VSS sg13g2_nand2_1
XT2 TRK2 P1DB KEEP2 VDD VSS sg13g2_nand2_2
XTB2 TRKB2 TRK2 VDD VSS sg13g2_inv_2
XP2 TOP2 P1B SELT2 VDD VSS sg13g2_nand2_1
XR2 REL2 P2B SELB2 VDD VSS sg13g2_nor2_1
XL2 RLB2 P2DB SELB2 VDD VSS sg13g2_nor2_1
XK3 KEEP3 SELB3 ANY VDD VSS sg13g2_nand2_1
XT3 TRK3 P1DB KEEP3 VDD VSS sg13g2_nand2_2
XTB3 TRKB3 TRK3 VDD VSS sg13g2_inv_2
XP3 TOP3 P1B SELT3 VDD VSS sg13g2_nand2_1
XR3 REL3 P2B SELB3 VDD VSS sg13g2_nor2_1
XL3 RLB3 P2DB SELB3 VDD VSS sg13g2_nor2_1
.ends hulmod_drivers
