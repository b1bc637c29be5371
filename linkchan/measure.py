"""Channel measurements on simulated waveforms"""
from dataclasses import dataclass

import numpy as np

from linkchan import pattern


class MeasureError(RuntimeError):
    """A measurement that cannot be made on the waveforms given."""


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, wave))


def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising or falling, interpolated."""
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_errors(time, dout, bits, sample_times, threshold):
    """Compare dout, sampled at one time per bit, with the bits sent.

    Returns the number of errors and the number of bits compared.
    """
    if len(bits) != len(sample_times):
        raise MeasureError("one sample time per bit is needed")
    if not bits:
        raise MeasureError("no bits to compare")
    errors = 0
    for bit, when in zip(bits, sample_times):
        received = 1 if value_at(time, dout, when) > threshold else 0
        errors += received != bit
    return errors, len(bits)


def datapath_errors(time, taken_rise, taken_fall, bits, indices, threshold):
    """Compare the bits that the datapath's two flip-flops took from dout with the bits sent.

    Bit `index` is taken at pattern.datapath_ns(index), by the flip-flop on clk where clk rises there
    and by the one on its inverse where it falls, and each output is read a bit time after its edge.
    """
    if len(bits) != len(indices):
        raise MeasureError("one frame index per bit is needed")
    errors = compared = 0
    for parity, output in ((0, taken_rise), (1, taken_fall)):
        chosen = [(bit, index) for bit, index in zip(bits, indices)
                  if pattern.edge_number(pattern.datapath_ns(index)) % 2 == parity]
        reads = [(pattern.datapath_ns(index) + pattern.BIT_NS) * 1e-9 for _, index in chosen]
        found, count = count_errors(time, output, [bit for bit, _ in chosen], reads, threshold)
        errors += found
        compared += count
    return errors, compared


def average_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply over [start, stop].

    ngspice reports a source's branch current flowing into its positive node, so a supply
    that delivers power shows a negative current.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the waveform")
    grid = np.linspace(start, stop, 4001)
    power = -np.interp(grid, time, current) * np.interp(grid, time, voltage)
    return float(np.trapezoid(power, grid) / (stop - start))


@dataclass
class Evaluation:
    """One decision of a sense amplifier, read from its hold nodes."""
    share_start: float
    share_end: float
    evaluate_end: float
    swing: float
    reference_one: float
    held: float
    drift: float
    residual: float = 0.0
    evaluate_start: float = float("nan")
    share_off: float = float("nan")


def evaluations(time, hd, h1, h0, shr, ev, vdd):
    """Each decision of one sense amplifier.

    The swing is v(h1) - v(h0) just before the share switch closes. The held differential is
    v(hd) less the midpoint once the share switch has opened, and its drift is the largest change
    of that difference until evaluation ends. The residual is |v(h1) - v(h0)| where evaluation
    starts, which the share switch should have brought to zero.
    """
    half = vdd / 2
    share_rise = crossings(time, shr, half, "rise")
    share_fall = crossings(time, shr, half, "fall")
    evaluate_rise = crossings(time, ev, half, "rise")
    evaluate_fall = crossings(time, ev, half, "fall")
    share_off = crossings(time, shr, vdd / 20, "fall")
    result = []
    for start in share_rise:
        ends = share_fall[share_fall > start]
        if not len(ends):
            break
        end = ends[0]
        stops = evaluate_fall[evaluate_fall > end]
        if not len(stops):
            break
        stop = stops[0]
        starts = evaluate_rise[(evaluate_rise > start) & (evaluate_rise < stop)]
        if not len(starts):
            raise MeasureError(f"no evaluation starts between the share pulse at {start:.4g} s and its end")
        before = start - 5e-12
        swing = value_at(time, h1, before) - value_at(time, h0, before)
        differential = hd - (h1 + h0) / 2
        held = value_at(time, differential, end)
        window = (time >= end) & (time <= stop)
        drift = float(np.max(np.abs(differential[window] - held))) if window.any() else 0.0
        residual = abs(value_at(time, h1, starts[0]) - value_at(time, h0, starts[0]))
        begins = starts[starts > end]
        begin = begins[0] if len(begins) else float("nan")
        offs = share_off[(share_off >= end) & (share_off < stop)]
        off = offs[0] if len(offs) else float("nan")
        result.append(Evaluation(start, end, stop, swing, value_at(time, h1, before), held, drift,
                                 residual, begin, off))
    if not result:
        raise MeasureError("no complete share and evaluation found")
    return result


def drift_percent(decisions):
    """Worst drift of the held differential as a share of the sampled swing."""
    return max(100 * item.drift / item.swing for item in decisions)


def residual_percent(decisions):
    """Worst share residual as a share of the sampled swing."""
    return max(100 * item.residual / item.swing for item in decisions)


def spread(values):
    """Mean, largest less smallest, and the largest departure from the mean in % of the mean."""
    values = np.asarray(values, float)
    if not len(values):
        raise MeasureError("no values to spread")
    mean = float(values.mean())
    if mean <= 0:
        raise MeasureError(f"mean level {mean:.4g} is not positive")
    return mean, float(values.max() - values.min()), float(100 * np.max(np.abs(values - mean)) / mean)


def share_residuals(time, h1, h0, ev, vdd):
    """|v(h1) - v(h0)| at each rising edge of ev, when the sense amplifier starts to evaluate."""
    starts = crossings(time, ev, vdd / 2, "rise")
    if not len(starts):
        raise MeasureError("ev never rises")
    return [abs(value_at(time, h1, start) - value_at(time, h0, start)) for start in starts]


def hold_returns(time, node, decisions, switch, vdd):
    """How far a hold node is, when its switch starts to close again, from the value it held once
    the share switch had opened (shr below 5% of the supply).

    The switch is taken to start closing when its gate passes 2% of the supply, since a hold
    node below ground already conducts well before the gate reaches half. One value for each
    decision that is followed by a rising edge of the node's switch phase.
    """
    closes = crossings(time, switch, vdd / 50, "rise")
    result = []
    for item in decisions:
        later = closes[closes > item.evaluate_end]
        if not len(later):
            continue
        before = later[0] - 5e-12
        held = value_at(time, node, item.share_off)
        result.append(abs(value_at(time, node, before) - held))
    if not result:
        raise MeasureError("no switch closes after an evaluation")
    return result


def resolve_margin(time, outd, outr, ev, vdd, start, stop):
    """Time left in the evaluation window when the outputs have parted by half the supply.

    The evaluation is the first one that starts within [start, stop]. An evaluation that never
    resolves gives a negative margin of the whole window.
    """
    rises = crossings(time, ev, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if not len(rises):
        raise MeasureError("no evaluation starts in the window")
    begin = rises[0]
    falls = crossings(time, ev, vdd / 2, "fall")
    falls = falls[falls > begin]
    if not len(falls):
        raise MeasureError("the evaluation never ends")
    end = falls[0]
    parted = crossings(time, np.abs(outd - outr), vdd / 2, "rise")
    parted = parted[(parted > begin) & (parted < end)]
    if not len(parted):
        return begin - end
    return end - parted[0]
