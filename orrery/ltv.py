"""Phase noise by the linear time-variant (LTV) method: the ISF times each noise source.

For a noise current i(t) = sigma(w0 t) w(t) into a node combination with ISF Gamma(x)
(w(t) stationary, single-sided PSD 1 near the frequencies that matter), the excess phase
obeys dphi/dt = (Gamma/q_max) sigma w. Expanding g(x) = Gamma(x) sigma_n(x) / q_max =
sum_n a_n e^{jnx}, with sigma_n the noise at n f0 (it may be coloured), the phase's
single-sided PSD at offset df is
    S_phi(df) = [ |a_0|^2 + 2 sum_{n>=1} |a_n|^2 ] / (2 pi df)^2
for white parts (a_0 with the source's noise at df itself), and |a_0|^2 / (2 pi df)^2 with
sigma = sqrt(flicker PSD at df) for the flicker part (the 1/f^3 region). Independent
sources add; L(df) = S_phi(df) / 2 (SSB, dBc/Hz).
A source whose node weights are complex (a transfer with a phase: the RC view's wire noise,
orrery/device_noise.py wire_sources) converts the band above n f0 through a_{-n} of
g = Gamma H (its current there is H(t, n f0) e^{j n w0 t}) and the band below through
a_n of Gamma H* = conj(a_{-n}): 2 |a_{-n}|^2, which is 2 |a_n|^2 when g is real.
Check: an ideal parallel RLC (Gamma = cos, sigma^2 = 4kT/R, q_max = C V0) gives
L = kT / (R C^2 V0^2 (2 pi df)^2), the linear result (tests/test_phase_noise.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

OFFSETS = np.logspace(4, 8, 41)   # Hz: 10 kHz .. 100 MHz, 10 points per decade


def periodic_resample(y: np.ndarray, m: int) -> np.ndarray:
    """Trigonometric interpolation of one period of samples onto m points (same phase 0)."""
    y = np.asarray(y, float)
    n = len(y)
    if m < n:
        raise ValueError(f"periodic_resample: {m} points cannot hold {n} samples")
    c = np.fft.rfft(y) / n
    if n % 2 == 0:
        c[-1] *= 0.5  # the Nyquist term is shared between +-n/2 on the finer grid
    return np.fft.irfft(np.concatenate([c, np.zeros(m // 2 + 1 - len(c))]) * m, m)


def fourier(g: np.ndarray) -> np.ndarray:
    """a_n, n = 0.. of g(x) = sum_n a_n e^{jnx} (two-sided coefficients), from a period."""
    return np.fft.rfft(g) / len(g)


def _mean(g: np.ndarray):
    """a_0 of g (complex g: its mean; real g: as fourier() gives it)."""
    return np.mean(g) if np.iscomplexobj(g) else fourier(g)[0]


@dataclass
class Source:
    """One independent noise current for the LTV sum.

    gamma: Gamma_eff / q_max (rad/C) over one cycle, the node combination it enters (or a
        function of frequency giving it, for a source whose node weights depend on f; complex
        for a transfer with a phase, see the module docstring);
    white(f): its white PSD at frequency f at the same points (A^2/Hz);
    flicker(f): the same for its flicker part (zeros if none).
    """
    name: str
    device: str
    gamma: np.ndarray
    white: callable
    flicker: callable = None


@dataclass
class PhaseNoise:
    f0: float
    offsets: np.ndarray
    L: np.ndarray                 # dBc/Hz at offsets, all sources
    L_white: np.ndarray           # dBc/Hz, white parts only (the 1/f^2 region)
    L_flicker: np.ndarray         # dBc/Hz, flicker parts only (1/f^3)
    by_device: dict               # {device: S_phi(1 MHz) share of the total}
    by_source: dict               # {source: S_phi at 1 MHz, rad^2/Hz}
    harmonics: int

    def at(self, df: float) -> float:
        return float(np.interp(math.log10(df), np.log10(self.offsets), self.L))

    @property
    def corner_1f3(self) -> float:
        """Offset (Hz) where the flicker part equals the white part; nan if it never does."""
        d = self.L_flicker - self.L_white
        if not (d[0] > 0 > d[-1]):
            return float("nan")
        i = int(np.nonzero(d < 0)[0][0])
        lx = np.log10(self.offsets)
        return float(10 ** np.interp(0.0, [d[i], d[i - 1]], [lx[i], lx[i - 1]]))


def combine(sources: list[Source], f0: float, harmonics: int, offsets=OFFSETS) -> PhaseNoise:
    """L(df) of the sources (see the module docstring)."""
    offsets = np.asarray(offsets, float)
    w = np.zeros(len(offsets))
    fl = np.zeros(len(offsets))
    at1 = {}
    for s in sources:
        gam = s.gamma if callable(s.gamma) else (lambda f, g=s.gamma: g)
        hi = 0.0  # the harmonic (n >= 1) terms: white noise at n f0, offset-independent
        for n in range(1, harmonics + 1):
            g = gam(n * f0) * np.sqrt(s.white(n * f0))
            hi += 2 * abs(np.fft.fft(g)[-n] / len(g) if np.iscomplexobj(g) else fourier(g)[n]) ** 2
        w_s = np.array([hi + abs(_mean(gam(df) * np.sqrt(s.white(df)))) ** 2 for df in offsets])
        f_s = np.zeros(len(offsets))
        if s.flicker is not None:
            f_s = np.array([abs(_mean(gam(df) * np.sqrt(s.flicker(df)))) ** 2 for df in offsets])
        w += w_s
        fl += f_s
        i1 = int(np.argmin(np.abs(offsets - 1e6)))
        at1[s.name] = (s.device, float((w_s[i1] + f_s[i1]) / (2 * math.pi * offsets[i1]) ** 2))
    scale = 1 / (2 * (2 * math.pi * offsets) ** 2)  # S_phi -> L = S_phi / 2
    with np.errstate(divide="ignore"):
        L = 10 * np.log10((w + fl) * scale)
        Lw, Lf = 10 * np.log10(w * scale), 10 * np.log10(fl * scale)
    total = sum(v for _, v in at1.values())
    by_dev: dict = {}
    for dev, v in at1.values():
        by_dev[dev] = by_dev.get(dev, 0.0) + v / total
    return PhaseNoise(f0, offsets, L, Lw, Lf, by_dev, {k: v for k, (_, v) in at1.items()}, harmonics)


def fom(L_1mhz: float, f0: float, power_w: float) -> float:
    """FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW) (dBc/Hz; lower is better)."""
    return L_1mhz - 20 * math.log10(f0 / 1e6) + 10 * math.log10(power_w / 1e-3)
