from pathlib import Path

import numpy as np
import pytest

from caurb import post

US = 1e-6
CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def approach(t, start, final, t_step, tau):
    after = t >= t_step
    y = np.full_like(t, start)
    y[after] = final + (start - final) * np.exp(-(t[after] - t_step) / tau)
    return y


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# TOGGLE

def toggle_record(tau_down, tau_up, final_up=24e-3):
    t = np.linspace(0, 25 * US, 25001)
    down = approach(t, 24e-3, 6e-3, 5 * US, tau_down)
    up = approach(t, 6e-3, final_up, 15 * US, tau_up)
    idrv = np.where(t < 15 * US, down, up)
    return {"time": t, "idrv": idrv, "op_hi": np.full_like(t, 24e-3), "op_lo": np.full_like(t, 6e-3)}


def test_toggle_known_time_constants(run_dir):
    write_wrdata(run_dir / "toggle.dat", toggle_record(0.2 * US, 0.5 * US))
    figures = post.toggle()

    # 2% of the final value, from a step of 18 mA
    assert figures["t_down_us"] == pytest.approx(0.2 * np.log(18 / 0.12), rel=2e-3)
    assert figures["t_up_us"] == pytest.approx(0.5 * np.log(18 / 0.48), rel=2e-3)


def test_toggle_edges_not_swapped(run_dir):
    write_wrdata(run_dir / "toggle.dat", toggle_record(0.5 * US, 0.2 * US))
    figures = post.toggle()
    assert figures["t_down_us"] > figures["t_up_us"]


def test_toggle_dead_after_rise_fails(run_dir):
    write_wrdata(run_dir / "toggle.dat", toggle_record(0.2 * US, 0.2 * US, final_up=0.0))
    with pytest.raises(post.MeasureError):
        post.toggle()


def test_toggle_missing_file_fails(run_dir):
    with pytest.raises(post.MeasureError):
        post.toggle()


def test_operating_point_must_be_constant(run_dir):
    record = toggle_record(0.2 * US, 0.2 * US)
    record["op_lo"] = np.linspace(6e-3, 7e-3, record["time"].size)
    write_wrdata(run_dir / "toggle.dat", record)
    with pytest.raises(post.MeasureError):
        post.toggle()


# BURST

def burst_record(final, tau, final_level=None):
    # five edges from 5 us to 13 us, each settling with tau
    t = np.linspace(0, 25 * US, 25001)
    other = 30e-3 - final
    idrv = np.full_like(t, other)
    level = other
    for number, edge in enumerate((5, 7, 9, 11, 13)):
        target = final if number % 2 == 0 else other
        if edge == 13 and final_level is not None:
            target = final_level
        idrv = np.where(t >= edge * US, approach(t, level, target, edge * US, tau), idrv)
        level = target
    return {"time": t, "idrv": idrv, "op": np.full_like(t, final)}


def test_burst_known_time_constant(run_dir):
    write_wrdata(run_dir / "burst_hi.dat", burst_record(24e-3, 0.3 * US))
    write_wrdata(run_dir / "burst_lo.dat", burst_record(6e-3, 0.2 * US))
    figures = post.burst()

    # 2% of the final value, from a step of 18 mA after the last edge
    assert figures["t_burst_hi_us"] == pytest.approx(0.3 * np.log(18 / 0.48), rel=2e-3)
    assert figures["t_burst_lo_us"] == pytest.approx(0.2 * np.log(18 / 0.12), rel=2e-3)
    assert figures["t_burst_us"] == figures["t_burst_hi_us"]


@pytest.mark.parametrize("tau_hi, tau_lo", [(0.2 * US, 0.6 * US), (0.6 * US, 0.2 * US)])
def test_burst_reports_the_slower_range(run_dir, tau_hi, tau_lo):
    write_wrdata(run_dir / "burst_hi.dat", burst_record(24e-3, tau_hi))
    write_wrdata(run_dir / "burst_lo.dat", burst_record(6e-3, tau_lo))
    figures = post.burst()
    slower = "hi" if tau_hi > tau_lo else "lo"
    faster = "lo" if slower == "hi" else "hi"
    assert figures["t_burst_us"] == figures[f"t_burst_{slower}_us"]
    assert figures[f"t_burst_{slower}_us"] > 2
    assert figures[f"t_burst_{faster}_us"] < 1.1


