import os
import subprocess
import sys
from pathlib import Path

import pytest

from caurb import rect

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# Stands in for ngspice. STUB_HI and STUB_LO choose what each range does, and with
# STUB_MEET set each range waits for the other to start, so a serial runner fails.
STUB = f"""#!{sys.executable}
import os, shutil, sys, time
from pathlib import Path

label = Path(sys.argv[-1]).stem.split("_")[-1]
action = os.environ.get("STUB_" + label.upper(), "case:rect_" + label + ".dat")
print("Circuit: stub of the " + label + " range")

if os.environ.get("STUB_MEET"):
    Path("started_" + label).touch()
    other = "started_" + ("lo" if label == "hi" else "hi")
    for _ in range(1000):
        if Path(other).exists():
            break
        time.sleep(0.01)
    else:
        sys.exit(3)

if action == "exit":
    print("Error: no convergence in the stub", file=sys.stderr)
    sys.exit(1)
if action == "aborted":
    print("Error: simulation(s) aborted", file=sys.stderr)
    action = "case:rect_" + label + ".dat"
if action == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 4.2e-07, timestep = 1.25e-20: cause unrecorded.")
    action = "case:rect_" + label + ".dat"
if action.startswith("case:"):
    shutil.copy(Path({str(CASES)!r}) / action[5:], "rect_" + label + ".dat")
"""


@pytest.fixture
def run(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    stub = tools / "ngspice"
    stub.write_text(STUB)
    stub.chmod(0o755)

    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("* stub header\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* stub cells\n")

    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    for name in ("STUB_HI", "STUB_LO", "STUB_MEET"):
        monkeypatch.delenv(name, raising=False)
    return folder


# GOOD PAIR

def test_good_pair_gives_both_figures(run, capsys):
    assert rect.main() == 0
    printed = capsys.readouterr().out.split("\n")
    assert "dv_hi_mv = 0.5" in printed
    assert "dv_lo_mv = 0.25" in printed


def test_ranges_run_at_the_same_time(run, monkeypatch, capsys):
    monkeypatch.setenv("STUB_MEET", "1")
    assert rect.main() == 0
    assert (run / "started_hi").exists() and (run / "started_lo").exists()


def test_command_line_exit_codes(run):
    command = [sys.executable, "-m", "caurb.rect"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "dv_hi_mv = 0.5" in done.stdout

    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"STUB_LO": "exit"})
    assert failed.returncode != 0
    assert "dv_" not in failed.stdout


# DECKS

def test_decks_differ_only_in_the_range(run):
    assert rect.main() == 0
    decks = {label: (run / f"rect_{label}.sp").read_text().split("\n") for label in ("hi", "lo")}
    assert len(decks["hi"]) == len(decks["lo"])
    differing = [(high, low) for high, low in zip(decks["hi"], decks["lo"]) if high != low]
    assert ("* rng stays at vdd", "alter vrng dc = 0") in differing
    for high, low in differing:
        assert high.replace("hi", "lo") == low or "alter vrng" in low

    for lines in decks.values():
        text = "\n".join(lines)
        assert f'.include "{run / "header.spice"}"' in text
        assert f'.include "{run / "cells.spice"}"' in text
        assert "set num_threads=1" in text
        for field in ("$SIGNOFF", "$ROOT", "$RANGE", "$SELECT"):
            assert field not in text


# FAILURES

@pytest.mark.parametrize("action", ["exit", "timestep", "aborted", "nothing"])
@pytest.mark.parametrize("label", ["hi", "lo"])
def test_one_failed_range_fails(run, monkeypatch, capsys, label, action):
    monkeypatch.setenv(f"STUB_{label.upper()}", action)
    assert rect.main() != 0
    captured = capsys.readouterr()
    assert "dv_" not in captured.out
    assert "error" in captured.err


@pytest.mark.parametrize("case", ["rect_garbled.dat", "rect_short.dat", "empty.txt"])
def test_bad_output_fails(run, monkeypatch, capsys, case):
    monkeypatch.setenv("STUB_LO", f"case:{case}")
    assert rect.main() != 0
    assert "dv_" not in capsys.readouterr().out


def test_stale_output_is_not_measured(run, monkeypatch, capsys):
    (run / "rect_hi.dat").write_text((CASES / "rect_hi.dat").read_text())
    monkeypatch.setenv("STUB_HI", "nothing")
    assert rect.main() != 0
    assert "rect_hi.dat" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_unset_setting_fails_before_ngspice(run, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert rect.main() != 0
    assert name in capsys.readouterr().err
    assert not (run / "rect_hi.log").exists()


def test_missing_header_file_fails(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "absent.spice"))
    assert rect.main() != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
