#!/usr/bin/env python3
"""Channel model: eye margin and error rate of one die at one corner"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from linkchan import measure, model, noise, pattern  # noqa: E402
from linkchan.ngspice import Session, SpiceError  # noqa: E402
import offset  # noqa: E402

LEVELS = """
* supply, data and clock through kit buffers
Vdd vdd 0 {vdd}
Xbd din din_src vdd 0 sg13g2_buf_4
Xbc clk clk_src vdd 0 sg13g2_buf_8

* data driver and line
Xdrv din near vdd 0 vtdrv
Xline near rx line

* Both data samplers track the line as in the receiver. Kit gates open each bank one gate after its
* clk edge and reconnect it a delay gate later, as clkgen does, because clkgen's 128 devices would take
* most of the run.
Xlate late clk vdd 0 sg13g2_dlygate4sd3_1
Xphase1 trk1 clk late vdd 0 sg13g2_and2_2
Xphase2 phase2 clk late vdd 0 sg13g2_nor2_2
Xtrack2 trk2 phase2 vdd 0 sg13g2_buf_2
Xs1 rx r1 0 0 trk1 0 trk1 0 hd1 h11 h01 0 sampler
Xs2 rx r1 0 0 trk2 0 trk2 0 hd2 h12 h02 0 sampler
Vr1 r1 0 0.3

.option rshunt=1e10
.save v(rx) v(hd1) v(hd2) v(trk1) v(trk2)
"""

REFERENCES = """
* supply and clock through a kit buffer
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Xbc clk clk_src vdd 0 sg13g2_buf_8
Vtm tm 0 0
Vcode code 0 0

* data input through the driver's resistance and the line
Vrx rx_src 0 %(level).6g
Rrx rx_src rx_near 30
Xlrx rx_near rx line

* reference pair, the other 63 receivers of the bus, and this receiver without its mux
Xref r1 r0 vdd 0 refpair
Xbus r1 r0 clk btrk1 btrk2 bshr1 bshr2 vdd 0 busload
Xclkgen clk tm trk1 trk1_line trk1_tap shr1 ev1 trk2 trk2_line trk2_tap shr2 ev2 sel vdd 0 clkgen
Xdiv r1 r0 tap tm trk1_tap trk2_tap vdd 0 trim_div
Xs1 rx r1 r0 tap trk1_line trk1_tap trk1 shr1 hd1 h11 h01 0 sampler
Xa1 hd1 h11 h01 ev1 xp1 xn1 q1 vdd 0 strongarm
Xt1 xp1 xn1 code code code code code vdd 0 trim_caps
Xs2 rx r1 r0 tap trk2_line trk2_tap trk2 shr2 hd2 h12 h02 0 sampler
Xa2 hd2 h12 h02 ev2 xp2 xn2 q2 vdd 0 strongarm
Xt2 xp2 xn2 code code code code code vdd 0 trim_caps
Cq1 q1 0 3f
Cq2 q2 0 3f

