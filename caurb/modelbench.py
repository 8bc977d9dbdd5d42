"""Model bench: the block runs that feed caurb.model at one corner, the model, and the whole
circuit's operating point to compare it with."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError, read_wrdata
from .montecarlo import SAMPLES, SEED
from .noise import simulate as simulate_noise
from .spice import (ROOT, children_cpu, deck, figures, given_file, read_raw, run, setting,
                    spice_number)

BENCHES = ROOT / "benches"

# pairs a run of the pair deck; 400 pairs give each sigma within about 3.5%
PAIRS = 400
RANGES = ("hi", "lo")
# replica pieces, wide devices, mirror cells, R1a, R_s, trim cells, trim mirror NMOS
PAIR_KINDS = ("p", "u", "c", "r", "s", "t", "n")
# operating points of the pair deck: both ranges at code 8, and trim codes 0 and 15 of the high range
TRIM_CODES = ("c0", "c15")
BIAS_CODES = (0, model.TRIM_RESET, model.TRIM_LAST)
PAIR_BIASES = RANGES + TRIM_CODES
UNIT_WIDTH = 40e-6  # benches/unit.sp: one driver unit, 5 fingers of 8 um
REF_CELL_DROP = 0.25  # benches/ref.sp: the mirror cell's drain, 0.25 V under the supply


# APPLICATION AND NETLIST

def deck_param(path, name):
    match = re.search(rf"^\.param {name}=(\S+)$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no '.param {name}=...'")
    return float(match[1])


def application(vdd):
    """The PA supply and choke of the dc bench and the specified load."""
    return {"vdd": vdd, "v_pa": vdd + deck_param(BENCHES / "dc.sp", "dvpa"),
            "r_choke": deck_param(BENCHES / "load.sp", "rchoke")}


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name}\b(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.I)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return match[1]


def joined(text):
    return re.sub(r"\n\+", " ", text)


def core_devices(netlist_text):
    """NMOS of caurb_core on the replica source sr and on the driver source s, as
    (instances, total width in m, width per instance in m, length in m)."""
    body = joined(subcircuit(netlist_text, "caurb_core"))
    groups = {"sr": [], "s": []}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(("x", "m")):
            continue
        if "sg13_lv_nmos" not in [word.lower() for word in words]:
            continue
        drain, _, source = [word.lower() for word in words[1:4]]
        params = dict(re.findall(r"(\w+)=([^\s]+)", line.lower()))
        for port in groups:
            if port in (drain, source) and "vdd" not in (drain, source):
                groups[port].append((spice_number(params["w"]), spice_number(params["l"])))
                break
    result = {}
    for port, devices in groups.items():
        if not devices:
            raise MeasureError(f"caurb_core: no NMOS on {port}")
        lengths = {round(length, 12) for _, length in devices}
        if len(lengths) != 1:
            raise MeasureError(f"caurb_core: the devices on {port} have {len(lengths)} lengths")
        total = sum(width for width, _ in devices)
        result[port] = {"instances": len(devices), "width": total,
                        "instance_width": total / len(devices), "length": lengths.pop()}
    return result


# BLOCK RUNS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def bench(self, name, template, names, params=None):
        text = deck(BENCHES / template, self.header, self.netlist, params)
        return figures(run(self.folder, name, text), names, f"{name}.log")

    def reference(self):
        names = ["iref_ua", "icell_ua", "vref_drop_mv", "rref_ohm", "cell_gdsid", "vsg_cell_mv",
                 "run_pct"]
        out = self.bench("ref", "ref.sp", names)
        if abs(out["run_pct"] - 100) > 1:
            raise MeasureError(f"the reference block did not start ({out['run_pct']:.1f}%)")
        return {"i_ref": out["iref_ua"] * 1e-6, "i_cell": out["icell_ua"] * 1e-6,
                "divider_drop": out["vref_drop_mv"] * 1e-3, "cell_drop": REF_CELL_DROP,
                "r_ref": out["rref_ohm"], "cell_gds_id": out["cell_gdsid"],
                "v_sg_cell": out["vsg_cell_mv"] * 1e-3}

    def ota(self):
        names = [f"{kind}_{rng}_mv" for kind in ("os", "switch") for rng in RANGES]
        out = self.bench("ota", "ota.sp", names)
        return {rng: {"offset": out[f"os_{rng}_mv"] * 1e-3,
                      "switch_drop": out[f"switch_{rng}_mv"] * 1e-3} for rng in RANGES}

    def unit(self, rng, i_unit, v_drop, v_drive_drop, label=None):
        names = ["vgs_hi_mv", "gmid_hi", "gdsid_hi", "dsup_hi_pct"]
        label = label or f"unit_{rng}"
        out = self.bench(label, "unit.sp", names,
                         {"iunit_hi": i_unit, "iunit_lo": i_unit / 4, "vdrop": v_drop,
                          "vdrive": v_drive_drop})
        step = v_drop - v_drive_drop
        return {"v_gs": out["vgs_hi_mv"] * 1e-3, "gm_id": out["gmid_hi"],
                "gds_id": out["gdsid_hi"], "g_secant": out["dsup_hi_pct"] / 100 / step}

    def feed(self, rng, v_rd, v_gr):
        label = f"feed_{rng}"
        text = deck(BENCHES / "feed.sp", self.header, self.netlist,
                    {"vrd_level": v_rd, "vgr_level": v_gr})
        run(self.folder, label, text)
        data = read_wrdata(self.folder / f"feed_{rng}.dat")
        drains = data[list(data)[0]]
        offsets = data["vgoff"]
        if np.any(np.diff(drains) <= 0):
            raise MeasureError(f"feed_{rng}.dat: the drain sweep is not rising")
        return drains, offsets

    def scale(self, i_ref):
        """The trim stage alone with its diode at the reference current."""
        names = ["gain0", "gain8", "gain15", "vnd8_v", "vne8_v"]
        out = self.bench("scale", "scale.sp", names, {"iref": i_ref})
        return {"gain0": out["gain0"], "gain8": out["gain8"], "gain15": out["gain15"],
                "v_nd": out["vnd8_v"], "v_ne": out["vne8_v"]}

    def trim_bias(self, i_ref):
        """nd, ne, the source-gate voltage on vp2 and the range unit's gain at codes 0, 8 and 15."""
        names = [f"{name}{code}" for code in BIAS_CODES
                 for name in ("vnd", "vne", "vsg", "gain")]
        out = self.bench("trim_bias", "trim_bias.sp", names, {"iref": i_ref})
        return {code: {name: out[f"{name}{code}"] for name in ("vnd", "vne", "vsg", "gain")}
                for code in BIAS_CODES}

    def pairs(self, params):
        """Currents of every pair kind at every bias of PAIR_BIASES. Each kind runs in a deck of
        its own, with a seed of its own: one deck of every kind at the slow corner fell back to
        a transient operating point after gmin and source stepping failed, which each kind
        alone never did."""
        template = (BENCHES / "pair.sp").read_text()
        begin, end = "* PAIRS\n", "* END PAIRS\n"
        if template.count(begin) != 1 or template.count(end) != 1:
            raise MeasureError("benches/pair.sp needs one '* PAIRS' and one '* END PAIRS' line")
        head, rest = template.split(begin)
        block, tail = rest.split(end)
        header = self.header.read_text()

        currents = {bias: {} for bias in PAIR_BIASES}
        for number, kind in enumerate(PAIR_KINDS, start=1):
            lines = [line for line in block.splitlines()
                     if re.match(rf"^[vx]{kind}[ab]@ ", line)]
            if len(lines) != 4:
                raise MeasureError(f"benches/pair.sp: pair kind {kind} has {len(lines)} of 4 lines")
            repeated = "".join("\n".join(lines).replace("@", f"_{n}") + "\n" for n in range(PAIRS))
            label = f"pair_{kind}"
            scratch = self.folder / f"{label}_template.sp"
            scratch.write_text(head + begin + repeated + end + tail.replace("pair_", f"{label}_"))
            mismatch_header = self.folder / f"{label}_header.spice"
            mismatch_header.write_text(mismatch_sections(header, number))
            run(self.folder, label, deck(scratch, mismatch_header, self.netlist, params))
            for bias in PAIR_BIASES:
                currents[bias].update(read_raw(self.folder / f"{label}_{bias}.raw"))
        return currents

    def noise(self):
        figures(simulate_noise(self.folder, self.header, self.netlist), ["vn_1meg_nv"], "noise.log")
        try:
            cells = Path(self.netlist).read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"{self.netlist}: cannot read ({error.strerror})") from None
        return noise_groups(read_raw(self.folder / "noise.raw"), feed_resistors(cells))

    def circuit(self):
        names = ["idrv_hi_ma", "idrv_lo_ma", "track_hi_pct", "track_lo_pct", "ratio"]
        return self.bench("dc", "dc.sp", names)

    def trim_circuit(self):
        names = ["idrv_hi_c0_ma", "idrv_hi_c8_ma", "idrv_hi_c15_ma", "scale0_pct", "scale15_pct"]
        return self.bench("trim_dc", "trim_dc.sp", names)


