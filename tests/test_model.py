import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from caurb import model, modelbench, montecarlo
from caurb.measure import MeasureError
from caurb.spice import figures, run, set_params

CASES = Path(__file__).parent / "cases"


# TERMS

def test_mirror_terms():
    assert model.mirror_ratio(59e-6, 60e-6) == pytest.approx(0.98333, rel=1e-4)
    # a cell 50 mV further from the supply than on the bench carries 1.35% less at 0.27 /V
    assert model.cell_current(60e-6, 1.0, 0.27, 0.20, 0.25) == pytest.approx(59.19e-6, rel=1e-4)
    assert model.replica_current(60e-6, 8) == pytest.approx(480e-6)
    assert model.replica_current(60e-6, 2) == pytest.approx(120e-6)


def test_drain_terms():
    assert model.replica_drain(1.2, 0.25, 0.001) == pytest.approx(0.951)
    assert model.cell_drop(0.25, 0.001, 0.009) == pytest.approx(0.240)
    assert model.driver_drain(1.2, 2.47, 24e-3) == pytest.approx(1.14072)


def test_driver_terms():
    assert model.drain_error(0.5, 1.14, 0.95) == pytest.approx(0.095)
    assert model.drain_error(0.5, 0.95, 1.14) == pytest.approx(-0.095)
    assert model.gate_error(20, 0.005) == pytest.approx(math.exp(-0.1) - 1)
    assert model.gate_error(20, -0.005) > 0
    assert model.driver_current(50, 480e-6, 0.1, -0.1) == pytest.approx(24e-3 * 0.99)
    assert model.tracking_pct(24.24e-3, 50, 480e-6) == pytest.approx(1.0)
    assert model.tracking_pct(23.76e-3, 50, 480e-6) == pytest.approx(-1.0)


def test_pelgrom_splits_area_law_from_instance_term():
    a2, b2 = 64.0, 1.0
    small, large = 4.16, 83.2
    found = model.pelgrom(a2 / small + b2, a2 / large + b2, small, large)
    assert found == pytest.approx((a2, b2))
    assert model.area_sigma(64.0, 4.0, 4) == pytest.approx(2.0)
    assert model.instance_sigma(4.0, 4) == pytest.approx(1.0)
    # 8 %um at gm/Id 20 is 4 mV um
    assert model.threshold_coefficient(64e-4, 20) == pytest.approx(4e-3)
    assert model.offset_sigma(4e-3, 16) == pytest.approx(math.sqrt(2) * 1e-3)


def test_offset_terms_and_signs():
    # the feed's slope 0.04 at gm/Id 20 beats gds/Id 0.6, so a higher vrd raises the driver
    assert model.offset_error(0.04, 20, 0.6, 1e-3) == pytest.approx(2e-4)
    assert model.offset_error(0.02, 20, 0.6, 1e-3) == pytest.approx(-2e-4)
    # a larger R1a means more offset and less driver current
    assert model.resistor_error(20, 0.005, 0.01, 0.0) == pytest.approx(-1e-3)
    assert model.resistor_error(20, 0.005, 0.0, 0.01) == pytest.approx(1e-3)
    assert model.total_noise([3.0, 4.0]) == pytest.approx(5.0)


# NOMINAL SOLVE

REF = {"i_ref": 60e-6, "i_cell": 60e-6, "divider_drop": 0.25, "cell_drop": 0.25, "gain8": 1.0}
OTA = {"offset": 0.0, "switch_drop": 0.0}


def flat(v_off):
    return (np.array([0.0, 2.0]), np.array([v_off, v_off]))


def test_solve_without_errors_gives_fifty_replicas():
    load = {"vdd": 1.2, "v_pa": 1.2, "r_choke": 0.0}
    hi = model.solve(REF, OTA, load, 50, 0.0, model.Range(8, 15.0, 0.0, flat(0.0)))
    lo = model.solve(REF, OTA, load, 50, 0.0, model.Range(2, 22.0, 0.0, flat(0.0)))
    assert hi["i_drv"] == pytest.approx(24e-3)
    assert lo["i_drv"] == pytest.approx(6e-3)
    assert lo["i_drv"] / hi["i_drv"] == pytest.approx(0.25)


