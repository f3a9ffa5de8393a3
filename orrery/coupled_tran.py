"""Transient check of the coupled-oscillator model: behavioural LC cores coupled through resistors.

An independent check of orrery/coupled.py (thesis section 3.3): N single-ended cores
(benches/coupled/behav_core.lib: RT || L || C with a hard-limiting I0*tanh(v/VS)
transconductor) whose tank nodes are joined by resistors (or a resistor in parallel with a
capacitor: a complex coupling admittance), simulated in ngspice; the phase
shift, amplitude and lock are measured from the tank waveforms over the last cycles.

Conventions: phase[k] is core k's fundamental phase minus core 0's, wrapped to (-pi, pi];
positive means core k leads core 0 (v_k = A_k sin(w t + phase[k])).
"""
from __future__ import annotations

import math
import numbers
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import kit
from .ngspice import BenchError, execute

LIB = kit.REPO / "benches" / "coupled" / "behav_core.lib"
WAVES = "tanks.dat"
STEPS_PER_CYCLE = 200   # max time step 1/(200 f_nom) = 0.25 ps: halving it moves theta < 0.01 deg
START_STEP_DEG = 30.0   # core k starts at phase k*30 deg: identical cores must be pulled in
VS_REL = 0.02           # VS = 0.02 A0: tanh fundamental within 0.02 % of the hard limit 4 I0/pi
# tstop = 300 cycles of f_nom (15 ns at 20 GHz), from cores started on their own limit cycles.
# Two cores, Q 10, K r = 0.8, theta (deg) at tstop = 150 / 300 / 1200 cycles: r = 1: 52.682 /
# 52.682 / 52.680; r = 3: 52.790 / 52.795 / 52.796, i.e. settled to 0.01 % by 150 cycles; even
# K r = 0.95 at r = 3 (70.75 / 70.84 / 70.84) is within 0.12 % at 150. 300 keeps a 2x margin.
TSTOP_CYCLES = 300
WINDOW_CYCLES = 100     # measured over the last 100 cycles; halves compared for drift
FREQ_TOL = 1e-4         # locked: every core's frequency within 1e-4 of core 0's ...
DRIFT_TOL_DEG = 1.0     # ... and its phase to core 0 moves < 1 deg between window halves
FIT_POINTS_PER_CYCLE = 64


@dataclass
class TranResult:
    f_osc: np.ndarray      # Hz, per core (zero crossings)
    amp: np.ndarray        # V, fundamental amplitude per core (at its own frequency)
    phase: np.ndarray      # rad, relative to core 0, wrapped to (-pi, pi]
    locked: bool
    drift_deg: np.ndarray  # phase to core 0, second window half minus first, deg
    run_dir: Path | None


def wrap(x):
    """Angles wrapped to (-pi, pi]."""
    x = np.asarray(x, float)
    return x - 2 * np.pi * np.ceil((x - np.pi) / (2 * np.pi))


def _fit(tg, vg, w):
    """Least-squares a sin(w t) + b cos(w t) + c; returns (amplitude, phase) per column of vg."""
    basis = np.column_stack([np.sin(w * tg), np.cos(w * tg), np.ones_like(tg)])
    (a, b, _), *_ = np.linalg.lstsq(basis, vg, rcond=None)
    return np.hypot(a, b), np.arctan2(b, a)


