import math
import os
from pathlib import Path

import numpy as np
import pytest

from linkchan import noise
from linkchan.ngspice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# 300 K
ROOM = 26.85
KT = 1.380649e-23 * 300.0
FREQUENCY = np.geomspace(noise.SWEEP[1], noise.SWEEP[2], 12 * noise.SWEEP[0] + 1)


def one_pole(resistance, capacitance, frequency=FREQUENCY):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * KT * resistance / (1 + (frequency / corner) ** 2))


@pytest.fixture(scope="module")
def session():
    return Session._loaded or Session()


# kT/C and its combination

def test_ktc_of_64_ff_at_300_k():
    assert noise.thermal_volts(64e-15, ROOM) == pytest.approx(254.4e-6, rel=1e-3)
    assert noise.capacitance_from_sigma(254.4e-6, ROOM) == pytest.approx(64e-15, rel=2e-3)


@pytest.mark.parametrize("capacitance", [None, 0.0, -64e-15, float("nan")])
def test_a_missing_capacitor_fails(capacitance):
    with pytest.raises(noise.NoiseError):
        noise.thermal_volts(capacitance, ROOM)


def test_midpoint_holds_ktc_of_both_capacitors():
    unit = noise.thermal_volts(64e-15, ROOM)
    assert noise.midpoint_sigma(unit, unit) == pytest.approx(noise.thermal_volts(128e-15, ROOM), rel=1e-9)


def test_midpoint_of_unequal_capacitors_in_both_orders():
    large, small = noise.thermal_volts(64e-15, ROOM), noise.thermal_volts(32e-15, ROOM)
    expected = noise.thermal_volts(96e-15, ROOM)
    assert noise.midpoint_sigma(large, small) == pytest.approx(expected, rel=1e-9)
    assert noise.midpoint_sigma(small, large) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sigma", [None, 0.0, -1e-4, float("nan")])
def test_midpoint_without_a_reference_node_fails(sigma):
    with pytest.raises(noise.NoiseError):
        noise.midpoint_sigma(1e-4, sigma)


def test_parts_add_as_root_sum_of_squares():
    assert noise.combine(3e-4, 4e-4) == pytest.approx(5e-4)
    assert noise.combine(3e-4, 4e-4, 0.0) == pytest.approx(5e-4)
    with pytest.raises(noise.NoiseError):
        noise.combine(3e-4, -4e-4)
    with pytest.raises(noise.NoiseError):
        noise.combine(3e-4, float("nan"))


# spectra

@pytest.mark.parametrize("bad", [float("nan"), -1e-9, 0.0])
def test_a_negative_zero_or_nan_density_fails(bad):
    density = np.full(FREQUENCY.shape, 1e-9)
    density[40] = bad
    with pytest.raises(noise.NoiseError):
        noise.checked(FREQUENCY, density)


def test_a_missing_or_garbled_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.checked([], [])
    with pytest.raises(noise.NoiseError):
        noise.checked(FREQUENCY, np.ones(FREQUENCY.size - 1))
    with pytest.raises(noise.NoiseError):
        noise.checked(FREQUENCY[::-1], np.ones(FREQUENCY.size))


def test_hold_node_gives_ktc_of_its_capacitor():
    # a one-pole spectrum cut at HOLD_SPAN corners keeps all but 2/(pi HOLD_SPAN) of kT/C
    sigma = noise.hold_sigma(FREQUENCY, one_pole(1e3, 64e-15))
    kept = math.sqrt(1 - 2 / (math.pi * noise.HOLD_SPAN))
    assert sigma == pytest.approx(254.4e-6 * kept, rel=2e-3)


def test_hold_node_ignores_low_frequency_leakage_noise():
    density = one_pole(1e3, 64e-15)
    leaky = np.sqrt(density**2 * (1 + 3 / FREQUENCY))
    assert noise.hold_sigma(FREQUENCY, leaky) == pytest.approx(noise.hold_sigma(FREQUENCY, density), rel=1e-3)


def test_hold_node_without_capacitor_fails():
    with pytest.raises(noise.NoiseError):
        noise.hold_sigma(FREQUENCY, np.full(FREQUENCY.shape, 4e-9))


def test_hold_node_beyond_the_sweep_fails():
    with pytest.raises(noise.NoiseError):
        noise.hold_sigma(FREQUENCY, one_pole(1.0, 1e-15))


