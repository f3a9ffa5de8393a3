"""The RC extraction's wire resistance against hand arithmetic: a Metal4 wire of L x W, an n x n
Via4 array, and a cmim on the Metal5 plate (Magic builds resistance networks between device
terminals and labels only, so the far end is a device). Magic's resistance from the label to the
cmim's bottom plate must be the kit's sheet x squares + the via resistance / n^2, within 10 %
(the landing and plate add a little), at each RC corner's own table: a factor of 2, a via
counted once for the whole array, or the wrong corner's table would all fail."""
import math

import klayout.db as kdb
import pytest

from conftest import CI
from orrery import kit
from signoff import extract

CASES = [(20.0, 1.0, 1), (20.0, 1.0, 5), (40.0, 2.0, 3)]  # (L um, W um, n): via-, wire- and mixed-bound


def structure(path, length, width, n):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("rc_probe")
    box = kdb.DBox
    side = max(3.0, n * 0.48 + 0.2)
    top.shapes(ly.layer(50, 0)).insert(box(-length, -width / 2, 0, width / 2))      # the wire, Metal4
    top.shapes(ly.layer(50, 0)).insert(box(0, -side / 2, side, side / 2))           # its landing
    top.shapes(ly.layer(67, 0)).insert(box(0, -side / 2, side + 6, side / 2 + 3))   # Metal5 plate
    x0 = (side - (n * 0.48 - 0.29)) / 2
    for i in range(n):
        for j in range(n):
            x, y = x0 + i * 0.48, -side / 2 + x0 + j * 0.48
            top.shapes(ly.layer(66, 0)).insert(box(x, y, x + 0.19, y + 0.19))      # Via4 0.19, space 0.29
    cx = side + 1.0   # a cmim beside the vias: MIM on the plate, TopMetal1 over it, its TopVia1
    top.shapes(ly.layer(36, 0)).insert(box(cx, -1.0, cx + 4, 3.0))
    top.shapes(ly.layer(126, 0)).insert(box(cx - 0.5, -1.5, cx + 4.5, 3.5))
    top.shapes(ly.layer(125, 0)).insert(box(cx + 1.8, 0.8, cx + 2.22, 1.22))
    for layer, name, x, y in ((50, "a", -length + 0.1, 0.0), (126, "t", cx + 2, 1.0)):
        for dt in (25, 2):
            top.shapes(ly.layer(layer, dt)).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))
    ly.write(str(path))
    return path


def magic_r(run, corner, length, width, n) -> float:
    gds = structure(run / "probe.gds", length, width, n)
    _, ext, _ = extract._magic(gds, "rc_probe", run / "magic", kit.corner(corner).rc_style, True)
    _, resists = extract._read_res_ext(ext.with_name("rc_probe.res.ext"))
    ends = {a for a, _, _ in resists} | {b for _, b, _ in resists}
    dev = {e for e in ends if e.startswith("a.t")}   # the cmim's bottom terminal on net a
    assert "a" in ends and len(dev) == 1, ends
    return extract.r_eff(resists, {"a"}, dev)


@pytest.mark.parametrize("corner", list(kit.CORNERS))
@pytest.mark.parametrize("length, width, n", CASES)
def test_wire_and_via_resistance_by_hand(need_kit, corner, length, width, n):
    t = kit.rc_table(kit.corner(corner).rc)
    want = t["sheet"]["metal4"] * length / width + t["contact"]["via4"] / n ** 2
    run = CI / "extract_rc" / f"{corner}_{int(length)}_{int(width)}_{n}"
    if run.exists():
        import shutil
        shutil.rmtree(run)
    run.mkdir(parents=True)
    got = magic_r(run, corner, length, width, n)
    assert math.isfinite(got) and want <= got <= 1.10 * want, (corner, length, width, n, got, want)


def test_effective_resistance_by_hand():
    """r_eff: series adds, parallel halves, a tied set is one node, a node off the path is no node."""
    net = [("a", "m", 1.0), ("m", "b", 2.0), ("a", "m2", 3.0), ("m2", "b", 3.0), ("x", "y", 1.0)]
    assert extract.r_eff(net, {"a"}, {"b"}) == pytest.approx(1 / (1 / 3 + 1 / 6))
    assert extract.r_eff(net, {"a"}, {"m"}) == pytest.approx(1 / (1 / 1 + 1 / 8))
    assert extract.r_eff(net, {"a", "m"}, {"b"}) == pytest.approx(1 / (1 / 2 + 1 / 6))
    assert extract.r_eff(net, {"a"}, {"x"}) == math.inf
    assert extract.r_eff(net, {"a"}, {"a"}) == 0.0


def test_network_reduction_keeps_dc_resistance_and_charge():
    """reduce_network: the same resistance between kept nodes, ports keep their names through a
    merge, every original node's capacitance share sums to one and lands on surviving nodes."""
    # a ladder from port p to pins a and b, with a 5 mOhm short and wire nodes of degree 2..4
    net = [("p", "p.x", 0.005), ("p.x", "n1", 1.0), ("n1", "n2", 2.0), ("n2", "a", 3.0),
           ("n1", "n3", 4.0), ("n3", "b", 1.5), ("n2", "n3", 2.5), ("n3", "n4", 0.7), ("n4", "b", 0.9)]
    keep = {"p", "a", "b"}
    red, share = extract.reduce_network(net, keep, {"p"})
    nodes = {x for r in red for x in r[:2]}
    assert nodes == keep and "p.x" not in nodes                      # all wire nodes gone, p named p
    for x, y in (("p", "a"), ("p", "b"), ("a", "b")):
        assert extract.r_eff(red, {x}, {y}) == pytest.approx(extract.r_eff(net, {x}, {y}), abs=0.006)
    for n, d in share.items():
        assert sum(d.values()) == pytest.approx(1.0) and set(d) <= keep, (n, d)
    # a node with more neighbours than allowed stays; a port never disappears
    red2, _ = extract.reduce_network(net, keep, {"p"}, max_degree=1)
    assert {"n1", "n2", "n3"} <= {x for r in red2 for x in r[:2]}
