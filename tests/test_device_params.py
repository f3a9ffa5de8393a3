"""signoff/device_params.py: every drawn device equals its schematic, exactly.

Planted faults are edits the test makes to a COPY of a finished flow run's CDL.  Where the
point is that the kit LVS lets a fault through (the inductor's 5 % tolerance, the finger
count it does not compare) or that a device loses its partner, the kit LVS is rerun on the
copy and the check reads that lvsdb; a plain parameter edit is checked against the run's
own lvsdb (the layout side did not change)."""
import re

import pytest

from signoff import device_params, lvs

# CI's own flow run's files and a scratch folder: the `run` and `scratch` fixtures (conftest.py)
TOP = "lc_core"
GRID_UM = 0.005
ALL = ["CC1", "CC2", "CC3", "LL1", "LL2", "MM1", "MM2", "MM3", "MM4"]


def edited(run, scratch, name, dev, param, new):
    """A copy of the run's CDL with `param` of device `dev` set by new(old text)."""
    pat = re.compile(rf"^({re.escape(dev)}\s.*?\b{re.escape(param)}=)(\S+)", re.M)
    text, n = pat.subn(lambda m: m.group(1) + new(m.group(2)), run["cdl"].read_text())
    assert n == 1, f"{dev} {param}= not found once in {run['cdl']}"
    out = scratch / name / f"{TOP}.cdl"
    out.parent.mkdir(parents=True)
    out.write_text(text)
    return out


def um(text):
    from orrery import netlist
    return netlist.spice_value(text) * 1e6


def only_failure(res, dev, param):
    """The check failed on exactly this device and parameter; every other one passed."""
    assert not res["pass"], res["reason"]
    assert res["failed_devices"] == [dev], res["reason"]
    d = next(d for d in res["devices"] if d["name"] == dev)
    assert [p for p, v in d["params"].items() if not v["ok"]] == [param], res["lines"]
    assert all(d["ok"] for d in res["devices"] if d["name"] != dev)
    assert f"{dev} " in res["reason"] and f" {param} " in res["reason"], res["reason"]


def test_unchanged_run_passes(run, scratch):
    res = device_params.check(run["cdl"], run["lvsdb"], scratch / "unchanged", topcell=TOP)
    assert res["pass"], res["reason"]
    assert sorted(d["name"] for d in res["devices"]) == ALL
    ng = {d["name"]: d["params"]["ng"]["layout"] for d in res["devices"] if "ng" in d["params"]}
    assert ng == {"MM1": 6, "MM2": 6, "MM3": 12, "MM4": 1}  # fingers counted, not just read back


@pytest.mark.parametrize("dev, param", [("MM3", "l"), ("MM1", "w"), ("CC1", "w"), ("LL2", "s"), ("CC3", "l")])
@pytest.mark.parametrize("step", [+1, -1], ids=["up", "down"])
def test_one_grid_step_fails_that_device_only(run, scratch, dev, param, step):
    name = f"grid_{dev}_{param}_{'up' if step > 0 else 'down'}"
    cdl = edited(run, scratch, name, dev, param, lambda v: f"{um(v) + step * GRID_UM:.4f}u")
    only_failure(device_params.check(cdl, run["lvsdb"], scratch / name / "check", topcell=TOP), dev, param)


@pytest.mark.parametrize("delta_nm, fails", [(+0.6, True), (-0.6, True), (+0.4, False), (-0.4, False)])
def test_length_gate_is_half_a_nanometre(run, scratch, delta_nm, fails):
    """Just past 0.5 nm on each side fails, just inside passes: the gate, not the grid."""
    name = f"gate_{delta_nm:+}"
    cdl = edited(run, scratch, name, "CC1", "l", lambda v: f"{um(v) + delta_nm * 1e-3:.5f}u")
    res = device_params.check(cdl, run["lvsdb"], scratch / name / "check", topcell=TOP)
    if fails:
        only_failure(res, "CC1", "l")
    else:
        assert res["pass"], res["reason"]


def test_inductor_diameter_4pc_passes_kit_lvs_fails_here(need_kit, run, scratch):
    cdl = edited(run, scratch, "ind_d", "LL1", "d", lambda v: f"{um(v) * 1.04:.4f}u")
    r = lvs.run_lvs(run["gds"], cdl, scratch / "ind_d" / "lvs", topcell=TOP)
    assert r["match"], f"the kit LVS should accept 4 % on d: {r['reason']}"
    only_failure(device_params.check(cdl, r["lvsdb"], scratch / "ind_d" / "check", topcell=TOP), "LL1", "d")


def test_pair_ng_halved_passes_kit_lvs_fails_here(need_kit, run, scratch):
    cdl = edited(run, scratch, "ng", "MM1", "ng", lambda v: str(int(v) // 2))
    r = lvs.run_lvs(run["gds"], cdl, scratch / "ng" / "lvs", topcell=TOP)
    assert r["match"], f"the kit LVS does not compare ng: {r['reason']}"
    only_failure(device_params.check(cdl, r["lvsdb"], scratch / "ng" / "check", topcell=TOP), "MM1", "ng")


@pytest.mark.parametrize("case", ["extra_schematic_device", "missing_schematic_device"])
def test_unpaired_device_fails(need_kit, run, scratch, case):
    """A schematic device with no layout (an extra cmim on its own nets) or a layout device
    with no schematic (CC2 taken out of the CDL) is named; the kit LVS fails too."""
    text = run["cdl"].read_text()
    if case == "extra_schematic_device":
        text, n = re.subn(r"^\.ends", "CC4 outp vtune cap_cmim w=2.6u l=2.6u m=1\n.ends", text, flags=re.M)
    else:
        text, n = re.subn(r"^CC2 .*\n", "", text, flags=re.M)
    assert n == 1
    cdl = scratch / case / f"{TOP}.cdl"
    cdl.parent.mkdir(parents=True)
    cdl.write_text(text)
    r = lvs.run_lvs(run["gds"], cdl, scratch / case / "lvs", topcell=TOP)
    res = device_params.check(cdl, r["lvsdb"], scratch / case / "check", topcell=TOP)
    assert not r["match"] and not res["pass"], res["reason"]
    if case == "extra_schematic_device":
        assert res["failed_devices"] == ["CC4"], res["reason"]
        assert "CC4 cap_cmim: no layout device" in res["reason"], res["reason"]
    else:
        orphan = [f for f in res["reason"].split("; ") if "has no schematic device" in f]
        assert len(orphan) == 1 and "cap_cmim" in orphan[0], res["reason"]
        assert len(res["failed_devices"]) == 1 and res["failed_devices"][0].startswith("$"), res["reason"]
    assert all(d["ok"] for d in res["devices"] if d["name"] in ALL), res["lines"]


def test_bad_input_names_the_file(run, scratch, capsys):
    cdl = scratch / "no_l.cdl"
    cdl.write_text(re.sub(r"(^MM4 .*?) l=\S+", r"\1", run["cdl"].read_text(), flags=re.M))
    rc = device_params.main([str(cdl), str(run["lvsdb"]), "--run-dir", str(scratch / "bad")])
    err = capsys.readouterr().err
    assert rc == 2 and str(cdl) in err and "MM4" in err and "l=" in err, err
