"""The model's Monte Carlo over the model bench's block runs, against the transistors' 500-sample runs."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError
from .mismatch import MismatchError, splice

SAMPLES = 100_000
SEED = 20261223
COMMAND = "python3 -m caurb.montecarlo"
CORNERS = ("tt", "slow", "fast")
FIGURES = {"track_hi_pct": "track_hi_pct (%)", "track_lo_pct": "track_lo_pct (%)",
           "ratio": "ratio"}


def inputs(run_dir, corner):
    path = Path(run_dir) / "spec" / "model" / corner / "model.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg})") from None
    for key in ("nominal", "units", "curves", "spread"):
        if key not in data:
            raise MeasureError(f"{path}: no {key}")
    return data


def nominal_of(data):
    """What caurb.model.montecarlo needs of the nominal model, per range."""
    point = {}
    for rng in ("hi", "lo"):
        drains, offsets = (np.array(values) for values in data["curves"][rng])
        v_d = data["nominal"][rng]["v_d"]
        slope = float(np.interp(v_d, drains[1:], np.diff(offsets) / np.diff(drains)))
        point[rng] = {"tracking_pct": data["nominal"][rng]["tracking_pct"], "slope": slope,
                      "gm_id": data["units"][rng]["gm_id"], "gds_id": data["units"][rng]["gds_id"],
                      "v_off": data["nominal"][rng]["v_off"]}
    point["ratio"] = data["nominal"]["lo"]["i_drv"] / data["nominal"]["hi"]["i_drv"]
    return point


def without(spread, *prefixes):
    return {name: (0.0 if name.startswith(prefixes) else value) for name, value in spread.items()}


def scaled_replica(spread, factor):
    """The spread with the replica's area and instance count both multiplied by factor."""
    out = dict(spread)
    for name in spread:
        if name.startswith("replica_"):
            out[name] = spread[name] / math.sqrt(factor)
    return out


# TRANSISTOR TABLE

ROW = re.compile(r"^\| (\w+) \| ([^|]+?) \| (\w+) \| ([-\d.]+) \| ([-\d.]+) \| ([-\d.]+) \| ([-\d.]+) \|$")


def transistor_table(doc):
    """Mean and sigma of every corner and figure from the 500-sample table of doc."""
    text = Path(doc).read_text()
    begin = text.find("<!-- BEGIN table:")
    end = text.find("<!-- END table -->")
    if begin < 0 or end < begin:
        raise MeasureError(f"{doc}: no 500-sample table")
    table = {}
    for line in text[begin:end].splitlines():
        match = ROW.match(line)
        if match:
            corner, label, netlist = match[1], match[2], match[3]
            table[(corner, label)] = {"mean": float(match[4]), "sigma": float(match[5]),
                                      "low": float(match[6]), "high": float(match[7]),
                                      "netlist": netlist}
    for corner in CORNERS:
        for label in FIGURES.values():
            if (corner, label) not in table:
                raise MeasureError(f"{doc}: the 500-sample table has no {label} at {corner}")
    return table


def run(doc, model_dir, out_dir):
    transistors = transistor_table(doc)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lines = [
        f"Run: `make model`, the model bench (`signoff sim signoff/caurb.toml model --corner"
        f" CORNER`) at each corner, then {SAMPLES:,} model samples with seed {SEED}"
        " (python3 -m caurb.montecarlo). Transistors: the 500-sample table above.",
        "",
        "| Corner | Figure | Transistors mean | Model mean | Transistors sigma | Model sigma |"
        " Model sigma / transistors' |",
        "|---|---|---|---|---|---|---|",
    ]
    levers = [
        "| Corner | Model run | Sigma track_hi (%) | Sigma track_lo (%) | Sigma ratio |"
        " ratio, mean +/- 3 sigma |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        data = inputs(Path(model_dir) / corner, corner)
        nominal = nominal_of(data)
        spread = data["spread"]
        samples = model.montecarlo(nominal, spread, SAMPLES, SEED)
        np.savez(out_dir / f"montecarlo_{corner}.npz", **samples)
        for name, label in FIGURES.items():
            stats = model.summary(samples[name])
            reference = transistors[(corner, label)]
            digits = 4 if name == "ratio" else 2
            lines.append(
                f"| {corner} | {label} | {reference['mean']:.{digits}f} | {stats['mean']:.{digits}f} |"
                f" {reference['sigma']:.{digits}f} | {stats['sigma']:.{digits}f} |"
                f" {stats['sigma'] / reference['sigma']:.2f} |")

        cases = {
            "as drawn": spread,
            "replica mismatch off": without(spread, "replica_"),
            "mirror cells off": without(spread, "cell"),
            "replica and driver twice as wide at the same density": scaled_replica(spread, 2),
            "replica and driver four times as wide at the same density": scaled_replica(spread, 4),
        }
        for label, case in cases.items():
            result = model.montecarlo(nominal, case, SAMPLES, SEED)
            sigma = {name: model.summary(values)["sigma"] for name, values in result.items()}
            ratio = model.summary(result["ratio"])
            levers.append(
                f"| {corner} | {label} | {sigma['track_hi_pct']:.2f} | {sigma['track_lo_pct']:.2f} |"
                f" {sigma['ratio']:.4f} | {ratio['low']:.4f} to {ratio['high']:.4f} |")
    return "\n".join(lines), "\n".join(levers)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m caurb.montecarlo DOC MODEL_RUNS OUT_DIR", file=sys.stderr)
        return 2
    doc, model_dir, out_dir = argv
    try:
        comparison, levers = run(doc, model_dir, out_dir)
        splice(doc, "model", "model", comparison, COMMAND)
        splice(doc, "levers", "model", levers, COMMAND)
    except (MeasureError, MismatchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