def test_solve_takes_the_trim_stage_gain_at_code_8():
    load = {"vdd": 1.2, "v_pa": 1.2, "r_choke": 0.0}
    for gain in (0.98, 1.03):
        point = model.solve(dict(REF, gain8=gain), OTA, load, 50, 0.0,
                            model.Range(8, 15.0, 0.0, flat(0.0)))
        assert point["i_drv"] == pytest.approx(24e-3 * gain)


def test_solve_holds_the_choke_drop_and_the_offset():
    load = {"vdd": 1.2, "v_pa": 1.2, "r_choke": 2.5}
    offsets = (np.array([0.9, 1.3]), np.array([0.0, 0.01]))
    point = model.solve(REF, OTA, load, 50, 0.0, model.Range(8, 15.0, 0.5, offsets))
    assert point["v_d"] == pytest.approx(1.2 - 2.5 * point["i_drv"])
    v_off = 0.01 * (point["v_d"] - 0.9) / 0.4
    assert point["v_off"] == pytest.approx(v_off)
    expected = 24e-3 * (1 + 0.5 * (point["v_d"] - 0.95)) * math.exp(-15.0 * v_off)
    assert point["i_drv"] == pytest.approx(expected, rel=1e-6)


def test_solve_refuses_a_drain_outside_the_feed_run():
    load = {"vdd": 1.2, "v_pa": 1.2, "r_choke": 0.0}
    offsets = (np.array([0.9, 1.0]), np.array([0.0, 0.01]))
    with pytest.raises(MeasureError):
        model.solve(REF, OTA, load, 50, 0.0, model.Range(8, 15.0, 0.5, offsets))


# MONTE CARLO

def nominal(t_hi=0.0, t_lo=0.0):
    point = {"slope": 0.03, "gm_id": 20.0, "gds_id": 0.6, "v_off": 0.005}
    return {"hi": dict(point, tracking_pct=t_hi), "lo": dict(point, tracking_pct=t_lo),
            "ratio": 0.25 * (1 + t_lo / 100) / (1 + t_hi / 100)}


def quiet(**values):
    spread = {name: 0.0 for name in (
        "replica_vt_hi", "replica_l_hi", "driver_vt_hi", "driver_l_hi", "replica_vt_lo",
        "replica_l_lo", "driver_vt_lo", "driver_l_lo", "ota_offset", "cell", "r1a", "rs")}
    spread.update(values)
    return spread


def test_montecarlo_sigma_and_mean():
    samples = model.montecarlo(nominal(1.0, -1.0), quiet(replica_vt_hi=0.02, replica_vt_lo=0.03),
                               200_000, 1)
    assert model.summary(samples["track_hi_pct"])["sigma"] == pytest.approx(2.0, rel=0.02)
    assert model.summary(samples["track_lo_pct"])["sigma"] == pytest.approx(3.0, rel=0.02)
    assert model.summary(samples["track_hi_pct"])["mean"] == pytest.approx(1.0, abs=0.05)
    assert model.summary(samples["track_lo_pct"])["mean"] == pytest.approx(-1.0, abs=0.05)


def test_montecarlo_ratio_follows_the_shared_draw():
    # equal coefficients in both ranges cancel in the ratio; opposite ones add
    same = model.montecarlo(nominal(), quiet(replica_vt_hi=0.02, replica_vt_lo=0.02), 100_000, 1)
    opposite = model.montecarlo(nominal(), quiet(replica_vt_hi=0.02, replica_vt_lo=-0.02),
                                100_000, 1)
    assert model.summary(same["ratio"])["sigma"] < 1e-4
    assert model.summary(opposite["ratio"])["sigma"] == pytest.approx(0.25 * 0.04, rel=0.03)


def test_montecarlo_swapped_ranges_swap_the_figures():
    spread = quiet(replica_vt_hi=0.01, replica_vt_lo=0.03)
    straight = model.montecarlo(nominal(2.0, -2.0), spread, 50_000, 3)
    swapped_spread = quiet(replica_vt_hi=0.03, replica_vt_lo=0.01)
    swapped = model.montecarlo(nominal(-2.0, 2.0), swapped_spread, 50_000, 3)
    assert np.allclose(straight["track_hi_pct"], swapped["track_lo_pct"])
    assert np.allclose(straight["track_lo_pct"], swapped["track_hi_pct"])
    assert np.mean(straight["ratio"]) < 0.25 < np.mean(swapped["ratio"])


def test_montecarlo_is_repeatable():
    spread = quiet(replica_vt_hi=0.01, cell=0.003)
    first = model.montecarlo(nominal(), spread, 1000, 7)
    second = model.montecarlo(nominal(), spread, 1000, 7)
    assert np.array_equal(first["ratio"], second["ratio"])


