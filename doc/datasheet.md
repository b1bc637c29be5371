# Low-swing link channel: datasheet

The IP is one data channel of a low-swing on-chip link on IHP SG13G2 (sg13_lv devices). It carries one bit
per wire at 800 Mb/s over 5 mm of shielded TopMetal2 with a 400 MHz clock. A threshold-voltage swing driver
limits the line to about one NMOS threshold (near 0.3 V at typical), and a dual sense-amplifier receiver
samples each bit onto hold capacitors and decides it while the line already carries the next bit. A bus
places one channel per wire and shares one reference pair among up to 64 channels.

## Blocks and pins

| Block | Contents |
|---|---|
| lane | vtdrv (driver), the 5 mm line, and the receiver: rx_core (drawn), the decision registers rx_reg, clkgen and trim_div |
| refpair | the one and zero reference drivers with their lines and the bleed on r1, one for the bus |
| lane_ctrl | synthesisable logic: trim register with an update stage, frame generator and checker |

| Pin of lane | Direction | Description |
|---|---|---|
| din | in | data, full swing, launched 100 ps after a clk edge |
| clk | in | 400 MHz receiver clock |
| r1, r0 | in | the shared reference lines at the receiver end |
| tm | in | trim mode, feeds the data samplers from the trim divider |
| s1, b1[3:0], s2, b2[3:0] | in | trim codes of sense amplifiers 1 and 2 |
| q1, q2 | out | decisions of the two sense amplifiers, each held for one clock period |
| dout | out | received data, one bit each half-period, taken by flip-flops on clk and on its inverse |
| vdd, vss | supply | 1.08 to 1.32 V |

refpair has the pins r1, r0, vdd and vss. The pins of lane_ctrl are listed in `doc/lane_ctrl.md`.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Data rate | 800 Mb/s per wire, two bits a period of the 400 MHz clock |
| Line | 5 mm of shielded TopMetal2, 2 um wide (about 28 Ohm and 0.64 pF at typical) |
| Lanes on one reference pair | up to 64 |
| Latency | a bit launched after clk edge n is taken from dout on edge n + 5, 6.25 ns later |

The sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V,
105 C) and fast_hot (ff, 1.32 V, 105 C), each with the kit's matching resistor, capacitor and line corner.

## Registering dout

Each decision is registered in a kit flip-flop one full period after the edge that sampled it, and the mux
passes each register half a period after it was updated. dout therefore changes once after every clk edge,
and you take it on the next edge: a bit launched after clk edge n is passed after edge n + 4 and taken on
edge n + 5, by a flip-flop on clk where clk rises there and by one on the inverse of clk where it falls.

| Figure (channel bench, extracted core) | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| clk edge to dout (ns) | 0.34 to 0.43 | 0.58 to 0.74 | 0.55 to 0.71 | 0.24 to 0.31 |
| Setup margin of a datapath flip-flop on clk or its inverse (ps) | 664 | 246 | 266 | 843 |
| Hold margin of a datapath flip-flop on clk or its inverse (ps) | 378 | 649 | 624 | 256 |
| Setup margin of the decision registers (ps) | 1175 | 372 | 310 | 1549 |
| Hold margin of the decision registers (ps) | 1088 | 1713 | 1784 | 780 |

Each margin is what is left beyond the setup or hold time of sg13g2_dfrbpq_1 in the kit's Liberty of the
corner's process, with the flip-flops clocked straight from the lane's clk pin (through one sg13g2_inv_1
for the inverse). Where your flip-flops' clock lags the lane's clk pin, the lag comes off the hold margin,
and where it leads, off the setup margin. At ff, 1.32 V, -40 C, the
fastest end of the ranges, the hold margin is 238 ps (`doc/crossings.md`).

## Trim procedure

Each sense amplifier has a 5-bit offset trim, a sign s and four binary-weighted capacitors b0 to b3 on
its output nodes. A code moves the threshold by about 3.0 mV at 1.2 V and 27 C, and the largest code
against a sense amplifier's offset by 42.4 to 47.9 mV over the 40 samples (offset command, extracted
core). That covers 1.25 times the untrimmed offsets at 1.2 V, 27 C and at 1.08 V, -40 C and 105 C. You
trim every lane once at 1.2 V and 27 C, one lane at a time:

1. Load tm high with code 0 through lane_ctrl, and wait until the trim tap has settled (its time constant
   is about 50 ns at typical, so allow 250 ns).
2. Set the sign from the decision at code 0, so that the trim pushes the decision away from it.
3. Find b3 to b0 from the MSB down, keeping each bit that leaves the decision unflipped.
4. Try the next code once, and keep it if the decision is still unflipped.
5. Load the codes with tm low.

lane_ctrl's update stage changes tm and the codes only after a complete 11-bit load, so tm stays high
while each trial code is shifted in. `linkchan/trim.py` holds the procedure as the offset and model
benches run it.

## Results

Every figure below comes from one `signoff run signoff/link.toml` in `.ci/run` on a clean clone on
2026-12-26, which ended in SIGNOFF PASS. "Extracted" means the channel with rx_core extracted from its layout and the
decision registers, driver, lines, clkgen, trim divider and reference pair from their schematics. "Schematic" means the blocks' schematics
alone, and "model" means `linkchan/model.py` fed by block simulations of schematics at the same corner.

