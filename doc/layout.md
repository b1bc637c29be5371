# Receiver core layout

The receiver core (rx_core) is drawn by one gdstk script, `layout/rx_core.py`, which writes
`build/layout/rx_core.gds`. The GDS is a build product and is never committed. The script draws every
transistor, tie and cap_cmim itself and places the kit's sg13g2_inv_1 and sg13g2_nand2_1 from the PDK's
standard-cell GDS. Placement and wiring are explicit in the script.

![rx_core](rx_core.png)

## Floorplan

The two halves are mirror images about the middle of the core. Each half is one column: the sampler at
the top, its StrongARM right below it, and the trim array right below the StrongARM. rx_mux sits at the
bottom in the middle, under both trim arrays. The nets that decide the offset and the power stay inside
one column and run mostly straight down:

- The hold nodes leave the sampler on three Metal3 columns 1 um apart (hd in the middle) that land on
  the gate tracks of the StrongARM's input devices.
- xp and xn each run on one Metal3 column from the input devices through the device row of the StrongARM
  to the gate of its trim units.
- q leaves the latch at the inner end of the device row on a Metal4 pad, where it is a pin of the core.
  The decision registers (rx_reg, kit flip-flops) are not drawn yet and sit outside the core, and their
  outputs f1 and f2 enter the mux from the top.

The phases (trk, trk_line, trk_tap, shr, ev) and the trim codes are labelled at the outer edge of each
half. rx, r1, r0 and tap cross the middle on Metal2 between the two samplers. The supplies run on Metal4
straps at the outer edges and on two Metal4 buses under the mux, which has a supply pin of its own
(vdd_mux) on its rail.

| Block | Arrangement |
|---|---|
| sampler | four hold units in a 2 x 2 array with hd on the diagonal (hd, h0 in the lower row, h1, hd in the upper one) on two Metal5 plates. The switches sit in one row between the two rows of units, the hold tracks below the switches and the phase and input tracks above them. Each unit lands at its inner corner. |
| strongarm | the four input devices as eight fingers in two rows (hd, h1, h0, hd over h1, hd, hd, h0), a common-centroid quad that is point-symmetric, so xp and xn see the same diffusion and the same wiring. A dummy tied to vdd ends each row. The hold nodes run on gate tracks between the rows, the drains on tracks outside them. The other devices form one PMOS row over one NMOS row, mirror-ordered about the tail, with the ev inverter at the outer end and the latch at the inner end, each 1.4 um from the nearer output buffer. setd reaches the latch on Metal4 over the row, and setr runs on the top gate track beside it. evb's gate track runs on past the last reset gate to the mirror of its column, so outd and outr run beside the same length of it. |
| trim_caps | the kit gates in one row (four sg13g2_and2_1 for each side and the sign inverter), with the xp units in one row over the ANDs that drive them and the xn units in the mirror row over the other side. The PMOS units sit in one NWell with the kit cells' own wells, which the cells' ties hold at vdd. Each row of units shares one gate line (xp or xn), contacted at the inner end under the StrongARM's column, and the units of a bit sit in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3. |
| rx_mux | PMOS row over NMOS row with gate tracks between them, like a standard cell with routing channels. The tristate stacks of f1 and f2 form a PMOS group and a separate NMOS group, because sel and sel_b reach the gates of one column in opposite order in the two rows. |

## Sizes of the drawing

The drawn devices have the sizes of `circuits/sampler.sp`, `strongarm.sp`, `trim_caps.sp` and
`rx_mux.sp`. Where a device is drawn as parallel fingers, signoff's LVS merges them and compares the total
width, so the netlists are unchanged.

| Device | Schematic | Drawn |
|---|---|---|
| StrongARM input devices (XMD1, XMD2, XMR1, XMR0) | 1.35/0.35 um each | two fingers of 0.675/0.35 um each |
| StrongARM tail (XMT) and tail reset (XMRT) | 1.5/0.13 and 1.0/0.13 um | two fingers of 0.75 and of 0.5 um |
| share switch (XMS) and its dummy (XMSD) | 3/0.13 um | two fingers of 1.5/0.13 um |
| sampling switches and open copies | 1.35/0.6 um | as drawn in the schematic |
| hold units | 6.47 x 6.47 um | as drawn in the schematic |
| trim units | PMOS 0.15/0.2 um | as drawn in the schematic |

Note that the extracted netlist carries the drawn fingers, with their own junction areas, so the
extracted core is simulated finger by finger.

## Extracted loads

`tools/net_loads.py` reads the extracted netlist and sums every capacitor that the extraction puts on a
net (to the substrate, to the supplies and to other nets). It compares this wiring with the capacitance
of the schematic's devices on the same net, taken from the operating point of the schematic core at typ
(both halves tracking, sense amplifiers in reset), and with the junction areas of both netlists. The
device column leaves out the hold units (127.7 fF on hd, 63.8 fF on h1 and h0). Half 2 gives the same
figures on its own nets. q1 and q2 end at the latch, since the registers are outside the core. The
couplings that decide the systematic offset are matched within 0.035 fF between the two sides: evb to
outd and outr (0.930 and 0.915 fF) and each buffer's output to its own input (0.182 and 0.217 fF).

