# Low-swing link channel on IHP SG13G2

This IP is one data channel of a low-swing on-chip link. It carries one bit per wire at 800 Mb/s over
5 mm of shielded TopMetal2, from an SRAM macro to the datapath, on 1.08 to 1.32 V from -40 to 105 C. A
threshold-voltage swing driver limits the line to about one NMOS threshold (near 0.3 V), and a dual
sense-amplifier receiver samples each bit onto hold capacitors and decides it while the line already carries
the next bit. A bus places one channel per wire and shares one pair of reference lines, regenerated every
cycle at the one and zero levels. The technique follows B.-D. Yang and L.-S. Kim, "High Speed and Low
Voltage Swing On-Chip BUS", Sections II to IV.

```
 din --[vtdrv]--[line 5 mm]-- rx --+--[sampler 1]--[strongarm 1 + trim_caps 1]--q1--+
                                   |                                                 +--[rx_mux]-- dout
 vdd --[vtdrv x8]-[line 5 mm]- r1 -+--[sampler 2]--[strongarm 2 + trim_caps 2]--q2--+
 vss --[vtdrv]--[line 5 mm]-- r0 --+   tap <--[trim_div]        clk --[clkgen]--> phases
```

## Results

| Row | Limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Errors on the 128-bit pattern at 800 Mb/s (bits) | 0 | 0 | 0 | 0 | 0 |
| Errors at 1.0 V (stretch, bits) | 0 | 0 | | | |
| Held differential drift in evaluation (% of swing) | 10 | 5.5 | 5.5 | 6.0 | 7.9 |
| Channel power on PRBS7 data (uW) | 600 | 314 | | | |
| Reference pair power with the bus load (uW, reported) | | 466 | | | |
| Smallest held differential vd (mV, for reading) | | 109 | 81 | 97 | 111 |
| Sampled swing v(h1) - v(h0) (mV, for reading) | | 292 | 328 | 239 | 265 |
| Line one level at sampling (mV, for reading) | | 311 | 362 | 321 | 324 |
| Holding-loop phase margin (deg) | 45 | 69 | 27 (unmet) | 65 | 94 |
| Reference start-up after a 100 ns ramp (ns) | 100 | 0 | 2.5 | 0 | 140 (unmet) |
| Untrimmed offset, worse of two, 40 samples (mV, reported) | | 2.3 to 25.9 | | | |
| Trimmed offset at 1.2 V, 27 C, 40 samples (mV) | 5 | 10 to 33 (unmet) | | | |
| Trimmed offset at 1.08 V, -40 C and 105 C, 40 samples (mV) | 12 | 4.6 to 35 (unmet) | | | |

Every figure above is from the schematic (transistors with junction areas and estimated wire loads), made
by one whole `signoff run signoff/link.toml` on a clean clone of this revision through `.ci/run`, on
2026-12-23. The channel at 1.0 V is at the typical corner only. An empty cell is a corner at which the row is
not held. The offset rows are at the typical process corner with mismatch, as the specification places them.
No figure comes from an extracted layout yet, and the Python model is not built yet. The rows that are not
met, and every part of the specification that is not built yet, are listed in `signoff/pending`, which CI
prints. In that run each channel bench took 5 to 6 minutes and each offset sample about 2 minutes, on one
thread each with the 8 cores shared, and the spec check took 33 minutes in all.

## Sign-off

