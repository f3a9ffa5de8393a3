"""The resistively coupled oscillator model (thesis, ../shared/reference, section 3.3).

Normalised units throughout: tank resistance RT = 1, the uncoupled amplitude A0 = 1, the
transconductor's fundamental current |I_Gm| = A0/RT = 1 (hard switching: its magnitude does
not depend on the amplitude, and it is in phase with the tank voltage).

    K = Q * df0 / f0      tank mismatch seen through the tank's Q (df0 = f02 - f01)
    r = RC / RT           coupling resistance over the single-ended tank resistance

Dual core (eqs. 3.19-3.25, 3.54, 3.58, 3.65-3.68), vectorised over numpy arrays of K and r:
phase shift theta, amplitude ratio a = A/A0, the existence and lock conditions, the locking
range, the ISF phase psi and the 1/f^2 phase-noise penalty over the ideal -3 dB.

N cores (eqs. 3.69-3.74): each core is a current source proportional to its mismatch from
the common frequency; the coupling network carries those currents, and each link's
voltage drop r_b * I_b (in units of A) is the sine of its phase shift. `worst_case`
searches every mismatch pattern for the one that strains a network most.

`solve_phasor` is a second, independent solution of the same first-harmonic physics for any
network (Newton on the complex KCL at each tank, exact tank admittance, amplitudes free): it
needs no small-angle or a ~ 1 approximation and checks both the closed forms and the
DC-network model.

Complex coupling: a link may carry a susceptance beside its conductance (the coupling
switch's Ys = Gs + jBs), beta = Bs/Gs: link admittance (1 + j beta)/(r k) in units of 1/RT
(`Network.laplacian`, `solve_phasor`). beta = 0 is the resistive model above. For two cores
`dual_by_theta` is the closed form (parametric in theta), `lock_limit_dual` its lock limit;
`lock_limit` finds any network's by bisection on the phasor solve.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np
from scipy import optimize

# ------------------------------------------------------------------------ dual core
def _kr(K, r):
    K, r = np.asarray(K, float), np.asarray(r, float)
    if np.any(r <= 0):
        raise ValueError(f"coupling ratio r must be > 0, got {r[r <= 0].ravel()[:3]}")
    return K, r, K * r


def locks(K, r):
    """Eq. 3.24, the lock condition: |K| r < 1 (it implies eq. 3.23, see `exists`)."""
    _, _, x = _kr(K, r)
    return np.abs(x) < 1


def exists(K, r):
    """Both existence conditions of the dual-core solution: (eq. 3.23, eq. 3.24)."""
    K, r, x = _kr(K, r)
    with np.errstate(divide="ignore", invalid="ignore"):
        c323 = np.where(np.abs(x) <= 1, r - np.sqrt(np.clip(1 - x**2, 0, None)), np.inf) \
            < np.sqrt(1 + K**2) / np.abs(K)
    return c323, np.abs(x) < 1


def theta(K, r):
    """Eq. 3.21: phase of the higher-f0 core over the lower one (rad); NaN out of lock."""
    _, _, x = _kr(K, r)
    with np.errstate(invalid="ignore"):
        return np.where(np.abs(x) < 1, np.arcsin(np.clip(x, -1, 1)), np.nan)


def amplitude_ratio(K, r):
    """Eq. 3.22: a = A/A0 = 1 / (1 + (1 - sqrt(1 - (K r)^2)) / r); NaN out of lock."""
    _, r, x = _kr(K, r)
    with np.errstate(invalid="ignore"):
        a = 1.0 / (1.0 + (1.0 - np.sqrt(1.0 - x**2)) / r)
    return np.where(np.abs(x) < 1, a, np.nan)


def lock_range(f0, Q, r):
    """Eq. 3.25: the largest tank mismatch df0 (same unit as f0) that still locks."""
    return np.asarray(f0, float) / (np.asarray(Q, float) * np.asarray(r, float))


def psi(K, r):
    """Eq. 3.54: the tank ISF's phase away from quadrature (rad)."""
    _, r, x = _kr(K, r)
    with np.errstate(invalid="ignore"):
        return np.arctan(2 * K / (1 + 1 / r + np.sqrt(1 - x**2) / r))


def penalty_db(K, r):
    """Eq. 3.68: 1/f^2 phase-noise penalty over the ideal dual core's -3 dB: -30 log10(a)."""
    return -30.0 * np.log10(amplitude_ratio(K, r))


