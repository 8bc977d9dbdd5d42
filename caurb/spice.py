"""Decks that a command bench writes and runs itself, on the header and netlist that signoff gives it."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ngspice carries on after most failures inside .control and still exits 0, so its log is read too
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error"
    r"|no such vector|can't evaluate|undefined parameter|unable to open|could not find include",
    re.IGNORECASE)

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         word.strip().lower())
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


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


def first_failure(*paths):
    for path in paths:
        for line in path.read_text(errors="replace").splitlines():
            if FAILURE.search(line):
                return line.strip()
    return ""


def set_params(text, values):
    """The deck with each named parameter of its .param lines set to the given number.
    Every name must be set on exactly one .param line."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){name}=\S+", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise MeasureError(f"the deck sets {name} on no single .param line")
        text = pattern.sub(lambda match: f"{match[1]}{name}={value:.9g}", text)
    return text


def deck(template, header, netlist, params=None):
    """A plain bench deck made runnable: its title, then the run's header and netlist."""
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    body = set_params(body.replace("$ROOT", str(ROOT)), params or {})
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def run(folder, name, text):
    """Write NAME.sp in folder, run ngspice on it and return its log. Raises on any failure."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    for path in (log, messages):
        path.unlink(missing_ok=True)
    deck_path.write_text(text)

    # stderr in a file of its own, because ngspice writes stdout in blocks
    with log.open("w") as out, messages.open("w") as err:
        try:
            # ROOT for the .include lines of included bench files, which ngspice expands
            code = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out,
                                  stderr=err, stdin=subprocess.DEVNULL,
                                  env=os.environ | {"ROOT": str(ROOT)}).returncode
        except OSError as error:
            raise MeasureError(f"cannot start ngspice for {name}: {error}") from None
    if code != 0:
        raise MeasureError(f"ngspice exited with {code} on {name}, see {messages}")
    if line := first_failure(messages, log):
        raise MeasureError(f"ngspice failed on {name} ({line}), see {log}")
    return log.read_text(errors="replace")


def figures(log_text, names, source="the log"):
    """The figures that a deck echoed as `name = number`, each exactly once."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{source}: {match[1]} is printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: {match[1]} is not a number ({match[2]!r})") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {match[1]} is NaN or inf")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def read_raw(path):
    """Vectors of an ascii raw file with one point, by name. ngspice separates the fields of
    a variable's line by tabs, and noise contributions carry spaces in their names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    if points != 1 or len(numbers) != count + 1:
        raise MeasureError(f"{path}: {len(numbers) - 1} values for {count} variables of one point")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: NaN or inf")
    return {name.lower(): value for name, value in zip(names, values)}


def children_cpu():
    """CPU seconds, user plus system, of the simulations that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
