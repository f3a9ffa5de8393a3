"""One core loaded by its coupling switches, the far ends moving in phase: what the quad's
phase-noise gain loses to the switches' loading.

    python -m orrery.loaded_core --out build/h_pn/loaded --corners tt ss ff

In a ring of four identical cores locked in phase, each core carries two coupling_switch
cells on its outputs and the far end of every switch moves exactly like the near end. A
single core with `links` switch cells whose far ends are driven by noiseless copies (E
elements) of its own outp/outn sees exactly that in-phase load. build() writes it as ONE
flat `lc_core` subcircuit (the core's devices unchanged, the switch cells' devices
flattened in with prefixed names), so every bench that runs lc_core runs it unchanged, and
orrery/device_noise.py reads every switch device's noise vector by its one-level name.

What the quad sees of the switches' noise (why the figure without the channels is the
loading penalty). A switch's channel noise current flows from one end of the switch to the
other: out of core i and into core j (the pair MP1/MP2 is mirrored, so the two ends see it
equally and oppositely: shunt() measures far/near = -1). In the quad locked in phase the
collective phase is the mean of the cores' phases, and a current out of one core and into
its neighbour moves the two in opposite senses: it cancels in the collective phase to first
order (it drives the differential modes, which the coupling holds and which are not the
output's phase noise). The E-copy single core has no neighbour: its far end is an ideal
source, so it reads the channel current fully into the one core. The loaded core's L
without the switch channels' noise is therefore the single-core figure whose difference from
the bare core's is the loading penalty the quad's 6.02 dB gain sees; the figure with them
is the single core's own. The other switch noise (the rhigh feeds, the gate's induced
noise, the divider, the cmims' resistors, the well junction) does not cancel: in the ring
it enters both cores of a switch, coherently, so the quad sees at most twice what this core
reads of it (variants()['quad_bound']; it moves L(1 MHz) by at most 0.07 dB at tt/ss/ff).

The penalty at 1 MHz has two parts that move apart. The tank's sources (1/f^2) pay for the
lower charge swing (amplitude down, C up) and the shunt's Nyquist noise, as bounds()
predicts; the tail and mirror's noise (1/f^3 at 1 MHz, and white) reaches the phase through
frequency pushing (the mean of the mirror node's ISF), which the load changes by another
mechanism and which measure_corner() reports beside it (isf_iref_mean).

Power is the bench's vdd supply only (what the ISF pilot integrates). The switch's en and
vbulk levels are sources inside the subcircuit; vbulk feeds the wells (no DC current but
leakage) and the vsd divider (vbulk -> XRD1 -> vsd -> XRD2 -> vdd), whose DC current flows
INTO vdd: it is reported beside the power (shunt()).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ltv, netlist, ngspice, phase_noise, tank, write_atomic
from .inductor import Inductor2
from .tank import K_B

CORE_SCH = kit.REPO / "design" / "core" / "lc_core.sch"
SWITCH_SCH = kit.REPO / "design" / "coupling_switch" / "coupling_switch.sch"
CORE_PORTS = ("vdd", "vss", "vtune", "iref", "outp", "outn")
SWITCH_PORTS = ("outp_i", "outp_j", "outn_i", "outn_j", "en", "vbulk", "vdd", "vss")
LINKS = 2                    # switch cells on each core of a ring
BIAS_NODES = {"tail", "iref"}  # lc_core's internal bias nodes (not the tank)
EN_ON = 0.0                  # V, en of a switch that is on
NAME = re.compile(r"[a-z][a-z0-9_]*")   # what device_noise's noise-vector regex accepts


class LoadedCoreError(ValueError):
    pass


@dataclass
class _Subckt:
    name: str
    ports: list[str]
    body: list[str]          # the lines between .subckt and .ends, continuations joined
    path: Path


def _read_subckt(path: Path, name: str, ports: tuple[str, ...]) -> _Subckt:
    """The one `.subckt name ports` of a netlist file, checked."""
    path = Path(path)
    if not path.is_file():
        raise LoadedCoreError(f"{path}: no such netlist (expected the {name} subcircuit)")
    lines: list[str] = []
    for ln in path.read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    try:
        head, end = netlist.subckt_span(lines, str(path))
    except ValueError as e:
        raise LoadedCoreError(str(e)) from None
    words = lines[head].split()
    got = [w for w in words[2:] if "=" not in w]
    if words[1].lower() != name or [p.lower() for p in got] != list(ports):
        raise LoadedCoreError(f"{path}:{head + 1}: `{lines[head].strip()}`; expected "
                              f"`.subckt {name} {' '.join(ports)}`")
    return _Subckt(name, got, lines[head + 1:end], path)


def _element(line: str) -> tuple[str, list[str], list[str]] | None:
    """(name, nets, the rest: model and parameters) of an element line; None for a comment."""
    s = line.strip()
    if not s or s[0] in "*.":
        return None
    words = s.split()
    pos = [w for w in words[1:] if "=" not in w]
    kind = words[0][0].upper()
    # X: nets then the model; R/C/L/D: two nets; E/G: four; V/I: two
    n = {"X": len(pos) - 1, "E": 4, "G": 4, "V": 2, "I": 2, "R": 2, "C": 2, "L": 2, "D": 2}.get(kind)
    if n is None or n < 1 or len(pos) < n:
        return None
    return words[0], words[1:n + 1], words[n + 1:]  # SPICE puts the nets first


def _nets_of(lines: list[str], path: Path) -> dict[str, list[str]]:
    """{net: [element names on it]} of a subcircuit body; unknown lines are errors."""
    out: dict[str, list[str]] = {}
    for k, ln in enumerate(lines, 1):
        e = _element(ln)
        if e is None:
            if ln.strip() and ln.strip()[0] not in "*.":
                raise LoadedCoreError(f"{path}: body line {k} `{ln.strip()}`: not an element this "
                                      "builder knows (X, R, C, L, D, E, G, V, I)")
            continue
        for net in e[1]:
            out.setdefault(net.lower(), []).append(e[0])
    return out


def well_include(sw: _Subckt) -> list[str]:
    """The switch cell's floating n-wells' junctions to the substrate (the hv pmos model has
    none): orrery/switch.py sizes them from the well a layout of the devices needs."""
    from .switch import well_include as sized
    return sized("\n".join([f".subckt {sw.name} {' '.join(sw.ports)}", *sw.body, ".ends"]), str(sw.path)).splitlines()


def _flatten(sw: _Subckt, link: int, netmap: dict[str, str], extra: tuple[str, ...]) -> list[str]:
    """The switch cell's element lines for one link: names and internal nets prefixed."""
    out = []
    for ln in [*sw.body, *extra]:
        e = _element(ln)
        if e is None:
            if ln.strip() and ln.strip()[0] not in "*.":
                raise LoadedCoreError(f"{sw.path}: `{ln.strip()}`: not an element this builder knows")
            continue
        name, nets, rest = e
        new = f"{name[0]}S{link}_{name[1:]}"
        mapped = [netmap.get(n.lower(), f"s{link}_{n.lower()}") for n in nets]
        for x in (new.lower(), *mapped):
            if not NAME.fullmatch(x):
                raise LoadedCoreError(f"{sw.path}: `{ln.strip()}` gives the name {x!r}: ngspice's noise "
                                      "vectors need lower-case letters, digits and _ only")
        out.append(" ".join([new, *mapped, *rest]))
    return out


