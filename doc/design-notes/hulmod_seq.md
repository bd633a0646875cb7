# hulmod_seq

The sequencer counts master clock cycles modulo four and realigns the count to zero at every CLK
rise that finds PH1S high, so bank 0 is always released in the slow frame's first cycle. SEL is
one-hot and changes on the CLK rise, CHOP is bit 0 of the count, and CODE is the number of ones in
the thermometer T, registered on the CLK fall while the SR latches hold the decision. FRAME marks
the code of the cycle in which bank 0 was released.

The count runs from the release of rst_n and follows PH1S while the two-stage synchroniser still
holds SEL at 0000 and CHOP low, so the first frame after release starts in step with PH1S. Only the
count register sees the asynchronous release directly. A count that the release leaves uncertain
reaches no output, because SEL and CHOP stay held for two more rises and the next PH1S rise sets it.

| port | direction | function |
|---|---|---|
| clk | input | master clock CLK |
| rst_n | input | asynchronous reset, released through a two-stage synchroniser |
| ph1s | input | slow phase, realigns the count |
| therm[6:0] | input | thermometer from the comparators |
| sel[3:0] | output | one-hot bank select, 0000 in reset |
| chop | output | OTA1 chopper state |
| code[2:0] | output | output code |
| frame | output | high with the code of the frame's first cycle |

In the whole-modulator transient the sequencer runs through d_cosim. `make cosim` builds
build/cosim/hulmod_seq_cosim.so with ngspice's vlnggen script and Verilator. The wrapper
hulmod_seq_cosim gives d_cosim one input and one output vector, because vlnggen does not keep the
declared port order. The first node listed on the XSPICE instance is the most significant bit.
The bridges and the d_cosim model carry explicit delays (20 ps in, 120 ps clock to output, 80 ps
edges out), since every XSPICE default is 1 ns.
