"""The spec table loads, names every row of the specification, and the checker judges figures right."""
import json
import math
from pathlib import Path

import pytest

from orrery import spec

CASES = Path(__file__).parent / "cases"


def _corner_tables(corners: dict) -> str:
    return "".join(f"[corner.{c}]\n" + "".join(f"{k} = {json.dumps(v)}\n" for k, v in t.items())
                   for c, t in corners.items())


CORNER_TABLES = _corner_tables({c: vars(k) for c, k in spec.load().corners.items()})


def test_table_holds_every_specification_row():
    s = spec.load()
    ids = {r.id for r in s.rows}
    assert {"tuning_range", "core_power", "core_fom", "quad_pn_gain", "ring_lock",
            "mc_trim_penalty", "core_fom_stretch", "quad_pn_stretch"} <= ids
    for r in s.rows:
        assert r.brief and r.view and r.bench and r.conditions


def _band(f_ghz):
    return {"vtune": [0.4 * i for i in range(len(f_ghz))], "f0": [f * 1e9 for f in f_ghz]}


def _row(rid):
    return next(r for r in spec.load().rows if r.id == rid)


@pytest.mark.parametrize("f_ghz, why", [
    ([18.6, 19.0, 19.8, 20.9, 21.5], ""),
    ([19.2, 19.8, 20.9, 21.5], "does not cover"),            # misses 19 GHz
    ([18.6, 19.8, 20.9], "does not cover"),                   # misses 21 GHz
    ([18.6, math.nan, 21.5], "not contiguous"),               # a dead point
    ([18.6, 21.5, 20.0, 21.6], "not monotonic"),
])
def test_band_judgement(f_ghz, why):
    pct, got = spec.band_figure(_band(f_ghz), _row("tuning_range"))
    assert (why in got) if why else got == ""


def test_band_too_narrow_fails():
    row = _row("tuning_range")
    narrow = spec.Row(**{**row.__dict__, "band_lo": 20.0e9, "band_hi": 20.5e9})
    pct, why = spec.band_figure(_band([19.9, 20.3, 20.9]), narrow)
    assert pct == pytest.approx(5.0) and "range" in why


def test_checker_flags_misses_and_gaps():
    meas = json.loads((CASES / "measured_power_miss.json").read_text())
    s = spec.load()
    verdicts = {v.row.id: v for v in spec.check(s, meas)}
    assert verdicts["core_power"].status == "unmet"
    assert any(w.startswith("ss:") for w in verdicts["core_power"].why)
    assert verdicts["tuning_range"].status == "unmet"          # ff missing -> not all corners
    assert verdicts["core_fom"].status == "not measured"
    text = spec.render(s, list(verdicts.values()))
    assert text.count("UNMET LIST") == 1 and "core_power" in text.split("UNMET LIST")[1]


def test_gate_only_after_release():
    s = spec.load()
    verdicts = spec.check(s, {})
    assert spec.gate_failures(spec.Spec(False, s.rows), verdicts) == []
    failing = spec.gate_failures(spec.Spec(True, s.rows), verdicts)
    assert failing and all(v.row.cls == "binding" for v in failing)


@pytest.mark.parametrize("text, needle", [
    ("released = false\n" + CORNER_TABLES + "[[row]]\nid = 'x'\n", "missing 'parameter'"),
    ("released = false\n[[row]]\nid = 'x'\n", "no [corner.<name>] tables"),
    ("released = 'no'\n", "released"),
    ("released = false\n[[row\n", "not valid TOML"),
])
def test_bad_spec_names_file_and_field(tmp_path, text, needle):
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert str(p) in str(e.value) and needle in str(e.value)


def test_every_row_frozen_with_its_figure_beside_it():
    s = spec.load()
    for r in s.rows:
        assert r.frozen, f"{r.id} not frozen"
        assert r.analysis, f"{r.id}: no hand analysis"
        assert r.changed == bool(r.reason), r.id
    text = spec.render(s, spec.check(s, {}))
    assert f"FROZEN: {len(s.rows)} of {len(s.rows)} rows" in text