# input pair

def test_integration_bandwidth_is_one_over_twice_the_time():
    time = 50e-12
    assert noise.noise_bandwidth(time) == pytest.approx(10e9)
    points = np.linspace(0, 2000 / time, 2_000_001)
    assert np.trapezoid(np.sinc(points * time) ** 2, points) == pytest.approx(1 / (2 * time), rel=1e-3)
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.noise_bandwidth(bad)


def test_white_pair_noise_is_density_times_bandwidth():
    power = np.full(FREQUENCY.shape, (14e-9) ** 2)
    sigma, density, flicker = noise.pair_noise(FREQUENCY, power, 10e9)
    assert sigma == pytest.approx(14e-9 * math.sqrt(10e9), rel=1e-9)
    assert density == pytest.approx(14e-9, rel=1e-9)
    assert flicker == 0.0


def test_flicker_adds_its_excess_below_the_bandwidth():
    white, corner, bandwidth = (14e-9) ** 2, 10e6, 10e9
    power = white * (1 + corner / FREQUENCY)
    sigma, density, flicker = noise.pair_noise(FREQUENCY, power, bandwidth)
    expected = white * corner * (math.log(bandwidth / FREQUENCY[0]) - 1)
    assert flicker**2 == pytest.approx(expected, rel=2e-3)
    assert density**2 == pytest.approx(white * (1 + corner / bandwidth), rel=1e-6)
    assert sigma**2 == pytest.approx(density**2 * bandwidth + flicker**2, rel=1e-9)


def test_pair_noise_outside_the_sweep_fails():
    power = np.full(FREQUENCY.shape, 1e-16)
    with pytest.raises(noise.NoiseError):
        noise.pair_noise(FREQUENCY, power, 2e12)
    power[3] = -1e-16
    with pytest.raises(noise.NoiseError):
        noise.pair_noise(FREQUENCY, power, 1e9)


def test_latch_threshold_where_the_level_meets_the_threshold():
    level = np.linspace(0, 1.2, 241)
    assert noise.latch_threshold(level, 0.6 - 0.2 * level) == pytest.approx(0.5, abs=1e-9)


def test_latch_threshold_missing_fails():
    level = np.linspace(0, 1.2, 241)
    with pytest.raises(noise.NoiseError):
        noise.latch_threshold(level, np.full(level.shape, 1.5))
    with pytest.raises(noise.NoiseError):
        noise.latch_threshold(level, np.full(level.shape, -0.1))
    with pytest.raises(noise.NoiseError):
        noise.latch_threshold(level, np.full(level.shape, float("nan")))


def test_integration_time_of_a_constant_and_a_falling_current():
    level = np.linspace(0, 1.2, 241)
    assert noise.integration_time(level, np.full(level.shape, 64e-6), 6e-15, 0.5) == pytest.approx(
        6e-15 * 0.5 / 64e-6, rel=1e-9)
    # I = I0 (1 - V), so T = C ln(1 / (1 - V)) / I0
    falling = 64e-6 * (1 - level / 1.2 * 0.9)
    expected = 6e-15 * 1.2 / 0.9 * math.log(1 / (1 - 0.5 / 1.2 * 0.9)) / 64e-6
    assert noise.integration_time(level, falling, 6e-15, 0.5) == pytest.approx(expected, rel=1e-4)


def test_integration_time_that_cannot_be_made_fails():
    level = np.linspace(0, 1.2, 241)
    current = np.full(level.shape, 64e-6)
    with pytest.raises(noise.NoiseError):
        noise.integration_time(level, current, 0.0, 0.5)
    with pytest.raises(noise.NoiseError):
        noise.integration_time(level, current, 6e-15, 1.5)
    current[50] = -1e-6
    with pytest.raises(noise.NoiseError):
        noise.integration_time(level, current, 6e-15, 0.5)