.option rshunt=1e10
.save v(hd1) v(h11) v(h01) v(shr1) v(ev1) v(hd2) v(h12) v(h02) v(shr2) v(ev2)
"""

# the frame's last capture edge and the sampler's delay behind it
LEVELS_STOP_NS = pattern.capture_ns(pattern.frame_range()[-1]) + 0.75
# a sampler opens within this time of its clk edge at every corner
OPEN_WITHIN_NS = 0.6
# The frame ends in a run of zeros, whose levels repeat with their half once the line rests at ground.
# The levels run stops after the first CUT_ZEROS of them, and every later zero takes the level of the
# zero two bits before it, if the last two pairs already repeat within REPEAT_V. Otherwise it runs on,
# two bits at a time.
CUT_ZEROS = 8
REPEAT_V = 20e-6
# From its operating point the reference pair reaches its loaded level within three periods at
# slow_hot (0.8 mV from the tenth), so the decisions of the next two are read.
REFERENCE_PERIODS = 5
READ_PERIODS = 2
# A run whose first time points do not converge in ngspice's ten Newton iterations (seen under a
# faulted sampler at slow_hot, after source stepping) is run once more with this many.
NEWTON_RETRY = 100
# Reading points run through at each input level of the gain measurement: both halves have decided on
# their second sample of that level by the fifth, wherever the slice was paused. A half's first sample
# shares within 2.4 ns of the change, its second after 3.6 ns (typ).
GAIN_READS = 5
SECOND_SAMPLE_NS = 3.0
# ngspice options of the model's offset slice beside the sign-off's own. The trapezoidal rule takes about
# 28 % fewer Newton iterations than gear on the slice at the same tolerance, and the operating point goes
# straight to gmin stepping, where the first direct iterations fail. On the dies checked it moved a
# trimmed offset by at most 0.25 mV (slow_cold and slow_hot, sample 1), against eye margins of 43 mV and
# more (limit 30). It can move a die's tap in trim mode by about 1 mV, and with it a trim code of a die
# near a code's edge, so the offset command keeps the sign-off's gear. The driver, line and reference runs
# keep gear too, like the channel that the agreement row compares them with.
SLICE_OPTIONS = "method=trap noopiter"


def deck(title, header, netlist, vdd, temp, body, includes=()):
    return "\n".join([f"* {title}", f".include {header}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {offset.STDCELLS}", f".include {netlist}"]
                     + [f".include {ROOT / name}" for name in includes] + [body, ".end"])


def held_levels(time_s, trk, hold, indices, vdd):
    """v(hd) where its sampler starts to open (trk below 90 % of the supply) after the capture edge of
    each bit index, from the waveforms of both halves (dictionaries by half)."""
    # Read hd as trk starts to fall, before the switch's own charge lands on it.
    opens = {half: measure.crossings(time_s, trk[half], 0.9 * vdd, "fall") for half in (1, 2)}
    held = []
    for index in indices:
        edge = pattern.capture_ns(index) * 1e-9
        half = 2 if pattern.clock_high(index + 2) else 1
        after = opens[half][(opens[half] > edge) & (opens[half] < edge + OPEN_WITHIN_NS * 1e-9)]
        if not len(after):
            raise measure.MeasureError(f"sampler {half} does not open within {OPEN_WITHIN_NS} ns of the edge "
                                       f"at {edge * 1e9:.2f} ns")
        held.append(measure.value_at(time_s, hold[half], after[0]))
    return held


def completed_run(levels, length, repeat=REPEAT_V):
    """A run of equal bits continued to `length` from its first levels, each later bit at the level of
    the bit two before it, or None while the last two pairs differ by more than `repeat`."""
    levels = [float(level) for level in levels]
    if len(levels) >= length:
        return levels[:length]
    if len(levels) < 4 or not all(np.isfinite(levels)):
        raise measure.MeasureError(f"{len(levels)} levels cannot show a repeating run")
    if abs(levels[-1] - levels[-3]) > repeat or abs(levels[-2] - levels[-4]) > repeat:
        return None
    while len(levels) < length:
        levels.append(levels[-2])
    return levels


def levels(session, header, netlist, vdd, temp):
    """The data line as its sampler has tracked it, v(hd) where the sampler starts to open, for each bit
    of the frame, split into ones and zeros."""
    session.load(deck("driver and line levels", header, netlist, vdd, temp, LEVELS,
                      ["benches/channel_stimulus.inc"]))
    frame = list(pattern.frame_range())
    run_start = frame[-pattern.RUN_BITS]
    last = run_start + CUT_ZEROS - 1
    stop = (pattern.capture_ns(last) + 0.75) * 1e-9
    session.transient(20e-12, LEVELS_STOP_NS * 1e-9, stop)
    while True:
        time_s = session.vector("time")
        trk = {half: session.vector(f"v(trk{half})") for half in (1, 2)}
        hold = {half: session.vector(f"v(hd{half})") for half in (1, 2)}
        held = held_levels(time_s, trk, hold, range(frame[0], last + 1), vdd)
        run = completed_run(held[run_start - frame[0]:], pattern.RUN_BITS)
        if run is not None:
            break
        last = min(last + 2, frame[-1])
        session.resume((LEVELS_STOP_NS if last == frame[-1] else pattern.capture_ns(last) + 0.75) * 1e-9)
    print(f"  levels run to {session.now('time') * 1e9:.2f} ns, {frame[-1] - last} zeros of the last run "
          "taken from the two before them", flush=True)
    held = held[:run_start - frame[0]] + run
    bits = pattern.frame()
    ones = tuple(level for level, bit in zip(held, bits) if bit)
    zeros = tuple(level for level, bit in zip(held, bits) if not bit)
    return ones, zeros


def sampled_references(session, header, netlist, vdd, temp, level):
    """Held vd of a data line at `level`, and the sampled swing, with the references driven by the pair
    and loaded by the bus. Both are the mean of both halves' last decisions."""
    stop = 0.5 + REFERENCE_PERIODS * offset.PERIOD_NS
    for iterations in (None, NEWTON_RETRY):
        body = REFERENCES % {"level": level}
        if iterations:
            body += f"\n.option itl4={iterations}\n"
        session.load(deck("sampled references", header, netlist, vdd, temp, body,
                          ["circuits/refpair.sp", "benches/busload.inc"]))
        try:
            session.command(f"tran 20p {stop}n 0 50p")
            break
        except SpiceError as error:
            if iterations or "interrupted" not in str(error):
                raise
            print(f"  {error}; running again with {NEWTON_RETRY} Newton iterations a time point", flush=True)
    time_s = session.vector("time")
    decisions = []
    for half in (1, 2):
        waves = [session.vector(f"v({name}{half})") for name in ("hd", "h1", "h0", "shr", "ev")]
        decisions += [item for item in measure.evaluations(time_s, *waves, vdd)
                      if item.share_start > (stop - READ_PERIODS * offset.PERIOD_NS) * 1e-9]
    if len(decisions) < 2 * READ_PERIODS - 1:
        raise measure.MeasureError(f"only {len(decisions)} decisions in the last {READ_PERIODS} periods")
    return float(np.mean([item.held for item in decisions])), float(np.mean([item.swing for item in decisions]))


