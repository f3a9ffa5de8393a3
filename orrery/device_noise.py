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
  wire resistors            (the RC view's Rw<k>, plain R elements within one net) thermal noise,
                            as the noise voltage the net's wiring puts on the device pins that sit
                            on its sub-nodes (wire_sources): open-circuit, by Nyquist 4kT times the
                            wiring's resistance matrix between those pins (the net's bare node the
                            reference), split by Cholesky; each pin voltage drives currents into
                            the held nodes through its device, measured by AC at every other frozen
                            point (a 0 V source in series with each pin, driven one at a time):
                            Y(t, f), plus v dC/dt, the charge the pin's capacitance to a held node
                            moves as that capacitance changes along the cycle. The wiring
                            capacitors to other nets on one sub-node are one more pin (their
                            current divides where they land and loads the wires: AC), with no
                            v dC/dt. The frozen-bias
                            .noise misses that term (it sees C dv/dt, not v dC/dt): on the
                            varactor's well it is all of the tuning port's FM (measured: a 50 ohm
                            well wire, noise transient -106.0 dBc/Hz, .noise reading -122.0), on the
                            pair's gates it takes back part of gm's (a 20 ohm gate wire: -110.0
                            against -108.4). A wire reaches every held node its pins' devices reach:
                            a gate wire of XM2 (net outp) enters outn and tail, a vss wire under
                            the tail source enters tail and iref, not the tank. The held nodes'
                            .noise reads of the group check the pin model's quasi-static part.
