"""Gate noise bench: the operating point on KLU, then .noise from it on the sparse solver."""

import re
import sys
from pathlib import Path

from .measure import MeasureError
from .spice import ROOT, children_cpu, deck, figures, given_file, read_raw, run, setting

TEMPLATE = ROOT / "benches" / "noise.sp"
NODE = re.compile(r"v\(([^()#\s]+)\)")


def op_deck(text):
    """The noise deck made into an operating point on KLU that writes every node voltage.
    KLU refuses .noise in this ngspice, while the sparse solver takes about twelve times
    longer a Newton iteration and over 1000 of them from a cold start."""
    head, found, _ = text.partition("\n.control")
    if not found:
        raise MeasureError("the noise deck has no .control section")
    return (f"{head}\n.options klu\n\n.control\nop\nset filetype=ascii\nwrite noise_op.raw\n"
            ".endc\n.end\n")


def nodesets(raw_path):
    """A .nodeset line for each circuit node of an operating point. The devices' own
    internal nodes (named with #) cannot be set from the netlist and are left out."""
    lines = []
    for name, value in read_raw(raw_path).items():
        match = NODE.fullmatch(name)
        if match:
            lines.append(f".nodeset v({match[1]})={value:.9g}")
    if not lines:
        raise MeasureError(f"{raw_path}: no node voltages")
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist):
    """Run the noise bench in folder and return its log. noise.raw holds each device's part."""
    folder = Path(folder)
    text = deck(TEMPLATE, header, netlist)
    run(folder, "noise_op", op_deck(text))

    # the operating point as nodesets, so that .noise finds it again in a few iterations
    head, _, control = text.partition("\n.control")
    return run(folder, "noise", f"{head}\n{nodesets(folder / 'noise_op.raw')}\n.control{control}")


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        log = simulate(folder, given_file("SIGNOFF_HEADER"), given_file("SIGNOFF_NETLIST"))
        found = figures(log, ["vn_1meg_nv"], "noise.log")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vn_1meg_nv = {found['vn_1meg_nv']:.6g}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
