"""The coupled-oscillator model (orrery/coupled.py) against its own derivation (sympy, from
the phasor equations 3.6-3.16), against an independent phasor solve, against ngspice .op
of the same resistor network, and the thesis's network findings."""
import shutil

import numpy as np
import pytest
import sympy as sp

from orrery import coupled as cm
from orrery import ngspice

GRID_K = np.linspace(-0.9, 0.9, 37)
GRID_R = np.array([0.3, 0.7, 1.0, 1.5, 2.5, 4.0])


# ------------------------------------------------------------------ closed forms from sympy
@pytest.fixture(scope="module")
def derived():
    """Solve tank 1's phasor KCL (eqs. 3.6, 3.7, 3.13; A0 = RT = |I_Gm| = 1) for a and theta:
    I_Gm1 + (V2 - V1)/RC = Y_T1 V1, V1 = a, V2 = a e^{j theta}, Y_T1 = 1 + jK (eq. 3.5, with
    fosc - f01 = df0/2 from eq. 3.12)."""
    a, K, r = sp.symbols("a K r", positive=True)
    s, c = sp.symbols("s c", real=True)  # sin(theta), cos(theta)
    kcl = 1 + (a * (c + sp.I * s) - a) / r - (1 + sp.I * K) * a
    sols = sp.solve([sp.re(kcl), sp.im(kcl), s**2 + c**2 - 1], [a, s, c], dict=True)
    return {"syms": (a, K, r), "sols": sols, "s": s, "c": c}


def test_sympy_finds_two_branches_and_ours_is_the_stable_one(derived):
    a, K, r = derived["syms"]
    sols = derived["sols"]
    assert len(sols) == 2
    for sol in sols:
        assert sp.simplify(sol[derived["s"]] - K * r) == 0  # eq. 3.21: sin(theta) = K r
    stable = [sol for sol in sols if sp.simplify(sol[derived["c"]] - sp.sqrt(1 - K**2 * r**2)) == 0]
    assert len(stable) == 1
    a_ours = 1 / (1 + 1 / r - sp.sqrt(1 - (K * r) ** 2) / r)  # eq. 3.22
    assert sp.simplify(stable[0][a] - a_ours) == 0
    # and the code carries the same expressions, numerically, over a grid
    f_a = sp.lambdify((K, r), stable[0][a], "numpy")
    Kg, rg = np.meshgrid(np.linspace(0.01, 0.95, 20), GRID_R)
    ok = Kg * rg < 1
    with np.errstate(invalid="ignore"):  # sympy's form is evaluated outside lock too
        sym_a = f_a(Kg, rg)
    assert np.allclose(cm.amplitude_ratio(Kg, rg)[ok], sym_a[ok], rtol=1e-12)
    assert np.allclose(np.sin(cm.theta(Kg, rg))[ok], (Kg * rg)[ok], rtol=1e-12)


def test_solution_satisfies_thesis_phase_and_magnitude_forms():
    """Eqs. 3.19 (phase) and 3.20 (magnitude), which the thesis solves, hold for our theta, a."""
    Kg, rg = np.meshgrid(GRID_K, GRID_R)
    ok = np.abs(Kg * rg) < 1
    th, a = cm.theta(Kg, rg)[ok], cm.amplitude_ratio(Kg, rg)[ok]
    K, r = Kg[ok], rg[ok]
    assert np.allclose(np.sin(th) / r / (1 / a - 1 / r + np.cos(th) / r), K, atol=1e-12)
    assert np.allclose((1 / a + (np.cos(th) - 1) / r) ** 2 + (np.sin(th) / r) ** 2, 1 + K**2, atol=1e-12)


def test_tank_two_sees_the_mirror_equation(derived):
    """Tank 2 (eqs. 3.8, 3.9: Y_T2 = 1 - jK, I_Gm2 in phase with V2) is solved by the same a, theta."""
    a, K, r = derived["syms"]
    th = sp.asin(K * r)
    aa = 1 / (1 + 1 / r - sp.sqrt(1 - (K * r) ** 2) / r)
    v1, v2 = aa, aa * sp.exp(sp.I * th)
    kcl2 = sp.exp(sp.I * th) - (v2 - v1) / r - (1 - sp.I * K) * v2
    f = sp.lambdify((K, r), kcl2, "numpy")
    Kg, rg = np.meshgrid(np.linspace(0.01, 0.95, 15), GRID_R)
    ok = Kg * rg < 1
    with np.errstate(invalid="ignore", divide="ignore"):  # evaluated outside lock too
        res = f(Kg, rg)
    assert np.max(np.abs(res[ok])) < 1e-12


