"""Sampler and sense-amplifier noise from .noise"""
import ctypes
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Every .noise and .ac run uses one sweep, so that noise densities and impedances share their points.
SWEEP = (20, 1.0, 1e12)

ONE_LEVEL = 0.30
SOURCE_OHMS = 30
PIN_OHMS = 1000
DC_STEP = 0.005

# The hold node's density falls as one pole above its tracking corner and then levels off at a floor
# (series resistance in the device models) that never reaches the held charge. Integration stops at
# HOLD_SPAN times the corner, which leaves out 2/(pi HOLD_SPAN) of a one-pole variance.
HOLD_SPAN = 100
# Leakage adds flicker noise to a hold node below about 1 kHz at 105 C, so its thermal level is read here.
PLATEAU_HZ = 1e6

# bands for the thermal checks, below the tracking corner and below the tap pole
SWITCH_BAND = (1e6, 1e8)
RHIGH_BAND = (1e4, 1e6)
THERMAL_FLOOR = 0.5

# frequencies of the gain and of the output node capacitance, both in their flat region
GAIN_HZ = 1e6
CAPACITANCE_HZ = 1e8

# threshold of the cross-coupled PMOS on xp, from the kit's PSP instance inside sg13_lv_pmos
LATCH_THRESHOLD_VECTOR = "@n.xeval.xmpd.nsg13_lv_pmos[vth]"


class NoiseError(RuntimeError):
    """A noise figure that cannot be made from what the simulation gave."""


@dataclass
class NoiseEstimate:
    """Noise of vd = v(hd) - (v(h1) + v(h0))/2, in volts rms.

    ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
    here is an estimate from .noise and .ac runs at fixed operating points.
    """

    ktc_hd: float
    ktc_mid: float
    pair: float
    sigma: float
    hold_hd: float
    hold_mid: float
    pair_flicker: float
    pair_gain: float
    pair_density: float
    pair_bandwidth: float
    integration_time: float
    latch_threshold: float
    output_capacitance: float
    output_current: float
    switch_ratio: float
    rhigh_ratio: float
    source: str = "estimate from .noise"


def kelvin(temp_c):
    value = float(temp_c) + KELVIN
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"temperature {temp_c} C is not physical")
    return value


def thermal_volts(capacitance, temp_c):
    """kT/C noise of a capacitance in farads, in volts rms."""
    if capacitance is None or not math.isfinite(capacitance) or capacitance <= 0:
        raise NoiseError(f"no hold capacitance to take kT/C from ({capacitance})")
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance)


def capacitance_from_sigma(sigma, temp_c):
    """The capacitance whose kT/C is sigma."""
    if not math.isfinite(sigma) or sigma <= 0:
        raise NoiseError(f"noise of {sigma} V has no capacitance")
    return BOLTZMANN * kelvin(temp_c) / sigma**2


def midpoint_sigma(sigma_one, sigma_zero):
    """Noise of the shared midpoint of two hold capacitors sampled apart.

    Each holds kT/C of its own capacitance. Sharing averages them weighted by capacitance, which
    leaves kT/(C1 + C0), so the variance is the product over the sum of the two variances. The
    share switch's own kT/C moves charge from one capacitor to the other and leaves the sum of
    the two gate voltages, which the sense amplifier sees, unchanged.
    """
    for value in (sigma_one, sigma_zero):
        if value is None or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"no sampled noise on a reference hold node ({value})")
    one, zero = sigma_one**2, sigma_zero**2
    return math.sqrt(one * zero / (one + zero))


def combine(*sigmas):
    """Root sum of squares of independent parts."""
    for value in sigmas:
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise part {value} V cannot be combined")
    return math.sqrt(sum(value**2 for value in sigmas))


