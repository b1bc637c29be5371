"""Eye margin and error rate of the channel"""
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.special import logsumexp
from scipy.stats import norm

# seven noise sigma in the eye margin
SIGMAS = 7


class ModelError(ValueError):
    """A parameter of the model is missing, not finite or out of its range."""


@dataclass(frozen=True)
class Parameters:
    """Block figures of one die at one corner, in volts.

    swing is v(h1) - v(h0) as sampled. ones and zeros are the data hold node as it has tracked the
    line when its sampler starts to open, one value a bit of the frame. anchor_vd is the held vd of a data line at the level anchor,
    with the references as the pair and the bus leave them, and gain is the held vd's change per volt of
    the line. offsets are the trimmed offsets of both sense amplifiers at the corner, the input at which
    each decision flips. noise is the sigma of sampler and comparator noise referred to vd.
    """
    swing: float
    anchor: float
    anchor_vd: float
    gain: float
    ones: tuple
    zeros: tuple
    offsets: tuple
    noise: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if not values:
                raise ModelError(f"{item.name} is empty")
            for number in values:
                if not isinstance(number, (int, float, np.floating)) or not math.isfinite(number):
                    raise ModelError(f"{item.name} holds {number!r}, not a finite number")
        if self.swing <= 0:
            raise ModelError(f"the sampled swing {self.swing:.4g} V is not positive")
        if not 0 < self.gain <= 1.5:
            raise ModelError(f"sampler gain {self.gain:.4g} is outside 0 to 1.5")
        if self.noise <= 0:
            raise ModelError(f"noise sigma {self.noise:.4g} V is not positive")


def sampled_differential(level, p):
    """Held vd = v(hd) - hm once the share switch has opened, for a hold node tracked to `level`."""
    return p.anchor_vd + p.gain * (np.asarray(level, float) - p.anchor)


def smallest_one(p):
    """Smallest vd of a one in the frame."""
    return float(np.min(sampled_differential(p.ones, p)))


def smallest_zero(p):
    """vd of the zero closest to the threshold, negative while the zero is below the midpoint."""
    return float(np.max(sampled_differential(p.zeros, p)))


def smallest_vd(p):
    """The smaller of the two eye openings, the one above and the zero below the midpoint."""
    return min(smallest_one(p), -smallest_zero(p))


def worst_offset(p):
    return max(abs(value) for value in p.offsets)


def eye_margin(p):
    """Smallest |vd| less the worse trimmed offset and seven noise sigma."""
    return smallest_vd(p) - worst_offset(p) - SIGMAS * p.noise


def bit_error_log(vd, offset, noise, bit):
    """Natural log of the chance that a bit with held vd is decided wrong by an amplifier whose decision
    flips at `offset`, under Gaussian noise of sigma `noise`."""
    if bit:
        return float(norm.logcdf((offset - vd) / noise))
    return float(norm.logcdf((vd - offset) / noise))


def error_rate_log10(p):
    """log10 of the error rate over the frame's bits, each bit taken at the worse of the two sense
    amplifiers, so this is an upper bound."""
    logs = []
    for bits, levels in ((1, p.ones), (0, p.zeros)):
        for vd in sampled_differential(levels, p):
            logs.append(max(bit_error_log(vd, offset, p.noise, bits) for offset in p.offsets))
    return float((logsumexp(logs) - math.log(len(logs))) / math.log(10))


def sampler_gain(one_level, zero_level, one_held, zero_held):
    """Change of the held vd per volt of the data line, from two line levels."""
    if one_level == zero_level:
        raise ModelError("the gain needs two different line levels")
    return (one_held - zero_held) / (one_level - zero_level)


def error_pct(model, measured):
    """Model against transistors, in % of the transistor figure."""
    if not measured or not math.isfinite(measured) or not math.isfinite(model):
        raise ModelError(f"no agreement between {model!r} and {measured!r}")
    return 100 * abs(model - measured) / abs(measured)