def build(core_netlist: Path, switch_netlist: Path, out_path: Path, links: int = LINKS,
          well_lines=None, far: str = "copy") -> Path:
    """Write the loaded core (one flat `.subckt lc_core vdd vss vtune iref outp outn`).

    links: switch cells on the core's outputs (near ends outp/outn); their far ends are
    driven by noiseless VCVS copies of outp/outn (the in-phase neighbour), each through a
    0 V source whose current is the far end's (VS<k>FP, VS<k>FN). well_lines: the switch's
    well-junction lines in the cell's own net names (wp, wn, vss); None: well_include().
    far='ground' ties the far ends to AC ground at the tank's DC level instead: a planted
    fault (a switch then loads the tank through its channel), never a design view.
    """
    if not isinstance(links, int) or links < 1:
        raise LoadedCoreError(f"links={links!r}: expected a whole number of switch cells >= 1")
    if far not in ("copy", "ground"):
        raise LoadedCoreError(f"far={far!r}: expected 'copy' (the in-phase neighbour) or 'ground'")
    core = _read_subckt(core_netlist, "lc_core", CORE_PORTS)
    sw = _read_subckt(switch_netlist, "coupling_switch", SWITCH_PORTS)
    core_nets = _nets_of(core.body, core.path)
    sw_nets = _nets_of(sw.body, sw.path)
    wells = tuple(ln for ln in (well_include(sw) if well_lines is None else well_lines)
                  if ln.strip() and not ln.strip().startswith("*"))
    for ln in wells:
        e = _element(ln)
        if e is None or any(n.lower() not in sw_nets for n in e[1]):
            raise LoadedCoreError(f"well line `{ln}`: expected an element on the switch cell's own nets "
                                  f"({', '.join(sorted(sw_nets))})")
    clash = sorted(n for n in core_nets if re.fullmatch(r"s\d+_.*|sw_(en|vbulk)", n))
    if clash:
        raise LoadedCoreError(f"{core.path}: nets {clash} collide with the builder's switch prefixes")
    lines = []
    for k in range(1, links + 1):
        netmap = {"outp_i": "outp", "outn_i": "outn", "outp_j": f"s{k}_outp_j", "outn_j": f"s{k}_outn_j",
                  "en": "sw_en", "vbulk": "sw_vbulk", "vdd": "vdd", "vss": "vss"}
        lines.append(f"* switch cell {k} ({sw.path.name}), far ends "
                     + ("noiseless copies of outp/outn" if far == "copy" else "AC ground (PLANTED FAULT)"))
        lines += _flatten(sw, k, netmap, wells)
        for side in ("p", "n"):
            lines += [f"VS{k}F{side.upper()} s{k}_out{side}_j s{k}_f{side} 0",
                      f"ES{k}{side.upper()} s{k}_f{side} vss out{side} vss 1" if far == "copy"
                      else f"VS{k}G{side.upper()} s{k}_f{side} vss {kit.VDD:g}"]
    lines += ["* the switch cells' control levels: on (en 0 V), n-wells at vbulk",
              f"VSW_EN sw_en vss {EN_ON:g}", f"VSW_VBULK sw_vbulk vss {kit.VBULK:g}"]
    # every net: a port, or on two elements at least (nothing dangles)
    nets = _nets_of(core.body + lines, out_path)
    loose = sorted(n for n, on in nets.items() if len(on) < 2 and n not in CORE_PORTS)
    if loose:
        raise LoadedCoreError(f"{out_path}: nets {loose} reach one element only (dangling)")
    head = [f"* lc_core loaded by {links} coupling_switch cell(s) in phase; written by orrery/loaded_core.py",
            f"* core: {core.path}", f"* switch: {sw.path}",
            f".subckt lc_core {' '.join(CORE_PORTS)}"]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(out_path, "\n".join(head + core.body + lines + [".ends", ""]))


