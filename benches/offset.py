#!/usr/bin/env python3
"""Sense-amplifier offset before and after trim"""
import hashlib
import json
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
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
# period to the next) and moved on again while it is more than UNSETTLED_MV from its own steady state:
# a tenth of a trim code (3 mV at typ), and a fifth of the tap's own error against the sampled midpoint
# (budget-tap). Four dies of the offset command gave the same codes and offsets within 0.125 mV with
# 0.1 mV (one to six starts) and with 0.3 mV (two).
TAP_TAU_NS = 50.0
UNSETTLED_MV = 0.3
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

# trim step of one code, offset slice on the drawn core at typ, the guess of the untrimmed search
LSB_GUESS = 2.4e-3
# the largest code's shift of the threshold, the guess of its search: 42.4 to 47.9 mV over the 40 dies
# of the offset command at typ
FULL_CODE_SHIFT_V = 45e-3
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

# A die keeps the trim it was given at the trim condition, as a chip keeps its trim pins' code. A run that
# trims a die leaves a record of its codes and how its tap settled, and the run at the trim condition adds
# the thresholds that it found there; a run of the same die at another condition takes the codes from the
# record instead of trimming again. The trim is the same simulation in every run of a die, so its codes
# do not depend on which run made them. A record belongs to the die's models and cells (its deck less
# temperature and supply), the reading time, the slice's own ngspice options and the bench's sources, so
# that a change to any of them leaves no record to take.
RECORDS = ROOT / "build" / "trim_records"
RECORD_SOURCES = ("benches/offset.py", "linkchan/trim.py", "linkchan/ngspice.py", "linkchan/measure.py")
CONDITION_LINES = ("*", ".temp", ".param vdd=")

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


