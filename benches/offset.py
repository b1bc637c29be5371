#!/usr/bin/env python3
"""Offset of both sense amplifiers before and after the production trim"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import trim  # noqa: E402
from linkchan.ngspice import Session  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
STDCELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice")

# Decisions are read at the end of each sense amplifier's second evaluation. The first one of
# sense amplifier 2 starts from hold nodes that the operating point leaves undefined.
READ_NS = {1: 4.95, 2: 6.20}
STOP_NS = 6.25
SOURCE_OHMS = 30

REFERENCES = """
Vdd vdd 0 {vdd}
Xref r1 r0 vdd 0 refpair
"""

SLICE = """
* supply and clock
Vdd vdd 0 {vdd}
Vclk clk_src 0 PWL(0 {vdd} 1.225n {vdd} 1.275n 0 2.475n 0 2.525n {vdd} 3.725n {vdd} 3.775n 0
+ 4.975n 0 5.025n {vdd} 7n {vdd})
Xbc clk clk_src vdd 0 sg13g2_buf_8

* references at the driver pair's levels, data input from the bench
.param vr1=0.3 vr0=0 vrx1=0.15 vrx2=0.15
Vr1 r1_src 0 {vr1}
Rr1 r1_src r1 %(ohms)d
Vr0 r0_src 0 {vr0}
Rr0 r0_src r0 %(ohms)d
Vrx1 rx1_src 0 {vrx1}
Rrx1 rx1_src rx1 %(ohms)d
Vrx2 rx2_src 0 {vrx2}
Rrx2 rx2_src rx2 %(ohms)d

* trim pins
.param tm=0 s1=0 s2=0 c1=0 c2=0
Vtm tm 0 {tm * vdd}
Vs1 s1 0 {s1 * vdd}
Vs2 s2 0 {s2 * vdd}
Vb10 b10 0 {(floor(c1 / 1) - 2 * floor(c1 / 2)) * vdd}
Vb11 b11 0 {(floor(c1 / 2) - 2 * floor(c1 / 4)) * vdd}
Vb12 b12 0 {(floor(c1 / 4) - 2 * floor(c1 / 8)) * vdd}
Vb13 b13 0 {(floor(c1 / 8) - 2 * floor(c1 / 16)) * vdd}
Vb20 b20 0 {(floor(c2 / 1) - 2 * floor(c2 / 2)) * vdd}
Vb21 b21 0 {(floor(c2 / 2) - 2 * floor(c2 / 4)) * vdd}
Vb22 b22 0 {(floor(c2 / 4) - 2 * floor(c2 / 8)) * vdd}
Vb23 b23 0 {(floor(c2 / 8) - 2 * floor(c2 / 16)) * vdd}

* receiver slice without the mux, each sampler on its own data input
Xclkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen
Xdiv r1 r0 tap tm vdd 0 trim_div
Xs1 rx1 r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 0 sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vdd 0 strongarm
Xt1 xp1 xn1 s1 b10 b11 b12 b13 vdd 0 trim_caps
Xs2 rx2 r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 0 sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vdd 0 strongarm
Xt2 xp2 xn2 s2 b20 b21 b22 b23 vdd 0 trim_caps
Cq1 q1 0 5f
Cq2 q2 0 5f
""" % {"ohms": SOURCE_OHMS}


def deck(header, netlist, body, vdd=None, temp=None):
    lines = ["* offset slice", f".include {header}"]
    # later lines win, so the trim condition overrides the run's corner
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    # A weak shunt on every node lets the operating point settle the floating hold nodes.
    lines += [".option rshunt=1e12", f".include {STDCELLS}", f".include {netlist}",
              f".include {Path(__file__).resolve().parent.parent / 'circuits' / 'refpair.sp'}",
              body, ".end"]
    return "\n".join(lines)


class Slice:
    """Decisions of both sense amplifiers of one receiver in a live ngspice."""

    def __init__(self, session, header, netlist, **condition):
        self.session = session
        self.runs = 0
        session.load(deck(header, netlist, REFERENCES, **condition))
        session.command("op")
        r1 = float(session.vector("v(r1)")[0])
        r0 = float(session.vector("v(r0)")[0])
        self.midpoint = (r1 + r0) / 2
        print(f"  references r1 = {r1 * 1e3:.1f} mV, r0 = {r0 * 1e3:.1f} mV", flush=True)
        session.load(deck(header, netlist, SLICE, **condition))
        session.command(f"alterparam vr1={r1}")
        session.command(f"alterparam vr0={r0}")

    def decide(self, codes, inputs=(0.0, 0.0), trim_mode=False):
        """One transient: both sense amplifiers decide with their codes and inputs (None: code 0, zero)."""
        settings = {"tm": int(trim_mode)}
        for amplifier, code, volts in zip((1, 2), codes, inputs):
            settings[f"vrx{amplifier}"] = self.midpoint + (volts or 0.0)
            code = code or trim.Code(0, 0)
            settings[f"s{amplifier}"] = code.sign
            settings[f"c{amplifier}"] = code.magnitude
        for name, value in settings.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"tran 50p {STOP_NS}n")
        self.runs += 1
        time = self.session.vector("time")
        vdd = float(self.session.vector("v(vdd)")[0])
        decisions = []
        for amplifier in (1, 2):
            q = self.session.vector(f"v(q{amplifier})")
            index = min(range(len(time)), key=lambda i: abs(time[i] - READ_NS[amplifier] * 1e-9))
            decisions.append(1 if q[index] > vdd / 2 else 0)
        return decisions

    def trim(self):
        return trim.run_together([trim.trim_search(), trim.trim_search()],
                                 lambda codes: self.decide(codes, trim_mode=True))

    def offsets(self, codes):
        """Input offset of each sense amplifier at its code, searched on both at once."""
        return trim.run_together([trim.offset_search(), trim.offset_search()],
                                 lambda inputs: self.decide(codes, inputs))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with (folder / "ngspice.log").open("w") as log:
        session = Session(log=log)
        print(f"trimming at {TRIM_VDD} V, {TRIM_TEMP} C", flush=True)
        at_trim = Slice(session, header, netlist, vdd=TRIM_VDD, temp=TRIM_TEMP)
        codes = at_trim.trim()
        print(f"  codes {codes[0]} and {codes[1]}", flush=True)
        runs = at_trim.runs

        print(f"measuring offset at {vdd} V, {temp} C", flush=True)
        here = Slice(session, header, netlist)
        before = here.offsets([None, None])
        after = here.offsets(codes)
        runs += here.runs
        for amplifier in (0, 1):
            print(f"  sense amplifier {amplifier + 1}: {before[amplifier] * 1e3:+.2f} mV untrimmed, "
                  f"{after[amplifier] * 1e3:+.2f} mV trimmed", flush=True)
    print(f"untrimmed_mv = {max(abs(value) for value in before) * 1e3:.4g}")
    print(f"trimmed_mv = {max(abs(value) for value in after) * 1e3:.4g}")
    for amplifier in (0, 1):
        print(f"code{amplifier + 1} = {codes[amplifier].signed()}")
    print(f"transients = {runs}")


if __name__ == "__main__":
    main()
