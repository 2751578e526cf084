# ==============================================================================
# datasheet.py  Figures tables and plots of the datasheet
# ==============================================================================

import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from meltot import MeasurementError
from meltot import edges, linearity, model, model_bench, post, report, sweeps, waveform

ROOT = Path(__file__).resolve().parent.parent

CONFIGS = {"meltot": ROOT / "signoff" / "meltot.toml", "core": ROOT / "signoff" / "core.toml"}

ZIN_FREQUENCY = 10e6
ZIN_LIMIT     = 50.0
DELAY_PIXELS  = np.geomspace(1, 100, 25)

SOURCES = {"extracted": "extracted layout", "extracted core": "extracted core", "schematic": "schematic"}

MARKER = re.compile(r"^\.\. generated: (?P<name>[a-z_]+)$\n(?P<body>.*?)^\.\. end of generated: (?P=name)$",
                    re.MULTILINE | re.DOTALL)


# ------------------------------------------------------------------------------
# Source files
# ------------------------------------------------------------------------------

def need(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; the datasheet needs a whole signoff run and make sweeps")
    return path


def run_folders(signoff):
    """spec folders of the channel and the core runs."""
    return {name: need(Path(signoff) / name / "spec" / "values.csv").parent for name in CONFIGS}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def tot_transfer(low, high):
    """Charges, ToT, fitted line and residuals of each range from the ToT
    bench's waveform tables."""
    found = {}
    for name, table, pixels in (("low", low, post.LOW_PIXELS), ("high", high, post.HIGH_PIXELS)):
        charge = pixels * post.PIXEL_FC * 1e-15
        tot = post.tot_widths(table, pixels)
        slope, intercept = linearity.fit_line(charge, tot)
        residual = tot - (slope * charge + intercept)
        found[name] = {"charge": charge, "tot": tot, "slope": slope, "intercept": intercept,
                       "residual_pct": 100 * residual / tot[np.argmax(charge)],
                       "inl_pct": linearity.inl_percent(charge, tot)}
    found["ratio"] = linearity.slope_ratio(found["low"]["charge"], found["low"]["tot"],
                                           found["high"]["charge"], found["high"]["tot"])
    return found


def dac_transfer(table):
    levels = waveform.column(table, "in_v")
    if levels.size != 64:
        raise MeasurementError(f"{table.path}: {levels.size} codes, not 64")
    return {"code": np.arange(64), "level": levels, "steps": linearity.dac_steps(levels)}


def input_impedance(table):
    """|Zin| over frequency from an AC table, and its value at 10 MHz."""
    frequency = waveform.column(table, "frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{table.path}: frequencies do not rise")
    if not frequency[0] <= ZIN_FREQUENCY <= frequency[-1]:
        raise MeasurementError(f"{table.path}: 10 MHz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(waveform.complex_column(table, "zin_re", "zin_im"))
    at_limit = float(np.exp(np.interp(np.log(ZIN_FREQUENCY), np.log(frequency), np.log(magnitude))))
    return {"frequency": frequency, "magnitude": magnitude, "zin_10meg": at_limit}


def crossing_time(time, depth, level):
    """First time at which a swing (positive down) reaches the threshold depth."""
    found = edges.crossings(time, depth, level, "rise")
    if found.size == 0:
        raise MeasurementError(f"the swing never reaches {level * 1e3:.3g} mV (deepest {np.max(depth) * 1e3:.3g} mV)")
    return float(found[0])


def delay_transfer(channel, pixels=DELAY_PIXELS):
    """Time from the avalanche to vt at the threshold of the 80 fC level, over
    charge, on the model."""
    level = channel.level()
    times = []
    for count in pixels:
        time, depth = channel.timing_swing(count)
        times.append(crossing_time(time, depth, level))
    return {"charge": np.asarray(pixels) * model.PIXEL_CHARGE, "crossing": np.array(times), "level": level}


def sweeps_record(path):
    """The run line and the photopeak table of make sweeps' figures file."""
    text = need(path).read_text()
    run = re.search(r"comes from the run of ``([^`]+)`` on ([^,\n]+)", text)
    if not run:
        raise MeasurementError(f"{path}: no line naming the run that made it")
    peak = {}
    for line in text.splitlines():
        match = re.match(r"^(Photopeak|Spread|ToT at the photopeak|Events outside)(.*?)\s{2,}(\S.*)$", line)
        if match:
            peak[(match.group(1) + match.group(2)).strip()] = match.group(3).strip()
    if len(peak) != 7:
        raise MeasurementError(f"{path}: {len(peak)} photopeak figures found, 7 expected")
    for name, value in peak.items():
        try:
            number = float(value.split()[0])
        except ValueError:
            number = float("nan")
        if not np.isfinite(number):
            raise MeasurementError(f"{path}: photopeak figure {name!r} is not a number: {value!r}")
    return {"command": run.group(1), "source": run.group(2).strip(), "photopeak": peak}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def source_of(entry):
    if entry["bench"] == "model":
        return "model against extracted core"
    return SOURCES.get(entry["view"], entry["view"])


def figure_rows(folders, runs):
    rows = []
    for name, folder in folders.items():
        for entry in report.figures(CONFIGS[name], folder / "values.csv"):
            if entry["worst"] is None:
                status = "not built" if entry["status"] == "not built" else "no value in the run"
                rows.append([entry["name"], entry["limit"], "no value", "no value", "", runs[name], status])
                continue
            typical = f"{entry['typical']:.4g}" if entry["typical"] is not None else "(samples)"
            rows.append([entry["name"], entry["limit"], typical, f"{entry['worst']:.4g} ({entry['where']})",
                         source_of(entry), runs[name], entry["status"]])
    return rst_table(["Row", "Limit", "tt", "Worst (where)", "Source", "Run", "Status"], rows)


def model_rows(record):
    rows = [["Zin at 10 MHz (Ohm)", f"{record['model']['zin_10meg']:.2f}", f"{record['channel']['zin_10meg']:.2f}"],
            ["80 fC level at vt (mV)", f"{record['model']['level'] * 1e3:.2f}", f"{record['channel']['level'] * 1e3:.2f}"]]
    for pixels in model_bench.TIMING_PIXELS:
        key = str(pixels)
        rows.append([f"t_out delay, {pixels} pixel{'s' if pixels > 1 else ''} (ns)",
                     f"{record['model']['delay'][key] * 1e9:.3f}", f"{record['channel']['delay'][key] * 1e9:.3f}"])
    for selected, name in model_bench.RANGE_NAMES.items():
        key = str(selected)
        rows.append([f"ToT at 8 pC, {name} range (us)", f"{record['model']['tot'][key] * 1e6:.3f}",
                     f"{record['channel']['tot'][key] * 1e6:.3f}"])
    return rst_table(["Figure at tt", "Model", "Channel (extracted core)"], rows)


def transfer_rows(tot, dac):
    rows = [["ToT slope, low range (us/pC)", f"{tot['low']['slope'] * 1e-6:.4f}"],
            ["ToT slope, high range (us/pC)", f"{tot['high']['slope'] * 1e-6:.4f}"],
            ["ToT at 16 pC, low range (us)", f"{tot['low']['tot'][-1] * 1e6:.3f}"],
            ["ToT at 128 pC, high range (us)", f"{tot['high']['tot'][-1] * 1e6:.3f}"],
            ["ToT INL, low range (%)", f"{tot['low']['inl_pct']:.3f}"],
            ["ToT INL, high range (%)", f"{tot['high']['inl_pct']:.3f}"],
            ["Slope ratio", f"{tot['ratio']:.3f}"],
            ["Input terminal at code 0 (V)", f"{dac['level'][0]:.4f}"],
            ["Input terminal at code 63 (V)", f"{dac['level'][-1]:.4f}"],
            ["DAC LSB (mV)", f"{abs(dac['steps'].lsb) * 1e3:.3f}"],
            ["DAC DNL, lowest (LSB)", f"{dac['steps'].dnl_min:.3f}"]]
    return rst_table(["Figure at tt", "Value"], rows)


def photopeak_rows(sweeps):
    return rst_table(["Figure", "Value"], [[name, value] for name, value in sweeps["photopeak"].items()])


def corner_rows():
    corners = tomllib.loads((ROOT / "signoff" / "meltot.limits.toml").read_text())["corner"]
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    return rst_table(["Corner", "Devices", "vdd (V)", "Temperature (C)", "res_high_po", "cap_mim_m3_1"], rows)


def powerup_rows(folders):
    found = [entry for entry in report.figures(CONFIGS["meltot"], folders["meltot"] / "values.csv") if entry["name"] == "powerup"]
    if not found or found[0]["worst"] is None:
        return ["The run holds no power-up figure."]
    entry = found[0]
    typical = f"{entry['typical']:.3g}" if entry["typical"] is not None else "no value"
    return rst_table(["Figure", "Limit", "tt", "Worst (where)", "Source"],
                     [["Power-up to a settled channel (us)", entry["limit"], typical,
                       f"{entry['worst']:.3g} ({entry['where']})", source_of(entry)]])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(doc, note, tot, dac, zin, delay, record):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    lines = textwrap.wrap(note, 140)

    def finish(figure, name):
        figure.text(0.01, 0.005, "\n".join(lines), fontsize=6)
        figure.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
        figure.savefig(doc / name, dpi=80)
        pyplot.close(figure)

    # input impedance
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    axis.loglog(zin["frequency"], zin["magnitude"], linewidth=1, label="input blocks, code 32 (extracted input stage)")
    axis.plot([ZIN_FREQUENCY], [ZIN_LIMIT], "v", color="red", label="limit at 10 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| (Ohm)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, "datasheet_zin.png")

    # timing edge delay
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    axis.semilogx(delay["charge"] * 1e12, delay["crossing"] * 1e9, linewidth=1, label="model: vt reaches the threshold")
    charges = [pixels * model.PIXEL_CHARGE * 1e12 for pixels in model_bench.TIMING_PIXELS]
    keys = [str(pixels) for pixels in model_bench.TIMING_PIXELS]
    axis.semilogx(charges, [record["model"]["delay"][key] * 1e9 for key in keys], "o", label="model: t_out")
    axis.semilogx(charges, [record["channel"]["delay"][key] * 1e9 for key in keys], "x", label="channel: t_out (extracted core)")
    axis.set_xlabel("charge (pC)")
    axis.set_ylabel("delay after the avalanche (ns)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, "datasheet_delay.png")

    # ToT in both ranges
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 4.6), sharex="col", gridspec_kw={"height_ratios": [2, 1]})
    for column, name in enumerate(("low", "high")):
        found = tot[name]
        line = np.linspace(0, found["charge"][-1], 50)
        axes[0][column].plot(found["charge"] * 1e12, found["tot"] * 1e6, "o", markersize=4)
        axes[0][column].plot(line * 1e12, (found["slope"] * line + found["intercept"]) * 1e6, linewidth=0.8)
        axes[1][column].plot(found["charge"] * 1e12, found["residual_pct"], "o-", markersize=3, linewidth=0.8)
        axes[0][column].set_title(f"{name} range", fontsize=10)
        axes[0][column].set_ylabel("ToT (us)")
        axes[1][column].set_ylabel("residual (% of full ToT)")
        axes[1][column].set_xlabel("charge (pC)")
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(True, linewidth=0.3)
    finish(figure, "datasheet_tot.png")

    # DAC transfer
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    axis.plot(dac["code"], dac["level"], ".-", linewidth=0.8, markersize=3)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("input terminal (V)")
    axis.grid(True, linewidth=0.3)
    finish(figure, "datasheet_dac.png")


# ------------------------------------------------------------------------------
# Datasheet text
# ------------------------------------------------------------------------------

def fill(text, blocks, command):
    """Put each generated block between its markers; every marker must be there."""
    found = {match.group("name") for match in MARKER.finditer(text)}
    missing = sorted(set(blocks) - found)
    if missing:
        raise MeasurementError(f"datasheet text lacks the markers of {', '.join(missing)}")

    def body(match):
        name = match.group("name")
        if name not in blocks:
            raise MeasurementError(f"datasheet text holds an unknown generated block {name!r}")
        lines = [f".. generated: {name}", "", f"Generated by ``{command}``. Rerun it rather than edit this block.", ""]
        return "\n".join(lines + blocks[name] + ["", f".. end of generated: {name}"])

    return MARKER.sub(body, text)


def build(signoff, sweeps_doc, doc, run, command):
    folders = run_folders(signoff)
    tt = folders["meltot"]
    tot = tot_transfer(waveform.read_table(need(tt / "tot" / "tt" / "tot_low.txt"), ["time", "v(e_out)", "v(mark)"]),
                       waveform.read_table(need(tt / "tot" / "tt" / "tot_high.txt"), ["time", "v(e_out)", "v(mark)"]))
    dac = dac_transfer(waveform.read_table(need(tt / "dac" / "tt" / "dac.txt"), ["in_v"]))
    zin = input_impedance(waveform.read_table(need(tt / "model" / "tt" / "model_front.txt"),
                                              ["frequency", "zin_re", "zin_im"]))
    try:
        record = json.loads(need(tt / "model" / "tt" / "model_parameters.json").read_text())
        channel = model_bench.load_channel(record)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{tt / 'model' / 'tt' / 'model_parameters.json'}: unreadable record ({error})") from None
    delay = delay_transfer(channel)
    sweeps = sweeps_record(Path(sweeps_doc) / "model_sweeps.rst")
    for name in ("model_tot_sweep.png", "model_spectrum.png", "input_stage_layout.png", "timing_disc_layout.png"):
        need(Path(sweeps_doc) / name)

    runs = {name: f"signoff/{name}.toml" for name in CONFIGS}
    stamp = f"{run}, written at {sweeps.commit()}"
    run_line = textwrap.wrap(f"From {stamp}. The Run column names the configuration whose run made each figure, "
                             f"read from ``{folders['meltot'] / 'values.csv'}`` and ``{folders['core'] / 'values.csv'}``.", 78)

    def said(text):
        return textwrap.wrap(text, 78) + [""]

    note = f"{command}; {stamp}"
    blocks = {
        "corners": corner_rows(),
        "powerup": said(f"From {stamp}.") + powerup_rows(folders),
        "figures": run_line + [""] + figure_rows(folders, runs),
        "transfers": said(f"From the tot and dac benches at tt, {stamp}. Extracted core.")
                     + transfer_rows(tot, dac),
        "model": said(f"From the model bench at tt, {stamp}.") + model_rows(record),
        "photopeak": said(f"From ``{sweeps['command']}``, {sweeps['source']}, at tt. Behavioural model.")
                     + photopeak_rows(sweeps),
    }
    plots(Path(doc), note, tot, dac, zin, delay, record)
    path = need(Path(doc) / "datasheet.rst")
    path.write_text(fill(path.read_text(), blocks, command))


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m meltot.datasheet SIGNOFF_FOLDER SWEEPS_DOC_FOLDER DOC_FOLDER RUN COMMAND", file=sys.stderr)
        return 2
    try:
        build(*argv)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
