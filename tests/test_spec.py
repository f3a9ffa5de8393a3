"""The spec table loads, names every brief row, and the checker judges figures right."""
import json
import math
from pathlib import Path

import pytest

from orrery import spec

CASES = Path(__file__).parent / "cases"


def test_table_holds_every_brief_row():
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
    ("released = false\n[[row]]\nid = 'x'\n", "missing 'parameter'"),
    ("released = 'no'\n", "released"),
    ("released = false\n[[row\n", "not valid TOML"),
])
def test_bad_spec_names_file_and_field(tmp_path, text, needle):
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert str(p) in str(e.value) and needle in str(e.value)