# BLOCK RUN OUTPUT

def test_figures_read_each_name_once():
    log = "Circuit: x\niref_ua = 59.8\nicell_ua = 59.1\n"
    assert figures(log, ["iref_ua", "icell_ua"]) == {"iref_ua": 59.8, "icell_ua": 59.1}


@pytest.mark.parametrize("log", [
    "iref_ua = 59.8\n",
    "iref_ua = 59.8\nicell_ua = abc\n",
    "iref_ua = 59.8\nicell_ua = nan\n",
    "iref_ua = 59.8\nicell_ua = 1\nicell_ua = 2\n",
    "",
])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(MeasureError):
        figures(log, ["iref_ua", "icell_ua"])


def test_set_params_sets_a_name_on_a_shared_line():
    deck = "t\n.param iunit_hi=240u iunit_lo=60u vdrop=0.25\n"
    out = set_params(deck, {"iunit_lo": 1.5e-05, "vdrop": 0.225})
    assert ".param iunit_hi=240u iunit_lo=1.5e-05 vdrop=0.225" in out
    with pytest.raises(MeasureError):
        set_params(deck, {"vdrive": 0.0})


def test_raw_file_of_one_point():
    values = modelbench.read_raw(CASES / "model_raw_point.txt")
    assert values["i(vpa_0)"] == pytest.approx(-1.0e-4)
    assert values["onoise_n.xdut.xfeed.xr1a.nr1_body thermal noise"] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["model_raw_point_garbled.txt", "model_raw_point_short.txt", "missing.txt"])
def test_raw_file_garbled_or_missing_fails(name):
    with pytest.raises(MeasureError):
        modelbench.read_raw(CASES / name)


def test_noise_groups_count_each_device_once():
    vectors = modelbench.read_raw(CASES / "model_raw_point.txt")
    groups, spectrum = modelbench.noise_groups(vectors, ["xr1a", "xr1b", "xr2"])
    # R1a's total, not its total plus its parts
    assert groups["feed_r"] == pytest.approx(3e-9)
    assert groups["ref"] == pytest.approx(4e-9)
    assert model.total_noise(groups.values()) == pytest.approx(5e-9)
    assert spectrum == pytest.approx(5e-9)


def test_noise_without_spectrum_fails():
    with pytest.raises(MeasureError):
        modelbench.noise_groups({"onoise_r.xdut.xref.xr1": 1e-9}, ["xr1a"])


def test_noise_without_the_feed_resistors_fails():
    vectors = modelbench.read_raw(CASES / "model_raw_point.txt")
    with pytest.raises(MeasureError, match="R1a, R1b and R2"):
        modelbench.noise_groups(vectors, ["x7", "x8", "x9"])


FEED_CELLS = """.subckt caurb_feed vdd vss rng vp vrd d vgr vf g
X105 vt vgr vss rppd l=3.39u w=1u b=0
X170 vf vt vss rppd l=19.2u w=1u b=0
X162 g vf vss rppd l=19u w=1u b=0
X36 d ds vss rppd l=76.3u w=1u b=0
X27 vss vss vss rppd l=126.5u w=1u b=0
.ends
"""


def test_feed_resistors_found_by_their_ends():
    assert modelbench.feed_resistors(FEED_CELLS) == ["x105", "x170", "x162"]


def test_feed_resistors_missing_one_fails():
    with pytest.raises(MeasureError, match="2 resistors"):
        modelbench.feed_resistors(FEED_CELLS.replace("X162 g vf", "X162 g vx"))


def test_feed_resistors_without_the_feed_fails():
    with pytest.raises(MeasureError, match="no subcircuit caurb_feed"):
        modelbench.feed_resistors(".subckt caurb_ref vdd vss\n.ends\n")


def test_pair_differences_need_every_pair(monkeypatch):
    monkeypatch.setattr(modelbench, "PAIRS", 2)
    currents = {"i(vpa_0)": 1.0, "i(vpb_0)": 0.9, "i(vpa_1)": 1.0}
    with pytest.raises(MeasureError):
        modelbench.pair_differences(currents, "p")
    currents["i(vpb_1)"] = 1.1
    assert modelbench.pair_differences(currents, "p") == pytest.approx([0.1 / 0.95, -0.1 / 1.05])


