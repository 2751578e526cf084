# ==============================================================================
# sweeps.py  Long ToT sweeps and a pulse-height spectrum from the model
# ==============================================================================

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from meltot import MeasurementError
from meltot import linearity, model, model_bench

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "meltot.limits.toml"

CHARGES = {0: np.geomspace(0.16e-12, 16e-12, 200), 1: np.geomspace(1.28e-12, 128e-12, 200)}
RANGE_NAMES = {0: "low", 1: "high"}

# Photopeak: KLAuS and STiC, section 4.2, expects about 1000 fired pixels for
# a 511 keV photon in a 3 x 3 mm SiPM of 1400 pixels (40 ns exponential light
# pulse). The benches' SiPM has 1000 pixels, so the same share of its pixels
# is taken.
PHOTOPEAK_PIXELS = 1000 * 1000 / 1400

# Gain spread of one fired pixel: sigma_d = 1.543 mV at a gain of 17.012 mV
# per photoelectron (KLAuS and STiC, section 3.6.4). The count of fired
# pixels is Poisson (section 3.6.6 of the same).
GAIN_SPREAD = 1.543 / 17.012

EVENTS = 20000
SEED   = 511
BINS   = 120


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep(channel, selected):
    """ToT over the range's 200 charges, its fitted line and INL."""
    charge = CHARGES[selected]
    tot = np.array([channel.tot(value, selected) for value in charge])
    if np.any(tot <= 0):
        raise MeasurementError(f"{RANGE_NAMES[selected]} range: no energy pulse at {charge[tot <= 0][0] * 1e12:.3g} pC")
    slope, intercept = linearity.fit_line(charge, tot)
    residual = tot - (slope * charge + intercept)
    return {"charge": charge, "tot": tot, "slope": slope, "intercept": intercept,
            "residual_pct": 100 * residual / tot[-1], "inl_pct": linearity.inl_percent(charge, tot)}


def spectrum(channel, high):
    """Photopeak through the high range: Poisson pixel counts with the gain
    spread, to ToT on the model's sweep and back to charge by its line."""
    generator = np.random.default_rng(SEED)
    pixels = generator.poisson(PHOTOPEAK_PIXELS, EVENTS)
    charge = model.PIXEL_CHARGE * (pixels + GAIN_SPREAD * np.sqrt(pixels) * generator.standard_normal(EVENTS))
    inside = (charge >= high["charge"][0]) & (charge <= high["charge"][-1])
    tot = np.interp(np.log(charge[inside]), np.log(high["charge"]), high["tot"])
    back = (tot - high["intercept"]) / high["slope"]
    expected = np.sqrt(PHOTOPEAK_PIXELS * (1 + GAIN_SPREAD ** 2)) / PHOTOPEAK_PIXELS
    return {"charge": charge[inside], "back": back, "tot": tot, "outside": int((~inside).sum()),
            "mean_in_pc": float(charge[inside].mean() * 1e12), "mean_back_pc": float(back.mean() * 1e12),
            "sigma_in_pct": float(100 * charge[inside].std() / charge[inside].mean()),
            "sigma_back_pct": float(100 * back.std() / back.mean()), "sigma_expected_pct": 100 * expected,
            "tot_peak_us": float(np.median(tot) * 1e6)}


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def failure(folder):
    """The error a corner's model bench gave, from its log."""
    log = folder / "command.log"
    if not log.exists():
        return "the model bench did not run"
    found = re.findall(r"(?m)^error: (.*)$", log.read_text())
    return found[-1] if found else "the model bench wrote no parameters"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


# ------------------------------------------------------------------------------
# Figures file and plots
# ------------------------------------------------------------------------------

def table(lines, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]


