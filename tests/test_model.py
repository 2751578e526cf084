# ==============================================================================
# test_model.py  Behavioural model and its parameters from block runs
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from meltot import MeasurementError
from meltot import model, model_bench, model_fit
from meltot.waveform import read_table

PIXEL  = 160e-15
VDD    = 1.8
HIGH_Q = 8e-12


def network_zin(frequency):
    """The hand-set pin network of tests/cases/pin_network.txt."""
    s = 2j * np.pi * np.asarray(frequency)
    series = 30 + s * 50e-9
    return series / (1 + s * 1e-12 * series)


@pytest.fixture
def network(cases):
    table = read_table(cases / "pin_network.txt", ["frequency", "zin_re", "zin_im", "pin_re", "pin_im"])
    return table, model_fit.input_impedance(table)


def hand_set_channel(network_zin_table, conductance=0.0):
    energy = {
        0: model.EnergyPath(1 / 8, 0.17e-6, -0.01e-6, 2.5e-12, conductance, 100e-9),
        1: model.EnergyPath(1 / 64, 0.17e-6, -0.01e-6, 2.5e-12, conductance, 100e-9),
    }
    return model.Channel(network_zin_table, model.TimingPath(2.2e3, (2e8, 5e8)), energy)


# ------------------------------------------------------------------------------
# Zin and the SiPM network
# ------------------------------------------------------------------------------

def test_zin_of_the_run_is_the_network(network):
    table, zin = network
    assert zin(table["frequency"]) == pytest.approx(network_zin(table["frequency"]), rel=1e-6)


def test_zin_between_points_away_from_the_resonance(network):
    table, zin = network
    frequency = np.sqrt(table["frequency"][:-1] * table["frequency"][1:])
    away = (frequency < 300e6) | (frequency > 2e9)
    assert zin(frequency[away]) == pytest.approx(network_zin(frequency[away]), rel=0.01)


def test_pin_capacitance_from_the_top_point(network):
    _, zin = network
    assert zin.capacitance == pytest.approx(1e-12, rel=0.01)
    above = np.array([20e9, 40e9])
    assert zin(above) == pytest.approx(1 / (2j * np.pi * above * zin.capacitance))


def test_pin_current_matches_ngspice(network):
    table, _ = network
    frequency = table["frequency"]
    pin = model.terminal_current(frequency, np.ones_like(frequency), network_zin(frequency))
    assert pin == pytest.approx(table["pin_re"] + 1j * table["pin_im"], rel=1e-5)


