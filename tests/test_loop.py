# ==============================================================================
# test_loop.py  Tian probe, phase margin and worst case
# ==============================================================================

import math

import numpy as np
import pytest

from meltot import MeasurementError
from meltot.loop import phase_margin, tian_loop_gain, worst
from meltot.waveform import complex_column, read_table

FREQUENCY = np.logspace(3, 11, 801)


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def two_pole_margin(gain, first, second):
    """Closed-form margin and unity frequency of two real poles."""
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return margin, unity


# ------------------------------------------------------------------------------
# Tian probe
# ------------------------------------------------------------------------------

def probe_runs(forward, load_side, drive_side, plus_on_drive=True):
    """Tian probe runs on a transconductor loop, solved by nodal analysis.

    An inverting transconductance forward drives node a (admittance
    drive_side) from node b (admittance load_side). The probe voltage source
    sits between a and b, and the current source feeds its + node.
    """
    runs = []
    for source_voltage, source_current in ((1, 0), (0, 1)):
        v_plus, i = [], []
        for gm, y_b, y_a in zip(forward, load_side, drive_side):
            # unknowns v_a, v_b and the probe current from + to -
            if plus_on_drive:
                matrix = [[y_a, gm, 1], [0, y_b, -1], [1, -1, 0]]
                right = [source_current, 0, source_voltage]
            else:
                matrix = [[y_a, gm, -1], [0, y_b, 1], [-1, 1, 0]]
                right = [0, source_current, source_voltage]
            solution = np.linalg.solve(np.array(matrix, dtype=complex), right)
            v_plus.append(solution[0 if plus_on_drive else 1])
            i.append(solution[2])
        runs += [np.array(v_plus), np.array(i)]
    return runs


@pytest.mark.parametrize("plus_on_drive", [True, False])
def test_tian_matches_return_ratio(plus_on_drive):
    s = 2j * np.pi * FREQUENCY[::50]
    gm = 5e-3 * np.ones_like(s)
    y_b = 1 / 4e3 + s * 0.3e-12
    y_a = 1 / 1e3 + s * 2e-12
    expected = gm / (y_a + y_b)
    runs = probe_runs(gm, y_b, y_a, plus_on_drive)
    assert tian_loop_gain(*runs) == pytest.approx(expected, rel=1e-9)


def test_tian_sign_follows_feedback():
    s = 2j * np.pi * FREQUENCY[:3]
    y = 1 / 1e3 + s * 1e-12
    positive = tian_loop_gain(*probe_runs(-1e-2 * np.ones_like(s), y, y))
    assert np.all(positive.real < 0)


def test_two_pole_loop_from_ngspice(cases):
    table = read_table(cases / "tian_two_pole.txt")
    t = tian_loop_gain(complex_column(table, "v1re", "v1im"),
                       complex_column(table, "i1re", "i1im"),
                       complex_column(table, "v2re", "v2im"),
                       complex_column(table, "i2re", "i2im"))
    frequency = table["frequency"]
    first, second = 1 / (2 * math.pi * 10e3 * 1e-12), 1 / (2 * math.pi * 1e3 * 1e-12)
    expected = 100 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    assert t == pytest.approx(expected, rel=1e-5)

    margin, unity = phase_margin(frequency, t)
    expected_margin, expected_unity = two_pole_margin(100, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_tian_bad_shapes():
    with pytest.raises(MeasurementError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def test_one_pole_margin():
    margin, unity = phase_margin(FREQUENCY, one_pole(100, 1e6))
    expected_unity = 1e6 * math.sqrt(100**2 - 1)
    assert unity == pytest.approx(expected_unity, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100**2 - 1))), abs=0.01)


@pytest.mark.parametrize("gain, first, second", [
    (1000, 1e5, 1e8),
    (1000, 1e5, 2e7),
    (100, 1e6, 1e6),
    (30, 1e8, 1e5),
])
def test_two_pole_margin(gain, first, second):
    margin, unity = phase_margin(FREQUENCY, two_pole(gain, first, second))
    expected_margin, expected_unity = two_pole_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def test_phase_is_unwrapped_past_minus_180():
    # three poles with a delay, phase below -180 before the crossing
    t = two_pole(1000, 1e5, 1e6) / (1 + 1j * FREQUENCY / 2e6)
    margin, unity = phase_margin(FREQUENCY, t)
    index = np.argmin(np.abs(FREQUENCY - unity))
    assert margin < 0
    assert margin == pytest.approx(180 + math.degrees(np.unwrap(np.angle(t))[index]), abs=1.0)


@pytest.mark.parametrize("turn", [360.0, -360.0])
def test_whole_turn_before_crossing_is_dropped(turn):
    # a resonance near 100 kHz that turns the phase by a whole turn either way
    t = two_pole(1000, 1e5, 2e7)
    step = np.where(FREQUENCY > 1e5, np.exp(1j * np.radians(turn) * np.clip(np.log10(FREQUENCY / 1e5) * 5, 0, 1)), 1)
    plain, unity = phase_margin(FREQUENCY, t)
    turned, turned_unity = phase_margin(FREQUENCY, t * step)
    assert turned == pytest.approx(plain, abs=1e-6)
    assert turned_unity == pytest.approx(unity, rel=1e-9)
    assert 0 < plain < 90


def notched(first_margin, second_margin):
    """|T| falls through 1 at 1 MHz, rises, and falls again at 100 MHz."""
    magnitude = np.interp(np.log10(FREQUENCY), [3, 6, 6.5, 7, 8, 11], [2, 0, -0.5, 0.3, 0, -2])
    phase = np.interp(np.log10(FREQUENCY), [3, 6, 8, 11],
                      [0, first_margin - 180, second_margin - 180, -200])
    return 10**magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 20.0), (20.0, 60.0)])
def test_first_fall_through_unity_is_used(first, second):
    margin, unity = phase_margin(FREQUENCY, notched(first, second))
    assert unity == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(first, abs=1e-6)


def test_starts_below_unity():
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin(FREQUENCY, one_pole(0.5, 1e6))


def test_never_crosses_unity():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY, one_pole(1e9, 1e3) * 1e3)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(FREQUENCY, -one_pole(100, 1e6))


@pytest.mark.parametrize("frequency", [FREQUENCY[::-1], np.append(FREQUENCY[:-1], FREQUENCY[-2])])
def test_frequency_must_increase(frequency):
    with pytest.raises(MeasurementError):
        phase_margin(frequency, one_pole(100, 1e6))


# ------------------------------------------------------------------------------
# Worst case over codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margins, expected", [
    ({0: 62.0, 32: 48.5, 63: 55.0}, (32, 48.5)),
    ({0: 48.5, 32: 62.0, 63: 55.0}, (0, 48.5)),
    ({0: 62.0, 32: 55.0, 63: 48.5}, (63, 48.5)),
])
def test_smallest_margin(margins, expected):
    assert worst(margins, "min") == expected


@pytest.mark.parametrize("impedances, expected", [
    ([31.0, 44.0], (1, 44.0)),
    ([44.0, 31.0], (0, 44.0)),
])
def test_largest_impedance(impedances, expected):
    assert worst(impedances, "max") == expected


def test_worst_refuses_empty_or_nan():
    with pytest.raises(MeasurementError):
        worst({}, "min")
    with pytest.raises(MeasurementError):
        worst({0: 50.0, 63: float("nan")}, "min")
    with pytest.raises(ValueError):
        worst([1.0], "smallest")