def netlists(out_dir: Path, links: int = LINKS, well_lines=None, far: str = "copy") -> tuple[Path, Path]:
    """(bare core, loaded core) netlists from the schematics, in out_dir."""
    out_dir = Path(out_dir)
    core = netlist.netlist(CORE_SCH, out_dir / "netlist")
    sw = netlist.netlist(SWITCH_SCH, out_dir / "netlist")
    name = "lc_core_loaded.spice" if far == "copy" else "lc_core_far_ground.spice"
    return core, build(core, sw, out_dir / name, links, well_lines, far)



# --- the switch cells alone: their in-phase shunt, their channel current, their Nyquist noise ---
F_SHUNT = (10e9, 30e9, 81)   # Hz: lin sweep of the in-phase admittance around f0
SHUNT_BENCH = "pn/switch_shunt.spice"


@dataclass
class Shunt:
    """The switch cells (all `links` of them) at the tank node outp, one corner."""
    links: int
    f: np.ndarray             # Hz, the in-phase sweep
    y: np.ndarray             # S, in-phase admittance at outp (all links)
    f_dec: np.ndarray         # Hz, the injection and Nyquist sweeps (device_noise's grid)
    near: np.ndarray          # A, complex: into the held near end, per 1 A across the channel
    far: np.ndarray           # A, complex: out of the far end
    g_nyquist: np.ndarray     # S, Re Y at outp with the far ends and outn at AC ground
    i_vbulk: float            # A, DC out of the vbulk source (the dividers, well leakage)
    i_vdd: float              # A, DC out of vdd (negative: the dividers' current flows in)

    def at(self, f: float) -> complex:
        return complex(np.interp(f, self.f, self.y.real), np.interp(f, self.f, self.y.imag))


def _wrdata(path: Path) -> dict:
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise LoadedCoreError(f"{path}: empty (see ngspice.log beside it)")
    names, data = lines[0].split(), np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise LoadedCoreError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def shunt(run_dir: Path, switch_netlist: Path, corner: str, links: int = LINKS, well_lines=None) -> Shunt:
    """The switch cells alone (benches/pn/switch_shunt.spice): in-phase shunt, channel current
    split, Nyquist Re Y."""
    from .device_noise import F_DEC
    run_dir = Path(run_dir)
    c = kit.corner(corner)
    deck = ngspice.prepare(run_dir, SHUNT_BENCH, c, None, support=())
    no_core = write_atomic(run_dir / "no_core.spice", f".subckt lc_core {' '.join(CORE_PORTS)}\n.ends\n")
    only = build(no_core, switch_netlist, run_dir / "switch_only.spice", links, well_lines)
    dut = ngspice.include_in_subckt(only.read_text(), "shunt_inject.spice", str(only))
    (run_dir / "dut.spice").write_text(dut)
    (run_dir / "shunt_inject.spice").write_text("IINJ s1_sp_i s1_sp_j dc 0 ac 0\n")
    ground = "\n".join(f"alter @e.xdut.es{k}{s}[gain] = 0" for k in range(1, links + 1) for s in "pn")
    lo, hi, per = F_DEC
    f1, f2, n = F_SHUNT
    write_atomic(run_dir / "shunt_params.ngs", f"*ng_script\nset n_lin = {n}\nset f_lo = {f1:g}\n"
                 f"set f_hi = {f2:g}\nset n_dec = {per}\nset f_dec_lo = {lo:g}\nset f_dec_hi = {hi:g}\n")
    write_atomic(run_dir / "shunt_ground.ngs", f"*ng_script\n{ground}\nalter @vn[acmag] = 0\n")
    rows = ngspice.execute(deck, expect=2, what=f"switch shunt at {corner}")
    y, inj, nyq = (_wrdata(run_dir / f"shunt_{x}.txt") for x in ("y", "inj", "nyq"))
    return Shunt(links, y["frequency"], y["g"] + 1j * y["b"], inj["frequency"],
                 inj["near_re"] + 1j * inj["near_im"], inj["far_re"] + 1j * inj["far_im"], nyq["g"],
                 rows[0]["ivbulk"], rows[0]["ivdd"])


