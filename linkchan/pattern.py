"""Test pattern and bench timing"""

BIT_NS = 1.25
LAUNCH_NS = 0.10
PREAMBLE_BITS = 16
TRAILER_BITS = 4
PRBS_BITS = 64
RUN_BITS = 32
# Each decision is registered two edges after the edge that closed its sampler, the mux passes it
# on the next edge, and the datapath takes dout on the one after that.
REGISTER_EDGES = 2
DATAPATH_EDGES = 4


def prbs7(count, seed=0x7F):
    """PRBS7 from x^7 + x^6 + 1, shifted out of stage 7 of a Fibonacci register."""
    if not 0 < seed < 0x80:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def frame():
    """The 128-bit frame: 64 bits of PRBS7, then 32 ones and 32 zeros."""
    return prbs7(PRBS_BITS) + [1] * RUN_BITS + [0] * RUN_BITS


def preamble():
    return [index % 2 for index in range(PREAMBLE_BITS)]


def stream():
    """Every bit the bench sends: preamble, frame, trailer of zeros."""
    return preamble() + frame() + [0] * TRAILER_BITS


def launch_ns(index):
    """Time at which bit `index` of the stream leaves the bench, 100 ps after its clk edge."""
    return (index + 1) * BIT_NS + LAUNCH_NS


def capture_ns(index):
    """The clk edge that closes the sampler holding bit `index`."""
    return (index + 2) * BIT_NS


def register_ns(index):
    """The clk edge at which the decision on bit `index` is registered."""
    return capture_ns(index) + REGISTER_EDGES * BIT_NS


def datapath_ns(index):
    """The clk edge at which a flip-flop of the datapath takes bit `index` from dout, on clk where
    clk rises there and on its inverse where it falls."""
    return capture_ns(index) + DATAPATH_EDGES * BIT_NS


def edge_number(ns):
    return round(ns / BIT_NS)


def clock_high(edge):
    """clk is high after even edges: edge m sits at m x 1.25 ns."""
    return edge % 2 == 0


def prbs_window_ns():
    """Launch of the frame's first PRBS7 bit and of the bit after its last, the span that power is
    averaged over."""
    first = PREAMBLE_BITS
    return launch_ns(first), launch_ns(first + PRBS_BITS)


def frame_range():
    start = PREAMBLE_BITS
    return range(start, start + PRBS_BITS + 2 * RUN_BITS)


def stop_ns():
    return capture_ns(len(stream()) - 1) + 2 * BIT_NS
