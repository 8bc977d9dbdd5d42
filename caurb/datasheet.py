"""Electrical table of doc/datasheet.md, from the logs of a signoff run of signoff/caurb.toml."""

import re
import sys
from pathlib import Path

from .measure import MeasureError
from .mismatch import MismatchError, netlist_of, splice

CORNERS = ("tt", "slow", "fast")
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*(\w+) = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)

# parameter, unit, bench, figure of the high range, of the low range (None: one figure), digits
TABLE = [
    ("Driver current", "mA", "dc", "idrv_hi_ma", "idrv_lo_ma", 2),
    ("Driver current, model", "mA", "model", "model_hi_ma", "model_lo_ma", 2),
    ("Model against transistors", "%", "model", "err_hi_pct", "err_lo_pct", 2),
    ("Tracking, driver against 50 replicas", "%", "dc", "track_hi_pct", "track_lo_pct", 2),
    ("Tracking, model", "%", "model", "model_track_hi_pct", "model_track_lo_pct", 2),
    ("Low to high range ratio", "", "dc", "ratio", None, 4),
    ("Gate offset, replica gate to driver gate", "mV", "dc", "vgoff_hi_mv", "vgoff_lo_mv", 2),
    ("Replica current", "uA", "dc", "irep_hi_ua", "irep_lo_ua", 1),
    ("Driver gate current", "nA", "dc", "ig_hi_na", None, 2),
    ("S21 at 2.4 GHz", "dB", "sp", "s21_db", None, 2),
    ("Lowest Rollett factor, 0.1 GHz to 20 GHz", "", "sp", "k_min_hi", "k_min_lo", 2),
    ("Replica loop phase margin", "deg", "stb", "pm_hi_deg", "pm_lo_deg", 1),
    ("Replica loop unity-gain frequency", "MHz", "stb", "ugb_hi_mhz", "ugb_lo_mhz", 2),
    ("Settling to 2% from the start of a 10 us supply ramp", "us", "ramp", "t_hi_us", "t_lo_us", 2),
    ("Settling to 2% after the range pin falls", "us", "toggle", "t_down_us", None, 2),
    ("Settling to 2% after the range pin rises", "us", "toggle", "t_up_us", None, 2),
    ("Settling to 2% after five toggles 2 us apart", "us", "burst", "t_burst_us", None, 2),
    ("Replica gate shift under -5 dBm at 2.4 GHz", "mV", "rect", "dv_hi_mv", "dv_lo_mv", 3),
    ("Bias current excluding the driver", "mA", "ramp", "ibias_ma", None, 3),
    ("Gate noise at 1 MHz, from .noise", "nV/rtHz", "noise", "vn_1meg_nv", None, 1),
    ("of it the feed's R1a, R1b and R2", "nV/rtHz", "model", "vn_feed_r_nv", None, 1),
    ("of it the reference and mirror", "nV/rtHz", "model", "vn_ref_nv", None, 1),
    ("of it the trim stage", "nV/rtHz", "model", "vn_scale_nv", None, 1),
    ("Driver current at trim code 0, model against transistors", "%", "model", "err_c0_pct", None, 2),
    ("Driver current at trim code 15, model against transistors", "%", "model", "err_c15_pct", None, 2),
    ("Smallest trim step in 100,000 samples", "%", "model", "mc_step_min_pct", None, 3),
    ("Largest trim step in 100,000 samples", "%", "model", "mc_step_max_pct", None, 3),
]

# the trimmed range, from a signoff run of signoff/trim.toml
TRIM_TABLE = [
    ("Smallest step between adjacent codes, share of code 8", "%", "step", "step_min_pct", None, 3),
    ("Largest step between adjacent codes, share of code 8", "%", "step", "step_max_pct", None, 3),
    ("Settling to 2% after a load, worst of 16", "us", "step", "settle_max_us", None, 2),
    ("Driver current at code 0, share of code 8", "%", "step", "scale0_pct", None, 2),
    ("Driver current at code 15, share of code 8", "%", "step", "scale15_pct", None, 2),
    ("Driver current at code 8", "mA", "step", "idrv_c8_ma", None, 2),
    ("Tracking at code 0", "%", "trimdc", "track_hi_c0_pct", "track_lo_c0_pct", 2),
    ("Tracking at code 15", "%", "trimdc", "track_hi_c15_pct", "track_lo_c15_pct", 2),
    ("Low to high range ratio at code 0", "", "trimdc", "ratio_c0", None, 4),
    ("Low to high range ratio at code 15", "", "trimdc", "ratio_c15", None, 4),
    ("Supply current of the trim stage at code 8", "uA", "trimdc", "added_ua", None, 1),
]


SOURCES = {"IP": "extracted IP", "analog": "extracted IP, sources for the register",
           "core": "extracted core", "schematic": "schematic"}


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    return folder


def printed(folder):
    """Every `name = number` that a run's logs hold, each name once."""
    found = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                if match[1] in found and found[match[1]] != float(match[2]):
                    raise MeasureError(f"{folder}: {match[1]} printed twice with two values")
                found[match[1]] = float(match[2])
    return found


def netlist(folder):
    cells = folder / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{cells}: cannot read ({error.strerror})") from None
    return netlist_of(text)


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.0*", text) else text


def table(root, run, rows=TABLE):
    cache = {}

    def figure(bench, corner, name):
        if (bench, corner) not in cache:
            folder = run_folder(root, bench, corner)
            cache[bench, corner] = (printed(folder), netlist(folder))
        values, _ = cache[bench, corner]
        if name not in values:
            raise MeasureError(f"{bench} at {corner}: no {name}")
        return values[name]

    lines = [
        f"Run: {run}. Every figure is from the transistors, as the source column names them"
        " (extracted IP: every leaf extracted), except the model's rows, which"
        " caurb/model.py computes from block runs at the same corner (model bench).",
        "",
        "| Parameter | Range | tt | slow | fast | Unit | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, unit, bench, high, low, digits in rows:
        for range_label, name in (("high", high), ("low", low)) if low else (("", high),):
            values = [figure(bench, corner, name) for corner in CORNERS]
            if bench != "model":
                source = SOURCES[cache[bench, "tt"][1]]
            else:
                source = ("model and " + SOURCES[cache[bench, "tt"][1]]) if name.startswith("err_") \
                    else "model"
            cells = " | ".join(number(value, digits) for value in values)
            lines.append(f"| {label} | {range_label} | {cells} | {unit} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 5):
        print("usage: python3 -m caurb.datasheet DOC SIGNOFF_RUN_DIR 'RUN COMMAND'"
              " [TRIM_RUN_DIR 'TRIM RUN COMMAND']", file=sys.stderr)
        return 2
    doc, root, run = argv[:3]
    try:
        splice(doc, "electrical", "datasheet", table(root, run), "python3 -m caurb.datasheet")
        if len(argv) == 5:
            splice(doc, "trim", "datasheet", table(argv[3], argv[4], TRIM_TABLE),
                   "python3 -m caurb.datasheet")
    except (MeasureError, MismatchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