def penalty_isf_db(K, r, gamma):
    """The same penalty before eq. 3.67's cos^2(psi) ~ a: tank-resistor noise (eq. 3.58) over
    cos^2(psi), transconductor noise (eq. 3.65, read as 2kT/RT * gamma/(a N^2), which is what
    eq. 3.66 states) over a, both over the amplitude a^2, against the matched (1 + gamma)."""
    a = amplitude_ratio(K, r)
    c2 = np.cos(psi(K, r)) ** 2
    return 10.0 * np.log10((1 / c2 + gamma / a) / (a**2 * (1 + gamma)))


# ------------------------------------------------------------------------ design inversions
def r_for_lock_margin(K, margin):
    """The largest r that keeps `margin` x lock range at mismatch K (K r = 1/margin)."""
    return 1.0 / (margin * abs(K))


def r_for_penalty(K, pen_db):
    """The largest r whose penalty at mismatch K stays within pen_db."""
    hi = (1 - 1e-12) / abs(K)
    if penalty_db(K, hi) <= pen_db:
        return float(hi)  # the penalty never reaches pen_db inside the lock range
    return float(optimize.brentq(lambda r: penalty_db(K, r) - pen_db, 1e-9, hi, xtol=1e-12))


def k_for_penalty(r, pen_db):
    """The largest mismatch K at coupling ratio r whose penalty stays within pen_db."""
    hi = (1 - 1e-12) / r
    if penalty_db(hi, r) <= pen_db:
        return float(hi)
    return float(optimize.brentq(lambda K: penalty_db(K, r) - pen_db, 0.0, hi, xtol=1e-12))


# ------------------------------------------------------------------------ N cores
@dataclass(frozen=True)
class Network:
    """Cores 0..n-1 joined by links (i, j, resistance as a multiple of RC)."""
    name: str
    n: int
    links: tuple[tuple[int, int, float], ...]

    def __post_init__(self):
        for i, j, k in self.links:
            if not (0 <= i < self.n and 0 <= j < self.n and i != j and k > 0):
                raise ValueError(f"network {self.name}: bad link ({i}, {j}, {k}) for {self.n} cores")
        if np.linalg.matrix_rank(self.laplacian(1.0)) != self.n - 1:
            raise ValueError(f"network {self.name}: the links do not join all {self.n} cores")

    def laplacian(self, r: float, beta=0.0) -> np.ndarray:
        """Admittance matrix of the links (units 1/RT) for coupling ratio r: link (i, j, k)
        carries (1 + j beta)/(r k), beta its susceptance over its conductance (one number for
        every link, or one per link; > 0 capacitive). Real when beta is 0 (resistive links)."""
        b = _link_betas(self, beta)
        susceptive = bool(np.any(b))
        lap = np.zeros((self.n, self.n), complex if susceptive else float)
        for (i, j, k), bk in zip(self.links, b):
            y = (1.0 + 1j * bk) / (r * k) if susceptive else 1.0 / (r * k)
            lap[i, i] += y
            lap[j, j] += y
            lap[i, j] -= y
            lap[j, i] -= y
        return lap

    def label(self, b: int) -> str:
        i, j, _ = self.links[b]
        return f"{i + 1}-{j + 1}"


def _link_betas(net: Network, beta) -> np.ndarray:
    b = np.asarray(beta, float)
    if b.ndim > 1 or (b.ndim == 1 and b.size != len(net.links)) or not np.all(np.isfinite(b)):
        raise ValueError(f"network {net.name}: beta must be one finite number or one per link "
                         f"({len(net.links)}), got {beta!r}")
    return np.broadcast_to(b, (len(net.links),))


def chain(n: int = 4) -> Network:
    return Network("chain", n, tuple((i, i + 1, 1.0) for i in range(n - 1)))


def ring(n: int = 4) -> Network:
    return Network("ring", n, tuple((i, (i + 1) % n, 1.0) for i in range(n)))


def global_(n: int = 4, factor: float = 1.5) -> Network:
    """All-to-all. Each core has n-1 links instead of the ring's two, so for the same switch
    capacitance per core each switch is narrower: RC raised by 50 % (thesis, Fig. 3.12 note)."""
    return Network("global", n, tuple((i, j, factor) for i, j in itertools.combinations(range(n), 2)))


QUAD = (chain(4), ring(4), global_(4))


def f_osc(f0s):
    """Common frequency (relative to the same reference as f0s): the KCL of eq. 3.71,
    sum_n (fosc - f0n)/f0n = 0, i.e. the harmonic mean; eq. 3.72's arithmetic mean is its
    first-order form."""
    f0s = np.asarray(f0s, float)
    return f0s.shape[-1] / np.sum(1.0 / f0s, axis=-1)


