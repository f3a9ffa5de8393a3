"""signoff/connectivity.py: every net one piece of conductor, the substrate not counted.

Each planted fault is a patch the test applies (klayout.db) to a COPY of a finished flow
run's GDS; the kit LVS is rerun on the copy, as the flow would, and the check reads its
lvsdb.  The patches find their place from the layout (the ring, the strap, the label), and
each asserts that it did what it means to, so a test cannot pass on a patch that missed."""

import pytest

from signoff import connectivity, guard_ring, lvs

# CI's own flow run's files and a scratch folder: the `run` and `scratch` fixtures (conftest.py)
TOP = "lc_core"
ACTIV, POLY, CONT, PSD, NWELL, M1, TM2, INDPIN, TM2_TEXT = (
    (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (134, 0), (27, 2), (134, 25))


def load(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(TOP)


def flat(ly, top, ld):
    import klayout.db as kdb
    return kdb.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()


def ring_of(ly, top):
    """The guard ring as guard_ring.py finds it: the substrate-tap polygon with a hole."""
    import klayout.db as kdb
    tap = (flat(ly, top, ACTIV) & flat(ly, top, PSD)) - flat(ly, top, NWELL)
    rings = [p for p in tap.each() if p.holes() > 0]
    assert len(rings) == 1, f"expected one ring, found {len(rings)}"
    return kdb.Region(rings[0]), rings[0]


def add_ptap(ly, top, center, half_um=0.15):
    """A contacted substrate tap (Activ, pSD, Cont, a Metal1 pad) centred on `center` (DPoint)."""
    import klayout.db as kdb
    c = kdb.DBox(center, center)
    for ld, h in ((ACTIV, half_um), (PSD, half_um + 0.03), (CONT, 0.08), (M1, half_um)):
        top.shapes(ly.layer(*ld)).insert(c.enlarged(h, h))


def rerun(scratch, name, gds, cdl):
    """The kit LVS on a patched copy, then the check on its lvsdb."""
    r = lvs.run_lvs(gds, cdl, scratch / name / "lvs", topcell=TOP)
    c = connectivity.check(gds, cdl, r["lvsdb"], scratch / name / "connectivity", topcell=TOP)
    return r, c


def test_unchanged_layout_passes(run, scratch):
    c = connectivity.check(run["gds"], run["cdl"], run["lvsdb"], scratch / "unchanged", topcell=TOP)
    assert c["pass"], c["reason"]
    assert c["substrate_net"] == "vss"
    assert set(c["nets"]) == {"vdd", "vss", "vtune", "iref", "outp", "outn", "tail"}
    vss = c["nets"]["vss"][0]
    assert {"MM3 S", "MM4 S", "guard ring"} <= set(vss) and any(w.startswith("pin label vss") for w in vss)


def test_ring_strap_replaced_by_substrate_tap_fails_on_vss(need_kit, run, scratch):
    """The Metal1 strap from the mirror's source bus down to the ring removed, a contacted
    ptap put under the bus: the kit LVS still matches (the substrate joins them), this fails."""
    import klayout.db as kdb
    ly, top = load(run["gds"])
    ring, ring_poly = ring_of(ly, top)
    devices = flat(ly, top, ACTIV) - ring
    m1 = ly.layer(*M1)
    straps = [s for s in top.shapes(m1).each()
              if not (kdb.Region(s.polygon) & ring).is_empty() and s.bbox().top <= devices.bbox().bottom]
    assert len(straps) == 1, f"expected one strap from the ring up to the core's bottom, found {len(straps)}"
    strap = kdb.Region(straps[0].polygon)
    top.shapes(m1).erase(straps[0])
    bus = [p for p in flat(ly, top, M1).interacting(strap).each() if (kdb.Region(p) & ring).is_empty()]
    assert len(bus) == 1, "the strap should have touched one source bus besides the ring"
    low = kdb.Box(bus[0].bbox().left, bus[0].bbox().bottom, bus[0].bbox().right, devices.bbox().bottom - 250)
    at = (kdb.Region(bus[0]) & kdb.Region(low)).bbox().center().to_dtype(ly.dbu)  # the bar below the core
    add_ptap(ly, top, at)
    tap = kdb.Region(kdb.DBox(at, at).enlarged(0.2, 0.2).to_itype(ly.dbu))
    assert (tap & (flat(ly, top, POLY) + devices)).is_empty(), "the new tap would touch a device"
    assert (flat(ly, top, M1).interacting(tap) & ring).is_empty(), "the bus still reaches the ring by Metal1"
    gds = scratch / "strap" / f"{TOP}.gds"
    gds.parent.mkdir(parents=True)
    ly.write(str(gds))

    r, c = rerun(scratch, "strap", gds, run["cdl"])
    assert r["match"], f"the kit LVS should still match through the substrate: {r['reason']}"
    assert guard_ring.check(gds, TOP)[0], "the ring itself is still closed"
    assert not c["pass"]
    assert c["split_nets"] == ["vss"], c["reason"]
    assert "only through substrate or well" in c["reason"], c["reason"]
    pieces = c["nets"]["vss"]
    with_sources = [p for p in pieces if "MM3 S" in p]
    assert len(pieces) == 2 and len(with_sources) == 1, pieces
    assert "guard ring" not in with_sources[0] and any(w.startswith("ptap island") for w in with_sources[0])


def test_cut_outp_wire_fails_on_outp(need_kit, run, scratch):
    """A slot across the TopMetal2 that carries the outp label, between it and the coil's pin."""
    import klayout.db as kdb
    ly, top = load(run["gds"])
    label = next(t for t in top.shapes(ly.layer(*TM2_TEXT)).each() if t.text_string == "outp").text_pos
    tm2 = ly.layer(*TM2)
    wire = next(s for s in top.shapes(tm2).each() if s.polygon.inside(label))
    pin = flat(ly, top, INDPIN).interacting(kdb.Region(wire.polygon)).bbox()
    b = wire.bbox()
    x = pin.right + 250 if pin.center().x < label.x else pin.left - 750  # 0.25 um clear of the pin
    assert not x - 500 < label.x < x + 1000, "the slot would pass next to the label"
    cut = kdb.Region(wire.polygon) - kdb.Region(kdb.Box(x, b.bottom - 10, x + 500, b.top + 10))
    top.shapes(tm2).erase(wire)
    top.shapes(tm2).insert(cut)
    assert cut.count() == 2, "the slot must cut the wire in two"
    gds = scratch / "cut" / f"{TOP}.gds"
    gds.parent.mkdir(parents=True)
    ly.write(str(gds))

    r, c = rerun(scratch, "cut", gds, run["cdl"])
    assert not c["pass"]
    assert c["split_nets"] == ["outp"], c["reason"]
    coil = [p for p in c["nets"]["outp"] if "LL1 inductor_2" in p]
    assert len(coil) == 1 and "pin label outp (tm2)" not in coil[0], c["nets"]["outp"]
    assert "sees it open too" in c["reason"] and not r["match"], (r["reason"], c["reason"])


def test_floating_ptap_island_fails_on_vss(need_kit, run, scratch):
    """A contacted tap with its own Metal1 pad, inside the ring, tied to nothing by metal."""
    import klayout.db as kdb
    ly, top = load(run["gds"])
    _, ring_poly = ring_of(ly, top)
    hole = kdb.Region(kdb.Polygon(list(ring_poly.each_point_hole(0))))
    um = round(1 / ly.dbu)
    used = kdb.Region()
    for ld in (ACTIV, POLY, PSD, NWELL, CONT, M1):
        used += flat(ly, top, ld)
    free = (hole - used.sized(um)).sized(-um // 2)  # 1 um clear of everything, 0.5 um inside
    assert not free.is_empty(), "no free spot inside the ring"
    add_ptap(ly, top, connectivity.inside(next(free.each()), ly.dbu))
    gds = scratch / "island" / f"{TOP}.gds"
    gds.parent.mkdir(parents=True)
    ly.write(str(gds))

    r, c = rerun(scratch, "island", gds, run["cdl"])
    assert r["match"], f"a substrate tap alone should not upset the kit LVS: {r['reason']}"
    assert not c["pass"] and c["split_nets"] == ["vss"], c["reason"]
    alone = [p for p in c["nets"]["vss"] if all(w.startswith("ptap island") for w in p)]
    assert len(alone) == 1 and len(c["nets"]["vss"]) == 2, c["nets"]["vss"]


def test_bad_input_names_the_file(run, scratch, capsys):
    text = scratch / "not_an_lvsdb.lvsdb"
    text.write_text("this is not an LVS database\n")
    rc = connectivity.main([str(run["gds"]), str(run["cdl"]), str(text), "--run-dir", str(scratch / "bad")])
    err = capsys.readouterr().err
    assert rc == 2 and str(text) in err and "LVS database" in err, err
