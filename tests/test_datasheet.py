# ==============================================================================
# test_datasheet.py  Datasheet transfers, tables and source files
# ==============================================================================

import numpy as np
import pytest

from meltot import MeasurementError
from meltot import datasheet, model
from meltot.waveform import read_table

TOT_COLUMNS = ["time", "v(e_out)", "v(mark)"]


def network_zin(frequency):
    """The hand-set pin network of tests/cases/pin_network.txt."""
    s = 2j * np.pi * frequency
    series = 30 + s * 50e-9
    return series / (1 + s * 1e-12 * series)


# ToT and DAC transfers

def test_tot_transfer_known_lines(cases):
    found = datasheet.tot_transfer(read_table(cases / "datasheet_tot_low.txt", TOT_COLUMNS),
                                   read_table(cases / "datasheet_tot_high.txt", TOT_COLUMNS))
    assert found["low"]["slope"] == pytest.approx(0.8e-6 / 1e-12, rel=1e-3)
    assert found["high"]["slope"] == pytest.approx(0.1e-6 / 1e-12, rel=1e-3)
    assert found["low"]["intercept"] == pytest.approx(0.1e-6, rel=1e-2)
    assert found["ratio"] == pytest.approx(8, rel=1e-3)
    assert found["low"]["tot"][-1] == pytest.approx(12.9e-6, rel=1e-4)
    assert np.max(np.abs(found["high"]["residual_pct"])) < 0.01


def test_tot_transfer_missing_pulse_fails(cases, tmp_path):
    lines = (cases / "datasheet_tot_low.txt").read_text().splitlines()
    (tmp_path / "tot_low.txt").write_text("\n".join(lines[:-9] + lines[-1:]) + "\n")
    with pytest.raises(MeasurementError, match="6 pulses found, 7 expected"):
        datasheet.tot_transfer(read_table(tmp_path / "tot_low.txt", TOT_COLUMNS),
                               read_table(cases / "datasheet_tot_high.txt", TOT_COLUMNS))


def test_dac_transfer_known_steps(cases):
    found = datasheet.dac_transfer(read_table(cases / "datasheet_dac.txt", ["in_v"]))
    assert found["steps"].lsb == pytest.approx(10e-3, rel=1e-6)
    assert found["steps"].dnl_min == pytest.approx(0, abs=1e-4)
    assert found["level"][63] == pytest.approx(1.33)


def test_dac_transfer_garbled_fails(cases):
    with pytest.raises(MeasurementError, match="line 41 is not numeric"):
        datasheet.dac_transfer(read_table(cases / "datasheet_dac_garbled.txt", ["in_v"]))


