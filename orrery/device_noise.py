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
  devices off the held nodes (the coupling switch cells of orrery/loaded_core.py: their hv
                            pmos, rhigh feeds and divider, cmims, well junctions; none of their
                            nets is held, so they have no ISF of their own). A device's noise
                            reaches the core only as short-circuit currents into the held nodes;
                            it reaches outp and outn (the held tail and iref block every other
                            path: checked, FAR_TOL), so it is read at both, plus the noise of
                            i(outp) - i(outn), which gives their cross-spectrum
                            C = (S_p + S_n - S_d)/2. The 2x2 PSD matrix is split by Cholesky
                            as the varactor's: one current into its own side (the larger) and
                            the other side in the ratio C/S_own, one into the other side alone.
                            So a device on the vsd divider node, which reaches outp and outn
                            in phase (common mode), is one correlated pair, and a p-side device
                            is read at outp with its small outn share kept, sign and all.
                            The hv pmos is read in parts (SWITCH_PARTS, by its noise vectors):
                            channel (thermal and flicker), gate (induced, tunnelling, gate
                            resistance) and the rest (junction shot noise, the model's well,
                            bulk and junction resistors); rhigh (r3_cmc) by its body and end
                            resistances' thermal and 1/f noise, the cmim by its series
                            resistor, the well diode (ddnwpsub) by its four junctions' shot
                            noise and series resistors: each model's own vectors, all of them.
                            Their bias is the frozen point's DC solution: the switch's internal
                            nodes are not held (a bootstrapped switch's terminals follow the
                            tank together, so the differences that set its noise move little).
  E and V elements          skipped: noiseless (the loaded core's in-phase far-end copies, its
                            switch control levels).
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
AC_GROUND = ("0", "vss", "vdd", "vtune")   # nodes the benches hold at AC ground
READ_AT = ("outp", "outn")    # where a device off the held nodes is read (the tank)
DIFF = "dpn"                  # the i(outp) - i(outn) read, for the cross-spectrum
# a device read at READ_AT may show at the other held nodes only this much (of its largest
# read): more means a path the two-node reading misses
FAR_TOL = 1e-6
RHO_TOL = 0.02                # |C| <= (1 + RHO_TOL) sqrt(S_p S_n), or the cross-spectrum is no measurement
# the hv pmos' noise vectors by part (PSP 103 names); None: every vector of the device not named
SWITCH_PARTS = {kit.PMOS_HV: (("channel", ("idid", "ididedge", "flicker")),
                              ("gate", ("igig", "igs", "igd", "rgate")),
                              ("parasitics", None))}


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


def _points_script(period: dict, phases: int, diff: bool = False) -> str:
    """The control lines for every frozen point; diff adds the i(outp) - i(outn) read."""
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
        if diff:
            a, b = READ_AT
            lines += [f"noise v(xdut.hr_{a},xdut.hr_{b}) vnin dec {per} {lo:g} {hi:g} 1", "setplot previous",
                      f"wrdata frz_{k}_{DIFF}.txt all", "destroy all"]
        for a, b in (("outp", "outn"), ("outn", "outp")):
            lines += [f"alter @vvar_{a}[acmag] = 1", f"alter @vvar_{b}[acmag] = 0",
                      f"ac dec {per} {lo:g} {hi:g}",
                      f"let gp = -real(i(vvar_outp))", f"let gn = -real(i(vvar_outn))",
                      f"wrdata var_{k}_{a}.txt gp gn", "destroy all"]
    lines.append("echo RESULT done=1")
    return "\n".join(lines) + "\n"


_NOISE_VEC = re.compile(r"^[io]noise_")


