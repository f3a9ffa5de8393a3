"""The core's device noise along the oscillation cycle, at frozen bias (benches/pn/freeze.spice).

At each of `points` phases of the settled cycle (node voltages from the ISF pilot run) the
noise nodes are held at their voltages and ngspice .noise gives every device's
short-circuit noise current into each node, 1 kHz to 100 GHz. The quasi-static assumption:
a device's noise at an instant is its noise at DC bias equal to its terminal voltages then.

How each device is treated (one NoiseSource per independent current):
  MOS (pair, tail, mirror)  channel noise, read at the drain, injected drain -> source;
                            gate noise (induced and tunnelling), read at the gate node,
                            gate -> source, where the gate is held and is not the drain.
                            Their correlation is not used (the two are kept independent).
  coil (the inductor model) its resistors' noise read at its tank node (the other end is
                            vdd, AC ground): colored, 4kT Re(Y) of the coil.
  cmim                      its model's series resistor, read at its plus node, between
                            its two nodes.
  varactor                  4kT Re(Y) of a copy held at the same voltages (Twiss): the
                            two correlated currents into outp and outn, split by Cholesky
                            into two independent ones (one into both nodes, in a ratio that
                            depends on the phase and the frequency, one into outn).
White and flicker parts are separated per source: S_flicker(f) = S(f1) (f1/f)^alpha with
alpha from 1 kHz and 10 kHz (where white noise is < 1 % of the pair's), white = the rest.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, netlist, ngspice
from .isf import NODES, Pilot
from .tank import K_B

BENCH = "pn/freeze.spice"
F_DEC = (1e3, 2e11, 10)       # .noise and .ac grid: 1 kHz .. 200 GHz, 10 points per decade
F_FLICKER = (1e3, 1e4)        # Hz, where the flicker slope is read
FLICKER_ALPHA = (0.6, 1.4)    # a slope outside this is no flicker (a resistor reads 0)


class NoiseError(RuntimeError):
    pass


@dataclass
class NoiseSource:
    name: str                 # e.g. "XM1 channel"
    device: str               # instance, e.g. "XM1": contributions are summed per device
    weights: dict             # {node: w}: Gamma_eff = sum w Gamma_node; w is a number, or a
                              # function of frequency giving one weight per point
    freqs: np.ndarray         # Hz
    S: np.ndarray             # (points, freqs) single-sided PSD, A^2/Hz

    def flicker(self) -> tuple[np.ndarray, np.ndarray]:
        """(S_flicker at 1 Hz per point (A^2/Hz), alpha per point); zero where no 1/f law."""
        i0, i1 = (int(np.argmin(np.abs(self.freqs - f))) for f in F_FLICKER)
        s0, s1 = self.S[:, i0], self.S[:, i1]
        with np.errstate(divide="ignore", invalid="ignore"):
            alpha = np.log10(s0 / s1) / math.log10(self.freqs[i1] / self.freqs[i0])
        ok = (alpha > FLICKER_ALPHA[0]) & (alpha < FLICKER_ALPHA[1]) & (s0 > 0)
        k1 = np.where(ok, s0 * self.freqs[i0] ** np.where(ok, alpha, 0), 0.0)
        return k1, np.where(ok, alpha, 0.0)

    def at(self, f: float, part: str = "total") -> np.ndarray:
        """PSD per point at f (log-log interpolation): 'total', 'flicker' or 'white'."""
        k1, alpha = self.flicker()
        flick = k1 / f ** np.where(alpha > 0, alpha, 1.0)
        if part == "flicker":
            return flick
        lf = np.log(self.freqs)
        tot = np.array([np.exp(np.interp(math.log(f), lf, np.log(np.maximum(s, 1e-300)))) for s in self.S])
        if part == "total":
            return tot
        if part == "white":
            return np.maximum(tot - flick, 0.0)
        raise ValueError(f"part={part!r}: expected total, flicker or white")


@dataclass
class DeviceNoise:
    corner: str
    phases: np.ndarray        # rad, the frozen points
    sources: list
    cpu_s: float

    def mean_psd(self, f: float) -> dict:
        """{source name: PSD averaged over the cycle at f} (the noise transient's sources)."""
        return {s.name: float(s.at(f).mean()) for s in self.sources}


def _freqs() -> np.ndarray:
    lo, hi, per = F_DEC
    n = int(round(math.log10(hi / lo) * per)) + 1
    return lo * 10 ** (np.arange(n) / per)


def _hold_include() -> str:
    lines = ["* hold the noise nodes; read each one's current (orrery/device_noise.py)"]
    for n in NODES:
        lines += [f"Vs_{n} {n} {n}_h 0", f"Vh_{n} {n}_h 0 dc 0", f"Hr_{n} hr_{n} 0 Vs_{n} 1"]
    return "\n".join(lines) + "\n"


def _varactor(devs: dict, dut: Path) -> tuple[str, str]:
    """(include text of a held copy of the design's varactor, its instance name)."""
    var = [(k, d) for k, d in devs.items() if d["model"] == kit.VARICAP]
    if len(var) != 1:
        raise NoiseError(f"{dut}: {len(var)} varactors; the bench copies exactly one")
    name, d = var[0]
    g1, w, g2, _ = d["nets"]
    if {g1, g2} != {"outp", "outn"}:
        raise NoiseError(f"{dut}: {name} gates on {g1},{g2}; expected outp and outn")
    params = " ".join(f"{k}={v}" for k, v in d.items() if k not in ("model", "nets"))
    text = (f"* a copy of {name} held at the frozen voltages (its 4kT Re(Y) is its noise)\n"
            f"XVAR var_{g1} {w} var_{g2} 0 {kit.VARICAP} {params}\n"
            "Vvar_outp var_outp 0 dc 0 ac 0\nVvar_outn var_outn 0 dc 0 ac 0\n")
    return text, name.upper()


def _points_script(period: dict, phases: int) -> str:
    lo, hi, per = F_DEC
    lines = ["*ng_script", "* frozen points, written by orrery/device_noise.py",
             "altermod xvar:dsubw tlevc=1"]
    for k in range(phases):
        for n in NODES:
            lines.append(f"alter v.xdut.vh_{n} dc = {period[n][k]:.6f}")
        for n in ("outp", "outn"):
            lines.append(f"alter vvar_{n} dc = {period[n][k]:.6f}")
        for n in NODES:
            lines += [f"noise v(xdut.hr_{n}) vnin dec {per} {lo:g} {hi:g} 1", "setplot previous",
                      f"wrdata frz_{k}_{n}.txt all", "destroy all"]
        for a, b in (("outp", "outn"), ("outn", "outp")):
            lines += [f"alter @vvar_{a}[acmag] = 1", f"alter @vvar_{b}[acmag] = 0",
                      f"ac dec {per} {lo:g} {hi:g}",
                      f"let gp = -real(i(vvar_outp))", f"let gn = -real(i(vvar_outn))",
                      f"wrdata var_{k}_{a}.txt gp gn", "destroy all"]
    lines.append("echo RESULT done=1")
    return "\n".join(lines) + "\n"


def _read(path: Path) -> tuple[np.ndarray, dict]:
    """wrdata file (single scale, names in the first line) -> (freqs, {name: column})."""
    text = path.read_text().splitlines()
    if not text:
        raise NoiseError(f"{path}: empty")
    names = text[0].split()
    data = np.loadtxt(text[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise NoiseError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return data[:, 0], {n: data[:, i] for i, n in enumerate(names) if i}


_VEC = re.compile(r"^onoise_[a-z]\.xdut\.([a-z0-9_]+)\.")


def device_psd(cols: dict) -> dict:
    """{instance (upper case): PSD at the sense node} from one .noise output's vectors."""
    names = [n for n in cols if _VEC.match(n)]
    totals = [n for n in names if not any(n != m and n.startswith(m + "_") for m in names)]
    out: dict = {}
    for n in totals:
        inst = _VEC.match(n).group(1).upper()
        out[inst] = out.get(inst, 0.0) + cols[n] ** 2  # the vectors are densities (A/sqrt(Hz))
    return out


def _sources(dut: Path) -> list[tuple[str, str, str, dict]]:
    """(source name, instance, sense node, weights) for every noise current of the design."""
    out = []
    held = set(NODES)
    for inst, d in netlist.subckt_devices(dut).items():
        inst = inst.upper()
        model, nets = d["model"], d["nets"]
        if model in (kit.NMOS_LV,):
            dr, g, s, _ = nets
            w = {dr: 1} | ({s: -1} if s in held else {})
            out.append((f"{inst} channel", inst, dr, w))
            if g in held and g != dr:
                out.append((f"{inst} gate", inst, g, {g: 1} | ({s: -1} if s in held else {})))
        elif model == kit.INDUCTOR:
            la, lb, _ = nets
            tank = lb if lb in held else la
            out.append((f"{inst} coil", inst, tank, {tank: 1}))
        elif model == kit.CMIM:
            p, m = nets
            out.append((f"{inst} cmim", inst, p, {p: 1, m: -1}))
        elif model == kit.VARICAP:
            continue  # by 4kT Re(Y), below
        elif inst.startswith("C"):
            continue  # extracted wiring capacitance: noiseless
        else:
            raise NoiseError(f"{dut}: {inst} ({model}): no noise treatment for this device kind")
    return out


def measure(run_dir: Path, dut: Path, corner: str, pilot: Pilot) -> DeviceNoise:
    """Every noise source's PSD at the pilot's frozen points (its `period` phases)."""
    c = kit.corner(corner)
    dut = Path(dut)
    deck = ngspice.prepare(run_dir, BENCH, c, dut, support=(), dut_include="freeze_hold.spice")
    devs = netlist.subckt_devices(dut)
    var_text, var = _varactor(devs, dut)
    (run_dir / "freeze_hold.spice").write_text(_hold_include())
    (run_dir / "freeze_var.spice").write_text(var_text)
    npts = len(next(iter(pilot.period.values())))
    (run_dir / "freeze_points.ngs").write_text(_points_script(pilot.period, npts))
    ngspice.execute(deck, expect=1, what=f"frozen-bias noise at {corner}")
    freqs = _freqs()
    psd = {}  # (point, sense node) -> {instance: PSD}
    for k in range(npts):
        for n in NODES:
            f, cols = _read(run_dir / f"frz_{k}_{n}.txt")
            if len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-6):
                raise NoiseError(f"{run_dir}/frz_{k}_{n}.txt: unexpected frequency grid")
            psd[k, n] = device_psd(cols)
    sources = []
    for name, inst, sense, w in _sources(dut):
        try:
            S = np.array([psd[k, sense][inst] for k in range(npts)])
        except KeyError:
            raise NoiseError(f"{run_dir}: no .noise output for {inst} at {sense}") from None
        sources.append(NoiseSource(name, inst, w, freqs, S))
    # the varactor (Twiss): its short-circuit noise currents into outp and outn have the PSD
    # matrix 4kT Re(Y). i = L w (Cholesky, L lower) makes two independent currents at every
    # frequency: w1 into outp (L11) and outn (L21), w2 into outn alone (L22); the weight
    # L21/L11 = G12/G11 is a function of frequency (the LTV sum takes it at each n f0).
    kT4 = 4 * K_B * (c.temp + 273.15)
    G = np.zeros((npts, len(freqs), 2, 2))
    for k in range(npts):
        for j, a in enumerate(("outp", "outn")):
            f, cols = _read(run_dir / f"var_{k}_{a}.txt")
            G[k, :, 0, j], G[k, :, 1, j] = cols["gp"], cols["gn"]
    g11, g22, g12 = G[..., 0, 0], G[..., 1, 1], 0.5 * (G[..., 0, 1] + G[..., 1, 0])
    hi = freqs > 1e9
    if np.any(g11[:, hi] <= 0) or np.any(g22[:, hi] <= 0):
        raise NoiseError(f"{run_dir}: the varactor reads Re(Y) <= 0 above 1 GHz: its noise would be negative")
    g11 = np.maximum(g11, 1e-300)
    lf = np.log(freqs)

    def ratio(f, r=g12 / g11):  # L21/L11 = G12/G11 per point, at frequency f
        return np.array([np.interp(math.log(f), lf, rk) for rk in r])

    sources.append(NoiseSource(f"{var} varactor (outp)", var, {"outp": 1.0, "outn": ratio},
                               freqs, kT4 * g11))
    sources.append(NoiseSource(f"{var} varactor (outn)", var, {"outn": 1.0},
                               freqs, kT4 * np.maximum(g22 - g12 ** 2 / g11, 0)))
    xs = 2 * math.pi * np.arange(npts) / npts
    return DeviceNoise(corner, xs, sources, ngspice.cpu_seconds(run_dir))
