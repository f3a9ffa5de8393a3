"""Tank and coupling switch together, at the chosen point (the schematics as drawn): transistor-
level dual and ring benches at tt, ss and ff. The ring of four locks at the worst 2.5 % pattern
(the ring_lock row, schematic view), the dual core's lock edge agrees with the model within 15 %
and keeps a 1.3x margin, the junctions stay reverse-biased, and the ring just past the measured
edge does not lock while just inside it does."""
import math
import re

import pytest

from conftest import CI, record
from orrery import coupling, kit, spec


@pytest.fixture(scope="session")
def short(tank_tt):
    tk, _ = tank_tt
    res = coupling.short_form(CI / "coupling", Q=tk["tank"]["Q_phase"])
    record("coupling", res)
    return res


def ring_row():
    return next(r for r in spec.load().rows if r.id == "ring_lock")


def test_benches_run_the_rows_conditions():
    """The ring_lock row's corners, spread and supply are what the short form runs."""
    row = ring_row()
    assert tuple(row.corners) == tuple(kit.CORNERS)
    spread = float(re.search(r"([0-9.]+) % tank spread", row.conditions).group(1)) / 100
    assert coupling.SPREAD == spread
    assert f"VDD {kit.VDD:g} V" in row.conditions and row.measure == "cores_locked" and row.kind == "min"


def test_ring_of_four_locks_in_phase_at_every_corner(short):
    for c in ring_row().corners:
        r = short["corners"][c]["ring"]
        assert r["cores_locked"] == 4 and r["locked"], (c, r)
        assert all(abs(x) < 90 for x in r["link_deg"]), (c, r["link_deg"])
    v = spec.judge(ring_row(), {"extracted": {}, "schematic": coupling.schematic_meas(short)})
    assert all(v.other[c] == 4 for c in ring_row().corners), v.other


def test_lock_margin_at_every_corner(short):
    for c, p in short["corners"].items():
        assert p["edge_lo"] / coupling.SPREAD >= coupling.LOCK_MARGIN, (c, p["edge_lo"])


def test_dual_edge_against_the_model(short):
    """The transient's lock edge against eq. 3.25 with the switch's conductance at the swing
    it carries at the edge (orrery/switch.py, large signal)."""
    fails = [f for p in short["corners"].values() for f in coupling.model_failures(p, key="model_edge_large")]
    assert not fails, fails
    # the switch carried each corner's own swing: half the calibrated core's amplitude at VDD
    for c, p in short["corners"].items():
        amp = dict(zip(p["cal"]["vtune"], p["cal"]["amp"]))[kit.VDD]
        assert p["switch"]["swing_v"] == pytest.approx(amp / 2, abs=1e-3), c
    sw = {c: p["switch"]["swing_v"] for c, p in short["corners"].items()}
    assert sw["ss"] < sw["tt"] < sw["ff"], sw   # slow devices, lossier coil: the smallest swing


def test_ring_just_either_side_of_the_edge(short):
    inside, past = short["just_past"]["0.9"], short["just_past"]["1.1"]
    assert inside["cores_locked"] == 4, inside
    assert past["cores_locked"] < 4 and not past["locked"], past
    v = spec.judge(ring_row(), {"extracted": {}, "schematic": {"tt": {"cores_locked": past["cores_locked"]}}})
    assert v.other["tt"] < ring_row().limit


def test_junctions_reverse_biased(short):
    for c, p in short["corners"].items():
        assert p["ring"]["junction_v"] < 0, (c, p["ring"]["junction_v"])


@pytest.mark.parametrize("ratio, ok", [(1.149, True), (1.151, False), (0.851, True), (0.849, False),
                                       (math.nan, False)])
def test_model_gate_either_side(ratio, ok):
    p = {"corner": "tt", "edge": 0.04 * ratio, "model_edge": 0.04}
    assert (coupling.model_failures(p) == []) is ok


def test_chosen_tank_is_the_schematics(need_kit):
    t = coupling.TANKS[coupling.CHOSEN]
    s = coupling.schematic_tank()
    assert s == pytest.approx({"coil_d": t.coil_d, "cmim": t.cmim, "nx": t.nx, "mirror_w": t.mirror_w})


def test_variant_rejects_what_it_cannot_change():
    text = ".subckt x a b\nXL1 a b c inductor w=10u d=100u\n.ends\n"
    assert "d=90u" in coupling.variant(text, {"XL1": {"d": "90u"}})
    with pytest.raises(coupling.CouplingError, match="no instance"):
        coupling.variant(text, {"XL9": {"d": "90u"}})
    with pytest.raises(coupling.CouplingError, match="'s='"):
        coupling.variant(text, {"XL1": {"s": "2u"}})


@pytest.mark.parametrize("f_top, ok", [(21.5e9, True), (20.9e9, False)])
def test_room_sign(f_top, ok):
    """Room is what can be added above the top of the band: none once the top is below 21 GHz."""
    assert (coupling.room(f_top, 256e-12, 0.0) > 0) is ok


def test_gain_banks_no_improvement_and_charges_the_residual():
    """6.02 dB less the loading (an improvement is not banked) less eq. 3.68 at the residual."""
    g0 = coupling.gain(0.0, 10.0, 2.0)
    assert g0["gain_db"] == pytest.approx(10 * math.log10(4) - g0["residual_db"])
    assert 0 < g0["residual_db"] < 0.05  # 0.5 % residual at Q 10, r 2: K r = 0.1
    assert coupling.gain(-0.8, 10.0, 2.0)["gain_db"] == pytest.approx(g0["gain_db"])
    assert coupling.gain(0.3, 10.0, 2.0)["gain_db"] == pytest.approx(g0["gain_db"] - 0.3)
    # a residual as large as the specification's spread costs what the model says (1.4 dB at K r 0.77)
    big = coupling.gain(0.0, 10.0, 3.08, residual=0.025)
    assert big["residual_db"] == pytest.approx(float(coupling.cm.penalty_db(0.25, 3.08)))
