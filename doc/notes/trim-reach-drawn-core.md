# Trim reach on the drawn core

## Symptom
The offset command, run on the extracted rx_core (`signoff sim signoff/link.toml offset --corner typ`, 40
samples at each offset condition), moved each sense amplifier's threshold by 14.1 to 16.8 mV at the
largest code at 1.2 V, 27 C, and by 8.9 to 13.4 mV at 1.08 V. Its untrimmed offsets reached -22.9 mV at
27 C and -28.1 mV at 1.08 V, 105 C, so three sense amplifiers ended the trim at code +15 or -15 and kept up
to 7.3 mV at the trim condition, and two kept up to 13.9 mV at 1.08 V, 105 C. The nominal die's threshold
sat 4.6 mV below the midpoint at code 0 on the drawn core and 0.1 mV below it on the schematic, in the
same slice. The schematic trim_caps testbench gave 1.8 mV a code and +-27 mV.

## Cause
Two faults of the drawn core added up.

The trim units were minimum NMOS devices with their gate on the output node. Their channel formed only
once the node passed an NMOS threshold, late in the integration, and the drawn core adds 6.4 fF of
wiring to each output node beside its 6.2 fF of devices. Each code therefore moved the threshold by
about 1 mV at 27 C and 0.7 mV at -40 C.

The StrongARM's regeneration nodes saw unequal couplings. evb's gate track ran on to its column at the
outer end, 1.2 um further beside outd than beside outr (0.935 against 0.809 fF). setr, the output of
outr's buffer, ran on a gate track beside outr's and reached the latch gate next to that buffer, which
added Miller capacitance that outd lacked (0.399 against 0.182 fF from each node to its own buffer's
output). In the extracted netlist of the nominal die, equalising the evb
couplings alone moved the threshold by +12.6 mV and equalising the buffer couplings alone by -6.6 mV.
The -4.6 mV of the nominal die was what remained of the two and of smaller couplings.

## Fix
Each unit is now a PMOS of 0.15/0.2 um with its gate on the output node and its source and drain on a
kit AND of the bit and the side, in one NWell with the kit cells' wells. With the control high its
channel holds from reset until the node passes vdd less a threshold, so it loads the node through the
whole integration. In the offset slice on the nominal die, W = 0.2 um at L = 0.13 um reached +-19 mV at
27 C, and L = 0.17 um +-32 mV. With L = 0.18 um the largest code moved the threshold by 34.9 to 39.2 mV
at 27 C over 40 samples, but one sense amplifier's untrimmed offset reached -31.5 mV at 1.08 V, 105 C
(-26.9 mV at 27 C), 0.2 mV more than that reach allows with the margin of 1.25. L = 0.2 um moves the
threshold by about 3.0 mV a code and +44 mV at the largest code on the nominal die at 27 C. The trim is
weaker at low supply (+29 and -32 mV at 1.08 V, -40 C, +37 and -40 mV at 105 C), but the procedure only
uses it at 27 C.

In the StrongARM, evb's gate track runs on past the last reset gate to the mirror of its column, setr's
gate track moved to the top track beside setd_latch, and the ev inverter and the latch stand 1.4 um from
the output buffers. The couplings are now 0.930 and 0.915 fF to evb and 0.182 and 0.217 fF to the
buffers' outputs, and the nominal die's threshold sits 2.1 mV above the midpoint at 27 C.

The offset command now simulates the slice on the extracted rx_core, whose two samplers share one data
input: each amplifier's input is set after the other half has sampled. At 1.2 V, 27 C it also finds the
thresholds at the largest codes, and it prints the reach against the untrimmed offset at the run's
condition and the headroom over 1.25 times that offset (rows `trim_headroom` and
`trim_headroom_low_supply`).