In an RC view a device sits on sub-nodes of its nets (<net>.n<k>, <net>.t<k>, <net>.xtrm<k>_<pin>):
it is treated as a device of the net (net_of); its noise reaches the held node, which keeps the
net's bare name, through the wire, and the held node's short-circuit current is what enters the
oscillator there (Norton: with the held nodes released, the same currents drive them).
White and flicker parts are separated per source: S_flicker(f) = S(f1) (f1/f)^alpha with
alpha from 1 kHz and 10 kHz (where white noise is < 1 % of the pair's), white = the rest.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import isf, kit, ltv, netlist, ngspice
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
WIRE = "Rw"                   # a wire group's device name: 'Rw outp' (the Rw<k> of net outp)
PIN_HARMONICS = 8             # the pins' AC at the baseband (F_BASE) and at m f0, m = 1 .. phase_noise.HARMONICS
PIN_STEP = 2                  # ... at every PIN_STEP-th frozen point: the ISF has 16 phases (harmonics <= 8), so
                              # its products with the pins' Y up to harmonic 8 need Y to harmonic 16: 32 points
F_BASE = 1e6                  # Hz: the offsets' band (10 kHz .. 100 MHz), where a pin's Y is flat
PIN_EPS = 0.01                # each of those at f (1 -+ PIN_EPS) too: dY/dw by central difference
PIN_TOL = 0.05                # the pin model's quasi-static PSD at a held node against the group's .noise
PIN_FLOOR = 1e-3              # ... where the .noise read is at least this fraction of the group's largest
# a sub-node of an RC view: <net>.n<k> (wire), <net>.t<k> (device terminal), <net>.xtrm<k>_<pin> (label)
SUBNODE = re.compile(r"^([^.\s]+)\.(?:n\d+|t\d+|xtrm\d+_\w+)$")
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
    wire_check: dict = field(default_factory=dict)  # {net: worst |pin model / .noise - 1| (wire_sources)}

    def mean_psd(self, f: float) -> dict:
        """{source name: PSD averaged over the cycle at f} (the noise transient's sources)."""
        return {s.name: float(s.at(f).mean()) for s in self.sources}


def net_of(node: str) -> str:
    """The net a node of an extracted view belongs to: 'outp.t3' -> 'outp'; a bare name is its own."""
    m = SUBNODE.match(node)
    return m.group(1) if m else node


def _is_value(word: str) -> bool:
    try:
        netlist.spice_value(word)
    except ValueError:
        return False
    return True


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
    g1, w, g2, _ = (net_of(n) for n in d["nets"])
    if {g1, g2} != {"outp", "outn"}:
        raise NoiseError(f"{dut}: {name} gates on {g1},{g2}; expected outp and outn")
    params = " ".join(f"{k}={v}" for k, v in d.items() if k not in ("model", "nets"))
    text = (f"* a copy of {name} held at the frozen voltages (its 4kT Re(Y) is its noise)\n"
            f"XVAR var_{g1} {w} var_{g2} 0 {kit.VARICAP} {params}\n"
            "Vvar_outp var_outp 0 dc 0 ac 0\nVvar_outn var_outn 0 dc 0 ac 0\n")
    return text, name.upper()


def pin_freqs(f0: float) -> list[float]:
    """Where the pins' AC is read: the baseband and the harmonics the LTV sum takes."""
    return [F_BASE] + [m * f0 for m in range(1, PIN_HARMONICS + 1)]


def _points_script(period: dict, phases: int, diff: bool = False, pins: int = 0, f0: float = 0.0) -> str:
    """The control lines for every frozen point; diff adds the i(outp) - i(outn) read, pins the
    AC drive of each pin's series source (wire_sources) at pin_freqs(f0), appended to one file
    per point and pin, and the held nodes' currents."""
    lo, hi, per = F_DEC
    lines = ["*ng_script", "* frozen points, written by orrery/device_noise.py",
             "altermod xvar:dsubw tlevc=1"] + (["set appendwrite"] if pins else [])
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
        for j in range(pins if k % PIN_STEP == 0 else 0):  # ngspice's `c` is the speed of light: yreal_, yimag_
            lines.append(f"alter @v.xdut.vpin_p{j}[acmag] = 1")
            for fm in pin_freqs(f0):
                lines.append(f"ac lin 3 {fm * (1 - PIN_EPS):.9e} {fm * (1 + PIN_EPS):.9e}")
                lines += [f"let y{x}_{n} = {x}(i(v.xdut.vs_{n}))" for n in NODES for x in ("real", "imag")]
                lines += [f"wrdata pin_{k}_{j}.txt " + " ".join(f"y{x}_{n}" for n in NODES for x in ("real", "imag")),
                          "destroy all"]
            lines.append(f"alter @v.xdut.vpin_p{j}[acmag] = 0")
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


# a device's vectors: onoise_<kind>.xdut.<instance>.<model part>[_<component>] (subcircuit devices)
# or, for a plain element, onoise_<kind>.xdut.<instance>[_<component>] (R: onoise_r.xdut.rw3,
# onoise_r.xdut.rw3_thermal, onoise_r.xdut.rw3_1overf; measured, ngspice 45)
_VEC = re.compile(r"^onoise_[a-z]\.xdut\.([a-z0-9_]+)(?:\.|$)")


def _totals(names: list) -> list:
    """The names no other name extends with '_' (a device's total, not its components)."""
    have = set(names)
    return [n for n in names if not any(n[i] == "_" and n[:i] in have for i in range(1, len(n)))]


def device_psd(cols: dict) -> dict:
    """{instance (upper case): PSD at the sense node} from one .noise output's vectors."""
    names = [n for n in cols if _VEC.match(n)]
    totals = _totals(names)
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
    'wire' (a resistor read at every held node with its group: `reads` is (group,)),
    'twiss' (the varactor, 4kT Re(Y)) or 'noiseless'."""
    kind: str
    reads: tuple
    why: str


def treatments(dut: Path, dc: dict | None = None) -> dict:
    """{instance (upper case): Treatment} for every element of the design; a device of a
    kind with no treatment is an error naming it. dc ({net: V}, the nets' mean voltages):
    an nmos whose drain is the lower of its two ends is read the other way round (an
    extracted view may name either end the drain; the channel's noise is the same current,
    but its gate noise returns to the source)."""
    out = {}
    held = set(NODES)
    for inst, d in netlist.subckt_devices(dut).items():
        inst = inst.upper()
        model, nets = d["model"], [net_of(n) for n in d["nets"]]
        if inst[0] in "EV":
            out[inst] = Treatment("noiseless", (), "ideal source (E copy or control level): noiseless")
        elif any(n not in held and n not in AC_GROUND for n in nets) and (
                model in (kit.PMOS_HV, kit.RHIGH, kit.WELL_DIODE, kit.CMIM)):
            parts = SWITCH_PARTS.get(model, ((None, None),))
            out[inst] = Treatment("tank", parts, f"off the held nodes: read at {'/'.join(READ_AT)} "
                                  "(2x2, Cholesky)" + (f", parts {[p for p, _ in parts]}" if model in SWITCH_PARTS else ""))
        elif model in (kit.NMOS_LV,):
            dr, g, s, _ = nets
            if dc and dr in dc and s in dc and dc[s] > dc[dr]:
                dr, s = s, dr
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
        elif inst[0] == "R" and len(nets) == 2 and _is_value(model) and nets[0] == nets[1]:
            out[inst] = Treatment("wire", (nets[0],), f"wire resistor of {nets[0]}: its thermal noise as the "
                                  "voltage it puts on the net's device pins")
        else:
            raise NoiseError(f"{dut}: {inst} ({model}): no noise treatment for this device kind")
    return out


def _sources(treat: dict) -> list[tuple[str, str, str, dict]]:
    """(source name, instance, sense node, weights) for every device read at its held nodes."""
    return [(name, inst, sense, w) for inst, t in treat.items() if t.kind == "held"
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


CAPS = "Cw*"  # the instance name of a cap pin: every wiring capacitor to another net on one sub-node


def _is_wiring_cap(inst: str, d: dict) -> bool:
    return inst[0] in "Cc" and len(d["nets"]) == 2 and _is_value(d["model"]) and \
        net_of(d["nets"][0]) != net_of(d["nets"][1])


def pins(dut: Path) -> list[tuple[str, int, str]]:
    """(instance, terminal index, sub-node) of every device terminal on a sub-node of a net with
    wire resistors: where a wire's noise voltage reaches a device (a terminal on the bare node
    has no wire between it and the held or port node). Then, as (CAPS, -1, sub-node), each such
    sub-node that wiring capacitors to other nets hang on: one pin for all of them, since the
    wire's noise voltage there drives them together; their current divides where they land and
    flows back through the wires (at 8 f0 a few fF against 13 ohm of wire is 6 %), which only an
    AC of the whole network sees."""
    treat = treatments(dut)
    wired = {tr.reads[0] for tr in treat.values() if tr.kind == "wire"}
    devs = netlist.subckt_devices(dut)
    out = [(inst, i, n) for inst, d in devs.items()
           if treat[inst.upper()].kind not in ("wire", "noiseless")
           for i, n in enumerate(d["nets"]) if n != net_of(n) and net_of(n) in wired]
    caps = sorted({n for inst, d in devs.items() if _is_wiring_cap(inst, d)
                   for n in d["nets"] if n != net_of(n) and net_of(n) in wired})
    return out + [(CAPS, -1, n) for n in caps]


def pin_netlist(text: str, pin_list, where: str) -> str:
    """The design with a 0 V source in series with every pin, Vpin_p<k> from the device's terminal
    <node>_p<k> to <node>: a wire in .noise, the AC drive of one pin in wire_sources."""
    lines = text.splitlines()
    head, end = netlist.subckt_span(lines, where)
    new = []
    for k, (inst, i, node) in enumerate(pin_list):
        if inst == CAPS:   # every wiring capacitor to another net on `node` moves behind the source
            for j in range(head + 1, end):
                words = lines[j].split()
                if len(words) == 4 and words[0][0] in "Cc" and node in words[1:3] and _is_value(words[3]) \
                        and net_of(words[1]) != net_of(words[2]):
                    words[words.index(node, 1)] = f"{node}_p{k}"
                    lines[j] = " ".join(words)
            new.append(f"Vpin_p{k} {node}_p{k} {node} dc 0 ac 0")
            continue
        j = next(j for j in range(head + 1, end) if lines[j].split()[:1] == [inst])
        words = lines[j].split()
        if words[1 + i] != node:
            raise NoiseError(f"{where}: {inst} terminal {i} is {words[1 + i]}, not {node}")
        words[1 + i] = f"{node}_p{k}"
        lines[j] = " ".join(words)
        new.append(f"Vpin_p{k} {node}_p{k} {node} dc 0 ac 0")
    return "\n".join(lines[:end] + new + lines[end:]) + "\n"


def wire_resistance(dut: Path, net: str, nodes: list[str]) -> np.ndarray:
    """Open-circuit resistance matrix (ohm) of a net's wiring between `nodes`, its bare node the
    reference: R_jk = v_j per unit current into node k (the pins draw no current: a device's
    impedance at 20 GHz is far above the wires' ohms; the held nodes' .noise reads check it)."""
    res = [(d["nets"][0], d["nets"][1], netlist.spice_value(d["model"])) for inst, d in netlist.subckt_devices(dut).items()
           if inst[0] in "Rr" and len(d["nets"]) == 2 and _is_value(d["model"]) and net_of(d["nets"][0]) == net
           and net_of(d["nets"][1]) == net]
    names = sorted({x for a, b, _ in res for x in (a, b)} - {net})
    idx = {n: i for i, n in enumerate(names)}
    missing = [n for n in nodes if n not in idx]
    if net not in {x for a, b, _ in res for x in (a, b)} or missing:
        raise NoiseError(f"{dut}: no wire of {net} joins {missing or [net]} to the rest of the net")
    G = np.zeros((len(names), len(names)))
    for a, b, r in res:
        if r <= 0:
            raise NoiseError(f"{dut}: a wire resistor of {net} between {a} and {b} is {r} ohm")
        for x, y in ((a, b), (b, a)):
            if x != net:
                G[idx[x], idx[x]] += 1 / r
                if y != net:
                    G[idx[x], idx[y]] -= 1 / r
    try:
        Rm = np.linalg.inv(G)
    except np.linalg.LinAlgError:
        raise NoiseError(f"{dut}: part of {net}'s wiring reaches no wire to {net}") from None
    k = [idx[n] for n in nodes]
    return Rm[np.ix_(k, k)]


def _read_pin(path: Path) -> np.ndarray:
    """A pin's appended AC blocks (pin_freqs x 3 points) -> rows (frequency, yreal_<n>, yimag_<n> ...)."""
    rows = []
    for line in path.read_text().splitlines():
        w = line.split()
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            continue   # a block's header
    return np.array(rows)


def _ldl(M: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """M = L diag(D) L^T, L unit lower triangular; a pivot under 1e-12 of the largest diagonal (two
    nodes a few micro-ohms apart carry one voltage) is a voltage of zero, its column zero."""
    m = len(M)
    L, D = np.eye(m), np.zeros(m)
    tiny = 1e-12 * float(np.max(np.diag(M)))
    for j in range(m):
        D[j] = M[j, j] - np.sum(L[j, :j] ** 2 * D[:j])
        if D[j] <= tiny:
            D[j] = 0.0
            continue
        L[j + 1:, j] = (M[j + 1:, j] - L[j + 1:, :j] @ (L[j, :j] * D[:j])) / D[j]
    return L, D


def conversion(dY: np.ndarray, f0: float) -> np.ndarray:
    """d/dt C(t, f) with C = -j dY/dw, dY/dw (..., points) over one cycle: the current a pin voltage
    v moves as v dC/dt (spectral derivative along the cycle, w0 d/dx)."""
    n = dY.shape[-1]
    harm = np.fft.fftfreq(n, 1 / n)
    if n % 2 == 0:
        harm[n // 2] = 0
    return np.fft.ifft(1j * harm * np.fft.fft(-1j * dY, axis=-1), axis=-1) * 2 * math.pi * f0


def _harmonic_weight(f0: float, at_m: np.ndarray):
    """A weight measured at pin_freqs(f0) (at_m: (len, points)): at a baseband offset the first,
    at m f0 the m-th; the LTV sum asks for nothing else."""
    def at(f):
        m = int(round(f / f0))
        if m == 0 and f < 0.5 * f0:
            return at_m[0]
        if 1 <= m <= PIN_HARMONICS and abs(f - m * f0) <= 1e-6 * f0:
            return at_m[m]
        raise NoiseError(f"a wire source's weight at {f:.6g} Hz: measured at the baseband and at m f0 only")
    return at


def wire_sources(dut: Path, pin_list, Y: dict, dY: dict, psd: dict, npts: int, f0: float,
                 temp_c: float, run_dir: Path) -> tuple[list, dict]:
    """Each net's wiring noise as independent voltages on its pins, and what they inject.

    Y[(pin, node)], dY[(pin, node)]: (pin_freqs, points) complex, the current into held `node` per
    volt at the pin, and its derivative in w. Per net: M = 4kT R (wire_resistance: the pins'
    open-circuit noise, Nyquist) = L D L^T; the k-th independent voltage (PSD D_k, V^2/Hz) puts L_jk
    on pin node j and injects into held node n sum_j L_jk (Y_nj(t, f) + d/dt C_nj(t, f)), with
    C_nj = -j dY_nj/dw: the first term of the quasi-static expansion of a time-varying network
    (for a capacitance C(t) to the node, d/dt (C v) = C dv/dt + v dC/dt; the frozen-bias AC sees
    only the first; -j dY/dw extends C to a device with internal resistance, whose charge lags).
    The LTV sum takes these complex weights at each m f0 and at the baseband. The quasi-static part,
    sum_k D_k |sum_j L_jk Y_nj|^2, must match the group's .noise read at every held node (PIN_TOL)
    where that read is at least PIN_FLOOR of its largest: the wires as the pins see them are the
    wires ngspice sees.
    """
    kT4 = 4 * K_B * (temp_c + 273.15)
    pf = pin_freqs(f0)
    by_net: dict = {}
    for k, (inst, i, node) in enumerate(pin_list):
        by_net.setdefault(net_of(node), {}).setdefault(node, []).append(k)
    treat = treatments(dut)
    groups: dict = {}
    for inst, tr in treat.items():
        if tr.kind == "wire":
            groups.setdefault(tr.reads[0], []).append(inst)
    out, worst = [], {}
    for net, insts in groups.items():
        read = {n: sum(np.array([psd[p, n][r] for p in range(npts)]) for r in insts) for n in NODES}
        top = max(float(v.max()) for v in read.values())
        nodes = sorted(by_net.get(net, {}))
        if not nodes:   # wiring with no device pin and no capacitor to another net
            if top > 0:
                raise NoiseError(f"{run_dir}: the wiring of {net} reaches no device and no other net, yet "
                                 f".noise reads it at the held nodes ({top:.3g} A^2/Hz)")
            continue
        M = kT4 * wire_resistance(dut, net, nodes)
        order = np.argsort(-np.diag(M), kind="stable")
        nodes = [nodes[j] for j in order]
        M = M[np.ix_(order, order)]
        L, D = _ldl(M)
        pins_of = by_net.get(net, {})
        Yn = {n: np.array([sum((Y[k, n] for k in pins_of.get(j, ())), np.zeros((len(pf), npts), complex))
                           for j in nodes]) for n in NODES}  # (nodes, f, points)
        # the wiring capacitors' C does not change along the cycle: no v dC/dt of theirs
        dC = {n: conversion(np.array([sum((dY[k, n] for k in pins_of.get(j, ()) if pin_list[k][0] != CAPS),
                                          np.zeros((len(pf), npts), complex)) for j in nodes]), f0) for n in NODES}
        qs = {n: sum(D[k] * np.abs(np.tensordot(L[:, k], Yn[n], axes=1)) ** 2 for k in range(len(nodes))) for n in NODES}
        lf = np.log(_freqs())
        for n in NODES:
            rn = np.array([[math.exp(np.interp(math.log(f), lf, np.log(np.maximum(read[n][p], 1e-300))))
                            for p in range(npts)] for f in pf])
            sig = (rn > PIN_FLOOR * top) & (np.arange(npts) % PIN_STEP == 0)   # where the pins' AC was run
            err = np.abs(qs[n] / np.where(sig, rn, 1.0) - 1)
            worst[net] = max(worst.get(net, 0.0), float(np.max(np.where(sig, err, 0.0))))
            if np.any(sig & (err > PIN_TOL)):
                q = np.unravel_index(np.argmax(np.where(sig, err, 0)), err.shape)
                raise NoiseError(f"{run_dir}: the wiring of {net} as its pins see it puts {qs[n][q]:.3g} A^2/Hz into "
                                 f"{n}, the .noise read {rn[q]:.3g} (point {q[1]}, {pf[q[0]]:.3g} Hz): beyond "
                                 f"{PIN_TOL:.0%}; a pin missing, or a wire that carries a device's current")
        for k in np.nonzero(D > 0)[0]:
            w = {n: _harmonic_weight(f0, np.tensordot(L[:, k], Yn[n] + dC[n], axes=1)) for n in NODES}
            out.append(NoiseSource(f"{WIRE} {net} ({nodes[k]})", f"{WIRE} {net}", w, _freqs(),
                                   np.full((npts, len(_freqs())), D[k])))
    return out, worst


def measure(run_dir: Path, dut: Path, corner: str, pilot: Pilot) -> DeviceNoise:
    """Every noise source's PSD at the pilot's frozen points (its `period` phases)."""
    c = kit.corner(corner)
    dut = Path(dut)
    deck = ngspice.prepare(run_dir, BENCH, c, dut, support=(), dut_include="freeze_hold.spice")
    devs = netlist.subckt_devices(dut)
    missing = isf.missing_nodes(dut)
    if missing:
        raise NoiseError(f"{dut}: no element on {', '.join(missing)}: a held node must keep its net's bare name")
    dc = {n: float(np.mean(v)) for n, v in pilot.period.items()} | {"vss": 0.0, "0": 0.0}
    treat = treatments(dut, dc)
    tank = {inst: t.reads for inst, t in treat.items() if t.kind == "tank"}
    pin_list = pins(dut)
    if pin_list:
        (run_dir / "dut.spice").write_text(pin_netlist((run_dir / "dut.spice").read_text(), pin_list, str(dut)))
    var_text, var = _varactor(devs, dut)
    (run_dir / "freeze_hold.spice").write_text(_hold_include())
    (run_dir / "freeze_var.spice").write_text(var_text)
    npts = len(next(iter(pilot.period.values())))
    (run_dir / "freeze_points.ngs").write_text(_points_script(pilot.period, npts, diff=bool(tank), pins=len(pin_list),
                                                              f0=pilot.f0 if pin_list else 0.0))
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
    for name, inst, sense, w in _sources(treat):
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
    check = {}
    if pin_list:
        Y, dY = {}, {}
        fm = np.array(pin_freqs(pilot.f0))
        for j in range(len(pin_list)):
            blocks = []
            for k in range(0, npts, PIN_STEP):
                a = _read_pin(run_dir / f"pin_{k}_{j}.txt")
                if a.shape != (3 * len(fm), 1 + 2 * len(NODES)) or not np.allclose(a[1::3, 0], fm, rtol=1e-6):
                    raise NoiseError(f"{run_dir / f'pin_{k}_{j}.txt'}: not the AC at {len(fm)} x 3 frequencies")
                blocks.append(a[:, 1::2] + 1j * a[:, 2::2])            # (3 len(fm), nodes)
            B = np.array(blocks)                                         # (points / PIN_STEP, 3 len(fm), nodes)
            for i, n in enumerate(NODES):
                y = B[:, :, i].T.reshape(len(fm), 3, len(blocks))        # (fm, -eps/0/+eps, points / PIN_STEP)
                y = np.array([[ltv.periodic_resample(r.real, npts) + 1j * ltv.periodic_resample(r.imag, npts)
                               for r in ym] for ym in y])
                Y[j, n] = y[:, 1]
                dY[j, n] = (y[:, 2] - y[:, 0]) / (2 * math.pi * fm * 2 * PIN_EPS)[:, None]
        wires, check = wire_sources(dut, pin_list, Y, dY, psd, npts, pilot.f0, c.temp, run_dir)
        sources += wires
    xs = 2 * math.pi * np.arange(npts) / npts
    return DeviceNoise(corner, xs, sources, ngspice.cpu_seconds(run_dir), check)
