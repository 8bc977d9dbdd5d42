from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from caurb import plots

CASES = Path(__file__).parent / "cases"
TRACKING = ("track_hi_pct", "track_lo_pct", "ratio")
EXTRACTED_CELLS = "* caurb_core, extracted by Magic\n.subckt caurb_core vdd vss\n.ends\n"


def toggle_run(folder, corner="tt", end=25e-6, columns=("time", "idrv", "op_hi", "op_lo")):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\ntran 2n 25u 0 10n\n")
    (folder / "run.log").write_text((CASES / "dc_run.log").read_text())
    (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    t = np.linspace(0, end, 51)
    values = {"time": t, "idrv": np.full_like(t, 24e-3), "op_hi": np.full_like(t, 24e-3),
              "op_lo": np.full_like(t, 6e-3)}
    lines = [" ".join(columns)]
    lines += [" ".join(f"{values[name][index]:.8e}" for name in columns) for index in range(t.size)]
    (folder / "toggle.dat").write_text("\n".join(lines) + "\n")
    return folder


# RUN LOGS

def test_figures_known_answer():
    found = plots.figures(CASES / "dc_run.log", TRACKING + ("idrv_hi_ma",))
    assert found == pytest.approx({"track_hi_pct": 2.19716, "track_lo_pct": 3.56485,
                                   "ratio": 0.253347, "idrv_hi_ma": 28.758})


def test_figures_garbled_fails():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.figures(CASES / "dc_run_garbled.log", TRACKING)


def test_figures_missing_name_fails():
    with pytest.raises(plots.PlotError, match="no vgoff_hi_mv"):
        plots.figures(CASES / "dc_run.log", ("ratio", "vgoff_hi_mv"))


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.figures(tmp_path / "run.log", TRACKING)


def test_aborted_run_fails(tmp_path):
    folder = toggle_run(tmp_path / "slow", corner="ss")
    (folder / "run.log").write_text((CASES / "tran_aborted.log").read_text())
    with pytest.raises(plots.PlotError, match="the run failed"):
        plots.record(folder, "toggle.dat", ("time", "idrv"), "tran")


# RECORDS

def test_record_known_answer(tmp_path):
    data = plots.record(toggle_run(tmp_path / "tt"), "toggle.dat", ("time", "idrv"), "tran")
    assert data["time"][-1] == pytest.approx(25e-6)
    assert data["idrv"] == pytest.approx(np.full(51, 24e-3))


def test_record_missing_column_fails(tmp_path):
    folder = toggle_run(tmp_path / "tt", columns=("time", "op_hi", "op_lo"))
    with pytest.raises(plots.PlotError, match="no column idrv"):
        plots.record(folder, "toggle.dat", ("time", "idrv"), "tran")


def test_record_cut_short_fails(tmp_path):
    folder = toggle_run(tmp_path / "tt", end=10e-6)
    with pytest.raises(plots.PlotError, match="the deck runs to"):
        plots.record(folder, "toggle.dat", ("time", "idrv"), "tran")


def test_record_missing_file_fails(tmp_path):
    folder = toggle_run(tmp_path / "tt")
    (folder / "toggle.dat").unlink()
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.record(folder, "toggle.dat", ("time", "idrv"), "tran")


def test_spice_numbers():
    assert plots.spice_number("25u") == pytest.approx(25e-6)
    assert plots.spice_number("1g") == pytest.approx(1e9)
    assert plots.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(plots.PlotError):
        plots.spice_number("{tstop}")


# MODEL SAMPLES

def test_model_samples_known_answer(tmp_path):
    path = tmp_path / "montecarlo_tt.npz"
    np.savez(path, track_hi_pct=np.array([1.0, 2.0]), track_lo_pct=np.array([3.0, 4.0]),
             ratio=np.array([0.25, 0.26]))
    arrays = plots.model_samples(path)
    assert arrays["ratio"] == pytest.approx([0.25, 0.26])


def test_model_samples_garbled_fails(tmp_path):
    path = tmp_path / "montecarlo_tt.npz"
    path.write_bytes(b"PK\x03\x04 not an archive")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.model_samples(path)


def test_model_samples_missing_array_fails(tmp_path):
    path = tmp_path / "montecarlo_tt.npz"
    np.savez(path, track_hi_pct=np.ones(3), track_lo_pct=np.ones(3))
    with pytest.raises(plots.PlotError, match="no array ratio"):
        plots.model_samples(path)


def test_model_samples_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.model_samples(tmp_path / "montecarlo_tt.npz")


# PLOTS

def test_toggle_plot_names_its_source(tmp_path):
    runs = tmp_path / "runs"
    for corner in plots.CORNERS:
        toggle_run(runs / "spec" / "toggle" / corner)
    png = tmp_path / "toggle.png"
    plots.toggle_plot(runs, png, "signoff sim signoff/caurb.toml toggle")
    assert Image.open(png).info["Software"] == "make plots (caurb/plots.py)"


def test_missing_corner_writes_nothing(tmp_path):
    runs = tmp_path / "runs"
    toggle_run(runs / "spec" / "toggle" / "tt")
    png = tmp_path / "toggle.png"
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.toggle_plot(runs, png, "signoff sim signoff/caurb.toml toggle")
    assert not png.exists()


def test_tracking_plot_lists_missing_inputs(tmp_path):
    with pytest.raises(plots.PlotError, match="montecarlo_slow.npz"):
        plots.tracking_plot(tmp_path / "mismatch", tmp_path / "model", 500,
                            tmp_path / "tracking.png", "make mismatch")
