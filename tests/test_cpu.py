import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "caurb" / "cpu.py"


@pytest.fixture
def fake_ngspice(tmp_path):
    """A shell started under the name ngspice, as ngspice runs a `shell` line."""
    link = tmp_path / "ngspice"
    link.symlink_to("/bin/sh")
    return link


def test_reads_the_cpu_of_the_ngspice_above_it(fake_ngspice):
    # the shell counts for a while first, so its own CPU time is well above zero
    busy = "i=0; while [ $i -lt 400000 ]; do i=$((i+1)); done"
    out = subprocess.run([str(fake_ngspice), "-c", f"{busy}; {sys.executable} {SCRIPT}"],
                         capture_output=True, text=True, check=True).stderr
    match = re.fullmatch(r"cpu_s = (\d+\.\d\d)\n", out)
    assert match, out
    assert float(match[1]) > 0.05


def test_an_idle_ngspice_reads_near_zero(fake_ngspice):
    out = subprocess.run([str(fake_ngspice), "-c", f"{sys.executable} {SCRIPT}"],
                         capture_output=True, text=True, check=True).stderr
    assert float(out.split("=")[1]) < 0.05


def test_fails_without_ngspice_above_it():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                         env=os.environ)
    assert run.returncode != 0
    assert "no ngspice" in run.stderr
    assert "cpu_s" not in run.stdout + run.stderr
