# hulmod_dac

The feedback DAC has seven cap_cmim units per side (w = l = 4.94 um, 37.4 fF at typical). A unit
sized from the same area and perimeter formula as the 15.2 um bank capacitor keeps the ratio
bank to unit at 9.333 within 0.2 % across the capacitor corners, so the full scale of the loop is
0.6 V differential with VREFP - VREFN = 0.8 V.

Each unit's bottom plate is driven by a small inverter whose PMOS source is a switched rail and
whose NMOS source is VREFN. The rail of each side is itself an inverter between VREFP and VREFN,
driven by PH2FD inverted (P2DB), so it sits at VREFP only while PH2FD is high. A P-side unit
follows its latch output T and an N-side unit follows TB. The latch output changes in mid-PH1F,
when every rail is at VREFN, so a decision never moves a plate. All units that hold a one rise
together on the PH2F edge and return when PH2FD falls, after the top plates have left the summing
node on the PH2F fall.

The top plates of each side are joined. They sit on VCMI through an NMOS during PH1F and reach
the summing node through an NMOS during PH2F, so no DAC switch passes a mid-rail voltage.

| quantity | value |
|---|---|
| unit capacitor | 37.4 fF (typical), 7 per side |
| charge per unit | 29.9 fC at 0.8 V |
| MOSFETs | 32 |

## Design notes

Gating each unit with a NAND2 of PH2FD and the latch output gives the same timing but needs
fourteen kit NAND2 cells (56 MOSFETs). The whole-modulator transient is paid per MOSFET (about
4 us of CPU for each MOSFET evaluation, measured here on a chain of 100 kit inverters), so the
switched rail, which needs four MOSFETs, was chosen instead.
