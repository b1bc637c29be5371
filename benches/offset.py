#!/usr/bin/env python3
"""Sense-amplifier offset before and after trim"""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure, trim  # noqa: E402
from linkchan.ngspice import Session, SpiceError  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
STDCELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice")

# The references stand in for the reference pair at its typical one level, behind the line's resistance.
ONE_V = 0.30
SOURCE_OHMS = 30

PERIOD_NS = 2.5
FIRST_RISE_NS = 0.5
STEP_PS = 20.0
# Without a limit ngspice takes steps of half a nanosecond between edges and can step over a pause.
MAX_STEP_PS = 50.0

# The tap settles with the divider's time constant (50 ns with both samplers at typ, trim_div testbench),
# twenty periods, so the trim slice is not left to settle on its own. It runs from its operating point
# until the fast parts have died out, the tap and the nodes that follow it are moved by where the tap's
# drift, continued as one exponential of that time constant, would take them, and the slice starts again
# from there. Each start is checked over its last two periods (the tap alternates by about 10 uV from one
# period to the next) and moved on again while it is more than UNSETTLED_MV from its own steady state.
TAP_TAU_NS = 50.0
UNSETTLED_MV = 0.1
FIRST_PERIODS = 6
CHECK_PERIODS = 3
SETTLE_STARTS = 6
# A die whose starts do not converge runs on from its last start, for at most five time constants.
TAP_SETTLE_NS = 250.0
# The time constant differs from 50 ns at other process corners (about 35 ns at fast_hot), so after the
# first restart the factor from drift to distance is taken from the restarts themselves, within these
# bounds (time constants of about 15 to 150 ns).
FACTOR_BOUNDS = (6.0, 60.0)
# The hold nodes that share the tap's charge, and so its slow settling. The internal nodes of their
# capacitors follow them too, at the same voltage.
TAP_FOLLOWERS = ("tap", "hd1", "hd2", "xdiv.hf", "xdiv.n1", "xdiv.n0")
HOLD_FOLLOWERS = ("hd1", "hd2")
SAME_NODE_V = 1e-6
# The fill hold node sits this far below the tap in trim mode (typ), and starts there, because the
# operating point leaves it floating and its first connection would throw the tap far off.
FILL_BELOW_TAP_V = 0.0126
# the tm=0 slice: one period from its operating point, then one that gives the reading points
WARM_PERIODS = 1

# trim step of one code, offset slice on the drawn core at typ
LSB_GUESS = 2.4e-3
# At the trim condition the largest code must move the threshold by this many times an amplifier's
# untrimmed offset at the run's condition, and the search for that threshold runs this far from the
# midpoint.
REACH_MARGIN = 1.25
REACH_LIMIT_V = 0.1
# Read each decision this long after ev has fallen, and at least this long before trk rises.
READ_AFTER_NS = 0.05
READ_BEFORE_NS = 0.03
RETRY_SHIFT_NS = 0.005
# The shared data input of the core is set this long after the other half's sampler has opened.
WRITE_AFTER_NS = 0.02

SLICE = """
* supply and clock
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} %(rise)gn 50p 50p %(high)gn %(period)gn)
Xbc clk clk_src vdd 0 sg13g2_buf_8

* references through the source impedance
Vr1 r1_src 0 %(one)g
Rr1 r1_src r1 %(ohms)d
Vr0 r0_src 0 0
Rr0 r0_src r0 %(ohms)d

* trim mode and code pins through a source resistance
Vtm tm_src 0 0
Rtm tm_src tm 10k
%(pins)s
* phases and trim divider
Xclkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen
Xdiv r1 r0 tap tm trk1_tap trk2_tap vdd 0 trim_div
%(receiver)s
.save v(vdd) v(tap) v(q1) v(q2) v(ev1) v(ev2) v(trk1) v(trk2) v(trk1_line) v(trk2_line) v(shr1) v(shr2)
+ %(holds)s
"""