def _read(path: Path) -> tuple[np.ndarray, dict]:
    """wrdata file (single scale, names in the first line) -> (freqs, {name: column}).

    Some models name their noise sources with spaces (r3_cmc: 'nr1_body thermal noise'): in
    a .noise output, a word that starts no noise vector belongs to the noise vector before.
    Two vectors of one name (PSP has two 'flicker's) are independent densities: they are
    combined in quadrature.
    """
    text = path.read_text().splitlines()
    if not text:
        raise NoiseError(f"{path}: empty")
    names: list[str] = []
    for w in text[0].split():
        if names and _NOISE_VEC.match(names[-1]) and not _NOISE_VEC.match(w):
            names[-1] += " " + w
        else:
            names.append(w)
    data = np.loadtxt(text[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise NoiseError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    cols: dict = {}
    for i, n in enumerate(names):
        if i:
            cols[n] = np.hypot(cols[n], data[:, i]) if n in cols else data[:, i]
    return data[:, 0], cols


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


def _elements(vec: dict) -> dict:
    """{element: {component: density}} of one instance's vectors (names after 'xdut.<inst>.'):
    an element is a name no other extends with '_' (its total); '' is the total itself."""
    tot = [n for n in vec if not any(n != m and n.startswith(m + "_") for m in vec)]
    return {e: {n[len(e) + 1:] if n != e else "": v for n, v in vec.items() if n == e or n.startswith(e + "_")}
            for e in tot}


def part_psd(cols: dict, tank: dict, where: str) -> dict:
    """{(instance, part): PSD} of the devices read at the tank (`tank`: {instance: parts},
    parts as in SWITCH_PARTS) from one .noise output's vectors; part None is the rest."""
    vec: dict = {}
    for n, v in cols.items():
        m = _VEC.match(n)
        if m and m.group(1).upper() in tank:
            vec.setdefault(m.group(1).upper(), {})[n[m.end():]] = v
    out = {}
    for inst, parts in tank.items():
        if inst not in vec:
            raise NoiseError(f"{where}: no .noise vectors for {inst}")
        els = _elements(vec[inst])
        have = {k for c in els.values() for k in c if k}
        named = set()
        for part, comps in parts:
            if comps is None:
                continue
            missing = [x for x in comps if x not in have]
            if missing:
                raise NoiseError(f"{where}: {inst} has no noise vector {missing} for its {part} part "
                                 f"(it has {sorted(have)})")
            out[inst, part] = sum(c[x] ** 2 for c in els.values() for x in comps if x in c)
            named |= set(comps)
        # the rest from its own vectors, not total - named: a small part would be lost in the
        # 8 digits wrdata prints of the total (the flow's totals are the sums of their vectors)
        rest = sum(sum(v ** 2 for k, v in c.items() if k and k not in named) if len(c) > 1 else c[""] ** 2
                   for c in els.values())
        for part, comps in parts:
            if comps is None:
                out[inst, part] = rest
    return out


@dataclass
class Treatment:
    """How one device's noise is read: 'held' (its own held nodes: `reads` are (source name,
    sense node, weights)), 'tank' (read at READ_AT: `reads` are (part, vector names or None)),
    'twiss' (the varactor, 4kT Re(Y)) or 'noiseless'."""
    kind: str
    reads: tuple
    why: str


def treatments(dut: Path) -> dict:
    """{instance (upper case): Treatment} for every element of the design; a device of a
    kind with no treatment is an error naming it."""
    out = {}
    held = set(NODES)
    for inst, d in netlist.subckt_devices(dut).items():
        inst = inst.upper()
        model, nets = d["model"], d["nets"]
        if inst[0] in "EV":
            out[inst] = Treatment("noiseless", (), "ideal source (E copy or control level): noiseless")
        elif any(n not in held and n not in AC_GROUND for n in nets) and (
                model in (kit.PMOS_HV, kit.RHIGH, kit.WELL_DIODE, kit.CMIM)):
            parts = SWITCH_PARTS.get(model, ((None, None),))
            out[inst] = Treatment("tank", parts, f"off the held nodes: read at {'/'.join(READ_AT)} "
                                  "(2x2, Cholesky)" + (f", parts {[p for p, _ in parts]}" if model in SWITCH_PARTS else ""))
        elif model in (kit.NMOS_LV,):
            dr, g, s, _ = nets
            w = {dr: 1} | ({s: -1} if s in held else {})
            reads = [(f"{inst} channel", dr, w)]
            if g in held and g != dr:
                reads.append((f"{inst} gate", g, {g: 1} | ({s: -1} if s in held else {})))
            out[inst] = Treatment("held", tuple(reads), "MOS: channel at the drain, gate at the gate")
        elif model == kit.INDUCTOR:
            la, lb, _ = nets
            tank = lb if lb in held else la
            out[inst] = Treatment("held", ((f"{inst} coil", tank, {tank: 1}),), "coil: at its tank node")
        elif model == kit.CMIM:
            p, m = nets
            out[inst] = Treatment("held", ((f"{inst} cmim", p, {p: 1, m: -1}),), "cmim: series resistor")
        elif model == kit.VARICAP:
            out[inst] = Treatment("twiss", (), "varactor: 4kT Re(Y) of a held copy")
        elif inst.startswith("C"):
            out[inst] = Treatment("noiseless", (), "extracted wiring capacitance: noiseless")
        else:
            raise NoiseError(f"{dut}: {inst} ({model}): no noise treatment for this device kind")
    return out


def _sources(dut: Path) -> list[tuple[str, str, str, dict]]:
    """(source name, instance, sense node, weights) for every device read at its held nodes."""
    return [(name, inst, sense, w) for inst, t in treatments(dut).items() if t.kind == "held"
            for name, sense, w in t.reads]


def _ratio(freqs: np.ndarray, r: np.ndarray):
    """A weight that depends on frequency: r (points, freqs) at f, per point (log f interpolation)."""
    lf = np.log(freqs)

    def at(f):
        return np.array([np.interp(math.log(f), lf, rk) for rk in r])
    return at


def _tank_sources(tank: dict, pp: dict, held_psd: dict, npts: int, freqs: np.ndarray,
                  run_dir: Path) -> list:
    """The 2x2 (outp, outn) reading of every device off the held nodes, split by Cholesky."""
    a, b = READ_AT
    far = [n for n in NODES if n not in READ_AT]
    out = []
    for inst, parts in tank.items():
        tot = {n: np.array([held_psd[k, n].get(inst, 0.0) for k in range(npts)]) for n in NODES}
        near = max(tot[a].max(), tot[b].max())
        for n in far:
            if tot[n].max() > FAR_TOL * near:
                raise NoiseError(f"{run_dir}: {inst} reaches the held node {n} ({tot[n].max():.3g} A^2/Hz, "
                                 f"{tot[n].max() / near:.1e} of its {a}/{b} read): reading it at {a}/{b} alone misses that")
        for part, _ in parts:
            Sa, Sb, Sd = (np.array([pp[k, n][inst, part] for k in range(npts)]) for n in (a, b, DIFF))
            C = 0.5 * (Sa + Sb - Sd)
            bound = (1 + RHO_TOL) * np.sqrt(Sa * Sb) + 1e-7 * (Sa + Sb)  # 8-digit wrdata values
            if np.any(np.abs(C) > bound):
                i = np.unravel_index(np.argmax(np.abs(C) - bound), C.shape)
                raise NoiseError(f"{run_dir}: {inst} {part or ''}: cross-spectrum {C[i]:.3g} beyond "
                                 f"sqrt(S_{a} S_{b}) = {np.sqrt(Sa * Sb)[i]:.3g} at point {i[0]}, "
                                 f"{freqs[i[1]]:.3g} Hz: the i({a}) - i({b}) read does not fit")
            own, other, So, Sx = (a, b, Sa, Sb) if Sa.sum() >= Sb.sum() else (b, a, Sb, Sa)
            pos = So > 0
            r = np.divide(C, So, out=np.zeros_like(C), where=pos)
            rest = np.where(pos, np.maximum(Sx - C * r, 0.0), Sx)
            label = f"{inst} {part}" if part else inst
            out.append(NoiseSource(f"{label} ({own})", inst, {own: 1.0, other: _ratio(freqs, r)}, freqs, So))
            out.append(NoiseSource(f"{label} ({other})", inst, {other: 1.0}, freqs, rest))
    return out


def measure(run_dir: Path, dut: Path, corner: str, pilot: Pilot) -> DeviceNoise:
    """Every noise source's PSD at the pilot's frozen points (its `period` phases)."""
    c = kit.corner(corner)
    dut = Path(dut)
    deck = ngspice.prepare(run_dir, BENCH, c, dut, support=(), dut_include="freeze_hold.spice")
    devs = netlist.subckt_devices(dut)
    treat = treatments(dut)
    tank = {inst: t.reads for inst, t in treat.items() if t.kind == "tank"}
    var_text, var = _varactor(devs, dut)
    (run_dir / "freeze_hold.spice").write_text(_hold_include())
    (run_dir / "freeze_var.spice").write_text(var_text)
    npts = len(next(iter(pilot.period.values())))
    (run_dir / "freeze_points.ngs").write_text(_points_script(pilot.period, npts, diff=bool(tank)))
    ngspice.execute(deck, expect=1, what=f"frozen-bias noise at {corner}")
    freqs = _freqs()
    psd = {}  # (point, sense node) -> {instance: PSD}
    pp = {}   # (point, read) -> {(instance, part): PSD}, the devices read at the tank
    for k in range(npts):
        for n in NODES + ((DIFF,) if tank else ()):
            path = run_dir / f"frz_{k}_{n}.txt"
            f, cols = _read(path)
            if len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-6):
                raise NoiseError(f"{path}: unexpected frequency grid")
            if n in NODES:
                psd[k, n] = device_psd(cols)
            if tank and n in READ_AT + (DIFF,):
                pp[k, n] = part_psd(cols, tank, str(path))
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
    ratio = _ratio(freqs, g12 / g11)  # L21/L11 = G12/G11 per point, at frequency f
    sources.append(NoiseSource(f"{var} varactor (outp)", var, {"outp": 1.0, "outn": ratio},
                               freqs, kT4 * g11))
    sources.append(NoiseSource(f"{var} varactor (outn)", var, {"outn": 1.0},
                               freqs, kT4 * np.maximum(g22 - g12 ** 2 / g11, 0)))
    sources += _tank_sources(tank, pp, psd, npts, freqs, run_dir)
    xs = 2 * math.pi * np.arange(npts) / npts
    return DeviceNoise(corner, xs, sources, ngspice.cpu_seconds(run_dir))
