"""The coupled-oscillator model against transients of behavioural LC cores coupled through
resistors (orrery/coupled_check.py's short form): two cores across r and up to the lock
edge, four cores in chain, ring and global networks at the model's worst patterns; and
planted model faults, each of which the same comparison must catch."""
import dataclasses

import numpy as np
import pytest

from conftest import CI, record
from orrery import coupled as cm
from orrery import coupled_check as cc
from orrery import measure

DUAL_THETA, DUAL_AMP = 0.02, 0.01  # theta within 2 %, a within 1 % (two cores, K r <= 0.9)


@pytest.fixture(scope="module")
def short():
    res = cc.short_form(CI / "coupled", workers=measure.jobs())
    record("coupled", {k: [dataclasses.asdict(c) for c in v] for k, v in res.items()})
    return res


def test_two_cores_theta_and_a(short):
    """theta within 2 % and a within 1 % of eqs. 3.21-3.22 at K r = 0.3 .. 0.9, r = 0.5 .. 3."""
    locked = short["dual"] + [c for c in short["edge"] if c.model_locked]
    assert len(locked) == 7 and all(c.tran_locked for c in locked)
    for c in locked:
        assert cc.disagreements(c, DUAL_THETA, DUAL_AMP) == []


def test_two_cores_lose_lock_where_the_model_says(short):
    """At K r = 0.9 both the model and the transient lock; at K r = 1.1 neither, r = 1, 2, 3."""
    seen = set()
    for c in short["edge"]:
        kr = round(c.K[0] * c.r, 1)
        assert c.model_locked == (kr < 1) and cc.disagreements(c, DUAL_THETA, DUAL_AMP) == [], (kr, c)
        seen.add((c.r, c.tran_locked))
    assert seen == {(r, lk) for r in (1.0, 2.0, 3.0) for lk in (True, False)}


def _quad(short, name, spread):
    return next(c for c in short["quad"] if c.network == name
                and abs(max(abs(k) for k in c.K) - c.Q * spread) < 0.05 * c.Q * spread)


def test_ring_worst_case_is_the_dual_core(short):
    """The ring at its worst pattern: every link's theta and every core's a as one dual core
    with the whole spread (K = Q * spread), within 1 %; at 5.5 % spread (K r = 1.1) the model
    and the transient both lose lock."""
    for spread in (0.025, 0.045):
        c = _quad(short, "ring", spread)
        assert c.model_locked and c.tran_locked
        K = max(abs(k) for k in c.K)
        carry = np.abs(c.model_theta_deg) > 1
        assert carry.sum() == 2
        assert np.allclose(np.abs(np.array(c.tran_theta_deg)[carry]), np.degrees(cm.theta(K, c.r)), rtol=0.01)
        assert np.allclose(c.tran_amp, cm.amplitude_ratio(K, c.r), rtol=0.01)
    c = _quad(short, "ring", 0.055)
    assert not c.model_locked and not c.tran_locked


def test_global_and_chain_against_both_models(short):
    """Global: the DC network model (eq. 3.73) within 6 %, the phasor solve within 3 %.
    Chain at 1.5 %: the phasor solve within 3 %; the DC model reads its centre link low
    (a ~ 1 fails where the middle cores' amplitude falls), within 8 %. Chain at 2.25 %
    (DC-model drop 0.9): the phasor solve and the transient both say it does not lock."""
    for spread in (0.025, 0.045):
        c = _quad(short, "global", spread)
        assert c.model_locked
        assert cc.disagreements(c, 0.06, 0.01) == [] and cc.disagreements(c, 0.03, 0.01, "phasor") == []
    c = _quad(short, "chain", 0.015)
    assert c.model_locked
    assert cc.disagreements(c, 0.03, 0.01, "phasor") == [] and cc.disagreements(c, 0.08, 0.01) == []
    c = _quad(short, "chain", 0.0225)
    assert not c.model_locked and cc.disagreements(c, 0.08, 0.01) == []
    assert cm.worst_case(cm.chain(4), 0.0225, c.Q, c.r).drop < 1  # where the DC model is too kind


PLANTED = {  # a model with each fault, applied to the cases the transients ran
    "theta_x2": lambda c: dataclasses.replace(c, model_theta_deg=[
        float(np.degrees(np.arcsin(min(1.0, 2 * np.sin(np.radians(t)))))) for t in c.model_theta_deg]),
    "theta_sign": lambda c: dataclasses.replace(c, model_theta_deg=[-t for t in c.model_theta_deg]),
    "a_inverted": lambda c: dataclasses.replace(c, model_amp=[1 / a for a in c.model_amp]),
    "lock_range_x2": lambda c: dataclasses.replace(c, model_locked=bool(c.K[0] * c.r < 2)),
}


@pytest.mark.parametrize("fault", PLANTED)
def test_planted_model_faults_are_caught(short, fault):
    """theta from asin(2 K r), theta of the wrong sense (the lower tank leading), a = 1/a,
    the lock range doubled: the two-core comparison must flag each."""
    cases = short["dual"] + short["edge"]
    says = [d for c in cases for d in cc.disagreements(PLANTED[fault](c), DUAL_THETA, DUAL_AMP)]
    record(f"fault_model_{fault}", {"check": "model vs transient", "caught": bool(says), "says": "; ".join(says)})
    assert says, f"planted model fault {fault} not caught"
