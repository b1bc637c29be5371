# Receiver core layout

The receiver core (rx_core) is drawn by one gdstk script, `layout/rx_core.py`, which writes
`build/layout/rx_core.gds`. The GDS is a build product and is never committed. The script draws every
transistor, tie and cap_cmim itself and places the kit's sg13g2_inv_1 and sg13g2_nor2_1 from the PDK's
standard-cell GDS. Placement and wiring are explicit in the script.

![rx_core](rx_core.png)

The two halves are mirror images. Each half has its sampler at the top, its StrongARM below it and its trim
array below that, and rx_mux sits at the bottom centre. Blocks are joined through Metal4 channels between
them, and Metal3 columns bring each block's ports to its upper or lower edge. The supplies run on Metal5
straps at the outer sides and on two Metal4 buses at the bottom.

| Block | Arrangement |
|---|---|
| sampler | switches in one row over their gate tracks, hold capacitors hd, h1, h0, hd as four equal units on one Metal5 bottom plate, so hd is two units beside h1 and h0 |
| strongarm | each input device as two fingers of 1.7 um in the common-centroid order hd, h1, h0, h0, h1, hd around shared drains, with a shorted dummy at each end; the kickback copies in rows of their own, also with dummies |
| trim_caps | the kit gates in one row, the xp units above it and the xn units below it in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, so each bit's units are centred on the row |
| rx_mux | PMOS row over NMOS row with gate tracks between them, like a standard cell with routing channels |

Note that hd runs between h1 and h0 on every set of tracks, with a spare track to the next switching net. A
switching net beside hd alone moves the held differential during evaluation (see the note "rx_core layout:
hold node beside a switching track").

## Results

| Check | Result |
|---|---|
| Kit DRC deck (KLayout, one thread) | no violation |
| LVS (signoff, Magic and netgen) | 260 devices and 30 ports match |
| Rule script (LU.b, wide-metal spacing) | no violation |
| Held differential drift in evaluation, typ / slow_cold / slow_hot / fast_hot | 3.49 / 2.88 / 2.55 / 4.65% of swing (limit 10) |

The drift figures come from the extracted core in the `core` testbench, with clkgen as a schematic, in one
`signoff run signoff/rx_core.toml`. The same testbench gives 5.90% at typ with the schematic core. Mismatch
was not simulated in that run.

## Commands

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/rx_core.gds` |
| `make rules` | runs the project's own check of LU.b and the wide-metal spacing rules on that GDS |
| `make snapshot` | redraws `doc/rx_core.png` with KLayout |
| `signoff extract signoff/rx_core.toml rx_core` | runs LVS in seconds and writes the extracted netlist |
| `signoff run signoff/rx_core.toml` | DRC, LVS, extraction, the `core` testbench at every corner and the layout fault |

`make build` draws the layout, and `make check` runs the rule script before `signoff run`.

## Changing sizes

Each block takes its sizes from a few constants at the head of its section of the script. The rows are
placed from their widths, so a change of size needs no other edit. Run `signoff extract` afterwards, since a
device that grows can run into a Metal3 column or a channel.

| Block | Constants |
|---|---|
| sampler | `SAMPLER` (switch and share switch w and l, hold capacitor side, capacitor pitch) |
| strongarm | `STRONGARM_INPUT` (finger w and l of the input and kickback devices), the sizes in `STRONGARM_GROUPS` |
| trim_caps | `TRIM` (unit w and l, order of the units) |
| rx_mux | the sizes in `MUX_GROUPS` |

## Layout and schematic

The drawn core matches `circuits/rx_core.sp` and its leaves in signoff's LVS, which merges parallel fingers.
Two sizes differ from the schematic as written:

| Device | Schematic | Drawn |
|---|---|---|
| StrongARM input and kickback devices | one device of 3.4 um | two fingers of 1.7 um |
| trim unit length | 0.243 um | 0.245 um (on the 5 nm grid, inside LVS's 1%) |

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
