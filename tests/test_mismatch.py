import pytest

from caurb import mismatch

CASES = mismatch.ROOT / "tests" / "cases"


# SPREAD OF A 3SIGMA ROW

def test_spread_known_answer():
    mean, sigma, low, high, netlist = mismatch.spread(CASES / "values_3sigma.csv", "track_hi", 500)
    assert (mean, sigma, low, high, netlist) == pytest.approx((-1.0, 2.0, -7.0, 5.0, "schematic"))


def test_spread_takes_either_order():
    # track_lo lists its upper bound first
    mean, sigma, low, high, _ = mismatch.spread(CASES / "values_3sigma.csv", "track_lo", 500)
    assert (mean, sigma, low, high) == pytest.approx((-2.0, 2.0, -8.0, 4.0))


def test_spread_wrong_sample_count_fails():
    with pytest.raises(mismatch.MismatchError, match="of 50 samples"):
        mismatch.spread(CASES / "values_3sigma.csv", "track_hi", 50)


def test_spread_single_value_row_fails():
    with pytest.raises(mismatch.MismatchError, match="1 values"):
        mismatch.spread(CASES / "values_3sigma.csv", "idrv_typ", 500)


def test_spread_garbled_value_fails():
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.spread(CASES / "values_garbled.csv", "track_hi", 500)


def test_spread_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.spread(tmp_path / "values.csv", "track_hi", 500)


def test_nominal_known_answer_and_nan():
    assert mismatch.nominal(CASES / "values_3sigma.csv", "track_lo_nominal") == pytest.approx(-2.47008)
    with pytest.raises(mismatch.MismatchError, match="NaN"):
        mismatch.nominal(CASES / "values_garbled.csv", "track_lo_nominal")


def corner_run(tmp_path, cells):
    run = tmp_path / "slow" / "spec"
    (run / "dc" / "slow").mkdir(parents=True)
    (run / "values.csv").write_text((CASES / "values_3sigma.csv").read_text())
    (run / "dc" / "slow" / "cells.spice").write_text(cells)
    return tmp_path / "slow"


def test_table_rows_per_corner(tmp_path):
    run = corner_run(tmp_path, "* caurb_core, extracted by Magic\n.subckt caurb_core vdd vss\n.ends\n")
    text = mismatch.table([run], 500)
    assert "| slow | track_hi_pct (%) | core | -1.00 | 2.00 | -7.00 | 5.00 |" in text
    assert "| slow | ratio | core | 0.2460 | 0.0020 | 0.2400 | 0.2520 |" in text


def test_table_names_an_extracted_ip(tmp_path):
    cells = "".join(f"* {leaf}, extracted by Magic\n.subckt {leaf} vdd vss\n.ends\n"
                    for leaf in mismatch.LEAVES)
    run = corner_run(tmp_path, cells)
    assert "| slow | track_lo_pct (%) | IP |" in mismatch.table([run], 500)


def test_netlist_with_every_leaf_but_an_absent_register_extracted_is_the_analog_ip():
    cells = "".join(f"* {leaf}, extracted by Magic\n.subckt {leaf} vdd vss\n.ends\n"
                    for leaf in mismatch.LEAVES if leaf != "caurb_trim")
    assert mismatch.netlist_of(cells) == "analog"
    # with the register's schematic in the file, the IP is not wholly extracted
    assert mismatch.netlist_of(cells + ".subckt caurb_trim vdd vss\n.ends\n") == "core"


def test_netlist_with_four_leaves_extracted_is_the_core():
    cells = "".join(f"* {leaf}, extracted by Magic\n" for leaf in mismatch.LEAVES[:4])
    assert mismatch.netlist_of(cells) == "core"


def test_table_names_a_schematic_core(tmp_path):
    run = corner_run(tmp_path, "* The cells of bench dc\n.subckt caurb_core vdd vss\n.ends\n")
    assert "| slow | track_lo_pct (%) | schematic |" in mismatch.table([run], 500)


