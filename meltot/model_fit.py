# ==============================================================================
# model_fit.py  Model parameters from the block runs
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meltot import MeasurementError
from meltot import edges, model

VALUE = re.compile(r"^\s*([A-Za-z_][\w.()#\[\]@:-]*)\s*=\s*(\S+)\s*$")

# band of the timing path's fit, in Hz
TIMING_BAND = (2e6, 1e9)


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def read_values(path, names):
    """Values printed by ngspice as 'name = value', one a line, by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} holds NaN or infinity: {line.strip()!r}")
        found[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def nodeset(values, rename=lambda name: name):
    """.nodeset lines for the node voltages of an operating point.

    Device-internal nodes (with '#') and branch currents are left out.
    """
    lines = []
    for name, value in values.items():
        if "#" in name or "branch" in name or name.startswith(("i(", "@")):
            continue
        node = rename(name)
        if node:
            lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise MeasurementError("the operating point holds no node voltage")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Input stage and timing path
# ------------------------------------------------------------------------------

def input_impedance(table):
    """Zin(f) from an AC run's zin_re and zin_im columns."""
    return model.InputImpedance(table["frequency"], table["zin_re"] + 1j * table["zin_im"])


def timing_path(table, zin):
    """Gain and two poles from the mirror current to vt.

    The run gives vt per pin current; the share that enters the mirror,
    1 - s C_in Zin, is divided out, and R / ((1 + s/w1)(1 + s/w2)) is fitted
    to the rest in the band, by relative error.
    """
    frequency = table["frequency"]
    band = (frequency >= TIMING_BAND[0]) & (frequency <= TIMING_BAND[1])
    if band.sum() < 6:
        raise MeasurementError(f"{getattr(table, 'path', 'AC run')}: {band.sum()} points in the timing band, 6 or more needed")
    per_pin = (table["vt_re"] + 1j * table["vt_im"])[band]
    share = 1 - 2j * np.pi * frequency[band] * zin.capacitance * zin(frequency[band])
    target = -per_pin / share
    magnitude = np.abs(target)
    if magnitude[0] <= 0:
        raise MeasurementError("vt does not respond to the pin current")

    gain = magnitude[0]
    half = np.flatnonzero(magnitude < gain / 2)
    corner = frequency[band][half[0]] if half.size else frequency[band][-1]

    def error(logs):
        trial = model.TimingPath(math.exp(logs[0]), (math.exp(logs[1]), math.exp(logs[2])))
        fitted = -model.timing_voltage(frequency[band], np.ones(band.sum()), trial)
        relative = (fitted - target) / magnitude
        return np.concatenate([relative.real, relative.imag])

    fit = least_squares(error, [math.log(gain), math.log(corner * 0.8), math.log(corner * 1.5)])
    if not fit.success:
        raise MeasurementError(f"the timing path fit did not converge: {fit.message}")
    poles = sorted(math.exp(value) for value in fit.x[1:])
    return model.TimingPath(math.exp(fit.x[0]), tuple(poles))


def comparator_delays(table, fires, supply):
    """Rise of t_out after each fire time, one edge in each window."""
    delays = []
    stops = list(fires[1:]) + [table["time"][-1]]
    for start, stop in zip(fires, stops):
        rises = edges.crossings(table["time"], table["v(t_out)"], supply / 2, "rise")
        rises = rises[(rises >= start) & (rises < stop)]
        if rises.size != 1:
            raise MeasurementError(f"{getattr(table, 'path', 't_out')}: {rises.size} timing edges after {start * 1e9:g} ns, not one")
        delays.append(float(rises[0] - start))
    return delays


def energy_pulse(table, fire, supply):
    """Width of the one finished e_out pulse that rises after fire."""
    found = [pulse for pulse in edges.pulses(table["time"], table["v(e_out)"], supply / 2)
             if pulse.rise is not None and pulse.rise >= fire]
    if len(found) != 1 or not found[0].finished:
        raise MeasurementError(
            f"{getattr(table, 'path', 'e_out')}: {len(found)} energy pulses after {fire * 1e9:g} ns, not one finished pulse")
    return found[0].fall - found[0].rise


# ------------------------------------------------------------------------------
# Energy path
# ------------------------------------------------------------------------------

@dataclass
class Ramp:
    """vint's depth under its idle level while a test current acts and after it:
    slopes in V/s (both positive) and mean depths in V of the two windows."""

    rise:       float
    rise_depth: float
    fall:       float
    fall_depth: float


def _line(time, value, start, stop, path):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 5:
        raise MeasurementError(f"{path}: {inside.sum()} samples between {start * 1e9:g} and {stop * 1e9:g} ns")
    slope, _ = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(np.mean(value[inside]))


def ramp(table, start, stop, rise_from, fall_window):
    """Slopes of the depth of vint in a run whose test current flows from start
    to stop: from rise_from after start up to stop, and inside fall_window
    (from, to) after stop, but only while vint keeps half its depth."""
    time, vint = table["time"], table["v(vint)"]
    path = getattr(table, "path", "test run")
    idle = vint[time < start]
    if not idle.size:
        raise MeasurementError(f"{path}: no sample before the test current")
    depth = idle.mean() - vint
    rise, rise_depth = _line(time, depth, start + rise_from, stop - 5e-9, path)
    deep = np.flatnonzero((time > stop) & (depth >= 0.5 * np.interp(stop, time, depth)))
    until = min(stop + fall_window[1], time[deep[-1]]) if deep.size else stop
    fall, fall_depth = _line(time, depth, stop + fall_window[0], until, path)
    if rise <= 0 or fall >= 0 or fall_depth <= 0:
        raise MeasurementError(
            f"{path}: vint does not fall under the test current and return after it "
            f"({rise:.3g} V/s down, then {-fall:.3g} V/s back)")
    return Ramp(rise, rise_depth, -fall, fall_depth)


def energy_path(pull, pull_current, step, step_current, current):
    """C, I - I_dc, g and k of one range from its two test runs.

    The test current pull leaves vint, and the copy of the pin step step_current
    does. While released, C du/dt is the current out of vint less
    I - I_dc + g u, which gives four linear equations in C, I - I_dc, g and k:

        C rise_p + (I - I_dc) + g u = pull
        C fall_p - (I - I_dc) - g u = 0
        C rise_s + (I - I_dc) + g u - k step = 0
        C fall_s - (I - I_dc) - g u = 0

    I is the return current of the operating point. t0 is left at 0.
    """
    equations = np.array([
        [pull.rise,  1.0,  pull.rise_depth,  0.0],
        [pull.fall, -1.0, -pull.fall_depth,  0.0],
        [step.rise,  1.0,  step.rise_depth, -step_current],
        [step.fall, -1.0, -step.fall_depth,  0.0],
    ])
    goal = np.array([pull_current, 0.0, 0.0, 0.0])
    if abs(np.linalg.det(equations / np.abs(equations).max(axis=0))) < 1e-6:
        raise MeasurementError("the test runs do not tell C, I - I_dc, g and k apart")
    capacitance, net, conductance, ratio = np.linalg.solve(equations, goal)
    if capacitance <= 0 or net <= 0 or ratio <= 0:
        raise MeasurementError(
            f"the test runs give C = {capacitance:.3g} F, I - I_dc = {net:.3g} A and k = {ratio:.3g}, not an integrator")
    return model.EnergyPath(float(ratio), current, current - float(net), float(capacitance), float(conductance), 0.0)