def linear_equivalent(core_netlist: Path, y: complex, f: float, out_path: Path) -> Path:
    """The bare core with the switch cells' in-phase shunt y (S, all links, at f) as an ideal
    R to vdd and C to vss on each tank node: a check netlist, never a design view."""
    g, c = y.real, y.imag / (2 * math.pi * f)
    if not (g > 0 and c > 0):
        raise LoadedCoreError(f"in-phase shunt {y:.4g} S at {f:.4g} Hz: expected a lossy capacitive load")
    core = _read_subckt(core_netlist, "lc_core", CORE_PORTS)
    lines = [f"* lc_core with an ideal in-phase shunt ({g * 1e6:.2f} uS, {c * 1e15:.3f} fF per node, from the "
             f"switch cells' .ac at {f / 1e9:.3f} GHz); written by orrery/loaded_core.py",
             f".subckt lc_core {' '.join(CORE_PORTS)}", *core.body]
    for side in ("p", "n"):
        lines += [f"RSH{side.upper()} out{side} vdd {1 / g:.9g}", f"CSH{side.upper()} out{side} vss {c:.9g}"]
    return write_atomic(Path(out_path), "\n".join(lines + [".ends", ""]))


def core_tran(run_dir: Path, dut: Path, corner: str) -> dict:
    """f0, differential amplitude and vdd power from benches/core_tran.spice."""
    (r,) = ngspice.run(Path(run_dir), "core_tran.spice", Path(dut), kit.corner(corner), expect=1)
    if r["f0"] != r["f0"]:
        raise LoadedCoreError(f"{dut}: no oscillation at {corner} (core_tran in {run_dir})")
    return {"f0": r["f0"], "amp": r["amp"], "power": r["power"]}


# --- gates ----------------------------------------------------------------------------
LOAD_TOL = 0.10       # the loaded core's amplitude drop and frequency shift against those of its
                      # linear equivalent (the .ac's in-phase shunt as ideal R and C), relative
DF_FORMULA_TOL = 0.10  # df/f against -links Ccm/(2 C_se (1 + dlnL/dlnf / 2)), relative
NYQUIST_F = (1e9, 2e10, 4e10)   # Hz, where device_noise's switch reading must be 4kT Re Y
NYQUIST_TOL = 0.05    # relative (PSP's induced gate noise departs from Nyquist above about 50 GHz)
PEN_TOL_DB = 0.15     # the tank's 1/f^2 penalty without the channels beyond [lo, hi] of the prediction
                      # (tt/ss/ff measure +0.15/+0.30/+0.14 dB in [+0.05, +0.23]/[+0.15, +0.34]/[+0.06, +0.24])


def loading_failures(meas: dict, lin: dict, formula: dict | None = None) -> list[str]:
    """meas, lin: {'amp_drop': 1 - A/A_bare, 'df_f': f/f_bare - 1} of the loaded core and of its
    linear equivalent; formula: {'df_f': the hand prediction}. Empty: the loading is the shunt."""
    out = []
    for key, what in (("amp_drop", "amplitude drop"), ("df_f", "frequency shift")):
        r = meas[key] / lin[key] if lin[key] else float("nan")
        if not abs(r - 1) <= LOAD_TOL:
            out.append(f"{what} {meas[key] * 100:+.2f} % against the linear equivalent's {lin[key] * 100:+.2f} % "
                       f"({r:.3f}x, limit 1 +- {LOAD_TOL:g}): the switch cells load the core as more than "
                       "their in-phase shunt")
    if formula is not None:
        r = meas["df_f"] / formula["df_f"] if formula["df_f"] else float("nan")
        if not abs(r - 1) <= DF_FORMULA_TOL:
            out.append(f"frequency shift {meas['df_f'] * 100:+.2f} % against -links Ccm/(2 C_se (1 + dlnL/dlnf / 2)) = "
                       f"{formula['df_f'] * 100:+.2f} % ({r:.3f}x, limit 1 +- {DF_FORMULA_TOL:g})")
    return out


