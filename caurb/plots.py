import argparse
import math
import re
import sys
import zipfile
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import post, spice
from .measure import MeasureError, phase_margin, read_wrdata
from .mismatch import SUBCIRCUIT, netlist_of

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
RANGES = {"hi": ("high range", "-"), "lo": ("low range", "--")}
TRACKING = ("track_hi_pct", "track_lo_pct", "ratio")
UNITS = {"track_hi_pct": " (%)", "track_lo_pct": " (%)", "ratio": ""}
SOFTWARE = {"plots": "make plots (caurb/plots.py)",
            "tracking-plot": "make tracking-plot (caurb/plots.py)"}
MA = 1e3
US = 1e-6


class PlotError(ValueError):
    """A run folder, record or sample file that cannot be plotted."""


# RUN FOLDERS

FAILURE = re.compile(
    r"^(?:Error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$",
    re.MULTILINE | re.IGNORECASE)
CONDITION = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.MULTILINE)


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def run_folder(runs, bench, name):
    folder = Path(runs) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def check_run(folder):
    """Raise when ngspice or the bench's post script reported a failure in folder."""
    log = Path(folder) / "run.log"
    failure = FAILURE.search(read_text(log))
    if failure:
        raise PlotError(f"{log}: the run failed ({failure.group(0).strip()})")

    post = Path(folder) / "post.log"
    if post.exists():
        failure = re.search(r"^error: .*$", read_text(post), re.MULTILINE)
        if failure:
            raise PlotError(f"{post}: the post script failed ({failure.group(0)})")


def condition(folder):
    """Process, supply (V) and temperature (C) of a run, from its own deck."""
    deck = Path(folder) / "run.sp"
    match = CONDITION.search(read_text(deck))
    if not match:
        raise PlotError(f"{deck}: no '* run at PROCESS, VDD V, TEMP C' line")
    return match.group(1), float(match.group(2)), float(match.group(3))


def core_of(folder):
    cells = Path(folder) / "cells.spice"
    text = read_text(cells)
    if not SUBCIRCUIT.search(text):
        raise PlotError(f"{cells}: no subcircuit caurb_core")
    return netlist_of(text)


def core_of_all(folders):
    cores = {core_of(folder) for folder in folders}
    if len(cores) != 1:
        raise PlotError("the runs mix netlists: " + ", ".join(sorted(cores)))
    return cores.pop()


def spice_number(word):
    try:
        return spice.spice_number(word)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def analysis_end(folder, analysis):
    """Stop time of the deck's tran lines, or stop frequency of its ac lines."""
    deck = Path(folder) / "run.sp"
    pattern = {"tran": r"^\s*tran\s+\S+\s+(\S+)", "ac": r"^\s*ac\s+\w+\s+\S+\s+\S+\s+(\S+)"}
    stops = re.findall(pattern[analysis], read_text(deck), re.MULTILINE | re.IGNORECASE)
    if not stops:
        raise PlotError(f"{deck}: no {analysis} analysis")
    return max(spice_number(stop) for stop in stops)


def record(folder, name, columns, analysis):
    """Columns of a wrdata file that a run wrote, checked to cover its whole analysis."""
    check_run(folder)
    path = Path(folder) / name
    try:
        data = read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None

    missing = [column for column in columns if column not in data]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")

    scale = next(iter(data))
    end = analysis_end(folder, analysis)
    if data[scale][-1] < end * (1 - 1e-6):
        raise PlotError(f"{path}: {scale} ends at {data[scale][-1]:.4g}, the deck runs to {end:.4g}")
    return data


