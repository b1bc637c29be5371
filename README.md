# Low-swing link channel on IHP SG13G2

This IP is one data channel of a low-swing on-chip link. It carries one bit per wire at 800 Mb/s over
5 mm of shielded TopMetal2, from an SRAM macro to the datapath, on 1.08 to 1.32 V from -40 to 105 C. A
threshold-voltage swing driver limits the line to about one NMOS threshold (near 0.3 V), and a dual
sense-amplifier receiver samples each bit onto hold capacitors and decides it while the line already carries
the next bit. A bus places one channel per wire and shares one pair of reference lines, regenerated every
cycle at the one and zero levels. The technique follows B.-D. Yang and L.-S. Kim, "High Speed and Low
Voltage Swing On-Chip BUS", Sections II to IV.

```
 din --[vtdrv]--[line 5 mm]-- rx --+--[sampler 1]--[strongarm 1 + trim_caps 1]--q1--[reg 1]--f1--+
                                   |                                                              +--[rx_mux]-- dout
 vdd --[vtdrv x48]-[line 5 mm]- r1 +--[sampler 2]--[strongarm 2 + trim_caps 2]--q2--[reg 2]--f2--+
 vss --[vtdrv x8]-[line 5 mm]- r0 --+   tap <--[trim_div]        clk --[clkgen]--> phases
```

## Results

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | From |
|---|---|---|---|---|---|---|
| Errors on the 128-bit pattern at 800 Mb/s, through the datapath's two flip-flops (bits) | 0 | 0 | 0 | 0 | 0 | channel bench, extracted core |
| Errors at 1.0 V (stretch, bits) | 0 | 0 | | | | channel bench, extracted core |
| Setup margin of the decision registers (ps) | 100 | 1175 | 372 | 310 | 1549 | channel bench, extracted core |
| Hold margin of the decision registers (ps) | 100 | 1088 | 1713 | 1784 | 780 | channel bench, extracted core |
| Setup margin of the datapath flip-flops on clk and its inverse (ps) | 100 | 664 | 246 | 266 | 843 | channel bench, extracted core |
| Hold margin of the datapath flip-flops on clk and its inverse (ps) | 100 | 378 | 649 | 624 | 256 | channel bench, extracted core |
| clk edge to dout (ns, for reading) | | 0.34 to 0.43 | 0.58 to 0.74 | 0.55 to 0.71 | 0.24 to 0.31 | channel bench, extracted core |
| Errors and glitches of the output stage alone | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | output bench, schematic |
| Held differential drift in evaluation (% of swing) | 10 | 4.5 | 6.7 | 6.3 | 5.2 | channel bench, extracted core |
| Channel power on PRBS7 data (uW) | 600 | 401 | 332 | 317 | 512 | channel bench, extracted core (the limit is at typ) |
| Reference pair power (uW, reported) | | 1216 | 755 | 662 | 2218 | channel bench, schematic pair |
| Smallest held differential vd (mV, for reading) | | 127 | 135 | 71 | 142 | channel bench, extracted core |
| Share residual at the start of evaluation (% of swing) | 5 | 0.41 | 0.40 | 0.61 | 0.40 | channel bench, extracted core |
| One level spread at the sampling edges (% of mean) | 10 | 13.1 (unmet) | 12.9 (unmet) | 13.4 (unmet) | 10.3 (unmet) | channel bench, schematic driver |
| Sampled r1 over the frame (mV) | 5 | 2.0 | 6.9 (unmet) | 5.6 (unmet) | 2.3 | channel bench, schematic pair |
| Holding-loop phase margin, worst loop (deg) | 45 | 63.7 | 63.5 | 61.7 | 73.5 | loop bench, schematic |
| Reference start-up after a 100 ns ramp, against a steady run at full supply (ns) | 100 | 0 | 46.9 | 3.1 | 0 | startup bench, schematic |
| Holding current of a driver (uA) | 10 at typ | 6.5 | 0.58 | 2.5 | 20 | vtdrv bench, schematic |
| Trim tap: held v(hd) - hm in trim mode, lane under the bus (mV) | 1 at 1.2 V, 27 C (budget, with the hold part) | 0.30 | 0.65 | -1.85 | -4.95 | tap bench, schematic |
| Held differential drift, core alone (%) | 10 | 4.67 | 4.45 | 4.58 | 4.97 | core bench, extracted core |
| Untrimmed offset, 40 samples (mV, reported) | | mean 1.60, sigma 9.57, worst 26.5 | | | | offset command, extracted core |
| Trimmed offset at 1.2 V, 27 C, 40 samples (mV) | 5 | 0.38 to 4.44 | | | | offset command, extracted core |
| Untrimmed offset at 1.08 V, -40 C and 105 C (mV, reported) | | -40 C: mean 0.88, sigma 7.89, worst 21.0; 105 C: mean -3.31, sigma 9.38, worst 32.3 | | | | offset command, extracted core |
| Trimmed offset at 1.08 V, -40 C and 105 C, 40 samples (mV) | 12 | 8.06 (-40 C), 9.88 (105 C) | | | | offset command, extracted core |
| Trim reach at 1.2 V, 27 C against the untrimmed offset, less 1.25 times it, 40 samples (mV) | 0 | 13.3 (27 C), 20.3 (-40 C), 6.1 (105 C) | | | | offset command, extracted core |
| Trim tap less the sampled midpoint, hold part, 40 samples (mV) | 1 (budget) | -1.53 to 1.38 (over) | | | | offset command, extracted core |
| Eye margin, smallest of 40 samples (mV) | 30 | 91.0 | 128.7 | 42.9 | 91.5 | model command (schematic blocks) |
| Model against transistors on the smallest vd (%) | 15 | 2.3 | 12.3 | 1.1 | 6.4 | agreement command, extracted core |
| Sampler and comparator noise, .noise estimate, mean of 40 samples (mV) | 1.5 (budget) | 1.49 | 1.00 | 1.55 (over) | 2.35 (over) | model command (schematic blocks) |
| Error rate bound, worst of 40 samples (log10) | | -997 | -4518 | -493 | -465 | model command (schematic blocks) |
| Logic testbench failures | 0 | 0 | | | | logic command, Icarus |
| Routed logic: worst setup and hold slack with a 5% derate (ns), violations | 0 | setup 0.191 (slow), hold 0.108 (fast), 0 violations | | | | flow command, routed lane_ctrl |
| Full-swing baseline power on PRBS7 data (uW, reported) | | 195 | | | | baseline deck, kit cells |

