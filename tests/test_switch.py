"""The coupling switch cell's figures (orrery/switch.py) and their independent checks.

Benches run once per session in a pytest temporary folder (not build/): the drawn cell at
W 20 um at tt (with the small- and large-signal transients) and at ss and ff (.ac, op, Ron),
and the cell with its well diodes reversed (a planted fault). About 27 s wall, 48 s CPU,
on 2 cores.
"""
import copy
import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from orrery import kit, netlist, switch

W_DRAWN = 20.0  # um per side: 2 x 10u in the schematic


@pytest.fixture(scope="module")
def cell(need_kit, tmp_path_factory):
    return switch.cell_netlist(tmp_path_factory.mktemp("switch_cell"))


@pytest.fixture(scope="module")
def figs(cell, tmp_path_factory):
    """{corner: Figures} of the drawn cell; tt with both transients."""
    root = tmp_path_factory.mktemp("switch")
    pts = [switch.Point(switch.CELL, c, W_DRAWN, small_tran=(c == "tt"), large_tran=(c == "tt"))
           for c in ("tt", "ss", "ff")]
    return {f.corner: f for f in switch.characterise(root, points=pts)}


@pytest.fixture(scope="module")
def reversed_wells(cell, tmp_path_factory):
    """Planted fault: the cell with each well diode's pins swapped (substrate on the NWell pin)."""
    dut = switch.dut_text(switch.scheme_text(switch.CELL, cell), switch.CELL)
    good = switch.well_include(dut)
    bad = re.sub(r"^(XDW\S+) (\S+) (\S+) ", r"\1 \3 \2 ", good, flags=re.M)
    assert bad != good
    root = tmp_path_factory.mktemp("switch_fault")
    with ThreadPoolExecutor(max_workers=switch.MAX_BENCHES) as pool:
        return switch.measure(switch.Point(switch.CELL, "tt", W_DRAWN), root, cell, pool, wells=bad)


# --- the cell as drawn ------------------------------------------------------------------
def test_cell_ports_and_mirrored_pairs(cell):
    text = cell.read_text()
    pairs = switch.pairs(text, str(cell))  # raises unless mirrored, equal, one gate and well
    assert list(switch._subckt(text, str(cell))[1]) == list(switch.PORTS)
    for side, (a, b) in pairs.items():
        assert a.model == b.model == kit.PMOS_HV
        assert (a.nets[0], a.nets[2]) == (b.nets[2], b.nets[0])
        assert a.nets[1] != b.nets[3]  # gate and well are separate nets
        assert netlist.spice_value(a.params["w"]) * 2 == pytest.approx(W_DRAWN * 1e-6)
    assert {pairs["p"][0].nets[1], pairs["n"][0].nets[1]} == {"gp", "gn"}
    assert {pairs["p"][0].nets[3], pairs["n"][0].nets[3]} == {"wp", "wn"}


def test_pairs_rejects_a_pair_that_is_not_mirrored(cell):
    text = cell.read_text().replace("XMP2 sp_j gp sp_i wp", "XMP2 sp_i gp sp_j wp")
    with pytest.raises(ValueError, match="not a mirrored pair"):
        switch.pairs(text)
    with pytest.raises(ValueError, match="differ in size"):
        switch.pairs(cell.read_text().replace("XMP2 sp_j gp sp_i wp sg13_hv_pmos w=10u",
                                              "XMP2 sp_j gp sp_i wp sg13_hv_pmos w=9u"))


def test_variant_resizes_only_the_switch(cell):
    text = cell.read_text()
    new = switch.variant(text, w_um=20, ng=4, l_um=0.5, r_scale=2)
    old_devs = {d.name: d for d in switch._subckt(text, "old")[2]}
    for d in switch._subckt(new, "new")[2]:
        o = old_devs[d.name]
        assert d.nets == o.nets and d.model == o.model
        if d.model == kit.PMOS_HV:
            assert (d.params["w"], d.params["ng"], d.params["l"]) == ("10u", "4", "0.5u")
        elif d.name.startswith("XRD"):  # the vsd divider is no feed
            assert d.params == o.params
        elif d.model == kit.RHIGH:
            assert netlist.spice_value(d.params["l"]) == pytest.approx(2 * netlist.spice_value(o.params["l"]))
        else:
            assert d.params == o.params
    assert switch.variant(text).splitlines() == text.splitlines()


