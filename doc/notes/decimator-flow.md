# Decimator through the OpenROAD flow

binmod_sinc3 is taken from RTL to a routed layout by the stock OpenROAD flow
scripts (ORFS) for ihp-sg13g2, as installed under FLOW_HOME. The design's own
inputs are in flow/binmod_sinc3: config.mk, constraint.sdc and three small Tcl
hooks. scripts/decim_flow.py runs the flow's Makefile with WORK_HOME set to a
run folder of ours, so nothing is written under FLOW_HOME and nothing of the
flow or the kit is copied into the project. The run folder is $SIGNOFF_DIR
when signoff runs the script and build/decim_flow otherwise, and it is
cleared at the start of every run.

After the route, the script times the final database once at each corner in
its own OpenROAD session (flow/binmod_sinc3/timing.tcl). Each session reads
only that corner's Liberty, the committed SDC with its derate, and parasitics
that it extracts itself with the kit's OpenRCX rules. The slow corner takes
the max RC rules and the fast corner the min ones. The script prints:

| Figure | Meaning |
|---|---|
| setup_slack_ns | least setup slack over the slow and the fast corner |
| hold_slack_ns | least hold slack over the slow and the fast corner |
| route_violations | detailed-route DRC count after the router's last iteration |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the same at each corner |
| cells, cell_area_um2, core_area_um2 | standard cells (fillers excluded), their area and the core area |
| flow_wall_s, flow_cpu_s | wall and CPU time of the flow and both timing runs |

It exits non-zero, printing no figure, when a flow step fails, a report or
log is missing, a number can't be read, the log's violation count differs
from the flow's metrics, a net that has a driver and a wire carries no
parasitics, check_setup reports anything, or a corner has no constrained path.
tests/test_decim_flow.py covers the parsing.

`make decim-flow` runs the script, and the command bench decim_flow in
signoff/binmod.toml feeds the rows decimator_setup_slack,
decimator_hold_slack and decimator_route. The bench has no corners of its own
because the flow times its own slow and fast corners.

## Settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast (1.08 V at 125 C, 1.32 V at -40 C) | the flow repairs setup and hold at both corners, not at one |
| Clock | 500 ns, uncertainty 0.2 ns setup and 0.05 ns hold | the modulator's 2 MHz clock |
| Derate | 0.95 early, 1.05 late, cell and net delays | in the SDC, so every flow step and the final timing see it |
| bs input delay | 10 ns max and 0 min after the falling edge of clk | binmod_dff retimes the bitstream on CLK fall, so bs is launched half a period ahead of the edge that takes it |
| rst_n input and output delays | 100 ns max (20 % of the period), 0 min | a system-side bound, far from binding |
| Port drive and load | sg13g2_buf_4, 10 fF, fanout 8 at most | a modest driver and load at every port, and the Liberty's fanout limit |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs hold against its own parasitic estimate, so we keep a margin for the extraction |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the fanout limit of 8 also binds clock buffers |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| Global-route layer adjustment | 0.3 | with tracks on the cell grid |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2, placed before detailed routing | no decap cells, and the router sees the fillers |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | room for the repair buffers, and a route that converges in a few iterations |
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog with its built-in slang frontend |

## Results

All figures come from the routed layout of binmod_sinc3 with parasitics
extracted by OpenRCX, in the run `signoff sim signoff/binmod.toml decim_flow
--corner tt_1v20_27` at commit 0443547. The same command at commits d5e8c0e
and 5c68252 gave the same figures.

| Figure | Slow | Fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 235.34 | 238.04 | 235.34 | ≥ 0 |
| Hold slack (ns) | 0.376 | 0.127 | 0.127 | ≥ 0 |
| Detailed-route violations | | | 0 | 0 |

The worst setup path starts at bs, which is launched on the falling edge, and
ends in the top bits of the first integrator, so its budget is half a period.
Paths between registers have almost the whole 500 ns. The worst hold path
runs from filled[1] through two gates to valid, at the fast corner. The
flow's own final report, which times both corners in one session with the
platform's extraction rules, gave 235.84 ns and 0.122 ns in the same
run.

The block has 2101 standard cells (194 flip-flops, 37 clock buffers and 116
buffers added by repair) with 27,757 µm² of cell area in a core of 66,378 µm².
Every flip-flop is an sg13g2_dfrbpq_1, because each flip-flop of the library
has an asynchronous reset. The synchronous reset goes through logic, and the
unused RESET_B pins are tied high by 194 tie cells, one each, which the count
includes.

The flow and both timing runs took 166 s to 183 s of wall time and 255 s to
280 s of CPU in those three runs, on two cores while other simulations kept
the machine's load near 6 of its 8 cores. Detailed routing takes the largest
share (81 s to 94 s of the flow's 122 s to 139 s), and it reached zero
violations in its fourth iteration.

## Notes

The clock tree builder adds dummy loads (clkload0 and so on) whose outputs
drive no net. OpenSTA lists them as unannotated drivers, so the timing script
counts only unannotated drivers that have a net, and that count must be zero.