# The drawn core, as the receiver has it. Both samplers take the one data input, so each amplifier's
# input is set once the other amplifier has sampled its own.
CORE = """
* data input through the source impedance
Vrx rx_src 0 %(mid)g
Rrx rx_src rx %(ohms)d

* receiver core, with the registered decisions held low
Xcore rx r1 r0 tap trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel
+ s1 b1_0 b1_1 b1_2 b1_3 s2 b2_0 b2_1 b2_2 b2_3 q1 q2 0 0 dout vdd vdd 0 rx_core
Cq1 q1 0 3f
Cq2 q2 0 3f
Cdout dout 0 3f

* Start the hold nodes of the half that holds at time zero where tracking would have left them,
* since the operating point leaves them floating.
.ic v(xcore.hd1)=%(mid)g v(xcore.h11)=%(one)g v(xcore.h01)=0 v(xdiv.hf)=%(fill)g
.ic v(xcore.hd2)=%(mid)g v(xcore.h12)=%(one)g v(xcore.h02)=0
"""

# The schematic leaves without the mux, each sampler on its own data input (the model's slice)
LEAVES = """
* data inputs through the source impedance
Vrx1 rx1_src 0 %(mid)g
Rrx1 rx1_src rx1 %(ohms)d
Vrx2 rx2_src 0 %(mid)g
Rrx2 rx2_src rx2 %(ohms)d

* receiver slice without the mux
Xs1 rx1 r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 0 sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vdd 0 strongarm
Xt1 xp1 xn1 s1 b1_0 b1_1 b1_2 b1_3 vdd 0 trim_caps
Xs2 rx2 r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 0 sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vdd 0 strongarm
Xt2 xp2 xn2 s2 b2_0 b2_1 b2_2 b2_3 vdd 0 trim_caps
Cq1 q1 0 3f
Cq2 q2 0 3f
Csel sel 0 3f

* Start the hold nodes of the half that holds at time zero where tracking would have left them,
* since the operating point leaves them floating.
.ic v(hd1)=%(mid)g v(h11)=%(one)g v(h01)=0 v(hd2)=%(mid)g v(h12)=%(one)g v(h02)=0 v(xdiv.hf)=%(fill)g
"""

# hold nodes of each receiver, by the prefix of their names
PREFIX = {"core": "xcore.", "leaves": ""}
HOLDS = ("hd", "h1", "h0")

PINS = ["s1", "b1_0", "b1_1", "b1_2", "b1_3", "s2", "b2_0", "b2_1", "b2_2", "b2_3"]


class SettleError(SpiceError):
    """The trim tap does not reach its steady state, or a state to start from is garbled."""


def slice_text(midpoint, receiver="core"):
    pins = "".join(f"V{pin} {pin}_src 0 0\nR{pin} {pin}_src {pin} 10k\n" for pin in PINS)
    values = {"rise": FIRST_RISE_NS, "high": PERIOD_NS / 2 - 0.05, "period": PERIOD_NS, "one": ONE_V,
              "mid": midpoint, "fill": midpoint - FILL_BELOW_TAP_V, "ohms": SOURCE_OHMS, "pins": pins}
    values["receiver"] = {"core": CORE, "leaves": LEAVES}[receiver] % values
    values["holds"] = " ".join(f"v({PREFIX[receiver]}{name}{half})" for half in (1, 2) for name in HOLDS)
    return SLICE % values


def followers(receiver):
    """The nodes named in TAP_FOLLOWERS, as the receiver names them."""
    prefix = PREFIX[receiver]
    return tuple(prefix + name if name in HOLD_FOLLOWERS else name for name in TAP_FOLLOWERS)


def ic_lines(state):
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items()))


