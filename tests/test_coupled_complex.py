"""The coupled-oscillator model with a complex link admittance (R || C: the coupling switch's
Ys = Gs + jBs, beta = Bs/Gs): the two cores' closed form against sympy and the phasor solve,
the lock limit by bisection against the closed form's fold and eq. 3.24, the envelope
stability criterion, and the phasor solve against behavioural transients with an R || C link
(with planted model faults that the comparison must catch)."""
import dataclasses

import numpy as np
import pytest
import sympy as sp

from orrery import coupled as cm
from orrery import coupled_check as cc
from orrery import coupled_tran as ct

DUAL = cm.Network("dual", 2, ((0, 1, 1.0),))
UP = [-0.5, 0.5]  # core 2's tank the higher, as eqs. 3.21-3.22 have it
Q = 10.0
R_SET = (1.0, 2.0, 3.0)
THETA_REL, AMP_REL = 0.02, 0.01  # tests/test_coupled_vs_tran.py's two-core tolerances
# At beta = 1 the first-harmonic model parts from the transient near the lock edge: at 0.9
# of its lock limit (Q 10, r 2) the transient's theta is 5.5 % above the model's and the
# weaker core's a 3.6 % below. It is the square-wave current's harmonics, a 1/Q effect: at
# Q 30 the same point parts by a third of that (1.8 %, 1.3 %). This looser gate, for that
# one case, still catches a factor of 2 or a sign.
NEAR_EDGE_THETA_REL, NEAR_EDGE_AMP_REL = 0.10, 0.05
WORKERS = 2  # ngspice processes at a time


# ------------------------------------------------------------------ beta = 0 is today's model
def test_beta_zero_is_the_resistive_model():
    for net in (DUAL,) + cm.QUAD:
        lap = net.laplacian(2.0, 0.0)
        assert lap.dtype == float and np.array_equal(lap, net.laplacian(2.0))
        assert np.allclose(net.laplacian(2.0, 0.3), lap * (1 + 0.3j), rtol=1e-15)
    f0s = cm.patterns(4, 0.02)[5]
    a, b = cm.solve_phasor(cm.ring(4), f0s, Q, 2.0), cm.solve_phasor(cm.ring(4), f0s, Q, 2.0, beta=0.0)
    assert a.f_osc == b.f_osc and np.array_equal(a.amp, b.amp) and np.array_equal(a.phase, b.phase)
    r = 2.0
    K = np.linspace(0.02, 0.95, 20) / r
    st = cm.dual_by_theta(cm.theta(K, r), r, 0.0)
    assert np.allclose(st.K, K, rtol=1e-12) and np.allclose(st.detune, 0, atol=1e-12)
    assert np.allclose(st.a1, cm.amplitude_ratio(K, r), rtol=1e-12) and np.allclose(st.a2, st.a1, rtol=1e-12)
    assert np.allclose(st.spread(Q) * Q, K, rtol=1e-12)  # eq. 3.5's K = Q df0/f0


def test_bad_beta_is_named():
    with pytest.raises(ValueError, match="beta must be one finite number or one per link"):
        cm.ring(4).laplacian(1.0, [0.1, 0.2])
    with pytest.raises(ValueError, match="beta"):
        cm.solve_phasor(DUAL, [0.99, 1.01], Q, 1.0, beta=float("nan"))
    with pytest.raises(ValueError, match="pattern must be 2 finite offsets"):
        cm.lock_limit(DUAL, Q, 1.0, 0.3, pattern=[1.0, 1.0])
    # one beta per link is taken as given: the ring's link 1-2 alone susceptive
    lap = cm.ring(4).laplacian(2.0, [0.5, 0, 0, 0])
    assert lap[0, 1] == pytest.approx(-(1 + 0.5j) / 2) and lap[1, 2] == pytest.approx(-0.5)


