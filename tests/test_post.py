# ==============================================================================
# test_post.py  Bench figures from synthetic waveform files
# ==============================================================================

import re

import numpy as np
import pytest

from meltot import post

VDD = 1.8


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def logic(time, intervals):
    """A logic level, high inside each (start, stop), with 1 ns edges."""
    level = np.zeros_like(time)
    for start, stop in intervals:
        level = np.maximum(level, np.interp(time, [start, start + 1e-9, stop, stop + 1e-9], [0, VDD, VDD, 0], left=0, right=0))
    return level


def marker(time, starts):
    return logic(time, [(start, start + 100e-9) for start in starts]) / VDD


def figures(capsys, bench):
    assert post.main([bench]) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def channel_file(folder, widths, timing, in_end=1.1, energy_end_high=False):
    time = np.linspace(0, 14e-6, 28001)
    starts = [2e-6, 5e-6]
    energy = [(start + 30e-9, start + 30e-9 + width) for start, width in zip(starts, widths)]
    if energy_end_high:
        energy[-1] = (energy[-1][0], 20e-6)
    level_in = np.where(time < 13e-6, 1.1, in_end)
    write(folder, "channel.txt", {"time": time, "v(t_out)": logic(time, timing), "v(e_out)": logic(time, energy),
                                  "v(in)": level_in, "v(mark)": marker(time, starts)})


PROMPT = [(2e-6 + 5e-9, 2e-6 + 40e-9), (5e-6 + 5e-9, 5e-6 + 100e-9)]


# ------------------------------------------------------------------------------
# Channel function
# ------------------------------------------------------------------------------

def test_channel_passes_clean_pair(folder, capsys):
    channel_file(folder, [1.2e-6, 6.0e-6], PROMPT)
    found = figures(capsys, "channel")
    assert found["tot_ratio"] == pytest.approx(5.0, rel=1e-3)
    assert found["tot_1p6pc_us"] == pytest.approx(1.2, rel=1e-3)
    assert found["function_ok"] == 1


def test_channel_refuses_swapped_pulses(folder, capsys):
    channel_file(folder, [2.4e-6, 0.48e-6], PROMPT)
    found = figures(capsys, "channel")
    assert found["tot_ratio"] == pytest.approx(0.2, rel=1e-3)
    assert found["function_ok"] == 0


@pytest.mark.parametrize("widths", [[1.2e-6, 2.4e-6], [0.6e-6, 6.0e-6]])
def test_channel_refuses_ratio_off_by_two(folder, capsys, widths):
    channel_file(folder, widths, PROMPT)
    assert figures(capsys, "channel")["function_ok"] == 0


def test_channel_refuses_late_edge(folder, capsys):
    late = [(2e-6 + 30e-9, 2e-6 + 60e-9), PROMPT[1]]
    channel_file(folder, [1.2e-6, 6.0e-6], late)
    assert figures(capsys, "channel")["function_ok"] == 0


def test_channel_refuses_double_edge(folder, capsys):
    double = [PROMPT[0], (2e-6 + 300e-9, 2e-6 + 320e-9), PROMPT[1]]
    channel_file(folder, [1.2e-6, 6.0e-6], double)
    assert figures(capsys, "channel")["function_ok"] == 0


def test_channel_refuses_input_not_back(folder, capsys):
    channel_file(folder, [1.2e-6, 6.0e-6], PROMPT, in_end=1.105)
    found = figures(capsys, "channel")
    assert found["in_return_mv"] == pytest.approx(5.0, rel=1e-3)
    assert found["function_ok"] == 0


def test_channel_refuses_energy_left_high(folder, capsys):
    channel_file(folder, [1.2e-6, 6.0e-6], PROMPT, energy_end_high=True)
    assert figures(capsys, "channel")["function_ok"] == 0


# ------------------------------------------------------------------------------
# Discrimination
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("timing, first, second, verdict", [
    ([(2.01e-6, 2.05e-6)], 1, 0, 1),
    ([(4.01e-6, 4.05e-6)], 0, 1, 0),
    ([(2.01e-6, 2.05e-6), (4.01e-6, 4.05e-6)], 1, 1, 0),
])
def test_discrimination_counts_by_window(folder, capsys, timing, first, second, verdict):
    time = np.linspace(0, 5e-6, 50001)
    write(folder, "discrimination.txt", {"time": time, "v(t_out)": logic(time, timing), "v(mark)": marker(time, [2e-6, 4e-6])})
    found = figures(capsys, "discrimination")
    assert (found["edges_160fc"], found["edges_40fc"], found["discriminates"]) == (first, second, verdict)