def test_existence_conditions():
    """Eq. 3.24 is the binding one: wherever it holds, eq. 3.23 holds too; out of it, no
    solution (NaN) and the code says it does not lock."""
    Kg, rg = np.meshgrid(np.linspace(-3, 3, 241), np.linspace(0.05, 6, 120))
    Kg = np.where(Kg == 0, 1e-6, Kg)
    c323, c324 = cm.exists(Kg, rg)
    assert np.all(c323[c324])
    assert np.array_equal(c324, cm.locks(Kg, rg))
    assert np.all(np.isnan(cm.theta(Kg, rg)[~c324])) and np.all(np.isnan(cm.amplitude_ratio(Kg, rg)[~c324]))
    # the lock range: at df0 just below f0/(Q r) it locks, just above it does not
    f0, Q, r = 20e9, 9.0, 3.0
    dmax = cm.lock_range(f0, Q, r)
    assert cm.locks(Q * 0.999 * dmax / f0, r) and not cm.locks(Q * 1.001 * dmax / f0, r)
    with pytest.raises(ValueError, match="r must be > 0"):
        cm.theta(0.1, 0.0)


def test_isf_phase_solves_its_equation():
    """Eq. 3.54 solves eq. 3.53 (fundamental-harmonic ISF balance, c = 1) at every phase."""
    phi = np.linspace(0, 2 * np.pi, 64)
    for K, r in [(0.1, 1.0), (0.3, 2.0), (0.2, 3.0), (-0.25, 1.5)]:
        p, th, a = cm.psi(K, r), cm.theta(K, r), cm.amplitude_ratio(K, r)
        rhs = (1 + 1 / r) * np.sin(phi + p) - np.cos(p) / a * np.sin(phi) - np.sin(phi + th - p) / r
        assert np.max(np.abs(K * np.cos(phi + p) - rhs)) < 1e-12


def test_penalty():
    """-30 log10 a (eq. 3.68) is the ISF sum with cos^2(psi) = a (eq. 3.67); unapproximated,
    the two agree within 0.1 dB up to 1 dB penalty; no mismatch, no penalty."""
    a, g = sp.symbols("a gamma", positive=True)
    assert sp.simplify((1 / a + g / a) / (a**2 * (1 + g)) - a**-3) == 0
    Kg, rg = np.meshgrid(np.linspace(0, 0.6, 13), GRID_R)
    ok = Kg * rg < 0.95
    p, pi = cm.penalty_db(Kg, rg)[ok], cm.penalty_isf_db(Kg, rg, 1.0)[ok]
    small = p < 1.0
    assert np.max(np.abs(p - pi)[small]) < 0.1
    assert np.all(cm.penalty_db(0.0, GRID_R) == 0)
    # small mismatch: sympy's series of -30 log10(a) is (15/ln 10) K^2 r; the code agrees
    K, r = sp.symbols("K r", positive=True)
    pen = -30 * sp.log(1 / (1 + 1 / r - sp.sqrt(1 - (K * r) ** 2) / r), 10)
    lead = sp.limit(pen / K**2, K, 0)
    assert sp.simplify(lead - 15 * r / sp.log(10)) == 0
    for rv in GRID_R:
        assert cm.penalty_db(1e-3, rv) == pytest.approx(float(lead.subs(r, rv)) * 1e-6, rel=1e-4)


def test_design_inversions_land_on_their_targets():
    K = 9 * 0.025
    r = cm.r_for_penalty(K, 0.8)
    assert cm.penalty_db(K, r) == pytest.approx(0.8, abs=1e-9)
    assert cm.penalty_db(K, 1.01 * r) > 0.8 > cm.penalty_db(K, 0.99 * r)
    r_lock = cm.r_for_lock_margin(K, 1.3)
    assert K * r_lock * 1.3 == pytest.approx(1.0)
    k = cm.k_for_penalty(3.0, 0.8)
    assert cm.penalty_db(k, 3.0) == pytest.approx(0.8, abs=1e-9)