# ------------------------------------------------------------------ the two cores' closed form
@pytest.fixture(scope="module")
def kcl():
    """Both tanks' phasor KCL with link y = g + jb, tanks 1 + j x_n (eq. 3.5), V1 = a1,
    V2 = a2 e^{j theta} (tank 2's equation turned by e^{-j theta}), solved by sympy: the real
    parts for a1, a2, the imaginary parts for x1, x2."""
    a1, a2, g, b, s, c, x1, x2 = sp.symbols("a1 a2 g b s c x1 x2", real=True)
    k1 = 1 + (g + sp.I * b) * (a2 * (c + sp.I * s) - a1) - (1 + sp.I * x1) * a1
    k2 = 1 + (g + sp.I * b) * (a1 * (c - sp.I * s) - a2) - (1 + sp.I * x2) * a2
    amps = sp.solve([sp.re(sp.expand(k1)), sp.re(sp.expand(k2))], [a1, a2], dict=True)[0]
    xs = sp.solve([sp.im(sp.expand(k1)).subs(amps), sp.im(sp.expand(k2)).subs(amps)], [x1, x2], dict=True)[0]
    return dict(syms=(g, b, s, c), a1=amps[a1], a2=amps[a2], x1=xs[x1], x2=xs[x2])


def test_closed_form_is_sympys_solution_of_the_kcl(kcl):
    g, b, s, c = kcl["syms"]
    th = np.linspace(0.01, 3.1, 60)
    for r in R_SET:
        for beta in (0.2, 0.4, 1.0, -0.5):
            args = (1 / r, beta / r, np.sin(th), np.cos(th))
            val = {k: sp.lambdify((g, b, s, c), kcl[k], "numpy")(*args) for k in ("a1", "a2", "x1", "x2")}
            st = cm.dual_by_theta(th, r, beta)
            assert np.allclose(st.a1, val["a1"], rtol=1e-12) and np.allclose(st.a2, val["a2"], rtol=1e-12)
            assert np.allclose(st.K, (val["x1"] - val["x2"]) / 2, rtol=1e-10, atol=1e-12)
            assert np.allclose(st.detune, (val["x1"] + val["x2"]) / 2, rtol=1e-10, atol=1e-12)
    # capacitive coupling: the leading (higher-f0) core is the larger; inductive the other way
    assert cm.dual_by_theta(0.5, 2.0, 0.3).a2 > cm.dual_by_theta(0.5, 2.0, 0.3).a1
    assert cm.dual_by_theta(0.5, 2.0, -0.3).a2 < cm.dual_by_theta(0.5, 2.0, -0.3).a1


def test_lock_limit_moves_with_beta_squared(kcl):
    """Small beta: K_max r = 1 + 2 beta^2/(1 + r)^2 + O(beta^4), from sympy's series of K at
    theta = 90 deg (where K peaks at beta = 0, so the peak's shift is of higher order); the
    closed form's lock limit (Q large: K = eq. 3.5's mismatch) follows it, and does not
    depend on the sign of beta at that order."""
    g, b, s, c = kcl["syms"]
    r, beta = sp.symbols("r beta", positive=True)
    k90 = ((kcl["x1"] - kcl["x2"]) / 2).subs({s: 1, c: 0, g: 1 / r, b: beta / r})
    coeff = sp.simplify(sp.series(k90 * r, beta, 0, 3).removeO().coeff(beta, 2))
    assert sp.simplify(coeff - 2 / (1 + r) ** 2) == 0
    for rv in R_SET:
        for bv in (0.05, -0.05):
            kmax, _ = cm.lock_limit_dual(1e6, rv, bv)
            assert (kmax * rv - 1) / bv**2 == pytest.approx(2 / (1 + rv) ** 2, rel=0.02)


