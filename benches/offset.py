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

# The trim slice starts from the periodic steady state of the nominal die (offset_state.ic) and runs
# whole periods until the tap's drift shows it within UNSETTLED_MV of its own steady state. The tap
# decays with the divider's time constant (50 ns with both samplers at typ, trim_div testbench), and
# no die may take longer than five of them.
STATE = Path(__file__).with_name("offset_state.ic")
STATE_PERIODS = 120
TAP_TAU_NS = 50.0
TAP_SETTLE_NS = 250.0
UNSETTLED_MV = 0.1
MIN_SETTLE_PERIODS = 4
SETTLE_PERIODS = 2

# trim step of one code, trim_caps testbench at typ
LSB_GUESS = 1.8e-3
# Read each decision this long after ev has fallen, and at least this long before trk rises.
READ_AFTER_NS = 0.05
READ_BEFORE_NS = 0.03
RETRY_SHIFT_NS = 0.005

SLICE = """
* supply and clock
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} %(rise)gn 50p 50p %(high)gn %(period)gn)
Xbc clk clk_src vdd 0 sg13g2_buf_8

* references and data inputs through the source impedance
Vr1 r1_src 0 %(one)g
Rr1 r1_src r1 %(ohms)d
Vr0 r0_src 0 0
Rr0 r0_src r0 %(ohms)d
Vrx1 rx1_src 0 %(mid)g
Rrx1 rx1_src rx1 %(ohms)d
Vrx2 rx2_src 0 %(mid)g
Rrx2 rx2_src rx2 %(ohms)d

* trim mode and code pins through a source resistance
Vtm tm_src 0 0
Rtm tm_src tm 10k
%(pins)s
* receiver slice without the mux, each sampler on its own data input
Xclkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen
Xdiv r1 r0 tap tm trk1_tap trk2_tap vdd 0 trim_div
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
.ic v(hd1)=%(mid)g v(h11)=%(one)g v(h01)=0 v(hd2)=%(mid)g v(h12)=%(one)g v(h02)=0

.save v(vdd) v(tap) v(q1) v(q2) v(ev1) v(ev2) v(trk1) v(trk2) v(shr1) v(shr2)
+ v(hd1) v(h11) v(h01) v(hd2) v(h12) v(h02)
"""

PINS = ["s1", "b1_0", "b1_1", "b1_2", "b1_3", "s2", "b2_0", "b2_1", "b2_2", "b2_3"]


def slice_text(midpoint):
    pins = "".join(f"V{pin} {pin}_src 0 0\nR{pin} {pin}_src {pin} 10k\n" for pin in PINS)
    return SLICE % {"rise": FIRST_RISE_NS, "high": PERIOD_NS / 2 - 0.05, "period": PERIOD_NS, "one": ONE_V,
                    "mid": midpoint, "ohms": SOURCE_OHMS, "pins": pins}


def deck(header, netlist, vdd, temp, state=None, save=True):
    # later lines win, so the trim condition overrides the run's corner
    text = slice_text(ONE_V / 2)
    if state is not None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(".ic ")) + "\n" + state
    if not save:
        text = text.split("\n.save")[0]
    lines = ["* offset slice", f".include {header}", f".temp {temp}", f".param vdd={vdd}",
             ".option rshunt=1e10", f".include {STDCELLS}", f".include {netlist}", text, ".end"]
    return "\n".join(lines)


def distance_to_steady(step, period_ns=PERIOD_NS, tau_ns=TAP_TAU_NS):
    """How far a node is from its steady state, from its change over the last period, if the rest of its
    settling is one exponential of time constant tau_ns."""
    ratio = math.exp(-period_ns / tau_ns)
    return abs(step) * ratio / (1 - ratio)


def state_nodes(names):
    """The circuit nodes among a plot's vectors: no branch currents, device-internal nodes or sources."""
    skip = {"time", "vdd", "clk_src"}
    return sorted(name for name in names
                  if name not in skip and "#" not in name and not name.startswith(("n.", "i(", "v(", "@"))
                  and not name.endswith("_src"))