def injections(f0s, Q):
    """Eq. 3.71: the current each tank needs from the network, in units of A0/RT (its j is
    implied: these currents are in quadrature with the common voltage)."""
    f0s = np.asarray(f0s, float)
    return 2.0 * Q * (f_osc(f0s)[..., None] - f0s) / f0s


def link_drops(net: Network, f0s, Q: float, r: float) -> np.ndarray:
    """r_b * I_b / A per link (eq. 3.74's small-angle phase shift, rad): phase of core j over
    core i for link (i, j). Vectorised over leading axes of f0s (patterns x cores)."""
    lap = net.laplacian(r)
    phase = -injections(f0s, Q) @ np.linalg.pinv(lap).T  # lap @ phase = -i (KCL at each tank)
    i, j = np.array([l[0] for l in net.links]), np.array([l[1] for l in net.links])
    return phase[..., j] - phase[..., i]


def link_phases(net: Network, f0s, Q: float, r: float) -> np.ndarray:
    """Eq. 3.73: theta_b = asin(r_b |I_b| / A), signed; NaN on a link that cannot lock."""
    y = link_drops(net, f0s, Q, r)
    with np.errstate(invalid="ignore"):
        return np.where(np.abs(y) < 1, np.arcsin(np.clip(y, -1, 1)), np.nan)


def patterns(n: int, spread: float) -> np.ndarray:
    """Every vertex of the mismatch box: tanks at f0 (1 +- spread/2), relative to f0 = 1.
    Any set of n tanks whose spread (max - min)/f0 is `spread` is a shift of a point of this
    box, and a link's |drop| is convex in the tank offsets, so its maximum is at a vertex."""
    return 1.0 + spread / 2 * np.array(list(itertools.product((-1.0, 1.0), repeat=n)))


@dataclass
class WorstCase:
    network: str
    f0s: np.ndarray  # relative tank frequencies of the worst pattern
    link: str  # the link that sees the largest phase shift, "i-j" (cores from 1)
    drop: float  # its r_b |I_b| / A (the sine of its phase shift)
    theta_deg: float  # eq. 3.73; NaN if it cannot lock
    drops: np.ndarray  # every link's signed drop for this pattern
    ties: int  # how many patterns reach the same worst drop

    @property
    def locks(self) -> bool:
        return self.drop < 1


def worst_case(net: Network, spread: float, Q: float, r: float) -> WorstCase:
    """Search every mismatch pattern of the given relative spread for the largest link
    phase shift; returns the first worst pattern (in the order of `patterns`)."""
    pats = patterns(net.n, spread)
    drops = link_drops(net, pats, Q, r)
    per_pat = np.max(np.abs(drops), axis=1)
    k = int(np.argmax(per_pat))
    b = int(np.argmax(np.abs(drops[k])))
    d = float(abs(drops[k, b]))
    ties = int(np.sum(per_pat > d * (1 - 1e-9)))
    th = float(np.degrees(np.arcsin(d))) if d < 1 else float("nan")
    return WorstCase(net.name, pats[k], net.label(b), d, th, drops[k], ties)


# ------------------------------------------------------------------------ phasor solve
@dataclass
class PhasorSolution:
    f_osc: float  # common frequency, same unit as f0s
    amp: np.ndarray  # a_n = A_n / A0
    phase: np.ndarray  # rad, core 0 = 0
    locked: bool
    growth: float = float("nan")  # slowest envelope mode's growth rate (per radian of carrier)


CONTINUATION_STEPS = 16


