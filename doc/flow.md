# Lane control through the OpenROAD flow

The lane control logic (`rtl/lane_ctrl.sv`) is placed and routed by the kit's stock OpenROAD flow
(ORFS in `$FLOW_HOME`, platform ihp-sg13g2) out of tree. The design's own files are in `flow/lane_ctrl/`,
and the flow's results, logs and reports go to `build/flow/`, or to `$SIGNOFF_DIR/flow` under signoff.
The flow is not changed. Everything that differs from its defaults is set in `flow/lane_ctrl/config.mk`
or in the hook scripts beside it.

## Running it

| Command | What it does |
|---|---|
| `make flow` | runs `benches/flow.py`: the flow from synthesis to the final report, then timing at each corner |
| `signoff sim signoff/link.toml flow --corner typ` | the same through signoff, which holds the figures to the specification |
| `python3 -m pytest -q tests/test_flow_reports.py` | tests of the report readers |

The script empties its work folder first, so every figure comes from the run that prints it. It uses two
threads, prints each flow stage as it starts, and exits non-zero without printing any figure if the flow,
a timing session or a report fails.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog, read by Yosys through `read_slang` |
| `CORNERS` | slow fast | timing repair sees both Liberty corners of the kit (1.08 V at 125 C and 1.32 V at -40 C) |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.1 ns | repair leaves margin for the difference between the flow's timing and the one-corner timing below |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | the constraints are read again once the tree is built, so repair works on port delays that count from the tree |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 20 um | keep every clock net within the Liberty fanout limit of 8 (note "Flow: clock root over the fanout limit") |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | `make_tracks.tcl`, `fastroute.tcl` | tracks at 0.48 um across and 0.42 um along on Metal1 to Metal5, on the cell grid, and a layer adjustment of 0.3 |
| `POST_DETAIL_ROUTE_TCL` | `route_check.tcl` | writes `5_route_unrouted.rpt`, the count and names of signal nets without a wire |
| `IO_CONSTRAINTS` | `io.tcl` | receiver and driver pins on the right edge, datapath pins on the left |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.60 | |

## Constraints

`flow/lane_ctrl/constraint.sdc` sets one clock, clk, of 2.5 ns (400 MHz) with 0.1 ns of setup and 0.05 ns
of hold uncertainty, and the 5% derate (0.95 early, 1.05 late) on cell and net delays. Every input is
driven by sg13g2_buf_4. Port delays count from the mean clock arrival at the registers (the
`at_mean_arrival` procedure of `/opt/signoff/sdc.tcl`), because the receiver's and the datapath's registers
sit on the same clock tree. Before the tree is built they count from the clock edge.

| Ports | Side | Input or output delay (ns), max and min | Load (fF) |
|---|---|---|---|
| rst_n, trim_shift, trim_sdi, trim_update, tx_start, rx_start | datapath, in | 1.0, 0.1 | |
| rx_bits | receiver, in | 1.0, 0.1 | |
| trim_sdo, trim_load_error, tx_active, tx_done, rx_active, frame_done, error_count | datapath, out | 1.0, 0.0 | 10 |
| tm, s1, b1, s2, b2, tx_bits | receiver and driver, out | 1.0, 0.0 | 20 |

rst_n is released synchronously to clk outside the block, so its recovery and removal checks are timed
like data paths.

## Timing and violations

`flow/timing.tcl` times the routed database (`6_final.odb`) with the flow's extracted parasitics
(`6_final.spef`, OpenRCX with the platform's rules) in one OpenROAD session per corner. Each session loads
one Liberty file only, slow and then fast, reads the constraints as after the tree with propagated clocks,
and sets the 5% derate again so that the figures carry it whatever the SDC says. Recovery and removal
are part of the worst setup and hold slack. A session fails if `check_setup` reports anything, such as an
unconstrained endpoint.

The figures are the worse of the two corners. `violations` adds up three counts, each read from the
flow's reports and checked against a second source. A report that is missing or does not parse fails
the bench.

| Count | Report | Checked against |
|---|---|---|
| detailed-route DRC | `5_route_drc.rpt` ("violation type:" entries) | `detailedroute__route__drc_errors` in `5_2_route.json` |
| antenna nets | last ANT-0002 line of `5_2_route.log` | `detailedroute__antenna__violating__nets` in `5_2_route.json` |
| unrouted nets | `5_route_unrouted.rpt` | the names listed under the count |

The bench also prints `limit_violations`, the pins over a slew, capacitance or fanout limit at the worse
corner. No row of the specification judges it.

## Results

From `signoff sim signoff/link.toml flow --corner typ` on 2026-12-24, 1 minute 56 s on two threads
(flow 114 s, of which detailed routing took 46 s).

| Figure | slow | fast | Result | Limit |
|---|---|---|---|---|
| Worst setup slack (ns) | 0.1913 | 0.9016 | 0.1913 | at least 0 |
| Worst hold slack (ns) | 0.3185 | 0.1081 | 0.1081 | at least 0 |
| Pins over a slew, capacitance or fanout limit | 0 | 0 | 0 | |
| DRC, antenna and unrouted violations | | | 0 (0, 0, 0) | 0 |

| Size | Value |
|---|---|
| Cells, fill excluded | 450 (81 flip-flops, 31 clock buffers, 77 buffers from timing repair and port buffering) |
| Cell area | 7936 um2 |
| Core area | 15987 um2, 50% used |
| Die | 163.7 um x 163.7 um |

The worst setup path runs from trim_update through the update stage's enable into the b2[0] register at
the slow corner. The worst hold path runs from the frame_done register to its output port at the fast
corner.

## Limits of these checks

The parasitics come from the platform's single set of RCX rules. No RC corner is extracted, and the 5%
net derate is the only margin for wire spread.

The kit's KLayout deck (`sg13g2_minimal.lydrc`, through the flow's `make drc`) was run on `6_final.gds`
of the run above and of an earlier one, outside the bench. Each time it reported 15 items, all of them
global density and fill coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). No
width, spacing or enclosure rule was broken. Density is met by the chip's fill, and the bench does not
count it. In one trial the flow's metal fill (`USE_FILL = 1`) cleared only four of the items, so it is
not used.