def test_mismatch_header_switches_both_libraries_and_the_seed():
    header = (".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n"
              ".lib /k/cornerRES.lib res_wcs\n.option seed=1 method=gear\n")
    out = modelbench.mismatch_sections(header, 3)
    assert "cornerMOSlv.lib mos_ss_mismatch" in out
    assert "cornerRES.lib res_wcs_mismatch" in out
    assert "cornerMOShv.lib mos_ss\n" in out
    assert "seed=4 " in out
    with pytest.raises(MeasureError):
        modelbench.mismatch_sections(".lib /k/cornerMOSlv.lib mos_ss\n.option seed=1\n", 1)


def test_core_devices_on_both_sources():
    text = (CASES / "model_core.spice").read_text()
    devices = modelbench.core_devices(text)
    assert devices["sr"]["instances"] == 2 and devices["s"]["instances"] == 3
    assert devices["s"]["width"] / devices["sr"]["width"] == pytest.approx(120 / 16)
    assert devices["sr"]["length"] == pytest.approx(0.26e-6)


STUB = f"""#!{sys.executable}
import os, sys
from pathlib import Path
print(Path(os.environ["STUB_LOG"]).read_text())
if os.environ.get("STUB_ERROR"):
    print("Error: stub failure", file=sys.stderr)
"""


@pytest.fixture
def stub(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(STUB)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("STUB_ERROR", raising=False)
    return tmp_path


def test_reference_run_read_from_its_log(stub, monkeypatch):
    monkeypatch.setenv("STUB_LOG", str(CASES / "model_ref.log"))
    runner = modelbench.Runner(stub, Path("header.spice"), Path("cells.spice"))
    ref = runner.reference()
    assert ref["i_ref"] == pytest.approx(59.8181e-6)
    assert ref["divider_drop"] == pytest.approx(0.25)


@pytest.mark.parametrize("case,error", [
    ("model_ref_garbled.log", ""), ("model_ref.log", "1"), ("model_ref_dead.log", "")])
def test_reference_run_that_failed_or_is_garbled_fails(stub, monkeypatch, case, error):
    monkeypatch.setenv("STUB_LOG", str(CASES / case))
    if error:
        monkeypatch.setenv("STUB_ERROR", error)
    runner = modelbench.Runner(stub, Path("header.spice"), Path("cells.spice"))
    with pytest.raises(MeasureError):
        runner.reference()


def test_montecarlo_needs_the_transistor_table(tmp_path):
    doc = tmp_path / "mismatch.md"
    doc.write_text("# Mismatch\n")
    with pytest.raises(MeasureError):
        montecarlo.transistor_table(doc)


# DATASHEET TABLE

def fake_run(root, values, extracted=True):
    from caurb import datasheet
    for (bench, figure), per_corner in values.items():
        for corner, value in zip(datasheet.CORNERS, per_corner):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            cells = folder / "cells.spice"
            cells.write_text("* caurb_core, extracted by Magic\n" if extracted else "* schematic\n")
            log = folder / ("command.log" if bench == "model" else "run.log")
            with log.open("a") as stream:
                stream.write(f"{figure} = {value}\n")


def every_figure(value=1.0):
    from caurb import datasheet
    out = {}
    for _, _, bench, high, low, _ in datasheet.TABLE:
        for name in (high, low):
            if name:
                out[bench, name] = (value, value, value)
    return out


def test_datasheet_table_keeps_corner_order_and_source(tmp_path):
    from caurb import datasheet
    values = every_figure()
    values["dc", "idrv_hi_ma"] = (23.98, 14.46, 36.52)
    fake_run(tmp_path, values)
    text = datasheet.table(tmp_path, "signoff run signoff/caurb.toml")
    assert "| Driver current | high | 23.98 | 14.46 | 36.52 | mA | extracted core |" in text
    assert "| Driver current, model | high | 1.00 | 1.00 | 1.00 | mA | model |" in text


def test_datasheet_table_needs_every_figure(tmp_path):
    from caurb import datasheet
    values = every_figure()
    del values["sp", "k_min_lo"]
    fake_run(tmp_path, values)
    with pytest.raises(MeasureError):
        datasheet.table(tmp_path, "run")


def test_datasheet_figure_printed_twice_with_two_values_fails(tmp_path):
    from caurb import datasheet
    folder = tmp_path / "spec" / "dc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ratio = 0.25\nratio = 0.26\n")
    with pytest.raises(MeasureError):
        datasheet.printed(folder)