def figures(log, names):
    """The figures `names` that a run printed as `name = number`, each exactly once."""
    found = {}
    for name, value in FIGURE.findall(read_text(log)):
        if name not in names:
            continue
        if name in found:
            raise PlotError(f"{log}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise PlotError(f"{log}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise PlotError(f"{log}: {name} = {value}")
        found[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{log}: no {', '.join(missing)}")
    return found


def dc_figures(folder, names):
    check_run(folder)
    return figures(Path(folder) / "run.log", names)


# SAMPLES

def transistor_samples(run_dir, corner, samples):
    """Tracking figures of every mismatch sample of one corner's dc run."""
    base = Path(run_dir) / "spec" / "dc"
    folders = sorted(base.glob(f"{corner}_sample_*"))
    if len(folders) != samples:
        raise PlotError(f"{base}: {len(folders)} samples at {corner}, {samples} expected")

    values = {name: [] for name in TRACKING}
    for index in range(1, samples + 1):
        found = dc_figures(run_folder(run_dir, "dc", f"{corner}_sample_{index}"), TRACKING)
        for name in TRACKING:
            values[name].append(found[name])
    return {name: np.array(value) for name, value in values.items()}


def model_samples(path):
    """The model's Monte Carlo arrays of one corner."""
    unreadable = (OSError, ValueError, EOFError, zipfile.BadZipFile)
    try:
        archive = np.load(path, allow_pickle=False)
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except unreadable as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    if not isinstance(archive, np.lib.npyio.NpzFile):
        raise PlotError(f"{path}: not an npz archive")

    with archive:
        missing = [name for name in TRACKING if name not in archive.files]
        if missing:
            raise PlotError(f"{path}: no array {', '.join(missing)}")
        try:
            arrays = {name: np.asarray(archive[name], dtype=float) for name in TRACKING}
        except unreadable as error:
            raise PlotError(f"{path}: cannot read ({error})") from None

    sizes = {array.size for array in arrays.values()}
    for name, array in arrays.items():
        if array.ndim != 1 or array.size == 0:
            raise PlotError(f"{path}: {name} is not a 1-D array of samples")
        if not np.isfinite(array).all():
            raise PlotError(f"{path}: NaN or inf in {name}")
    if len(sizes) != 1:
        raise PlotError(f"{path}: the arrays differ in length")
    return arrays


# FIGURE FRAME

def corner_label(corner, folder, with_temp=True):
    process, vdd, temp = condition(folder)
    text = f"{corner} ({process}, {vdd:g} V"
    return text + (f", {temp:g} C)" if with_temp else ")")


def new_figure(width, height, source_lines=2):
    figure = Figure(figsize=(width, height), layout="constrained")
    FigureCanvasAgg(figure)

    # room at the foot for the source lines, 6 pt each
    margin = (0.1 + 0.1 * source_lines) / height
    figure.get_layout_engine().set(rect=(0, margin, 1, 1 - margin))
    return figure


def save(figure, png, sources, core, target="plots"):
    where = {"IP": "every leaf extracted by Magic",
             "analog": "every leaf but the register extracted by Magic, sources for the register",
             "core": "caurb_core extracted by Magic, the other four blocks schematic",
             "schematic": "every leaf schematic"}[core]
    text = "\n".join([*sources, where])
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", va="bottom", ha="left")
    figure.savefig(png, dpi=100, metadata={"Software": SOFTWARE[target]})


# PLOTS

def toggle_plot(runs, png, command):
    folders = {corner: run_folder(runs, "toggle", corner) for corner in CORNERS}
    figure = new_figure(6, 4)
    axes = figure.subplots()
    for corner, folder in folders.items():
        data = record(folder, "toggle.dat", ("time", "idrv"), "tran")
        axes.plot(data["time"] / US, data["idrv"] * MA, color=COLOURS[corner],
                  label=corner_label(corner, folder))

    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Driver current (mA)")
    axes.set_title("Range toggle: rng low at 5 us, high at 15 us", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, png, [f"Data: {command}"], core_of_all(folders.values()))


def powerup_plot(runs, png, command):
    folders = {corner: run_folder(runs, "ramp", corner) for corner in CORNERS}
    figure = new_figure(6, 4)
    panels = figure.subplots(1, 2, sharex=True)
    for axes, (label, (title, _)) in zip(panels, RANGES.items()):
        for corner, folder in folders.items():
            data = record(folder, f"ramp_{label}.dat", ("time", "idrv"), "tran")
            axes.plot(data["time"] / US, data["idrv"] * MA, color=COLOURS[corner],
                      label=corner_label(corner, folder))
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("Time (us)")
        axes.grid(alpha=0.3)

    # the first 20 us of the record, the settling row's limit
    panels[0].set_xlim(0, 20)
    panels[0].set_ylabel("Driver current (mA)")
    panels[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Power-up, supply ramp from 0 V over 10 us", fontsize=10)
    save(figure, png, [f"Data: {command}"], core_of_all(folders.values()))


def loop_plot(runs, png, command):
    folders = {corner: run_folder(runs, "stb", corner) for corner in CORNERS}
    figure = new_figure(6, 4.6)
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for corner, folder in folders.items():
        for label, (title, style) in RANGES.items():
            data = record(folder, f"stb_{label}.dat", ("frequency", "tloop"), "ac")
            frequency, gain = data["frequency"], data["tloop"]
            try:
                margin, ugb = phase_margin(frequency, gain)
            except MeasureError as error:
                raise PlotError(f"{folder / f'stb_{label}.dat'}: {error}") from None

            colour = COLOURS[corner]
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour,
                               linestyle=style, linewidth=1)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour,
                           linestyle=style, linewidth=1,
                           label=f"{corner} {title}: PM {margin:.1f} deg at {ugb / 1e6:.3g} MHz")
            phase.plot(ugb, margin - 180, "o", color=colour, markersize=4)

    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.grid(alpha=0.3, which="both")
    magnitude.set_title("Replica loop gain T, loop broken at the OTA output", fontsize=10)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    phase.legend(fontsize=6, loc="lower left")
    save(figure, png, [f"Data: {command}"], core_of_all(folders.values()))


def temperature_sweep(runs, corner):
    """Driver current of both ranges against temperature at one corner, sorted by temperature."""
    base = Path(runs) / "spec" / "dc"
    pattern = re.compile(rf"{re.escape(corner)}_temp_(-?[\d.]+)")
    points = []
    for folder in base.glob(f"{corner}_temp_*"):
        match = pattern.fullmatch(folder.name)
        if not match:
            continue
        found = dc_figures(folder, ("idrv_hi_ma", "idrv_lo_ma"))
        points.append((float(match.group(1)), found["idrv_hi_ma"], found["idrv_lo_ma"], folder))
    if len(points) < 6:
        raise PlotError(f"{base}: {len(points)} temperatures at {corner}, at least 6 needed")
    points.sort()
    return points


def temperature_plot(runs, png, command):
    sweeps = {corner: temperature_sweep(runs, corner) for corner in CORNERS}
    temperatures = {tuple(point[0] for point in sweep) for sweep in sweeps.values()}
    if len(temperatures) != 1:
        raise PlotError(f"{runs}: the corners were run at different temperatures")

    figure = new_figure(6, 4)
    panels = figure.subplots(1, 2, sharex=True)
    for column, (axes, title) in enumerate(zip(panels, ("high range", "low range")), start=1):
        for corner, sweep in sweeps.items():
            axes.plot([point[0] for point in sweep], [point[column] for point in sweep], "o-",
                      color=COLOURS[corner], markersize=3,
                      label=corner_label(corner, sweep[0][3], with_temp=False))
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("Temperature (C)")
        axes.grid(alpha=0.3)

    panels[0].set_ylabel("Driver current (mA)")
    panels[0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Driver current against temperature", fontsize=10)
    folders = [point[3] for sweep in sweeps.values() for point in sweep]
    save(figure, png, [f"Data: {command}"], core_of_all(folders))


def tracking_plot(runs, model, samples, png, command):
    # both inputs are checked before either is read, so one message lists all that is missing
    missing = [str(Path(runs) / corner) for corner in CORNERS if not (Path(runs) / corner).is_dir()]
    missing += [str(Path(model) / f"montecarlo_{corner}.npz") for corner in CORNERS
                if not (Path(model) / f"montecarlo_{corner}.npz").is_file()]
    if missing:
        raise PlotError("the tracking plot needs the runs of make mismatch and the model's"
                        " Monte Carlo, and these are missing: " + ", ".join(missing))

    cores = set()
    figure = new_figure(7, 5.6, source_lines=3)
    grid = figure.subplots(len(CORNERS), len(TRACKING))
    for row, corner in enumerate(CORNERS):
        transistors = transistor_samples(Path(runs) / corner, corner, samples)
        modelled = model_samples(Path(model) / f"montecarlo_{corner}.npz")
        cores.add(core_of(run_folder(Path(runs) / corner, "dc", corner)))
        for column, name in enumerate(TRACKING):
            axes = grid[row][column]
            both = np.concatenate((transistors[name], modelled[name]))
            edges = np.linspace(both.min(), both.max(), 41)
            axes.hist(modelled[name], bins=edges, density=True, color="tab:orange", alpha=0.5,
                      label=f"model ({modelled[name].size})")
            axes.hist(transistors[name], bins=edges, density=True, histtype="step",
                      color="black", label=f"transistors ({samples})")
            axes.tick_params(labelsize=7)
            axes.xaxis.set_major_locator(MaxNLocator(5))
            axes.set_yticks([])
            if row == 0:
                axes.set_title(name + UNITS[name], fontsize=9)
            if column == 0:
                axes.set_ylabel(corner, fontsize=9)
    grid[0][0].legend(fontsize=6, loc="upper left")

    if len(cores) != 1:
        raise PlotError("the mismatch runs mix netlists: " + ", ".join(sorted(cores)))
    sources = [f"Transistors: {command}",
               f"Model: {Path(model) / 'montecarlo_CORNER.npz'}"]
    save(figure, png, sources, cores.pop(), target="tracking-plot")


def trim_plot(runs, png, command):
    folders = {corner: run_folder(runs, "step", corner) for corner in CORNERS}
    figure = new_figure(9, 3.4)
    panels = figure.subplots(1, len(folders), sharey=True)
    codes = np.arange(post.TRIM_CODES)
    ideal = 100 * (24 + codes) / 32
    for axes, (corner, folder) in zip(panels, folders.items()):
        data = record(folder, "trim.dat", ("time", "idrv"), "tran")
        try:
            finals, _ = post.trim_codes(data["time"], data["idrv"])
        except MeasureError as error:
            raise PlotError(f"{folder}: {error}") from None
        share = 100 * finals / finals[post.TRIM_CENTRE]
        axes.step(codes, ideal, where="mid", color="0.6", label="(24 + code)/32")
        axes.plot(codes, share, "o", markersize=3.5, color=COLOURS[corner],
                  label=f"{1e3 * finals[post.TRIM_CENTRE]:.2f} mA at code 8")
        axes.set_title(corner_label(corner, folder), fontsize=9)
        axes.set_xlabel("Trim code")
        axes.set_xticks(range(0, 16, 3))
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
    panels[0].set_ylabel("Driver current, % of code 8")
    save(figure, png, [f"Data: {command}"], core_of_all(folders.values()))


# COMMAND LINE

PLOTS = {"toggle": toggle_plot, "powerup": powerup_plot, "loop": loop_plot,
         "temperature": temperature_plot, "trim": trim_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caurb.plots")
    parser.add_argument("plot", choices=[*PLOTS, "tracking"])
    parser.add_argument("png")
    parser.add_argument("--runs", required=True, help="signoff sim --out folder")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--model", help="folder of the model's montecarlo_CORNER.npz")
    parser.add_argument("--samples", type=int, help="mismatch samples a corner")
    options = parser.parse_args(argv)

    try:
        if options.plot == "tracking":
            if options.model is None or options.samples is None:
                parser.error("tracking needs --model and --samples")
            tracking_plot(options.runs, options.model, options.samples, options.png,
                          options.command)
        else:
            PLOTS[options.plot](options.runs, options.png, options.command)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