Every figure in the table comes from one `signoff run signoff/link.toml` in `.ci/run` on a clean clone
with an empty HOME on 2026-12-26, except the holding currents (vtdrv bench) and the tap figures. The
holding currents come from `signoff sim` runs on 2026-12-24 and the tap figures from `signoff sim` runs of
the tap bench on 2026-12-25 (600 ns, nominal die), since no row of the sign-off uses those benches. The
core bench's drift comes from `signoff run signoff/rx_core.toml` in the same `.ci/run`. The
margin rows and the output stage's rows are the project's own, at least 100 ps and no error or glitch.
Every margin is the time from a data transition to the rising clock edge at the flip-flop's pins, less the
setup or hold time of sg13g2_dfrbpq_1 that the kit's Liberty gives at the measured transitions. The kit has
Liberty at one condition for each process (typ 1.2 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C), so the
slow library stands in at slow_cold and the fast one at fast_hot. The channel ran with the receiver core
extracted from its layout, the decision registers (kit cells) and the driver, lines, clkgen, trim divider
and reference pair from their schematics. The model's noise is an estimate from .noise, because ngspice
has no periodic noise analysis and its devices are silent in transient. Every unmet figure is listed in
`signoff/pending`, and `doc/crossings.md` has each block's figures at the crossings of the specification's
ranges. `doc/datasheet.md` has the same figures for the user, with the energy per bit beside the baseline's.

