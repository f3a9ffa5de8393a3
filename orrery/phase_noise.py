"""The core's phase noise without PSS: ISF by impulse injection (orrery/isf.py), device
noise at frozen bias (orrery/device_noise.py), combined by the LTV method (orrery/ltv.py).

    python -m orrery.phase_noise [--phases 32] [--flow build/main] [--out build/pn]

(`make pn`) measures the extracted core at each corner with `phases` kick phases, checks
the flow's 16-phase short form (what CI runs; build/main/results.json) against it, runs
the noise-transient cross-check at tt and writes reports/phase_noise.md with its plots.
Needs build/main (`make core`).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import device_noise, isf, kit, ltv, measure, netlist, noise_tran, write_atomic
from .tank import K_B

PHASES_CI = 16         # kick phases per node in CI; `make pn` compares them with PHASES_FULL
PHASES_FULL = 32
FROZEN_POINTS = 64     # frozen-bias points per cycle (cheap: 64 take about 2 s of CPU)
FLOW_KEYS = ("pn_100k", "pn_1mhz", "pn_10m", "fom_1mhz", "corner_1f3_hz")  # into results.json
HARMONICS = 8          # n f0 terms of the LTV sum (8 f0 = 155 GHz, inside the 200 GHz .noise grid):
                       # tt, 32 phases: L(1 MHz) moves 0.07 dB from 2 to 4 terms, 0.001 dB from 8 to 12


@dataclass
class CorePn:
    corner: str
    isf: isf.Isf
    noise: device_noise.DeviceNoise
    pn: ltv.PhaseNoise

    @property
    def cpu_s(self) -> float:
        return self.isf.cpu_s + self.noise.cpu_s

    def figures(self) -> dict:
        p = self.isf.pilot
        L1 = self.pn.at(1e6)
        return {"f0_ghz": p.f0 / 1e9, "power_mw": p.power * 1e3, "q_max_fc": p.q_max * 1e15,
                "pn_100k": self.pn.at(1e5), "pn_1mhz": L1, "pn_10m": self.pn.at(1e7),
                "fom_1mhz": ltv.fom(L1, p.f0, p.power), "corner_1f3_hz": self.pn.corner_1f3,
                "shares_1mhz": self.pn.by_device, "cpu_s": self.cpu_s,
                "isf_linearity": self.isf.linearity, "phases": len(self.isf.phases)}


def sources(core_isf: isf.Isf, dn: device_noise.DeviceNoise) -> list[ltv.Source]:
    """The LTV sources: each device noise current with its node combination's ISF."""
    k = len(dn.phases)
    gam = {n: ltv.periodic_resample(core_isf.per_coulomb(n), k) for s in dn.sources for n in s.weights}
    out = []
    for s in dn.sources:
        if any(callable(w) for w in s.weights.values()):
            def g(f, s=s):
                return sum((w(f) if callable(w) else w) * gam[n] for n, w in s.weights.items())
        else:
            g = sum(w * gam[n] for n, w in s.weights.items())
        out.append(ltv.Source(s.name, s.device, g,
                              white=lambda f, s=s: s.at(f, "white"),
                              flicker=lambda f, s=s: s.at(f, "flicker")))
    return out


def measure_core(run_root: Path, dut: Path, corner: str, phases: int = PHASES_CI,
                 linearity: bool = False) -> CorePn:
    run_root = Path(run_root)
    ci = isf.measure(run_root / "isf", dut, corner, phases, linearity=linearity, points=FROZEN_POINTS)
    dn = device_noise.measure(run_root / "noise", dut, corner, ci.pilot)
    return CorePn(corner, ci, dn, ltv.combine(sources(ci, dn), ci.pilot.f0, HARMONICS))


# --- the cross-check: a noise-driven transient with the same (stationary) sources ----------
TRAN_SEED = 11
TRAN_SCALES = (1.0, 10.0)      # the 10x run shows numerical noise does not set the result
TRAN_TOL_DB = 1.0              # LTV against the transient, same sources, at 1 MHz
SCALE_TOL_DB = 0.5             # 10x the PSD moves L by 10 dB within this
# the wires-only run (a view with wire resistors): their PSD x WIRE_SCALE, so that they alone
# make about the phase noise all sources make at 1x (in the r01 RC view they are 6 % of S_phi),
# well above the transient's numerical noise, which the 10x run bounds at that level
WIRE_SCALE = 10.0


