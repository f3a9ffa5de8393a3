"""Fixed-seed noise-driven transient of the LC core: the time-domain cross-check of the
phase-noise calculation (benches/pn/noise_tran.spice).

White noise currents (Source) go into lc_core as ngspice trrandom sources: a Gaussian value
drawn every TS and HELD for TS (measured: the played current is a staircase that steps at
every multiple of TS, where ngspice puts a time-step breakpoint). Its single-sided PSD is
2 sigma^2 TS sinc^2(f TS), so sigma = sqrt(psd / (2 TS)) stands for `psd` at low frequency
and played_psd() gives the level at any f (-0.54 dB at 4 f0 = 77.6 GHz for TS = 2.5 ps).
Measured from the played currents (source_psd_check, 7 sources, 100 ns): sinc^2 holds within
0.15 dB in every f0-wide band up to 388 GHz, where linear interpolation (sinc^4) would be 27 dB
lower.

One run settles SETTLE, then runs `cycles` periods; the rising zero crossings of
v(outp) - v(outn) give the periods P_k and the phase increments per cycle
d_k = 2 pi (P_k - <P>)/<P>. In the 1/f^2 region of the oscillator, S_d(f) = 4 sin^2(pi f/f0)
S_phi(f) is flat: fitting S_d = A + B f^2 over BAND (B takes the white-phase floor of
crossing-time noise that is not phase diffusion), L(df) = A f0^2 / (8 pi^2 df^2).
"""
from __future__ import annotations

import json
import math
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from . import kit, ngspice, wave, write_atomic

BENCH = "pn/noise_tran.spice"
SUPPORT = ("lc_core_tb.cir",)
NODES = ("outp", "outn", "tail", "iref", "vdd", "vss", "0")  # lc_core nodes a source may touch
TS = 2.5e-12          # s, trrandom hold time: flat to 0.54 dB up to 4 f0 = 77.6 GHz
SETTLE = 8e-9         # s, the start-up kick has died out (settles within about 5 ns)
F0_NOMINAL = 19.4e9   # Hz, sizes tstop; the run measures its own f0
# The S_d fit band: where the core's S_d is flat (the 1/f^2 region of its phase noise). With
# the coil model fitted to the EM (tank Q 11.3 against 9.5) S_d falls above about 500 MHz: the
# C view at tt (white sources, 20000 cycles, two runs) reads tilt -0.20 / -0.24 over 10 MHz -
# 1 GHz (limit 0.2), -0.18 up to 600 MHz, -0.01 / -0.005 up to 500 MHz, where L moves by
# +0.2 / +0.4 dB towards the LTV figure. (The old tank's S_d was flat from 10 MHz to 9.7 GHz.)
BAND = (10e6, 500e6)
# periods after SETTLE: 1-sigma error of L(1 MHz) 0.23 dB over BAND (synthetic, 60 seeds; 20000
# cycles gave 0.28 dB over this band, 0.21 over 10 MHz - 1 GHz), about 390 s CPU at tt
CYCLES = 28000
SEGMENT = 4096        # cycles per Welch segment: resolution f0/4096 = 4.7 MHz, 2 bins below BAND[0]
DF = 1e6              # Hz, the offset L is reported at
MIN_AMP = 0.1         # V, differential amplitude below which the core counts as not oscillating
CHECK_TSTOP = 100e-9  # s, source_psd_check run: 0.1 dB (1 sigma) per band
CHECK_HARMONICS = 5   # bands around 0, f0, .., 4 f0
PSD_TOL_DB = 0.5      # played PSD against the PSD each source stands for


class NoiseTranError(RuntimeError):
    pass


@dataclass(frozen=True)
class Source:
    """White noise current `psd` (A^2/Hz, single-sided) from node a through the source into b."""
    name: str
    a: str
    b: str
    psd: float

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", str(self.name)):
            raise ValueError(f"Source name {self.name!r}: expected lower-case letters, digits, _ "
                             "(starting with a letter)")
        for node in (self.a, self.b):
            if node not in NODES:
                raise ValueError(f"Source {self.name}: node {node!r} is no lc_core node; expected one of {NODES}")
        if self.a == self.b:
            raise ValueError(f"Source {self.name}: a and b are the same node {self.a!r}")
        if not (isinstance(self.psd, (int, float)) and math.isfinite(self.psd) and self.psd >= 0):
            raise ValueError(f"Source {self.name}: psd {self.psd!r} A^2/Hz: expected a finite number >= 0")

    def psd_at(self, f):
        """Single-sided PSD (A^2/Hz) of the waveform ngspice plays for this source, at f (Hz)."""
        return played_psd(self.psd, f)