The offset command trims each die once. Its run at 1.2 V and 27 C records the die's codes and the
thresholds it found there (`build/trim_records`), and the runs of the same die at 1.08 V take the codes
from that record, as a chip keeps its trim code. They search a threshold at 27 C themselves where the
record has none against their own offset. The agreement command keeps its channel run's figures
(`build/channel_memos`), named by a hash of the deck, the circuits that it instantiates, the models, the
supply and the sources that read it. So a planted fault in a cell that the channel does not use takes the
channel's figures from the sign-off's own run, and simulates only the model.

The whole of `.ci/run` on a clean clone took 103 minutes 11 s (746 CPU-minutes on 8 cores): the rows of
`link.toml` 98.7 minutes, its four planted faults 3.1 minutes, and the build, the tests and `rx_core.toml`
with its fault about a minute together. The machine ran 10 to 20 % slower than for the run before it (the
same channel runs took 807 to 952 s against 697 to 836). That is over the 60 minutes that the sign-off
should take, and the item is listed in `signoff/pending`. The rows run in the order of the locked limits,
so the four agreement runs come last and run alone for their last 12 minutes. Bench times in that run, one
thread each with the 8 cores shared:

| Bench | Runs | Each |
|---|---|---|
| channel | 4 corners and 1.0 V | 807 to 952 s |
| agreement (model part and a whole channel run) | 4 corners | 805 to 977 CPU-s; 73 to 97 under the planted fault, with the channel's figures from the memo |
| model | 40 samples at 4 corners | 92 to 233 CPU-s, 111 to 146 on average by corner |
| offset (extracted core) | 40 samples at 3 conditions | 121 to 243 CPU-s at 1.2 V, 27 C (162 on average); 42 to 234 at 1.08 V (87 and 79 on average at -40 C and 105 C), 79 of the 80 runs with their die's trim record |
| startup | 4 corners | 63 to 94 s |
| output | 4 corners | 77 to 85 s |
| loop | 4 corners | 11 to 86 s |
| flow, baseline, logic | 1 each | 115, 27 and 4 s |

## Sign-off