def closed_form_point(theta, r, beta):
    """Tanks (mean 1) and the steady state the closed form gives at theta (eq. 3.5 tanks)."""
    st, _ = cm.dual_at_mean(theta, Q, r, beta)
    d = float(st.spread(Q))
    f0s = np.array([1 - d / 2, 1 + d / 2])
    return f0s, float(f0s[0] * (1 + (st.K + st.detune) / (2 * Q))), st


def test_phasor_solve_against_the_closed_form():
    """The phasor solve (Newton on the network KCL, from its own start: the DC model's, then
    the walk up from matched tanks) finds the closed form's theta, both amplitudes and the
    common frequency on the stable branch."""
    for r in R_SET:
        for beta in (0.3, 1.0, -0.5):
            _, th_star = cm.lock_limit_dual(Q, r, beta)
            for th in np.linspace(0.1, 0.9, 5) * th_star:
                f0s, f, st = closed_form_point(th, r, beta)
                s = cm.solve_phasor(DUAL, f0s, Q, r, exact=False, beta=beta)
                assert s.locked, (r, beta, th)
                assert s.phase[1] == pytest.approx(th, rel=1e-8)
                assert s.amp == pytest.approx([float(st.a1), float(st.a2)], rel=1e-8)
                assert s.f_osc == pytest.approx(f, rel=1e-12)


# ------------------------------------------------------------------ lock limit and stability
def test_lock_limit_reproduces_eq_3_24_at_beta_zero():
    """K r = 1 (eqs. 3.24-3.25) to the bisection's resolution, for eq. 3.5's tanks; the exact
    tank admittance moves it by second-order terms only (K/Q)^2."""
    for r in (0.5,) + R_SET:
        for q in (9.0, Q, 20.0):
            ll = cm.lock_limit(DUAL, q, r, 0.0, exact=False, pattern=UP)
            assert ll.resolution < 1e-9 and ll.iterations == 30
            assert abs(ll.K * r - 1) <= q * r * ll.resolution + 1e-8
            assert abs(cm.lock_limit(DUAL, q, r, 0.0, pattern=UP).K * r - 1) < 2 / q**2
    # fewer iterations: a coarser bracket (1/(Q r) .. 2/(Q r) halved 8 times) that still holds it
    ll = cm.lock_limit(DUAL, Q, 2.0, 0.3, exact=False, iterations=8, pattern=UP)
    k_cf, _ = cm.lock_limit_dual(Q, 2.0, 0.3)
    assert ll.resolution == pytest.approx(1 / (Q * 2.0) / 2**8, rel=1e-9)
    assert ll.K <= k_cf < ll.K + Q * ll.resolution


def test_lock_limit_bisection_against_the_closed_forms_fold():
    """Two independent routes to the same lock limit: bisection on the phasor solve (its
    stability test) and the peak of the closed form's K(theta)."""
    for r in R_SET:
        for beta in (0.2, 0.4, 1.0, -0.5):
            k_cf, th_star = cm.lock_limit_dual(Q, r, beta)
            ll = cm.lock_limit(DUAL, Q, r, beta, exact=False, pattern=UP)
            assert ll.K == pytest.approx(k_cf, rel=1e-7), (r, beta)
            assert ll.solution.phase[1] == pytest.approx(th_star, abs=2e-3)  # sqrt of the K error
            assert k_cf * r > 1 and th_star < np.pi / 2  # susceptance widens it, short of 90 deg