# ------------------------------------------------------------------ N-core network model
def test_chain_centre_link_sees_twice_the_ring():
    """Thesis section 3.3.2: the chain's centre link sees 2x the ring's phase shift (eq. 3.74,
    the drop r|I_B|/A), at each one's own worst-case pattern."""
    for spread, Q, r in [(0.025, 9.0, 2.0), (0.01, 20.0, 1.0), (0.04, 10.0, 0.5)]:
        ch, rg = cm.worst_case(cm.chain(4), spread, Q, r), cm.worst_case(cm.ring(4), spread, Q, r)
        assert ch.link == "2-3"
        assert ch.drop / rg.drop == pytest.approx(2.0, rel=0.01)
        # global: each core three links at 1.5 RC; a slight improvement on the ring
        gl = cm.worst_case(cm.global_(4), spread, Q, r)
        assert 0.70 < gl.drop / rg.drop < 0.80


def test_ring_worst_case_is_two_identical_dual_cores():
    """Thesis Fig. 3.13: the ring's worst pattern is two low and two high tanks side by side;
    the two links between like tanks carry nothing, and each of the other two is a dual
    core with the whole spread: theta = asin(K r), a from eq. 3.22, K = Q * spread."""
    spread, Q, r = 0.025, 9.0, 3.0
    w = cm.worst_case(cm.ring(4), spread, Q, r)
    lo, hi = w.f0s < 1, w.f0s > 1
    assert lo.sum() == 2 and hi.sum() == 2 and w.ties == 4
    carry = np.abs(w.drops) > 1e-9
    assert carry.sum() == 2
    K = Q * spread  # relative to the mean; the harmonic mean shifts it at second order
    assert np.abs(w.drops[carry]) == pytest.approx(K * r, rel=spread)
    s = cm.solve_phasor(cm.ring(4), w.f0s, Q, r, exact=False)
    assert s.locked
    assert np.allclose(s.amp, cm.amplitude_ratio(K, r), rtol=2 * spread**2 * Q)
    assert np.ptp(s.amp) < 1e-9  # all four identical: no core is worse off
    for b in np.flatnonzero(carry):
        i, j, _ = cm.ring(4).links[b]
        assert abs(np.angle(np.exp(1j * (s.phase[j] - s.phase[i])))) == pytest.approx(
            float(cm.theta(K, r)), rel=0.01)


def test_vertex_search_is_the_worst_case():
    """The pattern search visits only vertices; nothing inside the spread box does worse
    (random points, fixed seed, and a bounded optimiser from each network's links)."""
    rng = np.random.default_rng(1234)
    spread, Q, r = 0.025, 9.0, 2.0
    for net in cm.QUAD:
        worst = cm.worst_case(net, spread, Q, r).drop
        inside = 1 + spread * (rng.random((4000, net.n)) - 0.5)
        assert np.max(np.abs(cm.link_drops(net, inside, Q, r))) <= worst * (1 + 1e-9)
        from scipy.optimize import minimize
        for b in range(len(net.links)):
            for start in rng.random((3, net.n)) - 0.5:
                res = minimize(lambda x: -abs(cm.link_drops(net, 1 + spread * x, Q, r)[b]), start,
                               bounds=[(-0.5, 0.5)] * net.n, method="L-BFGS-B")
                assert -res.fun <= worst * (1 + 1e-9)


def test_common_frequency_and_kcl():
    f0s = cm.patterns(4, 0.025)
    i = cm.injections(f0s, 9.0)
    assert np.max(np.abs(i.sum(axis=1))) < 1e-12  # the network sources nothing on its own
    assert np.max(np.abs(cm.f_osc(f0s) - f0s.mean(axis=1))) < 0.025**2  # eq. 3.72, 1st order


def test_bad_network_is_named():
    with pytest.raises(ValueError, match="bad link"):
        cm.Network("oops", 3, ((0, 3, 1.0),))
    with pytest.raises(ValueError, match="do not join"):
        cm.Network("split", 4, ((0, 1, 1.0), (2, 3, 1.0)))


