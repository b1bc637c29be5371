# Flow: clock root over the fanout limit

## Symptom
With `CTS_BUF_DISTANCE = 100` the routed lane_ctrl met timing (worst setup slack 0.1965 ns at slow, worst
hold slack 0.1180 ns at fast, 5% derate), but the root buffer clkbuf_0_clk drove 16 clock buffers against
the Liberty fanout limit of 8 at both corners (`report_check_types -max_fanout` in `flow/timing.tcl`, flow
bench, slow and fast corners).

## Cause
The clock tree builder drew an H-tree of four levels over the 81 registers with segments of one wire unit
(18 um). At 100 um between buffers (two units) no level got a buffer, so the root drove the 16 leaf buffers
directly.

## Fix
`CTS_BUF_DISTANCE = 20` puts a buffer on every level of the tree. Every clock path now has 5 buffers (31
clock buffers in all), and no pin is over a slew, capacitance or fanout limit at either corner. On the same
RTL the worst setup slack became 0.1755 ns at slow and the worst hold slack 0.1096 ns at fast (flow bench,
both corners timed alone). `doc/flow.md` has the figures on the present RTL.