def played_psd(psd: float, f, ts: float = TS):
    """A held Gaussian staircase (step ts) sized for `psd`: psd sinc^2(f ts)."""
    return psd * np.sinc(np.asarray(f, float) * ts) ** 2


def trrandom_sigma(psd: float, ts: float = TS) -> float:
    """sigma (A) of the held values: 2 sigma^2 ts is the single-sided PSD at low frequency."""
    return math.sqrt(psd / (2 * ts))


def _check_sources(sources) -> list[Source]:
    sources = list(sources)
    if not sources or not all(isinstance(s, Source) for s in sources):
        raise ValueError(f"sources: expected a non-empty list of noise_tran.Source, got {sources!r}")
    names = [s.name for s in sources]
    if len(set(names)) != len(names):
        raise ValueError(f"sources: duplicate names in {names}")
    return sources


def sources_include(sources, scale: float = 1.0, sense: bool = False) -> str:
    """Netlist lines (inside lc_core) for one trrandom current source per Source, PSD x scale.

    sense=True puts a 0 V source in series with each, so the played current can be saved as
    i(v.xdut.vs_<name>).
    """
    sources = _check_sources(sources)
    if not (math.isfinite(scale) and scale >= 0):
        raise ValueError(f"scale {scale!r}: expected a finite number >= 0")
    lines = [f"* {len(sources)} white noise currents (trrandom, held {TS:g} s), PSD x {scale:g}; "
             "written by orrery/noise_tran.py"]
    for s in sources:
        sigma = trrandom_sigma(s.psd * scale)
        a = s.a
        if sense:
            lines.append(f"vs_{s.name} {s.a} ns_{s.name} 0")
            a = f"ns_{s.name}"
        lines.append(f"* {s.name}: {s.psd * scale:.4e} A^2/Hz from {s.a} into {s.b}")
        lines.append(f"in_{s.name} {a} {s.b} dc 0 trrandom(2 {TS:.6e} 0 {sigma:.9e} 0)")
    return "\n".join(lines) + "\n"


def _run(run_dir: Path, dut: Path, corner: kit.Corner, include: str, save: str,
         tstop: float, seed: int, waves: str) -> dict:
    """One ngspice run of the bench; {vector: samples} of waves.raw (deleted) and cpu_s."""
    if not (isinstance(seed, int) and 0 <= seed < 2 ** 31):
        raise ValueError(f"seed {seed!r}: expected an integer 0 .. 2^31-1")
    run_dir = Path(run_dir)
    deck = ngspice.prepare(run_dir, BENCH, corner, Path(dut), SUPPORT, dut_include="noise.spice")
    (run_dir / "noise.spice").write_text(include + f".save {save}\n")
    (run_dir / "pn_params.ngs").write_text(
        f"*ng_script\nset tstop = {tstop:.6e}\nset seed = {seed}\nset waves = ( {waves} )\n")
    return ngspice.execute_waves(deck, "waves.raw", expect=1, what=f"noise transient {run_dir}")


# --- the estimator ---------------------------------------------------------------------
@dataclass(frozen=True)
class PhaseNoise:
    f0: float            # Hz, 1/<P>
    n_cycles: int        # periods used
    L_1mhz: float        # dBc/Hz, SSB phase noise at DF
    level: float         # A, rad^2/Hz: the flat part of S_d (one-sided, sample rate f0)
    floor: float         # B, rad^2/Hz/Hz^2: the white-phase floor's f^2 term
    band: tuple          # Hz, (f_lo, f_hi) of the fit
    tilt: float          # mean S_d over the band's upper half less its lower half, over A:
    #                      0 when flat, > 0 with a floor, < 0 where S_d falls (leaving 1/f^2)
    floor_frac: float    # B f_hi^2 / A: how much of S_d at f_hi is floor (< 0: S_d falls)