def test_stability_is_the_rising_branch():
    """Along the closed form's whole curve theta in (0, pi): started exactly on a solution,
    the phasor solve keeps it and calls it locked exactly where theta < theta* (the fold),
    unlocked past it (resistive: theta > 90 deg), though Newton converged there too; and the
    envelope's stability (growth < 0) alone draws the same line."""
    for r in R_SET:
        for beta in (0.0, 0.3, 1.0):
            _, th_star = cm.lock_limit_dual(Q, r, beta)
            seen = set()
            for th in np.linspace(0.05, np.pi - 0.05, 61):
                if abs(th - th_star) < 0.01:
                    continue  # the fold itself: growth ~ 0
                f0s, f, st = closed_form_point(th, r, beta)
                if not (st.a1 > 0 and st.a2 > 0):
                    continue
                start = cm.PhasorSolution(f, np.array([st.a1, st.a2]), np.array([0.0, th]), True)
                s = cm.solve_phasor(DUAL, f0s, Q, r, exact=False, beta=beta, start=start)
                assert s.phase[1] == pytest.approx(th, abs=1e-7), (r, beta, th)
                assert s.locked == (th < th_star) and (s.growth < 0) == s.locked, (r, beta, th, s.growth)
                seen.add(s.locked)
            assert seen == {True, False}


def test_unlocked_past_the_limit_and_from_any_start():
    for r in R_SET:
        for beta in (0.0, 0.3, 1.0):
            ll = cm.lock_limit(DUAL, Q, r, beta, pattern=UP)
            f0s = 1 + 1.01 * ll.spread * np.array([-0.5, 0.5])
            assert not cm.solve_phasor(DUAL, f0s, Q, r, beta=beta).locked
            assert not cm.solve_phasor(DUAL, f0s, Q, r, beta=beta, start=ll.solution).locked
    # matched tanks, started in anti-phase: a solution, and unstable
    anti = cm.PhasorSolution(1.0, np.array([0.5, 0.5]), np.array([0.0, np.pi]), True)
    s = cm.solve_phasor(DUAL, [1.0, 1.0], Q, 2.0, beta=0.3, start=anti)
    assert abs(abs(s.phase[1]) - np.pi) < 1e-9 and not s.locked and s.growth > 0


# ------------------------------------------------------------------ against transients
def model_part(fr, r: float, beta: float) -> dict:
    """The phasor solve for cores with free-running frequencies fr (relative to F_NOM, where
    beta is given): the fields of a cc.Case that the model fills."""
    s = cm.solve_phasor(DUAL, fr, Q, r, beta=beta, f_beta=1.0)
    th = [float(np.degrees(ct.wrap(s.phase[1]))) if s.locked else float("nan")]
    return dict(model_theta_deg=th, phasor_theta_deg=th, model_amp=[float(a) for a in s.amp],
                model_locked=s.locked)


def run_dual(run_dir, tank_rel, free_f, free_amp, r: float, beta: float) -> cc.Case:
    """Two cores with tank resonances F_NOM * tank_rel, joined by RC = r RT in parallel with
    C = beta / (2 pi F_NOM RC); free_f (Hz), free_amp: the same cores free-running. K is
    measured from the free-running frequencies, as coupled_check does."""
    rc = r * cc.RT
    link = (0, 1, rc, beta / (2 * np.pi * cc.F_NOM * rc)) if beta else (0, 1, rc)
    tran = ct.simulate(run_dir, cc.F_NOM * np.asarray(tank_rel), [link], Q=Q, RT=cc.RT, f_nom=cc.F_NOM)
    fr = np.asarray(free_f) / cc.F_NOM
    return cc.Case("dual", r, Q, [float(Q * (fr[1] - fr[0]) / np.mean(fr))], tran_locked=tran.locked,
                   tran_theta_deg=[float(np.degrees(tran.phase[1]))],
                   tran_amp=[float(x) for x in tran.amp / free_amp], run_dir=str(run_dir),
                   **model_part(fr, r, beta))


R_TRAN = 2.0
# (beta, K as a fraction of the model's lock limit): two well inside, one just inside, one just
# past. Measured transient edges (Q 10, r 2): 0.993 (beta 0.3) and 0.961 (beta 1.0) of it.
TRAN_POINTS = [(0.3, 0.5), (0.3, 0.8), (0.3, 0.9), (0.3, 1.05),
               (1.0, 0.3), (1.0, 0.5), (1.0, 0.9), (1.0, 1.05)]