def deck(header, netlist, vdd, temp, state=None, save_all=False, receiver="core"):
    """The slice at a supply and temperature, started from the node voltages of `state` if given. With
    save_all every node is kept, so that the state can be read back."""
    # later lines win, so the trim condition overrides the run's corner
    text = slice_text(ONE_V / 2, receiver)
    if save_all:
        text = text.split("\n.save")[0]
    if state is not None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(".ic ")) + "\n" + ic_lines(state)
    lines = ["* offset slice", f".include {header}", f".temp {temp}", f".param vdd={vdd}",
             ".option rshunt=1e10", f".include {STDCELLS}", f".include {netlist}", text, ".end"]
    return "\n".join(lines)


def distance_to_steady(step, period_ns=PERIOD_NS, tau_ns=TAP_TAU_NS):
    """How far a node is from its steady state, from its change over the last period, if the rest of its
    settling is one exponential of time constant tau_ns."""
    ratio = math.exp(-period_ns / tau_ns)
    return abs(step) * ratio / (1 - ratio)


def tap_followers(state, names=TAP_FOLLOWERS, same=SAME_NODE_V):
    """The nodes of a state that follow the tap: the named hold nodes and every node at the voltage of one
    of them."""
    missing = [name for name in names if name not in state]
    if missing:
        raise SettleError(f"the slice has no node {', '.join(missing)}")
    levels = [state[name] for name in names]
    return sorted(node for node, value in state.items() if any(abs(value - level) <= same for level in levels))


def settling_factor(tau_ns=TAP_TAU_NS):
    """Distance to steady state per unit of change a period, for one exponential of time constant tau_ns."""
    if not tau_ns > 0:
        raise SettleError(f"no settling with a time constant of {tau_ns} ns")
    ratio = math.exp(-PERIOD_NS / tau_ns)
    return ratio / (1 - ratio)


def measured_factor(shift, step_before, step_after, default, bounds=FACTOR_BOUNDS):
    """The factor from change a period to distance that a shift of `shift` showed, which changed the
    change a period from step_before to step_after (a secant step). The default is kept where the two
    changes are too close to tell or the factor falls outside bounds."""
    for value in (shift, step_before, step_after, default):
        if not math.isfinite(value):
            raise SettleError(f"no settling factor from {shift}, {step_before} and {step_after}")
    if step_before == step_after:
        return default
    factor = shift / (step_before - step_after)
    return factor if bounds[0] <= factor <= bounds[1] else default


def moved_state(state, shift, names=TAP_FOLLOWERS):
    """The state with the tap and its followers moved by `shift` volts."""
    if not math.isfinite(shift):
        raise SettleError(f"no state moved by {shift} V")
    followers = set(tap_followers(state, names))
    return {node: value + shift if node in followers else value for node, value in state.items()}


def state_nodes(names):
    """The circuit nodes among a plot's vectors: no branch currents, device-internal nodes or sources."""
    skip = {"time", "vdd", "clk_src"}
    return sorted(name for name in names
                  if name not in skip and "#" not in name and not name.startswith(("n.", "i(", "v(", "@"))
                  and not name.endswith("_src"))


def reading_time(time_ns, ev, trk, edge_ns, vdd, read_after_ns=READ_AFTER_NS):
    """Time after its clk edge at which an amplifier is read: its evaluation has ended (ev below a tenth
    of the supply) and its samplers have not started to track again, so a new input set there is sampled
    in full."""
    ended = None
    for now in np.arange(edge_ns + 0.05, edge_ns + PERIOD_NS / 2, 0.01):
        if ended is None and np.interp(now, time_ns, ev) < vdd / 10:
            ended = now
        if ended is not None and np.interp(now, time_ns, trk) > vdd / 10:
            read = ended + read_after_ns
            if read > now - READ_BEFORE_NS:
                raise SpiceError(f"no time to read between ev falling at {ended:.3f} ns and trk rising at "
                                 f"{now:.3f} ns")
            return read - edge_ns
    raise SpiceError(f"ev or trk did not switch after the clk edge at {edge_ns:.3f} ns")