def nyquist_failures(ratio: dict) -> list[str]:
    """ratio: {f: the switch devices' noise read at outp / 4kT Re Y of the switch cells there}."""
    return [f"{f / 1e9:g} GHz: device_noise reads {r:.3f}x the switch cells' 4kT Re Y at outp "
            f"(limit 1 +- {NYQUIST_TOL:g}): a device lost, doubled or misread"
            for f, r in ratio.items() if not abs(r - 1) <= NYQUIST_TOL]


def penalty_failures(d_white: float, lo: float, hi: float) -> list[str]:
    """The loaded core's 1/f^2 penalty at 1 MHz of the tank's sources without the switch
    channels (carrier_part, dB) against [lo, hi] from the loading's prediction (bounds())."""
    if lo - PEN_TOL_DB <= d_white <= hi + PEN_TOL_DB:
        return []
    return [f"1/f^2 penalty of the tank's sources without the switch channels {d_white:+.2f} dB outside "
            f"the loading's prediction [{lo:+.2f}, {hi:+.2f}] dB +- {PEN_TOL_DB:g}"]


def coverage_failures(dn, dut: Path) -> list[str]:
    """Devices of `dut` with a noise treatment but no source in dn (a device silently dropped)."""
    from .device_noise import treatments
    have = {s.device for s in dn.sources}
    return [f"{inst} ({t.why}): no noise source" for inst, t in treatments(dut).items()
            if t.kind != "noiseless" and inst not in have]


def bounds(amp_ratio: float, f_ratio: float, g_rt: float) -> tuple[float, float]:
    """(lo, hi) of the 1/f^2 penalty (dB) a shunt load predicts: the carrier's charge swing
    q = C A falls by the amplitude ratio and rises with the tank C (C'/C = (f/f')^2), so
    S_phi ~ 1/q^2 grows by lo = -20 log10(amp_ratio) + 40 log10(f_ratio); the shunt's own
    Nyquist noise 4kT G adds at most G RT of the core's noise (which is at least the tank's
    4kT/RT): hi = lo + 10 log10(1 + G RT)."""
    lo = -20 * math.log10(amp_ratio) + 40 * math.log10(f_ratio)
    return lo, lo + 10 * math.log10(1 + g_rt)


# --- the measurement ----------------------------------------------------------------
def switch_device(inst: str) -> bool:
    """A device build() flattened in from a switch cell (XS<k>_...)."""
    return re.fullmatch(r"XS\d+_\w+", inst) is not None


def is_channel(src) -> bool:
    """A switch hv pmos' channel noise (device_noise's 'channel' part): antisymmetric in the quad."""
    return switch_device(src.device) and src.name.split()[1:2] == ["channel"]


def _log_at(x: np.ndarray, y: np.ndarray, at: float) -> float:
    return float(np.interp(math.log10(at), np.log10(x), y))


def pn_figures(pn, f0: float, power: float) -> dict:
    L1 = pn.at(1e6)
    return {"L_100k": pn.at(1e5), "L_1M": L1, "L_10M": pn.at(1e7),
            "L_white_1M": _log_at(pn.offsets, pn.L_white, 1e6), "L_flicker_1M": _log_at(pn.offsets, pn.L_flicker, 1e6),
            "fom": ltv.fom(L1, f0, power), "corner_1f3_hz": pn.corner_1f3}


def _scaled(s, k: float):
    return dataclasses.replace(s, white=lambda f, s=s: k * s.white(f),
                               flicker=None if s.flicker is None else (lambda f, s=s: k * s.flicker(f)))


def variants(core) -> dict:
    """The loaded core's L(df): every source ('all'); without the switch channels
    ('no_channels': what the quad's collective phase sees, module docstring); that with the
    other switch noise doubled ('quad_bound'): in the ring a switch's non-channel current enters
    both its cores, coherently, where the E-copy core reads one end only; over a mirrored cell
    |a_i + a_j|^2 <= 2 (|a_i|^2 + |a_j|^2), so the quad sees at most twice what is read here;
    and 'no_channels' without the bias nodes' sources ('carrier', carrier_part())."""
    srcs = phase_noise.sources(core.isf, core.noise)
    f0 = core.isf.pilot.f0
    keep = [s for s in srcs if not is_channel(s)]
    return {"all": core.pn, "no_channels": ltv.combine(keep, f0, phase_noise.HARMONICS),
            "quad_bound": ltv.combine([_scaled(s, 2.0) if switch_device(s.device) else s for s in keep],
                                      f0, phase_noise.HARMONICS),
            "carrier": carrier_part(core, keep)}


def carrier_part(core, srcs=None):
    """L(df) of the sources that enter the tank (outp, outn), not the bias nodes alone: the
    part a shunt load changes through the carrier (its charge swing). The tail and mirror's
    noise (into tail, iref only) reaches the phase through pushing, which the loading moves
    by another mechanism (the ISF's mean on those nodes), not predicted by bounds()."""
    srcs = phase_noise.sources(core.isf, core.noise) if srcs is None else srcs
    bias = {s.name for s in core.noise.sources if set(s.weights) <= BIAS_NODES}
    return ltv.combine([s for s in srcs if s.name not in bias], core.isf.pilot.f0, phase_noise.HARMONICS)