def cross_failures(x: dict) -> list[str]:
    """What the cross-check finds wrong (empty: the LTV result stands). The 10x term is judged
    whenever x["scales"] (TRAN_SCALES when absent) holds the 10x run: a missing result fails."""
    out = []
    if not abs(x["error_db"]) <= TRAN_TOL_DB:
        out.append(f"LTV {x['L_ltv']:.2f} against the noise transient {x['L_tran']:.2f} dBc/Hz: "
                   f"{x['error_db']:+.2f} dB, beyond {TRAN_TOL_DB:g} dB")
    if "wires_error_db" in x and not abs(x["wires_error_db"]) <= TRAN_TOL_DB:
        out.append(f"wire resistors alone: LTV {x['L_ltv_wires']:.2f} against the noise transient "
                   f"{x['L_tran_wires']:.2f} dBc/Hz: {x['wires_error_db']:+.2f} dB, beyond {TRAN_TOL_DB:g} dB")
    if TRAN_SCALES[1] in x.get("scales", TRAN_SCALES) and not abs(x.get("scale_db", math.nan) - 10) <= SCALE_TOL_DB:
        out.append(f"10x the noise moved L(1 MHz) by {x.get('scale_db', math.nan):+.2f} dB, not 10 +- {SCALE_TOL_DB:g}: "
                   "numerical noise or non-linearity")
    return out


def tran_name(name: str) -> str:
    """A device noise source's name as a transient source (lower case, _): 'XM1 channel' -> 'xm1_channel'."""
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def transient_sources(dn: device_noise.DeviceNoise, f0: float) -> list[noise_tran.Source]:
    """Each two-terminal device noise current as a white source at its cycle-averaged PSD at f0.

    The varactor's first current (into both tank nodes, in a ratio that moves along the cycle
    and with frequency) has no two-terminal form; it stays out of the transient and out of
    the LTV it is compared with.
    """
    out = []
    for s in dn.sources:
        w = s.weights
        if any(callable(v) for v in w.values()):
            continue
        if sorted(w.values()) == [1] and len(w) == 1:
            a, b = "0", next(iter(w))
        elif sorted(w.values()) == [-1, 1]:
            a, b = (next(n for n, v in w.items() if v == k) for k in (-1, 1))
        else:
            continue
        out.append(noise_tran.Source(tran_name(s.name), a, b, float(s.at(f0).mean())))
    return out


@dataclass(frozen=True)
class WireSource(noise_tran.Source):
    """A wire resistor's thermal noise (4kT/R), played across the resistor itself, on the RC
    view's sub-nodes (noise_tran.Source takes only the core's bare nets, where the frozen-bias
    reading puts its currents: here the transient finds its own way from the wire to the tank)."""

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", str(self.name)):
            raise ValueError(f"WireSource name {self.name!r}: expected lower-case letters, digits, _")
        for node in (self.a, self.b):
            if not re.fullmatch(r"[a-z0-9_]+(\.[a-z0-9_]+)?", str(node)):
                raise ValueError(f"WireSource {self.name}: node {node!r} is no node of an extracted view")
        if self.a == self.b:
            raise ValueError(f"WireSource {self.name}: a and b are the same node {self.a!r}")
        if not (math.isfinite(self.psd) and self.psd >= 0):
            raise ValueError(f"WireSource {self.name}: psd {self.psd!r} A^2/Hz: expected a finite number >= 0")


def wire_transient_sources(dut: Path, corner: str) -> list[WireSource]:
    """Every wire resistor of the view (device_noise's 'wire' treatment) as its own 4kT/R."""
    kT4 = 4 * K_B * (kit.corner(corner).temp + 273.15)
    treat = device_noise.treatments(dut)
    return [WireSource(f"w_{inst.lower()}", *(n.lower() for n in d["nets"]), kT4 / netlist.spice_value(d["model"]))
            for inst, d in netlist.subckt_devices(dut).items() if treat[inst.upper()].kind == "wire"]


