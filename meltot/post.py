# ==============================================================================
# post.py  Figures from the benches' waveform files
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from meltot import MeasurementError
from meltot import edges, linearity, loop, noise, recovery, waveform

PIXEL_FC = 160.0


# ------------------------------------------------------------------------------
# Shared readings
# ------------------------------------------------------------------------------

def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def read(name, columns):
    return waveform.read_table(run_folder() / name, columns)


def pulse_starts(table):
    """Times at which the deck fired the SiPM, from its marker source."""
    starts = edges.crossings(table["time"], table["v(mark)"], 0.5, "rise")
    if starts.size == 0:
        raise MeasurementError(f"{table.path}: the marker shows no pulse")
    return starts


def windows(table):
    """(start, stop) of each pulse's window: up to the next pulse or the end."""
    starts = pulse_starts(table)
    stops = np.append(starts[1:], table["time"][-1])
    return list(zip(starts, stops))


def pulses_within(table, name, start, stop):
    """High pulses of a logic output that rise inside [start, stop)."""
    found = edges.pulses(table["time"], table[name], supply() / 2)
    return [pulse for pulse in found if pulse.rise is not None and start <= pulse.rise < stop]


def say(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Channel function
# ------------------------------------------------------------------------------

def judge_two_pulses(table):
    """Two pulses: one timing edge within 20 ns and one energy pulse each."""
    sound = True
    widths = []
    for start, stop in windows(table):
        timing = edges.count_edges(table["time"], table["v(t_out)"], supply() / 2, "rise", start, stop)
        prompt = edges.count_edges(table["time"], table["v(t_out)"], supply() / 2, "rise", start, start + 20e-9)
        energy = pulses_within(table, "v(e_out)", start, stop)
        sound &= timing == 1 and prompt == 1 and len(energy) == 1 and energy[0].finished
        if len(energy) == 1 and energy[0].finished:
            widths.append(energy[0].fall - energy[0].rise)
        else:
            widths.append(float("nan"))
    return sound, widths


def channel():
    table = read("channel.txt", ["time", "v(t_out)", "v(e_out)", "v(in)", "v(mark)"])
    sound, widths = judge_two_pulses(table)
    if len(widths) != 2:
        raise MeasurementError(f"{table.path}: expected two pulses, found {len(widths)}")
    ratio = widths[1] / widths[0]

    first = pulse_starts(table)[0]
    before = np.interp(first - 10e-9, table["time"], table["v(in)"])
    drift = abs(table["v(in)"][-1] - before)
    idle = table["v(t_out)"][-1] < supply() / 2 and table["v(e_out)"][-1] < supply() / 2 and drift < 2e-3

    ok = sound and 4 <= ratio <= 6 and idle
    say("tot_1p6pc_us", widths[0] * 1e6)
    say("tot_8pc_us", widths[1] * 1e6)
    say("tot_ratio", ratio)
    say("in_return_mv", drift * 1e3)
    say("function_ok", int(ok))


def sim():
    table = read("channel.txt", ["time", "v(t_out)", "v(e_out)", "v(in)", "v(mark)"])
    for (start, stop), label in zip(windows(table), ("one pixel", "8 pC")):
        rises = edges.crossings(table["time"], table["v(t_out)"], supply() / 2, "rise")
        rises = rises[(rises >= start) & (rises < stop)]
        energy = pulses_within(table, "v(e_out)", start, stop)
        edge = f"timing edge {(rises[0] - start) * 1e9:.2f} ns after the avalanche" if rises.size else "no timing edge"
        width = f"ToT {(energy[0].fall - energy[0].rise) * 1e6:.3f} us" if energy and energy[0].finished else "no finished energy pulse"
        print(f"{label}: {edge}, {width}")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def discrimination():
    table = read("discrimination.txt", ["time", "v(t_out)", "v(mark)"])
    counts = [edges.count_edges(table["time"], table["v(t_out)"], supply() / 2, "rise", start, stop)
              for start, stop in windows(table)]
    if len(counts) != 2:
        raise MeasurementError(f"{table.path}: expected two pulses, found {len(counts)}")
    say("edges_160fc", counts[0])
    say("edges_40fc", counts[1])
    say("discriminates", int(counts[0] == 1 and counts[1] == 0))


def jitter():
    level_run = read("jitter_level.txt", ["time", "v(xchan.vt)", "v(mark)"])
    start = pulse_starts(level_run)[0]
    level = edges.extreme(level_run["time"], level_run["v(xchan.vt)"], start, start + 200e-9, "min")

    spectrum = read("jitter_noise.txt", ["frequency", "onoise_spectrum"])
    rms = noise.integrate_noise(spectrum["frequency"], spectrum["onoise_spectrum"], 10e3, 10e9)

    slopes = read("jitter_slope.txt", ["time", "v(xchan.vt)", "v(mark)"])
    figures = {}
    for (begin, end), name in zip(windows(slopes), ("160fc", "320fc")):
        inside = (slopes["time"] >= begin) & (slopes["time"] < end)
        _, slope = edges.crossing_slope(slopes["time"][inside], slopes["v(xchan.vt)"][inside], level, "fall")
        figures[name] = slope
    say("noise_mv", rms * 1e3)
    say("slope_160fc_mv_per_ns", abs(figures["160fc"]) * 1e-6)
    say("jitter_160fc_ps", noise.jitter(rms, figures["160fc"]) * 1e12)
    say("jitter_320fc_ps", noise.jitter(rms, figures["320fc"]) * 1e12)


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

def tian_margins(prefix, keys):
    """Phase margin and unity-gain frequency of each probe pair prefix_KEY_voltage/current.txt."""
    margins, unities = {}, {}
    names = ["frequency", "v_re", "v_im", "i_re", "i_im"]
    for key in keys:
        first = read(f"{prefix}_{key}_voltage.txt", names)
        second = read(f"{prefix}_{key}_current.txt", names)
        if not np.array_equal(first["frequency"], second["frequency"]):
            raise MeasurementError(f"{prefix} runs at {key} differ in frequency")
        t = loop.tian_loop_gain(waveform.complex_column(first, "v_re", "v_im"),
                                waveform.complex_column(first, "i_re", "i_im"),
                                waveform.complex_column(second, "v_re", "v_im"),
                                waveform.complex_column(second, "i_re", "i_im"))
        margins[key], unities[key] = loop.phase_margin(first["frequency"], t)
    return margins, unities


def stability():
    margins, unities = tian_margins("stability", (0, 32, 63))
    for code in margins:
        say("phase_margin_deg", margins[code])
        say("unity_mhz", unities[code] * 1e-6)


PROBE_TOLERANCE = 0.01


def idle_settling(table):
    """First time after which in and vint stay within 2 mV of their end and both outputs stay low.

    None when the run ends unsettled.
    """
    time = table["time"]
    unsettled = ((np.abs(table["v(in)"] - table["v(in)"][-1]) > 2e-3)
                 | (table["v(t_out)"] > supply() / 2)
                 | (table["v(e_out)"] > supply() / 2)
                 | (np.abs(table["v(xchan.vint)"] - table["v(xchan.vint)"][-1]) > 2e-3))
    last = np.flatnonzero(unsettled)
    if not last.size:
        return time[0]
    if last[-1] == time.size - 1:
        return None
    return time[last[-1] + 1]


def probe_settling(table):
    """Earliest probe time from which every later probe's ToT is within 1 % of its own later copy.

    Rows with a zero probe time were not tried. Returns the time in s, or
    None when the latest probe tried is not within the tolerance, and the
    ToT error in % at the time returned (or at the latest probe).
    """
    tried = table["probe_us"] > 0
    if not tried.any():
        raise MeasurementError(f"{table.path}: no probe was fired")
    at = table["probe_us"][tried] * 1e-6
    first, later = table["tot_us"][tried], table["later_us"][tried]
    if np.any(later <= 0):
        raise MeasurementError(f"{table.path}: a later probe gave no finished energy pulse")
    order = np.argsort(at)
    at, first, later = at[order], first[order], later[order]
    error = np.where(first > 0, (first / later - 1) * 100, -100.0)
    within = np.abs(error) <= PROBE_TOLERANCE * 100

    if not within[-1]:
        return None, error[-1]
    outside = np.flatnonzero(~within)
    start = outside[-1] + 1 if outside.size else 0
    return at[start], error[start]


def range_settling(label):
    """Settling time of one range in s, and the probe's ToT error in %."""
    table = read(f"powerup_{label}.txt", ["time", "v(in)", "v(t_out)", "v(e_out)", "v(xchan.vint)"])
    probes = read(f"powerup_probe_{label}.txt", ["probe_us", "tot_us", "later_us"])
    idle = idle_settling(table)
    probe, error = probe_settling(probes)

    # Not settled: the whole idle run is the figure, which misses the row.
    if idle is None or probe is None:
        print(f"{table.path}: {'idle levels' if idle is None else 'probe ToT'} not settled", file=sys.stderr)
        return table["time"][-1], error
    return max(idle, probe), error


def powerup():
    settle = {}
    for label in ("high", "low"):
        settle[label], error = range_settling(label)
        say(f"settle_{label}_us", settle[label] * 1e6)
        say(f"probe_error_{label}_pct", error)
    say("settle_us", max(settle.values()) * 1e6)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

LOW_PIXELS = np.array([1, 2, 5, 10, 25, 50, 100])
HIGH_PIXELS = 8 * LOW_PIXELS


def tot_widths(table, pixels):
    widths = []
    for (start, stop), count in zip(windows(table), pixels):
        energy = pulses_within(table, "v(e_out)", start, stop)
        if len(energy) != 1 or not energy[0].finished:
            raise MeasurementError(f"{table.path}: {count} pixels gave {len(energy)} energy pulses, not one finished pulse")
        widths.append(energy[0].fall - energy[0].rise)
    if len(widths) != len(pixels):
        raise MeasurementError(f"{table.path}: {len(widths)} pulses found, {len(pixels)} expected")
    return np.array(widths)


def tot():
    names = ["time", "v(e_out)", "v(in)", "v(mark)"]
    low, high = read("tot_low.txt", names), read("tot_high.txt", names)
    q_low, q_high = LOW_PIXELS * PIXEL_FC * 1e-3, HIGH_PIXELS * PIXEL_FC * 1e-3
    tot_low, tot_high = tot_widths(low, LOW_PIXELS), tot_widths(high, HIGH_PIXELS)
    say("tot_full_low_us", tot_low[-1] * 1e6)
    say("tot_full_high_us", tot_high[-1] * 1e6)
    say("inl_low_pct", linearity.inl_percent(q_low, tot_low))
    say("inl_high_pct", linearity.inl_percent(q_high, tot_high))
    say("slope_ratio", linearity.slope_ratio(q_low, tot_low, q_high, tot_high))
    say("max_in_v", max(low["v(in)"].max(), high["v(in)"].max()))


def energy():
    """e_out low for 3 us before the pulse, then one pulse for the smallest charge."""
    sound, widths = True, []
    for name in ("energy_low.txt", "energy_high.txt"):
        table = read(name, ["time", "v(e_out)", "v(xchan.vint)", "v(mark)"])
        start = pulse_starts(table)[0]
        idle = (table["time"] >= start - 3e-6) & (table["time"] < start)
        found = [pulse for pulse in edges.pulses(table["time"], table["v(e_out)"], supply() / 2)
                 if pulse.fall is None or pulse.fall >= start - 3e-6]
        sound &= idle.any() and not (table["v(e_out)"][idle] > supply() / 2).any()
        sound &= len(found) == 1 and found[0].finished and found[0].rise >= start
        widths.append(found[0].fall - found[0].rise if len(found) == 1 and found[0].finished else 0.0)
    say("tot_1px_low_ns", widths[0] * 1e9)
    say("tot_8px_high_ns", widths[1] * 1e9)
    say("decides", int(sound))


# ------------------------------------------------------------------------------
# Live pin change
# ------------------------------------------------------------------------------

def settled_tot(table):
    """Mean ToT of the reference run's charges after the first, and their spread."""
    found = edges.pulses(table["time"], table["v(e_out)"], supply() / 2)
    widths = []
    for start, stop in windows(table)[1:]:
        inside = [pulse for pulse in found if pulse.rise is not None and start <= pulse.rise < stop]
        if len(inside) != 1 or not inside[0].finished:
            raise MeasurementError(f"{table.path}: the charge at {start:g} s gave {len(inside)} energy pulses, not one finished pulse")
        widths.append(inside[0].fall - inside[0].rise)
    if len(widths) < 2:
        raise MeasurementError(f"{table.path}: {len(widths)} settled pulses, at least 2 needed")
    widths = np.array(widths)
    return widths.mean(), (widths.max() - widths.min()) / widths.mean()


def live():
    reference = read("live_reference.txt", ["time", "v(e_out)", "v(mark)"])
    table = read("live_change.txt", ["time", "v(e_out)", "v(mark)", "v(moved)"])
    settled, spread = settled_tot(reference)
    moves = edges.crossings(table["time"], table["v(moved)"], 0.5, "rise")
    if moves.size != 1:
        raise MeasurementError(f"{table.path}: {moves.size} pin changes, not one")

    found = edges.pulses(table["time"], table["v(e_out)"], supply() / 2)
    slots = recovery.judge_change(found, pulse_starts(table), table["time"][-1], moves[0], settled)
    for slot in slots:
        if slot.kind != "right":
            width = f", {slot.width * 1e9:.1f} ns" if slot.width is not None else ""
            end = f"{(slot.end - moves[0]) * 1e6:.2f} us" if slot.end is not None else "never"
            print(f"{(slot.start - moves[0]) * 1e6:7.2f} us after the change: {slot.kind}{width}, ends {end} after it")

    say("settled_tot_ns", settled * 1e9)
    say("settled_spread_pct", spread * 100)
    say("wrong_charges", sum(slot.kind != "right" for slot in slots[1:]))
    say("blind_us", recovery.blind_time(slots, moves[0]) * 1e6)


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

def dac():
    table = read("dac.txt", ["code_index", "in_v"])
    if table["in_v"].size != 64:
        raise MeasurementError(f"{table.path}: {table['in_v'].size} codes, not 64")
    steps = linearity.dac_steps(table["in_v"])
    say("monotonic", int(steps.monotonic))
    say("dnl_min_lsb", steps.dnl_min)
    say("span_v", abs(steps.span))
    say("lsb_mv", abs(steps.lsb) * 1e3)


# ------------------------------------------------------------------------------
# Extra loops
# ------------------------------------------------------------------------------

def ringing(time, response, edge, span):
    """How far a step response swings past its starting level after its peak.

    The response leaves its level at edge and a loop brings it back. The
    swing to the other side of the level, after the largest excursion within
    span, is given as a share of that excursion.
    """
    before = (time >= edge - 0.5e-6) & (time < edge - 0.05e-6)
    after = (time >= edge) & (time < edge + span)
    if not (before.any() and after.any()):
        raise MeasurementError(f"the step at {edge:g} s has no samples around it")
    start = response[before].mean()
    deviation = response[after] - start
    peak = int(np.argmax(np.abs(deviation)))
    if abs(deviation[peak]) <= 1e-9 * max(1.0, abs(start)):
        raise MeasurementError(f"the response does not move at the step at {edge:g} s")
    sign = np.sign(deviation[peak])
    return max((-sign * deviation[peak:]).max(), 0.0) / abs(deviation[peak]) * 100


def loops():
    clamp, holder, timing = [], [], []
    for selected in (0, 1):
        table = read(f"loops_{selected}.txt", ["time", "clamp_current", "v(vint)", "v(vt)", "v(mark)"])
        time, marks = table["time"], pulse_starts(table)
        if marks.size != 4:
            raise MeasurementError(f"{table.path}: {marks.size} test edges, not 4")
        for edge in marks[:2]:
            clamp.append(ringing(time, table["v(vint)"], edge, 1.5e-6))
            holder.append(ringing(time, table["clamp_current"], edge, 7.5e-6))
        for edge in marks[2:]:
            timing.append(ringing(time, table["v(vt)"], edge, 7.5e-6))
    say("clamp_overshoot_pct", max(clamp))
    say("holder_overshoot_pct", max(holder))
    say("timing_holder_overshoot_pct", max(timing))


def cascode():
    """Regulated cascode at nsum: worst phase margin over both ranges."""
    margins, unities = tian_margins("cascode", (0, 1))
    selected, margin = loop.worst(margins, "min")
    for key in margins:
        say(f"phase_margin_range{key}_deg", margins[key])
    say("phase_margin_deg", margin)
    say("unity_mhz", unities[selected] * 1e-6)


SWING_V = 0.9
SWING_STEP_V = 0.1


def swing_conductance(voltage, baseline, into_node):
    """Largest conductance in S over the swing, from the current into the node against its voltage.

    The swing from the baseline down to SWING_V below it is cut into steps of
    SWING_STEP_V; in each the least-squares slope of the current against the
    voltage is taken. A current that falls as the voltage rises is a
    positive conductance.
    """
    voltage, into_node = np.asarray(voltage, dtype=float), np.asarray(into_node, dtype=float)
    bottom = baseline - SWING_V
    if voltage.min() > bottom + 0.01 or voltage.max() < baseline - SWING_STEP_V:
        raise MeasurementError(
            f"vint covers {voltage.min():.3f} to {voltage.max():.3f} V, not the swing {bottom:.3f} to {baseline:.3f} V")
    worst = 0.0
    edges = np.arange(bottom, baseline - 1e-9, SWING_STEP_V)
    for low in edges:
        inside = (voltage >= low) & (voltage < min(low + SWING_STEP_V, baseline))
        if inside.sum() < 5:
            raise MeasurementError(f"vint has {inside.sum()} samples between {low:.3f} and {low + SWING_STEP_V:.3f} V")
        slope, _ = linearity.fit_line(voltage[inside], into_node[inside])
        worst = max(worst, -slope)
    return worst


def vint_conductance():
    """Conductance of the sources on vint while it ramps back after the test current."""
    figures = {}
    for selected in (0, 1):
        table = read(f"vint_{selected}.txt", ["time", "v(vint)", "v(vth_e)", "v(mark)", "return_a", "standing_a", "cascode_a"])
        start = pulse_starts(table)[0]
        baseline = float(np.interp(start - 2e-6, table["time"], table["v(vth_e)"]))
        ramp = table["time"] >= start
        rising = np.flatnonzero(ramp & (table["v(vint)"] >= baseline - 0.01))
        if not rising.size:
            raise MeasurementError(f"{table.path}: vint does not come back to the baseline")
        ramp &= table["time"] < table["time"][rising[0]]
        into_node = table["return_a"] + table["standing_a"] - table["cascode_a"]
        figures[selected] = swing_conductance(table["v(vint)"][ramp], baseline, into_node[ramp])
    for selected in figures:
        say(f"conductance_range{selected}_ns", figures[selected] * 1e9)
    say("conductance_ns", loop.worst(figures, "max")[1] * 1e9)


BENCHES = {
    "channel": channel, "sim": sim, "discrimination": discrimination, "jitter": jitter,
    "stability": stability, "powerup": powerup, "tot": tot, "dac": dac, "loops": loops, "energy": energy,
    "cascode": cascode, "vint": vint_conductance, "live": live,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m meltot.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