def _write_row(tmp_path, **over):
    """The core_power row (or core_fom with unit dB) with fields overridden, as a spec file."""
    over = dict(over)
    rid = over.pop("rid", "core_power")
    base = next(r for r in spec.load().rows if r.id == rid)
    raw = {"id": base.id, "parameter": base.parameter, "class": base.cls, "kind": base.kind,
           "unit": base.unit, "limit": base.limit, "brief": base.brief, "brief_limit": base.brief_limit,
           "frozen": True, "analysis": "x", "corners": list(base.corners), "conditions": base.conditions,
           "view": base.view, "bench": base.bench, "measure": base.measure}
    raw.update(over)
    body = "\n".join(f"{k} = {json.dumps(v)}" for k, v in raw.items() if v is not None)
    p = tmp_path / "row.toml"
    p.write_text(f"released = false\n{CORNER_TABLES}[[row]]\n{body}\n")
    return p



@pytest.mark.parametrize("over, needle", [
    ({"limit": 20.0, "reason": "r"}, None),                          # x2: the most allowed
    ({"limit": 20.01, "reason": "r"}, "factor of 2"),                # just past x2
    ({"limit": 5.0, "reason": "r"}, None),                           # /2
    ({"limit": 4.99, "reason": "r"}, "factor of 2"),                 # just past /2
    ({"limit": 12.0}, "without a 'reason'"),                         # changed, no reason
    ({"reason": "because"}, "equals the brief"),                     # reason, no change
    ({"frozen": "yes"}, "frozen"),
    ({"brief_limit": "10 mW"}, "brief_limit"),
    ({"rid": "core_fom", "limit": -176.0, "reason": "r"}, None),     # 6 dB: allowed
    ({"rid": "core_fom", "limit": -175.95, "reason": "r"}, "factor of 2"),
    ({"rid": "core_fom", "limit": -188.03, "reason": "r"}, "factor of 2"),
])
def test_limit_moves_once_by_a_factor_of_2_at_most(tmp_path, over, needle):
    p = _write_row(tmp_path, **over)
    if needle is None:
        assert spec.load(p).rows[0].changed
    else:
        with pytest.raises(spec.SpecError, match=needle) as e:
            spec.load(p)
        assert str(p) in str(e.value)


def test_corner_conditions_match_the_kit_module():
    """What the benches are told to run (kit.CORNERS: device section, temperature, supply, RC
    style and TopMetal2 sheet) is the specification's corner table."""
    from orrery import kit

    s = spec.load()
    assert set(s.corners) == set(kit.CORNERS)
    for c, want in s.corners.items():
        k = kit.CORNERS[c]
        assert (k.mos, k.temp, k.vdd, k.rc_style) == (want.mos, want.temp, want.vdd, want.rc_style), c
        assert k.tm2_rsq == pytest.approx(want.tm2_sheet, rel=1e-9), c


@pytest.mark.parametrize("edit, needle", [
    (("tt", "temp", "hot"), "temp = 'hot' is not a float"),
    (("tt", "rc", "x"), "keys"),
    (("sf", None, None), "the kit module has no corner 'sf'"),
])
def test_bad_corner_table_names_it(tmp_path, edit, needle):
    corners = {c: dict(vars(k)) for c, k in spec.load().corners.items()}
    c, k, v = edit
    if k is None:
        corners[c] = dict(corners["tt"])
    else:
        corners[c][k] = v
    p = tmp_path / "c.toml"
    p.write_text("released = false\n" + _corner_tables(corners))
    with pytest.raises(spec.SpecError, match=needle) as e:
        spec.load(p)
    assert str(p) in str(e.value)


def test_row_corner_must_be_in_the_table(tmp_path):
    p = _write_row(tmp_path, corners=["tt", "sf"])
    with pytest.raises(spec.SpecError, match="corner 'sf' unknown"):
        spec.load(p)
