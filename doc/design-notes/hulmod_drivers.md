# hulmod_drivers

The phase drivers are kit standard cells (sg13g2_inv, nand2 and nor2) taken from the kit's SPICE.
Each bench phase drives an inverter whose output is the complement, and a second inverter gives the
true phase, so a transmission gate's two gates switch about one inverter delay apart. The SEL and
CHOP outputs of the sequencer arrive through XSPICE bridges and pass the same two inverters before
any switch sees them.

| output | function | load |
|---|---|---|
| TRKk, TRKBk | PH1FD, or not SELk while a bank is selected, and its complement | bank input gates |
| TOPk | PH1F or not SELk | bank top plate to VCMI |
| RELk | PH2F and SELk | bank top plate to the summing node |
| RLBk | PH2FD and SELk | bank bottom plate to VREFN |
| P1, P1B, P1D, P1DB, P2, P2B, P2DB | buffered PH1F, PH1FD, PH2F and PH2FD | int2, int3, flash, DAC |
| P1S, P1SB, P2S, P2SB | PH1S and PH2S, both high while no bank is selected | OTA1 common-mode refresh |
| CLR, CLRB | high while no bank is selected, and its complement | clear of int2 and int3 |
| CKB | inverted CLK | comparators and DAC rails |
| CH, CHB | CHOP and its complement, never high together | OTA1 input chopper |
| CHM, CHMB | CHOP and its complement, high together for two inverter delays at each change | OTA1 choppers in current paths |
| DP2 | PH2F while a bank is selected | DAC rail gate |
| DCKB | inverted CLK while a bank is selected | DAC rail gate |

The gating keeps each bank's sampling instant on the PH1F and PH1FD falls themselves, because SEL
settles at the CLK rise in mid-PH1F, 5.75 ns before those edges.

## Chopper phases

The input chopper of OTA1 switches the gates of the input pair, so it breaks before it makes and
the summing nodes are never shorted together. The choppers that carry the folding and source
currents make before they break, because a current path opened on both sides for even a few tens
of picoseconds pulls its node toward a rail. Both pairs come from CHOP and a copy of it delayed by
two inverters, through an and2 and a nor2 for CH and CHB and an or2 and a nand2 for CHM and CHMB.

## Reset

While RST_N is low the sequencer holds SEL at 0000, and a nor4 of the four SEL lines gives IDLE.
In that state every bank tracks in PH1F only, so the boost capacitor of its track switch is
recharged in every PH2F and is full before the first sample. The DAC rails stay on VREFN, while the
DAC top plates still move between VCMI and the summing nodes in every cycle. With no bank charge
against it, a DAC packet would lift the summing nodes toward 0.6 V in reset, where the OTA1 input
pair turns off at the cold corner, and the top plates that keep moving hold the summing nodes near
VCMI instead.

P1S and P2S are both high while IDLE is, so OTA1's CMFB sits in its reset state: each output on
VCM, VCTL on the IBIAS level, and the sense capacitors charged to their difference. The refresh
once per 100 ns frame alone could not follow the 100 ns supply ramp of the modulator bench: the
OTA1 outputs rose to 1.0 to 1.1 V during the ramp, and the first integrator's summing nodes with
them through the integrating capacitors, to 0.68 V at fast and 0.74 V at cold (single `signoff sim` runs of the modulator bench, vin = 0,
schematic, before the change). After it the first integrator's summing nodes stayed below 0.41 V
at fast (the same kind of run), and with OTA1's summing-node clear the whole circuit stayed below
0.49 V at every corner (clean-clone CI run of commit 97dbd94). CLR and CLRB, the same state buffered, clear int2 and int3 (see hulmod_int2).