def test_variant_coupling_cap_and_divider_tap(cell):
    """cc_um resizes only the four port cmims; vsd_v moves the divider's tap, its total kept:
    vsd = vdd + (vbulk - vdd) R(vsd-vdd) / R(total) (the op reads 1.600 V for 1.6)."""
    devs = {d.name: d for d in switch._subckt(switch.variant(cell.read_text(), cc_um=20, vsd_v=1.6), "v")[2]}
    for name, d in devs.items():
        if d.model == kit.CMIM:
            want = "20u" if name in ("XCPI", "XCPJ", "XCNI", "XCNJ") else "5u"
            assert (d.params["w"], d.params["l"]) == (want, want), name
    l_top, l_bot = (netlist.spice_value(devs[n].params["l"]) for n in ("XRD1", "XRD2"))
    assert l_top + l_bot == pytest.approx(72e-6)
    assert kit.VDD + (kit.VBULK - kit.VDD) * l_bot / (l_top + l_bot) == pytest.approx(1.6)
    with pytest.raises(ValueError, match="vdd < vsd_v < vbulk"):
        switch.variant(cell.read_text(), vsd_v=2.5)


# --- the well diode's size -------------------------------------------------------------
def test_sd_strips_are_the_models_own():
    """The strips from the DRC rules equal the z1/z2 defaults of the kit's sg13_hv_pmos
    (its S/D area and perimeter formulas): an independent source for the same geometry."""
    lib = (kit.models_dir() / "sg13g2_moshv_mod.lib").read_text()
    head = re.search(r"^\.subckt sg13_hv_pmos\b.*?(?=^\s*$)", lib, re.M | re.S).group(0)
    z1 = netlist.spice_value(re.search(r"\bz1=(\S+)", head).group(1)) * 1e6
    z2 = netlist.spice_value(re.search(r"\bz2=(\S+)", head).group(1)) * 1e6
    assert switch.sd_strips() == pytest.approx((z1, z2))


def test_well_area_by_hand(need_kit):
    # a side of 2 x (w 7u, ng 2, l 0.4u). Row 2*0.4 + 2*0.34 + 0.38 = 1.86 um;
    # x = 2*1.86 + Act.b 0.21 + 2*NW.c1 0.62 = 5.17 um; y = NW.c1 0.62 + 3.5 + 0.21 + ntap
    # 0.30 + NW.e1 0.62 = 5.25 um
    x, y = switch.well_area(7e-6, 2, 0.4e-6)
    assert (x * 1e6, y * 1e6) == pytest.approx((5.17, 5.25))
    # more fingers: a shorter, longer well of larger area (more strips)
    x4, y4 = switch.well_area(7e-6, 4, 0.4e-6)
    assert x4 > x and y4 < y and x4 * y4 > x * y
    with pytest.raises(ValueError, match="ng a positive integer"):
        switch.well_area(7e-6, 0, 0.4e-6)


def test_well_include_nwell_first_and_only_floating_wells(cell):
    lines = [ln.split() for ln in switch.well_include(cell.read_text()).splitlines() if ln.startswith("X")]
    assert [ln[1:4] for ln in lines] == [["wp", "vss", kit.WELL_DIODE], ["wn", "vss", kit.WELL_DIODE]]
    tied = switch.scheme_text("dc_gate_r")  # well straight on vbulk: AC ground, no diode
    assert not [ln for ln in switch.well_include(tied).splitlines() if ln.startswith("X")]


