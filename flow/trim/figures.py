#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from spice import kit_cells

ROOT = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "build/trim/flow/results/ihp-sg13g2/trim/base"
LOGS = ROOT / "build/trim/flow/logs/ihp-sg13g2/trim/base"
REPORTS = ROOT / "build/trim/flow/reports/ihp-sg13g2/trim/base"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e-?[0-9]+)?)$")


def fail(message):
    print(f"figures: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing (make trim-flow)")
    return path


def route_violations():
    log = need(LOGS / "5_2_route.log").read_text()
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        fail("the detailed router's log has no violation count")
    listed = sum(1 for line in need(REPORTS / "5_route_drc.rpt").read_text().splitlines()
                 if line.startswith("violation type"))
    if listed != int(counts[-1]):
        fail(f"the router counted {counts[-1]} violations but its report lists {listed}")
    return int(counts[-1])


def corner_figures(corner):
    openroad = shutil.which("openroad")
    if openroad is None:
        fail("openroad is not on PATH")
    environment = dict(os.environ,
                       FIGURES_ODB=str(need(RESULTS / "6_final.odb")),
                       FIGURES_SDC=str(need(RESULTS / "6_final.sdc")),
                       FIGURES_SPEF=str(need(RESULTS / "6_final.spef")),
                       FIGURES_LIB=str(need(LIBERTY / CORNERS[corner])))
    script = Path(__file__).with_name("figures.tcl")
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                         env=environment, capture_output=True, text=True, timeout=600)
    log = ROOT / f"build/trim/figures_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"openroad stopped with code {run.returncode} at {corner} (see {log.relative_to(ROOT)})")
    figures = {"masters": Counter()}
    for line in run.stdout.splitlines():
        if line.startswith("master "):
            _, master, count = line.split()
            figures["masters"][master] = int(count)
        elif " = " in line and not line.startswith("["):
            match = FIGURE.match(line.strip())
            if match is None:
                fail(f"cannot read '{line.strip()}' at {corner}")
            figures[match.group(1)] = float(match.group(2))
    for name in ("setup_slack_ns", "hold_slack_ns", "cell_count", "die_width_um", "die_height_um"):
        if name not in figures:
            fail(f"no {name} at {corner} (see {log.relative_to(ROOT)})")
    if abs(figures["setup_slack_ns"]) > 1e3 or abs(figures["hold_slack_ns"]) > 1e3:
        fail(f"no constrained path at {corner}")
    return figures


def check_netlist(netlist, masters):
    """The netlist must hold the database's cells, less those without devices."""
    if not netlist.is_file():
        fail(f"{netlist} is missing")
    instances = Counter()
    inside = False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "caurb_trim"]:
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            break
        elif inside and fields and fields[0][0] in "xX":
            instances[fields[-1]] += 1
    cells = kit_cells()
    placed = Counter({master: count for master, count in masters.items()
                      if master not in cells or cells[master]["devices"] > 0})
    if instances != placed:
        fail(f"{netlist} does not hold the cells of 6_final.odb (make build/trim/caurb_trim.sp)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path,
                        help="fail unless this SPICE netlist holds the final database's cells")
    arguments = parser.parse_args()

    need(RESULTS / "6_final.gds")
    lines = [f"route_violations = {route_violations()}"]
    for corner in CORNERS:
        figures = corner_figures(corner)
        lines.append(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    if arguments.netlist:
        check_netlist(arguments.netlist, figures["masters"])
    width, height = figures["die_width_um"], figures["die_height_um"]
    lines += [f"cell_count = {int(figures['cell_count'])}",
              f"filler_count = {int(figures['filler_count'])}",
              f"die_width_um = {width:.3f}",
              f"die_height_um = {height:.3f}",
              f"die_area_um2 = {width * height:.1f}"]
    print("\n".join(lines))

if __name__ == "__main__":
    main()