def test_table_without_the_core_fails(tmp_path):
    run = corner_run(tmp_path, "* The cells of bench dc\n.subckt caurb_ref vdd vss\n.ends\n")
    with pytest.raises(mismatch.MismatchError, match="no subcircuit caurb_core"):
        mismatch.table([run], 500)


def test_table_without_the_cells_file_fails(tmp_path):
    run = corner_run(tmp_path, "")
    (run / "spec" / "dc" / "slow" / "cells.spice").unlink()
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.table([run], 500)


# SCRATCH COPIES

def test_switch_off_keeps_only_the_group():
    text = ("xrep1 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u $ piece\n"
            "xdrv1 d g s vss sg13_lv_nmos w=40u l=0.26u\n"
            "xcwg g vss cparasitic c=150f\n")
    out = mismatch.switch_off(text, "caurb_core", r"xrep\d+").splitlines()
    assert out[0] == "xrep1 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u $ piece"
    assert out[1].endswith(" mm_ok=0")
    assert out[2] == "xcwg g vss cparasitic c=150f"


def test_switch_off_without_group_marks_every_kit_device():
    text = "xr1 a b vss rppd w=1u l=2u b=0 $ 1 kohm\nxc1 a vss cap_cmim w=5u l=5u\n"
    out = mismatch.switch_off(text, "caurb_feed", None).splitlines()
    assert out == ["xr1 a b vss rppd w=1u l=2u b=0 mm_ok=0 $ 1 kohm",
                   "xc1 a vss cap_cmim w=5u l=5u mm_ok=0"]


def test_every_device_in_exactly_one_group():
    mismatch.check_groups(mismatch.ROOT)


def test_device_outside_every_group_fails(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "caurb_core.sp").write_text("xnew a b c vss sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(mismatch.MismatchError, match="0 breakdown groups"):
        mismatch.check_groups(tmp_path)


def test_nudge_moves_only_the_named_instances():
    text = ("xrep1 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u\n"
            "xdrv1 d g s vss sg13_lv_nmos w=40u l=0.26u\n")
    out = mismatch.nudge(text, "rep", "l", 0.002).splitlines()
    assert out[0] == "xrep1 vrd vgr sr vss sg13_lv_nmos w=16u l=0.262u"
    assert out[1] == "xdrv1 d g s vss sg13_lv_nmos w=40u l=0.26u"


def test_geometry_counts_and_sizes():
    text = "".join(f"xrep{i} vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u ng=2\n" for i in range(5))
    assert mismatch.geometry(text, "rep") == (5, 16.0, 0.26)
    with pytest.raises(mismatch.MismatchError):
        mismatch.geometry(text + "xrep9 vrd vgr sr vss sg13_lv_nmos w=8u l=0.26u\n", "rep")


def test_lift_gate_puts_the_source_on_the_feed_output():
    text = "xfeed vgr vt vf g vss caurb_feed\n"
    out = mismatch.lift_gate(text, 1).splitlines()
    assert out == ["xfeed vgr vt vf g_feed vss caurb_feed", "vlift g g_feed 1m"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.lift_gate("xota vdd vss g caurb_ota\n", 1)


# DOCUMENT

def test_splice_replaces_only_its_section(tmp_path):
    doc = tmp_path / "mismatch.md"
    begin = mismatch.BEGIN.format(name="table", target="mismatch",
                                  command="python3 -m caurb.mismatch table")
    end = mismatch.END.format(name="table")
    doc.write_text(f"intro\n{begin}\nold\n{end}\noutro\n")
    mismatch.splice(doc, "table", "mismatch", "new")
    assert doc.read_text() == f"intro\n{begin}\nnew\n{end}\noutro\n"


def test_splice_without_markers_fails(tmp_path):
    doc = tmp_path / "mismatch.md"
    doc.write_text("no markers\n")
    with pytest.raises(mismatch.MismatchError, match="exactly one"):
        mismatch.splice(doc, "table", "mismatch", "new")


# CROSSINGS TABLE

CROSSING_CASES = CASES / "crossings"


def crossing_rows(text):
    return {tuple(cell.strip() for cell in line.strip("|").split("|"))[:2]:
            [float(cell) for cell in line.strip("|").split("|")[2:]]
            for line in text.splitlines() if line.startswith("| cold |")}


def test_crossings_known_answer():
    rows = crossing_rows(mismatch.crossings([CROSSING_CASES / "cold"], 4))
    assert rows[("cold", "track_hi_pct (%)")] == pytest.approx(
        [2.5, 1.29, 2.5 - 3 * 1.291, 2.5 + 3 * 1.291, 1.0, 4.0], abs=0.006)
    assert rows[("cold", "track_lo_pct (%)")] == pytest.approx(
        [-1.0, 2.58, -1.0 - 3 * 2.582, -1.0 + 3 * 2.582, -4.0, 2.0], abs=0.006)
    assert rows[("cold", "ratio")] == pytest.approx(
        [0.25, 0.0082, 0.2255, 0.2745, 0.24, 0.26], abs=6e-5)


def test_crossings_reads_only_the_samples_asked():
    # the first two samples alone: track_hi 1 and 4
    rows = crossing_rows(mismatch.crossings([CROSSING_CASES / "cold"], 2))
    assert rows[("cold", "track_hi_pct (%)")][:2] == pytest.approx([2.5, 2.12], abs=0.006)


def test_crossings_missing_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="cold_sample_5"):
        mismatch.crossings([CROSSING_CASES / "cold"], 5)


def test_crossings_nan_fails():
    with pytest.raises(mismatch.MismatchError, match="NaN"):
        mismatch.crossings([CROSSING_CASES / "garbled"], 2)


def test_crossings_figure_printed_twice_fails():
    with pytest.raises(mismatch.MismatchError, match="twice"):
        mismatch.crossings([CROSSING_CASES / "twice"], 2)


def test_crossings_single_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="at least 2"):
        mismatch.crossings([CROSSING_CASES / "cold"], 1)