def test_burst_dead_after_last_edge_fails(run_dir):
    write_wrdata(run_dir / "burst_hi.dat", burst_record(24e-3, 0.2 * US, final_level=0.0))
    write_wrdata(run_dir / "burst_lo.dat", burst_record(6e-3, 0.2 * US))
    with pytest.raises(post.MeasureError):
        post.burst()


def test_burst_missing_file_fails(run_dir):
    write_wrdata(run_dir / "burst_hi.dat", burst_record(24e-3, 0.2 * US))
    with pytest.raises(post.MeasureError):
        post.burst()


@pytest.mark.parametrize("name, message", [
    ("burst_garbled.txt", "not a number"),
    ("burst_no_op.txt", "no column op"),
])
def test_burst_bad_file_fails(run_dir, name, message):
    write_wrdata(run_dir / "burst_hi.dat", burst_record(24e-3, 0.2 * US))
    (run_dir / "burst_lo.dat").write_text((CASES / name).read_text())
    with pytest.raises(post.MeasureError, match=message):
        post.burst()


# RAMP

def ramp_record(final_share, tau, ibias):
    t = np.linspace(0, 60 * US, 6001)
    idrv = approach(t, 0.0, 24e-3 * final_share, 10 * US, tau)
    return {"time": t, "idrv": idrv, "ibias": np.full_like(t, ibias), "op": np.full_like(t, 24e-3)}


def test_ramp_figures(run_dir):
    write_wrdata(run_dir / "ramp_hi.dat", ramp_record(1.0, 1 * US, 0.8e-3))
    write_wrdata(run_dir / "ramp_lo.dat", ramp_record(1.0, 2 * US, 0.4e-3))
    figures = post.ramp()
    assert figures["t_hi_us"] == pytest.approx(10 + np.log(50), rel=2e-3)
    assert figures["t_lo_us"] == pytest.approx(10 + 2 * np.log(50), rel=2e-3)
    assert figures["ibias_ma"] == pytest.approx(0.8)


@pytest.mark.parametrize("hi, lo, expected", [(1.015, 0.99, 101.5), (0.99, 1.015, 101.5), (0.985, 1.01, 98.5)])
def test_ramp_start_reports_the_farther_range(run_dir, hi, lo, expected):
    write_wrdata(run_dir / "ramp_hi.dat", ramp_record(hi, 1 * US, 0.8e-3))
    write_wrdata(run_dir / "ramp_lo.dat", ramp_record(lo, 1 * US, 0.4e-3))
    figures = post.ramp()
    assert figures["start_pct"] == pytest.approx(expected, abs=1e-3)


def test_ramp_dead_start_fails(run_dir):
    write_wrdata(run_dir / "ramp_hi.dat", ramp_record(0.0, 1 * US, 0.1e-3))
    write_wrdata(run_dir / "ramp_lo.dat", ramp_record(1.0, 1 * US, 0.1e-3))
    with pytest.raises(post.MeasureError):
        post.ramp()


# RECTIFICATION

def rect_record(shift, quiet=0.48):
    t = np.linspace(0, 1.2 * US, 120001)
    burst = t >= 0.2 * US
    vgr = quiet + burst * (shift + 0.01 * np.sin(2 * np.pi * 2.4e9 * t))
    return {"time": t, "vgr": vgr, "vgr_quiet": np.full_like(t, quiet), "t_end": np.full_like(t, 1.2 * US)}


