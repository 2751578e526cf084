# ==============================================================================
# model_bench.py  Block runs, the model, and the channel at 8 pC
# ==============================================================================

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meltot import MeasurementError
from meltot import model, model_fit, waveform

ROOT     = Path(__file__).resolve().parent.parent
BENCHES  = ROOT / "benches"
TOP_CELL = ROOT / "cells" / "meltot_channel.spice"

SPICE_INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

FIRE          = 5e-9
CHARGE        = 8e-12
TIMING_PIXELS = (1, 10)
TIMING_FIRES  = (5e-9, 45e-9)
ZIN_FREQUENCY = 10e6

# test currents of the block runs: out of vint for 200 ns, into the pin for
# 600 ns, so that each range's copy draws about 1 uA from vint
PULL_CURRENT  = 4e-6
PULL_LENGTH   = 200e-9
STEP_CURRENT  = {0: 8e-6, 1: 64e-6}
STEP_LENGTH   = 600e-9

RANGE_NAMES = {0: "low", 1: "high"}

# ngspice reports that void a run
FAILURES = re.compile(r"^\s*(error\b|.*transient op started|.*simulation\(s\) aborted|.*timestep too small)",
                      re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    """ngspice runs of the bench's decks in one folder, one at a time."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        (self.folder / "model_setup.spice").write_text(
            f"* corner models and cells of this run\n.include {header}\n.include {netlist}\n\n{top_cell()}")
        self.nodesets = {}
        for name in ("model_channel_nodeset.spice", "model_blocks_nodeset.spice"):
            (self.folder / name).write_text("* no nodeset yet\n")

    def operating_points(self):
        """Nodesets for the channel and block decks from the channel's operating
        point in each range, so that later runs skip gmin stepping."""
        for selected in (0, 1):
            point = model_fit.read_values(self.folder / f"model_channel_op_{selected}.txt", ["xchan.vt", "xchan.vint"])
            self.nodesets[selected] = {"model_channel_nodeset.spice": model_fit.nodeset(point),
                                       "model_blocks_nodeset.spice": model_fit.nodeset(point, block_name)}

    def run(self, deck, stage, **variables):
        for name, text in self.nodesets.get(variables.get("range_level", 0), {}).items():
            (self.folder / name).write_text(text)
        tag = f"{Path(deck).stem}_stage{stage}" + (f"_{variables['range_level']}" if "range_level" in variables else "")
        command = ["ngspice", "-b", "-D", f"stage={stage}"]
        for name, value in variables.items():
            command += ["-D", f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"]
        command.append(str(BENCHES / deck))
        log = self.folder / f"{tag}.log"
        started = time.time()
        done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        print(f"{tag}: {time.time() - started:.1f} s", file=sys.stderr)
        found = FAILURES.search(done.stdout + done.stderr)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise MeasurementError(f"{deck} stage {stage} failed: {reason} (log {log})")
        return log

    def table(self, name, columns):
        return waveform.read_table(self.folder / name, columns)


def top_cell():
    """The top cell's subcircuit without the includes of its leaf cells."""
    text = TOP_CELL.read_text()
    found = re.search(r"^\.subckt meltot_channel\b.*?^\.ends\b.*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"{TOP_CELL}: no subcircuit meltot_channel")
    return found.group(0) + "\n"


def block_name(name):
    """A node of the channel's operating point under its name in the block deck."""
    return name[len("xchan."):] if name.startswith("xchan.") else name


def pwl_source(channel, idle):
    """vvt: idle vt less the model's swings of one pixel at 5 ns and ten at
    45 ns, summed; points every 10 ps for 5 ns from each avalanche, else
    every 0.2 ns."""
    end = TIMING_FIRES[-1] + 10e-9
    moments = [np.arange(0, end, 0.2e-9)] + [np.arange(fire, fire + 5e-9, 10e-12) for fire in TIMING_FIRES]
    moments = np.unique(np.round(np.concatenate(moments), 15))
    swing = np.zeros_like(moments)
    for pixels, fire in zip(TIMING_PIXELS, TIMING_FIRES):
        time, depth = channel.timing_swing(pixels)
        swing += np.interp(moments - fire, time, depth, left=0.0, right=0.0)
    text = "\n+ ".join(f"{moment:.6e} {idle - value:.6e}" for moment, value in zip(moments, swing))
    return f"vvt vt_src 0 pwl({text})\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def say(name, value):
    print(f"{name} = {value:.6g}")


def input_blocks(runner, folder):
    """Zin and the timing path from the AC run of the input blocks, run again
    at the threshold that the first run's model gives."""
    threshold = 0.0
    for _ in range(2):
        runner.run("model_blocks.sp", 1, threshold=threshold, range_level=0)
        idle = model_fit.read_values(folder / "model_blocks_op.txt", ["return_current", "vt_idle"])
        front = runner.table("model_front.txt", ["frequency", "zin_re", "zin_im", "vt_re", "vt_im"])
        zin = model_fit.input_impedance(front)
        channel = model.Channel(zin, model_fit.timing_path(front, zin), {})
        threshold = idle["vt_idle"] - channel.level()
    return channel, idle, threshold


def comparator(runner, folder, channel, idle, threshold, supply):
    """The timing discriminator's delays on the model's vt."""
    (folder / "model_vt.spice").write_text(pwl_source(channel, idle))
    runner.run("model_comparator.sp", 0, threshold=threshold)
    edges = runner.table("model_comparator.txt", ["time", "v(t_out)"])
    return dict(zip(TIMING_PIXELS, model_fit.comparator_delays(edges, TIMING_FIRES, supply)))


def energy_blocks(runner, channel, return_current, vt_idle, supply):
    """Each range's energy path from a current out of vint and a current step
    into the pin.

    vth_t is held at 0 V, so that t_out stays low: a step that holds vt near
    the threshold lets the discriminator chatter, which moves the mirror.
    vt itself is held at its idle level, so that the step's edges do not kick
    the bias lines.
    """
    for selected, step_current in STEP_CURRENT.items():
        runner.run("model_blocks.sp", 2, threshold=0.0, range_level=selected, pull_current=PULL_CURRENT, vt_hold=vt_idle)
        pull = model_fit.ramp(runner.table(f"model_pull_{selected}.txt", ["time", "v(vint)"]),
                              FIRE, FIRE + PULL_LENGTH, 80e-9, (300e-9, 800e-9))

        runner.run("model_blocks.sp", 3, threshold=0.0, range_level=selected, step_current=step_current,
                   vt_hold=vt_idle, half=supply / 2)
        table = runner.table(f"model_step_{selected}.txt", ["time", "v(vint)", "v(e_out)"])
        step = model_fit.ramp(table, FIRE, FIRE + STEP_LENGTH, 300e-9, (300e-9, 800e-9))

        energy = model_fit.energy_path(pull, PULL_CURRENT, step, step_current, return_current)
        depth, unclamped = model.integrator_depth(
            model.ENERGY_STEP, channel.mirror_charge_of_step(step_current, STEP_LENGTH), energy)
        released = model.released_time(model.ENERGY_STEP, depth, unclamped, energy)
        energy.offset = model_fit.energy_pulse(table, FIRE, supply) - released
        channel.energy[selected] = energy


def transistors(runner, predicted, supply):
    """The channel: its 80 fC level, the timing edges of one and ten pixels,
    8 pC in each range and Zin at 10 MHz."""
    runner.run("model_channel.sp", 1, threshold=0.0, range_level=0)
    run = runner.table("model_level.txt", ["time", "v(xchan.vt)"])
    before = run["v(xchan.vt)"][run["time"] < FIRE]
    after = run["v(xchan.vt)"][run["time"] >= FIRE]
    if not (before.size and after.size):
        raise MeasurementError(f"{run.path}: no samples around the 80 fC pulse")
    level = float(after.min())

    runner.run("model_channel.sp", 2, threshold=level, range_level=0)
    edges = runner.table("model_timing.txt", ["time", "v(t_out)"])
    delays = dict(zip(TIMING_PIXELS, model_fit.comparator_delays(edges, TIMING_FIRES, supply)))

    tot = {}
    for selected, profile in model.PROFILE_OF_RANGE.items():
        pixels = CHARGE / model.PIXEL_CHARGE
        runner.run("model_channel.sp", 3, threshold=level, range_level=selected,
                   once_pixels=pixels * (profile == model.ONCE), lyso_pixels=pixels * (profile == model.LYSO),
                   window=FIRE + 3 * predicted[selected] + 1e-6, half=supply / 2)
        tot[selected] = model_fit.energy_pulse(runner.table(f"model_tot_{selected}.txt", ["time", "v(e_out)"]), FIRE, supply)

    runner.run("model_channel.sp", 4, threshold=level, range_level=0)
    zin = model_fit.read_values(runner.folder / "model_zin.txt", ["zin_10meg_ohm"])["zin_10meg_ohm"]
    return {"level": before.mean() - level, "delay": delays, "tot": tot, "zin_10meg": zin}


def run_bench(folder, header, netlist, supply):
    runner = Runner(folder, header, netlist)
    runner.run("model_point.sp", 0)
    runner.operating_points()

    # block runs and the model
    channel, idle, threshold = input_blocks(runner, folder)
    channel.comparator = comparator(runner, folder, channel, idle["vt_idle"], threshold, supply)
    energy_blocks(runner, channel, idle["return_current"], idle["vt_idle"], supply)
    model_figures = {"level": channel.level(),
                     "delay": {pixels: channel.delay(pixels) for pixels in TIMING_PIXELS},
                     "tot": {selected: channel.tot(CHARGE, selected) for selected in channel.energy},
                     "zin_10meg": float(abs(channel.zin(np.array([ZIN_FREQUENCY]))[0]))}

    # the channel at the same corner
    measured = transistors(runner, model_figures["tot"], supply)

    # figures
    say("zin_10meg_model_ohm", model_figures["zin_10meg"])
    say("zin_10meg_ohm", measured["zin_10meg"])
    say("zin_error_pct", abs(model_figures["zin_10meg"] / measured["zin_10meg"] - 1) * 100)
    say("level_model_mv", model_figures["level"] * 1e3)
    say("level_mv", measured["level"] * 1e3)
    for pixels in TIMING_PIXELS:
        say(f"delay_{pixels}px_model_ns", model_figures["delay"][pixels] * 1e9)
        say(f"delay_{pixels}px_ns", measured["delay"][pixels] * 1e9)
        say(f"delay_error_{pixels}px_ps", abs(model_figures["delay"][pixels] - measured["delay"][pixels]) * 1e12)
    for selected, name in RANGE_NAMES.items():
        energy = channel.energy[selected]
        say(f"tot_{name}_model_us", model_figures["tot"][selected] * 1e6)
        say(f"tot_{name}_us", measured["tot"][selected] * 1e6)
        say(f"tot_error_{name}_pct", abs(model_figures["tot"][selected] / measured["tot"][selected] - 1) * 100)
        say(f"k_{name}", energy.ratio)
        say(f"dc_current_{name}_na", energy.dc_current * 1e9)
        say(f"capacitance_{name}_pf", energy.capacitance * 1e12)
        say(f"conductance_{name}_ns", energy.conductance * 1e9)
        say(f"t0_{name}_ns", energy.offset * 1e9)
    say("return_current_na", idle["return_current"] * 1e9)
    say("timing_gain_kohm", channel.timing.gain * 1e-3)
    say("timing_pole1_mhz", channel.timing.poles[0] * 1e-6)
    say("timing_pole2_mhz", channel.timing.poles[1] * 1e-6)
    say("pin_capacitance_pf", channel.zin.capacitance * 1e12)

    def keyed(figures):
        return {name: {str(key): value for key, value in entry.items()} if isinstance(entry, dict) else float(entry)
                for name, entry in figures.items()}

    return {
        "zin": {"frequency": channel.zin.frequency.tolist(),
                "real": channel.zin.impedance.real.tolist(), "imag": channel.zin.impedance.imag.tolist()},
        "timing": {"gain": channel.timing.gain, "poles": list(channel.timing.poles)},
        "comparator": {str(pixels): delay for pixels, delay in channel.comparator.items()},
        "energy": {str(selected): vars(energy) for selected, energy in channel.energy.items()},
        "model": keyed(model_figures),
        "channel": keyed(measured),
    }


def load_channel(record):
    """The model of a run from its record."""
    zin = model.InputImpedance(record["zin"]["frequency"],
                               np.array(record["zin"]["real"]) + 1j * np.array(record["zin"]["imag"]))
    timing = model.TimingPath(record["timing"]["gain"], tuple(record["timing"]["poles"]))
    energy = {int(key): model.EnergyPath(**values) for key, values in record["energy"].items()}
    delays = {int(key): value for key, value in record["comparator"].items()}
    return model.Channel(zin, timing, energy, delays)


def main(argv):
    if argv:
        print("usage: python3 -m meltot.model_bench (from signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)",
              file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.time()
    try:
        record = run_bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    say("cpu_s", cpu)
    record.update(corner=os.environ.get("SIGNOFF_CORNER", ""), cpu_s=cpu, wall_s=time.time() - started)
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
