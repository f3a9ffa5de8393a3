"""What the benches and the extraction actually ran, held to the specification's conditions:
for every row the flow measures and every corner it lists, each run folder's corner.spice
(device section, temperature, supply, the coil's TopMetal2 sheet) and the netlist it simulated
(the RC corner it was extracted at) must be the specification's corner table."""
import re
import shutil

import pytest

from conftest import CI
from orrery import spec

# where the flow runs each row's bench, per view ({v}: the view's folder, {c}: the corner)
RUNS = {
    "tuning_range": ["sim/{v}/tune_{c}"],
    "core_power": ["sim/{v}/tran_{c}"],
    "core_fom": ["{pn}/{c}/isf/pilot", "{pn}/{c}/isf/kick", "{pn}/{c}/noise"],
    "core_fom_stretch": ["{pn}/{c}/isf/pilot", "{pn}/{c}/isf/kick", "{pn}/{c}/noise"],
}
# rows whose benches the core's flow does not run, and why (the unmet list carries them)
NOT_BY_FLOW = {
    "quad_pn_gain": "quad-core phase-noise bench: a later issue",
    "ring_lock": "measured by the coupling record (make coupling, tests/test_coupling.py) on the schematic view",
    "mc_trim_penalty": "Monte Carlo with trim: a later issue",
    "quad_pn_stretch": "quad-core phase-noise bench: a later issue",
}
PN = {"extracted": "pn", "extracted_c": "pn_c"}


def ran(run_dir) -> dict:
    """The conditions one bench run folder holds: from its corner.spice and its dut.spice."""
    text = (run_dir / "corner.spice").read_text()

    def one(pattern, what):
        hits = re.findall(pattern, text, re.M)
        if len(hits) != 1:
            raise AssertionError(f"{run_dir}/corner.spice: {len(hits)} {what} lines")
        return hits[0]
    out = {"mos": one(r"^\.lib cornerMOSlv\.lib (\S+)$", "cornerMOSlv"),
           "mos_hv": one(r"^\.lib cornerMOShv\.lib (\S+)$", "cornerMOShv"),
           "temp": float(one(r"^\.temp (\S+)$", ".temp")), "vdd": float(one(r"^\.param vdd=(\S+)$", "vdd")),
           "tm2_sheet": float(one(r"^\.param tm2_rsq=(\S+)$", "tm2_rsq"))}
    style = re.search(r"style (\S+?),?$", (run_dir / "dut.spice").read_text(), re.M)
    out["rc_style"] = style.group(1) if style else None   # None: a schematic netlist
    return out


def mismatches(got: dict, want: spec.Conditions, extracted: bool) -> list[str]:
    bad = [f"{k} {got[k]!r} vs the specification's {getattr(want, k)!r}" for k in ("mos", "temp", "vdd", "tm2_sheet")
           if got[k] != getattr(want, k)]
    if got["mos_hv"] != want.mos:
        bad.append(f"mos_hv {got['mos_hv']!r} vs {want.mos!r}")
    if extracted and got["rc_style"] != want.rc_style:
        bad.append(f"rc_style {got['rc_style']!r} vs the specification's {want.rc_style!r}")
    if not extracted and got["rc_style"] is not None:
        bad.append(f"a schematic run simulated an extracted netlist ({got['rc_style']})")
    return bad


def test_every_row_is_run_or_said_why():
    ids = {r.id for r in spec.load().rows}
    assert ids == set(RUNS) | set(NOT_BY_FLOW), ids ^ (set(RUNS) | set(NOT_BY_FLOW))
    assert not set(RUNS) & set(NOT_BY_FLOW)


def test_benches_ran_the_specified_conditions(flow_result):
    s = spec.load()
    out, checked = flow_result.out, 0
    for row in s.rows:
        if row.id not in RUNS:
            continue
        for c in row.corners:
            want = s.corners[c]
            views = [row.view] + (["schematic"] if row.measure in ("band", "power_mw") else [])
            if row.view == "extracted":
                views.append("extracted_c")
            for v in views:
                m = flow_result.meas[v][c]
                if row.measure == "fom_1mhz" and (m.get("dead") or "fom_1mhz" not in m):
                    continue  # no phase-noise run: a dead core (the row says so), or CI's short form of the C view
                for pattern in RUNS[row.id]:
                    d = out / pattern.format(v=v, c=c, pn=PN.get(v, "pn"))
                    bad = mismatches(ran(d), want, v != "schematic")
                    assert not bad, f"{row.id} at {c}, {v} view, {d}: {bad}"
                    checked += 1
    assert checked >= 30, checked


def test_extraction_ran_each_corners_rc_style(flow_result):
    s = spec.load()
    for c, want in s.corners.items():
        for run in ("magic", "magic_rc"):
            ext = flow_result.out / "extract" / c / run / "lc_core.ext"
            styles = re.findall(r"^style (\S+)$", ext.read_text(), re.M)
            assert styles == [want.rc_style], (c, run, styles)


@pytest.mark.parametrize("line, new, needle", [
    (".temp 27", ".temp 27.1", "temp"),
    (".param vdd=1.2", ".param vdd=1.19", "vdd"),
    (".lib cornerMOSlv.lib mos_tt", ".lib cornerMOSlv.lib mos_ss", "mos"),
    (".lib cornerMOShv.lib mos_tt", ".lib cornerMOShv.lib mos_ff", "mos_hv"),
    (".param tm2_rsq=0.011", ".param tm2_rsq=0.015", "tm2_sheet"),
    ("style ngspice()", "style ngspice(hrhc)", "rc_style"),
])
def test_a_run_off_its_conditions_is_caught(flow_result, line, new, needle):
    """A copy of the tt RC tran run folder with one condition changed just past it fails,
    naming the condition, while the untouched copy passes."""
    src = flow_result.out / "sim" / "extracted" / "tran_tt"
    d = CI / "conditions_fault" / needle
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    for f in ("corner.spice", "dut.spice"):
        shutil.copy(src / f, d / f)
    want = spec.load().corners["tt"]
    assert mismatches(ran(d), want, True) == []
    for f in ("corner.spice", "dut.spice"):
        text = (d / f).read_text()
        if line in text:
            assert text.count(line) == 1
            (d / f).write_text(text.replace(line, new))
            break
    else:
        pytest.fail(f"{line!r} is in neither file of {src}")
    bad = mismatches(ran(d), want, True)
    assert len(bad) == 1 and bad[0].startswith(needle + " "), bad
