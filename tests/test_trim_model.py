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


# CODE MOVES

def test_move_weights_are_one_at_their_end_and_zero_at_code_8():
    w0, w15 = model.move_weights()
    assert w0.shape == w15.shape == (16,)
    assert (w0[0], w0[8], w0[15]) == pytest.approx((1, 0, 0), abs=1e-12)
    assert (w15[0], w15[8], w15[15]) == pytest.approx((0, 0, 1), abs=1e-12)


def test_move_weights_follow_a_threshold_offset():
    # A threshold offset moves the current by -(gm/Id) dV, and gm/Id that falls linearly
    # with the log of the current gives moves proportional to u(k) at every code.
    u = np.array([model.code_density(code) for code in range(16)])
    w0, w15 = model.move_weights()
    assert u[0] * w0 + u[15] * w15 == pytest.approx(u, abs=1e-12)
    assert model.code_density(0) == pytest.approx(math.log(0.75))
    assert model.code_density(15) == pytest.approx(math.log(39 / 32))


def test_code_moves_carry_the_covariance_of_both_ends():
    covariance = np.array([[4e-6, -1.5e-6], [-1.5e-6, 1e-6]])
    moves = model.code_moves(covariance, 200_000, np.random.default_rng(3))
    assert moves.shape == (200_000, 16)
    assert np.all(moves[:, 8] == 0)
    assert np.cov(moves[:, [0, 15]].T) == pytest.approx(covariance, rel=0.02, abs=2e-8)


def test_covariance_root_of_a_singular_covariance():
    covariance = np.array([[4.0, -2.0], [-2.0, 1.0]])
    root = model.covariance_root(covariance)
    assert root @ root.T == pytest.approx(covariance)


@pytest.mark.parametrize("bad", [np.array([[1.0, 2.0], [2.0, 1.0]]), np.array([[1.0, 0.5], [0.0, 1.0]]),
                                 np.array([[1.0, math.nan], [math.nan, 1.0]]), np.ones((2, 3))])
def test_covariance_root_of_a_garbled_covariance_fails(bad):
    with pytest.raises(MeasureError):
        model.covariance_root(bad)


def test_code_moves_need_both_ends():
    with pytest.raises(MeasureError):
        model.code_moves(np.eye(3), 10, np.random.default_rng(1))


def test_montecarlo_moves_spread_the_ends_and_leave_code_8():
    moves = np.array([[1e-6, -0.6e-6], [-0.6e-6, 0.4e-6]])
    plain = model.trim_montecarlo(0.0, 0.0, 100_000, 5)
    moved = model.trim_montecarlo(0.0, 0.0, 100_000, 5, moves)
    assert np.array_equal(plain["c8"], moved["c8"])
    figures = model.trim_summary(moved)
    assert figures["c0_sigma_pct"] == pytest.approx(100 * 0.75 * 1e-3, rel=0.02)
    assert figures["c15_sigma_pct"] == pytest.approx(100 * 1.21875 * math.sqrt(0.4e-6), rel=0.02)
    assert figures["step_min_pct"] < 3.125 < figures["step_max_pct"]


def test_montecarlo_moves_add_to_the_cells():
    cells = model.trim_montecarlo(0.0124, 0.004, 100_000, 9)
    both = model.trim_montecarlo(0.0124, 0.004, 100_000, 9, np.diag([1e-6, 1e-6]))
    assert np.array_equal(cells["c8"], both["c8"])
    sigma_cells = model.trim_summary(cells)["c0_sigma_pct"]
    assert model.trim_summary(both)["c0_sigma_pct"] == pytest.approx(
        math.hypot(sigma_cells, 100 * 0.75 * 1e-3), rel=0.02)


def test_group_variance_of_area_and_instance_parts():
    assert model.group_variance(4.0, 0.01, 20.0, 5) == pytest.approx(4.0 / 100 + 0.01 / 5)
    matrix = model.group_variance(np.eye(2) * 4.0, np.zeros((2, 2)), 2.0, 2)
    assert matrix == pytest.approx(np.eye(2))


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


def move_stats(**moves):
    stats = {kind: {"moves": np.zeros((2, 2))} for kind in ("n", "c", "p", "u", "t")}
    for kind, matrix in moves.items():
        stats[kind]["moves"] = np.asarray(matrix, dtype=float)
    return stats


DEVICES = {"sr": {"instances": 5, "instance_width": 16e-6, "length": 0.26e-6},
           "s": {"instances": 100, "instance_width": 40e-6, "length": 0.26e-6}}


def test_trim_moves_of_the_mirror_and_the_units():
    one = [[1e-6, -0.5e-6], [-0.5e-6, 0.25e-6]]
    total, report = modelbench.trim_moves(move_stats(n=one), DEVICES)
    assert total == pytest.approx(2 * np.array(one))
    assert report["move_mirror_c0_pct"] == pytest.approx(100 * math.sqrt(2e-6))
    assert report["move_correlation"] == pytest.approx(-1)

    # xpd is half a mirror cell, against the eight cells of the high range
    total, report = modelbench.trim_moves(move_stats(c=one), DEVICES)
    assert total == pytest.approx((2 + 1 / 8) * np.array(one))