def measure(t, v, freq_tol=FREQ_TOL, drift_tol_deg=DRIFT_TOL_DEG, run_dir=None) -> TranResult:
    """Measure waveforms v (samples x cores) at strictly increasing, not uniform, times t."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if v.ndim != 2 or v.shape[0] != t.size or t.size < 16:
        raise ValueError(f"measure: v must be (len(t) >= 16, n_cores), got {v.shape} for {t.size} times")
    if np.any(np.diff(t) <= 0):
        raise ValueError("measure: times t must be strictly increasing")
    f_osc = np.empty(v.shape[1])
    for k, y in enumerate(v.T):
        i = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))  # rising zero crossings
        if i.size < 3:
            raise BenchError(f"core {k}: no oscillation ({i.size} rising zero crossings); "
                             f"see {run_dir or 'the waveform'}")
        tc = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        f_osc[k] = (i.size - 1) / (tc[-1] - tc[0])
    fc = f_osc.mean()
    half = int((t[-1] - t[0]) * fc) // 2  # whole cycles per half window
    if half < 2:
        raise ValueError(f"measure: window holds {2 * half} whole cycles, need >= 4")
    m = half * FIT_POINTS_PER_CYCLE
    tg = t[-1] - (2 * half - np.arange(2 * m) / FIT_POINTS_PER_CYCLE) / fc  # last 2*half cycles
    vg = CubicSpline(t, v, axis=0)(tg)
    w = 2 * np.pi * fc
    _, ph = _fit(tg, vg, w)
    # amplitude at each core's own frequency: the same as at fc when locked, and for an
    # unlocked core its mean over the beat (a fit at fc would average the beat away)
    amp = np.array([_fit(tg, vg[:, k], 2 * np.pi * f)[0] for k, f in enumerate(f_osc)])
    _, ph1 = _fit(tg[:m], vg[:m], w)
    _, ph2 = _fit(tg[m:], vg[m:], w)
    drift = np.degrees(wrap((ph2 - ph2[0]) - (ph1 - ph1[0])))
    locked = bool(np.all(np.abs(f_osc / f_osc[0] - 1) <= freq_tol)
                  and np.all(np.abs(drift) <= drift_tol_deg))
    return TranResult(f_osc, amp, wrap(ph - ph[0]), locked, drift, run_dir)


def _positive(val):
    return (isinstance(val, numbers.Real) and not isinstance(val, bool)
            and math.isfinite(val) and val > 0)


def _check(f0s, links, Q, RT, f_nom, A0, VS, tstop, window_cycles):
    f0s = list(np.atleast_1d(f0s)) if not isinstance(f0s, str) else [f0s]
    if not f0s or not all(_positive(f) for f in f0s):
        raise ValueError(f"f0s: expected one or more positive tank frequencies in Hz, got {f0s}")
    for name, val in (("Q", Q), ("RT", RT), ("f_nom", f_nom), ("A0", A0), ("VS", VS),
                      ("tstop", tstop), ("window_cycles", window_cycles)):
        if not _positive(val):
            raise ValueError(f"{name}: expected a positive finite number, got {val!r}")
    if VS > 0.1 * A0:
        raise ValueError(f"VS: expected <= 0.1*A0 = {0.1 * A0} V (a hard limiter), got {VS}")
    if window_cycles < 4 or tstop * f_nom < window_cycles + 20:
        raise ValueError(f"window_cycles: expected >= 4 and tstop to hold it plus 20 start-up "
                         f"cycles, got {window_cycles} cycles in {tstop * f_nom:.1f}")
    out = []
    for link in links:
        if not isinstance(link, (tuple, list)) or len(link) not in (3, 4):
            raise ValueError(f"links: expected (i, j, R_ohm) or (i, j, R_ohm, C_farad) tuples, "
                             f"got {link!r}")
        i, j, r, *c = link
        if not all(isinstance(k, numbers.Integral) and 0 <= k < len(f0s) for k in (i, j)) or i == j:
            raise ValueError(f"links: {link!r} must join two different cores among 0..{len(f0s) - 1}")
        if not _positive(r):
            raise ValueError(f"links: {link!r} needs a positive finite R_ohm")
        if c and not _positive(c[0]):
            raise ValueError(f"links: {link!r} needs a positive finite C_farad (or leave it out)")
        out.append((int(i), int(j), float(r), float(c[0]) if c else 0.0))
    return [float(f) for f in f0s], out


def simulate(run_dir, f0s, links, Q=10.0, RT=290.0, f_nom=20e9, A0=1.0, VS=None,
             tstop=None, window_cycles=WINDOW_CYCLES) -> TranResult:
    """Simulate cores with tank resonances f0s (Hz) joined by links [(i, j, R_ohm)] or
    [(i, j, R_ohm, C_farad)] (R in parallel with C: a complex coupling admittance); measure.

    L = RT/(Q 2 pi f_nom) is common (so is RT), C sets each core's f0. I0 = pi A0/(4 RT) gives
    about A0 uncoupled. VS defaults to VS_REL*A0, tstop (s) to TSTOP_CYCLES/f_nom. The run
    folder is emptied first.
    """
    VS = VS_REL * A0 if VS is None else VS
    tstop = TSTOP_CYCLES / f_nom if tstop is None else tstop
    f0s, links = _check(f0s, links, Q, RT, f_nom, A0, VS, tstop, window_cycles)
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(LIB, run_dir / LIB.name)
    L = RT / (Q * 2 * np.pi * f_nom)
    I0 = np.pi * A0 / (4 * RT)
    step = 1 / (STEPS_PER_CYCLE * f_nom)
    tstart = tstop - window_cycles / f_nom
    lines = [f"* coupled behavioural LC cores, written by orrery.coupled_tran",
             f".include {LIB.name}"]
    phis = np.radians(START_STEP_DEG * np.arange(len(f0s)))
    for k, (f0, phi) in enumerate(zip(f0s, phis)):
        C = 1 / ((2 * np.pi * f0) ** 2 * L)
        # start on the core's own limit cycle, at phase phi: v = A0 sin(phi), i_L = -C w A0 cos(phi)
        vic, iic = A0 * np.sin(phi), -C * 2 * np.pi * f0 * A0 * np.cos(phi)
        lines.append(f"X{k} t{k} behav_core L={L:.9e} C={C:.9e} RT={RT:.9e} I0={I0:.9e} "
                     f"VS={VS:.9e} VIC={vic:.9e} IIC={iic:.9e}")
    lines += [f"RC{n}_{i}_{j} t{i} t{j} {r:.9e}" for n, (i, j, r, _) in enumerate(links)]
    # a link capacitor starts at the difference of its tanks' start voltages (uic): no kick
    lines += [f"CC{n}_{i}_{j} t{i} t{j} {c:.9e} ic={A0 * (np.sin(phis[i]) - np.sin(phis[j])):.9e}"
              for n, (i, j, _, c) in enumerate(links) if c > 0]
    probes = " ".join(f"v(t{k})" for k in range(len(f0s)))
    lines += [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6e} {tstop:.9e} {tstart:.9e} {step:.6e} uic",
              f"wrdata {WAVES} {probes}",
              "let npts = length(time)", "echo RESULT npts=$&npts", ".endc", ".end"]
    deck = run_dir / "coupled.cir"
    deck.write_text("\n".join(lines) + "\n")
    execute(deck, expect=1, what=f"coupled transient of {len(f0s)} cores", needs_kit=False)
    data = np.loadtxt(run_dir / WAVES, skiprows=1, ndmin=2)
    t = data[:, 0]
    if data.shape[1] != len(f0s) + 1 or abs(t[-1] - tstop) > step or t[0] > tstart + step:
        raise BenchError(f"{run_dir / WAVES}: expected {len(f0s) + 1} columns from {tstart:.4g} "
                         f"to {tstop:.4g} s, got {data.shape[1]} from {t[0]:.4g} to {t[-1]:.4g}")
    return measure(t, data[:, 1:], run_dir=run_dir)


def free_running(run_dir, f0s, **params) -> TranResult:
    """Each core alone (no links): its own amplitude A0 and free-running frequency."""
    return simulate(run_dir, f0s, [], **params)