@pytest.fixture(scope="module")
def tran_cases(tmp_path_factory):
    """Every case's two tanks free-running in one run (uncoupled cores), then each pair
    coupled: {(beta, fraction): (case, the pair's free-running frequencies / F_NOM)}."""
    root = tmp_path_factory.mktemp("coupled_complex")
    tanks = []
    for beta, frac in TRAN_POINTS:
        K = frac * cm.lock_limit(DUAL, Q, R_TRAN, beta, pattern=UP).K
        tanks.append([1 - K / Q / 2, 1 + K / Q / 2])
    free = ct.free_running(root / "free", cc.F_NOM * np.ravel(tanks), Q=Q, RT=cc.RT, f_nom=cc.F_NOM)
    pairs = [slice(2 * k, 2 * k + 2) for k in range(len(TRAN_POINTS))]
    jobs = [(f"b{beta:g}_f{frac:g}", run_dual, tk, free.f_osc[p], free.amp[p], R_TRAN, beta)
            for (beta, frac), tk, p in zip(TRAN_POINTS, tanks, pairs)]
    cases = cc.run_many(jobs, root, WORKERS)
    return {pt: (c, free.f_osc[p] / cc.F_NOM) for pt, c, p in zip(TRAN_POINTS, cases, pairs)}


def tolerances(beta, frac):
    return (NEAR_EDGE_THETA_REL, NEAR_EDGE_AMP_REL) if (beta, frac) == (1.0, 0.9) else (THETA_REL, AMP_REL)


def test_phasor_against_transients(tran_cases):
    """theta and both a within the two-core tolerances; lock where the model says, inside
    (both lock) and just past its limit (both beat); beta 1 near its edge: the looser gate."""
    for (beta, frac), (c, _) in tran_cases.items():
        assert c.model_locked == (frac < 1) and c.tran_locked == (frac < 1), (beta, frac, c)
        assert cc.disagreements(c, *tolerances(beta, frac)) == [], (beta, frac)
    # the amplitudes part as the closed form says: the leading core is the larger, in both
    c, _ = tran_cases[(0.3, 0.8)]
    assert c.model_amp[1] - c.model_amp[0] > 0.08 and c.tran_amp[1] - c.tran_amp[0] > 0.08