def solve_phasor(net: Network, f0s, Q: float, r: float, exact: bool = True, beta=0.0,
                 start: PhasorSolution | None = None, f_beta: float | None = None) -> PhasorSolution:
    """First-harmonic KCL at every tank, I_Gm,n + sum_m y_nm (V_m - V_n) = Y_n V_n with
    |I_Gm,n| = 1 in phase with V_n, solved by Newton for amplitudes, phases and the common
    frequency. y_nm = (1 + j beta)/(r k) (Network.laplacian), beta given at f_beta (same unit
    as f0s; default their mean) and scaled to the common frequency as a capacitor's (or, if
    beta < 0, an inductor's) susceptance; Y_n = 1 + jQ(f/f0n - f0n/f) (exact) or
    1 + j2Q(f - f0n)/f0n (eq. 3.5's approximation, under which the dual core reproduces
    eqs. 3.21-3.22 exactly, and `dual_by_theta` for beta != 0).
    Started from `start` (continuation) or else from the DC-network model; if that start
    finds no locked state, the mismatch is walked up from matched tanks in CONTINUATION_STEPS
    steps, each from the last (a strained state the DC model's start misses). Locked means
    Newton converged to a solution with positive amplitudes, every link's phase shift below
    90 degrees (the thesis's branch, eq. 3.24), that is stable: every mode of the slow
    envelope dynamics about it decays (`growth` < 0; see `_growth`). For two cores with
    resistive links the two tests agree; with susceptive links the stable branch ends short
    of 90 degrees, at the fold of `lock_limit_dual` while b = beta/r stays below about 1
    (past that an oscillatory instability can come first). In a network a strained state
    (one outlying core at a third of its amplitude) can be stable past 90 degrees in the
    first-harmonic model; the transients beat there for a global network and lock for a
    ring, so the 90-degree test stays: it errs on the safe side."""
    f0s = np.asarray(f0s, float)
    fb = float(np.mean(f0s)) if f_beta is None else f_beta
    if start is not None:
        return _phasor(net, f0s, Q, r, exact, beta, fb, start)
    first = _phasor(net, f0s, Q, r, exact, beta, fb, None)
    if first.locked:
        return first
    mean = float(np.mean(f0s))
    sol = PhasorSolution(mean, np.ones(net.n), np.zeros(net.n), True)  # matched tanks
    for k in range(1, CONTINUATION_STEPS + 1):
        sol = _phasor(net, mean + (f0s - mean) * k / CONTINUATION_STEPS, Q, r, exact, beta, fb, sol)
        if not sol.locked:
            return first  # what Newton found for these tanks, not for a step on the way
    return sol


def _phasor(net, f0s, Q, r, exact, beta, fb, start) -> PhasorSolution:
    """solve_phasor from one start (None: the DC-network model's)."""
    n = net.n

    def admittance(f):
        return 1 + 1j * Q * (f / f0s - f0s / f) if exact else 1 + 2j * Q * (f - f0s) / f0s

    b = _link_betas(net, beta)
    # susceptances at fb: a capacitive link's (b > 0) grows with f, an inductive one's falls
    cap, ind = net.laplacian(r, np.maximum(b, 0)).imag, net.laplacian(r, np.minimum(b, 0)).imag
    cond = net.laplacian(r)

    def links(f):
        return cond + 1j * (cap * f / fb + ind * fb / f)

    def residual(u):
        amp, ph, f = u[:n], np.concatenate(([0.0], u[n:2 * n - 1])), u[-1]
        v = amp * np.exp(1j * ph)
        kcl = np.exp(1j * ph) - links(f) @ v - admittance(f) * v
        return np.concatenate((kcl.real, kcl.imag))

    if start is None:
        ph0 = -injections(f0s, Q) @ np.linalg.pinv(cond).T
        u0 = np.concatenate((np.ones(n), (ph0 - ph0[0])[1:], [f_osc(f0s)]))
    else:
        u0 = np.concatenate((start.amp, start.phase[1:], [start.f_osc]))
    x = optimize.root(residual, u0, method="hybr", options={"xtol": 1e-13}).x
    if np.max(np.abs(residual(x))) > 1e-9:  # hybr stalls on some; Levenberg-Marquardt then
        x = optimize.root(residual, u0, method="lm", options={"xtol": 1e-14}).x
    amp, ph, f = x[:n], np.concatenate(([0.0], x[n:2 * n - 1])), float(x[-1])
    ph = np.angle(np.exp(1j * ph))
    # no root (the residual's least squares stays off zero) means no locked state exists
    if not (np.max(np.abs(residual(x))) < 1e-9 and np.all(amp > 0)):
        return PhasorSolution(f, amp, ph, False)
    # the envelope's inertia, omega dB/domega: the tanks' and the links' stored energy
    # (a link's susceptance b, capacitive or inductive, adds |b|)
    tau = Q * (f / f0s + f0s / f) if exact else 2 * Q * f / f0s
    inertia = np.diag(tau) + cap * f / fb - ind * fb / f
    g = _growth(links(f) + np.diag(admittance(f)), inertia, amp * np.exp(1j * ph))
    dth = np.array([np.angle(np.exp(1j * (ph[j] - ph[i]))) for i, j, _ in net.links])
    return PhasorSolution(f, amp, ph, bool(g < 0 and np.all(np.abs(dth) < np.pi / 2)), g)