# ------------------------------------------------------------------------------
# ToT linearity
# ------------------------------------------------------------------------------

def tot_file(folder, name, pixels, slope_us_per_pixel, offset_us, bump=None):
    starts, start = [], 2e-6
    widths = [(offset_us + slope_us_per_pixel * count) * 1e-6 for count in pixels]
    if bump is not None:
        widths[bump[0]] += bump[1]
    for width in widths:
        starts.append(start)
        start += 1.2 * width + 1e-6
    time = np.linspace(0, start, int(start / 2e-9) + 1)
    energy = [(begin + 20e-9, begin + 20e-9 + width) for begin, width in zip(starts, widths)]
    write(folder, name, {"time": time, "v(e_out)": logic(time, energy), "v(in)": np.full_like(time, 1.1),
                         "v(mark)": marker(time, starts)})


def test_tot_exact_lines(folder, capsys):
    tot_file(folder, "tot_low.txt", post.LOW_PIXELS, 0.133, 0.05)
    tot_file(folder, "tot_high.txt", post.HIGH_PIXELS, 0.133 / 8, 0.05)
    found = figures(capsys, "tot")
    assert found["inl_low_pct"] < 0.05
    assert found["inl_high_pct"] < 0.05
    assert found["slope_ratio"] == pytest.approx(8.0, rel=1e-3)
    assert found["tot_full_low_us"] == pytest.approx(13.35, rel=1e-3)


def test_tot_range_ratio_both_ways(folder, capsys):
    tot_file(folder, "tot_low.txt", post.LOW_PIXELS, 0.133, 0.05)
    tot_file(folder, "tot_high.txt", post.HIGH_PIXELS, 0.133 / 16, 0.05)
    assert figures(capsys, "tot")["slope_ratio"] == pytest.approx(16.0, rel=1e-3)
    tot_file(folder, "tot_low.txt", post.LOW_PIXELS, 0.133 / 2, 0.05)
    tot_file(folder, "tot_high.txt", post.HIGH_PIXELS, 0.133 / 8, 0.05)
    assert figures(capsys, "tot")["slope_ratio"] == pytest.approx(4.0, rel=1e-3)


def test_tot_inl_sees_one_bent_point(folder, capsys):
    tot_file(folder, "tot_low.txt", post.LOW_PIXELS, 0.133, 0.05, bump=(3, 0.4e-6))
    tot_file(folder, "tot_high.txt", post.HIGH_PIXELS, 0.133 / 8, 0.05)
    found = figures(capsys, "tot")
    assert 2.0 < found["inl_low_pct"] < 3.0
    assert found["inl_high_pct"] < 0.05


def test_tot_missing_pulse_fails(folder, capsys):
    tot_file(folder, "tot_low.txt", post.LOW_PIXELS[:-1], 0.133, 0.05)
    tot_file(folder, "tot_high.txt", post.HIGH_PIXELS, 0.133 / 8, 0.05)
    assert post.main(["tot"]) == 1


# ------------------------------------------------------------------------------
# DAC, power-up, and missing input
# ------------------------------------------------------------------------------