FAULTS = {  # (r, beta) -> what a faulty model would take
    "beta_sign": lambda r, beta: (r, -beta),  # Y = G - jB: the other sign convention
    "beta_on_conductance": lambda r, beta: (r / (1 + beta), 0.0),  # (1 + beta)/r, all real
    "beta_dropped": lambda r, beta: (r, 0.0),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_beta_faults_are_caught(tran_cases, fault):
    says = []
    for (beta, frac), (c, fr) in tran_cases.items():
        bad = dataclasses.replace(c, **model_part(fr, *FAULTS[fault](c.r, beta)))
        says += cc.disagreements(bad, *tolerances(beta, frac))
    assert says, f"planted fault {fault} not caught"


def test_ninety_degree_rule_stays_and_every_pattern_is_searched(tmp_path):
    """A global network (r 2) with one outlying core at a 9.1 % spread: the first-harmonic
    model has a stable state there with links at 102 degrees, but the transient beats, so
    `locked` also asks every link below 90 degrees (the transient's edge for this pattern is
    at 8.6 to 9.1 %, the model's 8.4 %). And lock_limit's search over every pattern finds
    two against two the least robust, 6.7 % (the DC model's worst is one outlier)."""
    net, pat = cm.global_(4), np.array([0.5, -0.5, 0.5, 0.5])
    f0s = 1 + 0.091 * (pat - pat.mean())
    s = cm.solve_phasor(net, f0s, Q, 2.0)
    links = np.degrees([ct.wrap(s.phase[j] - s.phase[i]) for i, j, _ in net.links])
    assert s.growth < 0 and np.max(np.abs(links)) > 100 and not s.locked
    assert not cc.run_case(tmp_path, net, f0s, 2.0, Q).tran_locked
    one_out = cm.lock_limit(net, Q, 2.0, pattern=pat)
    worst = cm.lock_limit(net, Q, 2.0)
    assert worst.spread < 0.85 * one_out.spread
    assert sorted(worst.pattern) == [-0.5, -0.5, 0.5, 0.5]
    dc_worst = cm.worst_case(net, 0.025, Q, 2.0).f0s
    assert sorted(np.sum(dc_worst == v) for v in np.unique(dc_worst)) == [1, 3]


# ------------------------------------------------------------------ the comparison's gates
def synthetic(theta=50.0, amp=(0.8, 0.9), t_theta=None, t_amp=None, model_locked=True, tran_locked=True):
    return cc.Case("dual", 2.0, Q, [0.3], [theta], list(amp), model_locked, [theta],
                   [theta if t_theta is None else t_theta], list(amp if t_amp is None else t_amp), tran_locked)


@pytest.mark.parametrize("th_rel, a_rel", [(THETA_REL, AMP_REL), (NEAR_EDGE_THETA_REL, NEAR_EDGE_AMP_REL)])
def test_comparison_gates_just_inside_and_just_past(th_rel, a_rel):
    for sign in (1, -1):
        assert cc.disagreements(synthetic(t_theta=50 * (1 + sign * th_rel * 0.99)), th_rel, a_rel) == []
        assert cc.disagreements(synthetic(t_theta=50 * (1 + sign * th_rel * 1.01)), th_rel, a_rel) != []
        for k in (0, 1):
            amp = np.array([0.8, 0.9])
            near, far = amp.copy(), amp.copy()
            near[k] *= 1 + sign * a_rel * 0.99
            far[k] *= 1 + sign * a_rel * 1.01
            assert cc.disagreements(synthetic(t_amp=near), th_rel, a_rel) == []
            assert cc.disagreements(synthetic(t_amp=far), th_rel, a_rel) != []
    assert cc.disagreements(synthetic(tran_locked=False), th_rel, a_rel) != []
    assert cc.disagreements(synthetic(model_locked=False), th_rel, a_rel) != []
    assert cc.disagreements(synthetic(t_theta=-50.0), th_rel, a_rel) != []  # the wrong core leads


def test_link_capacitor_in_the_deck(tmp_path):
    """An (i, j, R, C) link is a resistor and a capacitor between the tanks, the capacitor
    started at its tanks' start-voltage difference; a bad C is named."""
    with pytest.raises(ValueError, match="positive finite C_farad"):
        ct.simulate(tmp_path / "bad", [20e9, 20e9], [(0, 1, 290.0, -1e-15)])
    with pytest.raises(ValueError, match=r"\(i, j, R_ohm\) or \(i, j, R_ohm, C_farad\)"):
        ct.simulate(tmp_path / "bad", [20e9, 20e9], [(0, 1)])
    assert not (tmp_path / "bad").exists()
    m = ct.simulate(tmp_path / "ok", [20e9, 20e9], [(0, 1, 580.0, 13.7e-15)])
    deck = (tmp_path / "ok" / "coupled.cir").read_text()
    assert "RC0_0_1 t0 t1 5.800000000e+02" in deck
    assert "CC0_0_1 t0 t1 1.370000000e-14 ic=-5.000000000e-01" in deck  # sin 0 - sin 30 deg
    # matched tanks, in phase: nothing across the link, so its C loads neither tank; the
    # frequency keeps the free core's offset -1/(8 Q^2) (tests/test_coupled_tran.py), which
    # the 13.7 fF (5 % of the tank's C) to ground would move 100 times over
    assert m.locked and abs(np.degrees(m.phase[1])) < 0.1
    assert m.f_osc[0] / 20e9 - 1 == pytest.approx(-1 / (8 * 10.0**2), rel=0.05)