def test_trim_moves_of_the_core_take_the_replica_pieces():
    # with the same moves at both sizes everything is per instance: the replica's five
    # pieces and the driver's 100 units
    one = [[1e-6, -0.5e-6], [-0.5e-6, 0.25e-6]]
    total, _ = modelbench.trim_moves(move_stats(p=one, u=one), DEVICES)
    assert total == pytest.approx((1 / 5 + 1 / 100) * np.array(one))

    # moves that follow the area law alone: the piece is 4.16 um2, the wide device 83.2 um2
    # and a driver unit 10.4 um2
    a2 = 4.16 * np.array(one)
    total, _ = modelbench.trim_moves(move_stats(p=a2 / 4.16, u=a2 / 83.2), DEVICES)
    assert total == pytest.approx(a2 / (4.16 * 5) + a2 / (10.4 * 100))


def test_trim_moves_leave_the_cells_out_of_the_total():
    mirror = [[1e-6, -0.5e-6], [-0.5e-6, 0.25e-6]]
    total, report = modelbench.trim_moves(move_stats(n=mirror, t=[[24e-6, 0], [0, 39e-6]]), DEVICES)
    assert total == pytest.approx(2 * np.array(mirror))
    assert report["move_cells_c0_pct"] == pytest.approx(0.1)
    assert report["move_cells_c15_pct"] == pytest.approx(0.1)


@pytest.mark.parametrize("mirror", [[[1e-6, 2e-6], [2e-6, 1e-6]], np.zeros((2, 2))])
def test_trim_moves_that_are_no_covariance_or_none_fail(mirror):
    with pytest.raises(MeasureError):
        modelbench.trim_moves(move_stats(n=mirror), DEVICES)


def test_pair_statistics_give_the_moves_of_each_device():
    generator = np.random.default_rng(4)
    currents = {bias: {} for bias in modelbench.PAIR_BIASES}
    for kind in modelbench.PAIR_KINDS:
        for n in range(modelbench.PAIRS):
            offset = generator.standard_normal(2) * 0.01
            for bias, weight in (("hi", 1.0), ("lo", 1.5), ("c0", 1.1), ("c15", 0.93)):
                for side, error in zip("ab", offset):
                    currents[bias][f"i(v{kind}{side}_{n})"] = 1e-4 * (1 + weight * error)
    stats = modelbench.pair_statistics(currents)
    moves = stats["n"]["moves"]
    assert moves.shape == (2, 2)
    assert moves[0, 0] == pytest.approx(0.1 ** 2 * stats["n"]["var_hi"], rel=0.01)
    assert moves[1, 1] == pytest.approx(0.07 ** 2 * stats["n"]["var_hi"], rel=0.01)
    assert moves[0, 1] / math.sqrt(moves[0, 0] * moves[1, 1]) == pytest.approx(-1, abs=1e-6)


def test_pair_deck_takes_the_trim_codes():
    text = (ROOT / "benches" / "pair.sp").read_text()
    values = {f"{name}_{code}": 0.4 for name in ("vg", "vsgu", "vnd", "vne")
              for code in modelbench.TRIM_CODES}
    set_params(text, values)
    for code in modelbench.TRIM_CODES:
        assert f"write pair_{code}.raw" in text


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


BIAS_LOG = "".join(f"vnd{code} = {0.36 + code / 300}\nvne{code} = {0.33 + code / 1000}\n"
                   f"vsg{code} = {0.41 + code / 500}\ngain{code} = {(24 + code) / 32}\n"
                   for code in (0, 8, 15))


def test_trim_bias_run_read_from_its_log(runner, tmp_path, monkeypatch):
    (tmp_path / "stub.log").write_text(BIAS_LOG)
    monkeypatch.setenv("STUB_LOG", str(tmp_path / "stub.log"))
    bias = runner.trim_bias(58e-6)
    assert bias[0]["gain"] == pytest.approx(0.75) and bias[15]["vnd"] == pytest.approx(0.41)
    assert bias[8]["vsg"] == pytest.approx(0.426)
    assert "\n.param iref=5.8e-05\n" in (tmp_path / "trim_bias.sp").read_text()


def test_trim_bias_run_missing_a_code_fails(runner, tmp_path, monkeypatch):
    (tmp_path / "stub.log").write_text(BIAS_LOG.replace("vne15", "vnx15"))
    monkeypatch.setenv("STUB_LOG", str(tmp_path / "stub.log"))
    with pytest.raises(MeasureError, match="vne15"):
        runner.trim_bias(60e-6)
