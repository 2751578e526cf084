# ==============================================================================
# test_post_energy_loops.py  Cascode loop and vint conductance figures
# ==============================================================================

import math
import re

import numpy as np
import pytest

from meltot import post

VDD = 1.8
FREQUENCY = np.logspace(3, 10, 141)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures(capsys, bench):
    assert post.main([bench]) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def write(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[key] for key in names]), fmt="%.12e")


# ------------------------------------------------------------------------------
# Cascode loop
# ------------------------------------------------------------------------------

def two_pole_margin(gain, first, second):
    """Closed-form margin and unity frequency of two real poles in Hz."""
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def probe_files(folder, key, gain, first, second):
    """Tian probe runs of a transconductor loop whose return ratio has two poles."""
    t = gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    # node a, driven by -gm v(b), and node b, both of admittance 1
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        v, i = [], []
        for gm in 2 * t:
            matrix = np.array([[1, gm, 1], [0, 1, -1], [1, -1, 0]], dtype=complex)
            solution = np.linalg.solve(matrix, [current, 0, voltage])
            v.append(solution[0])
            i.append(solution[2])
        runs.append((np.array(v), np.array(i)))
    for (v, i), run in zip(runs, ("voltage", "current")):
        write(folder / f"cascode_{key}_{run}.txt", {"frequency": FREQUENCY, "v_re": v.real, "v_im": v.imag,
                                                     "i_re": i.real, "i_im": i.imag})


@pytest.mark.parametrize("worse", [0, 1])
def test_cascode_takes_the_worse_range(folder, capsys, worse):
    loops = {worse: (300, 1e5, 3e7), 1 - worse: (300, 1e5, 3e8)}
    for key, loop in loops.items():
        probe_files(folder, key, *loop)
    found = figures(capsys, "cascode")
    margin, unity = two_pole_margin(*loops[worse])
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert found["unity_mhz"] == pytest.approx(unity * 1e-6, rel=5e-3)
    assert found[f"phase_margin_range{1 - worse}_deg"] > found["phase_margin_deg"] + 20


def test_cascode_with_one_range_missing_fails(folder, capsys):
    probe_files(folder, 0, 300, 1e5, 3e8)
    assert post.main(["cascode"]) == 1
    assert "cascode_1_voltage.txt" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Conductance at vint
# ------------------------------------------------------------------------------

BASELINE = 1.5


def ramp_file(folder, key, conductance, bump=None, bottom=BASELINE - 1.0):
    """vint pulled down, then rising linearly back to the baseline.

    The current into vint falls by conductance times the rise; bump adds an
    extra conductance over one 0.1 V step, as (low edge in V, extra in S).
    """
    time = np.linspace(0, 10e-6, 10001)
    start, stop = 3e-6, 8e-6
    rising = np.clip((time - start) / (stop - start), 0, 1)
    voltage = np.where(time < start, np.where(time < 2e-6, BASELINE, bottom), bottom + rising * (BASELINE - bottom))
    into_node = 300e-9 - conductance * (voltage - bottom)
    if bump is not None:
        low, extra = bump
        into_node -= extra * np.clip(voltage - low, 0, 0.1)
    mark = ((time >= start) & (time < start + 0.1e-6)).astype(float)
    write(folder / f"vint_{key}.txt", {"time": time, "v(vint)": voltage, "v(vth_e)": np.full_like(time, BASELINE),
                                       "v(mark)": mark, "return_a": 0.17e-6 + into_node - 0.17e-6,
                                       "standing_a": np.full_like(time, 1.2e-6), "cascode_a": np.full_like(time, 1.2e-6)})


def test_conductance_of_a_straight_line(folder, capsys):
    ramp_file(folder, 0, 30e-9)
    ramp_file(folder, 1, 10e-9)
    found = figures(capsys, "vint")
    assert found["conductance_range0_ns"] == pytest.approx(30, rel=1e-3)
    assert found["conductance_range1_ns"] == pytest.approx(10, rel=1e-3)
    assert found["conductance_ns"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("bent", [0, 1])
def test_conductance_sees_one_steep_step_in_either_range(folder, capsys, bent):
    ramp_file(folder, bent, 10e-9, bump=(BASELINE - 0.8, 70e-9))
    ramp_file(folder, 1 - bent, 20e-9)
    found = figures(capsys, "vint")
    assert found["conductance_ns"] == pytest.approx(80, rel=1e-2)


def test_conductance_sign_follows_the_current(folder, capsys):
    # a current into vint that grows as vint rises is negative conductance, never the worst
    ramp_file(folder, 0, -40e-9)
    ramp_file(folder, 1, 5e-9)
    assert figures(capsys, "vint")["conductance_ns"] == pytest.approx(5, rel=1e-3)


def test_conductance_needs_the_whole_swing(folder, capsys):
    ramp_file(folder, 0, 30e-9, bottom=BASELINE - 0.6)
    ramp_file(folder, 1, 10e-9)
    assert post.main(["vint"]) == 1
    assert "not the swing" in capsys.readouterr().err


def test_conductance_without_file_fails(folder, capsys):
    ramp_file(folder, 0, 30e-9)
    assert post.main(["vint"]) == 1
