"""The spine end to end: layout signs off, and the extracted core is measured at every corner."""
import math

from conftest import record
from orrery import kit


def test_drc_clean(flow_result):
    assert sum(flow_result.drc.values()) == 0, flow_result.drc


def test_lvs_match(flow_result):
    assert flow_result.lvs[0], flow_result.lvs[1]


def test_guard_ring_closed(flow_result):
    assert flow_result.guard[0], flow_result.guard[1]


def test_every_corner_measured_on_both_views(flow_result):
    for view in ("schematic", "extracted"):
        for c in kit.CORNERS:
            m = flow_result.meas[view][c]
            assert 10 < m["f0_ghz"] < 30 and m["amp_v"] > 0.1 and 0 < m["power_mw"] < 50, (view, c, m)
            assert len(m["band"]["f0"]) == 7 and not any(math.isnan(f) for f in m["band"]["f0"]), (view, c)


def test_parasitics_got_in(flow_result):
    """Extraction adds wiring capacitance to the tank: f0 must drop, and not by nothing."""
    for c in kit.CORNERS:
        f_s = flow_result.meas["schematic"][c]["f0_ghz"]
        f_x = flow_result.meas["extracted"][c]["f0_ghz"]
        assert f_x < f_s, (c, f_s, f_x)
    record("flow", {"size_um": flow_result.size_um, "seconds": flow_result.seconds})
