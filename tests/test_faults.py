"""Planted faults, made on the fly from the generator and the schematic (no GDS in git):
each must be caught by the check that owns it, or CI fails."""
import dataclasses
import re

import pytest

from conftest import CI, record
from orrery import kit, layout, measure, netlist, spec
from signoff import drc, guard_ring, lvs

SCH = kit.REPO / "design" / "core" / "lc_core.sch"
FAULTS = CI / "faults"
SPACING_RULE = re.compile(r"^(M[1-5]|TM[12])\.b\d*$")  # metal spacing rules of the kit deck


@pytest.fixture(scope="module")
def cdl(need_kit):
    return netlist.netlist(SCH, FAULTS / "netlist", lvs=True)


def build(fault, cdl):
    run = FAULTS / fault
    gds, _ = layout.build(cdl, run / "lc_core.gds", fault=fault)
    return run, gds


def test_spacing_cut_caught_by_drc(cdl):
    run, gds = build("spacing", cdl)
    d = drc.run_drc(gds, run / "drc", topcell="lc_core")
    named = sorted(r for r in d["rules"] if SPACING_RULE.match(r))
    record("fault_spacing", {"check": "DRC", "caught": bool(named), "says": d["rules"]})
    assert named, f"DRC did not name a metal spacing rule: {d['rules']}"


@pytest.mark.parametrize("fault, needle", [
    ("open", "Mismatch"),
    ("short", "outn,outp"),
    ("pair_width", "size mismatch"),
])
def test_layout_fault_caught_by_lvs(cdl, fault, needle):
    run, gds = build(fault, cdl)
    r = lvs.run_lvs(gds, cdl, run / "lvs", topcell="lc_core")
    record(f"fault_{fault}", {"check": "LVS", "caught": not r["match"], "says": r["reason"][:300]})
    assert not r["match"], f"LVS matched a layout with fault {fault}"
    assert needle in r["reason"], r["reason"]


def test_removed_guard_ring_caught(cdl):
    run, gds = build("no_guard_ring", cdl)
    ok, why, _ = guard_ring.check(gds, "lc_core")
    record("fault_no_guard_ring", {"check": "guard ring", "caught": not ok, "says": why})
    assert not ok, why


def test_missized_varactor_flags_tuning_row(need_kit):
    """The varactor shrunk from Nx=10 to Nx=2 in the schematic: the tuning row must fail."""
    text = SCH.read_text()
    bad, n = re.subn(r"(model=sg13_hv_svaricap\n(?:[^\n}]*\n)*?Nx=)10\b", r"\g<1>2", text)
    assert n == 1, "could not find the varactor's Nx=10 in the schematic"
    run = FAULTS / "varactor"
    run.mkdir(parents=True, exist_ok=True)
    sch = run / "lc_core.sch"
    sch.write_text(bad)
    net = netlist.netlist(sch, run)
    assert "Nx=2" in net.read_text()
    meas = measure.measure_core(net, run / "sim", benches=("tune",))
    row = next(r for r in spec.load().rows if r.id == "tuning_range")
    v = spec.judge(dataclasses.replace(row, view="schematic"), {"schematic": meas})
    record("fault_varactor", {"check": "spec checker", "caught": v.status != "met", "says": "; ".join(v.why)})
    assert v.status == "unmet", v.why
