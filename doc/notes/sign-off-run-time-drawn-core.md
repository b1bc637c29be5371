# Sign-off run time with the offset rows on the drawn core

## Symptom
Once the offset command ran on the extracted rx_core, `.ci/run` on a clean clone took 146 minutes 52 s
(2026-12-25, 8 cores): the rows of `link.toml` 123.4 minutes and its faults 22.2, against 79.5 minutes
before. That is past the two hours that CI allows, and CI stopped it.

## Cause
Three benches made most of the 999 CPU-minutes of that run:

| Bench | Runs | CPU-minutes | CPU-s a run on average |
|---|---|---|---|
| offset (extracted core) | 40 samples at 3 conditions | 471 | 180 at 1.2 V, 27 C; 279 and 244 at 1.08 V, -40 C and 105 C |
| model | 40 samples at 4 corners | 375 | 117 to 155 by corner |
| channel and agreement | 9 | 98 | 490 to 836 |

- **The slice.** It holds 416 devices on the drawn core: 274 in the core, of which 156 are the trim
  units and their AND gates, and 128 in clkgen. A period of 2.5 ns takes about 3.5 CPU-s, and 90 % of
  that is device evaluation (ngspice's own count).
- **The tap.** The trim slice restarted until its tap was within 0.1 mV of steady state. The tap moves by
  0.1 to 0.3 mV from start to start with the fast settling that each start brings. So the
  starts wandered around the steady state: 21 periods and 4.5 starts on average, and up to 78 periods.
- **Repeated trims.** Every offset run trimmed its die again at 1.2 V, 27 C, three times a die in all.
  Each run at 1.08 V then searched three thresholds at 27 C for the reach, whose guesses were 9 mV short.
  The model's runs at slow_cold and slow_hot trimmed the same ss die twice.
- **Operating points.** Each operating point of the slice first spent 3 to 6 CPU-s in direct iterations
  that failed, before gmin stepping found it.
- **Faults.** signoff gives each of the four planted faults a quarter of the cores. The agreement fault
  therefore ran its four channel runs two at a time, for 22 minutes, though the fault does not touch
  the channel's circuits.

## Fix
- The tap is taken as settled within 0.3 mV, a tenth of a trim code. On four dies at typ this gave the same
  codes and offsets (within 0.125 mV) in 9 periods and two starts.
- The model's offset slice runs with the trapezoidal rule and goes straight to gmin stepping for its
  operating point, which takes about 28 % fewer Newton iterations. It moved the model's trimmed offsets
  by at most 0.25 mV (slow_cold and slow_hot, sample 1). The offset command keeps gear. On eight dies trap
  gave it the same codes, but with the looser settling it moved sample 40's tap in trim mode by 1.1 to
  1.4 mV against gear. That die then kept code 0 and +4.9 mV at 1.2 V, 27 C, where gear gave code -1 and
  1.6 mV. The model's driver, line and reference runs stay on gear, like the channel that the agreement
  row compares them with.
- A die keeps its trim: the run that trims a die records its codes in `build/trim_records`, and the run at
  the trim condition adds the thresholds it found there. A run of the same die at another condition takes
  them instead of trimming again. It still searches a threshold at 27 C itself where the record has none
  against its own offset.
- The search for the largest code's threshold starts 45 mV from the threshold at code 0, which the reach
  measures on the drawn core (42.4 to 47.9 mV). Before, it started 36 mV from it.
- The agreement command keeps its channel run's figures in `build/channel_memos`, named by a hash of
  the deck, the circuits that it instantiates from the run's cells, the header's models, the supply and
  process, and the sources that read its waveforms. The planted fault in the sampler's schematic leaves
  the channel's circuits as they were, so its agreement runs take the channel's figures from the memo of
  the sign-off's own run and simulate only the model.

The sign-off run that followed (`.ci/run` on a clean clone, 2026-12-26) took 103.2 minutes and 746
CPU-minutes, on a machine that ran the same channel runs 10 to 20 % slower than the day before. The rows
took 98.7 minutes and the faults 3.1. The offset command took 162 CPU-s a sample on average at 1.2 V,
27 C, and 87 and 79 at 1.08 V, where 79 of the 80 runs took their die's record. The model took 111 to 146
CPU-s on average by corner, and the agreement fault's runs 73 to 97 CPU-s each. The offset figures moved
by at most 0.4 mV against the run before (worst trimmed offset 4.44 mV at 1.2 V, 27 C, against 4.31). The
agreement and every channel figure came out the same, and the model's smallest eye margin at typ was
91.0 mV against 95.2. The run is still over the 60 minutes (review-FC-7). Its rows run in the order of
the locked limits, so the four agreement runs come last, and they run alone for their last 12 minutes.

A record's name is a hash of the die's models and cells (its header less temperature and supply), the
receiver, the reading time, the slice's own ngspice options and the bench's sources. A changed cell, corner, seed or bench therefore
finds no record. A garbled record fails the run.

The ideas not taken were these. Running signoff with twice the machine's cores ran each fault's corners
at once, but 16 simulations on 8 cores took 27 % more CPU time each (107 to 113 CPU-s against 85 to 89 for
the same dies at 1.2 V, 27 C). Loosening reltol to 1e-3 or 3e-4 moved thresholds by up to 1.25 mV and
changed trim codes. The trapezoidal rule on the model's driver, line and reference runs moved the largest zero at
slow_hot by 0.5 mV. Ideal phases in place of clkgen would no longer be the receiver as built.
