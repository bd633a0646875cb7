# hulmod_seq through the stock OpenROAD flow

scripts/sequencer_flow.sh runs rtl/hulmod_seq.sv through the kit's stock OpenROAD flow (ORFS at
$FLOW_HOME, platform ihp-sg13g2, cells sg13g2_stdcell) from synthesis to the final report and the
GDS, in $SIGNOFF_DIR/orfs (build/flow/orfs when $SIGNOFF_DIR is unset), with make started in that
folder so that nothing is written into $FLOW_HOME. The design's files are in flow/sequencer/:
config.mk, constraint.sdc, post_cts.tcl, make_tracks.tcl, fastroute.tcl and sta.tcl. Then OpenSTA
(openroad) reads 6_final.odb with the flow's extracted 6_final.spef and constraint.sdc, one kit
Liberty corner per session (slow 1.08 V 125 C, fast 1.32 V -40 C), with the tree built and the
clock propagated. The script prints violations (the detailed router's DRC count from its metrics
plus check_antennas on 6_final.odb) and the four worst slacks. Any slack, count or flow step that
is missing makes it exit 1. The reports are kept in the work folder (sta_slow.rpt, sta_fast.rpt,
antennas.rpt, sequencer_flow.log).

The flow repairs both corners (CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.1 ns). The SDC is read
again after the clock tree (SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL), so the port budgets count
from the registers' mean clock arrival. Following the ihp-sg13g2 notes, the clock tree uses leaves
of 8 sinks and 100 um buffer distance, the tracks are 0.48 um by 0.42 um on Metal1 to Metal5, the
global router has a layer adjustment of 0.3, and the fill uses no decap cells. The flow uses two
threads (NUM_CORES = 2). Synthesis merges the CHOP register with bit 0 of the count, which holds
the same value, so the block has 12 flip-flops. The four on the CLK fall are clocked through one
cloned inverter each.

## Constraints

Every delay counts from the CLK rise. CLK is 25 ns with a 5 % derate (set_timing_derate -early
0.95 and -late 1.05), 0.2 ns setup and 0.05 ns hold uncertainty. Each constraint has its reason in
constraint.sdc.

| port | max (ns) | min (ns) | reason |
|---|---|---|---|
| therm[6:0] | 4.0 | 0.2 | SR latches settle a few ns after the rise; none changes before the fastest decision |
| ph1s | 19.5 | 5.0 | rises 5.75 ns before the sampling rise, falls 5.65 ns after it |
| rst_n | max_delay 12.5 | false path (hold) | asynchronous; only a bound on the release to the synchroniser |
| sel[3:0] | 19.25 (out) | 0.0 (out) | settled 6.75 ns after the rise (PH2F), 0.5 ns for the drivers, 0.5 ns for tree latency |
| chop | 19.75 (out) | 0.0 (out) | the same PH2F rise, 1.0 ns for the drivers' delay line and gates, 0.5 ns for tree latency |
| code[2:0], frame | 2.0 (out) | -0.5 (out) | launched on the fall, read at the next rise |

The budgets count from the mean clock arrival at the registers (a reference pin). That arrival is
0.303 ns at slow and 0.130 ns at fast, inside the 0.5 ns kept on the outputs and the 0.65 ns kept
on the hold side of PH1S.

## Figures

These come from a run of scripts/sequencer_flow.sh on the working tree on top of commit 95609c9,
with $SIGNOFF_DIR set to a scratch folder. A second run gave the same figures.

| figure | value |
|---|---|
| violations | 0 |
| setup_slack_slow_ns | 4.3940 (CHOP output) |
| hold_slack_slow_ns | 0.3587 (SEL output) |
| setup_slack_fast_ns | 4.7792 (CHOP output) |
| hold_slack_fast_ns | 0.1190 (SEL output) |
| runtime | 48 to 60 s wall clock, two threads |
| die / core | 97.4 x 97.4 um / 61.2 x 61.2 um, 31 % of the core in cells |
| cells | 76: 12 flip-flops, 34 logic, 20 port and hold buffers, 4 clock buffers, 4 clock inverters, 2 inverters |

The detailed router ended with no violations after four iterations, and no net breaks the antenna
rule. The flow's own final report gives 4.394 ns setup and 0.117 ns hold across its two corners.
That is within 2 ps of the one-corner sessions above.
