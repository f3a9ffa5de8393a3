"""Kit measurements behind a hand analysis of the core: its tank parts, the passive
differential tank and the pair transistor's drain noise, at one corner.

Sizes come from the core's schematic (its xschem netlist), never retyped here. Three
benches (benches/tank_parts.spice, tank_diff.spice, pair_noise.spice) print RESULT lines;
this module turns them into figures with their units in the key names.
Conventions: a part's Q is Im(Z)/Re(Z) for the coil and Im(Y)/Re(Y) for a capacitor, so a
part of the wrong sense reads a negative Q; a lossless part reads Q = inf.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import kit, netlist, ngspice, write_atomic

CORE_SCH = kit.REPO / "design" / "core" / "lc_core.sch"
CORE_TB = ngspice.BENCHES / "lc_core_tb.cir"
F_PARTS = 20e9  # Hz, where the parts are measured alone
K_B = 1.380649e-23  # J/K, Boltzmann
MAX_BENCHES = 3  # concurrent ngspice processes (the machine is shared)
WHITE_BAND = (1e9, 10e9)  # Hz, drain noise: flicker is down to a few % of the white level
FLICKER_BAND = (1e3, 1e5)  # Hz, drain noise: flicker is 1000x the white level here
TANK_POINTS = 3  # tank_diff.spice: vtune = vt0, vt1, vt2
TANK_PORTS = ("tank", "ind", "var", "c1", "c2")
PORTS = ("tank_ports.ngs",)
TANK_KEYS = ("coil_w", "coil_s", "coil_d", "coil_nr", "var_w", "var_l", "var_nx", "c1_w", "c1_l",
             "c1_m", "c2_w", "c2_l", "c2_m", "vt0", "vt1", "vt2")


# --- sizes from the schematic -------------------------------------------------
def _device(devs: dict, name: str, model: str, nets: list[str], src: Path) -> dict:
    d = devs.get(name)
    if d is None:
        raise ValueError(f"{src}: no instance {name} (expected a {model})")
    if d["model"] != model or d["nets"] != nets:
        raise ValueError(f"{src}: {name} is {d['model']} on {d['nets']}; the tank benches expect "
                         f"{model} on {nets}")
    for key, val in d.items():
        try:
            if key not in ("model", "nets"):
                netlist.spice_value(val)
        except ValueError:
            raise ValueError(f"{src}: {name} {key}={val!r} is not a SPICE number") from None
    if float(d.get("m", "1")) != 1 and model != kit.CMIM:
        raise ValueError(f"{src}: {name} has m={d['m']}; the benches expect m=1")
    return d


def core_sizes(core_netlist: Path) -> dict[str, str]:
    """Bench parameters from the core's netlist, checking the wiring the benches copy."""
    devs = netlist.subckt_devices(core_netlist)
    ind = [_device(devs, n, kit.INDUCTOR, ["vdd", out, "vss"], core_netlist)
           for n, out in (("XL1", "outp"), ("XL2", "outn"))]
    if any(ind[0][k] != ind[1][k] for k in ("w", "s", "d", "nr_r")):
        raise ValueError(f"{core_netlist}: XL1 and XL2 differ; the tank benches take one coil size")
    c1 = _device(devs, "XC1", kit.CMIM, ["outp", "outn"], core_netlist)
    c2 = _device(devs, "XC2", kit.CMIM, ["outn", "outp"], core_netlist)
    var = _device(devs, "XC3", kit.VARICAP, ["outp", "vtune", "outn", "vss"], core_netlist)
    m1 = _device(devs, "XM1", kit.NMOS_LV, ["outp", "outn", "tail", "vss"], core_netlist)
    m2 = _device(devs, "XM2", kit.NMOS_LV, ["outn", "outp", "tail", "vss"], core_netlist)
    if any(m1[k] != m2[k] for k in ("w", "l", "ng")):
        raise ValueError(f"{core_netlist}: XM1 and XM2 differ; the noise bench takes one pair size")
    m3 = _device(devs, "XM3", kit.NMOS_LV, ["tail", "iref", "vss", "vss"], core_netlist)
    m4 = _device(devs, "XM4", kit.NMOS_LV, ["iref", "iref", "vss", "vss"], core_netlist)
    v = netlist.spice_value
    ratio = (v(m3["w"]) / v(m3["l"])) / (v(m4["w"]) / v(m4["l"]))
    lo, hi = kit.VTUNE_RANGE
    return {"coil_w": ind[0]["w"], "coil_s": ind[0]["s"], "coil_d": ind[0]["d"],
            "coil_nr": ind[0]["nr_r"], "var_w": var["w"], "var_l": var["l"], "var_nx": var["Nx"],
            "c1_w": c1["w"], "c1_l": c1["l"], "c1_m": c1.get("m", "1"),
            "c2_w": c2["w"], "c2_l": c2["l"], "c2_m": c2.get("m", "1"),
            "vt0": f"{lo:g}", "vt1": f"{kit.VDD:g}", "vt2": f"{hi:g}",
            "pair_w": m1["w"], "pair_l": m1["l"], "pair_ng": m1["ng"], "mirror_ratio": f"{ratio:g}"}