def opening_time(time_ns, trk, edge_ns, vdd):
    """Time after a clk edge at which a sampler has opened: its phase has fallen below a tenth of the
    supply within half a period."""
    window = (time_ns > edge_ns) & (time_ns < edge_ns + PERIOD_NS / 2)
    low = np.nonzero(window & (trk < vdd / 10))[0]
    if not len(low) or not np.any(window[:low[0]] & (trk[:low[0]] > vdd * 0.9)):
        raise SpiceError(f"no sampling edge within half a period of the clk edge at {edge_ns:.3f} ns")
    return float(time_ns[low[0]]) - edge_ns


class Slice:
    """Both sense amplifiers of one receiver in a paused transient, one decision each a clock period.

    In trim mode the slice starts from the settled state of its own die at its supply and temperature,
    otherwise from its operating point."""

    def __init__(self, session, header, netlist, vdd, temp, trim_mode=False, read_after_ns=READ_AFTER_NS,
                 receiver="core"):
        self.session = session
        self.receiver = receiver
        self.prefix = PREFIX[receiver]
        self.pending = {1: 0.0, 2: 0.0}
        self.header, self.netlist = header, netlist
        self.temp = temp
        self.read_after_ns = read_after_ns
        self.vdd = vdd
        self.trim_mode = trim_mode
        self.midpoint = ONE_V / 2
        self.periods = 0
        self.settle_periods = 0
        self.starts = 0
        self.unsettled = float("nan")
        self.tap_error = float("nan")
        if trim_mode:
            self.settle()
            self.find_reads(self.rise - PERIOD_NS)
            self.turn, self.last_read = 1, None
        else:
            self.start(None, 0)
            self.rise = FIRST_RISE_NS + (WARM_PERIODS + 1) * PERIOD_NS
            session.resume(self.rise * 1e-9)
            self.find_reads(self.rise - PERIOD_NS)
            # pause where amplifier 1 is read, so that its next decision samples what is set here
            session.resume((self.rise + self.reads[0]) * 1e-9)
            self.turn, self.last_read = 2, 1

    def start(self, state, periods, capture=()):
        """Load the slice from a state (or its operating point) and run whole periods, pausing at each
        multiple of the period, where the state was taken. Returns the tap at each pause, time zero
        included, and the states at the periods listed in capture."""
        session = self.session
        session.load(deck(self.header, self.netlist, self.vdd, self.temp, state, save_all=self.trim_mode,
                          receiver=self.receiver))
        self.starts += 1
        self.set("tm", int(self.trim_mode))
        stop = (FIRST_RISE_NS + 400 * PERIOD_NS) * 1e-9
        first = PERIOD_NS if periods else FIRST_RISE_NS
        session.transient(STEP_PS * 1e-12, stop, first * 1e-9, MAX_STEP_PS * 1e-12)
        if not periods:
            return [], {}
        taps = [float(session.vector("v(tap)")[0]), session.now("v(tap)")]
        states = {}
        for period in range(1, periods + 1):
            if period > 1:
                session.resume(period * PERIOD_NS * 1e-9)
                taps.append(session.now("v(tap)"))
            if period in capture:
                states[period] = {node: session.now(node) for node in state_nodes(session.names())}
        self.settle_periods += periods
        return taps, states

    def settle(self):
        """Bring the trim slice to its steady state: start from the operating point, and while the tap's
        drift leaves it too far from steady state, start again with it and its followers moved on."""
        state, periods = None, FIRST_PERIODS
        factor = settling_factor()
        last = None
        while True:
            taps, states = self.start(state, periods, capture=(periods,))
            step = (taps[-1] - taps[-3]) / 2
            self.unsettled = distance_to_steady(step)
            print(f"  start {self.starts}: tap {taps[-1] * 1e3:.3f} mV after {periods} periods, "
                  f"{self.unsettled * 1e3:.3f} mV from steady state", flush=True)
            if self.unsettled < UNSETTLED_MV * 1e-3:
                break
            if self.starts == SETTLE_STARTS:
                periods = self.run_out(taps, periods)
                break
            if last is not None:
                factor = measured_factor(last[1], last[0], step, factor)
            shift = step * factor
            state, periods = moved_state(states[periods], shift, followers(self.receiver)), CHECK_PERIODS
            last = (step, shift)
        self.rise = periods * PERIOD_NS + FIRST_RISE_NS
        self.session.resume(self.rise * 1e-9)
        self.tap_error = self.held_differential(self.rise - 3 * PERIOD_NS)

    def run_out(self, taps, periods):
        """Run on, a period at a time, from the last start. On some dies the drift of each start is
        no better than the one before, because the tap moves by a few microvolts from period to
        period, and the tap is then left to settle as it would from the operating point."""
        while self.unsettled >= UNSETTLED_MV * 1e-3:
            if periods * PERIOD_NS >= TAP_SETTLE_NS:
                raise SettleError(f"the tap is still {self.unsettled * 1e3:.3f} mV from steady state after "
                                  f"{self.starts} starts and {periods} periods")
            periods += 1
            self.session.resume(periods * PERIOD_NS * 1e-9)
            taps.append(self.session.now("v(tap)"))
            self.unsettled = distance_to_steady((taps[-1] - taps[-3]) / 2)
            self.settle_periods += 1
        print(f"  ran on to {periods} periods, {self.unsettled * 1e3:.3f} mV from steady state", flush=True)
        return periods

    def find_reads(self, edge_ns):
        """Reading points of both amplifiers from the period that starts at the clk edge edge_ns."""
        time_ns = self.session.vector("time") * 1e9
        self.reads = []
        for amplifier, edge in ((1, edge_ns), (2, edge_ns + PERIOD_NS / 2)):
            ev = self.session.vector(f"v(ev{amplifier})")
            trk = self.session.vector(f"v(trk{amplifier})")
            try:
                self.reads.append(reading_time(time_ns, ev, trk, edge, self.vdd, self.read_after_ns))
            except SpiceError as error:
                raise SpiceError(f"amplifier {amplifier}: {error}") from None
        # The other half samples at the edge after which an amplifier is read.
        self.writes = []
        for amplifier, edge in ((1, edge_ns), (2, edge_ns + PERIOD_NS / 2)):
            other = self.session.vector(f"v(trk{3 - amplifier})")
            try:
                opened = opening_time(time_ns, other, edge, self.vdd)
            except SpiceError as error:
                raise SpiceError(f"sampler {3 - amplifier}: {error}") from None
            self.writes.append(max(self.reads[amplifier - 1], opened + WRITE_AFTER_NS))

    def held_differential(self, since_ns):
        """Mean held v(hd) - hm of both halves' decisions since a time, which in trim mode at code 0 is
        the tap less the sampled midpoint."""
        session = self.session
        time = session.vector("time")
        held = []
        for half in (1, 2):
            waves = [session.vector(f"v({self.prefix}{name}{half})") for name in HOLDS]
            waves += [session.vector(f"v({name}{half})") for name in ("shr", "ev")]
            held += [item.held for item in measure.evaluations(time, *waves, self.vdd)
                     if item.share_start >= since_ns * 1e-9]
        if len(held) < 2:
            raise SpiceError(f"only {len(held)} trim-mode decisions after {since_ns:.2f} ns")
        return float(np.mean(held))

    def set(self, name, level):
        self.session.command(f"alter v{name} dc = {level * self.vdd}")

    def code(self, amplifier, code):
        self.set(f"s{amplifier}", code.sign)
        for bit in range(trim.BITS):
            self.set(f"b{amplifier}_{bit}", (code.magnitude >> bit) & 1)

    def data(self, amplifier, volts):
        """Set an amplifier's input differential for its next decision. On the core, whose samplers share
        one input, it is only noted here and set by step()."""
        self.pending[amplifier] = volts
        if self.receiver != "core":
            self.session.command(f"alter vrx{amplifier} dc = {self.midpoint + volts}")

    def track(self, amplifier):
        """Set the shared input to an amplifier's request once the other amplifier has sampled, where the
        slice is paused at the reading point of the first, which tracks until its next sampling edge."""
        if self.last_read == amplifier:
            edge = self.rise if amplifier == 1 else self.rise - PERIOD_NS / 2
            if self.writes[amplifier - 1] > self.reads[amplifier - 1]:
                self.session.resume((edge + self.writes[amplifier - 1]) * 1e-9)
        self.session.command(f"alter vrx dc = {self.midpoint + self.pending[amplifier]}")

    def step(self):
        """Run on to the next reading point and return the amplifier read there and its decision.
        Amplifier 1 is read after the clk rise, amplifier 2 after the fall."""
        amplifier = self.turn
        if self.receiver == "core":
            self.track(3 - amplifier)
        offset = self.reads[0] if amplifier == 1 else PERIOD_NS / 2 + self.reads[1]
        self.session.resume((self.rise + offset) * 1e-9)
        decision = 1 if self.session.now(f"v(q{amplifier})") > self.vdd / 2 else 0
        if amplifier == 2:
            self.rise += PERIOD_NS
            self.periods += 1
        self.turn = 3 - amplifier
        self.last_read = amplifier
        return amplifier, decision

    def run_periods(self, count):
        for _ in range(2 * count):
            self.step()

    def run(self, programs, apply, primed=False):
        """Drive each amplifier through its own list of searches, one after another. Each item of a
        program is called with that amplifier's results so far and returns (setup, search). Each request
        is applied where that amplifier's last decision was read, so its next decision samples it. Where
        the first requests are applied, the other amplifier has already sampled its old input, and its
        next decision is dropped, unless the slice holds the first requests already (primed). Returns each
        amplifier's list of results."""
        queues = [list(program) for program in programs]
        results = [[] for _ in programs]
        current = [None, None]

        def begin(index):
            current[index] = None
            while queues[index]:
                setup, search = queues[index].pop(0)(results[index])
                setup()
                try:
                    apply(index + 1, next(search))
                except StopIteration as stop:
                    results[index].append(stop.value)
                    continue
                current[index] = search
                return

        for index in (0, 1):
            begin(index)
        stale = [not primed and self.last_read != index + 1 for index in (0, 1)]
        while any(search is not None for search in current):
            amplifier, decision = self.step()
            index = amplifier - 1
            if stale[index]:
                stale[index] = False
                continue
            if current[index] is None:
                continue
            try:
                apply(amplifier, current[index].send(decision))
            except StopIteration as stop:
                results[index].append(stop.value)
                begin(index)
        return results

    def trim(self):
        """The production trim of both amplifiers, from code 0 in trim mode, where the slice has settled."""
        program = [lambda _: (lambda: None, trim.trim_search())]
        return [result[0] for result in self.run([program, program], self.code, primed=True)]

    def offsets(self, searches):
        """Offset searches, one after another for each amplifier. searches[amplifier - 1] lists functions
        that take the amplifier's offsets so far and return the code and the guess of its next search.
        Returns each amplifier's offsets in that order."""
        def item(amplifier, choose):
            def start(found):
                code, guess, *limit = choose(found)
                bounds = {"low": -limit[0], "high": limit[0]} if limit else {}
                return (lambda: self.code(amplifier, code)), trim.bracket_search(guess, **bounds)
            return start
        return self.run([[item(amplifier, choose) for choose in chosen]
                         for amplifier, chosen in zip((1, 2), searches)], self.data)


