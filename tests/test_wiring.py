"""The stb bench must wire the leaf cells exactly as ip/caurb.sp does, but for the probe."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {"caurb_core", "caurb_ref", "caurb_ota", "caurb_switch", "caurb_feed", "caurb_scale",
          "caurb_trim"}


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def leaf_instances(lines):
    instances = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] in LEAVES:
            instances[words[0].lower()] = (words[-1], words[1:-1])
    return instances


def top_subcircuit():
    lines = logical_lines(ROOT / "ip" / "caurb.sp")
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt caurb "))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends") and i > start)
    ports = lines[start].split()[2:]
    return ports, leaf_instances(lines[start + 1:end])


def bench_nets(ports):
    """Top-level ports as the stb bench names them."""
    return {port: port for port in ports} | {"vss": "0"}


def test_stb_wires_leaves_as_the_top_level():
    ports, top = top_subcircuit()
    bench = leaf_instances(logical_lines(ROOT / "benches" / "stb.sp"))
    assert set(bench) == set(top), "the stb bench has other leaf instances than ip/caurb.sp"

    rename = bench_nets(ports)
    probed = []
    for name, (cell, nets) in top.items():
        bench_cell, bench_nets_ = bench[name]
        assert bench_cell == cell
        expected = [rename.get(net, net) for net in nets]
        differences = [(want, got) for want, got in zip(expected, bench_nets_) if want != got]
        assert len(bench_nets_) == len(expected)
        for want, got in differences:
            probed.append((name, want, got))

    # exactly one pin moves, the OTA output, onto the probe's far side
    assert probed == [("xota", "vgr", "vgr_o")]


def test_trim_dc_wires_leaves_as_the_top_level():
    ports, top = top_subcircuit()
    bench = leaf_instances(logical_lines(ROOT / "benches" / "trim_dc.sp"))

    # the register is replaced by sources on th0 to th14, and the trim stage's supply
    # goes through an ammeter
    assert set(bench) == set(top) - {"xtrim"}
    rename = bench_nets(ports)
    moved = []
    for name, (cell, nets) in bench.items():
        top_cell, top_nets = top[name]
        assert cell == top_cell
        expected = [rename.get(net, net) for net in top_nets]
        assert len(nets) == len(expected)
        moved += [(name, want, got) for want, got in zip(expected, nets) if want != got]
    assert moved == [("xscale", "vdd", "vdd_scale")]