def switch_shares(pn, devs: dict) -> dict:
    """Shares of S_phi at 1 MHz: the switch devices grouped by kind and part, and per cell
    device (both links summed: MP1 is XS1_MP1 + XS2_MP1)."""
    tot = sum(pn.by_source.values())
    groups: dict = {}
    cell: dict = {}
    for name, v in pn.by_source.items():
        inst = name.split()[0]
        if not switch_device(inst):
            continue
        model = devs[inst]["model"]
        part = name.split()[1] if model == kit.PMOS_HV else ""
        key = f"{model} {part}".strip()
        groups[key] = groups.get(key, 0.0) + v / tot
        short = inst.split("_", 1)[1]
        cell[short] = cell.get(short, 0.0) + v / tot
    return {"by_kind": groups, "by_cell_device": cell, "switch_total": sum(groups.values())}


def _into(src, node: str, f: float, point: int) -> float:
    w = src.weights.get(node, 0.0)
    w = w(f) if callable(w) else np.full(len(src.S), w)
    return float(w[point] ** 2 * src.at(f)[point])


def nyquist_ratio(dn, sh: Shunt, corner: str, point: int = 0, freqs=NYQUIST_F) -> dict:
    """{f: (the switch devices' noise device_noise reads at outp, at one frozen point) /
    4kT Re Y of the switch cells at outp with the far ends and outn at AC ground}. The switch
    is AC-coupled (cmim), so its bias does not depend on the frozen tank voltages."""
    kT4 = 4 * K_B * (kit.corner(corner).temp + 273.15)
    out = {}
    for f in freqs:
        s = sum(_into(x, "outp", f, point) for x in dn.sources if switch_device(x.device))
        out[f] = s / (kT4 * _log_at(sh.f_dec, sh.g_nyquist, f))
    return out


def vsd_pairs(dn, devs: dict, f: float, point: int = 0) -> dict:
    """{instance: the other side's weight (C/S_own) at f} of the link-1 devices on the divider
    node s1_vsd: a device that injects into vsd alone reaches outp and outn in phase (+1 at a
    balanced point); one between vsd and its own side's node sends a small share the other way."""
    on = {n.upper() for n, d in devs.items() if n.upper().startswith("XS1_") and "s1_vsd" in d["nets"]}
    out = {}
    for s in dn.sources:
        other = [w for w in s.weights.values() if callable(w)]
        if s.device in on and other:
            out[s.device] = float(other[0](f)[point])
    return out


@dataclass
class Loaded:
    corner: str
    figures: dict             # everything reported (JSON)
    bare: object              # phase_noise.CorePn
    loaded: object
    variants: dict            # {name: ltv.PhaseNoise} of the loaded core
    shunt: Shunt
    tran: dict                # {'bare'|'loaded'|'linear': core_tran figures}