def full_code(untrimmed, magnitude=trim.MAGNITUDE_MAX):
    """The code of a magnitude that moves the threshold against an offset."""
    return trim.Code(trim.RAISING_SIGN if untrimmed < 0 else 1 - trim.RAISING_SIGN, magnitude)


def reach(untrimmed, zero, up, down):
    """How far the largest code against an offset moves the threshold at the trim condition, from the
    thresholds there at code 0 and at the largest code up and down."""
    for value in (untrimmed, zero, up, down):
        if not math.isfinite(value):
            raise ValueError(f"no trim reach from thresholds {zero}, {up} and {down}")
    return up - zero if full_code(untrimmed).signed() > 0 else zero - down


def headroom(untrimmed, reached, margin=REACH_MARGIN):
    """Reach of the trim against an offset less margin times the offset."""
    return reached - margin * abs(untrimmed)


def worst_headroom(untrimmed, reaches, margin=REACH_MARGIN):
    """The smaller headroom of the amplifiers, from their untrimmed offsets and the trim's reach against
    each."""
    if len(untrimmed) != len(reaches) or not untrimmed:
        raise ValueError("one reach for each untrimmed offset")
    return min(headroom(offset, reached, margin) for offset, reached in zip(untrimmed, reaches))


def thresholds_at_trim(slice_, codes):
    """Thresholds of both amplifiers at code 0 and at the largest code up and down, on the trim slice
    out of trim mode. Returns (zero, up, down) for each amplifier."""
    slice_.set("tm", 0)
    largest = trim.MAGNITUDE_MAX * LSB_GUESS

    def zero(found, code):
        return trim.Code(0, 0), -code.signed() * LSB_GUESS

    def up(found):
        return full_code(-1.0), found[0] + largest, REACH_LIMIT_V

    def down(found):
        return full_code(1.0), found[0] - largest, REACH_LIMIT_V

    results = slice_.offsets([[lambda found, code=code: zero(found, code), up, down] for code in codes])
    return [tuple(result) for result in results]