def wire_ltv_sources(core: CorePn) -> list[ltv.Source]:
    """The LTV sources of the wire groups (the pin model of each net's wiring), white, as the transient
    plays 4kT/R (sinc^2 of its hold time); the wire resistors have no flicker noise."""
    out = []
    for s in sources(core.isf, core.noise):
        if s.device.startswith(device_noise.WIRE + " "):
            out.append(ltv.Source(s.name, s.device, s.gamma,
                                  white=lambda f, s=s: s.white(f) * noise_tran.played_psd(1.0, f)))
    return out


def ltv_stationary(core_isf: isf.Isf, srcs: list[noise_tran.Source], points: int = FROZEN_POINTS,
                   q_max_scale: float = 1.0, wires: list = ()) -> ltv.PhaseNoise:
    """The LTV result for stationary white sources played as the transient plays them; a
    WireSource among srcs is represented by `wires` (wire_ltv_sources), its group's reading.

    q_max_scale is for the planted fault only (a wrong normalisation must fail the check)."""
    out = list(wires)
    for s in srcs:
        if isinstance(s, WireSource):
            continue
        g = (ltv.periodic_resample(core_isf.per_coulomb(s.b), points)
             - ltv.periodic_resample(core_isf.per_coulomb(s.a), points)) / q_max_scale
        out.append(ltv.Source(s.name, s.name, g, white=lambda f, s=s: np.full(points, s.psd_at(f))))
    return ltv.combine(out, core_isf.pilot.f0, HARMONICS, offsets=[1e6])


def cross_check(run_root: Path, dut: Path, core: CorePn, cycles: int = noise_tran.CYCLES,
                seed: int = TRAN_SEED, scales: tuple[float, ...] = TRAN_SCALES) -> dict:
    """The noise transient at 1x and 10x the PSD (same seed) against the LTV for those sources;
    scales=(1.0,) leaves the 10x run out (CI's short form: `make pn` runs it).

    A view with wire resistors (an RC view): each resistor's 4kT/R is played across the resistor
    itself (WireSource), beside the devices' sources, and one more run plays the resistors alone
    at WIRE_SCALE: the wires are a few % of the total, below what the 1x comparison resolves, so
    their pin model (device_noise.wire_sources) is checked on its own."""
    if not (scales and scales[0] == TRAN_SCALES[0] and set(scales) <= set(TRAN_SCALES)):
        raise ValueError(f"scales={scales}: expected {TRAN_SCALES} or {TRAN_SCALES[:1]}")
    srcs = transient_sources(core.noise, core.isf.pilot.f0)
    wires = wire_transient_sources(dut, core.corner)
    runs_in = {f"x{sc:g}": (srcs + wires, sc) for sc in scales}
    if wires:
        runs_in["wires"] = (wires, WIRE_SCALE)
    with ThreadPoolExecutor(max_workers=len(runs_in)) as pool:
        futs = {k: pool.submit(noise_tran.simulate, Path(run_root) / (f"x{sc:g}" if k != "wires" else "wires"),
                               dut, core.corner, ss, cycles, seed, sc) for k, (ss, sc) in runs_in.items()}
        runs = {k: f.result() for k, f in futs.items()}
    wl = wire_ltv_sources(core) if wires else []
    L_ltv = ltv_stationary(core.isf, srcs, wires=wl).L[0]
    x1 = runs["x1"]
    out = {"corner": core.corner, "sources": [s.__dict__ for s in srcs], "cycles": cycles, "seed": seed,
           "scales": list(scales),
           "L_tran": x1.L_1mhz, "L_ltv": L_ltv, "error_db": x1.L_1mhz - L_ltv,
           "tilt": x1.tilt, "floor_frac": x1.floor_frac,
           "cpu_ltv_s": core.cpu_s, "cpu_tran_s": x1.cpu_s,
           "cpu_ratio": x1.cpu_s / core.cpu_s}
    if "x10" in runs:
        out |= {"L_tran_10x": runs["x10"].L_1mhz, "scale_db": runs["x10"].L_1mhz - x1.L_1mhz}
    if wires:
        L_w = ltv_stationary(core.isf, [], wires=wl).L[0] + 10 * math.log10(WIRE_SCALE)
        out |= {"wire_resistors": len(wires), "wire_psd_sum": sum(w.psd for w in wires), "wire_scale": WIRE_SCALE,
                "L_tran_wires": runs["wires"].L_1mhz, "L_ltv_wires": L_w,
                "wires_error_db": runs["wires"].L_1mhz - L_w, "wires_tilt": runs["wires"].tilt}
    return out