def checked(frequency, density, what="noise"):
    """Frequencies and a density (per root hertz) as arrays, refused if empty, unsorted or not
    finite and positive. Some device models give a fully-on switch negative thermal noise, which
    shows up here as nan or a value at or below zero."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise NoiseError(f"{what}: no spectrum")
    if density.shape != frequency.shape:
        raise NoiseError(f"{what}: {density.size} densities for {frequency.size} frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{what}: frequencies must be positive and rising")
    bad = ~np.isfinite(density) | (density <= 0)
    if np.any(bad):
        first = int(np.nonzero(bad)[0][0])
        raise NoiseError(f"{what}: density {density[first]} at {frequency[first]:.3g} Hz")
    return frequency, density


def _loglog(frequency, values, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(values)))


def hold_sigma(frequency, density, what="hold node"):
    """Noise held on a capacitor when its switch opens: the tracked density integrated over
    frequency up to HOLD_SPAN times the corner where the power density has fallen to half of its
    level at PLATEAU_HZ."""
    frequency, density = checked(frequency, density, what)
    power = density**2
    plateau = value_at(frequency, power, PLATEAU_HZ)
    below = np.nonzero((frequency > PLATEAU_HZ) & (power < plateau / 2))[0]
    if below.size == 0:
        raise NoiseError(f"{what}: the density never falls, so the node holds no capacitance")
    index = int(below[0])
    if frequency[index - 1] < PLATEAU_HZ:
        raise NoiseError(f"{what}: the tracking corner lies below {PLATEAU_HZ:.3g} Hz")
    fraction = math.log(power[index - 1] / (plateau / 2)) / math.log(power[index - 1] / power[index])
    before, after = frequency[index - 1], frequency[index]
    corner = before * (after / before) ** fraction
    stop = HOLD_SPAN * corner
    if stop > frequency[-1]:
        raise NoiseError(f"{what}: the sweep ends at {frequency[-1]:.3g} Hz, below {stop:.3g} Hz")
    keep = frequency < stop
    points = np.append(frequency[keep], stop)
    values = np.append(power[keep], _loglog(frequency, power, [stop]))
    return math.sqrt(np.trapezoid(values * points, np.log(points)))


def noise_bandwidth(time):
    """Equivalent noise bandwidth of an integration over a time: its weighting sinc^2(pi f T),
    integrated over all positive frequencies, is 1/(2T)."""
    if not math.isfinite(time) or time <= 0:
        raise NoiseError(f"integration time {time} s")
    return 1 / (2 * time)


def pair_noise(frequency, power, bandwidth):
    """Input-referred noise of the pair integrated over a noise bandwidth, in volts rms, with its
    flicker part: the density at the bandwidth counts as white over the whole bandwidth, and the
    excess of lower frequencies over it is integrated from the start of the sweep.

    Above the bandwidth the .noise density rises with capacitive feed-through. A boxcar's sinc^2
    skirt would count that rise, but the input pair turns on and hands over to the latch within
    tens of picoseconds, so its real weighting falls much faster, and the rise is left out.
    """
    power = np.asarray(power, dtype=float)
    frequency, density = checked(frequency, np.sign(power) * np.sqrt(np.abs(power)), "input density")
    power = density**2
    if not frequency[0] < bandwidth <= frequency[-1]:
        raise NoiseError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not reach "
                         f"the noise bandwidth {bandwidth:.3g} Hz")
    white = float(_loglog(frequency, power, [bandwidth])[0])
    keep = frequency < bandwidth
    points = np.append(frequency[keep], bandwidth)
    excess = np.clip(np.append(power[keep], white) - white, 0, None)
    flicker = float(np.trapezoid(excess * points, np.log(points)))
    return math.sqrt(white * bandwidth + flicker), math.sqrt(white), math.sqrt(flicker)


def latch_threshold(voltage, threshold):
    """Output node level at which the cross-coupled device starts to conduct: the first point of a
    sweep of that level where it reaches the device's threshold at that level."""
    voltage = np.asarray(voltage, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    if voltage.size < 2 or threshold.shape != voltage.shape or not np.all(np.isfinite(threshold)):
        raise NoiseError("no threshold sweep of the cross-coupled device")
    gap = voltage - threshold
    if gap[0] >= 0:
        raise NoiseError(f"the cross-coupled device conducts at the reset level ({voltage[0]:.3f} V)")
    above = np.nonzero(gap >= 0)[0]
    if above.size == 0:
        raise NoiseError("the output node never reaches the cross-coupled device's threshold")
    k = int(above[0])
    return float(voltage[k - 1] + (voltage[k] - voltage[k - 1]) * -gap[k - 1] / (gap[k] - gap[k - 1]))


def integration_time(voltage, current, capacitance, stop):
    """Time for a current that depends on the node voltage to charge a capacitance from the first
    voltage of the sweep to stop: the integral of C dV / I."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise NoiseError(f"output node capacitance {capacitance} F")
    if current.shape != voltage.shape or voltage.size < 2:
        raise NoiseError("no current sweep of the output node")
    if not voltage[0] < stop <= voltage[-1]:
        raise NoiseError(f"{stop} V is outside the sweep ({voltage[0]} to {voltage[-1]} V)")
    keep = voltage < stop
    points = np.append(voltage[keep], stop)
    values = np.append(current[keep], np.interp(stop, voltage, current))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NoiseError("the output node is not charged all the way to the latch threshold")
    return float(np.trapezoid(capacitance / values, points))


def thermal_ratio(frequency, density, resistance, temp_c, band, what):
    """Median over a band of the simulated power density against 4kT Re(Z) of the same node. A
    network at rest in thermal equilibrium gives exactly 1 at every frequency."""
    frequency, density = checked(frequency, density, what)
    resistance = np.asarray(resistance, dtype=float)
    if resistance.shape != frequency.shape:
        raise NoiseError(f"{what}: no impedance at the noise frequencies")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise NoiseError(f"{what}: no point between {band[0]:.3g} and {band[1]:.3g} Hz")
    if not np.all(np.isfinite(resistance[inside])) or np.any(resistance[inside] <= 0):
        raise NoiseError(f"{what}: the node has no resistive part in the band")
    expected = 4 * BOLTZMANN * kelvin(temp_c) * resistance[inside]
    return float(np.median(density[inside] ** 2 / expected))


def require_thermal(ratio, what):
    if not math.isfinite(ratio) or ratio < THERMAL_FLOOR:
        raise NoiseError(f"{what} makes {ratio:.3g} of its thermal noise in .noise, below {THERMAL_FLOOR}, "
                         "so no noise figure can be trusted")


def value_at(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:.3g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), np.asarray(values, dtype=float)))


def output_capacitance(frequency, current_imag, at):
    """Capacitance of a node driven by a 1 V ac source, from the imaginary part of the source's
    current (ngspice counts it into the source's positive terminal, so a capacitor reads negative)."""
    capacitance = -value_at(frequency, current_imag, at) / (2 * math.pi * at)
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise NoiseError(f"output node capacitance {capacitance} F")
    return capacitance


DECK = """* noise estimate
.include %(header)s
.temp %(temp)g
.param vdd=%(vdd)g
.include %(netlist)s

* supply and pin levels
Vdd vdd 0 %(vdd)g
Vhigh high 0 %(vdd)g
Vlow low 0 0

* sampler tracking the line and the references, its sense amplifier in reset
Vrx rx_src 0 %(one)g ac 1
Rrx rx_src rx %(ohms)g
Vr1 r1_src 0 %(one)g ac 1
Rr1 r1_src r1 %(ohms)g
Vr0 r0_src 0 0 ac 1
Rr0 r0_src r0 %(ohms)g
Rtap low tap %(ohms)g
Rtrk high trk %(pin)g
Rtrk_line high trk_line %(pin)g
Rtrk_tap low trk_tap %(pin)g
Rshr low shr %(pin)g
Rev_track low ev_track %(pin)g
Rcode_track low code_track %(pin)g
Xsampler rx r1 r0 tap trk_line trk_tap trk shr hd h1 h0 0 sampler
Xtrack hd h1 h0 ev_track xp_track xn_track q_track vdd 0 strongarm
Xtrim_track xp_track xn_track code_track code_track code_track code_track code_track vdd 0 trim_caps
Ihd 0 hd dc 0 ac 0

* sense amplifier where evaluation starts, its output nodes held at their reset level
* The current-controlled sources only read the two output currents as one voltage.
Rev_eval high ev_eval %(pin)g
Rcode_eval low code_eval %(pin)g
Vhd_eval hd_eval 0 %(mid)g ac 1
Vh1_eval h1_eval 0 %(mid)g
Vh0_eval h0_eval 0 %(mid)g
Vreset reset 0 0
Vxp xp_eval reset 0
Vxn xn_eval reset 0
Voutd xeval.outd 0 0
Voutr xeval.outr 0 0
Xeval hd_eval h1_eval h0_eval ev_eval xp_eval xn_eval q_eval vdd 0 strongarm
Xtrim_eval xp_eval xn_eval code_eval code_eval code_eval code_eval code_eval vdd 0 trim_caps
Hsense sense 0 vxp 1
Hdiff idiff sense vxn -1

* trim divider in trim mode between its own references
Vr1_div r1_div_src 0 %(one)g ac 1
Rr1_div r1_div_src r1_div %(ohms)g
Vr0_div r0_div_src 0 0
Rr0_div r0_div_src r0_div %(ohms)g
Rtm_div high tm_div %(pin)g
Rtrk_div low trk_div %(pin)g
Xdiv r1_div r0_div tap_div tm_div trk_div trk_div vdd 0 trim_div
Itap 0 tap_div dc 0 ac 0

* both latches from a defined state
.nodeset v(q_track)=0 v(xtrack.qb)=%(vdd)g v(q_eval)=0 v(xeval.qb)=%(vdd)g
.save all %(vth)s

* KLU refuses .noise in ngspice 45, and the last .options line wins, so Sparse is chosen here,
* after every include, whatever the header or the netlist selects.
.options sparse
.end
"""

AC_SOURCES = ("vrx", "vr1", "vr0", "vhd_eval", "vr1_div")


def deck(header, netlist, vdd, temp, one_level=ONE_LEVEL):
    return DECK % {"header": header, "netlist": netlist, "vdd": vdd, "temp": temp, "one": one_level,
                   "mid": one_level / 2, "ohms": SOURCE_OHMS, "pin": PIN_OHMS, "vth": LATCH_THRESHOLD_VECTOR}


def _current_plot(session):
    session.library.ngSpice_CurPlot.restype = ctypes.c_char_p
    name = session.library.ngSpice_CurPlot()
    return name.decode() if name else ""


def _require_sparse(lines, text):
    joined = "\n".join(lines)
    if "Using KLU" in joined or "Using SPARSE" not in joined:
        raise NoiseError(f"{text}: ngspice did not report the Sparse solver")


def noise_spectrum(session, output, source):
    """Run .noise of an output against an input source and return frequencies and the output
    density per root hertz."""
    before = _current_plot(session)
    text = "noise %s %s dec %d %g %g" % ((output, source) + SWEEP)
    since = len(session.output)
    session.command(text)
    _require_sparse(session.output[since:], text)
    totals = _current_plot(session)
    if totals == before or not totals.startswith("noise") or not totals[5:].isdigit():
        raise NoiseError(f"{text}: no noise plot ({' '.join(session.output[since:])[-200:]})")
    session.command(f"setplot noise{int(totals[5:]) - 1}")
    try:
        frequency = session.vector("frequency")
        density = session.vector("onoise_spectrum")
    except RuntimeError as error:
        raise NoiseError(f"{text}: {error}") from error
    return checked(frequency, density, f"{output} against {source}")


def ac_sweep(session, names):
    """Run .ac and return the frequencies and each named vector as a complex array."""
    session.command("ac dec %d %g %g" % SWEEP)
    session.command("let noise_frequency = real(frequency)")
    values = []
    for index, name in enumerate(names):
        session.command(f"let noise_real_{index} = real({name})")
        session.command(f"let noise_imag_{index} = imag({name})")
        values.append(session.vector(f"noise_real_{index}") + 1j * session.vector(f"noise_imag_{index}"))
    return session.vector("noise_frequency"), values


def _alter(session, **magnitudes):
    for name, magnitude in magnitudes.items():
        session.command(f"alter {name} acmag = {magnitude}")


def estimate(session, header, netlist, vdd, temp, one_level=ONE_LEVEL):
    """Noise of vd at the run's corner, from one deck loaded into the session (it stays the
    session's current circuit). Raises NoiseError if any check fails."""
    session.load(deck(header, netlist, vdd, temp, one_level))

    # operating points
    session.command("op")
    held = session.vector("hd")[0]
    if abs(held - one_level) > 0.01:
        raise NoiseError(f"hd tracks at {held:.4f} V, not at the line's {one_level:.4f} V")
    current = session.vector("i(vxp)")[0]
    if not current > 0:
        raise NoiseError(f"the input pair gives {current} A into its output node")

    # hold nodes and the trim tap
    frequency, hd = noise_spectrum(session, "v(hd)", "vrx")
    _, h1 = noise_spectrum(session, "v(h1)", "vr1")
    _, h0 = noise_spectrum(session, "v(h0)", "vr0")
    _, tap = noise_spectrum(session, "v(tap_div)", "vr1_div")
    _, pair_out = noise_spectrum(session, "v(idiff)", "vhd_eval")

    # impedances of hd and the tap, admittance of the output node
    _alter(session, **{name: 0 for name in AC_SOURCES}, ihd=1, itap=1, vxp=1)
    ac_frequency, (z_hd, z_tap, y_out) = ac_sweep(session, ["v(hd)", "v(tap_div)", "i(vxp)"])
    if ac_frequency.shape != frequency.shape or not np.allclose(ac_frequency, frequency, rtol=1e-9):
        raise NoiseError("the .ac and .noise sweeps differ")
    _alter(session, ihd=0, itap=0, vxp=0, vhd_eval=1)
    _, (gain,) = ac_sweep(session, ["v(idiff)"])

    # thermal checks of the sampler switches and the rhigh legs
    switch_ratio = thermal_ratio(frequency, hd, z_hd.real, temp, SWITCH_BAND, "the sampler switch on hd")
    require_thermal(switch_ratio, "the sampler switch on hd")
    rhigh_ratio = thermal_ratio(frequency, tap, z_tap.real, temp, RHIGH_BAND, "the rhigh trim divider")
    require_thermal(rhigh_ratio, "the rhigh trim divider")

    # sampled kT/C
    ktc_hd = hold_sigma(frequency, hd, "hd")
    ktc_mid = midpoint_sigma(hold_sigma(frequency, h1, "h1"), hold_sigma(frequency, h0, "h0"))

    # The input pair's current charges xp from its reset level until the cross-coupled PMOS reaches
    # its threshold. Integration over that time T weights noise by sinc^2(pi f T), whose integral
    # over positive frequencies is 1/(2T) (noise_bandwidth, checked in tests/test_noise.py). The
    # pair goes on integrating with less weight once the latch conducts, so this is the upper end
    # of the pair's noise.
    capacitance = output_capacitance(frequency, y_out.imag, CAPACITANCE_HZ)
    session.command(f"dc vreset 0 {vdd:g} {DC_STEP:g}")
    level = session.vector("v(reset)")
    threshold = latch_threshold(level, session.vector(LATCH_THRESHOLD_VECTOR))
    time = integration_time(level, session.vector("i(vxp)"), capacitance, threshold)
    bandwidth = noise_bandwidth(time)

    # input pair noise referred to vd
    transconductance = abs(value_at(frequency, np.abs(gain), GAIN_HZ))
    if not math.isfinite(transconductance) or transconductance <= 0:
        raise NoiseError(f"differential transconductance {transconductance} A/V")
    pair, density, flicker = pair_noise(frequency, (pair_out / transconductance) ** 2, bandwidth)

    return NoiseEstimate(
        ktc_hd=ktc_hd, ktc_mid=ktc_mid, pair=pair, sigma=combine(ktc_hd, ktc_mid, pair),
        hold_hd=capacitance_from_sigma(ktc_hd, temp), hold_mid=capacitance_from_sigma(ktc_mid, temp),
        pair_flicker=flicker, pair_gain=transconductance, pair_density=density, pair_bandwidth=bandwidth,
        integration_time=time, latch_threshold=threshold, output_capacitance=capacitance,
        output_current=current, switch_ratio=switch_ratio, rhigh_ratio=rhigh_ratio)