@pytest.mark.parametrize("shift_hi, shift_lo", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_rect_absolute_shift_per_range(run_dir, shift_hi, shift_lo):
    write_wrdata(run_dir / "rect_hi.dat", rect_record(shift_hi))
    write_wrdata(run_dir / "rect_lo.dat", rect_record(shift_lo, quiet=0.37))
    figures = post.rect()
    assert figures["dv_hi_mv"] == pytest.approx(abs(shift_hi) * 1e3, abs=2e-3)
    assert figures["dv_lo_mv"] == pytest.approx(abs(shift_lo) * 1e3, abs=2e-3)


# STABILITY

def two_pole(freq, gain, p1, p2):
    return gain / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def test_stb_phase_margin_per_range(run_dir):
    freq = np.logspace(3, 9, 601)
    write_wrdata_complex(run_dir / "stb_hi.dat", freq, two_pole(freq, 1000, 1e3, 1e6))
    write_wrdata_complex(run_dir / "stb_lo.dat", freq, two_pole(freq, 1000, 1e3, 10e6))
    figures = post.stb()
    assert figures["pm_lo_deg"] > figures["pm_hi_deg"]
    # two poles: the crossing of the first case sits near the second pole
    assert 30 < figures["pm_hi_deg"] < 60
    assert figures["pm_lo_deg"] > 80


def write_wrdata_complex(path, freq, tloop):
    with open(path, "w") as stream:
        stream.write(" frequency       tloop           tloop          \n")
        for f, value in zip(freq, tloop):
            stream.write(f" {f: .8e} {value.real: .8e} {value.imag: .8e}\n")


# COMMAND LINE

def test_unknown_bench_is_refused(capsys):
    assert post.main(["nosuch"]) == 2


def test_failure_exits_non_zero(run_dir, capsys):
    assert post.main(["toggle"]) == 1
    assert "error" in capsys.readouterr().err


# TRIM STEPS

def trim_record(currents, tau=0.3 * US):
    """Driver current through the loads of benches/trim_step.sp, each code settling as
    one exponential from the last; the register starts at code 8."""
    t = np.linspace(0, 97 * US, 97001)
    idrv = np.full_like(t, currents[8])
    for code, final in enumerate(currents):
        start = post.TRIM_FIRST + code * post.TRIM_PERIOD
        after = t >= start
        idrv[after] = final + (idrv[after][0] - final) * np.exp(-(t[after] - start) / tau)
    return {"time": t, "idrv": idrv}


def test_trim_known_steps(run_dir):
    currents = [24e-3 * (24 + code) / 32 for code in range(16)]
    write_wrdata(run_dir / "trim.dat", trim_record(currents))
    figures = post.trim()

    assert figures["step_min_pct"] == pytest.approx(3.125, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(3.125, rel=1e-3)
    assert figures["scale0_pct"] == pytest.approx(75, rel=1e-3)
    assert figures["scale15_pct"] == pytest.approx(100 * 39 / 32, rel=1e-3)
    assert figures["idrv_c8_ma"] == pytest.approx(24, rel=1e-3)
    # the first load falls 25% from code 8, the largest step in the record
    assert figures["settle_max_us"] == pytest.approx(0.3 * np.log(0.25 / 0.75 / 0.02), rel=1e-2)


def test_trim_swapped_codes_give_a_negative_step(run_dir):
    currents = [24e-3 * (24 + code) / 32 for code in range(16)]
    currents[6], currents[7] = currents[7], currents[6]
    write_wrdata(run_dir / "trim.dat", trim_record(currents))
    figures = post.trim()
    assert figures["step_min_pct"] == pytest.approx(-3.125, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(6.25, rel=1e-3)


def test_trim_double_step_is_seen(run_dir):
    currents = [24e-3 * (24 + code + (code >= 12)) / 32 for code in range(16)]
    write_wrdata(run_dir / "trim.dat", trim_record(currents))
    figures = post.trim()
    assert figures["step_max_pct"] == pytest.approx(2 * 3.125, rel=1e-3)


def test_trim_settling_follows_the_time_constant(run_dir):
    currents = [24e-3 * (24 + code) / 32 for code in range(16)]
    write_wrdata(run_dir / "trim.dat", trim_record(currents, tau=0.3 * US))
    fast = post.trim()["settle_max_us"]
    write_wrdata(run_dir / "trim.dat", trim_record(currents, tau=1.5 * US))
    slow = post.trim()["settle_max_us"]
    assert 4 < slow / fast < 6


def test_trim_short_record_fails(run_dir):
    currents = [24e-3 * (24 + code) / 32 for code in range(16)]
    record = trim_record(currents)
    keep = record["time"] < 60 * US
    write_wrdata(run_dir / "trim.dat", {name: values[keep] for name, values in record.items()})
    with pytest.raises(post.MeasureError, match="before the last code"):
        post.trim()


def test_trim_missing_column_fails(run_dir):
    currents = [24e-3 * (24 + code) / 32 for code in range(16)]
    record = trim_record(currents)
    write_wrdata(run_dir / "trim.dat", {"time": record["time"], "ipa": record["idrv"]})
    with pytest.raises(post.MeasureError, match="no column idrv"):
        post.trim()


# TRIM LOAD GLITCH

CODE8 = 24e-3
CODE7 = 24e-3 * 31 / 32


def glitch_record(tau=0.3 * US, spikes=(), end=post.GLITCH_END):
    """Driver current through the two loads of benches/trim_glitch.sp, 8 to 7 and 7 to 8,
    each settling as one exponential; spikes are (time, height) triangles 4 ns wide."""
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    down, up = post.GLITCH_LOADS["down"], post.GLITCH_LOADS["up"]
    idrv = approach(t, CODE8, CODE7, down, tau)
    at_up = CODE7 + (CODE8 - CODE7) * np.exp(-(up - down) / tau)
    idrv = np.where(t >= up, approach(t, at_up, CODE8, up, tau), idrv)
    for time, height in spikes:
        idrv = idrv + height * np.clip(1 - np.abs(t - time) / 2e-9, 0, None)
    return {"time": t, "idrv": idrv}


def test_glitch_plain_steps(run_dir):
    write_wrdata(run_dir / "glitch.dat", glitch_record())
    figures = post.glitch()

    # with no glitch, the excursion is the step itself, from the old current
    assert figures["glitch_down_pct"] == pytest.approx(100 / 31, rel=1e-3)
    assert figures["glitch_up_pct"] == pytest.approx(3.125, rel=1e-3)
    assert figures["glitch_down_ua"] == pytest.approx(750, rel=1e-3)
    assert figures["glitch_up_ua"] == pytest.approx(750, rel=1e-3)
    assert figures["step_down_pct"] == pytest.approx(100 / 31, rel=1e-3)
    assert figures["beyond_down_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["beyond_up_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["glitch_max_pct"] == figures["glitch_down_pct"]


def test_glitch_spike_away_from_the_final_value(run_dir):
    up = post.GLITCH_LOADS["up"]
    write_wrdata(run_dir / "glitch.dat", glitch_record(spikes=[(up + 20e-9, -0.5e-3)]))
    figures = post.glitch()

    # the dip lands on a current that has risen 20 ns along its 0.3 us approach
    risen = 750 * (1 - np.exp(-20 / 300))
    assert figures["glitch_up_ua"] == pytest.approx(750 - risen + 500, rel=2e-3)
    assert figures["beyond_up_pct"] == pytest.approx(100 * (0.5e-3 - risen * 1e-6) / 24e-3, rel=2e-3)
    assert figures["glitch_max_pct"] == figures["glitch_up_pct"]
    assert figures["beyond_max_pct"] == figures["beyond_up_pct"]
    assert figures["glitch_down_ua"] == pytest.approx(750, rel=1e-3)


def test_glitch_spike_after_the_window_is_ignored(run_dir):
    down = post.GLITCH_LOADS["down"]
    write_wrdata(run_dir / "glitch.dat", glitch_record(spikes=[(down + 80e-9, 2e-3)]))
    figures = post.glitch()
    assert figures["glitch_down_ua"] == pytest.approx(750, rel=1e-3)
    assert figures["beyond_down_pct"] == pytest.approx(0, abs=1e-3)


def test_glitch_unsettled_final_value_fails(run_dir):
    write_wrdata(run_dir / "glitch.dat", glitch_record(tau=1.5 * US))
    with pytest.raises(post.MeasureError, match="not settled"):
        post.glitch()


def test_glitch_short_record_fails(run_dir):
    write_wrdata(run_dir / "glitch.dat", glitch_record(end=5 * US))
    with pytest.raises(post.MeasureError, match="before the current settled"):
        post.glitch()


def test_glitch_missing_column_fails(run_dir):
    record = glitch_record()
    write_wrdata(run_dir / "glitch.dat", {"time": record["time"], "ipa": record["idrv"]})
    with pytest.raises(post.MeasureError, match="no column idrv"):
        post.glitch()