def trim_then_slice(session, header, netlist, vdd, temp, read_after_ns, receiver="core", reach=False):
    """Trim both sense amplifiers at the trim condition, and return the trim slice, the codes and the
    slice at the run's condition, which is the trim slice itself at the trim condition. With reach, the
    thresholds at code 0 and at the largest codes are first found on the trim slice at another condition
    (its attribute thresholds)."""
    started = time.process_time()
    print(f"trimming at {TRIM_VDD} V, {TRIM_TEMP} C", flush=True)
    at_trim = Slice(session, header, netlist, TRIM_VDD, TRIM_TEMP, trim_mode=True, read_after_ns=read_after_ns,
                    receiver=receiver)
    at_trim.settle_cpu = time.process_time() - started
    print(f"  tap settled in {at_trim.settle_periods} periods over {at_trim.starts} starts, "
          f"{at_trim.unsettled * 1e3:.3f} mV from steady state ({at_trim.settle_cpu:.1f} CPU-s)", flush=True)
    codes = at_trim.trim()
    at_trim.trim_cpu = time.process_time() - started - at_trim.settle_cpu
    print(f"  codes {codes[0]} and {codes[1]} ({at_trim.trim_cpu:.1f} CPU-s)", flush=True)
    at_trim.thresholds = None

    if vdd == TRIM_VDD and temp == TRIM_TEMP:
        print(f"measuring offset at {vdd} V, {temp} C", flush=True)
        here = at_trim
        here.set("tm", 0)
        return at_trim, codes, here
    if reach:
        at_trim.thresholds = thresholds_at_trim(at_trim, codes)
        for amplifier, (zero, up, down) in enumerate(at_trim.thresholds, 1):
            print(f"  sense amplifier {amplifier}: {zero * 1e3:+.2f} mV at code 0, {up * 1e3:+.2f} and "
                  f"{down * 1e3:+.2f} mV at the largest codes", flush=True)
    print(f"measuring offset at {vdd} V, {temp} C", flush=True)
    here = Slice(session, header, netlist, vdd, temp, read_after_ns=read_after_ns, receiver=receiver)
    return at_trim, codes, here