# TRIM TABLE

def write_trim_samples(root, corner, samples):
    for index, (low, high) in enumerate(samples, 1):
        folder = root / corner / "spec" / "codes" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            f"step_min_pct = {low}\nstep_max_pct = {high}\n"
            "scale0_pct = 75.5\nscale15_pct = 121.2\n")
    return root / corner


def trim_rows(text, corner):
    return {line.strip("|").split("|")[1].strip(): [float(c) for c in line.strip("|").split("|")[2:]]
            for line in text.splitlines() if line.startswith(f"| {corner} |")}


def test_trim_known_answer(tmp_path):
    run = write_trim_samples(tmp_path, "slow", [(3.0, 3.1), (2.0, 3.3), (3.5, 4.0)])
    text = mismatch.trim([run], 3)
    rows = trim_rows(text, "slow")
    assert rows["smallest step (%)"][:2] == pytest.approx([2.8333, 0.7638], abs=1e-3)
    assert rows["smallest step (%)"][4:] == pytest.approx([2.0, 3.5])
    assert rows["largest step (%)"][5] == pytest.approx(4.0)
    assert "slow: 0 of 3." in text


def test_trim_lists_the_samples_that_miss(tmp_path):
    # a step too small, a step down and a step too large, each in one sample
    run = write_trim_samples(tmp_path, "fast", [(1.5, 3.1), (3.0, 3.2), (-0.2, 3.0), (3.0, 4.7)])
    assert "fast: 3 of 4 (samples 1, 3, 4)" in mismatch.trim([run], 4)


def test_trim_missing_figure_fails(tmp_path):
    run = write_trim_samples(tmp_path, "tt", [(3.0, 3.1), (3.0, 3.1)])
    log = run / "spec" / "codes" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("scale15_pct", "scale15"))
    with pytest.raises(mismatch.MismatchError, match="no scale15_pct"):
        mismatch.trim([run], 2)


def test_trim_missing_sample_fails(tmp_path):
    run = write_trim_samples(tmp_path, "tt", [(3.0, 3.1), (3.0, 3.1)])
    with pytest.raises(mismatch.MismatchError, match="tt_sample_3"):
        mismatch.trim([run], 3)
