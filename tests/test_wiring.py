"""The stb bench and the leaves of the trim benches (benches/trim_leaves.sp, which trim_dc.sp
and trim_codes.sp include) must wire the leaf cells exactly as ip/caurb.sp does, but for the
pins each test names."""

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


def moved_pins(bench_file):
    """The leaf instances a bench holds, and each pin it wires otherwise than ip/caurb.sp."""
    ports, top = top_subcircuit()
    bench = leaf_instances(logical_lines(ROOT / "benches" / bench_file))
    rename = bench_nets(ports)
    moved = []
    for name, (cell, nets) in bench.items():
        top_cell, top_nets = top[name]
        assert cell == top_cell
        expected = [rename.get(net, net) for net in top_nets]
        assert len(nets) == len(expected)
        moved += [(name, want, got) for want, got in zip(expected, nets) if want != got]
    return set(bench), set(top), moved


def test_stb_wires_leaves_as_the_top_level():
    bench, top, moved = moved_pins("stb.sp")
    assert bench == top, "the stb bench has other leaf instances than ip/caurb.sp"

    # exactly one pin moves, the OTA output, onto the probe's far side
    assert moved == [("xota", "vgr", "vgr_o")]


def test_trim_leaves_wire_leaves_as_the_top_level():
    bench, top, moved = moved_pins("trim_leaves.sp")

    # the register is replaced by sources on th0 to th14, and the trim stage's supply
    # goes through an ammeter
    assert bench == top - {"xtrim"}
    assert moved == [("xscale", "vdd", "vdd_scale")]


def test_trim_benches_take_their_leaves_from_one_file():
    for deck in ("trim_dc.sp", "trim_codes.sp"):
        lines = logical_lines(ROOT / "benches" / deck)
        assert ".include $ROOT/benches/trim_leaves.sp" in lines
        assert not leaf_instances(lines), f"{deck} holds leaf instances of its own"