def mismatch_sections(header_text, seed_offset):
    """The header with the kit's MOS and resistor libraries in their mismatch sections, and
    its seed moved by seed_offset."""
    out, switched = [], 0
    for line in header_text.splitlines():
        match = re.match(r"^(\.lib\s+\S*corner(MOSlv|RES)\.lib\s+)(\w+)\s*$", line, re.I)
        if match and not match[3].endswith("_mismatch"):
            line = f"{match[1]}{match[3]}_mismatch"
            switched += 1
        out.append(line)
    if switched != 2:
        raise MeasureError(f"the header has {switched} of the 2 libraries to switch to mismatch")
    text = "\n".join(out) + "\n"
    seeds = re.findall(r"\bseed=(\d+)", text)
    if len(seeds) != 1:
        raise MeasureError(f"the header sets the seed {len(seeds)} times, once expected")
    return re.sub(r"\bseed=\d+", f"seed={int(seeds[0]) + seed_offset}", text)


# NOISE GROUPS

# the first group whose pattern matches a device's path takes its contribution; feed_r
# takes the feed's R1a, R1b and R2, whatever their names (feed_resistors)
NOISE_GROUPS = {
    "feed_r": None,
    "offset": r"xdut\.xfeed\.",
    "core": r"xdut\.xcore\.",
    "ref": r"xdut\.xref\.",
    "ota": r"xdut\.xota\.",
    "switch": r"xdut\.xsw\.",
    "scale": r"xdut\.xscale\.",
    "trim": r"xdut\.xtrim\.",
    "load": r"",
}
FEED_R_ENDS = ({"vgr", "vt"}, {"vt", "vf"}, {"vf", "g"})


