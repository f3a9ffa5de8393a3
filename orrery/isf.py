"""The core's impulse sensitivity function (ISF) by charge kicks in .tran (benches/pn/isf.spice).

ngspice has no PSS, so the ISF is measured the way Hajimiri and Lee define it: a small charge
q dropped on a node at phase x of the settled oscillation shifts its phase for good by
dphi = Gamma(x) q / q_max. Three runs, each one ngspice process in its own run folder:
  pilot  no kicks: f0, the amplitude, q_max and one period of the node voltages;
  ref    every kick source present with zero charge, so its time steps break where the
         kicked run's do;
  kick   the same sources carrying q, one node and one phase at a time, KICK_SPACING
         cycles apart (each node's kick has settled to 0.1 % by its read-out, AFTER).
dphi of each kick is the kicked run's phase lead over the reference after the kick less
that before it (earlier kicks' shifts cancel). Positive Gamma: the kick advances the phase.
Kicks go in as current into the node (a 1 ps triangle), so a noise current into that node
sees the same Gamma.

q_max = C_d A_d with C_d = 1/(w0^2 L_d): the differential tank's charge swing, L_d from the
coil model (orrery/inductor.py) of the design's own coil. Gamma (dimensionless) is reported;
the LTV calculation divides by q_max again, so only the ratio Gamma/q_max = dphi/q enters
the phase noise.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, netlist, ngspice, wave
from .inductor import Inductor2

BENCH = "pn/isf.spice"
SUPPORT = ("lc_core_tb.cir",)
NODES = ("outp", "outn", "tail", "iref")  # every node a device noise current enters
RAW_NODE = {"outp": "v(outp)", "outn": "v(outn)", "tail": "v(vtail)", "iref": "v(iref)"}
SETTLE = 8e-9          # s: the bench's start-up kick has died out (amplitude settled to 1e-4)
PILOT_CYCLES = 60      # cycles after SETTLE that the pilot run measures f0 and the period on
# cycles from a kick to the next, and from a kick to its phase read-out. A tank or tail kick
# has settled to 0.1 % four cycles later; a kick on the mirror node (iref) relaxes through the
# mirror with a time constant of about 4.4 cycles (tt): 30 cycles settle it to 0.1 %.
KICK_SPACING = {"iref": 36}
AFTER = {"iref": 30}
SPACING_DEFAULT, AFTER_DEFAULT = 8, 4
KICK_WIDTH = 1e-12     # s, triangle base: 2 % of a period
Q_KICK = 1e-15         # C: dphi about 3 mrad at the worst phase, q_max is about 150 fC
# all the bench writes; written inside lc_core, where ngspice maps v(tail) to v(xdut.tail)
SAVE = ".save v(outp) v(outn) v(tail) v(iref) v(vdd) vdd#branch"
LINEARITY_TOL = 0.05   # dphi(2q) = 2 dphi(q) within 5 % of the largest shift


class IsfError(RuntimeError):
    pass


@dataclass
class Pilot:
    f0: float                 # Hz
    amp: float                # V, peak differential amplitude
    q_max: float              # C
    t0: float                 # s, a rising zero crossing of vd after SETTLE
    period: dict              # {node: v(node) at `points` phases over one cycle from t0}
    power: float              # W, supply power averaged over whole settled cycles
    cpu_s: float


@dataclass
class Isf:
    corner: str
    pilot: Pilot
    phases: np.ndarray        # rad, the nominal kick phases (0 .. 2 pi)
    gamma: dict               # {node: Gamma at phases} (dimensionless, q_max normalised)
    q: float                  # C, kick charge
    cpu_s: float              # the pilot, reference and kicked runs
    linearity: dict = field(default_factory=dict)  # {node: max|dphi(2q)-2dphi(q)|/max|2dphi(q)|}

    def per_coulomb(self, node: str) -> np.ndarray:
        """Gamma/q_max of a node, in rad/C; zero for a node held at AC ground."""
        if node in self.gamma:
            return self.gamma[node] / self.pilot.q_max
        if node in ("0", "vss", "vdd", "vtune"):
            return np.zeros_like(self.phases)
        raise IsfError(f"no ISF for node {node!r} (measured: {', '.join(self.gamma)})")


def linearity_failures(lin: dict) -> list[str]:
    """Nodes whose dphi(2q) is not 2 dphi(q) within LINEARITY_TOL (of the largest shift)."""
    if not lin:
        return ["no linearity run (measure(..., linearity=True))"]
    return [f"{n}: dphi(2q) - 2 dphi(q) is {v * 100:.1f} % of the largest shift (limit {LINEARITY_TOL * 100:g} %)"
            for n, v in lin.items() if not v <= LINEARITY_TOL]


def coil_inductance(dut: Path) -> float:
    """L_d (H) of the design's tank: its two coils in series, from the coil model."""
    devs = netlist.subckt_devices(dut)
    coils = [d for d in devs.values() if d["model"] == kit.INDUCTOR]
    if len(coils) != 2:
        raise IsfError(f"{dut}: {len(coils)} inductors; q_max needs the core's two coils")
    v = netlist.spice_value
    return sum(Inductor2(v(c["w"]), v(c["s"]), v(c["d"]), int(c["nr_r"])).inductance() for c in coils)


