# ==============================================================================
# loop.py  Loop gain, phase margin and worst case
# ==============================================================================

import math
from collections.abc import Mapping

import numpy as np

from meltot import MeasurementError


# ------------------------------------------------------------------------------
# Tian probe
# ------------------------------------------------------------------------------

def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return ratio T from the two AC runs of a Tian probe.

    The probe is a voltage source with its + terminal on node x and an AC
    current source into x, placed at one break of the loop. The first run
    drives the voltage source with AC 1 and the current source with 0, the
    second the other way round. v is the complex voltage of x and i is the
    ngspice branch current of the voltage source in each run. Either side of
    the break may carry the + terminal. T is positive at low frequency for
    negative feedback.
    """
    # M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    # small-signal stability", IEEE Circuits and Devices Magazine, vol. 17,
    # no. 1, 2001, in the single-expression form used with ngspice:
    #   T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
    v1 = np.asarray(v_voltage_run, dtype=complex)
    i1 = np.asarray(i_voltage_run, dtype=complex)
    v2 = np.asarray(v_current_run, dtype=complex)
    i2 = np.asarray(i_current_run, dtype=complex)
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.ndim != 1:
        raise MeasurementError("the four probe vectors must be 1-D of one length")

    with np.errstate(divide="ignore", invalid="ignore"):
        t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(t)):
        raise MeasurementError("loop gain is singular at some frequency")
    return t


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def phase_margin(frequency, t):
    """Phase margin in degrees and unity-gain frequency in Hz.

    The margin is 180 + arg(T) where |T| first falls through 1, with the
    phase unwrapped from the lowest frequency and the margin taken modulo 360
    into [-180, 180).
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != t.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be 1-D of one length, two points or more")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increase strictly")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasurementError("loop gain holds zero, NaN or infinity")

    magnitude = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if magnitude[0] < 1:
        raise MeasurementError(
            f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1 from the start")

    # A low-frequency phase beyond 90 degrees means positive feedback or a
    # probe read the wrong way round, and 180 + arg(T) would then mislead.
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"arg(T) is {phase[0]:.1f} deg at {frequency[0]:g} Hz, so the loop is "
            "not negative feedback there")

    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasurementError(
            f"|T| never falls through 1 up to {frequency[-1]:g} Hz")
    index = falls[0]

    # interpolate on the Bode plot, log |T| against log f
    log_f = np.log10(frequency[index:index + 2])
    log_magnitude = np.log10(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

    # A sharp resonance below the crossing (the bias rail filter against the
    # bias source's gate) can turn the unwrapped phase by a whole turn.
    margin = (180 + crossing_phase + 180) % 360 - 180
    return float(margin), float(unity)


# ------------------------------------------------------------------------------
# Worst case over codes
# ------------------------------------------------------------------------------

def worst(values, kind):
    """Key and value of the smallest ('min') or largest ('max') entry.

    values is a mapping such as code to margin, or a sequence indexed from 0.
    The first of equal entries is returned.
    """
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasurementError("no values to choose from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasurementError(f"value for {key!r} is {value}")

    choose = min if kind == "min" else max
    key, value = choose(items, key=lambda item: item[1])
    return key, value