def trim_and_measure(session, header, netlist, vdd, temp, read_after_ns):
    """Trim both sense amplifiers at the trim condition, then find their offsets before and after trim
    at the run's condition, and the trim's reach against them at the trim condition."""
    at_trim, codes, here = trim_then_slice(session, header, netlist, vdd, temp, read_after_ns, reach=True)
    started = time.process_time()
    periods = 0 if here is at_trim else at_trim.periods
    # Start the untrimmed search where the trim code puts the offset. The trimmed search comes second,
    # some periods after the change of trim mode or the start of the slice. At the trim condition the
    # largest code against the untrimmed offset comes last.
    def against(found):
        code = full_code(found[0])
        return code, found[0] + code.signed() * LSB_GUESS, REACH_LIMIT_V

    def searches(code):
        return [lambda found: (trim.Code(0, 0), -code.signed() * LSB_GUESS), lambda found: (code, 0.0)]

    results = here.offsets([searches(code) + ([against] if here is at_trim else []) for code in codes])
    before = [result[0] for result in results]
    after = [result[1] for result in results]
    if here is at_trim:
        # the untrimmed threshold is the one at code 0, and only the largest code against it is known
        thresholds = [(result[0], result[2], result[2]) for result in results]
    else:
        thresholds = at_trim.thresholds
    reaches = [reach(untrimmed, *found) for untrimmed, found in zip(before, thresholds)]
    periods += here.periods
    here.offset_cpu = time.process_time() - started
    for amplifier in (0, 1):
        print(f"  sense amplifier {amplifier + 1}: {before[amplifier] * 1e3:+.2f} mV untrimmed, "
              f"{after[amplifier] * 1e3:+.2f} mV trimmed, reach {reaches[amplifier] * 1e3:.2f} mV against it",
              flush=True)
    return at_trim, codes, before, after, reaches, periods, here


