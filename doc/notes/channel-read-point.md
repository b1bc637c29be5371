# Channel: dout read point at the slow corners

## Symptom
The sign-off run counted 29 errors at slow_cold and at slow_hot on the extracted core with the final
reference pair, and none at typ and fast_hot. Every held differential was large (vd_min 137 mV at
slow_cold and 70 mV at slow_hot) and the drift was 6.4 %.

## Cause
The bench read dout 2.4 ns after the edge that closed each bit's sampler, a point chosen on the
schematic core at typ. On the extracted core, q1 is decided 1.85 ns after that edge at slow_hot, before
the mux opens, but the select-to-dout delay of the drawn mux is 1.05 ns there (0.68 ns from sel to the
pass enable, 0.36 ns on through the hold node and the output inverter), so dout took each bit between
2.3 ns and 2.55 ns after the edge. Read 0.2 ns later, every bit of both slow corners was right. The
delay is 0.5 ns at fast_hot, where dout holds each bit until 2.99 ns after the edge.

| Corner | dout takes the bit (ns after the edge) | holds it until (ns) |
|---|---|---|
| typ | 1.95 to 2.05 | 3.2 |
| slow_cold | 2.43 to 2.58 | 3.69 |
| slow_hot | 2.30 to 2.55 | 3.55 |
| fast_hot | 1.70 to 1.79 | 2.99 |

## Fix
dout is read 2.78 ns after the edge, the middle of the 2.58 to 2.99 ns that every corner shares, in
both the channel and the rx_slice benches, and the channel bench prints read_margin_ns, the smallest
time between a read point and a dout edge. It is 0.20 ns at slow_cold, 0.24 ns at slow_hot, 0.21 ns at
fast_hot and 0.42 ns at typ. A faster mux, drawn like a standard cell with shared gates, would widen
the shared window.

The read point has since given way to the registered output, which the datapath takes on clk edges (note
"Output: dout that no clock edge could take").
