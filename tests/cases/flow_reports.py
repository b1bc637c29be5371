"""Flow report excerpts"""

TIMING_SLOW = """\
== slow: worst hold path
Startpoint: rx_bits[0] (input port clocked by clk)
                                     0.307   slack (MET)
== slow: constraint check
== slow: end of constraint check
== slow: slew, capacitance and fanout violators
== slow: worst slack
worst slack max 0.1755
worst slack min 0.3068
"""

TIMING_FAST_FAILING = """\
== fast: constraint check
== fast: end of constraint check
== fast: worst slack
worst slack max 0.8909
worst slack min -0.0420
"""

UNCONSTRAINED = """\
== slow: constraint check
Warning: There are 2 unconstrained endpoints.
  tx_bits[0]
  tx_bits[1]
== slow: end of constraint check
"""

DRC_TWO = """\
violation type: Short
\tsrcs: net _123_ net _456_
\tbbox = ( 10.56, 20.34 ) - ( 10.72, 20.50 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net _12_ obs
\tbbox = ( 31.20, 40.11 ) - ( 31.38, 40.29 ) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

UNROUTED_THREE = """\
unrouted_nets = 3
_101_
_102_
tx_bits[1]
"""

FANOUT_VIOLATOR = """\
== slow: slew, capacitance and fanout violators
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     16     -8 (VIOLATED)

== slow: worst slack
worst slack max 0.1965
worst slack min 0.3002
"""
