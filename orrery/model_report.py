"""Plots and the short report of the coupled-oscillator model (reports/coupled_model.md):
theta and a against K (thesis Fig. 3.4) with transient points, the noise penalty against r
(Fig. 3.10), and the three quad-core networks at their worst patterns (Fig. 3.12)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import coupled as cm
from . import coupled_check as cc
from . import kit, write_atomic

REPORTS = kit.REPO / "reports"
R_SET = (0.5, 1.0, 2.0, 3.0)


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, png: Path) -> None:
    tmp = png.with_name(png.stem + ".tmp.png")
    fig.savefig(tmp)
    _plt().close(fig)
    tmp.replace(png)


def plot_theta_a(png: Path, cases=()) -> None:
    """theta and a against K for several r (lines: eqs. 3.21, 3.22); squares: transients."""
    plt = _plt()
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for k, r in enumerate(R_SET):
        K = np.linspace(0, 1 / r * 0.999, 200)
        col = f"C{k}"
        ax1.plot(K, np.degrees(cm.theta(K, r)), col, label=f"r = {r:g}")
        ax2.plot(K, cm.amplitude_ratio(K, r), col)
        for c in cases:
            if c.network == "dual" and abs(c.r - r) < 1e-9 and c.tran_locked:
                ax1.plot(c.K[0], c.tran_theta_deg[0], "s", color=col, mfc="none", ms=5)
                ax2.plot(c.K[0], np.mean(c.tran_amp), "s", color=col, mfc="none", ms=5)
    ax1.set(xlabel="K = Q df0/f0", ylabel="theta (deg)", xlim=(0, 2.05), ylim=(0, 90))
    ax2.set(xlabel="K = Q df0/f0", ylabel="a = A/A0", xlim=(0, 2.05))
    ax1.legend(fontsize=7, title="lines: model; squares: transient", title_fontsize=7)
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    _save(fig, png)


def plot_penalty(png: Path, Q: float, r_chosen: float, gamma: float) -> None:
    """1/f^2 penalty (eq. 3.68; dotted: before the cos^2 psi ~ a step, with gamma) vs r."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for k, mis in enumerate((0.02, 0.04)):
        K = Q * mis
        r = np.linspace(0.02, 1 / K * 0.999, 300)
        ax.plot(r, cm.penalty_db(K, r), f"C{k}", label=f"{mis * 100:g} % mismatch (K = {K:.2f})")
        ax.plot(r, cm.penalty_isf_db(K, r, gamma), f"C{k}:", lw=1)
        ax.axvline(1 / K, color=f"C{k}", lw=0.5, ls="--")
    ax.axvline(r_chosen, color="k", lw=0.8)
    ax.text(r_chosen, 0.2, f" chosen r = {r_chosen:.2f}", fontsize=7)
    ax.axhline(0.8, color="0.5", lw=0.5)
    ax.set(xlabel="r = RC/RT", ylabel="penalty over ideal -3 dB (dB)", ylim=(0, 6),
           title=f"dual core, Q = {Q:.1f} (dashed: lock limit)")
    ax.title.set_fontsize(9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    _save(fig, png)


def plot_networks(png: Path, Q: float, spread: float, r: float) -> list[cm.WorstCase]:
    """The three quad networks, each at its worst pattern, every link with its phase shift."""
    plt = _plt()
    xy = np.array([(0, 1), (1, 1), (1, 0), (0, 0)], float)
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    out = []
    for ax, net in zip(axes, cm.QUAD):
        w = cm.worst_case(net, spread, Q, r)
        out.append(w)
        th = np.degrees(np.arcsin(np.clip(w.drops, -1, 1)))
        for b, (i, j, k) in enumerate(net.links):
            (x0, y0), (x1, y1) = xy[i], xy[j]
            worst = abs(abs(w.drops[b]) - w.drop) < 1e-9
            ax.plot([x0, x1], [y0, y1], color="C3" if worst else "0.4", lw=2.5 if worst else 1)
            diag = x0 != x1 and y0 != y1
            at = (0.3 if i % 2 == 0 else 0.7) if diag else 0.5  # the two diagonals cross mid-way
            mx, my = x0 + at * (x1 - x0), y0 + at * (y1 - y0)
            ax.text(mx + 0.1 * (x0 == x1) * (1 if x0 > 0.5 else -1), my + 0.06 * (y0 == y1 or diag),
                    f"{abs(th[b]):.1f}" if abs(w.drops[b]) < 1 else "unlock", fontsize=7, ha="center")
        for n, (x, y) in enumerate(xy):
            hi = w.f0s[n] > 1
            ax.plot(x, y, "o", ms=16, color="C1" if hi else "C0")
            ax.text(x, y, f"{n + 1}\n{'+' if hi else '-'}", ha="center", va="center", fontsize=7, color="w")
        ax.set_title(f"{net.name}: worst {w.theta_deg:.1f} deg on {w.link}" if w.locks
                     else f"{net.name}: {w.link} cannot lock (r I/A = {w.drop:.2f})", fontsize=8)
        ax.set_xlim(-0.3, 1.3)
        ax.set_ylim(-0.3, 1.3)
        ax.set_aspect("equal")
        ax.axis("off")
    fig.suptitle(f"quad-core worst-case link phase shifts (deg), spread {spread * 100:g} %, "
                 f"Q {Q:.1f}, r {r:.2f} (global links at 1.5 r); +/-: tank at f0 (1 +/- spread/2)",
                 fontsize=8)
    fig.tight_layout()
    _save(fig, png)
    return out


def case_table(cases) -> str:
    rows = ["| network | r | K per link | theta model (deg) | theta transient (deg) | a model | a transient | lock model / transient |",
            "|---|---|---|---|---|---|---|---|"]

    def f(xs, fmt):
        return ", ".join("-" if (x != x) else format(x, fmt) for x in xs)
    for c in cases:
        rows.append(f"| {c.network} | {c.r:g} | {f(c.K, '.3f')} | {f(c.model_theta_deg, '.2f')} | "
                    f"{f(c.tran_theta_deg, '.2f') if c.tran_locked else 'beats'} | "
                    f"{f(c.model_amp, '.4f') if c.model_locked else '-'} | "
                    f"{f(c.tran_amp, '.4f') if c.tran_locked else '-'} | "
                    f"{'yes' if c.model_locked else 'no'} / {'yes' if c.tran_locked else 'no'} |")
    return "\n".join(rows)


def errors(cases, ref: str = "model") -> dict:
    """Worst model-vs-transient errors over the locked cases: theta (deg and relative), a.
    ref "model": eqs. 3.21/3.73 (two cores / the DC network model); "phasor": the phasor solve."""
    th, thr, am = [0.0], [0.0], [0.0]
    for c in cases:
        if c.model_locked and c.tran_locked:
            ref_theta = c.model_theta_deg if ref == "model" else c.phasor_theta_deg
            for m, t in zip(ref_theta, c.tran_theta_deg):
                if abs(m) > 1:
                    th.append(abs(m - t))
                    thr.append(abs(m - t) / abs(m))
            am += [abs(m - t) for m, t in zip(c.model_amp, c.tran_amp)]
    return {"theta_deg": max(th), "theta_rel": max(thr), "amp": max(am),
            "lock_agree": sum(c.model_locked == c.tran_locked for c in cases), "cases": len(cases)}


def fmt_pattern(w: cm.WorstCase) -> str:
    return "[" + ", ".join(f"{(x - 1) * 100:+.2f} %" for x in w.f0s) + "]"


def worst_table(worsts) -> str:
    rows = ["| network | worst pattern (tank f0 offsets) | patterns tied | worst link | r·I/A | theta (deg) |",
            "|---|---|---|---|---|---|"]
    for w in worsts:
        rows.append(f"| {w.network} | {fmt_pattern(w)} | {w.ties} | {w.link} | {w.drop:.3f} | "
                    f"{w.theta_deg:.1f} |" if not math.isnan(w.theta_deg) else
                    f"| {w.network} | {fmt_pattern(w)} | {w.ties} | {w.link} | {w.drop:.3f} | no lock |")
    return "\n".join(rows)


def write(h: dict, cases: dict) -> Path:
    """reports/coupled_model.md and its three plots, at the hand analysis's Q and r."""
    REPORTS.mkdir(exist_ok=True)
    allc = cases["dual"] + cases["edge"] + cases["quad"]
    plot_theta_a(REPORTS / "coupled_theta_a.png", allc)
    plot_penalty(REPORTS / "coupled_penalty.png", h["Q"], h["r"], h["gamma"])
    worsts = plot_networks(REPORTS / "coupled_networks.png", h["Q"], 0.025, h["r"])
    e, ep = errors(allc), errors(allc, "phasor")
    text = f"""# The coupled-oscillator model: closed forms, N-core networks, and transients

Regenerated by `make` (orrery/hand.py, orrery/model_report.py). The model is orrery/coupled.py
(thesis section 3.3); the transients are behavioural LC cores (benches/coupled/behav_core.lib:
RT || L || C with an I0 tanh(v/VS) transconductor, Q 10, RT {cc.RT:g} ohm, 20 GHz) coupled
through resistors (orrery/coupled_tran.py), run by orrery/coupled_check.py.

## Two cores: theta and a against K (thesis Fig. 3.4)

![theta and a](coupled_theta_a.png)

## Phase-noise penalty against r, at our tank's Q {h['Q']:.2f} (thesis Fig. 3.10)

![penalty](coupled_penalty.png)

## Four cores at their worst 2.5 % pattern, Q {h['Q']:.2f}, r {h['r']:.2f} (thesis Fig. 3.12)

Every one of the 16 patterns with each tank at f0 (1 +/- 1.25 %) searched; the worst (the first
found of the tied ones) is shown. The chain's centre link sees twice the ring's drop; the ring's
worst case is two identical dual cores (two links carry nothing); global coupling, with 1.5 RC
per link, sees 0.75 of the ring's.

![networks](coupled_networks.png)

{worst_table(worsts)}

## Model against transients (the short form CI runs)

Worst error over the locked cases: theta {e['theta_deg']:.2f} deg ({e['theta_rel'] * 100:.1f} % of the model's: for four
cores the DC network model, whose error is the chain's centre link below; against the phasor
solve {ep['theta_deg']:.2f} deg, {ep['theta_rel'] * 100:.1f} %), a {e['amp']:.4f}; lock agreed in {e['lock_agree']} of {e['cases']} cases (two
cores: eq. 3.24; four cores: the phasor solve, orrery.coupled.solve_phasor).

{case_table(allc)}

Four-core theta "model" is the thesis's DC network model (eq. 3.73, a ~ 1); the phasor solve
(no a ~ 1) gives {', '.join(f"{c.network} {max(abs(x) for x in c.phasor_theta_deg):.2f}" for c in cases['quad'] if c.model_locked)} deg on the worst link. The DC model is
exact for the ring's worst case (two dual cores) and close for global coupling, but it reads the
chain's centre link low near lock and says the chain locks where it does not (drop 0.9 at 2.25 %:
the transient and the phasor solve both lose lock), because the chain's middle cores lose
amplitude.
"""
    return write_atomic(REPORTS / "coupled_model.md", text)