def test_pin_current_matches_the_benches_sipm_now(cases, tmp_path):
    """The case's deck run again on the benches' sipm.spice as it stands."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the SiPM network cannot be checked")
    done = subprocess.run(["ngspice", "-b", str(cases / "pin_network.sp")], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    table = read_table(tmp_path / "pin_network.txt", ["frequency", "pin_re", "pin_im"])
    frequency = table["frequency"]
    pin = model.terminal_current(frequency, np.ones_like(frequency), network_zin(frequency))
    assert pin == pytest.approx(table["pin_re"] + 1j * table["pin_im"], rel=1e-5)


def test_whole_charge_reaches_the_pin(network):
    _, zin = network
    frequency = np.fft.rfftfreq(model.ENERGY_POINTS, model.ENERGY_STEP)
    for profile in (model.ONCE, model.LYSO):
        avalanche = model.avalanche_spectrum(frequency, 5 * PIXEL, profile)
        assert avalanche[0] == pytest.approx(5 * PIXEL)
        charge = model.waveform(model.terminal_current(frequency, avalanche, zin(frequency)),
                                model.ENERGY_STEP, model.ENERGY_POINTS).sum() * model.ENERGY_STEP
        assert charge == pytest.approx(5 * PIXEL, rel=1e-6)


def test_zin_refuses_a_run_that_is_not_capacitive_on_top():
    with pytest.raises(MeasurementError, match="not capacitive"):
        model.InputImpedance([1e6, 1e9], [30 + 0j, 30 + 5j])


def test_zin_refuses_unordered_frequencies():
    with pytest.raises(MeasurementError, match="rising"):
        model.InputImpedance([1e9, 1e6], [30 - 1j, 30 - 2j])


# ------------------------------------------------------------------------------
# Energy path: ToT from hand-set parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("selected", [0, 1])
def test_tot_of_a_charge_from_hand_set_parameters(network, selected):
    channel = hand_set_channel(network[1])
    energy = channel.energy[selected]
    expected = energy.ratio * HIGH_Q / 0.18e-6 + 100e-9
    assert model.tot_estimate(HIGH_Q, energy) == pytest.approx(expected, rel=1e-12)
    assert channel.tot(HIGH_Q, selected) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("selected", [0, 1])
def test_tot_with_conductance_on_vint(network, selected):
    conductance = 40e-9
    channel = hand_set_channel(network[1], conductance)
    energy = channel.energy[selected]
    depth = energy.ratio * HIGH_Q / energy.capacitance
    expected = energy.capacitance / conductance * math.log1p(conductance * depth / 0.18e-6) + 100e-9
    assert channel.tot(HIGH_Q, selected) == pytest.approx(expected, rel=2e-3)
    assert channel.tot(HIGH_Q, selected) < model.tot_estimate(HIGH_Q, energy)


def test_tot_grows_with_charge_at_its_slope(network):
    channel = hand_set_channel(network[1])
    single = channel.tot(4e-12, 0) - 100e-9
    double = channel.tot(8e-12, 0) - 100e-9
    assert double / single == pytest.approx(2, rel=2e-3)


def test_high_range_tot_is_an_eighth_of_the_low_range(network):
    channel = hand_set_channel(network[1])
    low = channel.tot(HIGH_Q, 0) - 100e-9
    high = channel.tot(HIGH_Q, 1) - 100e-9
    assert low / high == pytest.approx(8, rel=3e-3)


def test_no_pulse_when_the_copy_stays_under_the_return(network):
    channel = hand_set_channel(network[1])
    assert channel.tot(0.2e-15, 1) == 0.0


def test_integrator_refuses_a_current_that_does_not_return(network):
    energy = model.EnergyPath(1 / 8, 0.17e-6, 0.2e-6, 2.5e-12, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="does not return"):
        model.integrator_depth(model.ENERGY_STEP, np.zeros(10), energy)


# ------------------------------------------------------------------------------
# Timing path
# ------------------------------------------------------------------------------

def test_timing_path_fit_recovers_gain_and_poles(network):
    table, zin = network
    frequency = table["frequency"]
    truth = model.TimingPath(2.2e3, (2.0e8, 5.0e8))
    share = 1 - 2j * np.pi * frequency * zin.capacitance * zin(frequency)
    per_pin = model.timing_voltage(frequency, share, truth)
    fitted = model_fit.timing_path({"frequency": frequency, "vt_re": per_pin.real, "vt_im": per_pin.imag}, zin)
    assert fitted.gain == pytest.approx(2.2e3, rel=1e-3)
    assert fitted.poles == pytest.approx((2.0e8, 5.0e8), rel=1e-3)


def test_timing_swing_area_is_gain_times_charge(network):
    channel = hand_set_channel(network[1])
    time, depth = channel.timing_swing(1)
    assert depth.sum() * model.TIMING_STEP == pytest.approx(2.2e3 * PIXEL, rel=1e-6)
    assert channel.level() == pytest.approx(channel.timing_swing(0.5)[1].max())
    assert channel.timing_swing(2)[1].max() == pytest.approx(2 * depth.max(), rel=1e-9)


def test_delay_needs_a_comparator_run(network):
    channel = hand_set_channel(network[1])
    channel.comparator = {1: 3.2e-9, 10: 1.6e-9}
    assert channel.delay(10) == 1.6e-9
    with pytest.raises(MeasurementError, match="no comparator run for 5 pixels"):
        channel.delay(5)


# ------------------------------------------------------------------------------
# Energy parameters from the test-current runs
# ------------------------------------------------------------------------------

def ramp_table(start, stop, rise, fall, end=1.5e-6, idle=1.5):
    """vint falling at rise V/s from start to stop, then returning at fall V/s."""
    time = np.linspace(0, end, 1501)
    depth = np.where(time < start, 0.0, rise * (np.minimum(time, stop) - start))
    depth = depth - np.where(time > stop, fall * (time - stop), 0.0)
    return {"time": time, "v(vint)": idle - np.maximum(depth, 0.0)}


def test_ramp_slopes_of_a_known_run():
    found = model_fit.ramp(ramp_table(5e-9, 205e-9, 1.4e6, 7e4), 5e-9, 205e-9, 80e-9, (300e-9, 800e-9))
    assert found.rise == pytest.approx(1.4e6, rel=1e-6)
    assert found.fall == pytest.approx(7e4, rel=1e-6)
    assert found.fall_depth == pytest.approx(1.4e6 * 200e-9 - 7e4 * 550e-9, rel=1e-3)


def test_ramp_refuses_a_run_that_rises():
    with pytest.raises(MeasurementError, match="does not fall"):
        model_fit.ramp(ramp_table(5e-9, 205e-9, -1.4e6, -7e4), 5e-9, 205e-9, 80e-9, (300e-9, 800e-9))


def test_ramp_refuses_a_truncated_run(cases):
    table = read_table(cases / "model_pull_truncated.txt", ["time", "v(vint)"])
    with pytest.raises(MeasurementError, match="samples between"):
        model_fit.ramp(table, 5e-9, 205e-9, 80e-9, (300e-9, 800e-9))


def slopes_of(truth, pull_current, step_current, pull_depths, step_depths):
    """The slopes that a released integrator with the given parameters shows."""
    net, g, c = truth.net_current, truth.conductance, truth.capacitance
    pull = model_fit.Ramp((pull_current - net - g * pull_depths[0]) / c, pull_depths[0],
                          (net + g * pull_depths[1]) / c, pull_depths[1])
    step = model_fit.Ramp((truth.ratio * step_current - net - g * step_depths[0]) / c, step_depths[0],
                          (net + g * step_depths[1]) / c, step_depths[1])
    return pull, step


@pytest.mark.parametrize("conductance", [12e-9, -5e-9])
def test_energy_parameters_from_known_slopes(conductance):
    truth = model.EnergyPath(0.104, 173e-9, -14e-9, 2.6e-12, conductance, 0.0)
    pull, step = slopes_of(truth, 4e-6, 8e-6, (0.2, 0.25), (0.11, 0.12))
    found = model_fit.energy_path(pull, 4e-6, step, 8e-6, 173e-9)
    assert found.ratio == pytest.approx(0.104, rel=1e-9)
    assert found.capacitance == pytest.approx(2.6e-12, rel=1e-9)
    assert found.dc_current == pytest.approx(-14e-9, rel=1e-6)
    assert found.conductance == pytest.approx(conductance, rel=1e-6)


def test_energy_parameters_refuse_runs_at_one_depth():
    truth = model.EnergyPath(0.104, 173e-9, -14e-9, 2.6e-12, 10e-9, 0.0)
    pull, step = slopes_of(truth, 4e-6, 8e-6, (0.2, 0.12), (0.2, 0.12))
    pull.rise_depth = step.rise_depth = 0.2
    with pytest.raises(MeasurementError, match="apart"):
        model_fit.energy_path(pull, 4e-6, step, 8e-6, 173e-9)


def test_energy_parameters_refuse_a_step_that_pulls_nothing():
    truth = model.EnergyPath(0.104, 173e-9, -14e-9, 2.6e-12, 10e-9, 0.0)
    pull, step = slopes_of(truth, 4e-6, 8e-6, (0.2, 0.25), (0.11, 0.12))
    step.rise = -step.rise
    with pytest.raises(MeasurementError, match="not an integrator"):
        model_fit.energy_path(pull, 4e-6, step, 8e-6, 173e-9)


# ------------------------------------------------------------------------------
# Edges and pulses of the runs
# ------------------------------------------------------------------------------

def logic(time, intervals):
    level = np.zeros_like(time)
    for start, stop in intervals:
        level = np.maximum(level, np.interp(time, [start, start + 0.1e-9, stop, stop + 0.1e-9], [0, VDD, VDD, 0], left=0, right=0))
    return level


def test_comparator_delays_of_known_edges():
    time = np.linspace(0, 52e-9, 52001)
    table = {"time": time, "v(t_out)": logic(time, [(8.2e-9, 15e-9), (46.7e-9, 50e-9)])}
    delays = model_fit.comparator_delays(table, (5e-9, 45e-9), VDD)
    assert delays == pytest.approx([3.25e-9, 1.75e-9], abs=2e-12)


def test_comparator_delays_refuse_a_missing_edge():
    time = np.linspace(0, 52e-9, 5201)
    table = {"time": time, "v(t_out)": logic(time, [(8.2e-9, 15e-9)])}
    with pytest.raises(MeasurementError, match="0 timing edges after 45 ns"):
        model_fit.comparator_delays(table, (5e-9, 45e-9), VDD)


def test_energy_pulse_width():
    time = np.linspace(0, 6e-6, 6001)
    table = {"time": time, "v(e_out)": logic(time, [(10e-9, 4.51e-6)])}
    assert model_fit.energy_pulse(table, 5e-9, VDD) == pytest.approx(4.5e-6, rel=1e-6)


def test_energy_pulse_refuses_an_unfinished_pulse():
    time = np.linspace(0, 3e-6, 3001)
    table = {"time": time, "v(e_out)": logic(time, [(10e-9, 4e-6)])}
    with pytest.raises(MeasurementError, match="not one finished pulse"):
        model_fit.energy_pulse(table, 5e-9, VDD)


# ------------------------------------------------------------------------------
# Printed values, nodesets and logs
# ------------------------------------------------------------------------------

def test_read_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("return_current = 1.7292e-07\nvt_idle = 9.2e-01\n")
    found = model_fit.read_values(path, ["return_current", "VT_IDLE"])
    assert found == {"return_current": pytest.approx(1.7292e-7), "vt_idle": pytest.approx(0.92)}


def test_read_values_refuses_a_garbled_value(cases):
    with pytest.raises(MeasurementError, match="model_op_garbled.txt: line 3 is not a number"):
        model_fit.read_values(cases / "model_op_garbled.txt", ["return_current", "vt_idle"])


def test_read_values_names_what_is_missing(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vt_idle = 9.2e-01\n")
    with pytest.raises(MeasurementError, match="no value for return_current"):
        model_fit.read_values(path, ["return_current", "vt_idle"])


def test_read_values_of_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="absent.txt: cannot read"):
        model_fit.read_values(tmp_path / "absent.txt", ["vt_idle"])


def test_nodeset_keeps_node_voltages_only():
    values = {"xchan.vt": 0.92, "vinput#branch": 1e-6, "m.xchan.xmn.m1#body": 0.1, "in": 1.03}
    text = model_fit.nodeset(values, model_bench.block_name)
    assert text.splitlines() == [".nodeset v(vt)=0.92", ".nodeset v(in)=1.03"]


@pytest.mark.parametrize("log", [
    "Note: Starting true gmin stepping\nNote: Transient op started\n",
    "Error: Could not find include file sipm.spice\n",
    "doAnalyses: TRAN:  Timestep too small\n",
])
def test_log_failures_are_found(log):
    assert model_bench.FAILURES.search(log)


def test_clean_log_passes():
    assert not model_bench.FAILURES.search("Note: True gmin stepping completed\nNo. of Data Rows : 81\n")