def measure_corner(root: Path, corner: str, core_nl: Path, switch_nl: Path, loaded_nl: Path,
                   phases: int = phase_noise.PHASES_CI, links: int = LINKS, well_lines=None) -> Loaded:
    """Bare and loaded core at one corner: LTV phase noise, the loading against its in-phase
    shunt, the switch noise against its Nyquist level. The two LTV runs go side by side with
    the short benches (each begins and ends with a single ngspice run: pilot, noise)."""
    root = Path(root)
    c = kit.corner(corner)
    with ThreadPoolExecutor(max_workers=2) as pn_pool, ThreadPoolExecutor(max_workers=2) as pool:
        f_bare = pn_pool.submit(phase_noise.measure_core, root / "bare", core_nl, corner, phases)
        f_loaded = pn_pool.submit(phase_noise.measure_core, root / "loaded", loaded_nl, corner, phases)
        fsh = pool.submit(shunt, root / "shunt", switch_nl, corner, links, well_lines)
        ftk = pool.submit(tank.tank, root / "tank", c, tank.core_sizes(core_nl))
        fb = pool.submit(core_tran, root / "tran_bare", core_nl, corner)
        sh, tk, tb = fsh.result(), ftk.result(), fb.result()
        tk = next(t for t in tk if t["vtune_V"] == kit.VDD)
        y = sh.at(tb["f0"])
        lin_nl = linear_equivalent(core_nl, y, tb["f0"], root / "lc_core_linear.spice")
        fl, fq = (pool.submit(core_tran, root / f"tran_{k}", nl, corner)
                  for k, nl in (("loaded", loaded_nl), ("linear", lin_nl)))
        tran = {"bare": tb, "loaded": fl.result(), "linear": fq.result()}
        bare, loaded = f_bare.result(), f_loaded.result()
    var = variants(loaded)
    # item 4: the loading against the in-phase shunt (a tank of the core's RT, and the linear equivalent)
    w0 = 2 * math.pi * tb["f0"]
    rt = tk["Q_phase"] * w0 * tk["L_d_H"] / 2
    c_se = 1 / (w0 ** 2 * tk["L_d_H"] / 2)
    g, ccm = y.real, y.imag / w0
    # the coil's L rises with f towards its self-resonance (the EM-fitted model): the tank's
    # susceptance slope is 2 C_se (1 + (1/2) dlnL/dlnf), and an added C moves f by that much less
    c = netlist.subckt_devices(core_nl)["XL1"]
    coil = Inductor2(*(netlist.spice_value(c[k]) for k in ("w", "s", "d")), int(c["nr_r"]),
                     kit.corner(corner).tm2_rsq)
    dlnl = math.log(coil.inductance(1.01 * tb["f0"]) / coil.inductance(0.99 * tb["f0"])) / math.log(1.01 / 0.99)
    formula = {"amp_ratio": 1 / (1 + g * rt), "df_f": -ccm / (2 * c_se) / (1 + dlnl / 2), "dlnL_dlnf": dlnl}
    rel = {k: {"amp_drop": 1 - tran[k]["amp"] / tb["amp"], "df_f": tran[k]["f0"] / tb["f0"] - 1}
           for k in ("loaded", "linear")}
    lo, hi = bounds(tran["linear"]["amp"] / tb["amp"], tran["linear"]["f0"] / tb["f0"], g * rt)
    pb, pl = bare.isf.pilot, loaded.isf.pilot
    fb_ = pn_figures(bare.pn, pb.f0, pb.power)
    fb_carrier = pn_figures(carrier_part(bare), pb.f0, pb.power)
    fl_ = {k: pn_figures(v, pl.f0, pl.power) for k, v in var.items()}
    devs = netlist.subckt_devices(loaded_nl)
    i_f0, i_1m = (int(np.argmin(np.abs(sh.f_dec - f))) for f in (pl.f0, 1e6))
    ratio = sh.far / sh.near  # a current across the channel: out of the far end per unit into the near
    figures = {
        "corner": corner, "links": links, "phases": phases,
        "bare": {"f0_ghz": pb.f0 / 1e9, "amp_v": pb.amp, "power_mw": pb.power * 1e3, **fb_,
                 "isf_iref_mean": float(bare.isf.gamma["iref"].mean())},
        "loaded": {"f0_ghz": pl.f0 / 1e9, "amp_v": pl.amp, "power_mw": pl.power * 1e3, **fl_["all"],
                   "isf_iref_mean": float(loaded.isf.gamma["iref"].mean()),
                   "no_channels": fl_["no_channels"], "quad_bound": fl_["quad_bound"],
                   "shares_1mhz": switch_shares(var["all"], devs),
                   "shares_1mhz_no_channels": switch_shares(var["no_channels"], devs)},
        "penalty_db": {k: fl_[v][m] - fb_[m] for k, v, m in (
            ("L_1M", "all", "L_1M"), ("L_1M_no_channels", "no_channels", "L_1M"),
            ("fom", "all", "fom"), ("fom_no_channels", "no_channels", "fom"),
            ("white_1M", "all", "L_white_1M"), ("white_1M_no_channels", "no_channels", "L_white_1M"),
            ("flicker_1M", "all", "L_flicker_1M"), ("L_1M_quad_bound", "quad_bound", "L_1M"),
            ("L_10M", "all", "L_10M"), ("L_10M_no_channels", "no_channels", "L_10M"))}
        | {"carrier_white_1M_no_channels": fl_["carrier"]["L_white_1M"] - fb_carrier["L_white_1M"]},
        "penalty_white_bounds_db": [lo, hi],
        "shunt": {"f_ghz": tb["f0"] / 1e9, "G_per_switch_uS": g / links * 1e6,
                  "C_per_switch_fF": ccm / links * 1e15, "RT_ohm": rt, "C_se_fF": c_se * 1e15,
                  "G_RT": g * rt, "i_vbulk_uA": sh.i_vbulk * 1e6, "p_vbulk_uw": kit.VBULK * sh.i_vbulk * 1e6,
                  "i_into_vdd_uA": -sh.i_vdd * 1e6,
                  "far_over_near_f0": [float(ratio[i_f0].real), float(ratio[i_f0].imag)],
                  "far_over_near_1mhz": [float(ratio[i_1m].real), float(ratio[i_1m].imag)]},
        "tran": tran, "relative": rel, "formula": formula,
        "amp_exponent": math.log(tran["linear"]["amp"] / tb["amp"]) / math.log(formula["amp_ratio"]),
        "nyquist_ratio": {f"{f / 1e9:g}GHz": r for f, r in nyquist_ratio(loaded.noise, sh, corner).items()},
        "vsd_pairs_f0": vsd_pairs(loaded.noise, devs, pl.f0),
        "cpu_s": {"bare": bare.cpu_s, "loaded": loaded.cpu_s},
    }
    figures["failures"] = (loading_failures(rel["loaded"], rel["linear"], formula)
                           + nyquist_failures(nyquist_ratio(loaded.noise, sh, corner))
                           + penalty_failures(figures["penalty_db"]["carrier_white_1M_no_channels"], lo, hi)
                           + coverage_failures(loaded.noise, loaded_nl))
    return Loaded(corner, figures, bare, loaded, var, sh, tran)


