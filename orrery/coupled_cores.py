"""Transistor-level coupled cores: lc_core instances joined by coupling_switch cells.

One bench (benches/coupling/cores.spice) for every case: a dual core, a ring of four, or a
single core with "replica" links (switch cells whose far ends are VCVS copies of its own
outputs: a neighbour locked exactly in phase, so the switches only load it). Each core has its
own tuning voltage, which is how a tank mismatch is set; `calibrate` measures f(vtune) of the
replica-loaded core (the model's tank frequency with the in-phase loading it has when coupled)
and `vtunes_for` inverts it for a pattern of relative tank frequencies.

Start-up: core k is kicked a quarter period after core k-1 (0, 90, 180, 270 deg), so a locked
result is reached from unequal phases, not assumed. Lock is read by coupled_tran.measure on the
differential outputs over the last `window` of the run: every core at one frequency (1e-4) and
no phase drift between the window's halves (1 deg); then every link's phase must be below 90 deg
(a ring can also lock in anti-phase states, kit-notes.md), and every core must keep at least
A_MIN_REL of the amplitude it has alone: a real core, unlike the model's hard limiter, can be
quenched by its neighbour; the model's own amplitude at its lock edge is 1/(1 + 1/r) >= 1/2 for
r >= 1, so a core below half its free amplitude is being driven, not locked.

Junctions: the switch devices' p+ source/drain and n-well are saved; the largest
V(S/D) - V(well) over the window must stay below zero (reverse-biased) at every corner.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.interpolate import PchipInterpolator

from . import coupled_tran, kit, ngspice

BENCH = "coupling/cores.spice"
RAW = "cores.raw"
IREF = 250e-6           # A, each core's reference current (benches/lc_core_tb.cir)
# s: start-up about 5 ns, locking a few ns more. 20 ns (was 30) judges as 30 did: the short
# form's cases nearest the lock edge at tt/ss/ff (either side), its rings and the rings just
# either side of the edge, each judged over 15-20 ns and over 25-30 ns of one run: the same
# verdicts and cores locked, link phases within 0.16 deg, junctions within 1 mV
TSTOP = 20e-9
WINDOW = 5e-9           # s: the last 100 cycles are measured
KICK_AT = 10e-12        # s, first start-up kick
QUARTER = 12.5e-12      # s, a quarter period at 20 GHz: the start phases are staggered by it
A_MIN_REL = 0.5         # a locked core keeps at least half its free-running amplitude
SWITCH_NODES = ("sp_i", "sp_j", "wp", "sn_i", "sn_j", "wn")
JUNCTIONS = (("sp_i", "wp"), ("sp_j", "wp"), ("sn_i", "wn"), ("sn_j", "wn"))  # (p+ S/D, n-well)


class CoresError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """One case: tuning voltage per core, switch cells between cores (i, j), and `replica`
    in-phase switch cells on every core; en = 0 (switches on) or kit.VBULK (off). A dual core
    with replica = 1 is the ring's worst case exactly: there the link between the two cores of
    one frequency carries no current, so each core sees one working link and one in-phase cell."""
    vtunes: tuple[float, ...]
    links: tuple[tuple[int, int], ...] = ()
    replica: int = 0
    en: float = 0.0
    tstop: float = TSTOP
    window: float = WINDOW
    free_amp: tuple[float, ...] = ()  # V, each core's amplitude alone (Calibration.amp_at); () skips

    def __post_init__(self):
        n = len(self.vtunes)
        lo, hi = kit.VTUNE_RANGE
        if n < 1 or not all(lo <= v <= hi for v in self.vtunes):
            raise ValueError(f"vtunes: expected one or more values in {lo}..{hi} V, got {self.vtunes}")
        for i, j in self.links:
            if not (0 <= i < n and 0 <= j < n and i != j):
                raise ValueError(f"links: ({i}, {j}) must join two different cores among 0..{n - 1}")
        if self.replica < 0:
            raise ValueError(f"replica: expected a count >= 0, got {self.replica}")
        if self.en not in (0.0, kit.VBULK):
            raise ValueError(f"en: expected 0 (on) or {kit.VBULK} V (off), got {self.en}")
        if self.free_amp and len(self.free_amp) != n:
            raise ValueError(f"free_amp: expected {n} amplitudes, got {self.free_amp}")
        if not 0 < self.window < self.tstop - 10e-9:
            raise ValueError(f"window {self.window} s must leave 10 ns of start-up in tstop {self.tstop} s")



@dataclass
class CoresResult:
    f_osc: np.ndarray          # Hz, per core
    amp: np.ndarray            # V, differential peak (fundamental) per core
    phase: np.ndarray          # rad, per core against core 0
    link_deg: list[float]      # per link (i, j): phase of j over i, deg
    locked: bool               # one frequency, no drift, every link below 90 deg
    cores_locked: int          # the largest group of cores locked in phase
    junction_v: float          # largest V(S/D) - V(well) of any switch device (must be < 0)
    power_w: float             # from vdd, averaged over the window (every core, its Iref included)
    cpu_s: float
    run_dir: str = ""
    drift_deg: list[float] = field(default_factory=list)


def _tb(setup: Setup) -> str:
    n = len(setup.vtunes)
    lines = ["* written by orrery.coupled_cores (benches/coupling/cores.spice sources it)",
             ".include corner.spice", ".include dut.spice", ".include switch.spice", ".include inductor.lib",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vbulk vbulk 0 {kit.VBULK:g}", f"Ven en 0 {setup.en:g}"]
    for k, vt in enumerate(setup.vtunes):
        t0 = KICK_AT + k * QUARTER
        lines += [f"Vt{k} vt{k} 0 {vt:.6f}", f"Iref{k} vdd iref{k} {IREF:g}",
                  f"X{k} vdd vss vt{k} iref{k} outp{k} outn{k} lc_core",
                  f"Ikick{k} outn{k} outp{k} pwl(0 0 {t0:.4g} 0 {t0 + 10e-12:.4g} 200u {t0 + 20e-12:.4g} 0)"]
    cells = [(f"xs{b}", f"outp{i}", f"outp{j}", f"outn{i}", f"outn{j}") for b, (i, j) in enumerate(setup.links)]
    for k in range(n):
        for b in range(setup.replica):
            # the in-phase neighbour: far ends follow core k's outputs exactly (noiseless VCVS)
            lines += [f"Erp{k}_{b} rp{k}_{b} 0 outp{k} 0 1", f"Ern{k}_{b} rn{k}_{b} 0 outn{k} 0 1"]
            cells.append((f"xr{k}_{b}", f"outp{k}", f"rp{k}_{b}", f"outn{k}", f"rn{k}_{b}"))
    lines += [f"{x} {pi} {pj} {ni} {nj} en vbulk vdd vss coupling_switch" for x, pi, pj, ni, nj in cells]
    saves = [f"v(outp{k}) v(outn{k})" for k in range(n)]
    saves += [" ".join(f"v({x}.{node})" for node in SWITCH_NODES) for x, *_ in cells]
    lines += [".save " + " ".join(saves) + " vdd#branch", ".end"]
    return "\n".join(lines) + "\n"


def cell_names(setup: Setup) -> list[str]:
    return ([f"xs{b}" for b in range(len(setup.links))]
            + [f"xr{k}_{b}" for k in range(len(setup.vtunes)) for b in range(setup.replica)])


def run(run_dir: Path, core: Path, switch: Path, corner: str, setup: Setup) -> CoresResult:
    """Simulate one case at one corner in run_dir. `switch` is the coupling_switch netlist with
    its well junctions already inside (orrery.coupling.with_wells)."""
    c = kit.corner(corner)
    deck = ngspice.prepare(Path(run_dir), BENCH, c, Path(core), support=())
    run_dir = deck.parent
    (run_dir / "switch.spice").write_text(Path(switch).read_text())
    (run_dir / "cores_tb.cir").write_text(_tb(setup))
    (run_dir / "cores_params.ngs").write_text(
        f"*ng_script\nset tstop = {setup.tstop:.6g}\nset tstart = {setup.tstop - setup.window - 0.5e-9:.6g}\n")
    (run_dir / "kit_fixups.ngs").write_text(
        ngspice.kit_fixups(Path(core).read_text(), tuple(f"x{k}" for k in range(len(setup.vtunes)))))
    w = ngspice.execute_waves(deck, RAW, expect=1, what=f"{len(setup.vtunes)} coupled cores at {corner}")
    return measure(w, setup, run_dir)


def _clean(t: np.ndarray) -> np.ndarray:
    """Indices of strictly increasing times (ngspice repeats a point at some breakpoints)."""
    keep = np.concatenate(([True], np.diff(t) > 0))
    return np.flatnonzero(keep)


def measure(w: dict, setup: Setup, run_dir: Path | str = "") -> CoresResult:
    n = len(setup.vtunes)
    t = np.asarray(w["time"], float)
    t0 = t[-1] - setup.window
    sel = _clean(t)
    sel = sel[t[sel] >= t0]
    t = t[sel]
    try:
        vd = np.column_stack([w[f"v(outp{k})"][sel] - w[f"v(outn{k})"][sel] for k in range(n)])
    except KeyError as e:
        raise CoresError(f"{run_dir}: {RAW} lacks {e}") from None
    m = coupled_tran.measure(t, vd, run_dir=run_dir)
    links = list(setup.links)
    link_deg = [float(np.degrees(coupled_tran.wrap(m.phase[j] - m.phase[i]))) for i, j in links]
    alive = np.ones(n, bool) if not setup.free_amp else m.amp >= A_MIN_REL * np.asarray(setup.free_amp)
    locked = bool(m.locked and all(abs(x) < 90 for x in link_deg) and alive.all())
    junction = -math.inf
    for x in cell_names(setup):
        for sd, well in JUNCTIONS:
            junction = max(junction, float(np.max(w[f"v({x}.{sd})"][sel] - w[f"v({x}.{well})"][sel])))
    power = float(np.mean(-kit.VDD * w["i(vdd)"][sel]))
    return CoresResult(m.f_osc, m.amp, m.phase, link_deg, locked, _cores_locked(m, links, n, alive), junction,
                       power, float(w.get("cpu_s", math.nan)), str(run_dir), [float(x) for x in m.drift_deg])


def _cores_locked(m, links, n, alive) -> int:
    """The largest set of live cores, joined by links, that share one frequency, hold their
    phases and sit within 90 deg of each linked neighbour in the set."""
    if n == 1:
        return int(alive[0])
    same = lambda a, b: (abs(m.f_osc[a] / m.f_osc[b] - 1) <= coupled_tran.FREQ_TOL
                         and abs(coupled_tran.wrap(np.radians(m.drift_deg[a] - m.drift_deg[b])))
                         <= np.radians(coupled_tran.DRIFT_TOL_DEG)
                         and abs(coupled_tran.wrap(m.phase[a] - m.phase[b])) < np.pi / 2)
    parent = list(range(n))

    def root(a):
        while parent[a] != a:
            a = parent[a]
        return a
    for i, j in links:
        if alive[i] and alive[j] and same(i, j):
            parent[root(i)] = root(j)
    sizes = {}
    for k in np.flatnonzero(alive):
        sizes[root(k)] = sizes.get(root(k), 0) + 1
    return max(sizes.values(), default=0)


# ------------------------------------------------------------------ tuning calibration
@dataclass
class Calibration:
    corner: str
    vtune: np.ndarray          # V
    f0: np.ndarray             # Hz, replica-loaded core (in-phase loading of `replica` cells)
    amp: np.ndarray            # V, its differential amplitude
    replica: int

    def f(self, vt) -> np.ndarray:
        """f0 at vt: monotone cubic (PCHIP) through the calibration points."""
        return PchipInterpolator(self.vtune, self.f0)(vt)

    def vtune_for(self, f: float) -> float:
        """Tuning voltage for a tank frequency f (Hz), inside the calibrated span."""
        lo, hi = self.vtune.min(), self.vtune.max()
        flo, fhi = sorted((float(self.f(lo)), float(self.f(hi))))
        if not flo <= f <= fhi:
            raise ValueError(f"{self.corner}: {f / 1e9:.4f} GHz is outside the calibrated "
                             f"{flo / 1e9:.4f}-{fhi / 1e9:.4f} GHz (vtune {lo}-{hi} V)")
        return float(optimize.brentq(lambda v: float(self.f(v)) - f, lo, hi, xtol=1e-9))

    def amp_at(self, vt) -> float:
        return float(PchipInterpolator(self.vtune, self.amp)(vt))

    def setup(self, rel, links, centre_vt: float = kit.VDD, **kw) -> "Setup":
        """A case whose tanks sit at f(centre_vt) * rel, each core's free amplitude attached."""
        vts = self.vtunes_for(rel, centre_vt)
        return Setup(vts, links=tuple(links), free_amp=tuple(self.amp_at(v) for v in vts), **kw)

    def vtunes_for(self, rel, centre_vt: float = kit.VDD) -> tuple[float, ...]:
        """Tuning voltages giving tank frequencies f(centre_vt) * rel (rel: relative pattern)."""
        fc = float(self.f(centre_vt))
        return tuple(self.vtune_for(fc * r) for r in np.asarray(rel, float))