def _growth(adm: np.ndarray, inertia: np.ndarray, v: np.ndarray) -> float:
    """Largest real part among the eigenvalues of the slow envelope dynamics
    inertia @ dV/dt = V/|V| - adm @ V (time in 1/omega), linearised about the steady state V,
    leaving out the free common phase. V(t) is the complex envelope of the tank voltages;
    a current Y(omega - j d/dt) V ~ Y V - j Y'(omega) dV/dt gives the inertia -j omega Y'."""
    n = v.size
    jac = -np.block([[adm.real, -adm.imag], [adm.imag, adm.real]])
    x = np.concatenate((v.real, v.imag))
    for k in range(n):  # d(V/|V|): the limiter passes the phase, not the amplitude
        idx = np.ix_([k, k + n], [k, k + n])
        u, m = x[[k, k + n]], abs(v[k])
        jac[idx] += (np.eye(2) - np.outer(u, u) / m**2) / m
    a = np.kron(np.eye(2), np.linalg.inv(inertia)) @ jac
    rot = np.concatenate((-v.imag, v.real))  # j V, the common phase: eigenvalue exactly 0
    a -= np.outer(rot, rot) / (rot @ rot)  # Brauer: moves that 0 to -1, keeps the others
    return float(np.max(np.linalg.eigvals(a).real))


# ------------------------------------------------------------------------ complex coupling
@dataclass
class DualState:
    K: float | np.ndarray  # (x1 - x2)/2, x_n = 2Q (f - f0n)/f0n: eq. 3.5's mismatch
    detune: float | np.ndarray  # (x1 + x2)/2: the common frequency's pull, 0 if beta = 0
    a1: float | np.ndarray  # lower-f0 core's A/A0
    a2: float | np.ndarray  # higher-f0 core's (leads by theta)

    def spread(self, Q: float):
        """The tanks' (f02 - f01) / mean(f01, f02) that this state needs: f/f0n = 1 + x_n/(2Q)
        fixes the tanks' ratio. Q times it is the K the transients define (K/Q if beta = 0)."""
        ratio = (2 * Q + self.K + self.detune) / (2 * Q - self.K + self.detune)
        return 2 * (ratio - 1) / (ratio + 1)


def dual_by_theta(theta, r, beta=0.0) -> DualState:
    """Two cores, link y = (1 + j beta)/r, tanks Y_n = 1 + j x_n (eq. 3.5): the steady state in
    closed form, parametrised by theta (V1 = a1, V2 = a2 e^{j theta}). The KCL's real parts,
        a1 (1 + g) - a2 (g cos - b sin) = 1,   a2 (1 + g) - a1 (g cos + b sin) = 1,
    (g = 1/r, b = beta/r) are linear in a1, a2; their imaginary parts then give x1, x2:
        x1 = [g a2 sin + b (a2 cos - a1)] / a1,   x2 = [-g a1 sin + b (a1 cos - a2)] / a2.
    beta = 0 gives a1 = a2 = eq. 3.22 and K = sin(theta)/r (eq. 3.21). With beta != 0 the
    amplitudes part (the leading core is larger if beta > 0) and K(theta) carries beta^2
    only: its peak is the lock limit (`lock_limit_dual`). theta(K) has no closed form."""
    th, r, beta = (np.asarray(x, float) for x in (theta, r, beta))
    g, b = 1 / r, beta / r
    s, c = np.sin(th), np.cos(th)
    p, q = 1 + g + g * c, b * s
    d = (1 + g) ** 2 - (g * c) ** 2 + q**2
    a1, a2 = (p - q) / d, (p + q) / d
    x1 = (g * a2 * s + b * (a2 * c - a1)) / a1
    x2 = (-g * a1 * s + b * (a1 * c - a2)) / a2
    return DualState((x1 - x2) / 2, (x1 + x2) / 2, a1, a2)


def dual_at_mean(theta, Q: float, r: float, beta: float = 0.0, iterations: int = 30):
    """dual_by_theta with beta given at the tanks' mean frequency, as solve_phasor takes it:
    (state, beta at the common frequency). The common frequency f = f01 (1 + x1/(2Q)) sets
    a capacitive beta's value (beta f, or beta/f if inductive), which moves f by ~1e-2 of
    its change: a fixed-point iteration, `iterations` times (the change shrinks ~100x each)."""
    be = np.asarray(beta, float)
    for _ in range(iterations):
        st = dual_by_theta(theta, r, be)
        f = (1 - st.spread(Q) / 2) * (1 + (st.K + st.detune) / (2 * Q))  # the tanks' mean is 1
        be = beta * f if beta > 0 else beta / f
    return dual_by_theta(theta, r, be), be