def test_output_capacitance_from_the_source_current():
    frequency = np.geomspace(1e6, 1e10, 41)
    assert noise.output_capacitance(frequency, -2 * np.pi * frequency * 6e-15, 1e8) == pytest.approx(6e-15)
    with pytest.raises(noise.NoiseError):
        noise.output_capacitance(frequency, 2 * np.pi * frequency * 6e-15, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.output_capacitance(frequency, -2 * np.pi * frequency * 6e-15, 1e12)


# thermal checks

def test_thermal_ratio_of_a_resistor():
    resistance = np.full(FREQUENCY.shape, 80e3)
    density = np.sqrt(4 * KT * resistance)
    assert noise.thermal_ratio(FREQUENCY, density, resistance, ROOM, noise.RHIGH_BAND, "r") == pytest.approx(1.0)
    half = density / math.sqrt(2)
    assert noise.thermal_ratio(FREQUENCY, half, resistance, ROOM, noise.RHIGH_BAND, "r") == pytest.approx(0.5)


def test_too_little_thermal_noise_fails():
    noise.require_thermal(0.5, "r")
    for ratio in (0.49, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.require_thermal(ratio, "r")


def test_thermal_ratio_without_a_resistance_or_band_fails():
    density = np.full(FREQUENCY.shape, 1e-8)
    with pytest.raises(noise.NoiseError):
        noise.thermal_ratio(FREQUENCY, density, np.zeros(FREQUENCY.shape), ROOM, noise.RHIGH_BAND, "r")
    with pytest.raises(noise.NoiseError):
        noise.thermal_ratio(FREQUENCY, density, np.ones(FREQUENCY.shape), ROOM, (1e13, 1e14), "r")
    with pytest.raises(noise.NoiseError):
        noise.thermal_ratio(FREQUENCY, density, np.ones(5), ROOM, noise.RHIGH_BAND, "r")


# through ngspice

RC = """* rc
.temp 26.85
V1 a 0 dc 0 %(ac)s
R1 a b 1k %(noisy)s
C1 b 0 64f
I1 0 b dc 0 ac 0
.options %(solver)s
.end
"""


def test_ngspice_gives_ktc_and_thermal_noise_of_an_rc(session):
    session.load(RC % {"ac": "ac 1", "noisy": "", "solver": "sparse"})
    frequency, density = noise.noise_spectrum(session, "v(b)", "v1")
    kept = math.sqrt(1 - 2 / (math.pi * noise.HOLD_SPAN))
    assert noise.hold_sigma(frequency, density) == pytest.approx(254.4e-6 * kept, rel=3e-3)

    noise._alter(session, v1=0, i1=1)
    _, (impedance,) = noise.ac_sweep(session, ["v(b)"])
    ratio = noise.thermal_ratio(frequency, density, impedance.real, ROOM, noise.SWITCH_BAND, "r1")
    assert ratio == pytest.approx(1.0, rel=1e-3)


def test_ngspice_noiseless_resistor_fails(session):
    session.load(RC % {"ac": "ac 1", "noisy": "noisy=0", "solver": "sparse"})
    with pytest.raises(noise.NoiseError):
        noise.noise_spectrum(session, "v(b)", "v1")


def test_ngspice_without_an_input_fails(session):
    session.load(RC % {"ac": "", "noisy": "", "solver": "sparse"})
    with pytest.raises(noise.NoiseError):
        noise.noise_spectrum(session, "v(b)", "v1")


def test_ngspice_with_klu_fails(session):
    session.load(RC % {"ac": "ac 1", "noisy": "", "solver": "klu"})
    with pytest.raises((noise.NoiseError, SpiceError)):
        noise.noise_spectrum(session, "v(b)", "v1")


def test_estimate_runs_on_the_kit_at_typ(session, tmp_path):
    models = KIT / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ", f".lib {models / 'cornerCAP.lib'} cap_typ"]) + "\n")
    netlist = tmp_path / "cells.spice"
    cells = ["sampler", "strongarm", "trim_caps", "trim_div"]
    netlist.write_text("".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in cells)
                       + f".include {KIT / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}\n")
    result = noise.estimate(session, header, netlist, 1.2, 27)
    assert result.rhigh_ratio == pytest.approx(1.0, abs=0.1)
    assert result.switch_ratio == pytest.approx(1.0, abs=0.1)
    # two 64 fF units on hd and on the shared midpoint, plus their switches and gates
    assert 128e-15 < result.hold_hd < 160e-15
    assert 128e-15 < result.hold_mid < 160e-15
    assert result.sigma == pytest.approx(math.sqrt(result.ktc_hd**2 + result.ktc_mid**2 + result.pair**2))