def test_dac_staircase(folder, capsys):
    levels = 0.8 + 0.0084 * np.arange(64)
    levels[40] -= 0.5 * 0.0084
    write(folder, "dac.txt", {"code_index": np.arange(64.0), "in_v": levels})
    found = figures(capsys, "dac")
    assert found["span_v"] == pytest.approx(63 * 0.0084, rel=1e-6)
    assert found["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert found["monotonic"] == 1


def test_dac_descending_is_not_monotonic_when_it_turns(folder, capsys):
    levels = 0.8 + 0.0084 * np.arange(64)
    levels[20] = levels[19] - 0.001
    write(folder, "dac.txt", {"code_index": np.arange(64.0), "in_v": levels})
    assert figures(capsys, "dac")["monotonic"] == 0


SETTLED_PROBES = [(20, 1.60, 1.60), (2, 1.60, 1.60)]


def powerup_files(folder, probes, e_out=((1e-6, 4e-6),), low_probes=SETTLED_PROBES):
    """The high range gets the probes given; the low range settles at once unless told."""
    time = np.linspace(0, 30e-6, 30001)
    level_in = 1.1 + 0.05 * np.exp(-time / 2e-6)
    for label, tried in (("high", probes), ("low", low_probes)):
        write(folder, f"powerup_{label}.txt", {"time": time, "v(in)": level_in, "v(t_out)": np.zeros_like(time),
                                               "v(e_out)": logic(time, list(e_out)),
                                               "v(xchan.vint)": np.full_like(time, 1.5)})
        rows = np.zeros((8, 3))
        rows[:len(tried)] = tried
        write(folder, f"powerup_probe_{label}.txt", {"probe_index": np.arange(8.0), "probe_us": rows[:, 0],
                                                     "tot_us": rows[:, 1], "later_us": rows[:, 2]})


def test_powerup_settle_time_from_idle_levels(folder, capsys):
    # in comes within 2 mV at 2 ln(25) = 6.44 us, after e_out has fallen; the probe passes at 2 us
    powerup_files(folder, [(20, 1.60, 1.60), (2, 1.605, 1.60)])
    found = figures(capsys, "powerup")
    assert found["settle_us"] == pytest.approx(6.44, abs=0.01)
    assert found["probe_error_high_pct"] == pytest.approx(0.3125, rel=1e-3)


def test_powerup_settle_time_from_probe(folder, capsys):
    # bisection order: 20 passes, 2 fails, 11 passes, 6.5 fails, 8.75 passes
    tried = [(20, 1.60, 1.60), (2, 0.80, 1.60), (11, 1.598, 1.60), (6.5, 1.50, 1.60), (8.75, 1.61, 1.60)]
    powerup_files(folder, tried)
    found = figures(capsys, "powerup")
    assert found["settle_us"] == pytest.approx(8.75, abs=1e-6)
    assert found["probe_error_high_pct"] == pytest.approx(0.625, rel=1e-3)


def test_powerup_settle_time_is_the_later_range(folder, capsys):
    early = [(20, 1.60, 1.60), (2, 0.80, 1.60), (11, 1.598, 1.60), (6.5, 1.50, 1.60), (8.75, 1.61, 1.60)]
    late = [(20, 1.60, 1.60), (2, 0.80, 1.60), (11, 1.40, 1.60), (15.5, 1.599, 1.60), (13.25, 1.601, 1.60)]
    for high, low in ((early, late), (late, early)):
        powerup_files(folder, high, low_probes=low)
        found = figures(capsys, "powerup")
        assert found["settle_us"] == pytest.approx(13.25, abs=1e-6)
        assert sorted([found["settle_high_us"], found["settle_low_us"]]) == pytest.approx([8.75, 13.25])


def test_powerup_probe_error_of_two_percent_either_way_is_not_settled(folder, capsys):
    for short in (True, False):
        tot = 1.568 if short else 1.632
        powerup_files(folder, [(20, 1.60, 1.60), (2, tot, 1.60)])
        assert figures(capsys, "powerup")["settle_us"] == pytest.approx(20, abs=1e-6)


def test_powerup_probe_missing_at_the_latest_time_fails_the_row(folder, capsys):
    for high, low in (([(20, 0.0, 1.60)], SETTLED_PROBES), (SETTLED_PROBES, [(20, 0.0, 1.60)])):
        powerup_files(folder, high, low_probes=low)
        found = figures(capsys, "powerup")
        assert found["settle_us"] == pytest.approx(30, abs=1e-6)
        assert min(found["probe_error_high_pct"], found["probe_error_low_pct"]) == -100


def test_powerup_without_a_later_pulse_fails(folder, capsys):
    powerup_files(folder, SETTLED_PROBES, low_probes=[(20, 1.60, 0.0)])
    assert post.main(["powerup"]) == 1


def test_powerup_without_probe_file_fails(folder, capsys):
    for label in ("high", "low"):
        powerup_files(folder, SETTLED_PROBES)
        (folder / f"powerup_probe_{label}.txt").unlink()
        assert post.main(["powerup"]) == 1
        assert f"powerup_probe_{label}.txt" in capsys.readouterr().err


def test_missing_file_fails(folder, capsys):
    assert post.main(["channel"]) == 1
    assert "channel.txt" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nothing"]) == 2


# ------------------------------------------------------------------------------
# Step responses of the extra loops
# ------------------------------------------------------------------------------

def damped_step(time, edge, sign, zeta, size=1e-3):
    """A disturbance at edge decaying with damping zeta, 1 us natural period."""
    omega = 2 * np.pi * 1e6
    shifted = np.clip(time - edge, 0, None)
    damped = omega * np.sqrt(1 - zeta ** 2)
    return sign * size * np.exp(-zeta * omega * shifted) * np.sin(damped * shifted) * (time >= edge)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_of_a_second_order_response(sign):
    time = np.linspace(0, 6e-6, 60001)
    zeta = 0.3
    response = 1.5 + damped_step(time, 2e-6, sign, zeta)
    # the swing after the peak of exp(-z w t) sin(w_d t) is exp(-pi z / sqrt(1 - z^2)) of it
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)) * 100
    assert post.ringing(time, response, 2e-6, 3e-6) == pytest.approx(expected, rel=0.01)