The project needs the `signoff` command (installed on the project's machines, `signoff help`), which runs
every bench at the corners of `signoff/link.limits.toml` and holds each figure to the specification. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, and such a run is not a sign-off.

| Command | What it does |
|---|---|
| `make sim` | regenerates the stimulus and runs the channel bench at the typical corner |
| `make check` | regenerates the tables and stimulus, draws rx_core, runs the tests and the layout rule script, then `signoff run` on every configuration in `signoff/` (`link.toml` for the channel, `rx_core.toml` for the drawn core) |
| `make layout` | draws rx_core into `build/layout/rx_core.gds` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes `doc/crossings.md` (outside CI) |
| `make offset-state` | rewrites `benches/offset_state.ic`, the offset slice's steady state, after a change of the receiver |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make check`. On a fresh machine
these two commands do all the set-up that the project needs beyond the tools of the machine image
(ngspice, KLayout, Magic, netgen, signoff and the IHP SG13G2 PDK under `$PDK_ROOT`). The layout script
needs the Python package gdstk, which `requirements.txt` lists.

## Operation

The driver's PMOS pull-up charges the line until a long-channel NMOS sensor at the near end conducts and
turns the pull-up off through a NAND with the data. A weak PMOS load keeps the feedback node live, so the
loop restores the one level through a long run of ones. The NMOS pull-down returns the line to ground. The
reference pair is eight drivers in parallel on the one line, with a cap_cmim decoupling capacitor at
their common output (they must restore the charge that 64 receivers' hold capacitors take each bit), and one
driver on the zero line, and the one line carries a standing
rhigh bleed to ground, so its loop conducts in both directions.

The receiver has two identical halves. Half 1 tracks while clk is high and decides while clk is low, half 2
the other way. When a half's sampling edge arrives, its NMOS switches open and hold the line (hd), r1 (h1)
and r0 (h0) on cap_cmim capacitors. A share switch then joins h1 and h0, so both reference devices of the
PMOS-input StrongARM see the exact midpoint. The sense amplifier evaluates, and its SR latch holds the
decision for a full cycle. rx_mux passes q1 while clk is high and q2 while clk is low into its output latch.

| Edge of each half, from its clk edge | typ (ps) | slow_cold (ps) | fast_hot (ps) |
|---|---|---|---|
| samplers open (trk falls) | 46 to 78 | 71 to 121 | 35 to 57 |
| share switch closes and opens | 117 to 227 | 187 to 368 | 85 to 164 |
| evaluation starts (ev rises) | 299 to 332 | 483 to 534 | 217 to 240 |

These edge times are from the clkgen testbench (`benches/clkgen.sp`, schematic).

### Latency

A bit launched after clk edge n is held at edge n + 1 and appears on dout between 1.3 and 1.5 bit times
after that edge. The channel bench reads dout 2.4 ns after the source edge that closes the bit's sampler
(1 7/8 bit plus the clock buffer), so the latency from the sampling edge to dout is fixed at two bits.

### Trim

Each sense amplifier has a 5-bit trim (sign s and bits b0 to b3) that switches binary-weighted MOS
capacitors onto its output nodes. The production procedure (`linkchan/trim.py`) runs at 1.2 V and 27 C with
tm high, which feeds the data samplers from the tap of the rhigh divider between r1 and r0. It sets the
sign from the decision at code 0, finds b3 to b0 from the MSB down, keeping each bit that leaves the
decision unflipped, and then tries the next code once. Trim lanes one at a time.

## Ports

| Pin | Direction | Description |
|---|---|---|
| din | in | data, full swing, launched 100 ps after a clk edge |
| clk | in | 400 MHz receiver clock |
| r1, r0 | in | the shared reference lines at the receiver end |
| tm | in | trim mode, feeds the data samplers from the trim divider |
| s1, b1[3:0], s2, b2[3:0] | in | trim codes of sense amplifiers 1 and 2 |
| q1, q2 | out | decisions of the two sense amplifiers |
| dout | out | received data |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels rx_core, receiver, lane and refpair |
| benches/ | ngspice decks and their post scripts, the offset command bench |
| linkchan/ | pattern, waveform reader, measurements, ngspice session and trim procedure |
| tables/ | gm/ID, threshold and inverter delay tables, generated by `tools/sweep_devices.py` |
| tests/ | pytest tests of every measurement and script, and the planted faults |
| doc/ | the design review table and the notes on design failures |

The sizing tables and `benches/channel_stimulus.inc` are generated files, committed with their generators.
