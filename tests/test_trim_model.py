import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from caurb import model, modelbench
from caurb.measure import MeasureError
from caurb.spice import ROOT, set_params

STEERED = model.TRIM_FIXED  # index of xt0


def cells(**changed):
    values = np.ones(model.TRIM_CELLS)
    for name, value in changed.items():
        kind, number = name[0], int(name[1:])
        values[number if kind == "c" else STEERED + number] = value
    return values


# CODE CURRENTS

def test_ideal_stage_gives_equal_steps_and_exact_ends():
    assert model.code_currents(24e-3, cells())[model.TRIM_RESET] == pytest.approx(24e-3, rel=1e-12)
    currents = model.code_currents(1.0, cells())
    assert currents[0] / currents[8] == 0.75
    assert currents[15] / currents[8] == 1.21875
    steps = model.trim_steps(currents)
    assert steps.shape == (15,)
    assert np.allclose(100 * steps, 3.125, rtol=0, atol=1e-12)
    assert model.monotonic(steps)


def test_steered_cell_at_half_current_shows_in_its_own_step():
    steps = model.trim_steps(model.code_currents(1.0, cells(t3=0.5)))
    # xt3 is on at code 4 and above, so it is one of the 31.5 cells at code 8
    assert steps[3] == pytest.approx(0.5 / 31.5)
    assert np.delete(steps, 3) == pytest.approx(np.full(14, 1 / 31.5))


def test_fixed_cell_at_half_current_moves_the_ends_not_the_steps():
    currents = model.code_currents(1.0, cells(c5=0.5))
    assert currents[0] / currents[8] == pytest.approx(23.5 / 31.5)
    assert currents[15] / currents[8] == pytest.approx(38.5 / 31.5)
    assert model.trim_steps(currents) == pytest.approx(np.full(15, 1 / 31.5))


def test_swapped_cells_swap_their_steps():
    straight = model.trim_steps(model.code_currents(1.0, cells(t10=1.2, t11=0.8)))
    swapped = model.trim_steps(model.code_currents(1.0, cells(t10=0.8, t11=1.2)))
    assert straight[10] == pytest.approx(1.2 / 32) and straight[11] == pytest.approx(0.8 / 32)
    assert swapped[10] == pytest.approx(0.8 / 32) and swapped[11] == pytest.approx(1.2 / 32)


def test_dead_cell_is_not_monotonic():
    steps = model.trim_steps(model.code_currents(1.0, cells(t5=0.0)))
    assert steps[5] == 0
    assert not model.monotonic(steps)


def test_mirror_gain_scales_every_code_and_leaves_the_steps():
    plain = model.code_currents(1.0, cells(t2=1.1))
    high = model.code_currents(1.0, cells(t2=1.1), 1.05)
    assert high == pytest.approx(1.05 * plain)
    assert model.trim_steps(high) == pytest.approx(model.trim_steps(plain))


@pytest.mark.parametrize("bad", [np.ones(38), np.ones(40), cells(t1=math.nan), cells(c0=math.inf)])
def test_garbled_cells_fail(bad):
    with pytest.raises(MeasureError):
        model.code_currents(1.0, bad)


def test_code_prediction():
    assert model.code_prediction(24e-3, 0.76, 1.004) == pytest.approx(24e-3 * 0.76 / 1.004)
    assert model.code_prediction(24e-3, 1.004, 0.76) == pytest.approx(24e-3 * 1.004 / 0.76)
    for bad in ((24e-3, 0.0, 1.0), (24e-3, 0.76, math.nan), (-1.0, 0.76, 1.0)):
        with pytest.raises(MeasureError):
            model.code_prediction(*bad)


# MONTE CARLO