def test_dac_transfer_short_fails(cases, tmp_path):
    lines = (cases / "datasheet_dac.txt").read_text().splitlines()[:-1]
    (tmp_path / "dac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="63 codes"):
        datasheet.dac_transfer(read_table(tmp_path / "dac.txt", ["in_v"]))


# Input impedance and timing delay

def test_input_impedance_known_network(cases):
    found = datasheet.input_impedance(read_table(cases / "pin_network.txt", ["frequency", "zin_re", "zin_im"]))
    assert found["zin_10meg"] == pytest.approx(abs(network_zin(10e6)), rel=2e-3)
    assert found["magnitude"][-1] == pytest.approx(abs(network_zin(found["frequency"][-1])), rel=1e-3)


def test_input_impedance_without_10_mhz_fails(cases, tmp_path):
    lines = (cases / "pin_network.txt").read_text().splitlines()
    kept = lines[:2] + [line for line in lines[2:] if float(line.split()[0]) > 20e6]
    (tmp_path / "front.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError, match="10 MHz lies outside"):
        datasheet.input_impedance(read_table(tmp_path / "front.txt", ["frequency", "zin_re", "zin_im"]))


def test_crossing_time_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    depth = 4e6 * time
    assert datasheet.crossing_time(time, depth, 0.01) == pytest.approx(2.5e-9, rel=1e-6)
    assert datasheet.crossing_time(time, 2 * depth, 0.01) == pytest.approx(1.25e-9, rel=1e-6)


def test_crossing_time_of_a_swing_upward_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="never reaches"):
        datasheet.crossing_time(time, -4e6 * time, 0.01)


class ScaledSwing:
    """A timing swing of one pole, proportional to the pixels fired."""

    def level(self):
        return float(self.timing_swing(0.5)[1].max())

    def timing_swing(self, pixels):
        time = np.linspace(0, 50e-9, 5001)
        return time, pixels * 0.02 * (1 - np.exp(-time / 5e-9))


def test_delay_transfer_falls_with_charge():
    found = datasheet.delay_transfer(ScaledSwing(), np.array([1.0, 10.0]))
    assert found["charge"] == pytest.approx([model.PIXEL_CHARGE, 10 * model.PIXEL_CHARGE])
    assert found["level"] == pytest.approx(0.01 * (1 - np.exp(-10)), rel=1e-6)
    expected = -5e-9 * np.log(1 - found["level"] / (np.array([1, 10]) * 0.02))
    assert found["crossing"] == pytest.approx(expected, rel=1e-3)


# make sweeps record

def test_sweeps_record_reads_run_and_photopeak(cases):
    found = datasheet.sweeps_record(cases / "datasheet_sweeps.rst")
    assert found["command"] == "make sweeps"
    assert found["source"] == "commit 73a05b0"
    assert found["photopeak"]["Photopeak charge in, mean"] == "114.23 pC"
    assert found["photopeak"]["Events outside the high range"] == "17"
    assert len(found["photopeak"]) == 7


def test_sweeps_record_garbled_fails(cases):
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.sweeps_record(cases / "datasheet_sweeps_garbled.rst")


def test_sweeps_record_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.sweeps_record(tmp_path / "model_sweeps.rst")


# Figures table and run folders

def values_folders(tmp_path, cases, values):
    folders = {}
    for name, source in (("meltot", values), ("core", "datasheet_core_values.csv")):
        folders[name] = tmp_path / name / "spec"
        folders[name].mkdir(parents=True)
        (folders[name] / "values.csv").write_text((cases / source).read_text())
    return folders


@pytest.mark.parametrize("values", ["datasheet_values.csv", "datasheet_values_reversed.csv"])
def test_figure_rows_worst_and_source(tmp_path, cases, values):
    folders = values_folders(tmp_path, cases, values)
    lines = datasheet.figure_rows(folders, {"meltot": "run A", "core": "run B"})
    row = {line.split()[0]: line.split() for line in lines if line and not line.startswith("=")}
    assert row["zin_10meg"] == ["zin_10meg", "max", "50", "ohm", "35.02", "46.76", "(ss_hot)", "extracted", "core",
                                "run", "A", "met"]
    assert row["dac_dnl"][4:9] == ["(samples)", "-0.1348", "(tt", "sample", "5)"]
    assert row["model_tot_8pc_low"][4:11] == ["0.29", "0.29", "(tt)", "model", "against", "extracted", "core"]
    assert row["disc_hysteresis"][6:13] == ["2.87", "2.437", "(ss_cold)", "extracted", "layout", "run", "B"]
    assert row["jitter_160fc"][4:12] == ["no", "value", "no", "value", "run", "A", "no", "value"]
    assert "0" not in row["jitter_160fc"]


def test_run_folders_missing_fail(tmp_path):
    with pytest.raises(MeasurementError, match="values.csv: missing"):
        datasheet.run_folders(tmp_path)


def test_build_without_waveforms_fails(tmp_path, cases):
    values_folders(tmp_path, cases, "datasheet_values.csv")
    with pytest.raises(MeasurementError, match="tot_low.txt: missing"):
        datasheet.build(tmp_path, tmp_path, tmp_path, "a run", "make datasheet")


# Datasheet text

def test_fill_replaces_each_block():
    text = "Intro\n\n.. generated: figures\nold\n.. end of generated: figures\n\nEnd\n"
    filled = datasheet.fill(text, {"figures": ["new line"]}, "make datasheet")
    assert "old" not in filled and "new line" in filled
    assert "Generated by ``make datasheet``" in filled
    assert filled.startswith("Intro") and filled.endswith("End\n")
    assert datasheet.fill(filled, {"figures": ["new line"]}, "make datasheet") == filled


def test_fill_without_marker_fails():
    with pytest.raises(MeasurementError, match="lacks the markers of photopeak"):
        datasheet.fill("Intro\n", {"photopeak": ["x"]}, "make datasheet")