def phase_increments(tc: np.ndarray) -> tuple[np.ndarray, float]:
    """d_k = 2 pi (P_k - <P>)/<P> (rad) from rising crossing times, and f0 = 1/<P>."""
    tc = np.asarray(tc, float)
    if tc.ndim != 1 or len(tc) < 3 or np.any(np.diff(tc) <= 0):
        raise NoiseTranError(f"crossing times: expected an increasing 1-D array of >= 3 times, got shape {tc.shape}")
    p = np.diff(tc)
    return 2 * math.pi * (p - p.mean()) / p.mean(), 1 / p.mean()


def sd_spectrum(d: np.ndarray, f0: float, segment: int = SEGMENT) -> tuple[np.ndarray, np.ndarray]:
    """One-sided PSD (rad^2/Hz) of d_k at sample rate f0: Welch, Hann, 50 % overlap.

    The Hann window keeps the f^2 floor, which grows 1000x from the band's top to f0/2, out of
    the band: with a floor equal to A at 300 MHz, a rectangular window reads 8 % high at 10-30 MHz.
    """
    if len(d) < segment:
        raise NoiseTranError(f"{len(d)} cycles: need at least one Welch segment of {segment}")
    return signal.welch(d, fs=f0, window="hann", nperseg=segment, noverlap=segment // 2,
                        detrend="constant", scaling="density")


def fit_flat_plus_f2(f: np.ndarray, s: np.ndarray, passes: int = 2) -> tuple[float, float]:
    """(A, B) of s = A + B f^2, least squares weighted by 1/model^2 (a Welch bin's scatter
    is proportional to its level; unweighted, the floor-heavy upper bins would dominate)."""
    x = (f / f[-1]) ** 2  # scaled: 1 and f^2 in Hz^2 are 1e17 apart, too far for lstsq
    m = np.column_stack([np.ones_like(x), x])
    w = np.ones_like(x)
    for _ in range(passes + 1):
        c, *_ = np.linalg.lstsq(m * w[:, None], s * w, rcond=None)
        w = 1 / np.maximum(m @ c, 1e-3 * abs(c[0]))
    return float(c[0]), float(c[1] / f[-1] ** 2)


def phase_noise_from_crossings(tc, f_lo: float = BAND[0], f_hi: float = BAND[1],
                               segment: int = SEGMENT, df: float = DF) -> PhaseNoise:
    """L(df) of the 1/f^2 region from rising crossing times, by the A + B f^2 fit of S_d."""
    if not 0 < f_lo < f_hi:
        raise ValueError(f"band ({f_lo!r}, {f_hi!r}) Hz: expected 0 < f_lo < f_hi")
    d, f0 = phase_increments(tc)
    if f_hi > 0.1 * f0:
        raise ValueError(f"f_hi {f_hi:.3g} Hz: expected well below f0/2 ({f0:.4g} Hz); B f^2 is the small-offset form")
    f, s = sd_spectrum(d, f0, segment)
    m = (f >= f_lo) & (f <= f_hi)
    if m.sum() < 8:
        raise NoiseTranError(f"{m.sum()} Welch bins in {f_lo:.3g}..{f_hi:.3g} Hz (resolution "
                             f"{f[1]:.3g} Hz): widen the band or lengthen the segment")
    fb, sb = f[m], s[m]
    a, b = fit_flat_plus_f2(fb, sb)
    if not a > 0:
        raise NoiseTranError(f"fitted flat level A = {a:.3g} rad^2/Hz: no phase diffusion in the band")
    mid = 0.5 * (f_lo + f_hi)
    tilt = (sb[fb > mid].mean() - sb[fb <= mid].mean()) / a
    L = 10 * math.log10(a * f0 ** 2 / (8 * math.pi ** 2 * df ** 2))
    return PhaseNoise(float(f0), len(d), L, a, b, (f_lo, f_hi), float(tilt), b * f_hi ** 2 / a)


# --- the run ---------------------------------------------------------------------------
@dataclass(frozen=True)
class NoiseTranResult(PhaseNoise):
    seed: int = 0
    scale: float = 1.0
    cpu_s: float = 0.0
    run_dir: str = ""


