#!/usr/bin/env python3
"""Sense-amplifier offset before and after trim"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import trim  # noqa: E402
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

# Five time constants of the trim divider (50 ns with both samplers at typ, trim_div testbench).
TAP_SETTLE_NS = 250.0
SETTLE_PERIODS = 2
# Read each decision this long after ev has fallen, and at least this long before trk rises.
READ_AFTER_NS = 0.05
READ_BEFORE_NS = 0.03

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


def deck(header, netlist, vdd, temp):
    # later lines win, so the trim condition overrides the run's corner
    lines = ["* offset slice", f".include {header}", f".temp {temp}", f".param vdd={vdd}",
             ".option rshunt=1e12", f".include {STDCELLS}", f".include {netlist}", slice_text(ONE_V / 2), ".end"]
    return "\n".join(lines)


class Slice:
    """Both sense amplifiers of one receiver in a paused transient, one decision each a clock period."""

    def __init__(self, session, header, netlist, vdd, temp, trim_mode, settle_ns):
        self.session = session
        self.vdd = vdd
        self.midpoint = ONE_V / 2
        self.periods = 0
        session.load(deck(header, netlist, vdd, temp))
        self.set("tm", int(trim_mode))
        session.command("op")
        self.rise = FIRST_RISE_NS + PERIOD_NS * (1 + int(settle_ns // PERIOD_NS))
        session.transient(STEP_PS * 1e-12, (self.rise + 400 * PERIOD_NS) * 1e-9, self.rise * 1e-9)
        self.reads = [self.reading_point(1, self.rise), self.reading_point(2, self.rise + PERIOD_NS / 2)]
        self.rise += PERIOD_NS

    def reading_point(self, amplifier, edge_ns):
        """Time after its clk edge at which an amplifier is read: its evaluation has ended and its
        samplers have not started to track again, so a new input set there is sampled in full."""
        session = self.session
        now = edge_ns + 0.05
        ended = None
        while now < edge_ns + PERIOD_NS / 2:
            session.resume(now * 1e-9)
            if ended is None and session.now(f"v(ev{amplifier})") < self.vdd / 10:
                ended = now
            if ended is not None and session.now(f"v(trk{amplifier})") > self.vdd / 10:
                read = ended + READ_AFTER_NS
                if read > now - READ_BEFORE_NS:
                    raise SpiceError(f"no time to read amplifier {amplifier} between ev falling at {ended:.3f} ns "
                                     f"and trk rising at {now:.3f} ns")
                return read - edge_ns
            now += 0.01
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

    def offsets(self, codes):
        for amplifier, code in zip((1, 2), codes):
            self.code(amplifier, code)
        return self.run([trim.offset_search(), trim.offset_search()], self.data)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.process_time()
    with (folder / "ngspice.log").open("w") as log:
        session = Session(log=log)
        print(f"trimming at {TRIM_VDD} V, {TRIM_TEMP} C", flush=True)
        at_trim = Slice(session, header, netlist, TRIM_VDD, TRIM_TEMP, True, TAP_SETTLE_NS)
        codes = at_trim.trim()
        print(f"  codes {codes[0]} and {codes[1]}", flush=True)
        periods = at_trim.periods

        print(f"measuring offset at {vdd} V, {temp} C", flush=True)
        if vdd == TRIM_VDD and temp == TRIM_TEMP:
            here = at_trim
            here.set("tm", 0)
        else:
            here = Slice(session, header, netlist, vdd, temp, False, SETTLE_PERIODS * PERIOD_NS)
        before = here.offsets([trim.Code(0, 0), trim.Code(0, 0)])
        after = here.offsets(codes)
        periods += here.periods
        for amplifier in (0, 1):
            print(f"  sense amplifier {amplifier + 1}: {before[amplifier] * 1e3:+.2f} mV untrimmed, "
                  f"{after[amplifier] * 1e3:+.2f} mV trimmed", flush=True)
    for amplifier in (0, 1):
        print(f"untrimmed{amplifier + 1}_mv = {before[amplifier] * 1e3:.4g}")
        print(f"trimmed{amplifier + 1}_mv = {after[amplifier] * 1e3:.4g}")
        print(f"code{amplifier + 1} = {codes[amplifier].signed()}")
    print(f"untrimmed_mv = {max(abs(value) for value in before) * 1e3:.4g}")
    print(f"trimmed_mv = {max(abs(value) for value in after) * 1e3:.4g}")
    print(f"periods = {periods}")
    print(f"cpu_s = {time.process_time() - started:.3g}")


if __name__ == "__main__":
    main()