| Net (half 1) | Devices, schematic (fF) | Wiring, extracted (fF) | Junction area, schematic / layout (um2) |
|---|---|---|---|
| hd | 21.16 | 11.41 | 3.876 / 4.892 |
| h1 | 10.54 | 7.36 | 1.938 / 1.533 |
| h0 | 11.06 | 7.28 | 1.938 / 1.083 |
| xp | 5.93 | 6.44 | 1.462 / 1.259 |
| xn | 5.96 | 6.45 | 1.462 / 1.259 |
| outd | 4.52 | 4.48 | 0.646 / 0.646 |
| outr | 4.52 | 4.40 | 0.646 / 0.646 |
| q1 | 1.69 | 3.07 | 0.306 / 0.216 |
| q2 | 1.69 | 3.07 | 0.306 / 0.216 |
| tail | 6.27 | 6.85 | 2.686 / 1.501 |
| evb | 8.97 | 6.35 | 0.612 / 0.612 |

The wiring of a hold node includes the hold units' own plate capacitance as Magic extracts it, about
1.8 fF a unit (0.6 fF to the bottom plate and 1.1 fF to the substrate, measured on one unit alone), so
3.5 fF of hd's figure and 1.8 fF of h1's and h0's are there before any wire is drawn.

## Results

| Check | Result |
|---|---|
| Kit DRC deck (KLayout, one thread) | no violation |
| LVS (signoff, Magic and netgen) | match, with parallel fingers merged and the vdd-tied dummies dropped |
| Rule script (LU.b, wide-metal spacing) | no violation |
| Planted fault (second hd unit left open) | LVS fails on it |
| Area | 3232 um2 |

The held differential drift of the `core` testbench, with clkgen as a schematic, in one
`signoff run signoff/rx_core.toml` (no mismatch):

| Corner | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| drift_pct, extracted core (limit 10) | 4.67 | 4.45 | 4.58 | 4.97 |

The same testbench gives 4.84% at typ with the schematic core (`signoff sim` with `--schematic`), since
the wiring adds to the hold nodes.

The channel testbench (`signoff sim signoff/link.toml channel --corner typ`, which also runs the 1.0 V
condition, with and without `--schematic`) compares the extracted core with its schematic. Everything
but rx_core is a schematic in both runs.

| Figure | Schematic, typ | Extracted, typ | Schematic, 1.0 V | Extracted, 1.0 V |
|---|---|---|---|---|
| errors (bits of 128) | 0 | 0 | 0 | 20 |
| power_uw | 335.8 | 383.9 | 238.4 | 271.9 |
| core_uw | 57.2 | 77.2 | 38.3 | 52.1 |
| mux_uw | 13.0 | 27.4 | 9.1 | 19.3 |
| clkgen_uw | 161.1 | 174.2 | 107.9 | 117.3 |
| drift_pct | 5.94 | 5.57 | 13.20 | 11.07 |
| share_residual_pct | 0.008 | 0.47 | 0.13 | 0.78 |
| vd_min_mv | 132.4 | 126.4 | 87.2 | 80.0 |

These runs had 16 reference drivers and read dout 2.4 ns after the sampling edge. At 1.0 V every bit of
the extracted run was right but reached dout after that read point (see the note "rx_core layout: dout
late at 1.0 V"). These runs also predate the registered output, the redrawn mux and the PMOS trim units.
The bench now takes dout with two kit flip-flops on clk and its inverse (note "Output: dout that no clock
edge could take"), and the README gives the figures of the present core. The drift row is held at the corners only.

## Commands

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/rx_core.gds` |
| `python3 layout/rx_core.py --cell sampler scratch/sampler.gds` | draws one block alone as the top cell, for a check of that block |
| `make rules` | runs the project's own check of LU.b and the wide-metal spacing rules on that GDS |
| `make snapshot` | redraws `doc/rx_core.png` with KLayout |
| `signoff extract signoff/rx_core.toml rx_core` | runs LVS in seconds and writes `build/extracted/rx_core.spice` |
| `python3 tools/net_loads.py` | prints the loads table above from that netlist |
| `signoff run signoff/rx_core.toml` | DRC, LVS, extraction, the `core` testbench at every corner and the layout fault |

`make build` draws the layout, and `make check` runs the rule script before `signoff run`.

## Changing sizes

Each block takes its sizes from a few constants at the head of its section of the script. Rows are placed
from their widths, so a change of size needs no other edit in the rows, but the columns (`SAMPLER_DROPS`,
`STRONGARM_COLUMNS`) and the landings (`SAMPLER_CAPS`) are placed by hand. Run `signoff extract` and the
DRC afterwards.

| Block | Constants |
|---|---|
| sampler | `SAMPLER` (switch and share switch w and l, hold unit side, spacing), `SAMPLER_ROWS`, `SAMPLER_CAPS` |
| strongarm | `STRONGARM_INPUT` (w, l and fingers of each input device), the sizes in `STRONGARM_GROUPS` |
| trim_caps | `TRIM` (unit w and l, pitch, order of the units) |
| rx_mux | the sizes in `MUX_GROUPS` |

## Rule script

`tools/layout_rules.py GDS [--cell TOP]` measures two of the kit's rules with the code in
`linkchan/layout_rules.py`, prints each violation and a summary per rule, and exits with 1 on a violation
and 2 on a layout that cannot be read.

| Rule | What is measured |
|---|---|
| LU.b | every part of N+ active outside NWell within 20 um of a substrate tie (P+ active outside NWell with a contact under Metal1) |
| M1.e, M1.f | Metal1 space 0.22 um beside a line wider than 0.3 um, 0.6 um beside one wider than 10 um, over a parallel run above 1 um and 10 um |
| M2.e to M5.f | the same on Metal2 to Metal5 with 0.24 um beside a line wider than 0.39 um |
| TM2.bR | TopMetal2 space 5 um beside a line wider than 5 um over a run above 50 um |