def crossings(run_dir: Path, dut: Path, corner: str | kit.Corner, sources, cycles: int,
              seed: int = 1, scale: float = 1.0) -> tuple[np.ndarray, float]:
    """(rising crossings of v(outp) - v(outn) after SETTLE, CPU seconds) of one noise-driven
    transient of SETTLE + `cycles` nominal periods: one ngspice process in run_dir.

    Keeps the crossings as run_dir/crossings.npy; the waveform is not kept.
    """
    if not (isinstance(cycles, int) and cycles >= 2):
        raise ValueError(f"cycles {cycles!r}: expected an integer >= 2")
    c = kit.corner(corner) if isinstance(corner, str) else corner
    run_dir = Path(run_dir)
    tstop = SETTLE + (cycles + 2) / F0_NOMINAL
    w = _run(run_dir, dut, c, sources_include(sources, scale), "v(outp) v(outn)", tstop, seed, "vd")
    t, vd = w["time"], w["vd"]
    amp = 0.5 * np.ptp(vd[t >= SETTLE])
    tc = wave.rising_crossings(t, vd)
    tc = tc[tc >= SETTLE]
    # noise alone crosses zero too: a dead core is told by its amplitude
    if amp < MIN_AMP or len(tc) < 0.9 * cycles:
        raise NoiseTranError(f"{run_dir}: amplitude {amp:.3g} V, {len(tc)} crossings after {SETTLE * 1e9:g} ns "
                             f"(expected >= {MIN_AMP} V, about {cycles}): the core does not oscillate "
                             f"near {F0_NOMINAL / 1e9:g} GHz")
    with open(run_dir / "crossings.npy.tmp", "wb") as fh:
        np.save(fh, tc)
    os.replace(run_dir / "crossings.npy.tmp", run_dir / "crossings.npy")
    return tc, w["cpu_s"]


def simulate(run_dir: Path, dut: Path, corner: str | kit.Corner, sources, cycles: int = CYCLES,
             seed: int = 1, scale: float = 1.0, band: tuple = BAND,
             segment: int = SEGMENT) -> NoiseTranResult:
    """One noise-driven transient (one ngspice process in run_dir) and its L(1 MHz).

    Writes run_dir/result.json (and crossings.npy).
    """
    if not (isinstance(cycles, int) and cycles >= segment):
        raise ValueError(f"cycles {cycles!r}: expected an integer >= the Welch segment ({segment})")
    tc, cpu = crossings(run_dir, dut, corner, sources, cycles, seed, scale)
    pn = phase_noise_from_crossings(tc, *band, segment=segment)
    res = NoiseTranResult(**asdict(pn), seed=seed, scale=scale, cpu_s=cpu, run_dir=str(run_dir))
    write_atomic(Path(run_dir) / "result.json", json.dumps(asdict(res), indent=1) + "\n")
    return res


# --- the played noise against the PSD it stands for -------------------------------------------
@dataclass(frozen=True)
class PlayedPsd:
    name: str
    bands: tuple         # Hz, ((lo, hi), ...): one f0 wide around 0, f0, 2 f0, ...
    measured: tuple      # A^2/Hz, mean Welch PSD of the played current over each band
    expected: tuple      # A^2/Hz, mean of Source.psd_at over the same bins
    nominal: float       # A^2/Hz, the PSD the source stands for

    @property
    def error_db(self) -> tuple:
        return tuple(10 * math.log10(m / e) for m, e in zip(self.measured, self.expected))

    @property
    def worst_db(self) -> float:
        return max(self.error_db, key=abs)


def psd_failures(checks: list, tol: float = PSD_TOL_DB) -> dict:
    """{source: worst error (dB)} of the sources whose played PSD misses by more than tol."""
    return {c.name: round(c.worst_db, 3) for c in checks if not abs(c.worst_db) <= tol}


