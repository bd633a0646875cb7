# hulmod_drivers

The phase drivers are kit standard cells (sg13g2_inv, nand2 and nor2) taken from the kit's SPICE.
Each bench phase drives an inverter whose output is the complement, and a second inverter gives the
true phase, so a transmission gate's two gates switch about one inverter delay apart. The SEL and
CHOP outputs of the sequencer arrive through XSPICE bridges and pass the same two inverters before
any switch sees them.

| output | function | load |
|---|---|---|
| TRKk, TRKBk | PH1FD or not SELk, and its complement | bank input gates |
| TOPk | PH1F or not SELk | bank top plate to VCMI |
| RELk | PH2F and SELk | bank top plate to the summing node |
| RLBk | PH2FD and SELk | bank bottom plate to VREFN |
| P1, P1B, P1D, P1DB, P2, P2B, P2DB | buffered PH1F, PH1FD, PH2F and PH2FD | int2, int3, flash, DAC |
| P1S, P1SB, P2S, P2SB | buffered PH1S and PH2S | OTA1 common-mode refresh |
| CKB | inverted CLK | comparators and DAC rails |
| CH, CHB | buffered CHOP | OTA1 choppers |

The gating keeps each bank's sampling instant on the PH1F and PH1FD falls themselves, because SEL
settles at the CLK rise in mid-PH1F, 5.75 ns before those edges.