def lock_limit_dual(Q: float, r: float, beta: float = 0.0, grid: int = 2001) -> tuple[float, float]:
    """(K_max, theta*): the largest mismatch K = Q (f02 - f01)/mean that locks, from the closed
    form (beta given at the tanks' mean frequency, `dual_at_mean`), and the phase shift there
    (the stable branch is 0 < theta < theta*). The peak of Q * DualState.spread(Q) over theta:
    a grid over (0, pi), then a bounded golden-section refinement in the cells about the
    grid's peak (at most 200 evaluations, theta to 1e-10 rad; K is flat at its peak, so
    K_max to ~1e-15). beta = 0 gives 1/r (eq. 3.24)."""
    def k_of(t):
        return Q * dual_at_mean(t, Q, r, beta)[0].spread(Q)

    th = np.linspace(0, np.pi, grid)
    k = int(np.argmax(k_of(th)))
    lo, hi = th[max(k - 1, 0)], th[min(k + 1, grid - 1)]
    res = optimize.minimize_scalar(lambda t: -float(k_of(t)), bounds=(lo, hi),
                                   method="bounded", options={"xatol": 1e-10, "maxiter": 200})
    return float(-res.fun), float(res.x)


@dataclass
class LockLimit:
    spread: float  # the largest spread (max - min of f0s / f0) found to lock
    resolution: float  # the bracket left: spread + resolution did not lock
    K: float  # Q * spread: for two cores, K = Q df0/f0 at the lock edge
    iterations: int
    solution: PhasorSolution  # at `spread`
    pattern: np.ndarray  # the tank offsets, about their mean, peak-to-peak 1


def lock_limit(net: Network, Q: float, r: float, beta=0.0, pattern=None, exact: bool = True,
               iterations: int = 30, expand: int = 12) -> LockLimit:
    """The largest spread of tank frequencies f0s = 1 + spread * pattern that still locks, by
    bisection on the phasor solve. pattern (one offset per core) is taken about its mean and
    scaled to a peak-to-peak of 1, so spread is (max - min)/mean of f0s; beta is given at the
    mean. By default every vertex of the mismatch box (as `patterns`; 2**n - 2 bisections) and
    the smallest limit: the DC model's worst pattern need not be the phasor solve's (global,
    r 2: one outlying core strains a link most, two against two lock least far).
    The bracket starts at [0, 1/(Q r)] (eq. 3.25's dual-core range), doubles its top at most
    `expand` times until it does not lock, then halves `iterations` times: the resolution is
    the bracket's width divided by 2**iterations (and, at the fold itself, the solve's
    1e-9 residual tolerance: about 1e-8 of the spread). Each step is solved from the last
    locked solution (continuation) and, failing that, from the DC model's start."""
    if pattern is None:
        return min((lock_limit(net, Q, r, beta, v - 1.0, exact, iterations, expand)
                    for v in patterns(net.n, 1.0)[1:-1]), key=lambda lim: lim.spread)
    p = np.asarray(pattern, float)
    if p.shape != (net.n,) or not np.all(np.isfinite(p)) or np.ptp(p) == 0:
        raise ValueError(f"lock_limit: pattern must be {net.n} finite offsets, not all equal; got {pattern!r}")
    p = (p - p.mean()) / np.ptp(p)  # offsets about the mean tank, which stays at 1

    def solve(spread, start):  # the bisection is a continuation itself: no inner walk
        s = _phasor(net, 1.0 + spread * p, Q, r, exact, beta, 1.0, start)
        return s if s.locked else _phasor(net, 1.0 + spread * p, Q, r, exact, beta, 1.0, None)

    lo, hi = 0.0, 1.0 / (Q * r)
    best = solve(lo, None)
    if not best.locked:
        raise ValueError(f"lock_limit: network {net.name} does not lock even with matched tanks")
    for _ in range(expand):
        s = solve(hi, best)
        if not s.locked:
            break
        lo, best, hi = hi, s, 2 * hi
    else:
        raise ValueError(f"lock_limit: network {net.name} still locks at spread {hi / 2:g} "
                         f"after {expand} doublings (expand)")
    for _ in range(iterations):
        mid = (lo + hi) / 2
        s = solve(mid, best)
        if s.locked:
            lo, best = mid, s
        else:
            hi = mid
    return LockLimit(lo, hi - lo, Q * lo, iterations, best, p)