def write_state(header, netlist, path):
    """Run the trim slice of the run's die at code 0 until its tap has settled and write every node's
    voltage at the phase of time zero as .ic lines."""
    session = Session(log=(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ngspice.log").open("w"))
    session.load(deck(header, netlist, TRIM_VDD, TRIM_TEMP, save=False))
    session.command(f"alter vtm dc = {TRIM_VDD}")
    session.command("op")
    stop = STATE_PERIODS * PERIOD_NS
    session.transient(STEP_PS * 1e-12, stop * 1e-9, stop * 1e-9)
    nodes = state_nodes(session.names())
    lines = ["* Periodic steady state of the offset slice in trim mode at code 0, 1.2 V and 27 C, nominal die.",
             f"* Generated by benches/offset.py with OFFSET_STATE_OUT set, after {stop:g} ns; do not edit."]
    lines += [f".ic v({node})={session.now(node):.7g}" for node in nodes]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {len(nodes)} node voltages to {path}", flush=True)


class Slice:
    """Both sense amplifiers of one receiver in a paused transient, one decision each a clock period."""

    def __init__(self, session, header, netlist, vdd, temp, state=None, read_after_ns=READ_AFTER_NS):
        self.session = session
        self.read_after_ns = read_after_ns
        self.vdd = vdd
        self.midpoint = ONE_V / 2
        self.periods = 0
        self.settle_periods = SETTLE_PERIODS
        self.unsettled = float("nan")
        self.tap_error = float("nan")
        session.load(deck(header, netlist, vdd, temp, state))
        self.set("tm", int(state is not None))
        session.command("op")
        self.rise = FIRST_RISE_NS + PERIOD_NS * SETTLE_PERIODS
        stop = (FIRST_RISE_NS + TAP_SETTLE_NS + 400 * PERIOD_NS) * 1e-9
        if state is None:
            session.transient(STEP_PS * 1e-12, stop, self.rise * 1e-9, MAX_STEP_PS * 1e-12)
        else:
            session.transient(STEP_PS * 1e-12, stop, FIRST_RISE_NS * 1e-9, MAX_STEP_PS * 1e-12)
            self.settle()
        self.reads = [self.reading_point(1, self.rise), self.reading_point(2, self.rise + PERIOD_NS / 2)]
        self.rise += PERIOD_NS

    def settle(self):
        """Run whole periods until the tap's drift from one clk rise to the next, continued as a single
        exponential of the divider's time constant, leaves it within UNSETTLED_MV of steady state."""
        taps = [self.session.now("v(tap)")]
        edge = FIRST_RISE_NS
        while True:
            edge += PERIOD_NS
            self.session.resume(edge * 1e-9)
            taps.append(self.session.now("v(tap)"))
            periods = len(taps) - 1
            self.unsettled = distance_to_steady(taps[-1] - taps[-2])
            if periods >= MIN_SETTLE_PERIODS and self.unsettled < UNSETTLED_MV * 1e-3:
                break
            if periods * PERIOD_NS >= TAP_SETTLE_NS:
                raise SpiceError(f"the tap is still {self.unsettled * 1e3:.3f} mV from steady state "
                                 f"after {periods} periods")
        self.settle_periods = periods
        self.rise = edge
        self.tap_error = self.held_differential(edge - 3 * PERIOD_NS)

    def held_differential(self, since_ns):
        """Mean held v(hd) - hm of both halves' decisions since a time, which in trim mode at code 0 is
        the tap less the sampled midpoint."""
        session = self.session
        time = session.vector("time")
        held = []
        for half in (1, 2):
            waves = [session.vector(f"v({name}{half})") for name in ("hd", "h1", "h0", "shr", "ev")]
            held += [item.held for item in measure.evaluations(time, *waves, self.vdd)
                     if item.share_start >= since_ns * 1e-9]
        if len(held) < 2:
            raise SpiceError(f"only {len(held)} trim-mode decisions after {since_ns:.2f} ns")
        return float(np.mean(held))

    def reading_point(self, amplifier, edge_ns):
        """Time after its clk edge at which an amplifier is read: its evaluation has ended and its
        samplers have not started to track again, so a new input set there is sampled in full."""
        session = self.session
        session.resume((edge_ns + PERIOD_NS / 2) * 1e-9)
        time = session.vector("time") * 1e9
        ev = session.vector(f"v(ev{amplifier})")
        trk = session.vector(f"v(trk{amplifier})")
        ended = None
        for now in np.arange(edge_ns + 0.05, edge_ns + PERIOD_NS / 2, 0.01):
            if ended is None and np.interp(now, time, ev) < self.vdd / 10:
                ended = now
            if ended is not None and np.interp(now, time, trk) > self.vdd / 10:
                read = ended + self.read_after_ns
                if read > now - READ_BEFORE_NS:
                    raise SpiceError(f"no time to read amplifier {amplifier} between ev falling at {ended:.3f} ns "
                                     f"and trk rising at {now:.3f} ns")
                return read - edge_ns
        raise SpiceError(f"ev{amplifier} or trk{amplifier} did not switch after the clk edge at {edge_ns:.3f} ns")

    def set(self, name, level):
        self.session.command(f"alter v{name} dc = {level * self.vdd}")

    def code(self, amplifier, code):
        self.set(f"s{amplifier}", code.sign)
        for bit in range(trim.BITS):
            self.set(f"b{amplifier}_{bit}", (code.magnitude >> bit) & 1)

    def data(self, amplifier, volts):
        self.session.command(f"alter vrx{amplifier} dc = {self.midpoint + volts}")

    def period(self, take):
        """One clock period: each amplifier's decision is read and handed to take(amplifier, decision)."""
        for amplifier, edge in zip((1, 2), (self.rise, self.rise + PERIOD_NS / 2)):
            self.session.resume((edge + self.reads[amplifier - 1]) * 1e-9)
            take(amplifier, 1 if self.session.now(f"v(q{amplifier})") > self.vdd / 2 else 0)
        self.rise += PERIOD_NS
        self.periods += 1

    def run(self, searches, apply):
        """Drive one search for each amplifier. Each request is applied when the amplifier's last
        decision is read, so it is sampled and decided on within the next period. The first requests
        are applied just after amplifier 2 has been read."""
        results = [None, None]
        for amplifier, search in zip((1, 2), searches):
            apply(amplifier, next(search))
        # Amplifier 1 already holds a sample of its old input when the first requests are applied.
        skip = [True, False]

        def take(amplifier, decision):
            index = amplifier - 1
            if skip[index]:
                skip[index] = False
                return
            if results[index] is not None:
                return
            try:
                apply(amplifier, searches[index].send(decision))
            except StopIteration as stop:
                results[index] = stop.value

        while any(result is None for result in results):
            self.period(take)
        return results

    def trim(self):
        return self.run([trim.trim_search(), trim.trim_search()], self.code)

    def offsets(self, codes, guesses):
        for amplifier, code in zip((1, 2), codes):
            self.code(amplifier, code)
        return self.run([trim.bracket_search(guess) for guess in guesses], self.data)


def trim_then_slice(session, header, netlist, vdd, temp, state, read_after_ns):
    """Trim both sense amplifiers at the trim condition, and return the trim slice, the codes and the
    slice at the run's condition, which is the trim slice itself at the trim condition."""
    print(f"trimming at {TRIM_VDD} V, {TRIM_TEMP} C", flush=True)
    at_trim = Slice(session, header, netlist, TRIM_VDD, TRIM_TEMP, state, read_after_ns)
    print(f"  tap settled in {at_trim.settle_periods} periods, "
          f"{at_trim.unsettled * 1e3:.3f} mV from steady state", flush=True)
    codes = at_trim.trim()
    print(f"  codes {codes[0]} and {codes[1]}", flush=True)

    print(f"measuring offset at {vdd} V, {temp} C", flush=True)
    if vdd == TRIM_VDD and temp == TRIM_TEMP:
        here = at_trim
        here.set("tm", 0)
    else:
        here = Slice(session, header, netlist, vdd, temp, read_after_ns=read_after_ns)
    return at_trim, codes, here


def trim_and_measure(session, header, netlist, vdd, temp, state, read_after_ns):
    """Trim both sense amplifiers at the trim condition, then find their offsets before and after trim
    at the run's condition."""
    at_trim, codes, here = trim_then_slice(session, header, netlist, vdd, temp, state, read_after_ns)
    periods = at_trim.periods
    # start the untrimmed search where the trim code puts the offset
    before = here.offsets([trim.Code(0, 0), trim.Code(0, 0)], [-code.signed() * LSB_GUESS for code in codes])
    after = here.offsets(codes, [0.0, 0.0])
    periods += here.periods
    for amplifier in (0, 1):
        print(f"  sense amplifier {amplifier + 1}: {before[amplifier] * 1e3:+.2f} mV untrimmed, "
              f"{after[amplifier] * 1e3:+.2f} mV trimmed", flush=True)
    return at_trim, codes, before, after, periods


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
    if os.environ.get("OFFSET_STATE_OUT"):
        if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
            print(f"no state written at {vdd} V, {temp} C: the state belongs to the trim condition")
            return
        write_state(header, netlist, Path(os.environ["OFFSET_STATE_OUT"]).resolve())
        return
    if not STATE.is_file():
        raise SystemExit(f"missing {STATE}: make offset-state writes it")
    state = STATE.read_text()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.process_time()
    with (folder / "ngspice.log").open("w") as log:
        session = Session(log=log)
        at_trim, codes, before, after, periods = with_retry(
            lambda read_after_ns: trim_and_measure(session, header, netlist, vdd, temp, state, read_after_ns))
    for amplifier in (0, 1):
        print(f"untrimmed{amplifier + 1}_mv = {before[amplifier] * 1e3:.4g}")
        print(f"trimmed{amplifier + 1}_mv = {after[amplifier] * 1e3:.4g}")
        print(f"code{amplifier + 1} = {codes[amplifier].signed()}")
    print(f"untrimmed_mv = {max(abs(value) for value in before) * 1e3:.4g}")
    print(f"trimmed_mv = {max(abs(value) for value in after) * 1e3:.4g}")
    print(f"tap_settle_periods = {at_trim.settle_periods}")
    print(f"tap_unsettled_mv = {at_trim.unsettled * 1e3:.3g}")
    print(f"tap_error_mv = {at_trim.tap_error * 1e3:.4g}")
    print(f"periods = {periods}")
    print(f"cpu_s = {time.process_time() - started:.3g}")


if __name__ == "__main__":
    main()