def tb_param(name: str) -> float:
    """A .param value of benches/lc_core_tb.cir (the reference current the core runs on)."""
    m = re.search(rf"^\.param\b.*\b{name}\s*=\s*(\S+)", CORE_TB.read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{CORE_TB}: no .param {name}")
    return netlist.spice_value(m.group(1))


def _write_params(run_dir: Path, name: str, sizes: dict, keys: tuple[str, ...]) -> None:
    lines = [f"* written by orrery.tank: sizes from the core's netlist ({CORE_SCH.name} unless a candidate), "
             "vtune points from orrery.kit"]
    lines += [f".param {k}={sizes[k]}" for k in keys]
    write_atomic(run_dir / name, "\n".join(lines) + "\n")


# --- immittance of one-ports ---------------------------------------------------
def ports(rows: list[dict]) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """{port: (f, Y)} from tank_ports.ngs rows (RESULT f_Hz= <x>_G_S= <x>_B_S=)."""
    acc: dict[str, list] = {}
    for r in rows:
        for key in r:
            if key.endswith("_G_S"):
                x = key[:-4]
                acc.setdefault(x, []).append((r["f_Hz"], complex(r[key], r[f"{x}_B_S"])))
    return {x: (np.array([p[0] for p in v]), np.array([p[1] for p in v])) for x, v in acc.items()}


def split(rows: list[dict], marker: str) -> list[tuple[float, list[dict]]]:
    """Rows grouped after each `marker` row (e.g. vtune_V): [(marker value, rows), ...]."""
    groups: list[tuple[float, list[dict]]] = []
    for r in rows:
        if marker in r:
            groups.append((r[marker], []))
        elif groups:
            groups[-1][1].append(r)
    return groups


def _q(im: float, re_: float) -> float:
    return im / re_ if re_ != 0 else math.copysign(math.inf, im)


def coil(f: float, y: complex) -> dict:
    """A coil's series view from its admittance: L = Im(Z)/w, R = Re(Z), Q = Im(Z)/Re(Z)."""
    f, z = float(f), 1 / complex(y)
    return {"f_Hz": f, "L_H": z.imag / (2 * math.pi * f), "R_ohm": z.real, "Q": _q(z.imag, z.real)}


def cap(f: float, y: complex) -> dict:
    """A capacitor's parallel view: C = Im(Y)/w, G = Re(Y), Q = Im(Y)/Re(Y)."""
    f, y = float(f), complex(y)
    return {"f_Hz": f, "C_F": y.imag / (2 * math.pi * f), "G_S": y.real, "Q": _q(y.imag, y.real)}


def at(f: np.ndarray, y: np.ndarray, f0: float) -> complex:
    """Y interpolated at f0 (a cubic spline through the sweep, real and imaginary parts)."""
    return complex(CubicSpline(f, y.real)(f0), CubicSpline(f, y.imag)(f0))


def resonance(f: np.ndarray, y: np.ndarray, what: str = "tank") -> dict:
    """f_res where Im Y = 0 (inductive below, capacitive above), R = 1/Y there, and the
    phase-slope Q = (w/2)|d(arg Z)/dw| = (f/2)|d(arg Z)/df|."""
    s = np.sign(y.imag)
    up = np.nonzero((s[:-1] < 0) & (s[1:] > 0))[0]
    if len(up) != 1 or np.any((s[:-1] > 0) & (s[1:] < 0)):
        raise ngspice.BenchError(f"{what}: expected one parallel resonance in {f[0]:.3g}..{f[-1]:.3g} Hz, "
                                 f"found {len(up)}")
    b = CubicSpline(f, y.imag)
    f_res = brentq(b, f[up[0]], f[up[0] + 1], xtol=1e-3)
    phase = CubicSpline(f, np.unwrap(np.angle(1 / y)))
    return {"f_res_Hz": float(f_res), "R_d_ohm": 1 / at(f, y, f_res).real,
            "Q_phase": float(f_res / 2 * abs(phase(f_res, 1)))}


# --- benches ------------------------------------------------------------------
def parts(run_dir: Path, corner: kit.Corner, sizes: dict) -> dict:
    """One coil, the varactor at vt0/vt1/vt2 and one cmim, alone at 20 GHz."""
    deck = ngspice.prepare(run_dir, "tank_parts.spice", corner, None, PORTS)
    _write_params(run_dir, "tank_sizes.spice", sizes, TANK_KEYS)
    p = ports(ngspice.execute(deck, expect=5, what=f"tank_parts at {corner.name}"))
    if sorted(p) != ["cmim", "ind", "var0", "var1", "var2"]:
        raise ngspice.BenchError(f"tank_parts at {corner.name}: ports {sorted(p)}; see {run_dir}")
    one = {x: (f[0], y[0]) for x, (f, y) in p.items()}
    return {"inductor": coil(*one["ind"]), "cmim": cap(*one["cmim"]),
            "varactor": [{"vtune_V": float(sizes[f"vt{k}"]), **cap(*one[f"var{k}"])} for k in range(3)]}


def tank_point(vtune: float, p: dict) -> dict:
    """The passive tank at one vtune from the sweep of it and of its parts alone."""
    if sorted(p) != sorted(TANK_PORTS) or len({len(f) for f, _ in p.values()}) != 1:
        raise ngspice.BenchError(f"tank at vtune {vtune:g} V: ports {sorted(p)} (expected "
                                 f"{sorted(TANK_PORTS)}, each over the same sweep)")
    f, yt = p["tank"]
    res = resonance(f, yt, f"tank at vtune {vtune:g} V")
    fr = res["f_res_Hz"]
    w = 2 * math.pi * fr
    ind = coil(fr, at(*p["ind"], fr))
    caps = {x: cap(fr, at(*p[x], fr)) for x in ("var", "c1", "c2")}
    c_total = sum(c["C_F"] for c in caps.values())
    part = {f"p_{x}": c["C_F"] / c_total for x, c in caps.items()}
    # lumped at f_res: G/B_C = 1/Q_L + sum p_i/Q_i, each part taken as a fixed L or C. The
    # phase slope (Q_phase, what locking and phase noise see) is steeper by the parts'
    # dispersion: the coil's L rises towards its self-resonance (about 78 GHz on the EM), 8 %
    # at 21 GHz. Q_parts is the phase slope of the parts' own sum, Y_ind/2 + Y_var + Y_c1 + Y_c2
    # (measured one by one), which the whole tank's must equal
    inv_q = 1 / ind["Q"] + sum(part[f"p_{x}"] / c["Q"] for x, c in caps.items())
    fs, ysum = p["ind"][0], p["ind"][1] / 2 + sum(p[x][1] for x in ("var", "c1", "c2"))
    q_parts = fr * float(CubicSpline(fs, ysum.imag)(fr, 1)) / (2 * at(fs, ysum, fr).real)
    l_d = 2 * ind["L_H"]  # the two coils in series, differentially
    return {"vtune_V": vtune, **res, "Q_parts": q_parts, "Q_lumped": 1 / inv_q, "C_total_F": c_total,
            "L_d_H": l_d, "f_lc_Hz": 1 / (2 * math.pi * math.sqrt(l_d * c_total)), "Q_L": ind["Q"],
            "Q_var": caps["var"]["Q"], "C_var_F": caps["var"]["C_F"], **part,
            "QwL_d_ohm": inv_q ** -1 * w * l_d}


def tank(run_dir: Path, corner: kit.Corner, sizes: dict) -> list[dict]:
    """The passive differential tank at vtune = vt0, vt1, vt2 (a list in that order)."""
    deck = ngspice.prepare(run_dir, "tank_diff.spice", corner, None, PORTS)
    _write_params(run_dir, "tank_sizes.spice", sizes, TANK_KEYS)
    groups = split(ngspice.execute(deck, what=f"tank_diff at {corner.name}"), "vtune_V")
    if len(groups) != TANK_POINTS:
        raise ngspice.BenchError(f"tank_diff at {corner.name}: {len(groups)} of {TANK_POINTS} vtune "
                                 f"points; see {run_dir / 'ngspice.log'}")
    return [tank_point(vt, ports(rows)) for vt, rows in groups]


def _loglog(f: np.ndarray, s: np.ndarray, f0: float) -> float:
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(s))))