def played_spectrum(t: np.ndarray, i: np.ndarray, segment_hz: float = 1e9) -> tuple[np.ndarray, np.ndarray]:
    """One-sided PSD (A^2/Hz) of a played current: resampled every TS/10 (mid-step, so each
    held value gives exactly 10 samples), then Welch (Hann, 50 %) at about segment_hz resolution."""
    dt = TS / 10
    u = np.arange(t[0] + dt / 2, t[-1], dt)
    fs = 1 / dt
    seg = 2 ** math.ceil(math.log2(fs / segment_hz))
    if len(u) < 4 * seg:
        raise NoiseTranError(f"{t[-1] * 1e9:.3g} ns of played current: need at least {4 * seg * dt * 1e9:.3g} ns")
    return signal.welch(np.interp(u, t, i), fs=fs, window="hann", nperseg=seg, noverlap=seg // 2,
                        detrend="constant", scaling="density")


def source_psd_check(run_dir: Path, dut: Path, corner: str | kit.Corner, sources, seed: int = 1,
                     tstop: float = CHECK_TSTOP, scale: float = 1.0,
                     harmonics: int = CHECK_HARMONICS, f0: float = F0_NOMINAL) -> list[PlayedPsd]:
    """Run the core with a 0 V sense source in series with every noise source; measure each
    source's played current PSD in bands one f0 wide around 0, f0, .. (harmonics-1) f0."""
    sources = _check_sources(sources)
    c = kit.corner(corner) if isinstance(corner, str) else corner
    branches = " ".join(f"v.xdut.vs_{s.name}#branch" for s in sources)
    save = "v(outp) v(outn) " + " ".join(f"i(vs_{s.name})" for s in sources)
    w = _run(run_dir, dut, c, sources_include(sources, scale, sense=True), save, tstop, seed, branches)
    bands = tuple((max(n - 0.5, 0) * f0, max(n - 0.5, 0) * f0 + f0) for n in range(harmonics))
    out = []
    for s in sources:
        f, p = played_spectrum(w["time"], w[f"i(v.xdut.vs_{s.name})"])
        # the lowest 2 bins are cut by the per-segment mean removal: not noise the core sees
        sel = [(f > max(lo, 2 * f[1])) & (f <= hi) for lo, hi in bands]
        out.append(PlayedPsd(s.name, bands, tuple(float(p[m].mean()) for m in sel),
                             tuple(float(s.psd_at(f[m]).mean() * scale) for m in sel), s.psd * scale))
    return out


# --- synthetic check of the estimator ----------------------------------------------------
def synthetic_crossings(cycles: int, f0: float, diffusion: float, jitter: float = 0.0,
                        seed: int = 0) -> np.ndarray:
    """Rising crossings of an oscillator whose phase random-walks with `diffusion` D (rad^2/s,
    so L(df) = D / (4 pi^2 df^2)), each read with white timing noise `jitter` (s rms)."""
    rng = np.random.default_rng(seed)
    phi = np.concatenate([[0.0], np.cumsum(rng.normal(0, math.sqrt(diffusion / f0), cycles))])
    return (np.arange(cycles + 1) - phi / (2 * math.pi)) / f0 + rng.normal(0, jitter, cycles + 1)


def jitter_for_floor(floor_frac: float, diffusion: float, f0: float, f_hi: float = BAND[1]) -> float:
    """White timing jitter (s rms) whose S_d floor reaches floor_frac x A at f_hi.

    Jitter j on every crossing adds (2 pi f0)^2 4 sin^2(pi f/f0) 2 j^2/f0 ~ 32 pi^4 j^2 f^2/f0
    to S_d; A = 2 D / f0^2.
    """
    return math.sqrt(floor_frac * (2 * diffusion / f0 ** 2) * f0 / (32 * math.pi ** 4 * f_hi ** 2))


def estimator_spread(cycles: int = CYCLES, seeds: int = 20, floor_frac: float = 0.0,
                     band: tuple = BAND, segment: int = SEGMENT, f0: float = F0_NOMINAL,
                     diffusion: float = 4e3) -> tuple[float, float]:
    """(mean, standard deviation) in dB of the L(1 MHz) error over `seeds` synthetic runs."""
    jitter = jitter_for_floor(floor_frac, diffusion, f0, band[1])
    true = 10 * math.log10(diffusion / (4 * math.pi ** 2 * DF ** 2))
    err = [phase_noise_from_crossings(synthetic_crossings(cycles, f0, diffusion, jitter, s),
                                      *band, segment=segment).L_1mhz - true for s in range(seeds)]
    return float(np.mean(err)), float(np.std(err, ddof=1))
