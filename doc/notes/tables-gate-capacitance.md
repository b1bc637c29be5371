# Sizing tables: gate capacitance without overlap

## Symptom
The cgg_ff_per_um column of `tables/gmid_nmos.csv` read 0.61 fF/um at L = 0.13 um and vgs = 1.2 V, while a
gate-charge transient of the same device gives 1.69 fF/um (NMOS 3.72 and 6.12 fF/um at L = 0.35 and
0.6 um, PMOS 1.43 and 3.47 fF/um at L = 0.13 and 0.35 um, sg13_lv, typ). At short L every gate load taken
from the table was about a third of the real one.

## Cause
`tools/sweep_devices.py` read the operating-point parameter cgg of the PSP device. In PSP, cgg is the
intrinsic part alone, and the gate overlap and fringe are reported separately as cgsol and cgdol. At
L = 0.13 um the overlap and fringe are about 1.3 fF/um, twice the intrinsic part. The ft column was
right all along, since PSP's fug already uses the whole gate capacitance.

## Fix
The sweep now writes cgg + cgsol + cgdol. At four gate voltages of a 2/0.13 um NMOS and PMOS this sum
equals the imaginary part of the small-signal gate current of an .ac run with the other terminals
held, within about 0.1%, and it costs no extra run. `tests/test_sweep_devices.py` holds the table at
L = 0.13 um (NMOS) and L = 0.35 um (PMOS), vgs = 1.0 V, to the charge that a 20 mV gate step draws from
the gate source within 10% (1.826 fF/um against 1.826 for the NMOS). The old value fails that test.

Every figure that the benches measure comes from transistors and is unchanged. The hand estimates in
the comments were rechecked with the corrected table. A switching node's gate load is the table's
value averaged over a 0 to 1.2 V swing, plus the schematic's estimated wire load:

| Node | Figure in the comment | Corrected | Still holds |
|---|---|---|---|
| hd, h1, h0 (sampler) | hold units at least 10 times the gate capacitance | 5.3 fF an input gate at \|vgs\| = 1.2 V, 12 times | yes |
| input devices (strongarm) | 2.9 fF/um at \|vgs\| = 1.2 V | 3.9 fF/um | |
| trim unit (trim_caps) | 0.48 fF/um | 1.27 fF/um off, 1.74 at vgs = 0.8 V; the switched part stays 0.07 fF a unit, and the overlap puts 2.9 fF on each output node at every code | yes (LSB from the trim_caps testbench) |
| dn (vtdrv) | 20 fF | 25 fF (XM10 22 fF, wire 3 fF) | no |
| fb and kfb (vtdrv) | 25 and 6 fF | 16 to 21 and 3 fF (operating point at typ) | yes |
| evb (strongarm) | 8 fF | 6.4 fF | yes |
| setd, setr (strongarm) | 2 fF | 0.9 fF | yes |
| clk_b (clkgen) | 12 fF | 12.7 fF (gates 10.7 fF) | about |
| trk1_b, trk2_b (clkgen) | 10 fF | 4.9 fF of gates | yes |
| trk, trk_line (clkgen into the sampler) | 21 fF | 16 fF, 22 fF with the switches fully on | yes |
| shr1, shr2 (clkgen into the sampler) | 10 fF | 11.4 fF (gates 9.4 fF), 13.3 fF with the switches fully on | no |
| ev1, ev2 (clkgen into the strongarm) | 5 fF | 5.2 fF | yes |
| pass1_b (rx_mux) | 2 fF | 2.5 fF | no |
| sel_b, sel_late, pass1, pass2, pass2_b, hold (rx_mux) | 2 fF | 0.5 to 1.9 fF | yes |

No size was changed. dn, shr and pass1_b carry more than their inverter_delay row, so those stages are
slower than the row says (pass1_b about 38 ps fall and 47 ps rise at typ instead of 35 and 42 ps), which
the transistor benches already include.