def missing_nodes(dut: Path) -> list[str]:
    """NODES no element of the design touches: a kick (or a hold) there would reach nothing.
    An extracted RC view keeps each net's bare name on one of its sub-nodes (extract.py)."""
    on = {n for d in netlist.subckt_devices(dut).values() for n in d["nets"]}
    return [n for n in NODES if n not in on]


def _run(run_dir: Path, dut: Path, corner: kit.Corner, tstop: float, kicks: str) -> dict:
    deck = ngspice.prepare(run_dir, BENCH, corner, dut, SUPPORT, dut_include="kicks.spice")
    (run_dir / "kicks.spice").write_text(kicks)
    (run_dir / "isf_params.ngs").write_text(f"*ng_script\nset tstop = {tstop:.6e}\n")
    return ngspice.execute_waves(deck, "isf.raw", what=f"ISF {run_dir.name} at {corner.name}")


def pilot(run_dir: Path, dut: Path, corner: kit.Corner, points: int) -> Pilot:
    """f0, amplitude, q_max and the node voltages at `points` phases of one settled cycle."""
    tstop = SETTLE + (PILOT_CYCLES + 2) / 17e9  # 17 GHz: below any corner's f0
    w = _run(Path(run_dir), dut, corner, tstop, f"* pilot: no kicks\n{SAVE}\n")
    t, vd = w["time"], w["vd"]
    tc = wave.rising_crossings(t, vd)
    tc = tc[tc > SETTLE]
    if len(tc) < PILOT_CYCLES // 2:
        raise IsfError(f"{run_dir}: {len(tc)} cycles after {SETTLE * 1e9:g} ns: the core does not oscillate")
    per = np.diff(tc)
    f0 = 1 / per.mean()
    if per.std() > 1e-4 * per.mean():
        raise IsfError(f"{run_dir}: period varies {per.std() / per.mean():.1e} (relative) after settling")
    sel = t > tc[0]
    amp = 0.5 * (vd[sel].max() - vd[sel].min())
    q_max = amp / ((2 * math.pi * f0) ** 2 * coil_inductance(dut))
    ts = tc[-2] + np.arange(points) / points / f0
    period = {n: np.interp(ts, t, w[RAW_NODE[n]]) for n in NODES}
    win = (t >= tc[0]) & (t <= tc[-1])
    power = np.trapezoid(w["pwr"][win], t[win]) / (t[win][-1] - t[win][0])
    return Pilot(f0, amp, q_max, tc[-2], period, float(power), w["cpu_s"])


def schedule(p: Pilot, phases: np.ndarray, nodes=NODES) -> list[tuple[str, float, float]]:
    """(node, nominal phase, kick start time) in run order: node by node, phase by phase."""
    T = 1 / p.f0
    c = math.ceil((SETTLE - p.t0) / T) + 2  # the first kicked cycle, after SETTLE
    out = []
    for node in nodes:
        for x in phases:
            out.append((node, x, p.t0 + (c + x / (2 * math.pi)) * T))
            c += KICK_SPACING.get(node, SPACING_DEFAULT)
    return out


