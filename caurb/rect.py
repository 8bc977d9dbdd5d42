"""Rectification bench: both ranges simulated side by side, then measured by caurb.post."""

import re
import subprocess
import sys
from pathlib import Path

from . import post
from .measure import MeasureError
from .spice import children_cpu, first_failure, given_file, setting

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "rect.sp"

# the deck's circuit holds rng high
RANGES = {
    "hi": "* rng stays at vdd",
    "lo": "alter vrng dc = 0",
}

FIELDS = re.compile(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|ROOT|RANGE|SELECT)\b")


def write_deck(folder, label, header, netlist):
    fields = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "ROOT": str(ROOT),
              "RANGE": label, "SELECT": RANGES[label]}
    deck = folder / f"rect_{label}.sp"
    deck.write_text(FIELDS.sub(lambda match: fields[match[1]], TEMPLATE.read_text()))
    return deck


def start(deck, log, messages):
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                            stderr=messages, stdin=subprocess.DEVNULL)


def simulate(folder, decks):
    """Run every deck at once and wait for all of them. Raises on the first range that failed."""
    # Old outputs are removed first, so that a run which writes nothing cannot pass on stale data.
    for label in decks:
        for suffix in (".dat", ".log", ".err"):
            (folder / f"rect_{label}{suffix}").unlink(missing_ok=True)

    # stderr is kept in a file of its own, because ngspice writes stdout in blocks and a
    # shared file splits its lines.
    runs = {}
    try:
        for label, deck in decks.items():
            files = [open(folder / f"rect_{label}{suffix}", "w") for suffix in (".log", ".err")]
            try:
                runs[label] = (start(deck, *files), files)
            except OSError as error:
                for file in files:
                    file.close()
                raise MeasureError(f"cannot start ngspice for the {label} range: {error}") from None
    except MeasureError:
        for process, files in runs.values():
            process.kill()
            process.wait()
            for file in files:
                file.close()
        raise

    codes = {}
    for label, (process, files) in runs.items():
        codes[label] = process.wait()
        for file in files:
            file.close()

    for label, code in codes.items():
        log, messages = folder / f"rect_{label}.log", folder / f"rect_{label}.err"
        if code != 0:
            raise MeasureError(f"ngspice exited with {code} in the {label} range, see {messages}")
        if line := first_failure(messages, log):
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
    code = post.main(["rect"])
    if code == 0:
        # both ranges together; each log also gives its own
        print(f"cpu_s = {children_cpu():.1f}")
    return code


if __name__ == "__main__":
    sys.exit(main())