def with_retry(run):
    """Call run(read_after_ns). ngspice now and then runs past a pause, and then the same die is run
    again with its readings RETRY_SHIFT_NS later."""
    try:
        return run(READ_AFTER_NS)
    except SpiceError as error:
        if "the transient stopped at" not in str(error):
            raise
        print(f"  {error}; running again with the readings {RETRY_SHIFT_NS * 1e3:.0f} ps later", flush=True)
        return run(READ_AFTER_NS + RETRY_SHIFT_NS)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.process_time()
    with (folder / "ngspice.log").open("w") as log:
        session = Session(log=log)
        at_trim, codes, before, after, reaches, periods, here = with_retry(
            lambda read_after_ns: trim_and_measure(session, header, netlist, vdd, temp, read_after_ns))
    for amplifier in (0, 1):
        print(f"untrimmed{amplifier + 1}_mv = {before[amplifier] * 1e3:.4g}")
        print(f"trimmed{amplifier + 1}_mv = {after[amplifier] * 1e3:.4g}")
        print(f"code{amplifier + 1} = {codes[amplifier].signed()}")
        print(f"trim_reach{amplifier + 1}_mv = {reaches[amplifier] * 1e3:.4g}")
    print(f"untrimmed_mv = {max(abs(value) for value in before) * 1e3:.4g}")
    print(f"trimmed_mv = {max(abs(value) for value in after) * 1e3:.4g}")
    print(f"trim_headroom_mv = {worst_headroom(before, reaches) * 1e3:.4g}")
    print(f"tap_settle_periods = {at_trim.settle_periods}")
    print(f"tap_unsettled_mv = {at_trim.unsettled * 1e3:.3g}")
    print(f"tap_error_mv = {at_trim.tap_error * 1e3:.4g}")
    print(f"periods = {periods}")
    print(f"settle_cpu_s = {at_trim.settle_cpu:.3g}")
    print(f"trim_cpu_s = {at_trim.trim_cpu:.3g}")
    print(f"offset_cpu_s = {here.offset_cpu:.3g}")
    print(f"cpu_s = {time.process_time() - started:.3g}")


if __name__ == "__main__":
    main()
