"""Rectification bench: both ranges simulated side by side, then measured by caurb.post."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "rect.sp"

# the deck's circuit holds rng high
RANGES = {
    "hi": "* rng stays at vdd",
    "lo": "alter vrng dc = 0",
}

FIELDS = re.compile(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|ROOT|RANGE|SELECT)\b")

# ngspice carries on after most failures inside .control and still exits 0, so its log is read too
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error"
    r"|no such vector|can't evaluate|undefined parameter|unable to open|could not find include",
    re.IGNORECASE)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def given_file(name):
    path = Path(setting(name))
    if not path.is_file():
        raise MeasureError(f"{name} names no file: {path}")
    return path


def first_failure(log):
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            return line.strip()
    return ""


def write_deck(folder, label, header, netlist):
    fields = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "ROOT": str(ROOT),
              "RANGE": label, "SELECT": RANGES[label]}
    deck = folder / f"rect_{label}.sp"
    deck.write_text(FIELDS.sub(lambda match: fields[match[1]], TEMPLATE.read_text()))
    return deck


def start(deck, log):
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def simulate(folder, decks):
    """Run every deck at once and wait for all of them. Raises on the first range that failed."""
    # Old outputs are removed first, so that a run which writes nothing cannot pass on stale data.
    for label in decks:
        for suffix in (".dat", ".log"):
            (folder / f"rect_{label}{suffix}").unlink(missing_ok=True)

    runs = {}
    try:
        for label, deck in decks.items():
            log = open(folder / f"rect_{label}.log", "w")
            try:
                runs[label] = (start(deck, log), log)
            except OSError as error:
                log.close()
                raise MeasureError(f"cannot start ngspice for the {label} range: {error}") from None
    except MeasureError:
        for process, log in runs.values():
            process.kill()
            process.wait()
            log.close()
        raise

    codes = {}
    for label, (process, log) in runs.items():
        codes[label] = process.wait()
        log.close()

    for label, code in codes.items():
        log = folder / f"rect_{label}.log"
        if code != 0:
            raise MeasureError(f"ngspice exited with {code} in the {label} range, see {log}")
        if line := first_failure(log):
            raise MeasureError(f"ngspice failed in the {label} range ({line}), see {log}")


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header = given_file("SIGNOFF_HEADER")
        netlist = given_file("SIGNOFF_NETLIST")
        decks = {label: write_deck(folder, label, header, netlist) for label in RANGES}
        simulate(folder, decks)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return post.main(["rect"])


if __name__ == "__main__":
    sys.exit(main())