# --- the figures and their independent checks --------------------------------------------
def test_fundamental_of_a_known_waveform():
    """A 10 mV sine on 1.2 V with a third harmonic, on an uneven time grid that does not start
    on a period: the phasor to 1e-4. Without the mean taken out, the 1.2 V level leaks into
    the projection (6e-4 here; on the bench's grid it read Gcm 18 % low at tt)."""
    import numpy as np
    f = switch.F_RF
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(0.3, 1.0, 4000)) / f / 100 + 0.37 / f  # about 26 cycles
    x = 1.2 + 0.01 * np.sin(2 * np.pi * f * t + 0.3) + 0.003 * np.cos(6 * np.pi * f * t)
    want = 0.01 * np.exp(1j * (0.3 - np.pi / 2))
    got = switch.fundamental(t, x, f, 20)
    assert abs(got - want) < 1e-4 * 0.01
    assert abs(switch.fundamental(t, -x, f, 20) + want) < 1e-4 * 0.01
    with pytest.raises(ValueError, match="points over"):
        switch.fundamental(t, x, f, int(t[-1] * f) + 1)  # a window longer than the run



def test_ron_dc_slope_against_1khz_ac(figs):
    for c, f in figs.items():
        assert switch.ron_agree(f.ron) <= 1, (c, f.ron)
        assert 0 < f.ron["w_kohm_um"] < 30, (c, f.ron)  # at S/D 1.8 V: about 10 at tt


def test_ac_against_transient_fourier_at_tt(figs):
    f = figs["tt"]
    for state in ("on", "off"):
        assert max(f.check[state].values()) <= 1, (state, f.check[state], f.ac[state], f.tran[state])


def test_figures_sane_at_every_corner(figs):
    for c, f in figs.items():
        assert switch.sanity(f) == [], c
        on, off = f.ac["on"], f.ac["off"]
        assert on["gs_mS"] > 50 * abs(off["gs_mS"]), c
        assert on["gcm_mS"] < 0.1 * on["gs_mS"], c
    gs = {c: figs[c].ac["on"]["gs_mS"] for c in figs}
    assert gs["ss"] < gs["tt"] < gs["ff"]  # slow devices conduct less


def test_junctions_reverse_biased_over_the_cycle_at_tt(figs):
    f = figs["tt"]
    assert f.large["margin_V"], "no large-signal margins"
    assert max(f.large["margin_V"].values()) < 0
    assert f.margin_V == max(f.large["margin_V"].values())  # the swing, not the DC point, decides
    assert f.large["settle"] < switch.SETTLE_MAX
    # the lock edge puts 0.8 V across the switch
    assert f.large["edge"]["on"]["vd_V"] == pytest.approx(switch.V_EDGE, rel=0.01)
    # the transient's mean levels (in-phase, on) against the DC operating point
    lv = f.large["levels_full"]["ipon_p"]
    assert lv["sd_mean_V"] == pytest.approx(f.op["on"]["p_sdi_V"], abs=0.01)
    assert lv["well_mean_V"] == pytest.approx(f.op["on"]["p_well_V"], abs=0.01)


# --- gates just past their limits, on each side ----------------------------------------------
REF = {"gs_mS": 1.2, "bs_mS": 0.5, "gcm_mS": 0.06, "bcm_mS": 0.63}


@pytest.mark.parametrize("key", switch.FIG_KEYS)
@pytest.mark.parametrize("sign", (+1, -1))
def test_agree_limit_each_side(key, sign):
    other = {"gs_mS": "bs_mS", "bs_mS": "gs_mS", "gcm_mS": "bcm_mS", "bcm_mS": "gcm_mS"}[key]
    allow = switch.TOL_REL * max(abs(REF[key]), switch.FLOOR_FRAC * math.hypot(REF[key], REF[other]))
    inside = {**REF, key: REF[key] + sign * 0.999 * allow}
    outside = {**REF, key: REF[key] + sign * 1.001 * allow}
    assert switch.agree(inside, REF)[key] <= 1
    assert switch.agree(outside, REF)[key] > 1