| Figure | Limit | typ | slow_cold | slow_hot | fast_hot | From |
|---|---|---|---|---|---|---|
| Errors on the 128-bit pattern at 800 Mb/s (bits) | 0 | 0 | 0 | 0 | 0 | channel bench, extracted |
| Errors at 1.0 V (stretch, bits) | 0 | 0 | | | | channel bench, extracted |
| Held differential drift in evaluation (% of swing) | 10 | 4.5 | 6.7 | 6.3 | 5.2 | channel bench, extracted |
| Smallest held differential vd (mV) | | 126.8 | 134.8 | 71.0 | 141.9 | channel bench, extracted |
| Sampled swing v(h1) - v(h0), smallest (mV) | | 306 | 241 | 175 | 290 | channel bench, extracted |
| Channel power on PRBS7 data (uW) | 600 at typ | 401 | 332 | 317 | 512 | channel bench, extracted |
| Reference pair power, for the bus (uW) | | 1216 | 755 | 662 | 2218 | channel bench, schematic pair |
| Eye margin, smallest of 40 samples (mV) | 30 | 91.0 | 128.7 | 42.9 | 91.5 | model command |
| Error rate, worst of 40 samples (log10, bound) | | -997 | -4518 | -493 | -465 | model command |
| Noise sigma, .noise estimate, mean of 40 samples (mV) | | 1.49 | 1.00 | 1.55 | 2.35 | model command |
| Model against transistors on the smallest vd (%) | 15 | 2.3 | 12.3 | 1.1 | 6.4 | agreement command, extracted |
| Holding-loop phase margin, worst loop (deg) | 45 | 63.7 | 63.5 | 61.7 | 73.5 | loop bench, schematic |
| Reference start-up after a 100 ns ramp, against a steady run at full supply (ns) | 100 | 0 | 46.9 | 3.1 | 0 | startup bench, schematic |

| Offset of the worse sense amplifier, 40 samples (mV) | Limit | Range | From |
|---|---|---|---|
| Untrimmed, 1.2 V, 27 C (reported) | | 4.7 to 26.5 | offset command, extracted |
| Trimmed, 1.2 V, 27 C | 5 | 0.38 to 4.44 | offset command, extracted |
| Trimmed, 1.08 V, -40 C | 12 | 1.88 to 8.06 | offset command, extracted |
| Trimmed, 1.08 V, 105 C | 12 | 1.88 to 9.88 | offset command, extracted |
| Trim reach at 1.2 V, 27 C less 1.25 times the untrimmed offset at 1.2 V, 27 C | 0 | 13.3 to 38.6 | offset command, extracted |
| The same against the untrimmed offset at 1.08 V, -40 C and 105 C | 0 | 20.3 to 41.5, 6.1 to 44.5 | offset command, extracted |

| Logic (lane_ctrl) | Limit | Result | From |
|---|---|---|---|
| Failures of the self-checking and reset testbenches | 0 | 0 | logic command, Icarus |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 0 | 0.191 (slow) | flow command, routed |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0 | 0.108 (fast) | flow command, routed |
| Routing, DRC and antenna violations | 0 | 0 | flow command, routed |
| Cells, cell area | | 450 cells, 7936 um2 | flow command, routed |

The error rate is an upper bound from the model's Gaussian noise on the frame's bits at the worse sense
amplifier. At fast_hot the noise estimate is 2.36 mV, over the 1.5 mV that the plan budgets, because the
sense amplifier integrates for only 26 ps there. The eye margin holds it at seven sigma.

### Energy per bit

At typ the channel draws 401 uW on PRBS7 data, 501 fJ a bit, and its share of the reference pair over a
bus of 64 lanes adds 19 uW (24 fJ a bit). In the same run, `benches/baseline.sp` drives the same line
and pattern with a full-swing sg13g2_buf_8 into two sg13g2_dfrbp_1 flip-flops, one for each clock edge, and
receives it without error with 195 uW, 244 fJ a bit. On this short shielded line the plain kit buffer
takes about half the channel's energy. Of the channel's power, clkgen takes 173 uW, the driver 112 uW,
the receiver core 76 uW, the decision registers 30 uW and the mux 10 uW, so the receiver's clocking, and
not the line swing, decides the comparison. The
specification's 0.75 pJ a bit holds.

## Curves

The plots are made by `tools/datasheet_plots.py` from the sign-off run's `spec/values.csv` and the channel
bench's logs of the same run.

![Eye margin](plots/eye_margin.png)

![Offsets](plots/offsets.png)

![Power by block](plots/power.png)

![rx_core layout](rx_core.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an
estimate from .noise (`linkchan/noise.py`): kT/C of each hold node while it tracks, and the input-referred
noise of the sense amplifier's input pair at the operating point where evaluation starts, integrated over
the bandwidth of its integration time. Every run first checks that the rhigh legs of the trim divider make
their thermal noise in .noise, and runs .noise with the Sparse solver because KLU breaks it.

## Model

`linkchan/model.py` computes the eye margin of each die from block simulations that the `model` bench makes
at the run's corner and mismatch sample:

- the data line as the sampler has tracked it at each bit of the frame, from the driver, line and samplers,
- the held vd and the sampled swing with the references driven by the pair and loaded by the other 63
  receivers of the bus, at the smallest one level,
- the sampler's gain, from the offset slice at two line levels,
- the trimmed offsets of both sense amplifiers at the corner, after the production trim at 1.2 V and 27 C,
- the noise sigma (.noise estimate).

The held vd of each bit is vd = vd(anchor) + gain x (v(hd) - anchor), the eye margin is the smallest |vd|
less the worse trimmed offset and seven noise sigma, and the error rate is the mean over the frame's bits
of the Gaussian tail beyond each bit's vd, with every bit taken at the worse sense amplifier.
