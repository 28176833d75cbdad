# Sequencer flow

The sequencer (rtl/crail_sequencer.sv) is taken from RTL to GDS by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2 with the sg13g2 standard cells. `python3 scripts/flow.py` runs the flow in its own folder, build/flow, which it empties first. It then times the routed block at the slow and fast corners and prints three figures, which the `flow` command bench of signoff/crail.toml judges.

| figure | meaning | limit |
|---|---|---|
| route_violations | DRC violations left by detailed routing (`detailedroute__route__drc_errors` of the route step) | at most 0 |
| setup_slack_ns | worst setup or recovery slack over both corners | at least 0 |
| hold_slack_ns | worst hold or removal slack over both corners | at least 0 |

The script exits non-zero when make or OpenROAD fails, when a result or report is missing, and when a figure can't be read. It also prints the flow's run time, cell count and area on lines without an equals sign, so signoff does not take them as figures.

## Steps

1. `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=3`, with TMPDIR set to /tmp and TERM to xterm where it is unset or dumb, because abc in Yosys hangs with a long TMPDIR and no terminal type. The log is build/flow/flow.log.
2. For each corner, `openroad` runs flow/timing.tcl on 6_final.odb and the flow's 6_final.spef, with that corner's Liberty alone and the committed SDC. The logs and the worst paths are in build/flow/timing.
3. The least slack of the two corners is printed for setup and for hold.

## Constraints

flow/constraint.sdc is read by the flow at synthesis and again after clock tree synthesis (POST_CTS_TCL, flow/post_cts.tcl), and by each timing run.

| item | value |
|---|---|
| clock | clk, 50 ns (20 MHz), uncertainty 0.2 ns |
| input delay | 10 ns maximum (20 % of the period), 0 ns minimum |
| output delay | 10 ns maximum (20 % of the period), 0 ns minimum |
| reference | the register clock pin nearest the mean clock arrival, once the tree is built (`at_mean_arrival` of /opt/signoff/sdc.tcl) |
| drive | sg13g2_buf_4 on every input and on clk, for the core's input pads |
| load | 10 fF on every output, for a level shifter's low-voltage stage and its wire |
| derate | 0.95 early and 1.05 late, on cells and nets |

rst_n is timed like the other inputs, against the two-stage release synchroniser's recovery and removal checks.

## Corners

| corner | Liberty | capacitance of the final SPEF |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | × 1.12 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | × 0.88 |

The flow repairs both corners in one OpenROAD run (CORNERS = slow fast). The timing that gives the figures loads one corner in each OpenROAD run, as signoff does. The capacitance is scaled by the spread that signoff applies to IHP's extraction rules, which are the same rules as the flow's.

## Flow settings

These differ from the platform's defaults.

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source |
| CORNERS | slow fast | repair at both corners |
| HOLD_SLACK_MARGIN | 0.1 ns | hold margin at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 at 0.48 µm in x and 0.42 µm in y, because the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 instead of 0.05 |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 50 µm | with 100 µm the root buffer drove 16 branches |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is sourced again with the tree built, then timing is repaired and the cells are legalised |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells, because fill is placed after detailed routing and the decaps carry metal |

## Results

The figures below are from `signoff sim signoff/crail.toml flow --corner tt`, run after `make layout`, at commit c80272a with rtl/crail_sequencer.sv as committed in 8048a23.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 35.476 (slow corner) |
| hold_slack_ns | 0.093 (fast corner) |
| worst setup slack, fast corner | 38.058 ns |
| worst hold slack, slow corner | 0.537 ns |
| standard cells | 718, of which 67 flip-flops and 27 clock buffers |
| cell area | 10,877 µm² |
| core and die area | 21,167 µm² and 33,432 µm² |
| cell utilisation | 51 % |
| flow run time | 220 s on 3 cores |
| whole bench | 3 min 43 s |

Detailed routing takes about two thirds of the flow's time and needed four iterations to reach zero violations. The flow took 199 s and 220 s in two runs of this configuration, while other simulations shared the eight-core machine. The slow and fast corners report no slew, capacitance or fanout violation. The repair after clock tree synthesis, which aims at 0.1 ns of hold slack at both corners, inserted 81 hold buffers.
