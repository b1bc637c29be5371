# Noise estimate of sampler and sense amplifier

ngspice has no periodic noise analysis, and its devices are silent in transient, so the random noise of
the sampled differential vd = v(hd) - (v(h1) + v(h0))/2 is an estimate from `.noise` and `.ac` runs at
fixed operating points. `linkchan/noise.py` makes it in one deck that the caller's ngspice session loads,
and `estimate(session, header, netlist, vdd, temp, one_level)` returns every part in volts rms. The model
calls it in its own session. The deck stays the session's current circuit afterwards, so load your own
deck again before you go on. `benches/noise.py` prints the same figures as a command bench.

## How the estimate is made

The estimate has three parts, which are independent and add as a root sum of squares.

| Part | Circuit in the deck | How |
|---|---|---|
| kT/C on hd | sampler tracking the line through 30 ohm, sense amplifier in reset, trim code 0 | `.noise` of v(hd), integrated over frequency |
| kT/C on the shared midpoint | the same sampler, h1 and h0 tracking r1 and r0 | `.noise` of v(h1) and v(h0), combined as kT/(C1 + C0) |
| input pair | sense amplifier with ev high, inputs at one_level/2, xp, xn, outd and outr held at 0 V by voltage sources | `.noise` of the difference of the currents into the xp and xn sources, referred to vd and integrated over the pair's noise bandwidth |

The integrated hold-node noise includes the switches, the source, the gates of the input devices and every
parasitic, so its effective capacitance kT/sigma^2 is printed as `hold_hd_ff` and `hold_mid_ff` (139 and
142 fF at typ against the 128 fF of two cap_cmim units). The density falls as one pole above the tracking
corner (about 1.3 GHz at typ) and then levels off at a floor that the device models' series resistances set,
so the integral stops at 100 times the corner and misses about 0.6 % of the variance. After the share
switch opens, its own kT/C moves charge between h1 and h0 and leaves their sum unchanged, which is what the
two reference devices see, so it is not counted.

For the input pair, holding the output nodes keeps the regeneration from running away. The differential
transconductance comes from an `.ac` run at 1 MHz. The pair integrates its current onto xp from the reset
level until the cross-coupled PMOS (XMPD) reaches its threshold, which the kit's PSP model reports at every
point of a DC sweep of the held output level. The integration time is the integral of C dV / I over that
sweep, with C the output node capacitance from an `.ac` run and I the current into the held node.
Integration over a time T weights noise by sinc^2(pi f T), whose integral over positive frequencies is
1/(2T), so the noise bandwidth is Bn = 1/(2T). The pair's noise is the input-referred density at Bn times
Bn, plus the flicker excess over that density from 1 Hz up to Bn.

Every `.noise` run uses the Sparse solver. ngspice 45 refuses `.noise` under KLU, its default solver is
Sparse, and no header of `signoff` selects KLU, but the deck ends with `.options sparse` because the last
`.options` line wins. The estimate fails unless ngspice reports Sparse for every `.noise` run.

## Checks in every run

The estimate raises an error, and gives no figure, when any of these fails:

- every noise density is finite and positive (some device models are known to give a fully-on switch
  negative thermal noise, which reads as nan or a value at or below zero),
- the density on hd, between 1 and 100 MHz, is at least half of 4kT Re(Z) of that node from an `.ac` run
  (`switch_ratio`), which shows that the sg13_lv sampler switches make their thermal noise,
- the density at the tap of the trim divider in trim mode, between 10 kHz and 1 MHz, is at least half of
  4kT Re(Z) of the tap (`rhigh_ratio`), which shows that rhigh makes noise in `.noise`,
- hd tracks the line level, the pair drives current into its output node, and every sweep reaches the
  frequencies and levels that the integrals need.

A network at rest gives both ratios as exactly 1. The runs below gave 1.019 to 1.029 for the switch and
1.001 to 1.004 for rhigh.

## Results

`signoff sim scratch/noise.toml noise --corner X` with the schematic cells, nominal die, one level 0.30 V at
every corner (the bench reads NOISE_ONE_LEVEL to change it):

| Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| sigma (mV) | 1.49 | 0.98 | 1.48 | 2.35 (over 1.5) |
| kT/C on hd (mV) | 0.173 | 0.146 | 0.186 | 0.203 |
| kT/C on the midpoint (mV) | 0.171 | 0.144 | 0.184 | 0.201 |
| input pair (mV) | 1.47 | 0.96 | 1.46 | 2.34 |
| of it flicker (mV) | 0.22 | 0.17 | 0.23 | 0.30 |
| transconductance (uS) | 273 | 235 | 180 | 305 |
| integration time (ps) | 49.2 | 96.6 | 90.2 | 26.1 |
| noise bandwidth (GHz) | 10.2 | 5.2 | 5.5 | 19.1 |
| input density at Bn (nV/sqrt(Hz)) | 14.4 | 13.1 | 19.3 | 16.7 |
| CPU time (s) | 2.1 | 1.8 | 1.6 | 2.5 |

At typ, one level 0.20 V gave 1.54 mV and 0.40 V gave 1.44 mV. Two mismatch samples at typ gave 1.48 and
1.49 mV.

## What it leaves out

The pair's figure is the upper end of its noise. The pair keeps integrating with less weight after the
cross-coupled PMOS conducts, which a longer effective time would count. An impulse-sensitivity run checked
this at typ and fast_hot: a charge of 2 aC was injected into xp at 5 ps steps through one evaluation (the
sense amplifier alone, ev rising through 1 kOhm in 50 ps), the difference of outd and outr was read where a
0.2 mV input had moved it by 10 mV, and the white output current density was weighted by the square of that
sensitivity from the moment the tail reached half its level. This gave an effective integration time of
76.7 ps at typ and 49.3 ps at fast_hot, 1.56 and 1.89 times the times above, and a pair noise (white part)
of 1.16 and 1.69 mV instead of 1.45 and 2.32 mV. The script of that run is not kept in the project, and the
run was made at these two corners only.

The estimate also leaves out the noise of the driver, the lines and the reference pair, which the hold
capacitors sample too, the noise that the share switch and the trim capacitors couple in while the switches
open, the gate noise of the input devices on their floating hold nodes during evaluation, and the
regeneration phase itself. Its noise sources are those of the operating point where evaluation starts, held
for the whole integration.