def kicks_include(sched, q: float) -> str:
    """One PWL current source per kick (into its node); q = 0 keeps only the breakpoints."""
    peak = 2 * q / KICK_WIDTH
    lines = [f"* {len(sched)} charge kicks of {q:g} C (1 ps triangles), written by orrery/isf.py", SAVE]
    for k, (node, _, t) in enumerate(sched):
        lines.append(f"Ik{k} 0 {node} pwl(0 0 {t:.9e} 0 {t + KICK_WIDTH / 2:.9e} "
                     f"{peak:.6e} {t + KICK_WIDTH:.9e} 0)")
    return "\n".join(lines) + "\n"


def phase_shifts(tc_ref: np.ndarray, tc_kick: np.ndarray, sched, f0: float) -> np.ndarray:
    """dphi (rad, + = advance) of every kick, from the two runs' rising crossings."""
    n = min(len(tc_ref), len(tc_kick))
    tr, tk = tc_ref[:n], tc_kick[:n]
    if np.any(np.abs(tr - tk) > 0.25 / f0):
        raise IsfError("kicked and reference runs lost cycle alignment (a kick far too large?)")
    lead = 2 * math.pi * f0 * (tr - tk)
    T = 1 / f0
    out = []
    for i, (node, _, t) in enumerate(sched):
        t_next = sched[i + 1][2] if i + 1 < len(sched) else t + KICK_SPACING.get(node, SPACING_DEFAULT) * T
        before = (tr > t - 2.5 * T) & (tr < t)
        after = (tr > t + AFTER.get(node, AFTER_DEFAULT) * T) & (tr < t_next)
        if before.sum() < 2 or after.sum() < 2:
            raise IsfError(f"kick {i} at {t * 1e9:.4f} ns: too few crossings around it")
        out.append(lead[after].mean() - lead[before].mean())
    return np.array(out)


def measure(run_root: Path, dut: Path, corner: str, phases: int, q: float = Q_KICK,
            linearity: bool = False, points: int = 16, workers: int = 3) -> Isf:
    """Gamma of every noise node at `phases` phases; with linearity, a 2q run checks dphi ~ q."""
    run_root = Path(run_root)
    c = kit.corner(corner)
    missing = missing_nodes(dut)
    if missing:
        raise IsfError(f"{dut}: no element on {', '.join(missing)}: the kicks need the nets' bare names")
    p = pilot(run_root / "pilot", dut, c, points)
    xs = 2 * math.pi * np.arange(phases) / phases
    sched = schedule(p, xs)
    tstop = sched[-1][2] + (KICK_SPACING.get(NODES[-1], SPACING_DEFAULT) + 1) / p.f0
    charges = {"ref": 0.0, "kick": q} | ({"kick2": 2 * q} if linearity else {})
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {k: pool.submit(_run, run_root / k, dut, c, tstop, kicks_include(sched, qq))
                for k, qq in charges.items()}
        runs = {k: f.result() for k, f in futs.items()}
    tc = {k: wave.rising_crossings(r["time"], r["vd"]) for k, r in runs.items()}
    shifts = {k: phase_shifts(tc["ref"], tc[k], sched, p.f0) for k in charges if k != "ref"}
    npp = len(xs)
    gamma = {n: shifts["kick"][m * npp:(m + 1) * npp] * p.q_max / q for m, n in enumerate(NODES)}
    lin = {}
    if linearity:
        for m, n in enumerate(NODES):
            one, two = (shifts[k][m * npp:(m + 1) * npp] for k in ("kick", "kick2"))
            lin[n] = float(np.max(np.abs(two - 2 * one)) / np.max(np.abs(two)))
    cpu = p.cpu_s + runs["ref"]["cpu_s"] + runs["kick"]["cpu_s"]  # the 2q check not counted
    return Isf(corner, p, xs, gamma, q, cpu, lin)