def test_phasor_solve_reproduces_the_dual_closed_forms():
    dual = cm.Network("dual", 2, ((0, 1, 1.0),))
    for K, r in [(0.05, 1.0), (0.2, 2.0), (0.3, 3.0), (0.4, 0.5)]:
        Q = 10.0
        f0s = np.array([1 - K / Q / 2, 1 + K / Q / 2])  # K = Q df0 / f0 about the centre
        s = cm.solve_phasor(dual, f0s, Q, r, exact=False)
        assert s.locked
        assert s.phase[1] == pytest.approx(float(cm.theta(K, r)), rel=1e-6)  # higher f0 leads
        assert s.amp == pytest.approx([float(cm.amplitude_ratio(K, r))] * 2, rel=1e-9)
        assert s.f_osc == pytest.approx(cm.f_osc(f0s), rel=1e-12)  # eq. 3.12 (to 2nd order)
        se = cm.solve_phasor(dual, f0s, Q, r, exact=True)
        assert se.phase[1] == pytest.approx(s.phase[1], rel=0.01)
    # past the lock range: no stable solution
    assert not cm.solve_phasor(dual, np.array([0.98, 1.02]), 10.0, 3.0).locked  # K r = 1.2


def test_dc_network_model_against_phasor_solve():
    """The DC model (a ~ 1, small angle) against the full phasor solve, at each network's
    worst pattern, well inside lock (largest drop 0.27): link phase shifts agree within 2 %.
    (Nearer lock they part: at drop 0.54 the chain's centre link is 6 % above the DC model,
    because its middle cores' amplitude falls to 0.90; see the model report.)"""
    for net in cm.QUAD:
        w = cm.worst_case(net, 0.01, 9.0, 1.5)
        s = cm.solve_phasor(net, w.f0s, 9.0, 1.5)
        assert s.locked, net.name
        th_dc = cm.link_phases(net, w.f0s, 9.0, 1.5)
        th_ph = np.array([np.angle(np.exp(1j * (s.phase[j] - s.phase[i]))) for i, j, _ in net.links])
        big = np.abs(th_dc) > 0.05
        assert np.allclose(th_ph[big], th_dc[big], rtol=0.02), (net.name, th_dc, th_ph)


# ------------------------------------------------------------------ against ngspice .op
def network_deck(net: cm.Network, f0s, Q: float, r: float) -> str:
    """The same network as ngspice sees it: each tank's needed current (eq. 3.71, units
    A0/RT = 1 A) as a source, each link a resistor of r*k ohm (RT = 1 ohm); core 1's node
    grounded, which must then carry no current (KCL)."""
    inj = cm.injections(np.asarray(f0s, float), Q)
    lines = [f"* orrery: {net.name} coupling network, DC model (eq. 3.71-3.74)"]
    # I n+ n-: current flows from n+ through the source to n-: into tank node n from ground
    lines += [f"I{n + 1} 0 c{n + 1} dc {-x:.15g}" for n, x in enumerate(inj)]  # the network feeds -i
    lines += [f"R{b + 1} c{i + 1} c{j + 1} {r * k:.15g}" for b, (i, j, k) in enumerate(net.links)]
    lines += ["Vgnd c1 0 dc 0", ".control", "set num_threads = 1", "op"]
    lines += [f"let d{b + 1} = v(c{j + 1}) - v(c{i + 1})" for b, (i, j, _) in enumerate(net.links)]
    lines += ["echo RESULT " + " ".join(f"d{b + 1}=$&d{b + 1}" for b in range(len(net.links)))
              + " ignd=$&i(Vgnd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("net", cm.QUAD, ids=lambda n: n.name)
def test_network_against_ngspice_op(tmp_path, net):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    Q, r = 9.0, 2.0
    for k, f0s in enumerate(cm.patterns(4, 0.025)[[3, 5, 6, 9]]):
        run = tmp_path / f"p{k}"
        run.mkdir()
        (run / "network.cir").write_text(network_deck(net, f0s, Q, r))
        (row,) = ngspice.execute(run / "network.cir", expect=1, what=f"{net.name} .op", needs_kit=False)
        spice = np.array([row[f"d{b + 1}"] for b in range(len(net.links))])
        # ngspice's node voltage is the phase (rad) times A: the drop of each link
        assert np.allclose(spice, cm.link_drops(net, f0s, Q, r), rtol=1e-6, atol=1e-9), (spice, f0s)
        assert abs(row["ignd"]) < 1e-9