def write_figures(path, command, source, results, failures, photopeak):
    lines = [
        ".. Generated by make sweeps (python3 -m meltot.sweeps); rerun it rather than edit this file.",
        "",
        "=========================================",
        "meltot model sweeps and photopeak",
        "=========================================",
        "",
        f"Every figure below comes from the run of ``{command}`` on {source},",
        "at the corner named beside it. The ToT figures of the first table come from",
        "the behavioural model (``meltot/model.py``), whose parameters the model bench",
        "took from its block runs at that corner; the 8 pC columns set the model",
        "against the channel of the same bench run, simulated with the input stage",
        "and the timing discriminator from their extracted layout and the other",
        "blocks from their schematic.",
        "",
        "1 ToT sweeps",
        "============",
        "",
        "The model was run over 200 charges spaced evenly in log charge, from 0.16",
        "to 16 pC in the low range (fired at once) and from 1.28 to 128 pC in the",
        "high range (40 ns LYSO profile). INL is the largest residual from the",
        "least-squares line over the ToT at the largest charge. The table lists",
        "each corner.",
        "",
    ]
    rows = []
    for corner, (record, sweeps) in results.items():
        low, high = sweeps[0], sweeps[1]
        error = {key: abs(record["model"]["tot"][key] / record["channel"]["tot"][key] - 1) * 100 for key in ("0", "1")}
        rows.append([corner, f"{low['inl_pct']:.2f}", f"{high['inl_pct']:.2f}", f"{low['slope'] / high['slope']:.3f}",
                     f"{low['tot'][-1] * 1e6:.2f}", f"{high['tot'][-1] * 1e6:.2f}",
                     f"{error['0']:.2f}", f"{error['1']:.2f}", f"{record['cpu_s']:.0f}"])
    table(lines, ["Corner", "INL low %", "INL high %", "Slope ratio", "Full low us", "Full high us",
                  "8 pC low %", "8 pC high %", "Bench CPU s"], rows)
    lines += ["The 8 pC columns are the model bench's ``tot_error_low_pct`` and",
              "``tot_error_high_pct`` of the same run, and the last column its CPU time.", ""]
    if failures:
        lines += ["These corners gave no model:", ""]
        lines += [f"* {corner}: {reason}" for corner, reason in failures.items()]
        lines.append("")
    lines += ["``doc/model_tot_sweep.png`` plots the sweeps and their residuals.", ""]

    lines += ["2 Photopeak", "===========", ""]
    if photopeak:
        corner, peak = photopeak
        lines += [
            f"The spectrum was drawn at {corner} from {EVENTS} events with a fixed seed.",
            "A 511 keV photon fires about 1000 pixels of a 3 x 3 mm SiPM of 1400",
            "pixels (KLAuS and STiC, section 4.2), so the photopeak is placed at the",
            f"same share of the benches' 1000 pixels, {PHOTOPEAK_PIXELS:.0f} pixels on average. The",
            "count of fired pixels is Poisson (KLAuS and STiC, section 3.6.6), and each",
            f"pixel's charge spreads by {100 * GAIN_SPREAD:.1f} % (sigma_d over the gain, KLAuS and STiC,",
            "section 3.6.4). Each event's charge was taken to ToT on the model's",
            "high-range sweep and back to charge by that sweep's fitted line.",
            "The table gives the photopeak before and after.",
            "",
        ]
        table(lines, ["Figure", "Value"], [
            ["Photopeak charge in, mean", f"{peak['mean_in_pc']:.2f} pC"],
            ["Photopeak charge back from ToT, mean", f"{peak['mean_back_pc']:.2f} pC"],
            ["Spread in, sigma over mean", f"{peak['sigma_in_pct']:.2f} %"],
            ["Spread back from ToT, sigma over mean", f"{peak['sigma_back_pct']:.2f} %"],
            ["Spread from photoelectron statistics alone", f"{peak['sigma_expected_pct']:.2f} %"],
            ["ToT at the photopeak, median", f"{peak['tot_peak_us']:.3f} us"],
            ["Events outside the high range", f"{peak['outside']}"],
        ])
        lines += ["``doc/model_spectrum.png`` plots both spectra.", ""]
    else:
        lines += ["No corner gave a model, so no spectrum was drawn.", ""]
    path.write_text("\n".join(lines))


def plot(folder, command, source, results, photopeak):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    note = f"{command}, {source}; behavioural model"
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5.2), sharex="col", gridspec_kw={"height_ratios": [2, 1]})
    for selected in (0, 1):
        for corner, (_, sweeps) in results.items():
            found = sweeps[selected]
            axes[0][selected].plot(found["charge"] * 1e12, found["tot"] * 1e6, label=corner, linewidth=1)
            axes[1][selected].plot(found["charge"] * 1e12, found["residual_pct"], linewidth=1)
        axes[0][selected].set_title(f"{RANGE_NAMES[selected]} range", fontsize=10)
        axes[0][selected].set_ylabel("ToT (us)")
        axes[1][selected].set_ylabel("residual (% of full ToT)")
        axes[1][selected].set_xlabel("charge (pC)")
        for axis in (axes[0][selected], axes[1][selected]):
            axis.grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7)
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(folder / "model_tot_sweep.png", dpi=90)
    pyplot.close(figure)

    if photopeak:
        corner, peak = photopeak
        figure, axis = pyplot.subplots(figsize=(6, 3.6))
        edges = np.linspace(peak["charge"].min(), peak["charge"].max(), BINS) * 1e12
        axis.hist(peak["charge"] * 1e12, bins=edges, histtype="step", label="charge in")
        axis.hist(peak["back"] * 1e12, bins=edges, histtype="step", label="charge back from ToT")
        axis.set_xlabel("charge (pC)")
        axis.set_ylabel(f"events of {EVENTS}")
        axis.set_title(f"photopeak through the high range, {corner}", fontsize=10)
        axis.legend(fontsize=7)
        axis.grid(True, linewidth=0.3)
        figure.text(0.01, 0.005, note, fontsize=6)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(folder / "model_spectrum.png", dpi=90)
        pyplot.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meltot.sweeps RUN_FOLDER DOC_FOLDER COMMAND", file=sys.stderr)
        return 2
    runs, doc, command = Path(argv[0]), Path(argv[1]), argv[2]
    source = commit()
    results, failures = {}, {}
    for corner in corners():
        folder = runs / "spec" / "model" / corner
        record_path = folder / "model_parameters.json"
        if not record_path.exists():
            failures[corner] = failure(folder)
            continue
        try:
            record = json.loads(record_path.read_text())
            channel = model_bench.load_channel(record)
            results[corner] = (record, {selected: sweep(channel, selected) for selected in (0, 1)})
        except (MeasurementError, KeyError, ValueError) as error:
            failures[corner] = f"the model could not be swept: {error}"

    photopeak = None
    for corner in ["tt"] + list(results):
        if corner in results:
            photopeak = (corner, spectrum(model_bench.load_channel(results[corner][0]), results[corner][1][1]))
            break

    doc.mkdir(parents=True, exist_ok=True)
    write_figures(doc / "model_sweeps.rst", command, source, results, failures, photopeak)
    if results:
        plot(doc, command, source, results, photopeak)
    for corner, reason in failures.items():
        print(f"{corner}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