CAL_POINTS = (0.6, 0.9, 1.2, 1.5, 1.8)  # V: about -4 to +6 % of f around vtune 1.2 V
EXPAND = 2  # times lock_edge may widen a bracket that does not hold the edge (x1.5 each)


def replica_runs(run_root: Path, core: Path, switch: Path, corner: str, replica: int, points,
                 tag: str = "cal", workers: int = 2) -> list[CoresResult]:
    """The core alone with `replica` in-phase switch cells at each tuning voltage of `points`."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(run, Path(run_root) / f"{tag}_{corner}_{k}", core, switch, corner,
                            Setup((vt,), replica=replica, tstop=20e-9, window=5e-9))
                for k, vt in enumerate(points)]
        return [f.result() for f in futs]


def calibrate(run_root: Path, core: Path, switch: Path, corner: str, replica: int,
              points=CAL_POINTS, workers: int = 2) -> Calibration:
    """f0 of the replica-loaded core at `points` tuning voltages (monotonic, or an error)."""
    res = replica_runs(run_root, core, switch, corner, replica, points, workers=workers)
    f0 = np.array([r.f_osc[0] for r in res])
    d = np.diff(f0)
    if not (np.all(d > 0) or np.all(d < 0)):
        raise CoresError(f"{corner}: f0(vtune) not monotonic over {points} V: {f0 / 1e9} GHz")
    return Calibration(corner, np.array(points, float), f0, np.array([r.amp[0] for r in res]), replica)


# ------------------------------------------------------------------ lock edge
@dataclass
class LockEdge:
    corner: str
    edge: float                # relative tank mismatch at the lock edge (mid of the last bracket)
    lo: float                  # largest mismatch seen locked
    hi: float                  # smallest mismatch seen unlocked
    cases: list                # (mismatch, locked, link deg) of every run


def dual_rel(delta: float) -> tuple[float, float]:
    """Two tanks delta apart about the centre; core 1 the higher (the model's K > 0)."""
    return 1 - delta / 2, 1 + delta / 2


def lock_edge(run_root: Path, core: Path, switch: Path, cal: Calibration, lo: float, hi: float,
              rounds: int, workers: int = 2) -> LockEdge:
    """The dual core's lock edge in relative tank mismatch, by k-section on transients: each
    round runs `workers` mismatches spread over [lo, hi] (lo must lock, hi must not; both are
    checked first) and keeps the bracket where lock is lost. Resolution (hi-lo)/(workers+1)^rounds.
    Each core carries cal.replica - 1 in-phase cells besides the link, so that it is loaded as
    the calibration's core was (cal.replica = 2: the ring's worst case, see Setup)."""
    from concurrent.futures import ThreadPoolExecutor
    cases = []

    def locked(tag, deltas):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futs = [pool.submit(run, Path(run_root) / f"{tag}_{k}", core, switch, cal.corner,
                                cal.setup(dual_rel(d), ((0, 1),), replica=cal.replica - 1))
                    for k, d in enumerate(deltas)]
            res = [f.result() for f in futs]
        cases.extend((float(d), r.locked, r.link_deg[0]) for d, r in zip(deltas, res))
        return [r.locked for r in res]

    ok_lo, ok_hi = locked("edge_bracket", [lo, hi])
    for k in range(EXPAND):  # widen a bracket that misses the edge, a bounded number of times
        if ok_hi:
            lo, hi = hi, hi * 1.5
            ok_hi = locked(f"edge_expand{k}", [hi])[0]
        elif not ok_lo:
            lo, hi = lo / 1.5, lo
            ok_lo = locked(f"edge_expand{k}", [lo])[0]
    if not ok_lo or ok_hi:
        raise CoresError(f"{cal.corner}: lock edge not bracketed: {lo:.4%} locked={ok_lo}, "
                         f"{hi:.4%} locked={ok_hi}")
    for r in range(rounds):
        pts = list(np.linspace(lo, hi, workers + 2)[1:-1])
        res = locked(f"edge_r{r}", pts)
        for d, ok in zip(pts, res):
            if ok:
                lo = max(lo, d)
        hi = min([d for d, ok in zip(pts, res) if not ok and d > lo] + [hi])
    return LockEdge(cal.corner, (lo + hi) / 2, lo, hi, cases)