def feed_resistors(cells_text):
    """Instance names of R1a, R1b and R2 in the cells' caurb_feed, found by their ends, since
    an extracted netlist renumbers its devices but keeps the nets' names."""
    body = re.search(r"^\.subckt\s+caurb_feed\b(.*?)^\.ends", cells_text, re.S | re.M | re.I)
    if not body:
        raise MeasureError("the cells hold no subcircuit caurb_feed")
    found = []
    for line in body[1].splitlines():
        tokens = line.lower().split()
        if len(tokens) > 4 and tokens[0].startswith("x") and "rppd" in tokens[3:5] \
                and set(tokens[1:3]) in FEED_R_ENDS:
            found.append(tokens[0])
    if len(found) != len(FEED_R_ENDS):
        raise MeasureError(f"caurb_feed has {len(found)} resistors between vgr, vt, vf and g, 3 expected")
    return found


def device_totals(vectors):
    """Each device's total contribution: the onoise_ vectors that no other one extends by '_'."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parts = name.split("_")
        if not any("_".join(parts[:k]) in names for k in range(2, len(parts))):
            totals[name] = vectors[name]
    return totals


def noise_groups(vectors, feed_r):
    if "onoise_spectrum" not in vectors:
        raise MeasureError("the noise run has no onoise_spectrum")
    patterns = dict(NOISE_GROUPS,
                    feed_r=r"xdut\.xfeed\.(%s)\." % "|".join(re.escape(name) for name in feed_r))
    groups = {name: 0.0 for name in patterns}
    totals = device_totals(vectors)
    if not totals:
        raise MeasureError("the noise run has no device contributions")
    for name, value in totals.items():
        group = next(group for group, pattern in patterns.items() if re.search(pattern, name))
        groups[group] += value ** 2
    if groups["feed_r"] == 0:
        raise MeasureError("no noise contribution of the feed's R1a, R1b and R2: "
                           + ", ".join(feed_r))
    groups = {name: math.sqrt(power) for name, power in groups.items()}
    return groups, vectors["onoise_spectrum"]


# PAIR STATISTICS

def pair_differences(currents, prefix):
    """Relative differences (I_a - I_b) / mean of the pairs named {prefix}a_N and {prefix}b_N."""
    out = []
    for n in range(PAIRS):
        a = currents.get(f"i(v{prefix}a_{n})")
        b = currents.get(f"i(v{prefix}b_{n})")
        if a is None or b is None:
            raise MeasureError(f"the pair run has no current for pair {prefix}{n}")
        out.append((a - b) / ((a + b) / 2))
    values = np.array(out)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"the pair run gave NaN or inf for {prefix}")
    return values


def pair_statistics(currents):
    """Per-device variances and the hi-lo covariance of each pair kind (half the pairs'), and
    the covariance of each device's moves from code 8 to codes 0 and 15 of the high range."""
    stats = {}
    for kind in PAIR_KINDS:
        hi = pair_differences(currents["hi"], kind)
        lo = pair_differences(currents["lo"], kind)
        moves = np.array([pair_differences(currents[code], kind) - hi for code in TRIM_CODES])
        stats[kind] = {"var_hi": float(np.var(hi)) / 2, "var_lo": float(np.var(lo)) / 2,
                       "cov": float(np.mean((hi - hi.mean()) * (lo - lo.mean()))) / 2,
                       "moves": np.cov(moves, bias=True) / 2}
    return stats


# THE MODEL AT ONE CORNER

PIECE = (16e-6, 0.26e-6)  # benches/pair.sp, replica piece
WIDE = (320e-6, 0.26e-6)  # benches/pair.sp, wide device
AREA_UM2 = lambda size: size[0] * size[1] * 1e12
OTA_PAIR_SIDE_UM2 = 16.0  # caurb_core: two halves of 8 um by 1 um a side
TRIM_CELL = (4.2e-6, 2e-6)  # benches/pair.sp, trim cell
TRIM_NMOS = (20e-6, 4e-6)  # benches/pair.sp, trim mirror NMOS
MIRROR_CELL = (160e-6, 1e-6)  # benches/pair.sp and caurb_core, one of a range unit's two cells
TRIM_DIODE = (80e-6, 1e-6)  # caurb_scale, xpd
RANGE_CELLS = {"hi": 8}  # mirror cells on the replica


def spread_of(stats, devices, units):
    """Sigma of every mismatch source of caurb.model.montecarlo."""
    area_piece, area_wide = AREA_UM2(PIECE), AREA_UM2(WIDE)
    coefficients = {}
    for rng in RANGES:
        coefficients[rng] = model.pelgrom(stats["p"][f"var_{rng}"], stats["u"][f"var_{rng}"],
                                          area_piece, area_wide)
    # the sign of each lo coefficient against hi from the covariances
    cross = model.pelgrom(stats["p"]["cov"], stats["u"]["cov"], area_piece, area_wide)

    spread, report = {}, {}
    for rng in RANGES:
        a2, b2 = coefficients[rng]
        if a2 <= 0:
            raise MeasureError(f"the pair runs give no area-law mismatch in the {rng} range")
        b2 = max(b2, 0.0)
        sign_a = 1 if rng == "hi" else math.copysign(1, cross[0])
        sign_b = 1 if rng == "hi" else math.copysign(1, cross[1])
        for role, port in (("replica", "sr"), ("driver", "s")):
            group = devices[port]
            area = group["instance_width"] * group["length"] * 1e12
            n = group["instances"]
            spread[f"{role}_vt_{rng}"] = sign_a * model.area_sigma(a2, area, n)
            spread[f"{role}_l_{rng}"] = sign_b * model.instance_sigma(b2, n)
        report[f"a_{rng}_pct_um"] = 100 * math.sqrt(a2)
        report[f"b_{rng}_pct"] = 100 * math.sqrt(b2)
        report[f"avt_{rng}_mv_um"] = 1e3 * model.threshold_coefficient(a2, units[rng]["gm_id"])

    a_vt = model.threshold_coefficient(coefficients["lo"][0], units["lo"]["gm_id"])
    spread["ota_offset"] = model.offset_sigma(a_vt, OTA_PAIR_SIDE_UM2)
    spread["cell"] = math.sqrt(stats["c"]["var_hi"])
    spread["r1a"] = math.sqrt(stats["r"]["var_hi"])
    spread["rs"] = math.sqrt(stats["s"]["var_hi"])
    return spread, report


def trim_spread(stats):
    """Sigma of one trim cell and of one mirror NMOS, with the Pelgrom coefficient of each.
    Each kind is run at one size only, so the per-instance part stays inside a."""
    spread = {"cell": math.sqrt(stats["t"]["var_hi"]), "nmos": math.sqrt(stats["n"]["var_hi"])}
    report = {"sigma_trim_cell_pct": 100 * spread["cell"],
              "a_trim_cell_pct_um": 100 * spread["cell"] * math.sqrt(AREA_UM2(TRIM_CELL)),
              "sigma_trim_nmos_pct": 100 * spread["nmos"],
              "a_trim_nmos_pct_um": 100 * spread["nmos"] * math.sqrt(AREA_UM2(TRIM_NMOS)),
              "sigma_trim_mirror_pct": 100 * math.sqrt(2) * spread["nmos"]}
    return spread, report


def trim_moves(stats, devices):
    """Covariance of the moves from code 8 to codes 0 and 15 of each group of devices whose
    error follows the code, each a sum over its devices' own draws:
    - mirror: xnm against xnd, at nd of the code
    - units: the high range's mirror cells against xpd on vp2, xpd by area law from a cell
    - core: the driver against the replica at the replica's gate voltage of the code, by the
      Pelgrom split of the replica piece and the wide device
    The trim cells' own moves with nd are printed and left out of the total."""
    moves = {"mirror": 2 * stats["n"]["moves"]}

    cell = stats["c"]["moves"]
    moves["units"] = cell / RANGE_CELLS["hi"] + cell * AREA_UM2(MIRROR_CELL) / AREA_UM2(TRIM_DIODE)

    a2, b2 = model.pelgrom(stats["p"]["moves"], stats["u"]["moves"], AREA_UM2(PIECE), AREA_UM2(WIDE))
    moves["core"] = sum(model.group_variance(a2, b2, group["instance_width"] * group["length"] * 1e12,
                                             group["instances"])
                        for group in (devices["sr"], devices["s"]))
    total = sum(moves.values())
    if not np.all(np.diag(total) > 0):
        raise MeasureError("the pair runs give no moves with the trim code")

    # every cell in nd moves on its own, 24 of them at code 0 and 39 at code 15
    trim_cell = stats["t"]["moves"]
    moves["cells"] = np.diag([trim_cell[0, 0] / model.trim_cells(0),
                              trim_cell[1, 1] / model.trim_cells(model.TRIM_LAST)])

    report = {}
    for name, covariance in dict(moves, total=total).items():
        model.covariance_root(covariance)
        for index, code in enumerate(TRIM_CODES):
            report[f"move_{name}_{code}_pct"] = 100 * math.sqrt(covariance[index, index])
    report["move_correlation"] = total[0, 1] / math.sqrt(total[0, 0] * total[1, 1])
    return total, report


def trim(runner, scale, i_reset, pairs, devices):
    """The trim stage at codes 0 and 15: the model, its Monte Carlo and the transistors."""
    spread, report = trim_spread(pairs)
    moves, moves_report = trim_moves(pairs, devices)
    report.update(moves_report)
    spread["moves"] = moves.tolist()
    result = model.trim_montecarlo(spread["cell"], spread["nmos"], SAMPLES, SEED, moves)
    return {"model_c0": model.code_prediction(i_reset, scale["gain0"], scale["gain8"]),
            "model_c15": model.code_prediction(i_reset, scale["gain15"], scale["gain8"]),
            "circuit": runner.trim_circuit(), "spread": spread, "report": report,
            "montecarlo": model.trim_summary(result)}


def corner(runner, vdd):
    load = application(vdd)
    ref = runner.reference()
    scale = runner.scale(ref["i_ref"])
    ref["gain8"] = scale["gain8"]
    ota = runner.ota()
    devices = core_devices(runner.netlist.read_text())
    ratio = devices["s"]["width"] / devices["sr"]["width"]
    units_per_replica = devices["sr"]["width"] / UNIT_WIDTH

    # The unit runs first at the drain that 50 replicas alone would give, then again at the
    # drain that the model solved for with the first run's figures.
    units, curves, nominal, unit_currents = {}, {}, {}, {}
    for rng, cells in (("hi", RANGE_CELLS["hi"]), ("lo", 2)):
        guess = model.Range(cells, 0.0, 0.0, (np.array([0.0, 10.0]), np.array([0.0, 0.0])))
        first = model.solve(ref, ota[rng], load, ratio, ref["cell_gds_id"], guess)
        v_drop = vdd - first["v_rd"]
        i_unit = first["i_rep"] / units_per_replica
        for _ in range(2):
            unit = runner.unit(rng, i_unit, v_drop, vdd - first["v_d"])
            if rng not in curves:
                curves[rng] = runner.feed(rng, first["v_rd"], unit["v_gs"])
            point = model.Range(cells, unit["gm_id"], unit["g_secant"], curves[rng])
            first = model.solve(ref, ota[rng], load, ratio, ref["cell_gds_id"], point)
        units[rng], nominal[rng], unit_currents[rng] = unit, first, i_unit

    # The replica's gate and the trim stage's nodes at codes 0 and 15, for the pair runs.
    # Each unit run carries the high range's unit current times the gain of its code.
    bias = runner.trim_bias(ref["i_ref"])
    v_drop = vdd - nominal["hi"]["v_rd"]
    params = {"vg_hi": units["hi"]["v_gs"], "vg_lo": units["lo"]["v_gs"], "vdrop": v_drop,
              "vsg_cell": ref["v_sg_cell"], "vnd": scale["v_nd"], "vne": scale["v_ne"]}
    code_units = {}
    for code, name in zip((0, model.TRIM_LAST), TRIM_CODES):
        share = bias[code]["gain"] / bias[model.TRIM_RESET]["gain"]
        unit = runner.unit("hi", unit_currents["hi"] * share, v_drop, vdd - nominal["hi"]["v_d"],
                           f"unit_hi_{name}")
        code_units[name] = unit
        params.update({f"vg_{name}": unit["v_gs"], f"vnd_{name}": bias[code]["vnd"],
                       f"vne_{name}": bias[code]["vne"],
                       f"vsgu_{name}": ref["v_sg_cell"] + bias[code]["vsg"]
                       - bias[model.TRIM_RESET]["vsg"]})

    circuit = runner.circuit()
    pairs = pair_statistics(runner.pairs(params))
    spread, report = spread_of(pairs, devices, units)
    trimmed = dict(trim(runner, scale, nominal["hi"]["i_drv"], pairs, devices), scale=scale,
                   bias=bias, units=code_units)
    noise = runner.noise()
    return (load, ref, ota, devices, ratio, units, curves, nominal, circuit, spread, report,
            noise, trimmed)


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header = given_file("SIGNOFF_HEADER")
        netlist = given_file("SIGNOFF_NETLIST")
        vdd = float(setting("SIGNOFF_VDD"))
        runner = Runner(folder, header, netlist)
        (load, ref, ota, devices, ratio, units, curves, nominal, circuit, spread,
         report, noise, trimmed) = corner(runner, vdd)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    printed = {}
    for rng in RANGES:
        model_ma = nominal[rng]["i_drv"] * 1e3
        printed[f"model_{rng}_ma"] = model_ma
        printed[f"idrv_{rng}_ma"] = circuit[f"idrv_{rng}_ma"]
        printed[f"err_{rng}_pct"] = 100 * (model_ma / circuit[f"idrv_{rng}_ma"] - 1)
        printed[f"model_track_{rng}_pct"] = nominal[rng]["tracking_pct"]
        printed[f"track_{rng}_pct"] = circuit[f"track_{rng}_pct"]
        printed[f"e_d_{rng}_pct"] = 100 * nominal[rng]["e_d"]
        printed[f"e_g_{rng}_pct"] = 100 * nominal[rng]["e_g"]
        printed[f"v_off_{rng}_mv"] = 1e3 * nominal[rng]["v_off"]
        printed[f"os_{rng}_mv"] = 1e3 * ota[rng]["offset"]
        printed[f"gmid_{rng}"] = units[rng]["gm_id"]
    printed["model_ratio"] = nominal["lo"]["i_drv"] / nominal["hi"]["i_drv"]
    printed["ratio"] = circuit["ratio"]
    printed.update(report)

    # TRIM
    printed["gain8"] = trimmed["scale"]["gain8"]
    printed["idrv_c8_ma"] = trimmed["circuit"]["idrv_hi_c8_ma"]
    for code in ("c0", "c15"):
        model_ma = trimmed[f"model_{code}"] * 1e3
        circuit_ma = trimmed["circuit"][f"idrv_hi_{code}_ma"]
        printed[f"model_{code}_ma"] = model_ma
        printed[f"idrv_{code}_ma"] = circuit_ma
        printed[f"err_{code}_pct"] = 100 * (model_ma / circuit_ma - 1)
    for code in TRIM_CODES:
        printed[f"gmid_hi_{code}"] = trimmed["units"][code]["gm_id"]
    printed.update({f"mc_{name}": value for name, value in trimmed["montecarlo"].items()})
    printed.update(trimmed["report"])

    groups, spectrum = noise
    for name, value in groups.items():
        printed[f"vn_{name}_nv"] = 1e9 * value
    printed["vn_model_nv"] = 1e9 * model.total_noise(groups.values())
    printed["vn_1meg_nv"] = 1e9 * spectrum
    printed["cpu_s"] = children_cpu()
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    inputs = {"vdd": vdd, "load": load, "ref": ref, "ota": ota, "devices": devices,
              "ratio": ratio, "units": units, "spread": spread, "report": report,
              "nominal": nominal, "circuit": circuit, "trim": trimmed,
              "noise": {name: float(value) for name, value in noise[0].items()},
              "curves": {rng: [list(map(float, c)) for c in curves[rng]] for rng in RANGES}}
    (folder / "model.json").write_text(json.dumps(inputs, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
