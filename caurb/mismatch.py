import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/caurb.toml"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}

# rows of signoff/caurb.toml that carry samples, with their table labels
ROWS = {
    "track_hi": "track_hi_pct (%)",
    "track_lo": "track_lo_pct (%)",
    "ratio_mismatch": "ratio",
}

# Every kit device of the leaf cells falls in exactly one group, by cell and
# instance name. A breakdown run keeps one group's mismatch and switches the
# rest off with the kit's mm_ok=0, in a scratch copy only.
GROUPS = {
    "replica": {"caurb_core": r"xrep\d+"},
    "driver and the gate resistors": {"caurb_core": r"xdrv\d+|xrg\w+"},
    "OTA and its input pair": {"caurb_core": r"xin[ab]\d", "caurb_ota": r"x\w+"},
    "feed and gate offset": {"caurb_feed": r"x\w+"},
    "reference, mirror units and switches": {
        "caurb_core": r"xmir\w+",
        "caurb_ref": r"x\w+",
        "caurb_switch": r"x\w+",
        "caurb_scale": r"x\w+",
    },
}

BEGIN = "<!-- BEGIN {name}: written by `make {target}` ({command}) -->"
END = "<!-- END {name} -->"


class MismatchError(ValueError):
    """A run folder, values file or document that cannot be read as expected."""


# SIGNOFF VALUES

def rows_of(values_csv, row):
    path = Path(values_csv)
    try:
        with path.open(newline="") as stream:
            return path, [record for record in csv.DictReader(stream) if record.get("row") == row]
    except OSError as error:
        raise MismatchError(f"{path}: cannot read ({error.strerror})") from None


def spread(values_csv, row, samples):
    """Mean, sigma, mean - 3 sigma, mean + 3 sigma and netlist of a 3sigma row."""
    path, records = rows_of(values_csv, row)
    if len(records) != 2:
        raise MismatchError(f"{path}: row {row} has {len(records)} values, 2 expected (3sigma)")

    where = {record["where"] for record in records}
    if len(where) != 1 or f"3sigma of {samples} samples" not in where.pop():
        raise MismatchError(f"{path}: row {row} is not a 3sigma figure of {samples} samples")
    try:
        low, high = sorted(float(record["value"]) for record in records)
    except (TypeError, ValueError):
        raise MismatchError(f"{path}: row {row} has a value that is not a number") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MismatchError(f"{path}: row {row} has NaN or inf")

    mean = (low + high) / 2
    sigma = (high - low) / 6
    return mean, sigma, low, high, records[0]["netlist"]


def corner_of(run_dir):
    name = Path(run_dir).resolve().name
    if not name:
        raise MismatchError(f"{run_dir}: no corner name")
    return name


# 500-SAMPLE TABLE