def test_agree_catches_factor_two_sign_and_swap(figs):
    f = figs["tt"]
    for state in ("on", "off"):
        ref = f.ac[state]
        if state == "off":  # off, Gs is far below its own admittance: floor-limited, so only
            keys = ("bs_mS", "gcm_mS", "bcm_mS")  # its neighbours must show a factor 2
        else:
            keys = switch.FIG_KEYS
        for k in keys:
            for factor in (2.0, 0.5):
                assert switch.agree({**f.tran[state], k: f.tran[state][k] * factor}, ref)[k] > 1, (state, k, factor)
    on = f.tran["on"]
    assert switch.agree({**on, "bs_mS": -on["bs_mS"]}, f.ac["on"])["bs_mS"] > 1
    assert max(switch.agree({**on, "gs_mS": on["gcm_mS"], "gcm_mS": on["gs_mS"]}, f.ac["on"]).values()) > 1


@pytest.mark.parametrize("ratio, ok", [(1 + 0.999 * switch.TOL_RON, True), (1 + 1.001 * switch.TOL_RON, False),
                                       (1 - 0.999 * switch.TOL_RON, True), (1 - 1.001 * switch.TOL_RON, False),
                                       (2.0, False), (0.5, False)])
def test_ron_agree_limit(ratio, ok):
    assert (switch.ron_agree({"dc_ohm": 700.0, "ac_ohm": 700.0 * ratio}) <= 1) == ok


def _with(fig, **changes):
    """A copy of fig with nested fields changed: key 'ac.on.gs_mS' etc."""
    g = copy.deepcopy(fig)
    for path, value in changes.items():
        obj, *keys = path.split("__")
        target = getattr(g, obj)
        for k in keys[:-1]:
            target = target[k]
        if keys:
            target[keys[-1]] = value
        else:
            g = dataclasses.replace(g, **{obj: value})
    return g


@pytest.mark.parametrize("field, limit, needle", [
    ("ac__on__gs_mS", lambda f: switch.ON_OFF_MIN * abs(f.ac["off"]["gs_mS"]), "less than"),
    ("ac__on__gcm_mS", lambda f: switch.CM_OVER_S_MAX * f.ac["on"]["gs_mS"], "Gcm(on)"),
    ("pn_asym", lambda f: switch.PN_ASYM_MAX, "n side"),
    ("large__settle", lambda f: switch.SETTLE_MAX, "still moving"),
])
def test_sanity_limits_each_side(figs, field, limit, needle):
    """Each gate of sanity() just inside and just outside its limit (the others untouched)."""
    f = figs["tt"]
    assert switch.sanity(f) == []
    lim = limit(f)
    good, bad = (1.001, 0.999) if field == "ac__on__gs_mS" else (0.999, 1.001)  # Gs: a floor
    assert needle not in " ".join(switch.sanity(_with(f, **{field: lim * good})))
    assert needle in " ".join(switch.sanity(_with(f, **{field: lim * bad})))


def test_sanity_junction_sign_and_polarity(figs):
    f = figs["tt"]
    worst = max(f.large["margin_V"], key=f.large["margin_V"].get)
    assert switch.sanity(_with(f, **{f"large__margin_V__{worst}": -0.001})) == []
    assert "forward-biased" in " ".join(switch.sanity(_with(f, **{f"large__margin_V__{worst}": 0.001})))
    assert "not positive" in " ".join(switch.sanity(_with(f, ac__on__gs_mS=-1.0)))
    assert "negative" in " ".join(switch.sanity(_with(f, ac__off__bcm_mS=-0.01)))


# --- planted faults --------------------------------------------------------------------------
def test_reversed_well_diode_shows_a_forward_biased_junction(reversed_wells, figs):
    f = reversed_wells
    assert f.margin_V > 0.3  # the well pulled down to a diode drop: S/D (1.8 V) above it
    assert f.op["on"]["p_well_V"] < 1.0 < figs["tt"].op["on"]["p_well_V"]
    assert any("forward-biased" in b for b in switch.sanity(f))


def test_factor_two_in_a_figure_fails_the_independent_comparison(figs):
    f = figs["tt"]
    wrong = {**f.ac["on"], "gs_mS": 2 * f.ac["on"]["gs_mS"]}  # e.g. Ys taken as y(anti) - y(in)
    assert switch.agree(f.tran["on"], wrong)["gs_mS"] > 1