The project needs the `signoff` command (installed on the project's machines, `signoff help`), which runs
every bench at the corners of `signoff/link.limits.toml` and holds each figure to the specification. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, and such a run is not a sign-off.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages of `requirements.txt`, draws rx_core, regenerates the stimulus and runs the channel bench at the typical corner |
| `make test` | the same set-up, then the tests |
| `make check` | regenerates the tables and stimulus, draws rx_core, runs the tests and the layout rule script, then `signoff run` on every configuration in `signoff/` (`link.toml` for the channel, `rx_core.toml` for the drawn core) |
| `make layout` | draws rx_core into `build/layout/rx_core.gds` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes `doc/crossings.md` (outside CI) |
| `make flow` | runs lane_ctrl through the stock OpenROAD flow and times it at the slow and fast corners (`doc/flow.md`) |
| `make plots` | draws the datasheet's curves from the last `signoff run` of `link.toml` |

On a fresh clone, `make sim` runs the channel and `make test` runs the tests. Each first installs the
Python packages of `requirements.txt` (once a build folder) and builds what it needs, so these two commands
do all the set-up that the project needs beyond the tools of the machine image (ngspice, KLayout, Magic,
netgen, signoff and the IHP SG13G2 PDK under `$PDK_ROOT`), also with an empty HOME. `.ci/run` calls
`make check`. The logic bench needs Icarus Verilog (`iverilog`, `vvp`) and the flow bench OpenROAD, Yosys
and OpenROAD-flow-scripts in `$FLOW_HOME`, all part of the machine image.

Five planted faults, each a patch in `tests/faults/` that the sign-off applies to a copy, show that the
checks catch a designer's slip. In the last run every one was caught:

| Fault | Slip | Caught by |
|---|---|---|
| select_inverted | clkgen drives the mux select from clk instead of its complement | row output_errors, 21 bit errors at every corner |
| refpair_16_drivers | the one reference is cut from 48 drivers to 16 | row ref_startup, 111.85 ns at slow_cold and slow_hot |
| hold_width_slip | a decimal point slips in one data hold unit's width in the sampler's schematic | row model_agreement, 90.9 to 146.9 % |
| update_bypassed | the trim pins are driven straight from lane_ctrl's shift register | row logic_bench, 117780 failures |
| hold_unit_open | the second data hold unit of each sampler is left unwired in the layout | LVS of rx_core (`rx_core.toml`) |

select_inverted also gives 29 errors in the channel bench at typ (a `signoff sim` run on a patched copy),
but the sign-off aims it at the output bench, which takes about a minute.

## Operation

The driver's PMOS pull-up charges the line until a long-channel NMOS sensor at the near end conducts and
turns the pull-up off through a NAND with the data. The NAND is armed while the input is low and disarmed
once it has cut the edge, so it draws no current while the line holds a one. A small keeper with a sensor
of its own then holds the line at the one level through a long run of ones, and the NMOS pull-down returns
the line to ground. The reference pair is 48 such drivers in parallel on the one line, with 60 pF of
cap_cmim at their common output, and eight on the zero line. Its inputs are tied, so only the keepers carry
the charge that the hold capacitors of 64 receivers take from r1 every bit (about 0.6 pC). A long NMOS
bleeds about 50 uA at typ from the one line to ground, so the keepers always conduct and the loop can also pull
the line down. The 48 drivers are simulated as one instance whose devices each carry m=48, which gives the
same figures as 48 instances (note "Reference pair: simulation time with 48 drivers").

The receiver has two identical halves. Half 1 tracks while clk is high and decides while clk is low, half 2
the other way. When a half's sampling edge arrives, its NMOS switches open and hold the line (hd), r1 (h1)
and r0 (h0) on cap_cmim capacitors. A share switch then joins h1 and h0, so both reference devices of the
PMOS-input StrongARM see the exact midpoint. The sense amplifier evaluates, and its SR latch holds the
decision for a full cycle. Each decision is registered in a kit flip-flop (rx_reg) one full period after
its own sampling edge, and rx_mux passes register 1 while clk is high and register 2 while clk is low,
each half a period after it was updated, onto a kept node that drives dout.

clkgen orders the phases of each half: the samplers open, the share switch closes and opens, and
evaluation starts. Its testbench (`benches/clkgen.sp`) prints every edge and the smallest gap between
phases that must not overlap; the gaps at the crossings of the specification's ranges are in
`doc/crossings.md`. When evaluation ends, the tail and both output nodes are reset, so every hold node
returns to its sampled voltage before its switch closes again.

### Registered output

A bit launched after clk edge n is held at edge n + 1 and decided while the other half samples. Its
decision is registered at edge n + 3, one full period after its sampling edge, and rx_mux passes it to
dout after edge n + 4, 0.24 ns (fast_hot) to 0.74 ns (slow_cold) after the edge at the lane's clk pin on
the extracted core. The datapath takes it on edge n + 5, with a flip-flop on clk where clk rises there and
with one on the inverse of clk where it falls, so two flip-flops together take every bit, each of them
every other bit. In the sign-off run these datapath flip-flops keep at least 246 ps of setup and 256 ps of
hold beyond the kit's figures at every corner, and 238 ps of hold at ff, 1.32 V, -40 C
(`doc/crossings.md`). The latency from the launching edge to the datapath's edge is five half-periods,
6.25 ns.

The decision registers are kit flip-flops (sg13g2_dfrbpq_1 in `circuits/rx_reg.sp`, sense amplifier 1's
clocked through a kit inverter) and sit outside the drawn core for now, so rx_core has the decisions q1
and q2 as outputs and the registered f1 and f2 as inputs. Their setup is the tighter margin at the slow
corners (310 ps at slow_hot), because a decision reaches q 1.7 to 2.0 ns after its sampling edge there
(note "Output: dout that no clock edge could take").

### Trim

Each sense amplifier has a 5-bit trim (sign s and bits b0 to b3) that switches binary-weighted PMOS
gate capacitors onto its output nodes. On the drawn core a code moves the threshold by about 3.0 mV at
1.2 V and 27 C, and the largest code against a sense amplifier's offset moves it by 42.4 to 47.9 mV over
the 40 samples (offset command, extracted core). The trim is weaker at low supply (about 30 mV at 1.08 V,
-40 C, on the nominal die), but the procedure uses it only at 1.2 V and 27 C.
The production procedure (`linkchan/trim.py`) runs at 1.2 V and 27 C with tm high, which feeds
the data samplers from the tap of the rhigh divider between r1 and r0. It waits until the tap has settled
(its time constant is about 50 ns at typ), sets the sign from the decision at code 0, finds b3 to b0 from
the MSB down, keeping each bit that leaves the decision unflipped, and then tries the next code once. Trim
lanes one at a time.

## Ports

| Pin | Direction | Description |
|---|---|---|
| din | in | data, full swing, launched 100 ps after a clk edge |
| clk | in | 400 MHz receiver clock |
| r1, r0 | in | the shared reference lines at the receiver end |
| tm | in | trim mode, feeds the data samplers from the trim divider |
| s1, b1[3:0], s2, b2[3:0] | in | trim codes of sense amplifiers 1 and 2 |
| q1, q2 | out | decisions of the two sense amplifiers, each held for one clock period |
| dout | out | received data, one bit each half-period, for flip-flops on clk and on its inverse |
| vdd, vss | supply | 1.08 to 1.32 V |

These are the lane's pins. dout changes after each clk edge and is taken on the next one, on clk and on
its inverse (see "Registered output"). The drawn core rx_core has two more inputs, f1 and f2, the
registered decisions, and one more supply pin, vdd_mux, which feeds rx_mux alone so that the mux's
switching current stays off the sense amplifiers' supply; the receiver ties it to vdd.

## Layout

rx_core (both samplers, both sense amplifiers, both trim arrays and rx_mux) is drawn by
`layout/rx_core.py` with gdstk and checked by the kit's KLayout DRC deck, by LVS with Magic and netgen, and
by the project's own rule script for LU.b and the wide-metal spacing rules (`tools/layout_rules.py`). Every
channel row and the offset rows run on the extracted core. `doc/layout.md` gives the floorplan and the
extracted loads.

![rx_core](doc/rx_core.png)

## Model, logic and datasheet

`doc/datasheet.md` is the user's datasheet: pins, operating conditions, the trim procedure, the results by
corner and the main curves. The Python model (`linkchan/model.py`, bench `benches/model.py`) predicts the
eye margin and error rate of each die from block simulations at the run's corner, and `benches/agreement.py`
compares its smallest sampled differential with a transistor run of the channel on the extracted core. Its
noise figure is an estimate from .noise (`linkchan/noise.py`), since ngspice's devices are silent in
transient. `rtl/lane_ctrl.sv` holds the trim register, the frame generator and the checker
(`doc/lane_ctrl.md`), and `benches/logic.py` runs its self-checking and reset testbenches in Icarus.
`benches/baseline.sp` drives the same line and pattern with a full-swing sg13g2_buf_8 into sg13g2_dfrbp_1
flip-flops, for the energy comparison in the datasheet.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (rx_reg holds the kit flip-flops of the decision registers), and the levels rx_core, receiver, lane and refpair |
| rtl/ | lane_ctrl in SystemVerilog |
| flow/ | lane_ctrl's OpenROAD configuration, constraints, hook scripts and timing script |
| benches/ | ngspice decks and their post scripts, and the offset, model, agreement, logic and flow command benches |
| linkchan/ | pattern, waveform reader, measurements, ngspice session, trim procedure, model, noise estimate, flow report readers, layout rules and net loads |
| layout/ | the rx_core layout script and its picture script |
| tools/ | table sweeps, stimulus writer, layout rule script, net load report, the crossings runner and the datasheet plots |
| tables/ | gm/ID, threshold and inverter delay tables, generated by `tools/sweep_devices.py` |
| tests/ | pytest tests of every measurement and script, the logic testbenches (tests/logic) and the planted faults |
| doc/ | the datasheet and its plots, the design review table, the layout, logic and flow guides, the crossings table and the notes on design failures |

The sizing tables, `benches/channel_stimulus.inc`, `benches/rx_slice_stimulus.inc`,
`doc/crossings.md`, `doc/rx_core.png` and `doc/plots/*.png` (by `tools/datasheet_plots.py` from the sign-off run) are generated files, committed with their generators.