def test_montecarlo_without_mismatch_is_ideal():
    figures = model.trim_summary(model.trim_montecarlo(0.0, 0.0, 1000, 1))
    assert figures["step_min_pct"] == pytest.approx(3.125, abs=1e-12)
    assert figures["step_max_pct"] == pytest.approx(3.125, abs=1e-12)
    assert figures["monotonic_pct"] == 100
    assert figures["c0_mean_pct"] == pytest.approx(75) and figures["c0_sigma_pct"] < 1e-12
    assert figures["c15_mean_pct"] == pytest.approx(121.875) and figures["c15_sigma_pct"] < 1e-12
    assert figures["c8_sigma_pct"] < 1e-12


def test_montecarlo_cell_sigma_against_mirror_sigma_both_ways():
    cell_only = model.trim_summary(model.trim_montecarlo(0.05, 0.0, 100_000, 2))
    mirror_only = model.trim_summary(model.trim_montecarlo(0.0, 0.05, 100_000, 2))

    # the cells spread the steps and the ends, 32 of them at code 8
    assert cell_only["step_high_pct"] - cell_only["step_low_pct"] == pytest.approx(
        6 * 100 * 0.05 / 32, rel=0.03)
    assert cell_only["step_min_pct"] < 3.125 - 3 * 0.156 < 3.125 + 3 * 0.156 < cell_only["step_max_pct"]
    assert cell_only["c8_sigma_pct"] == pytest.approx(100 * 0.05 / math.sqrt(32), rel=0.02)
    assert cell_only["c0_sigma_pct"] > 0.1

    # the mirror moves every code alike: the steps stay ideal and only I(8) spreads
    assert mirror_only["step_min_pct"] == pytest.approx(3.125, abs=1e-9)
    assert mirror_only["step_max_pct"] == pytest.approx(3.125, abs=1e-9)
    assert mirror_only["c0_sigma_pct"] < 1e-9
    assert mirror_only["c8_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * 0.05, rel=0.03)


def test_summary_picks_the_worst_step_in_either_order():
    steps = np.full((2, 15), 1 / 32)
    steps[0, 3], steps[1, 9] = 0.02, 0.05
    for order in (steps, steps[::-1]):
        result = {"steps": order, "monotonic": model.monotonic(order),
                  **{name: np.ones(2) for name in ("c0", "c8", "c15")}}
        figures = model.trim_summary(result)
        assert figures["step_min_pct"] == pytest.approx(2.0)
        assert figures["step_max_pct"] == pytest.approx(5.0)


def test_summary_counts_the_samples_that_are_monotonic():
    steps = np.full((4, 15), 1 / 32)
    steps[2, 7] = -0.001
    result = {"steps": steps, "monotonic": model.monotonic(steps),
              **{name: np.ones(4) for name in ("c0", "c8", "c15")}}
    assert model.trim_summary(result)["monotonic_pct"] == 75


def test_montecarlo_is_repeatable_with_its_seed():
    first = model.trim_montecarlo(0.02, 0.01, 1000, 7)
    second = model.trim_montecarlo(0.02, 0.01, 1000, 7)
    other = model.trim_montecarlo(0.02, 0.01, 1000, 8)
    assert np.array_equal(first["steps"], second["steps"])
    assert not np.array_equal(first["steps"], other["steps"])


@pytest.mark.parametrize("cell,nmos,samples", [(-0.01, 0.0, 10), (0.0, math.nan, 10), (0.01, 0.01, 0)])
def test_montecarlo_with_garbled_input_fails(cell, nmos, samples):
    with pytest.raises(MeasureError):
        model.trim_montecarlo(cell, nmos, samples, 1)


# MODEL BENCH

def test_trim_spread_from_the_pair_variances():
    stats = {"t": {"var_hi": 0.02 ** 2}, "n": {"var_hi": 0.01 ** 2}}
    spread, report = modelbench.trim_spread(stats)
    assert spread == pytest.approx({"cell": 0.02, "nmos": 0.01})
    assert report["a_trim_cell_pct_um"] == pytest.approx(2 * math.sqrt(8.4))
    assert report["a_trim_nmos_pct_um"] == pytest.approx(1 * math.sqrt(80))
    assert report["sigma_trim_mirror_pct"] == pytest.approx(math.sqrt(2))


def test_pair_deck_holds_both_trim_kinds():
    text = (ROOT / "benches" / "pair.sp").read_text()
    for kind in ("t", "n"):
        assert kind in modelbench.PAIR_KINDS
        lines = [line for line in text.splitlines() if line[:1] in "vx" and line[1:4] in
                 (f"{kind}a@", f"{kind}b@")]
        assert len(lines) == 4
    out = set_params(text, {"vnd": 0.39, "vne": 0.33, "vsg_cell": 0.45})
    assert ".param vnd=0.39 vne=0.33" in out


def test_scale_deck_keeps_its_default_bias():
    text = (ROOT / "benches" / "scale.sp").read_text()
    assert "\n.param iref=60u\n" in text
    assert "\n.param iref=5.5e-05\n" in set_params(text, {"iref": 55e-6})


def test_noise_groups_take_the_trim_stage_and_the_register():
    vectors = {"onoise_spectrum": 5e-9,
               "onoise_n.xdut.xfeed.xr1a.nr1_body thermal noise": 3e-9,
               "onoise_n.xdut.xscale.xpd.nsg13_lv_pmos": 4e-9,
               "onoise_n.xdut.xtrim.x12.nsg13_lv_nmos": 1e-10,
               "onoise_n.xload.xr1": 2e-10}
    groups, _ = modelbench.noise_groups(vectors, ["xr1a", "xr1b", "xr2"])
    assert groups["scale"] == pytest.approx(4e-9)
    assert groups["trim"] == pytest.approx(1e-10)
    assert groups["load"] == pytest.approx(2e-10)
    names = list(modelbench.NOISE_GROUPS)
    assert names.index("scale") < names.index("load") and names.index("trim") < names.index("load")


STUB = f"""#!{sys.executable}
import os
from pathlib import Path
print(Path(os.environ["STUB_LOG"]).read_text())
"""

SCALE_LOG = "vnd8_v = 0.383811\nvne8_v = 0.337396\ngain0 = 0.761109\ngain8 = 1.00408\ngain15 = 1.21721\n"


@pytest.fixture
def runner(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(STUB)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return modelbench.Runner(tmp_path, Path("header.spice"), Path("cells.spice"))


def test_scale_run_read_from_its_log(runner, tmp_path, monkeypatch):
    (tmp_path / "stub.log").write_text(SCALE_LOG)
    monkeypatch.setenv("STUB_LOG", str(tmp_path / "stub.log"))
    scale = runner.scale(58e-6)
    assert scale["gain0"] == pytest.approx(0.761109) and scale["gain15"] == pytest.approx(1.21721)
    assert scale["v_nd"] == pytest.approx(0.383811) and scale["v_ne"] == pytest.approx(0.337396)
    assert "\n.param iref=5.8e-05\n" in (tmp_path / "scale.sp").read_text()


@pytest.mark.parametrize("log", [SCALE_LOG.replace("gain15 = 1.21721\n", ""),
                                 SCALE_LOG.replace("1.21721", "nan"),
                                 SCALE_LOG.replace("gain0 = 0.761109", "gain0 = x")])
def test_scale_run_missing_or_garbled_fails(runner, tmp_path, monkeypatch, log):
    (tmp_path / "stub.log").write_text(log)
    monkeypatch.setenv("STUB_LOG", str(tmp_path / "stub.log"))
    with pytest.raises(MeasureError):
        runner.scale(60e-6)


def test_trim_run_missing_a_code_fails(runner, tmp_path, monkeypatch):
    (tmp_path / "stub.log").write_text("idrv_hi_c0_ma = 18.2\nidrv_hi_c8_ma = 24.0\n"
                                       "scale0_pct = 75.8\nscale15_pct = 121.2\n")
    monkeypatch.setenv("STUB_LOG", str(tmp_path / "stub.log"))
    with pytest.raises(MeasureError, match="idrv_hi_c15_ma"):
        runner.trim_circuit()