def deck(header, netlist, vdd, temp, state=None, save_all=False, receiver="core", options=""):
    """The slice at a supply and temperature, started from the node voltages of `state` if given. With
    save_all every node is kept, so that the state can be read back."""
    # later lines win, so the trim condition overrides the run's corner
    text = slice_text(ONE_V / 2, receiver)
    if save_all:
        text = text.split("\n.save")[0]
    if state is not None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(".ic ")) + "\n" + ic_lines(state)
    own = [f".option {options}"] if options else []
    lines = ["* offset slice", f".include {header}", *own, f".temp {temp}", f".param vdd={vdd}",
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


@dataclass
class Trimmed:
    """A die's production trim: the codes of both amplifiers, how its tap settled, and each amplifier's
    thresholds at the trim condition out of trim mode by signed code, as far as they have been found."""
    codes: list
    settle_periods: int
    starts: int
    unsettled: float
    tap_error: float
    thresholds: list = field(default_factory=lambda: [{}, {}])
    settle_cpu: float = 0.0
    trim_cpu: float = 0.0
    periods: int = 0
    recorded: bool = False


def die_key(header_text, netlist_text, receiver, read_after_ns, options="", sources=RECORD_SOURCES):
    """Name of a die's record: its deck's models and cells less the lines of the run's condition, the
    receiver, the reading time, the slice's own ngspice options and the bench's sources."""
    digest = hashlib.sha256()
    for line in header_text.splitlines():
        if not line.startswith(CONDITION_LINES):
            digest.update(line.encode() + b"\n")
    digest.update(b"\0" + netlist_text.encode())
    digest.update(f"\0{receiver}\0{read_after_ns:.6g}\0{options}\0{TRIM_VDD}\0{TRIM_TEMP}".encode())
    for name in sources:
        digest.update(b"\0" + (ROOT / name).read_bytes())
    return digest.hexdigest()[:32]


def record_path(header, netlist, receiver, read_after_ns, folder=RECORDS, options=""):
    key = die_key(Path(header).read_text(), Path(netlist).read_text(), receiver, read_after_ns, options)
    return Path(folder) / f"{key}.json"


def record_text(trimmed):
    return json.dumps({
        "codes": [[code.sign, code.magnitude] for code in trimmed.codes],
        "settle_periods": trimmed.settle_periods, "starts": trimmed.starts,
        "unsettled_v": trimmed.unsettled, "tap_error_v": trimmed.tap_error,
        "thresholds_v": [{str(code): value for code, value in sorted(found.items())} for found in trimmed.thresholds],
    }, indent=1) + "\n"


def read_record(text):
    """The trim of a record's text. A record that is not whole fails, so a run never takes half a trim."""
    try:
        data = json.loads(text)
        codes = [trim.Code(int(sign), int(magnitude)) for sign, magnitude in data["codes"]]
        thresholds = [{int(code): float(value) for code, value in found.items()} for found in data["thresholds_v"]]
        trimmed = Trimmed(codes=codes, settle_periods=int(data["settle_periods"]), starts=int(data["starts"]),
                          unsettled=float(data["unsettled_v"]), tap_error=float(data["tap_error_v"]),
                          thresholds=thresholds, recorded=True)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SettleError(f"a garbled trim record: {error!r}") from None
    values = [trimmed.unsettled, trimmed.tap_error] + [value for found in thresholds for value in found.values()]
    if len(codes) != 2 or len(thresholds) != 2 or not all(math.isfinite(value) for value in values):
        raise SettleError("a trim record needs two codes, two sets of thresholds and finite values")
    return trimmed


def load_record(path):
    """The die's recorded trim, or None where no run has left one."""
    path = Path(path)
    return read_record(path.read_text()) if path.is_file() else None


def write_whole(path, text):
    """Write a file through a partial copy of this process's own, so that a run that reads it at the same
    time finds either none or all of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.stem}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def save_record(path, trimmed):
    write_whole(path, record_text(trimmed))


class Slice:
    """Both sense amplifiers of one receiver in a paused transient, one decision each a clock period.

    In trim mode the slice starts from the settled state of its own die at its supply and temperature,
    otherwise from its operating point."""

    def __init__(self, session, header, netlist, vdd, temp, trim_mode=False, read_after_ns=READ_AFTER_NS,
                 receiver="core", options=""):
        self.session = session
        self.receiver = receiver
        self.options = options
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
                          receiver=self.receiver, options=self.options))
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


def reach(untrimmed, thresholds):
    """How far the largest code against an offset moves the threshold at the trim condition, from the
    thresholds there by signed code (0 and that largest code)."""
    code = full_code(untrimmed).signed()
    values = [untrimmed] + [thresholds.get(key, float("nan")) for key in (0, code)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"no trim reach from thresholds {thresholds} against {untrimmed}")
    return (thresholds[code] - thresholds[0]) * (1 if code > 0 else -1)


def headroom(untrimmed, reached, margin=REACH_MARGIN):
    """Reach of the trim against an offset less margin times the offset."""
    return reached - margin * abs(untrimmed)


def worst_headroom(untrimmed, reaches, margin=REACH_MARGIN):
    """The smaller headroom of the amplifiers, from their untrimmed offsets and the trim's reach against
    each."""
    if len(untrimmed) != len(reaches) or not untrimmed:
        raise ValueError("one reach for each untrimmed offset")
    return min(headroom(offset, reached, margin) for offset, reached in zip(untrimmed, reaches))


def thresholds_at(slice_, wanted, guesses):
    """Thresholds of each amplifier at the codes it wants, on a slice out of trim mode, in the order given.
    wanted[amplifier - 1] lists codes; guesses[amplifier - 1] takes a code and the thresholds found so far
    and returns the guess of its search. Returns a dictionary by signed code for each amplifier."""
    slice_.set("tm", 0)

    def item(code, guess):
        return lambda found: (code, guess(code, found), REACH_LIMIT_V)

    results = slice_.offsets([[item(code, guess) for code in codes] for codes, guess in zip(wanted, guesses)])
    return [{code.signed(): value for code, value in zip(codes, found)} for codes, found in zip(wanted, results)]


def production_trim(session, header, netlist, read_after_ns, receiver="core", options=""):
    """Settle the trim slice at the trim condition and trim both sense amplifiers from code 0. Returns
    the trim and the trim slice, still in trim mode."""
    started = time.process_time()
    print(f"trimming at {TRIM_VDD} V, {TRIM_TEMP} C", flush=True)
    at_trim = Slice(session, header, netlist, TRIM_VDD, TRIM_TEMP, trim_mode=True, read_after_ns=read_after_ns,
                    receiver=receiver, options=options)
    settle_cpu = time.process_time() - started
    print(f"  tap settled in {at_trim.settle_periods} periods over {at_trim.starts} starts, "
          f"{at_trim.unsettled * 1e3:.3f} mV from steady state ({settle_cpu:.1f} CPU-s)", flush=True)
    codes = at_trim.trim()
    trim_cpu = time.process_time() - started - settle_cpu
    print(f"  codes {codes[0]} and {codes[1]} ({trim_cpu:.1f} CPU-s)", flush=True)
    trimmed = Trimmed(codes=codes, settle_periods=at_trim.settle_periods, starts=at_trim.starts,
                      unsettled=at_trim.unsettled, tap_error=at_trim.tap_error, settle_cpu=settle_cpu,
                      trim_cpu=trim_cpu, periods=at_trim.periods)
    return trimmed, at_trim


def at_trim_condition(vdd, temp):
    return vdd == TRIM_VDD and temp == TRIM_TEMP


def trim_then_slice(session, header, netlist, vdd, temp, read_after_ns, receiver="core", records=RECORDS,
                    options=""):
    """The die's trim and its slice at the run's condition, out of trim mode, with the path of its record.
    At the trim condition the die is trimmed here and the slice is the trim slice itself. Elsewhere the
    codes come from the die's record where a run has left one, or the die is trimmed here and recorded.
    options are ngspice options of the slice beside the sign-off's own."""
    path = record_path(header, netlist, receiver, read_after_ns, records, options)
    if at_trim_condition(vdd, temp):
        trimmed, here = production_trim(session, header, netlist, read_after_ns, receiver, options)
        save_record(path, trimmed)
        print(f"measuring offset at {vdd} V, {temp} C", flush=True)
        here.set("tm", 0)
        return trimmed, here, path
    trimmed = load_record(path)
    if trimmed is None:
        trimmed, _ = production_trim(session, header, netlist, read_after_ns, receiver, options)
        save_record(path, trimmed)
    else:
        print(f"codes {trimmed.codes[0]} and {trimmed.codes[1]} from the die's trim at {TRIM_VDD} V, {TRIM_TEMP} C "
              f"(record {path.name})", flush=True)
    print(f"measuring offset at {vdd} V, {temp} C", flush=True)
    here = Slice(session, header, netlist, vdd, temp, read_after_ns=read_after_ns, receiver=receiver,
                 options=options)
    return trimmed, here, path


def missing_thresholds(trimmed, untrimmed):
    """The codes whose thresholds at the trim condition each amplifier still lacks for its reach: code 0
    and the largest code against its untrimmed offset."""
    return [[code for code in (trim.Code(0, 0), full_code(offset_)) if code.signed() not in found]
            for found, offset_ in zip(trimmed.thresholds, untrimmed)]


def trim_and_measure(session, header, netlist, vdd, temp, read_after_ns, records=RECORDS):
    """Trim both sense amplifiers at the trim condition, then find their offsets before and after trim
    at the run's condition, and the trim's reach against them at the trim condition."""
    trimmed, here, path = trim_then_slice(session, header, netlist, vdd, temp, read_after_ns, records=records)
    started = time.process_time()
    codes = trimmed.codes
    here_at_trim = at_trim_condition(vdd, temp)
    periods = 0 if here_at_trim else trimmed.periods
    # Start the untrimmed search where the trim code puts the offset. The trimmed search comes second,
    # some periods after the change of trim mode or the start of the slice. At the trim condition the
    # largest code against the untrimmed offset comes last.
    def against(found):
        code = full_code(found[0])
        return code, found[0] + math.copysign(FULL_CODE_SHIFT_V, code.signed()), REACH_LIMIT_V

    def searches(code):
        return [lambda found: (trim.Code(0, 0), -code.signed() * LSB_GUESS), lambda found: (code, 0.0)]

    results = here.offsets([searches(code) + ([against] if here_at_trim else []) for code in codes])
    before = [result[0] for result in results]
    after = [result[1] for result in results]
    periods += here.periods
    if here_at_trim:
        trimmed.thresholds = [{0: result[0], full_code(result[0]).signed(): result[2]} for result in results]
        save_record(path, trimmed)
    wanted = missing_thresholds(trimmed, before)
    if any(wanted):
        # A die whose record has no thresholds yet, or whose offset here lies the other way from the one
        # recorded, finds those that its reach needs on a slice of its own at the trim condition. They are
        # not recorded: only the run at the trim condition records thresholds, so that each run of a die
        # takes the same ones once that run has ended.
        print(f"thresholds at {TRIM_VDD} V, {TRIM_TEMP} C for the reach", flush=True)
        at_trim = Slice(session, header, netlist, TRIM_VDD, TRIM_TEMP, read_after_ns=read_after_ns)

        def guess(code, found, amplifier):
            if code.signed() == 0:
                return -codes[amplifier].signed() * LSB_GUESS
            zero = trimmed.thresholds[amplifier][0] if 0 in trimmed.thresholds[amplifier] else found[0]
            return zero + math.copysign(FULL_CODE_SHIFT_V, code.signed())

        found = thresholds_at(at_trim, wanted, [lambda code, found, amplifier=amplifier: guess(code, found, amplifier)
                                                for amplifier in (0, 1)])
        for known, new in zip(trimmed.thresholds, found):
            known.update(new)
        periods += at_trim.periods
    reaches = [reach(untrimmed, found) for untrimmed, found in zip(before, trimmed.thresholds)]
    here.offset_cpu = time.process_time() - started
    for amplifier in (0, 1):
        print(f"  sense amplifier {amplifier + 1}: {before[amplifier] * 1e3:+.2f} mV untrimmed, "
              f"{after[amplifier] * 1e3:+.2f} mV trimmed, reach {reaches[amplifier] * 1e3:.2f} mV against it",
              flush=True)
    return trimmed, before, after, reaches, periods, here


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
        trimmed, before, after, reaches, periods, here = with_retry(
            lambda read_after_ns: trim_and_measure(session, header, netlist, vdd, temp, read_after_ns))
    codes = trimmed.codes
    for amplifier in (0, 1):
        print(f"untrimmed{amplifier + 1}_mv = {before[amplifier] * 1e3:.4g}")
        print(f"trimmed{amplifier + 1}_mv = {after[amplifier] * 1e3:.4g}")
        print(f"code{amplifier + 1} = {codes[amplifier].signed()}")
        print(f"trim_reach{amplifier + 1}_mv = {reaches[amplifier] * 1e3:.4g}")
    print(f"untrimmed_mv = {max(abs(value) for value in before) * 1e3:.4g}")
    print(f"trimmed_mv = {max(abs(value) for value in after) * 1e3:.4g}")
    print(f"trim_headroom_mv = {worst_headroom(before, reaches) * 1e3:.4g}")
    print(f"tap_settle_periods = {trimmed.settle_periods}")
    print(f"tap_unsettled_mv = {trimmed.unsettled * 1e3:.3g}")
    print(f"tap_error_mv = {trimmed.tap_error * 1e3:.4g}")
    print(f"trim_recorded = {int(trimmed.recorded)}")
    print(f"periods = {periods}")
    print(f"settle_cpu_s = {trimmed.settle_cpu:.3g}")
    print(f"trim_cpu_s = {trimmed.trim_cpu:.3g}")
    print(f"offset_cpu_s = {here.offset_cpu:.3g}")
    print(f"cpu_s = {time.process_time() - started:.3g}")


if __name__ == "__main__":
    main()
