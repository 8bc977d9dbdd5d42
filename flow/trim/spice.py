#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "build/trim/flow/results/ihp-sg13g2/trim/base"
WORK = ROOT / "build/trim/spice"
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PORTS = (["vdd", "vss"] + [f"t{bit}" for bit in range(4)] + ["ld", "rst_n"]
         + [f"out{bit}" for bit in range(15)])
RENAMES = {"VDD": "vdd", "VSS": "vss"}


def fail(message):
    print(f"spice: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{Path(command[0]).name} stopped with code {result.returncode} "
             f"(see {log.relative_to(ROOT)})")


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on PATH")
    return path


def net_name(name):
    """One name for a bit in both netlists: t[2], t.2 and yosys's t_2_ become t2."""
    name = name.strip().lstrip("\\").strip()
    name = re.sub(r"^(\w+)(?:\[|\.)(\d+)\]?$", r"\1\2", name)
    name = re.sub(r"^([A-Za-z]\w*?)_(\d+)_$", r"\1\2", name)
    return RENAMES.get(name, name)


# KIT CELLS
def kit_cells():
    cells = {}
    text = KIT_SPICE.read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text,
                             re.MULTILINE | re.IGNORECASE | re.DOTALL):
        body = [line for line in match.group(3).splitlines()
                if line.strip() and not line.lstrip().startswith("*")]
        cells[match.group(1)] = {"ports": match.group(2).split(), "devices": len(body),
                                 "text": match.group(0)}
    if not cells:
        fail(f"no subcircuits in {KIT_SPICE}")
    return cells


# FINAL NETLIST
def verilog_instances(path):
    text = path.read_text()
    instances = []
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", text,
                             re.MULTILINE | re.DOTALL):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", match.group(3)))
        instances.append((match.group(1), match.group(2), pins))
    if not instances:
        fail(f"no standard cells in {path.relative_to(ROOT)}")
    return instances


def check_order(lines, instances, cells, kept):
    """Every instance's positional nets must be its named connections in the kit's port order."""
    written = Counter()
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            cell, nets = fields[-1], fields[1:-1]
            if cell not in cells:
                fail(f"{fields[0]} is a {cell}, which the kit has no subcircuit for")
            if len(nets) != len(cells[cell]["ports"]):
                fail(f"{fields[0]} has {len(nets)} nets, and {cell} has "
                     f"{len(cells[cell]['ports'])} ports")
            written[(cell, tuple("nc" if net.startswith("_NC") else net for net in nets))] += 1
    expected = Counter()
    for cell, _, pins in instances:
        if cell in kept:
            nets = [net_name(pins.get(port, "")) or "nc" for port in cells[cell]["ports"]]
            expected[(cell, tuple(nets))] += 1
    if written != expected:
        for key in sorted((written - expected) + (expected - written))[:10]:
            print(f"spice: {key[0]} connected as {' '.join(key[1])} in only one netlist",
                  file=sys.stderr)
        fail("the instances' port order differs from the kit's subcircuits")
    return sum(written.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("--cells", action="store_true",
                        help="append the kit's subcircuits of the cells used")
    arguments = parser.parse_args()

    database = RESULTS / "6_final.odb"
    for path in (database, KIT_SPICE):
        if not path.is_file():
            fail(f"{path} is missing")
    cells = kit_cells()
    WORK.mkdir(parents=True, exist_ok=True)

    # every placed instance, fillers and physical cells too
    verilog = WORK / "caurb_trim_final.v"
    script = WORK / "write_verilog.tcl"
    script.write_text(f"read_db {database}\nwrite_verilog -include_pwr_gnd {verilog}\n")
    run([tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        WORK / "write_verilog.log")
    instances = verilog_instances(verilog)
    used = Counter(cell for cell, _, _ in instances)
    unknown = sorted(cell for cell in used if cell not in cells)
    if unknown:
        fail(f"the kit has no subcircuit for {', '.join(unknown)}")
    empty = sorted(cell for cell in used if cells[cell]["devices"] == 0)
    kept = sorted(cell for cell in used if cells[cell]["devices"] > 0)

    # yosys writes the instances, by the kit's port order
    stubs = WORK / "stdcell_ports.v"
    stubs.write_text("".join(
        f"(* blackbox *)\nmodule {name} ({', '.join(cell['ports'])});\n"
        f"  inout {', '.join(cell['ports'])};\nendmodule\n"
        for name, cell in cells.items()))
    written = WORK / "yosys.sp"
    commands = [f"read_verilog -lib {stubs}", f"read_verilog {verilog}"]
    commands += [f"delete t:{cell}" for cell in empty]
    commands += [f"write_spice {written}"]
    run([tool("yosys"), "-q", "-p", "; ".join(commands)], WORK / "yosys.log")

    lines = []
    header = None
    for line in written.read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].upper() == ".SUBCKT":
            header = [net_name(port) for port in fields[2:]]
            continue
        if fields[0].upper() == ".ENDS":
            continue
        if not fields[0].startswith("X"):
            fail(f"cannot read '{line}' in {written.relative_to(ROOT)}")
        lines.append(" ".join([fields[0]] + [net_name(net) for net in fields[1:-1]] + [fields[-1]]))
    if header is None or sorted(header) != sorted(PORTS):
        fail(f"caurb_trim's ports are {header}, not {PORTS}")
    count = check_order(lines, instances, cells, kept)

    text = [f"* Generated by flow/trim/spice.py with yosys write_spice from {database.relative_to(ROOT)}",
            f"* {count} instances; left out as they hold no devices: "
            f"{', '.join(f'{used[cell]} {cell}' for cell in empty) or 'none'}",
            f".subckt caurb_trim {' '.join(PORTS)}"] + lines + [".ends caurb_trim"]
    if arguments.cells:
        text += ["", f"* kit subcircuits, from {KIT_SPICE}"] + [cells[cell]["text"] for cell in kept]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(text) + "\n")
    print(f"spice: {count} instances of {len(kept)} cells written to {arguments.out}")


if __name__ == "__main__":
    main()