def measure_corners(run_root: Path, dut, corners=tuple(kit.CORNERS), phases: int = PHASES_CI,
                    linearity=("tt",)) -> dict:
    """{corner: CorePn} of one netlist, or of {corner: netlist} (each corner's own extraction);
    the corners run side by side (each ISF runs its own 2-3 ngspice runs)."""
    duts = measure.per_corner(dut, corners)
    with ThreadPoolExecutor(max_workers=max(1, min(len(corners), measure.jobs() // 2))) as pool:
        futs = {c: pool.submit(measure_core, Path(run_root) / c, duts[c], c, phases, c in linearity)
                for c in corners}
        return {c: f.result() for c, f in futs.items()}


# --- report -------------------------------------------------------------------------
REPORT = kit.REPO / "reports" / "phase_noise.md"
PNG_SPECTRUM = REPORT.with_name("pn_spectrum.png")
PNG_ISF = REPORT.with_name("pn_isf.png")
PNG_SHARES = REPORT.with_name("pn_shares.png")


def plot_spectrum(res: dict, png: Path) -> None:
    """L(df) per corner, 10 kHz .. 100 MHz, with its 1/f^2 and 1/f^3 parts (dashed, dotted)."""
    from .model_report import _plt, _save
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for k, (c, r) in enumerate(res.items()):
        pn, col = r.pn, f"C{k}"
        ax.semilogx(pn.offsets, pn.L, col, label=f"{c}: {pn.at(1e6):.1f} dBc/Hz at 1 MHz")
        ax.semilogx(pn.offsets, pn.L_white, col, ls="--", lw=0.8)
        ax.semilogx(pn.offsets, pn.L_flicker, col, ls=":", lw=0.8)
    ax.set(xlabel="offset (Hz)", ylabel="L (dBc/Hz)", title="lc_core (extracted): LTV phase noise",
           ylim=(-150, -50))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, title="dashed: white (1/f^2) part; dotted: flicker (1/f^3)", title_fontsize=7)
    fig.tight_layout()
    _save(fig, png)


def plot_isf(r: CorePn, png: Path) -> None:
    from .model_report import _plt, _save
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    x = np.degrees(r.isf.phases)
    for n, g in r.isf.gamma.items():
        ax.plot(x, g, "o-", ms=3, label=f"{n} (rms {np.sqrt(np.mean(g ** 2)):.3f}, mean {g.mean():+.3f})")
    ax.set(xlabel="kick phase after the rising zero crossing of v(outp)-v(outn) (deg)",
           ylabel="Gamma (q_max = %.0f fC)" % (r.isf.pilot.q_max * 1e15),
           title=f"ISF by {r.isf.q * 1e15:g} fC kicks, {r.corner}", xlim=(0, 360))
    ax.axhline(0, color="k", lw=0.5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    _save(fig, png)


def plot_shares(res: dict, png: Path) -> None:
    from .model_report import _plt, _save
    plt = _plt()
    devs = list(next(iter(res.values())).pn.by_device)
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    width = 0.8 / len(res)
    for k, (c, r) in enumerate(res.items()):
        ax.bar(np.arange(len(devs)) + k * width, [100 * r.pn.by_device[d] for d in devs], width, label=c)
    ax.set_xticks(np.arange(len(devs)) + 0.4 - width / 2, devs)
    ax.set(ylabel="share of S_phi at 1 MHz (%)", title="who makes the phase noise (LTV, 1 MHz)")
    ax.grid(True, axis="y", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    _save(fig, png)


class PnError(RuntimeError):
    pass


def _row(c: str, r: CorePn) -> str:
    f = r.figures()
    top = sorted(f["shares_1mhz"].items(), key=lambda kv: -kv[1])[:3]
    return (f"| {c} | {f['f0_ghz']:.3f} | {f['power_mw']:.2f} | {f['q_max_fc']:.0f} | {f['pn_100k']:.1f} | "
            f"{f['pn_1mhz']:.1f} | {f['pn_10m']:.1f} | {f['fom_1mhz']:.1f} | {f['corner_1f3_hz'] / 1e3:.0f} | "
            + ", ".join(f"{d} {v * 100:.0f} %" for d, v in top) + " |")


def write_report(full: dict, d16: dict, cross: dict, hand: dict | None, dut: Path) -> Path:
    """d16: {corner: L(1 MHz) of the flow's PHASES_CI run less the full run's} (dB)."""
    tt = full["tt"]
    plot_spectrum(full, PNG_SPECTRUM)
    plot_isf(tt, PNG_ISF)
    plot_shares(full, PNG_SHARES)
    table = "\n".join(_row(c, r) for c, r in full.items())
    lin = {c: max(r.isf.linearity.values()) for c, r in full.items()}
    g = tt.isf.gamma
    isf_lines = "\n".join(f"| {n} | {np.sqrt(np.mean(v ** 2)):.3f} | {v.mean():+.3f} | {np.abs(v).max():.3f} |"
                          for n, v in g.items())
    def weights(w):
        return ", ".join(f"{n}: {'Cholesky ratio (phase, f)' if callable(v) else f'{v:+g}'}" for n, v in w.items())

    total = sum(tt.pn.by_source.values())
    wire = [s for s in tt.noise.sources if s.device.startswith(device_noise.WIRE + " ")]
    srcs = "\n".join(f"| {s.name} | {weights(s.weights)} | {s.at(tt.isf.pilot.f0).mean():.3g} | "
                     f"{s.at(tt.isf.pilot.f0).min():.3g} .. {s.at(tt.isf.pilot.f0).max():.3g} | "
                     f"{s.flicker()[0].mean():.3g} | {tt.pn.by_source[s.name] / total * 100:.1f} |"
                     for s in tt.noise.sources if s not in wire)
    for dev in dict.fromkeys(s.device for s in wire):  # a net's wiring: one row, its voltages on the pins summed
        g = [s for s in wire if s.device == dev]
        srcs += (f"\n| {dev}: {len(g)} independent voltages on its pins | pin admittances (phase, f) | "
                 f"{sum(s.S[0, 0] for s in g):.3g} V^2/Hz | | 0 | {sum(tt.pn.by_source[s.name] for s in g) / total * 100:.1f} |")
    pushing = "\n".join(f"| {c} | {r.isf.gamma['iref'].mean():+.3f} | {r.isf.gamma['tail'].mean():+.3f} | "
                        f"{r.pn.corner_1f3 / 1e3:.0f} |" for c, r in full.items())
    core = ("XM1", "XM2", "XL1", "XL2", "XC1", "XC2", "XC3")
    tank_share = sum(v for k, v in tt.pn.by_device.items() if k in core)
    wires_rows = ""
    wires_text = ""
    if tt.noise.wire_check:
        wires_text = ("The wire resistors (Rw <net>: one source per independent voltage on the net's device pins, "
                      "orrery/device_noise.py wire_sources): the pin model's quasi-static part matches the held "
                      "nodes' .noise reads within " + ", ".join(f"{n} {v * 100:.1f} %" for n, v in tt.noise.wire_check.items())
                      + f" (limit {device_noise.PIN_TOL * 100:g} %).\n")
    if "wires_error_db" in cross:
        wires_rows = (f"| LTV, the {cross['wire_resistors']} wire resistors alone (the pin model of each net's wiring), "
                      f"PSD x {cross['wire_scale']:g} | {cross['L_ltv_wires']:.2f} |\n"
                      f"| noise transient, each resistor's 4kT/R x {cross['wire_scale']:g} across it, nothing else | "
                      f"{cross['L_tran_wires']:.2f} (error {cross['wires_error_db']:+.2f} dB, limit {TRAN_TOL_DB:g}) |\n")
    leeson = ""
    if hand:
        L_tank = tt.pn.at(1e6) + 10 * math.log10(tank_share)
        leeson = (f"\nThe hand analysis' Leeson estimate (tank Q, pair gamma, no tail or mirror noise) gives "
                  f"FoM {hand['fom_leeson_db']:.1f} dBc/Hz. The LTV result without the tail and mirror "
                  f"transistors (the tank and the pair: {tank_share * 100:.0f} % of S_phi at 1 MHz) is "
                  f"L(1 MHz) {L_tank:.1f} dBc/Hz, FoM {ltv.fom(L_tank, tt.isf.pilot.f0, tt.isf.pilot.power):.1f} "
                  f"dBc/Hz: within {abs(ltv.fom(L_tank, tt.isf.pilot.f0, tt.isf.pilot.power) - hand['fom_leeson_db']):.1f} dB "
                  "of Leeson.\n")
    text = f"""# lc_core phase noise (LTV method; regenerated by `make pn`)

The extracted core ({dut.name}) at vtune 1.2 V, VDD 1.2 V, without PSS: the impulse
sensitivity function by {tt.isf.q * 1e15:g} fC charge kicks in `.tran` ({len(tt.isf.phases)} phases per
node, `benches/pn/isf.spice`), each device's noise at {len(tt.noise.phases)} frozen-bias points of the
cycle (`.noise`, `benches/pn/freeze.spice`), combined by the LTV sum over {HARMONICS} harmonics
(`orrery/ltv.py`). FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW); P is the
supply power of the same run (reference current included).

| corner | f0 (GHz) | P (mW) | q_max (fC) | L(100 kHz) | L(1 MHz) | L(10 MHz) | FoM (dBc/Hz) | 1/f^3 corner (kHz) | largest shares at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|
{table}

![L(df)](pn_spectrum.png)

![shares](pn_shares.png)

## The ISF ({tt.corner})

![ISF](pn_isf.png)

| node | Gamma rms | Gamma mean | max abs |
|---|---|---|---|
{isf_lines}

A kick into the mirror node (iref) shifts the phase by nearly the same amount at every phase
(a large mean): it moves the tail current for about {isf.AFTER['iref']} cycles (the mirror's time
constant is about 4 to 5 cycles), and the tail current pushes the frequency. Its kicks are
read {isf.AFTER['iref']} cycles later; the others {isf.AFTER_DEFAULT}.
Linearity (dphi(2q) against 2 dphi(q), worst node, as a fraction of the largest shift):
{", ".join(f"{c} {v * 100:.1f} %" for c, v in lin.items())} (limit {isf.LINEARITY_TOL * 100:g} %).
{PHASES_CI} phases (what CI runs) against {len(tt.isf.phases)}: L(1 MHz) differs by
{", ".join(f"{c} {v:+.2f} dB" for c, v in d16.items())} (limit 0.5 dB).

## Device noise ({tt.corner}, at f0, over the cycle)

| source | nodes (weights) | mean PSD at f0 (A^2/Hz) | min .. max | flicker at 1 Hz (A^2/Hz*Hz) | share at 1 MHz (%) |
|---|---|---|---|---|---|
{srcs}

How each device is treated: see `orrery/device_noise.py` (MOS channel and gate noise read at
the drain and the gate, quasi-static over the cycle; the coils' resistors and the cmim's
series resistor from `.noise`; the varactor as 4kT Re(Y) of a held copy, its two correlated
currents into outp and outn split by Cholesky at each frequency).
The readout is checked in CI against 4kT Re(Y) of the coil model computed from its element
values, and the varactor's against the conductance tank_parts.spice measures on its own
copy (tests/test_phase_noise.py).
{wires_text}
The 1/f^3 region is the tail and mirror's flicker noise, turned into phase noise through the
mean of the tail and mirror nodes' ISFs (the tail current pushes the frequency). That mean
moves with the corner, and the 1/f^3 corner with it:

| corner | Gamma_iref mean | Gamma_tail mean | 1/f^3 corner (kHz) |
|---|---|---|---|
{pushing}
{leeson}
## Cross-check: a noise-driven transient ({cross['corner']})

{len(cross['sources'])} stationary white current sources, each at its device's cycle-averaged PSD
at f0, between its nodes (the varactor's first Cholesky current, into both tank nodes in a
ratio that moves along the cycle, has no two-terminal form and is left out of both sides), played as ngspice `trrandom` sources (held Gaussian, seed
{cross['seed']}, bit-identical reruns) for {cross['cycles']} cycles; L(1 MHz) from the rising
zero crossings (orrery/noise_tran.py).

| | L(1 MHz) (dBc/Hz) |
|---|---|
| LTV, the same sources | {cross['L_ltv']:.2f} |
| noise transient | {cross['L_tran']:.2f} (error {cross['error_db']:+.2f} dB, limit {TRAN_TOL_DB:g}) |
| noise transient, 10x the PSD | {cross['L_tran_10x']:.2f} (moved {cross['scale_db']:+.2f} dB; 10 +- {SCALE_TOL_DB:g}) |
{wires_rows}
CPU: the LTV result at {tt.corner} took {cross['cpu_ltv_s']:.0f} s (the pilot, reference and kicked runs and the
frozen-bias noise; the linearity check's 2q run not counted) against {cross['cpu_tran_s']:.0f} s for one noise
transient of {cross['cycles']} cycles: {cross['cpu_ratio']:.1f}x (goal 20x). The mirror node's kicks take
{isf.KICK_SPACING['iref']} cycles each (it settles in {isf.AFTER['iref']}) against the {isf.SPACING_DEFAULT} the other nodes need: 60 % of
every kicked run's cycles.
"""
    return write_atomic(REPORT, text)


def run(root: Path = kit.BUILD / "pn", flow_dir: Path = kit.BUILD / "main", phases: int = PHASES_FULL,
        corners=tuple(kit.CORNERS)) -> dict:
    from .flow import extracted  # each corner's RC view, at its paired RC corner

    res = Path(flow_dir) / "results.json"
    duts = {c: extracted(flow_dir, c) for c in corners}
    if not (res.is_file() and all(d.is_file() for d in duts.values())):
        raise PnError(f"{flow_dir}: no extracted netlists or results.json; run `make core` first")
    flow = json.loads(res.read_text())["meas"]["extracted"]
    corners = tuple(c for c in corners if not flow[c].get("dead"))  # a dead core has no phase noise
    if "tt" not in corners:
        raise PnError(f"{flow_dir}: the extracted core does not oscillate at tt; nothing to cross-check")
    dut = duts["tt"]
    full = measure_corners(Path(root) / "full", duts, corners, phases, linearity=corners)
    # the flow measured the same netlists with CI's short form (PHASES_CI): compare, not rerun
    d16 = {c: flow[c]["pn_1mhz"] - full[c].pn.at(1e6) for c in corners}
    for c, d in d16.items():
        if abs(d) > 0.5:
            raise PnError(f"{c}: {PHASES_CI} phases read L(1 MHz) {d:+.2f} dB off {phases}: CI's short form is too short")
    cross = cross_check(Path(root) / "tran", dut, full["tt"])
    bad = cross_failures(cross)
    if bad:  # no report: a failed cross-check leaves nothing that reads as a result
        raise PnError("the noise-transient cross-check fails: " + "; ".join(bad))
    hand_json = Path(flow_dir) / "hand" / "hand.json"
    hand = json.loads(hand_json.read_text()) if hand_json.is_file() else None
    write_report(full, d16, cross, hand, dut)
    summary = {c: r.figures() for c, r in full.items()} | {"cross": cross}
    write_atomic(Path(root) / "pn.json", json.dumps(summary, indent=1, default=float))
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--phases", type=int, default=PHASES_FULL, help="kick phases per node")
    ap.add_argument("--flow", type=Path, default=kit.BUILD / "main", help="the flow's run folder")
    ap.add_argument("--out", type=Path, default=kit.BUILD / "pn", help="run folder")
    args = ap.parse_args(argv)
    if args.phases < 8:
        print(f"[orrery] --phases {args.phases}: expected at least 8", file=sys.stderr)
        return 2
    try:
        s = run(args.out, args.flow, args.phases)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"[orrery] phase noise FAILED: {e}", file=sys.stderr)
        return 1
    for c in kit.CORNERS:
        if c not in s:
            print(f"{c}: the extracted (RC) core does not oscillate: no phase noise")
            continue
        f = s[c]
        print(f"{c}: L(100k/1M/10M) {f['pn_100k']:.1f} / {f['pn_1mhz']:.1f} / {f['pn_10m']:.1f} dBc/Hz, "
              f"FoM {f['fom_1mhz']:.1f} dBc/Hz, 1/f^3 corner {f['corner_1f3_hz'] / 1e3:.0f} kHz")
    x = s["cross"]
    print(f"noise transient: {x['L_tran']:.2f} vs LTV {x['L_ltv']:.2f} dBc/Hz ({x['error_db']:+.2f} dB); "
          f"10x moved {x['scale_db']:+.2f} dB; CPU ratio {x['cpu_ratio']:.1f}x")
    return 0


if __name__ == "__main__":
    sys.exit(main())
