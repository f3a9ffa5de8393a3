"""The coupled-oscillator model against behavioural transients, case by case.

Each case runs the cores free (their own A0 and free-running frequency, from which K is
computed, as the model defines it for oscillators, not for bare tanks), then coupled, and
returns the model's and the transient's theta, a and lock side by side. Used by the tests
(short form), the model report (`make`) and the longer sweep (`make sweep`).
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import coupled as cm
from . import coupled_tran as ct

RT = 290.0  # ohm, about the core's single-ended tank (reports/hand_analysis.md)
F_NOM = 20e9


@dataclass
class Case:
    network: str
    r: float
    Q: float
    K: list[float]  # per link, from the free-running frequencies of the two cores it joins
    model_theta_deg: list[float]  # per link: eq. 3.21 (two cores) or eq. 3.73 (N cores); NaN: no lock
    model_amp: list[float]  # per core: eq. 3.22 (two cores) or the phasor solve
    model_locked: bool  # eq. 3.24 (two cores) or the phasor solve
    phasor_theta_deg: list[float]  # per link, the phasor solve (no a ~ 1, no small angle)
    tran_theta_deg: list[float] = field(default_factory=list)
    tran_amp: list[float] = field(default_factory=list)
    tran_locked: bool = False
    run_dir: str = ""


def run_case(run_dir: Path, net: cm.Network, rel_f0s, r: float, Q: float = 10.0) -> Case:
    """Cores with tank resonances F_NOM * rel_f0s, joined as `net` with RC = r * RT * k."""
    run_dir = Path(run_dir)
    f0s = F_NOM * np.asarray(rel_f0s, float)
    free = ct.free_running(run_dir / "free", f0s, Q=Q, RT=RT, f_nom=F_NOM)
    fr = free.f_osc / F_NOM  # relative free-running frequencies: what the model's f0n are
    links = [(i, j, r * k * RT) for i, j, k in net.links]
    tran = ct.simulate(run_dir / "coupled", f0s, links, Q=Q, RT=RT, f_nom=F_NOM)
    sol = cm.solve_phasor(net, fr, Q, r)
    phasor_theta = [float(np.degrees(ct.wrap(sol.phase[j] - sol.phase[i]))) if sol.locked else math.nan
                    for i, j, _ in net.links]
    if net.n == 2:
        K = Q * (fr[1] - fr[0]) / np.mean(fr)
        th, amp = cm.theta(K, r), np.full(2, cm.amplitude_ratio(K, r))
        model_theta, model_locked, Ks = [float(np.degrees(th))], bool(cm.locks(K, r)), [float(K)]
    else:
        model_theta = [float(x) for x in np.degrees(cm.link_phases(net, fr, Q, r))]
        amp, model_locked = sol.amp, sol.locked
        Ks = [float(Q * (fr[j] - fr[i]) / np.mean(fr)) for i, j, _ in net.links]
    tth = [float(np.degrees(ct.wrap(tran.phase[j] - tran.phase[i]))) for i, j, _ in net.links]
    return Case(net.name, r, Q, Ks, model_theta, [float(x) for x in amp], model_locked, phasor_theta,
                tth, [float(x) for x in tran.amp / free.amp], bool(tran.locked), str(run_dir))


def dual(run_dir: Path, K: float, r: float, Q: float = 10.0) -> Case:
    """Two cores whose tanks differ by K/Q about F_NOM (the higher one is core 2)."""
    d = K / Q
    return run_case(run_dir, cm.Network("dual", 2, ((0, 1, 1.0),)), [1 - d / 2, 1 + d / 2], r, Q)


def worst(run_dir: Path, net: cm.Network, spread: float, r: float, Q: float = 10.0) -> Case:
    """Four cores at the network's worst pattern (model's search) for the given spread."""
    return run_case(run_dir, net, cm.worst_case(net, spread, Q, r).f0s, r, Q)


def run_many(jobs: list[tuple], root: Path, workers: int) -> list[Case]:
    """jobs: (name, function, args...) run in parallel, each in root/name."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(fn, Path(root) / name, *args) for name, fn, *args in jobs]
        return [f.result() for f in futs]


# The short form (CI and `make`): two-core theta/a points across r, the lock edge at three r,
# and the quad networks at their worst patterns (Q 10, r 2: the ring locks to a 5 % spread by
# eq. 3.25, the chain's centre link reaches the same strain at half of that).
DUAL_POINTS = [(0.9, 0.5), (0.3, 1.0), (0.3, 2.0), (0.8 / 3, 3.0)]  # (K, r); K r = 0.45 .. 0.8
LOCK_EDGE = [(r, kr) for r in (1.0, 2.0, 3.0) for kr in (0.9, 1.1)]  # (r, K r): locks, not
QUAD_POINTS = [("ring", 0.025), ("ring", 0.045), ("ring", 0.055), ("global", 0.025),
               ("global", 0.045), ("chain", 0.015), ("chain", 0.0225)]  # (network, spread), r 2
QUAD_R = 2.0


def short_form(root: Path, workers: int) -> dict[str, list[Case]]:
    nets = {n.name: n for n in cm.QUAD}
    jobs = ([(f"dual_K{K:.3f}_r{r:g}", dual, K, r) for K, r in DUAL_POINTS]
            + [(f"edge_r{r:g}_Kr{kr:g}", dual, kr / r, r) for r, kr in LOCK_EDGE]
            + [(f"{n}_s{s:g}", worst, nets[n], s, QUAD_R) for n, s in QUAD_POINTS])
    cases = run_many(jobs, root, workers)
    k1, k2 = len(DUAL_POINTS), len(DUAL_POINTS) + len(LOCK_EDGE)
    return {"dual": cases[:k1], "edge": cases[k1:k2], "quad": cases[k2:]}


def disagreements(c: Case, theta_rel: float, amp_rel: float, ref: str = "model") -> list[str]:
    """Where a case's transient and its model part: lock, then (locked) each link's theta
    within theta_rel and each core's a within amp_rel. ref "phasor" holds four-core theta to
    the phasor solve instead of the DC network model."""
    if c.model_locked != c.tran_locked:
        return [f"{c.network} r {c.r:g}: model says {'lock' if c.model_locked else 'no lock'}, "
                f"transient {'locks' if c.tran_locked else 'beats'}"]
    if not c.tran_locked:
        return []
    out = []
    model = c.model_theta_deg if ref == "model" else c.phasor_theta_deg
    for b, (m, t) in enumerate(zip(model, c.tran_theta_deg)):
        if abs(m) > 1 and not abs(t - m) <= theta_rel * abs(m):  # NaN fails too
            out.append(f"{c.network} r {c.r:g} link {b}: theta {t:.2f} deg, model {m:.2f}")
    for n, (m, t) in enumerate(zip(c.model_amp, c.tran_amp)):
        if not abs(t - m) <= amp_rel * abs(m):
            out.append(f"{c.network} r {c.r:g} core {n}: a {t:.4f}, model {m:.4f}")
    return out
