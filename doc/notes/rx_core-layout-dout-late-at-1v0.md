# rx_core layout: dout late at 1.0 V

## Symptom
The channel bench at typ and 1.0 V (`signoff sim signoff/link.toml channel --corner typ`, which also runs
the stretch condition) gave 29 errors on the first redrawn core, against none with the schematic core.
Read from the same waveforms 0.2 ns later than the bench's fixed latency of 2.4 ns, the extracted run
had no error, so every bit was right and only late. The dout edges came about 0.59 ns later than with the
schematic core. At 1.2 V both had no error.

## Cause
A copy of the `core` testbench that prints the edges of the decision path at 1.0 V (run once in
scratch, not kept) showed the delay spread over every stage. From the rise of ev1 the extracted core
was later than the schematic by 71 ps at tail, 91 ps at xn, 124 ps at outr, 198 ps at setr and 307 ps at
q1 for one decision, and by 230 ps at setd and 435 ps at q1 for the other, which goes through both NAND
gates of the latch. From q1 to dout, the mux added about 200 ps more. Each of these nets carried about
as much wiring as device capacitance (setd four times as much), and the mux nets two to three times as
much, because every mux net had a track of its own across the block and a column through its full height.

## Fix
Three changes, each run through the same bench:

| Change | Errors at 1.0 V |
|---|---|
| first cut | 29 |
| mux nets share track lines where their spans do not overlap (8.6 instead of 15.8 um high), input dummies tied to vdd instead of tail | 20 |
| setd joined to the latch on Metal4 instead of a gate track across the block | 20 |

With the last change the setd path gained 25 ps, and the bits read 2.5 ns after the edge, 0.1 ns later
than the bench does, are all right. The decision at 1.0 V is still about 0.3 ns slower than in the
schematic and the stretch row stays unmet. A
mux drawn like a standard cell, with shared gates and drains joined between the rows, is the next step.
