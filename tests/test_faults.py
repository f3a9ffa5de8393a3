"""Planted faults, made on the fly (no GDS in git): each must be caught by the check that owns
it, for its own reason, and not by the checks it is isolated from, or CI fails.  The layout
faults are patches (tests/faults/layout_patches.py) applied here to a copy of the generator or
of the schematic CDL, then signed off against the original CDL: the product has no fault switch."""
import dataclasses
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CI, record
from faults.layout_patches import CONNECTIVITY, DEVICE_PARAMS, DRC, FAULTS as LAYOUT_FAULTS, LVS, RING
from orrery import kit, layout, measure, netlist, spec
from signoff import connectivity, device_params, drc, guard_ring, lvs

SCH = kit.REPO / "design" / "core" / "lc_core.sch"
FAULTS = CI / "faults"


@pytest.fixture(scope="module")
def cdl(need_kit):
    return netlist.netlist(SCH, FAULTS / "netlist", lvs=True)


def replace_once(text: str, old: str, new: str, where: str) -> str:
    """text with the one occurrence of `old` replaced: a patch that no longer fits (0 or 2+
    places) must fail here, not plant something else."""
    n = text.count(old)
    if n != 1:
        raise ValueError(f"{where}: the snippet to replace occurs {n} times, expected exactly once:\n{old}")
    return text.replace(old, new)


def patch_cdl(text: str, edits, where: str) -> str:
    """CDL text with each (device, parameter, old, new) edit made on that device's one line."""
    lines = text.splitlines()
    for dev, key, old, new in edits:
        at = [i for i, ln in enumerate(lines) if ln.split()[:1] == [dev]]
        if len(at) != 1:
            raise ValueError(f"{where}: device {dev} is on {len(at)} lines, expected one")
        lines[at[0]] = replace_once(lines[at[0]] + " ", f" {key}={old} ", f" {key}={new} ", f"{where}: {dev}").rstrip()
    return "\n".join(lines) + "\n"


def build_faulty(fault, cdl):
    """(run folder, GDS) of the layout with `fault` planted in a copy of the generator or of the CDL."""
    run = FAULTS / fault.name
    shutil.rmtree(run, ignore_errors=True)  # the kit decks need fresh run folders
    run.mkdir(parents=True)
    script, layout_cdl = layout.GENERATOR, cdl
    if fault.old:
        script = run / layout.GENERATOR.name
        script.write_text(replace_once(layout.GENERATOR.read_text(), fault.old, fault.new, str(layout.GENERATOR)))
    if fault.cdl:
        layout_cdl = run / "lc_core_layout.cdl"  # the layout's sizes; sign-off is against `cdl`
        layout_cdl.write_text(patch_cdl(cdl.read_text(), fault.cdl, str(cdl)))
    gds, _ = layout.generate(script, layout_cdl, run / "lc_core.gds")
    return run, gds


def run_check(check: str, run, gds, cdl, lvs_run: dict) -> tuple[bool, str]:
    """(caught, message) of one sign-off check on a faulty GDS; the checks that read the kit
    LVS's result (connectivity, exact parameters) share one LVS run (lvs_run caches it)."""
    if check == DRC:
        d = drc.run_drc(gds, run / "drc", topcell="lc_core", mp=1)
        return d["violations"] > 0, ", ".join(f"{r} {n}" for r, n in d["rules"].items()) or "clean"
    if check == RING:
        ok, why, _ = guard_ring.check(gds, "lc_core")
        return not ok, why
    if "r" not in lvs_run:
        lvs_run["r"] = lvs.run_lvs(gds, cdl, run / "lvs", topcell="lc_core")
    r = lvs_run["r"]
    if check == LVS:
        return not r["match"], r["reason"]
    if check == CONNECTIVITY:
        c = connectivity.check(gds, cdl, r["lvsdb"], run / "connectivity", topcell="lc_core")
        return not c["pass"], c["reason"]
    if check == DEVICE_PARAMS:
        c = device_params.check(cdl, r["lvsdb"], run / "device_params", topcell="lc_core")
        return not c["pass"], c["reason"]
    raise ValueError(f"check={check!r}: expected one of {DRC}, {LVS}, {RING}, {CONNECTIVITY}, {DEVICE_PARAMS}")


def sign_off(fault, cdl) -> dict:
    """{check: (caught, message)} of the owner and the isolated checks on the faulty layout."""
    run, gds = build_faulty(fault, cdl)
    lvs_run: dict = {}
    return {c: run_check(c, run, gds, cdl, lvs_run) for c in (fault.owner,) + fault.clean}


@pytest.fixture(scope="module")
def signed_off(cdl):
    """Every layout fault signed off, two faults at a time, each in its own run folder: every
    check is one single-threaded tool run (DRC at mp=1), so one fault alone leaves CI's second
    core idle. {fault name: future}; each test reads its own (an error surfaces there)."""
    first = sorted(LAYOUT_FAULTS, key=lambda f: DRC not in (f.owner,) + f.clean)  # the long DRC runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {f.name: pool.submit(sign_off, f, cdl) for f in first}


@pytest.mark.parametrize("fault", LAYOUT_FAULTS, ids=lambda f: f.name)
def test_layout_fault(signed_off, fault):
    said = signed_off[fault.name].result()
    others = "; ".join(f"{c}: {'CAUGHT' if said[c][0] else 'passes'}" for c in fault.clean)
    caught, says = said[fault.owner]
    why = re.search(fault.says, says)  # the summary shows the specific reason, not the first 300 characters
    record(f"fault_{fault.name}", {"check": fault.owner, "caught": bool(caught and why),
                                   "says": why[0] if why else says[:300], "others": others, "message": says})
    assert caught, f"{fault.name} ({fault.why}): {fault.owner} did not catch it: {says}"
    assert why, f"{fault.name}: {fault.owner} failed for another reason: {says}"
    for c in fault.clean:
        assert not said[c][0], f"{fault.name} belongs to {fault.owner}, but {c} caught it: {said[c][1]}"


def test_patches_refuse_what_does_not_fit():
    """A patch whose snippet or CDL value is gone (or doubled) fails loudly."""
    with pytest.raises(ValueError, match="occurs 2 times"):
        replace_once("a a", "a", "b", "x")
    with pytest.raises(ValueError, match="MM1: the snippet to replace occurs 0 times"):
        patch_cdl("MM1 d g s b nmos w=12u l=1u\n", [("MM1", "w", "10u", "15u")], "x.cdl")
    with pytest.raises(ValueError, match="device MM9 is on 0 lines"):
        patch_cdl("MM1 d g s b nmos w=12u l=1u\n", [("MM9", "w", "12u", "15u")], "x.cdl")
    assert patch_cdl("MM1 d g s b nmos w=12u l=1u\n", [("MM1", "w", "12u", "15u")], "x.cdl") == \
        "MM1 d g s b nmos w=15u l=1u\n"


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
    # the three corners' sweeps at once: two workers leave the third alone on one core
    meas = measure.measure_core(net, run / "sim", benches=("tune",), workers=len(kit.CORNERS))
    row = next(r for r in spec.load().rows if r.id == "tuning_range")
    v = spec.judge(dataclasses.replace(row, view="schematic"), {"schematic": meas})
    record("fault_varactor", {"check": "spec checker", "caught": v.status != "met", "says": "; ".join(v.why)})
    assert v.status == "unmet", v.why
