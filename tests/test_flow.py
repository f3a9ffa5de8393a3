"""The spine end to end: layout signs off, and the core is measured at every corner on the
schematic and on both extracted views (C only; RC, at each corner's paired RC corner)."""
import math

import pytest

from conftest import record
from orrery import flow, kit, netlist


def test_drc_clean(flow_result):
    assert sum(flow_result.drc.values()) == 0, flow_result.drc


def test_lvs_match(flow_result):
    assert flow_result.lvs[0], flow_result.lvs[1]


def test_guard_ring_closed(flow_result):
    assert flow_result.guard[0], flow_result.guard[1]


def test_connectivity_and_exact_parameters(flow_result):
    assert flow_result.conn[0], flow_result.conn[1]
    assert flow_result.params[0], flow_result.params[1]


def test_every_corner_measured_on_every_view(flow_result):
    """The schematic and the C-only view oscillate at every corner; the RC view either
    oscillates or says it does not (a result, reported in the unmet list), never nothing."""
    for view in flow.VIEWS:
        for c in kit.CORNERS:
            m = flow_result.meas[view][c]
            assert 0 < m["power_mw"] < 50 and len(m["band"]["f0"]) == 7, (view, c, m)
            if view == "extracted" and m.get("dead"):
                assert math.isnan(m["f0_ghz"]) and "no oscillation" in m["dead"], (c, m)
                continue
            assert 10 < m["f0_ghz"] < 30 and m["amp_v"] > 0.1, (view, c, m)
            if view != "extracted":
                assert not any(math.isnan(f) for f in m["band"]["f0"]), (view, c)


def test_parasitics_got_in(flow_result):
    """Extraction adds wiring capacitance to the tank: f0 must drop, and not by nothing."""
    for c in kit.CORNERS:
        f_s = flow_result.meas["schematic"][c]["f0_ghz"]
        f_x = flow_result.meas["extracted_c"][c]["f0_ghz"]
        assert f_x < f_s, (c, f_s, f_x)
    record("flow", {"size_um": flow_result.size_um, "seconds": flow_result.seconds})


def test_extraction_carries_wire_resistance(flow_result):
    """The RC view has resistance on the tank nets and supplies at every corner, ordered as the
    corners' RC tables are (slow metal above typical above fast); the C view has none."""
    for c in kit.CORNERS:
        rc = flow.extracted(flow_result.out, c)
        text = rc.read_text()
        assert text.count("\nRw") > 50 and f"style {kit.CORNERS[c].rc_style}" in text, c
        assert "\nR" not in flow.extracted(flow_result.out, c, "extracted_c").read_text(), c
        r = flow_result.rc[c]["r_per_net_ohm"]
        for net in ("outp", "outn", "vdd", "tail", "vss"):
            assert r[net] and all(v >= 0 for v in r[net].values()), (c, net, r.get(net))
        assert r["outp"]["XM1"] > 1.0 and r["outn"]["XM2"] > 1.0, (c, r["outp"], r["outn"])
    path = {c: flow_result.rc[c]["r_per_net_ohm"]["outp"]["XC3"] for c in kit.CORNERS}
    assert path["ss"] > path["tt"] > path["ff"], path
    # every device of the schematic is in both views, with its schematic name and size
    sch = {n[1:] if n[0] in "Xx" else n: d for n, d in netlist.subckt_devices(
        flow_result.out / "netlist" / "lc_core.spice").items()}
    for view in ("extracted", "extracted_c"):
        devs = netlist.subckt_devices(flow.extracted(flow_result.out, "tt", view))
        for name, d in sch.items():
            x = devs[f"X{name}"]
            assert x["model"] == d["model"] and all(x[k] == d[k] for k in ("w", "l") if k in d), (view, name, x, d)


def test_wire_resistance_costs_amplitude(flow_result):
    """At tt (where both extracted views oscillate) the wire resistance lowers the amplitude:
    it is loss in series with the tank, not gain."""
    c_only, rc = flow_result.meas["extracted_c"]["tt"], flow_result.meas["extracted"]["tt"]
    assert not rc.get("dead"), rc
    assert rc["amp_v"] < c_only["amp_v"], (rc["amp_v"], c_only["amp_v"])
    assert rc["f0_ghz"] == pytest.approx(c_only["f0_ghz"], rel=0.05)