def measure(out: Path, corners=tuple(kit.CORNERS), phases: int = phase_noise.PHASES_CI, links: int = LINKS,
            well_lines=None) -> dict:
    """Every corner, one after another; writes out/loaded_core.json; returns {corner: figures}."""
    out = Path(out)
    core_nl, loaded_nl = netlists(out / "netlist", links, well_lines)
    switch_nl = core_nl.with_name("coupling_switch.spice")
    res = {c: measure_corner(out / c, c, core_nl, switch_nl, loaded_nl, phases, links, well_lines).figures
           for c in corners}
    summary = {"well_lines": [ln for ln in loaded_nl.read_text().splitlines() if kit.WELL_DIODE in ln],
               "corners": res}
    write_atomic(out / "loaded_core.json", json.dumps(summary, indent=1, default=float))
    return res


def _line(c: str, f: dict) -> str:
    b, l, n, p = f["bare"], f["loaded"], f["loaded"]["no_channels"], f["penalty_db"]
    sh = f["loaded"]["shares_1mhz"]
    return (f"{c}: bare f0 {b['f0_ghz']:.3f} GHz A {b['amp_v']:.3f} V P {b['power_mw']:.3f} mW "
            f"L {b['L_100k']:.1f}/{b['L_1M']:.2f}/{b['L_10M']:.1f} FoM {b['fom']:.2f}\n"
            f"    loaded f0 {l['f0_ghz']:.3f} GHz A {l['amp_v']:.3f} V P {l['power_mw']:.3f} mW "
            f"L {l['L_100k']:.1f}/{l['L_1M']:.2f}/{l['L_10M']:.1f} FoM {l['fom']:.2f}; "
            f"no channels L {n['L_100k']:.1f}/{n['L_1M']:.2f}/{n['L_10M']:.1f} FoM {n['fom']:.2f}\n"
            f"    penalty at 1 MHz {p['L_1M']:+.2f} dB (no channels {p['L_1M_no_channels']:+.2f}; FoM "
            f"{p['fom']:+.2f} / {p['fom_no_channels']:+.2f}); 1/f^2 part {p['white_1M']:+.2f} / "
            f"{p['white_1M_no_channels']:+.2f} dB, the tank's sources {p['carrier_white_1M_no_channels']:+.2f} "
            f"(predicted {f['penalty_white_bounds_db'][0]:+.2f} .. {f['penalty_white_bounds_db'][1]:+.2f}); "
            f"1/f^3 part {p['flicker_1M']:+.2f} dB; switch share {sh['switch_total'] * 100:.1f} %\n"
            f"    shunt {f['shunt']['G_per_switch_uS']:.1f} uS {f['shunt']['C_per_switch_fF']:.2f} fF per switch; "
            f"amplitude drop {f['relative']['loaded']['amp_drop'] * 100:.2f} % (linear equivalent "
            f"{f['relative']['linear']['amp_drop'] * 100:.2f} %, 1/(1+G RT) {(1 - f['formula']['amp_ratio']) * 100:.2f} %), "
            f"df/f {f['relative']['loaded']['df_f'] * 100:+.2f} % (linear {f['relative']['linear']['df_f'] * 100:+.2f} %, "
            f"formula {f['formula']['df_f'] * 100:+.2f} %)"
            + "".join(f"\n    FAIL {x}" for x in f["failures"]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=kit.BUILD / "loaded_core", help="run folder")
    ap.add_argument("--corners", nargs="+", default=list(kit.CORNERS), help="corners (tt ss ff)")
    ap.add_argument("--phases", type=int, default=phase_noise.PHASES_CI, help="kick phases per node")
    ap.add_argument("--links", type=int, default=LINKS, help="switch cells on the core")
    args = ap.parse_args(argv)
    bad = [c for c in args.corners if c not in kit.CORNERS]
    if bad or args.phases < 8:
        print(f"[orrery] --corners {bad} unknown (expected {list(kit.CORNERS)}) or --phases {args.phases} < 8",
              file=sys.stderr)
        return 2
    try:
        res = measure(args.out, tuple(args.corners), args.phases, args.links)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"[orrery] loaded core FAILED: {e}", file=sys.stderr)
        return 1
    for c, f in res.items():
        print(_line(c, f))
    print(f"written: {Path(args.out) / 'loaded_core.json'}")
    return 1 if any(f["failures"] for f in res.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