def _one(rows: list[dict], key: str, what: str, run_dir: Path) -> dict:
    found = [r for r in rows if key in r]
    if len(found) != 1:
        raise ngspice.BenchError(f"{what}: {len(found)} RESULT lines with {key} (expected 1); "
                                 f"see {run_dir / 'ngspice.log'}")
    return found[0]


def pair_noise(run_dir: Path, corner: kit.Corner, sizes: dict, dut: Path) -> dict:
    """Drain noise, gm and gamma of one pair device at the core's balanced DC point."""
    deck = ngspice.prepare(run_dir, "pair_noise.spice", corner, dut, ("lc_core_tb.cir",))
    _write_params(run_dir, "pair_sizes.spice", sizes, ("pair_w", "pair_l", "pair_ng"))
    what = f"pair_noise at {corner.name}"
    rows = ngspice.execute(deck, what=what)
    op, cal = _one(rows, "gm_S", what, run_dir), _one(rows, "Scal_A2Hz", what, run_dir)
    f = np.array([r["f_Hz"] for r in rows if "Sid_A2Hz" in r])
    s = np.array([r["Sid_A2Hz"] for r in rows if "Sid_A2Hz" in r])
    if len(f) < 50 or f[0] > FLICKER_BAND[0] or f[-1] < 2 * F_PARTS:
        raise ngspice.BenchError(f"{what}: the noise sweep must span {FLICKER_BAND[0]:g} to "
                                 f"{2 * F_PARTS:g} Hz; see {run_dir / 'ngspice.log'}")
    kt4 = 4 * K_B * (corner.temp + 273.15)
    cal_ratio = cal["Scal_A2Hz"] * op["rcal_ohm"] / kt4
    if abs(cal_ratio - 1) > 0.01:  # the readout is not trusted on the transistor
        raise ngspice.BenchError(f"{what}: noise readout on {op['rcal_ohm']:g} Ohm gives {cal_ratio:.4f} "
                                 f"x 4kT/R (expected 1 within 1 %); see {run_dir / 'ngspice.log'}")
    # white level: S = S_w + K/f over the white band (the flicker tail is a few % at 1 GHz)
    band = (f >= WHITE_BAND[0]) & (f <= WHITE_BAND[1])
    (s_w, k_tail), *_ = np.linalg.lstsq(np.stack([np.ones(band.sum()), 1 / f[band]], 1), s[band], rcond=None)
    lo = (f >= FLICKER_BAND[0]) & (f <= FLICKER_BAND[1])
    slope, icpt = np.polyfit(np.log(f[lo]), np.log(s[lo] - s_w), 1)  # flicker: K f^slope
    below = np.nonzero(s <= 2 * s_w)[0]  # corner: flicker part = white part, S = 2 S_w
    if len(below) == 0 or below[0] == 0:
        raise ngspice.BenchError(f"{what}: no flicker corner inside the sweep; see {run_dir}")
    i = below[0]
    f_c = float(np.exp(np.interp(np.log(2 * s_w), np.log(s[[i, i - 1]]), np.log(f[[i, i - 1]]))))
    iref = tb_param("iref")
    s_f0 = _loglog(f, s, F_PARTS)
    return {"V_out_V": op["vout_V"], "V_tail_V": op["vtail_V"], "V_iref_V": op["vref_V"],
            "I_tail_A": op["itail_A"], "mirror_ratio": float(sizes["mirror_ratio"]), "I_ref_A": iref,
            "I_tail_nominal_A": float(sizes["mirror_ratio"]) * iref, "I_d_A": op["id_A"],
            "gm_S": op["gm_S"], "gm_dc_S": op["gm_dc_S"], "S_id_white_A2_per_Hz": float(s_w),
            "S_id_1GHz_A2_per_Hz": _loglog(f, s, 1e9), "S_id_10GHz_A2_per_Hz": _loglog(f, s, 1e10),
            "white_fit_residual": float(np.max(np.abs((s_w + k_tail / f[band]) / s[band] - 1))),
            "gamma": float(s_w / (kt4 * op["gm_S"])), "S_id_20GHz_A2_per_Hz": s_f0,
            "gamma_20GHz": s_f0 / (kt4 * op["gm_S"]), "S_id_1MHz_A2_per_Hz": _loglog(f, s, 1e6),
            "f_corner_Hz": f_c, "f_corner_fit_Hz": float(np.exp((np.log(s_w) - icpt) / slope)),
            "flicker_slope": float(slope), "readout_cal": float(cal_ratio), "T_K": corner.temp + 273.15}


def measure(run_root: Path, corner: str = "tt", dut: Path | None = None) -> dict:
    """All figures at one corner; run folders below run_root (one per bench). dut: a core
    netlist (a tank candidate, orrery/coupling.py); default the schematic's."""
    c = kit.corner(corner)
    run_root = Path(run_root)
    dut = Path(dut) if dut is not None else netlist.netlist(CORE_SCH, run_root / "netlist")
    sizes = core_sizes(dut)
    with ThreadPoolExecutor(max_workers=MAX_BENCHES) as pool:
        fp = pool.submit(parts, run_root / f"tank_parts_{corner}", c, sizes)
        ft = pool.submit(tank, run_root / f"tank_diff_{corner}", c, sizes)
        fn = pool.submit(pair_noise, run_root / f"pair_noise_{corner}", c, sizes, dut)
        by_vt = ft.result()
        return {"corner": corner, **fp.result(), "tank": by_vt[1], "tank_by_vtune": by_vt,
                "pair": fn.result(), "sizes": sizes}