def test_ringing_of_a_first_order_return_is_zero():
    time = np.linspace(0, 10e-6, 10001)
    response = 0.9 + 5e-3 * np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6) * (time >= 2e-6)
    assert post.ringing(time, response, 2e-6, 7e-6) == 0


def test_ringing_without_a_step_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(post.MeasurementError):
        post.ringing(time, np.full_like(time, 0.9), 2e-6, 7e-6)


# ------------------------------------------------------------------------------
# Energy decision
# ------------------------------------------------------------------------------

def energy_files(folder, low, high):
    time = np.linspace(0, 5e-6, 5001)
    for name, intervals in (("energy_low.txt", low), ("energy_high.txt", high)):
        write(folder, name, {"time": time, "v(e_out)": logic(time, intervals), "v(xchan.vint)": np.full_like(time, 1.5),
                             "v(mark)": marker(time, [3e-6])})


def test_energy_decision_clean(folder, capsys):
    energy_files(folder, [(3.01e-6, 3.15e-6)], [(3.02e-6, 3.12e-6)])
    found = figures(capsys, "energy")
    assert found["decides"] == 1
    assert found["tot_1px_low_ns"] == pytest.approx(140, rel=1e-3)
    assert found["tot_8px_high_ns"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("low, high", [
    ([(1.0e-6, 1.2e-6), (3.01e-6, 3.15e-6)], [(3.02e-6, 3.12e-6)]),
    ([(3.01e-6, 3.15e-6)], [(1.0e-6, 1.2e-6), (3.02e-6, 3.12e-6)]),
    ([], [(3.02e-6, 3.12e-6)]),
    ([(3.01e-6, 3.15e-6)], [(3.02e-6, 6e-6)]),
])
def test_energy_decision_refuses_idle_pulse_or_missing_pulse(folder, capsys, low, high):
    energy_files(folder, low, high)
    assert figures(capsys, "energy")["decides"] == 0


# ------------------------------------------------------------------------------
# Live pin change
# ------------------------------------------------------------------------------

LIVE_STARTS = [(2 + 4 * index) * 1e-6 for index in range(12)]


def live_files(folder, settled, stuck=None, moved=True):
    time = np.linspace(0, 19e-6, 38001)
    starts = LIVE_STARTS[:5]
    write(folder, "live_reference.txt", {"time": time, "v(e_out)": logic(time, [(start + 20e-9, start + 20e-9 + settled) for start in starts]),
                                         "v(mark)": marker(time, starts)})

    time = np.linspace(0, 50e-6, 100001)
    intervals = [(start + 20e-9, start + 20e-9 + 130e-9) for start in LIVE_STARTS]
    if stuck:
        intervals = [interval for interval in intervals if not stuck[0] < interval[0] < stuck[1]] + [stuck]
    columns = {"time": time, "v(e_out)": logic(time, intervals), "v(mark)": marker(time, LIVE_STARTS)}
    if moved:
        columns["v(moved)"] = np.where(time < 16e-6, 0.0, 1.0)
    write(folder, "live_change.txt", columns)


def test_live_clean(folder, capsys):
    live_files(folder, 130e-9)
    found = figures(capsys, "live")
    assert found["settled_tot_ns"] == pytest.approx(130, rel=1e-3)
    assert found["blind_us"] == 0
    assert found["wrong_charges"] == 0


def test_live_stuck_high(folder, capsys):
    live_files(folder, 130e-9, stuck=(16.2e-6, 27.5e-6))
    found = figures(capsys, "live")
    assert found["blind_us"] == pytest.approx(11.5, abs=2e-3)
    assert found["wrong_charges"] == 3


@pytest.mark.parametrize("settled", [65e-9, 260e-9])
def test_live_judges_against_the_reference(folder, capsys, settled):
    live_files(folder, settled)
    assert post.main(["live"]) == 1
    assert "wrong_charges = 8" in capsys.readouterr().out


def test_live_refuses_missing_change(folder):
    live_files(folder, 130e-9, moved=False)
    assert post.main(["live"]) == 1


def test_live_refuses_missing_reference(folder):
    live_files(folder, 130e-9)
    (folder / "live_reference.txt").unlink()
    assert post.main(["live"]) == 1