EXTRACTED = re.compile(r"^\* caurb_core, extracted by Magic$", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt caurb_core\b", re.MULTILINE | re.IGNORECASE)
LEAVES = ("caurb_core", "caurb_ref", "caurb_ota", "caurb_switch", "caurb_feed", "caurb_scale",
          "caurb_trim")


def netlist_of(text):
    """How a run's cells file took the leaves: "IP" when every leaf is extracted, "analog"
    when every leaf but the register is and the file holds no register (a bench with sources
    in its place), "core" when caurb_core is and some other leaf is not, "schematic" when
    caurb_core is not."""
    extracted = {leaf for leaf in LEAVES
                 if re.search(rf"^\* {leaf}, extracted by Magic$", text, re.MULTILINE)}
    if extracted == set(LEAVES):
        return "IP"
    analog = set(LEAVES) - {"caurb_trim"}
    if extracted == analog and not re.search(r"^\.subckt caurb_trim\b", text,
                                             re.MULTILINE | re.IGNORECASE):
        return "analog"
    return "core" if "caurb_core" in extracted else "schematic"


def core_netlist(run_dir):
    """How the nominal run of the corner took caurb_core: as extracted or as its schematic.
    signoff names a run by its least drawn cell, so its values file says schematic for both."""
    cells = Path(run_dir) / "spec" / "dc" / corner_of(run_dir) / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise MismatchError(f"{cells}: cannot read ({error.strerror})") from None
    if not SUBCIRCUIT.search(text):
        raise MismatchError(f"{cells}: no subcircuit caurb_core")
    return netlist_of(text)


def table(run_dirs, samples):
    lines = [
        f"Run: `signoff sim {CONFIG} dc --corner CORNER --samples {samples}` for each corner,"
        " fixed seeds. The netlist column says whether the five leaves (IP) or caurb_core alone"
        " (core) were extracted.",
        "",
        "| Corner | Figure | Extracted | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |",
        "|---|---|---|---|---|---|---|",
    ]
    for run_dir in run_dirs:
        values = Path(run_dir) / "spec" / "values.csv"
        core = core_netlist(run_dir)
        for row, label in ROWS.items():
            mean, sigma, low, high, _ = spread(values, row, samples)
            digits = 4 if row == "ratio_mismatch" else 2
            lines.append(
                f"| {corner_of(run_dir)} | {label} | {core} | {mean:.{digits}f} |"
                f" {sigma:.{digits}f} | {low:.{digits}f} | {high:.{digits}f} |")
    return "\n".join(lines)


# CROSSINGS TABLE

CROSSINGS = "signoff/crossings.toml"
TRIM = "signoff/trim.toml"
TRIM_FIGURES = {"step_min_pct": "smallest step (%)", "step_max_pct": "largest step (%)",
                "scale0_pct": "code 0 (% of code 8)", "scale15_pct": "code 15 (% of code 8)"}
# the step rows of signoff/trim.toml: 3.125% +/- 0.5 LSB; a step under the lower bound
# includes a step down, so a sample within both is monotonic
STEP_LOW, STEP_HIGH = 1.5625, 4.6875
FIGURES = {"track_hi_pct": "track_hi_pct (%)", "track_lo_pct": "track_lo_pct (%)", "ratio": "ratio"}
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def sample_figures(log, figures=FIGURES):
    """The figures that one sample's run printed, each of figures exactly once."""
    path = Path(log)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MismatchError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for name, value in PRINTED.findall(text):
        if name in figures:
            if name in found:
                raise MismatchError(f"{path}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise MismatchError(f"{path}: {name} = {value} is not a number") from None
            if not math.isfinite(found[name]):
                raise MismatchError(f"{path}: {name} is NaN or inf")
    missing = [name for name in figures if name not in found]
    if missing:
        raise MismatchError(f"{path}: no {', '.join(missing)}")
    return found


def samples_of(run_dir, samples):
    corner = corner_of(run_dir)
    folder = Path(run_dir) / "spec" / "dc"
    return [sample_figures(folder / f"{corner}_sample_{index}" / "run.log")
            for index in range(1, samples + 1)]


def trim_samples_of(run_dir, samples):
    corner = corner_of(run_dir)
    folder = Path(run_dir) / "spec" / "codes"
    return [sample_figures(folder / f"{corner}_sample_{index}" / "run.log", TRIM_FIGURES)
            for index in range(1, samples + 1)]


def spread_row(where, label, values, digits):
    """A table row: mean, sample sigma, mean -/+ 3 sigma, lowest and highest of values."""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    cells = (mean, sigma, mean - 3 * sigma, mean + 3 * sigma, min(values), max(values))
    return f"| {where} | {label} | " + " | ".join(f"{v:.{digits}f}" for v in cells) + " |"


def trim(run_dirs, samples):
    """Spread of the trim step figures at each corner, with the samples that miss a step row,
    from the run.log of every sample of the codes bench."""
    if samples < 2:
        raise MismatchError("a spread needs at least 2 samples")
    lines = [
        f"Run: `signoff sim {TRIM} codes --corner CORNER --samples {samples} --schematic` for each"
        " corner, fixed seeds: a DC sweep over the 16 codes in each sample, on the"
        " leaves' schematic netlists.",
        "",
        "| Corner | Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Lowest | Highest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    misses = []
    for run_dir in run_dirs:
        runs = trim_samples_of(run_dir, samples)
        for name, label in TRIM_FIGURES.items():
            lines.append(spread_row(corner_of(run_dir), label, [run[name] for run in runs], 3))
        missed = [index for index, run in enumerate(runs, 1)
                  if not (STEP_LOW <= run["step_min_pct"] and run["step_max_pct"] <= STEP_HIGH)]
        misses.append(f"{corner_of(run_dir)}: {len(missed)} of {samples}"
                      + (f" (samples {', '.join(map(str, missed))})" if missed else ""))
    lines += ["", "Samples with a step outside 3.125% +/- 0.5 LSB (a step down among them): "
              + "; ".join(misses) + "."]
    return "\n".join(lines)


def crossings(run_dirs, samples):
    """Mean, sigma and mean +/- 3 sigma of each figure at each crossing, with the worst
    sample, from the run.log of every sample."""
    if samples < 2:
        raise MismatchError("a spread needs at least 2 samples")
    lines = [
        f"Run: `signoff sim {CROSSINGS} dc --corner CORNER --samples {samples}` for each"
        " crossing, fixed seeds.",
        "",
        "| Crossing | Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Lowest | Highest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run_dir in run_dirs:
        runs = samples_of(run_dir, samples)
        for name, label in FIGURES.items():
            digits = 4 if name == "ratio" else 2
            lines.append(spread_row(corner_of(run_dir), label, [run[name] for run in runs], digits))
    return "\n".join(lines)


# BREAKDOWN

def switch_off(netlist_text, cell, keep):
    """The netlist with mm_ok=0 on every kit device of cell that keep does not match."""
    out = []
    for line in netlist_text.splitlines():
        body, comment = (line.split(" $ ", 1) + [None])[:2]
        words = body.split()
        device = next((word for word in words[1:] if word in KIT_DEVICES), None)
        if words and words[0].lower().startswith("x") and device:
            if not (keep and re.fullmatch(keep, words[0].lower())):
                body = body.rstrip() + " mm_ok=0"
            line = body if comment is None else f"{body} $ {comment}"
        out.append(line)
    return "\n".join(out) + "\n"


def device_names(netlist_text):
    names = []
    for line in netlist_text.splitlines():
        words = line.split(" $ ", 1)[0].split()
        if words and words[0].lower().startswith("x") and any(w in KIT_DEVICES for w in words[1:]):
            names.append(words[0].lower())
    return names


def check_groups(root):
    """Every kit device of the leaf cells is in exactly one group."""
    for path in sorted((root / "ip").glob("caurb_*.sp")):
        cell = path.stem
        for name in device_names(path.read_text()):
            owners = [group for group, cells in GROUPS.items()
                      if cell in cells and re.fullmatch(cells[cell], name)]
            if len(owners) != 1:
                raise MismatchError(f"{cell}.{name} is in {len(owners)} breakdown groups, 1 expected")


def scratch_copy(root, target, keep_cells=None):
    """A copy of the project, with mm_ok=0 outside keep_cells unless that is None."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(root, target, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    # the register's netlist, which every configuration lists, is built by the flow
    register = root / "build" / "trim" / "caurb_trim.sp"
    if not register.is_file():
        raise MismatchError(f"{register} is missing (make build/trim/caurb_trim.sp)")
    (target / "build" / "trim").mkdir(parents=True)
    shutil.copy(register, target / "build" / "trim" / register.name)
    if keep_cells is None:
        return
    for path in (target / "ip").glob("caurb_*.sp"):
        cell = path.stem
        path.write_text(switch_off(path.read_text(), cell, keep_cells.get(cell)))


def run_dc(project, out, corner, samples, cores):
    # scratch copies edit the schematic, so they are simulated as such
    command = ["signoff", "sim", CONFIG, "dc", "--corner", corner, "--samples", str(samples),
               "--schematic", "--out", str(out)]
    if cores:
        command += ["-j", str(cores)]
    # signoff sim exits 1 on a missed row too, so a run is judged by what it wrote:
    # it empties out first, and spread() insists on every sample of each row.
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    values = out / "spec" / "values.csv"
    if result.returncode not in (0, 1) or not values.is_file():
        raise MismatchError(f"signoff sim failed in {project}:\n{result.stdout}\n{result.stderr}")
    return values


def breakdown(out_dir, corner, samples, cores=None):
    out_dir = Path(out_dir).resolve()
    check_groups(ROOT)
    results = {}
    for group, cells in list(GROUPS.items()) + [("all devices", None)]:
        label = re.sub(r"\W+", "_", group)
        project = out_dir / label / "project"
        scratch_copy(ROOT, project, cells)
        values = run_dc(project, out_dir / label / "run", corner, samples, cores)
        results[group] = {row: spread(values, row, samples)[1] for row in ROWS}

    total = results["all devices"]
    lines = [
        f"Run: `python3 -m caurb.mismatch breakdown` at {corner} with {samples} samples a group:"
        " each group keeps its own mismatch and every other kit device gets mm_ok=0 in a scratch"
        " copy (schematic).",
        "",
        "| Mismatch kept in | Sigma track_hi (%) | Sigma track_lo (%) | Sigma ratio |"
        " Share of track_lo variance |",
        "|---|---|---|---|---|",
    ]
    for group, sigmas in results.items():
        share = 100 * (sigmas["track_lo"] / total["track_lo"]) ** 2
        lines.append(
            f"| {group} | {sigmas['track_hi']:.2f} | {sigmas['track_lo']:.2f} |"
            f" {sigmas['ratio_mismatch']:.4f} | {share:.0f}% |")
    rss = math.sqrt(sum(results[group]["track_lo"] ** 2 for group in GROUPS))
    lines += ["", f"The groups' root sum of squares for track_lo is {rss:.2f}%."]
    return "\n".join(lines)


# SENSITIVITY

def nominal(values_csv, row):
    path, records = rows_of(values_csv, row)
    if len(records) != 1:
        raise MismatchError(f"{path}: row {row} has {len(records)} values, 1 expected")
    try:
        value = float(records[0]["value"])
    except (TypeError, ValueError):
        raise MismatchError(f"{path}: row {row} is not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{path}: row {row} is NaN or inf")
    return value


def kit_mismatch():
    """The kit's lv NMOS mismatch parameters, read from its own library."""
    if not os.environ.get("PDK_ROOT"):
        raise MismatchError("PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    path = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"^\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise MismatchError(f"{path}: no sg13g2_lv_nmos_{name}_mm")
        values[name] = float(match.group(1))
    return values


def geometry(core_text, prefix):
    """Count, width (um) and length (um) of the instances xPREFIX<n> in caurb_core."""
    sizes = set()
    count = 0
    for line in core_text.splitlines():
        words = line.split(" $ ", 1)[0].split()
        if words and re.fullmatch(rf"x{prefix}\d+", words[0].lower()):
            width = re.search(r"\bw=([\d.]+)u\b", line)
            length = re.search(r"\bl=([\d.]+)u\b", line)
            if not (width and length):
                raise MismatchError(f"caurb_core: {words[0]} has no w or l in um")
            sizes.add((float(width.group(1)), float(length.group(1))))
            count += 1
    if count == 0 or len(sizes) != 1:
        raise MismatchError(f"caurb_core: x{prefix} instances are {count}, of {len(sizes)} sizes")
    width, length = sizes.pop()
    return count, width, length


def nudge(core_text, prefix, key, delta_um):
    def shift(match):
        return f"{key}={float(match.group(1)) + delta_um:.6g}u"
    out = []
    for line in core_text.splitlines():
        words = line.split()
        if words and re.fullmatch(rf"x{prefix}\d+", words[0].lower()):
            line = re.sub(rf"\b{key}=([\d.]+)u\b", shift, line, count=1)
        out.append(line)
    return "\n".join(out) + "\n"


def lift_gate(top_text, millivolts):
    """caurb.sp with the driver gate g held millivolts above the feed's output."""
    out = []
    found = 0
    for line in top_text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xfeed":
            if words.count("g") != 1:
                raise MismatchError("xfeed in ip/caurb.sp must name the port g once")
            words[words.index("g")] = "g_feed"
            line = " ".join(words) + f"\nvlift g g_feed {millivolts}m"
            found += 1
        out.append(line)
    if found != 1:
        raise MismatchError("ip/caurb.sp has no single xfeed instance")
    return "\n".join(out) + "\n"


def sensitivity(out_dir, corner, cores=None):
    out_dir = Path(out_dir).resolve()
    core_text = (ROOT / "ip" / "caurb_core.sp").read_text()
    top_text = (ROOT / "ip" / "caurb.sp").read_text()
    kit = kit_mismatch()
    dl_um, dw_um = kit["dl"] * 1e6, kit["dw"] * 1e6

    cases = {
        "base": {},
        "gate": {"caurb.sp": lift_gate(top_text, 1)},
        "replica_l": {"caurb_core.sp": nudge(core_text, "rep", "l", dl_um)},
        "replica_w": {"caurb_core.sp": nudge(core_text, "rep", "w", dw_um)},
        "driver_l": {"caurb_core.sp": nudge(core_text, "drv", "l", dl_um)},
        "driver_w": {"caurb_core.sp": nudge(core_text, "drv", "w", dw_um)},
    }
    figures = {}
    for name, edits in cases.items():
        project = out_dir / name / "project"
        scratch_copy(ROOT, project)
        for file, text in edits.items():
            (project / "ip" / file).write_text(text)
        values = run_dc(project, out_dir / name / "run", corner, 0, cores)
        figures[name] = {row: nominal(values, row)
                         for row in ("track_hi_nominal", "track_lo_nominal", "ratio")}

    def change(case, row):
        return figures[case][row] - figures["base"][row]

    replica = geometry(core_text, "rep")
    driver = geometry(core_text, "drv")
    sources = []
    for label, (count, width, length), prefix in (("replica", replica, "replica"),
                                                  ("driver", driver, "driver")):
        root_count = math.sqrt(count)
        area = width * length
        vt_mv = 1e3 * kit["delvto"] / math.sqrt(area) / root_count
        sources += [
            (f"{label} threshold", f"{vt_mv:.3f} mV (delvto over {count} instances)",
             {row: change("gate", row) * vt_mv for row in ("track_hi_nominal", "track_lo_nominal")}),
            (f"{label} length draw", f"{dl_um * 1e3:.0f} nm over {count} instances",
             {row: change(f"{prefix}_l", row) / root_count
              for row in ("track_hi_nominal", "track_lo_nominal")}),
            (f"{label} width draw", f"{dw_um * 1e3:.0f} nm over {count} instances",
             {row: change(f"{prefix}_w", row) / root_count
              for row in ("track_hi_nominal", "track_lo_nominal")}),
            (f"{label} mobility (factuo)",
             f"{100 * kit['factuo'] / math.sqrt(area) / root_count:.3f}% of current",
             {row: 100 * kit["factuo"] / math.sqrt(area) / root_count
              for row in ("track_hi_nominal", "track_lo_nominal")}),
        ]

    lines = [
        f"Run: `python3 -m caurb.mismatch sensitivity` at {corner}: one nominal dc run a case"
        " in a scratch copy (the driver gate lifted 1 mV, or the replica's or driver's l or w"
        " moved by the kit's one-sigma draw), times the kit's mismatch parameters read from"
        " its library (schematic). The mobility term takes the current as proportional to"
        " factuo, which holds in weak inversion.",
        "",
        f"Tracking moves by {change('gate', 'track_hi_nominal'):.2f}% (high range) and"
        f" {change('gate', 'track_lo_nominal'):.2f}% (low range) per mV at the driver gate.",
        "",
        "| Source | One sigma | Sigma track_hi (%) | Sigma track_lo (%) |",
        "|---|---|---|---|",
    ]
    for label, sigma, effect in sources:
        lines.append(f"| {label} | {sigma} | {abs(effect['track_hi_nominal']):.2f} |"
                     f" {abs(effect['track_lo_nominal']):.2f} |")
    rss = {row: math.sqrt(sum(effect[row] ** 2 for _, _, effect in sources))
           for row in ("track_hi_nominal", "track_lo_nominal")}
    lines.append(f"| root sum of squares | | {rss['track_hi_nominal']:.2f} |"
                 f" {rss['track_lo_nominal']:.2f} |")
    return "\n".join(lines)


# DOCUMENT

def splice(doc, name, target, text, command=None):
    """Replace the generated section `name` of doc with text."""
    path = Path(doc)
    command = command or f"python3 -m caurb.mismatch {name}"
    begin = BEGIN.format(name=name, target=target, command=command)
    end = END.format(name=name)
    try:
        content = path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read ({error.strerror})") from None
    if content.count(begin) != 1 or content.count(end) != 1:
        raise MismatchError(f"{path}: needs exactly one '{begin}' and one '{end}'")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) >= 4 and argv[0] == "table":
            samples = int(argv[1])
            splice(argv[2], "table", "mismatch", table(argv[3:], samples))
        elif len(argv) >= 4 and argv[0] == "crossings":
            samples = int(argv[1])
            splice(argv[2], "crossings", "crossings-mismatch", crossings(argv[3:], samples))
        elif len(argv) >= 4 and argv[0] == "trim":
            samples = int(argv[1])
            splice(argv[2], "trim", "trim-mismatch", trim(argv[3:], samples))
        elif len(argv) == 6 and argv[0] == "breakdown":
            _, doc, out_dir, corner, samples, cores = argv
            splice(doc, "breakdown", "breakdown", breakdown(out_dir, corner, int(samples), int(cores)))
        elif len(argv) == 5 and argv[0] == "sensitivity":
            _, doc, out_dir, corner, cores = argv
            splice(doc, "sensitivity", "breakdown", sensitivity(out_dir, corner, int(cores)))
        else:
            print("usage: python3 -m caurb.mismatch table SAMPLES DOC RUN_DIR...\n"
                  "       python3 -m caurb.mismatch crossings SAMPLES DOC RUN_DIR...\n"
                  "       python3 -m caurb.mismatch trim SAMPLES DOC RUN_DIR...\n"
                  "       python3 -m caurb.mismatch breakdown DOC OUT_DIR CORNER SAMPLES CORES\n"
                  "       python3 -m caurb.mismatch sensitivity DOC OUT_DIR CORNER CORES",
                  file=sys.stderr)
            return 2
    except (MismatchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