def held_at(slice_, line):
    """Mean held vd of both halves with both data inputs at `line`, from each half's second sample after
    the change: a hold node keeps part of its last input in its first one (10 % at slow_hot)."""
    for amplifier in (1, 2):
        slice_.session.command(f"alter vrx{amplifier} dc = {line}")
    start = slice_.session.now("time") * 1e9
    for _ in range(GAIN_READS):
        slice_.step()
    return slice_.held_differential(start + SECOND_SAMPLE_NS)


def gain(slice_, one_level, zero_level):
    """Held vd per volt of the line, on the offset slice with its quiet references."""
    return model.sampler_gain(one_level, zero_level, held_at(slice_, one_level), held_at(slice_, zero_level))


def trim_and_offset(session, header, netlist, vdd, temp, levels_of_line, read_after_ns, cpu):
    """Production trim at 1.2 V and 27 C, then the trimmed offsets and the sampler's gain between the
    line levels (one, zero) at the run's condition."""
    trimmed, here, _ = offset.trim_then_slice(session, header, netlist, vdd, temp, read_after_ns, "leaves",
                                              options=SLICE_OPTIONS)
    codes = trimmed.codes
    after = [result[0] for result in here.offsets([[lambda found, code=code: (code, 0.0)] for code in codes])]
    print(f"  trimmed offsets {after[0] * 1e3:+.2f} and {after[1] * 1e3:+.2f} mV", flush=True)
    started = time.process_time()
    slope = gain(here, *levels_of_line)
    cpu["gain"] = time.process_time() - started
    print(f"  sampler gain {slope:.4f} ({cpu['gain']:.1f} CPU-s)", flush=True)
    return codes, after, slope


