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

    def laplacian(self, r: float) -> np.ndarray:
        """Conductance matrix of the links (units 1/RT) for coupling ratio r."""
        lap = np.zeros((self.n, self.n))
        for i, j, k in self.links:
            g = 1.0 / (r * k)
            lap[i, i] += g
            lap[j, j] += g
            lap[i, j] -= g
            lap[j, i] -= g
        return lap

    def label(self, b: int) -> str:
        i, j, _ = self.links[b]
        return f"{i + 1}-{j + 1}"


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


def solve_phasor(net: Network, f0s, Q: float, r: float, exact: bool = True) -> PhasorSolution:
    """First-harmonic KCL at every tank, I_Gm,n + sum_m (V_m - V_n)/R_nm = Y_n V_n with
    |I_Gm,n| = 1 in phase with V_n, solved by Newton for amplitudes, phases and the common
    frequency. Y_n = 1 + jQ(f/f0n - f0n/f) (exact) or 1 + j2Q(f - f0n)/f0n (eq. 3.5's
    approximation, under which the dual core reproduces eqs. 3.21-3.22 exactly).
    Started from the DC-network model; locked means Newton converged to a solution whose
    every link phase shift is below 90 degrees (the stable branch)."""
    f0s = np.asarray(f0s, float)
    n, g = net.n, -net.laplacian(r)
    np.fill_diagonal(g, 0.0)

    def admittance(f):
        return 1 + 1j * Q * (f / f0s - f0s / f) if exact else 1 + 2j * Q * (f - f0s) / f0s

    def residual(u):
        amp, ph, f = u[:n], np.concatenate(([0.0], u[n:2 * n - 1])), u[-1]
        v = amp * np.exp(1j * ph)
        kcl = np.exp(1j * ph) + g @ v - g.sum(axis=1) * v - admittance(f) * v
        return np.concatenate((kcl.real, kcl.imag))

    ph0 = -injections(f0s, Q) @ np.linalg.pinv(net.laplacian(r)).T
    u0 = np.concatenate((np.ones(n), (ph0 - ph0[0])[1:], [f_osc(f0s)]))
    x = optimize.root(residual, u0, method="hybr", options={"xtol": 1e-13}).x
    if np.max(np.abs(residual(x))) > 1e-9:  # hybr stalls on some; Levenberg-Marquardt then
        x = optimize.root(residual, u0, method="lm", options={"xtol": 1e-14}).x
    amp, ph = x[:n], np.concatenate(([0.0], x[n:2 * n - 1]))
    ph = np.angle(np.exp(1j * ph))
    dth = np.array([np.angle(np.exp(1j * (ph[j] - ph[i]))) for i, j, _ in net.links])
    # no root (the residual's least squares stays off zero) means no locked state exists
    ok = bool(np.max(np.abs(residual(x))) < 1e-9 and np.all(amp > 0) and np.all(np.abs(dth) < np.pi / 2))
    return PhasorSolution(float(x[-1]), amp, ph, ok)