def vd_parameters(session, header, netlist, vdd, temp, cpu=None):
    """The model's figures for vd: line levels, sampled swing and held vd at the smallest one. The CPU
    seconds of both runs go into the dictionary cpu, if given."""
    cpu = {} if cpu is None else cpu
    started = time.process_time()
    print(f"driver and line levels at {vdd} V, {temp} C", flush=True)
    ones, zeros = levels(session, header, netlist, vdd, temp)
    cpu["levels"] = time.process_time() - started
    print(f"  ones {min(ones) * 1e3:.1f} to {max(ones) * 1e3:.1f} mV, zeros up to {max(zeros) * 1e3:.1f} mV "
          f"({cpu['levels']:.1f} CPU-s)", flush=True)
    print("sampled references with the bus", flush=True)
    anchor = min(ones)
    anchor_vd, swing = sampled_references(session, header, netlist, vdd, temp, anchor)
    cpu["references"] = time.process_time() - started - cpu["levels"]
    print(f"  swing {swing * 1e3:.1f} mV, vd {anchor_vd * 1e3:.1f} mV at {anchor * 1e3:.1f} mV "
          f"({cpu['references']:.1f} CPU-s)", flush=True)
    return ones, zeros, anchor, anchor_vd, swing


def report(name, value, scale=1e3, digits=5):
    print(f"{name} = {value * scale:.{digits}g}", flush=True)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.process_time()

    with (folder / "ngspice.log").open("w") as log:
        session = Session(log=log)
        cpu = {}
        ones, zeros, anchor, anchor_vd, swing = vd_parameters(session, header, netlist, vdd, temp, cpu)
        vd_cpu = time.process_time() - started

        line = (float(np.mean(ones)), float(np.mean(zeros)))
        codes, after, slope = offset.with_retry(
            lambda read_after_ns: trim_and_offset(session, header, netlist, vdd, temp, line, read_after_ns, cpu))
        offset_cpu = time.process_time() - started - vd_cpu

        print("noise, an estimate from .noise (devices are silent in transient)", flush=True)
        noise_started = time.process_time()
        estimate = noise.estimate(session, header, netlist, vdd, temp, one_level=swing)
        cpu["noise"] = time.process_time() - noise_started

    parameters = model.Parameters(swing=swing, anchor=anchor, anchor_vd=anchor_vd, gain=slope, ones=ones,
                                  zeros=zeros, offsets=tuple(after), noise=estimate.sigma)
    report("swing_mv", swing)
    report("one_min_mv", min(ones))
    report("zero_max_mv", max(zeros))
    report("gain", slope, scale=1)
    report("vd_one_min_mv", model.smallest_one(parameters))
    report("vd_zero_max_mv", model.smallest_zero(parameters))
    report("vd_min_mv", model.smallest_vd(parameters))
    for amplifier in (0, 1):
        print(f"code{amplifier + 1} = {codes[amplifier].signed()}")
        report(f"trimmed{amplifier + 1}_mv", after[amplifier])
    report("offset_mv", model.worst_offset(parameters))
    report("noise_sigma_mv", estimate.sigma)
    report("eye_margin_mv", model.eye_margin(parameters))
    print(f"error_rate_log10 = {model.error_rate_log10(parameters):.4g}")
    print(f"vd_cpu_s = {vd_cpu:.3g}")
    print(f"offset_cpu_s = {offset_cpu:.3g}")
    for name in ("levels", "references", "gain", "noise"):
        print(f"{name}_cpu_s = {cpu[name]:.3g}")
    print(f"cpu_s = {time.process_time() - started:.3g}")


if __name__ == "__main__":
    main()
