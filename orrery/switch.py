"""The coupling switch cell (design/coupling_switch) and its alternatives, at 20 GHz.

    python -m orrery.switch --out DIR [--png reports/coupling_switch.png]
        every figure as DIR/switch.json, the tables on stdout, the plot (11 min on 2 cores)
    python -m orrery.switch --from DIR/switch.json     the tables and the plot again

Two cores i and j are joined by the cell: outp_i-outp_j (the p side) and outn_i-outn_j (the n
side). The benches drive it as cores do: each core's outp and outn in antiphase at the tank's
DC level (vdd), and core j either equal to core i (IN-PHASE: no current should flow through the
switch) or opposite (ANTI-PHASE: the coupling current). Per tank node, with y the admittance
seen into a port in each case,

    Ycm = Gcm + jBcm = y(in-phase)              the in-phase shunt load on a tank node
    Ys  = Gs + jBs   = -Y12 = (y(anti) - y(in)) / 2     the series (coupling) admittance

in mS, for en on (0 V) and off (2.4 V), from an .ac of the whole cell (benches/switch/
switch_ac.spice). Independent checks: the same four cases in a transient at a small amplitude,
the fundamental of each port current taken by Fourier (benches/switch/switch_tran.spice), must
agree within TOL_REL; the device pair's DC on-resistance (I/V slope, +-10 mV) must agree with a
1 kHz AC of the same pair at the cell's operating point within TOL_RON. The transient at the
oscillator's swing gives the large-signal Gs and the margin of every p+/n-well junction (the
largest V(S/D) - V(well) over the cycle, which must stay below 0).

Schemes: the drawn cell (ac_cgb, from its xschem netlist) and the alternatives in
benches/switch/schemes.lib (same 8 pins and instance names). A well fed through a resistor
floats at RF and needs its junction to the substrate, which the device model lacks: the kit's
ddnwpsub diode stands in for it, sized from the well a layout of the devices would need
(well_area; the layout's drawn well replaces the estimate). It is added by the benches only
(ngspice.include_in_subckt), never to the schematic, which LVS compares with the layout.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, fields
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit, netlist, ngspice, write_atomic

CELL_SCH = kit.REPO / "design" / "coupling_switch" / "coupling_switch.sch"
BENCH_DIR = "switch"  # under benches/
SCHEMES_LIB = ngspice.BENCHES / BENCH_DIR / "schemes.lib"
PORTS = ("outp_i", "outp_j", "outn_i", "outn_j", "en", "vbulk", "vdd", "vss")
CELL = "ac_cgb"  # the drawn cell
SCHEMES = ("dc_direct", "dc_gate_r", "dc_gate_well_r", "dc_gate_well_r_cgb", "ac_gate_r", "ac", CELL)
DUT = "switch_dut"  # the subckt name the benches instantiate
SIDES = {"p": "XMP", "n": "XMN"}  # instance-name prefix of each side's mirrored pair

F_RF = 20e9  # Hz
EN_ON, EN_OFF = 0.0, kit.VBULK  # V on en
A_SMALL = 0.01  # V, the small-signal transient's amplitude per port
SWING = 0.56  # V, a core's single-ended peak swing
V_EDGE = 0.8  # V peak across the switch at the lock edge (cores about 91 deg apart)
TOL_REL = 0.05  # .ac against transient Fourier, per figure (see agree())
FLOOR_FRAC = 0.1  # ... relative to max(|figure|, FLOOR_FRAC |Y|) of its complex admittance
TOL_RON = 0.01  # DC slope against 1 kHz AC
DV_RON = 0.01  # V, the DC slope's half step
RON_F = 1e3  # Hz
MAX_BENCHES = 2  # concurrent ngspice processes (the machine is shared)

# transients, limited by counts: steps per RF period, cycles run, cycles taken by Fourier.
# Small: linear, settled within a few cycles (the half-way window agrees to 1e-5).
# Large: rectified swing moves the S/D bias, which settles through the feeds and the vsd
# divider (4 x 150 fF through about 62 kohm: 37 ns, 750 cycles); Gs moves 0.3 to 0.5 % from
# 600 to 1200 cycles (the settle figure). 50 steps a cycle agreed with 200 within 0.2 % in Gs.
STEPS_PER_CYCLE = 200
R_SRC = 1.0  # ohm, each transient source's resistance (switch_tran.spice says why)
SMALL_CYCLES, SMALL_FOURIER = 60, 20
LARGE_CYCLES, LARGE_FOURIER = 1200, 20
LARGE_STEPS_PER_CYCLE = 50

CASES = ("ipon", "apon", "ipoff", "apoff")
BENCH_PORT = {"outp_i": "pi", "outp_j": "pj", "outn_i": "ni", "outn_j": "nj"}
FIG_KEYS = ("gs_mS", "bs_mS", "gcm_mS", "bcm_mS")


# --- the well a layout needs: rules from the kit's DRC deck --------------------------
@lru_cache(maxsize=1)
def drc_rules() -> dict[str, float]:
    """Rule values (um) of the kit's KLayout DRC deck (rule_decks/sg13g2_tech_default.json)."""
    path = kit.drc_script().parent / "rule_decks" / "sg13g2_tech_default.json"
    data = json.loads(path.read_text())
    flat: dict[str, float] = {}
    for v in data.values() if isinstance(data, dict) else ():
        if isinstance(v, dict):
            flat.update({k: float(x) for k, x in v.items() if isinstance(x, (int, float))})
    need = ("NW_c1", "NW_e1", "Cnt_a", "Cnt_c", "Cnt_f", "Act_b", "pSD_c", "pSD_d1")
    missing = [k for k in need if k not in flat]
    if missing:
        raise ValueError(f"{path}: no rule values for {missing}")
    return flat


def sd_strips() -> tuple[float, float]:
    """Widths (um) of an outer and an inner source/drain strip of a MOS finger row:
    outer Cnt.c + Cnt.a + Cnt.f (Activ enclosure of Cont, Cont width, Cont space to GatPoly),
    inner Cnt.f + Cnt.a + Cnt.f (a contact between two gates)."""
    r = drc_rules()
    return r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 2 * r["Cnt_f"] + r["Cnt_a"]


def well_area(w: float, ng: int, l: float, n_dev: int = 2) -> tuple[float, float]:
    """The n-well rectangle (x, y in metres) that holds n_dev sg13_hv_pmos of total width w,
    ng fingers and length l each (the mirrored pair of one side, in one well), laid out as:

    - each device one Activ row of ng fingers of width w/ng: ng gates of l, two outer and ng-1
      inner S/D strips (sd_strips; the model's own z1, z2 defaults are the same strips);
    - the devices side by side, Act.b (Activ space) apart: a mirrored pair shares no strip
      (each device's outer strips are the other's inner net);
    - one ntap strip along the row: N+Activ Cnt.a + 2 Cnt.c wide, max(Act.b, pSD.c + pSD.d1)
      from the P+Activ (pSD enclosure of P+Activ, pSD space to N+Activ in NWell);
    - NWell enclosure NW.c1 of P+Activ in ThickGateOx, NW.e1 of the N+Activ tie.
    """
    if ng < 1 or int(ng) != ng or w <= 0 or l <= 0 or n_dev < 1:
        raise ValueError(f"well_area: need w > 0, l > 0, ng a positive integer, n_dev >= 1 "
                         f"(got w={w}, ng={ng}, l={l}, n_dev={n_dev})")
    r = drc_rules()
    um = 1e6
    outer, inner = sd_strips()
    row = ng * l * um + 2 * outer + (ng - 1) * inner
    x = n_dev * row + (n_dev - 1) * r["Act_b"] + 2 * r["NW_c1"]
    tap = r["Cnt_a"] + 2 * r["Cnt_c"]
    gap = max(r["Act_b"], r["pSD_c"] + r["pSD_d1"])
    y = r["NW_c1"] + w / ng * um + gap + tap + r["NW_e1"]
    return x / um, y / um


# --- netlists -------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    nets: list[str]
    model: str
    params: dict[str, str]
    line: int  # index in the text's lines


def _subckt(text: str, where: str) -> tuple[str, list[str], list[Device], list[str]]:
    """(name, ports, devices, lines) of the one .subckt in text."""
    lines = text.splitlines()
    first, end = netlist.subckt_span(lines, where)
    head = lines[first].split()
    devices = []
    for i in range(first + 1, end):
        words = lines[i].split()
        if not words or words[0][0] in "*.+":
            continue
        pos = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(pos) < 2:
            raise ValueError(f"{where}:{i + 1}: device line without nets or model: {lines[i]!r}")
        devices.append(Device(words[0], pos[:-1], pos[-1], params, i))
    return head[1], head[2:], devices, lines


def pairs(text: str, where: str = "netlist") -> dict[str, list[Device]]:
    """{side: [dev1, dev2]}: each side's mirrored sg13_hv_pmos pair (d1 = s2, s1 = d2, one
    gate, one well, equal sizes), found by instance name (XMP*, XMN*)."""
    _, ports, devs, _ = _subckt(text, where)
    if tuple(ports) != PORTS:
        raise ValueError(f"{where}: ports {ports}; expected {list(PORTS)}")
    out = {}
    for side, prefix in SIDES.items():
        pair = [d for d in devs if d.name.upper().startswith(prefix) and d.model == kit.PMOS_HV]
        if len(pair) != 2:
            raise ValueError(f"{where}: side {side} has {len(pair)} {kit.PMOS_HV} named {prefix}*; "
                             f"expected a mirrored pair")
        a, b = pair
        if (a.nets[0], a.nets[2]) != (b.nets[2], b.nets[0]) or a.nets[1] != b.nets[1] \
                or a.nets[3] != b.nets[3]:
            raise ValueError(f"{where}: {a.name} {a.nets} and {b.name} {b.nets} are not a mirrored "
                             f"pair (d1 = s2, s1 = d2, one gate, one well)")
        if any(a.params.get(k) != b.params.get(k) for k in ("w", "l", "ng", "m")):
            raise ValueError(f"{where}: {a.name} and {b.name} differ in size")
        out[side] = pair
    return out


def well_include(text: str, where: str = "netlist") -> str:
    """The substrate diodes of the floating wells in a netlist (one per side's well that is
    not a port), as lines for the inside of its subckt: `XDW<well> <well> vss ddnwpsub w= l=`,
    NWell first (reversed, it would forward-bias the well)."""
    _, ports, devs, _ = _subckt(text, where)
    lines = ["* written by orrery.switch.well_include: n-well/substrate junctions (the device "
             "model has none), sized by well_area"]
    for side, (a, _) in pairs(text, where).items():
        well = a.nets[3]
        if well in ports:
            continue  # tied straight to a rail: AC ground, no floating junction
        on_well = [d for d in devs if d.model == kit.PMOS_HV and d.nets[3] == well]
        v = netlist.spice_value
        w, l, ng = (v(a.params[k]) for k in ("w", "l", "ng"))
        x, y = well_area(w, int(ng), l, n_dev=len(on_well))
        lines.append(f"XDW{well.upper()} {well} vss {kit.WELL_DIODE} w={x * 1e6:.4g}u l={y * 1e6:.4g}u")
    return "\n".join(lines) + "\n"


def _set(line: str, key: str, value: str) -> str:
    new, n = re.subn(rf"(\s{key}=)\S+", rf"\g<1>{value}", line)
    if n != 1:
        raise ValueError(f"no single {key}= on the line {line!r}")
    return new


def variant(text: str, w_um: float | None = None, ng: int | None = None, l_um: float | None = None,
            r_scale: float | None = None, cc_um: float | None = None, vsd_v: float | None = None) -> str:
    """The netlist with its switch devices resized: w_um the total width per side, split
    equally over the mirrored pair; ng fingers and l_um per device. r_scale multiplies the
    length (so the value) of the rhigh feeds of the gates, wells and S/D nodes. cc_um sets
    the side of the square cap_cmim that couples a tank node to the switch. vsd_v moves the
    tap of the vsd divider (vbulk - vsd - vdd, total length kept) to put the S/D at vsd_v.
    Everything else is kept."""
    sides = pairs(text)
    _, _, devs, lines = _subckt(text, "variant")
    switch = {d.name for p in sides.values() for d in p}
    nodes = {n for p in sides.values() for d in p for n in d.nets}
    divider = {d.name: d for d in devs if d.model == kit.RHIGH and not nodes & set(d.nets[:2])
               and ({"vbulk", "vdd"} & set(d.nets[:2]))}
    if vsd_v is not None:
        top = [d for d in divider.values() if "vbulk" in d.nets[:2]]
        bot = [d for d in divider.values() if "vdd" in d.nets[:2]]
        if len(top) != 1 or len(bot) != 1 or not kit.VDD < vsd_v < kit.VBULK:
            raise ValueError(f"variant: vsd_v={vsd_v} needs one rhigh vbulk-vsd and one vsd-vdd "
                             f"(found {sorted(divider)}) and vdd < vsd_v < vbulk")
        total = sum(netlist.spice_value(d.params["l"]) for d in (top[0], bot[0]))
        share = (vsd_v - kit.VDD) / (kit.VBULK - kit.VDD)  # of the total, below the tap
        new_l = {top[0].name: total * (1 - share), bot[0].name: total * share}
    for d in devs:
        line = lines[d.line]
        if d.name in switch:
            if w_um is not None:
                line = _set(line, "w", f"{w_um / 2:.6g}u")
            if ng is not None:
                line = _set(line, "ng", str(int(ng)))
            if l_um is not None:
                line = _set(line, "l", f"{l_um:.6g}u")
        elif d.model == kit.RHIGH and nodes & set(d.nets[:2]):
            if r_scale is not None:
                line = _set(line, "l", f"{netlist.spice_value(d.params['l']) * r_scale * 1e6:.6g}u")
        elif d.name in divider:
            if vsd_v is not None:
                line = _set(line, "l", f"{new_l[d.name] * 1e6:.6g}u")
        elif d.model == kit.CMIM and set(BENCH_PORT) & set(d.nets):
            if cc_um is not None:
                line = _set(_set(line, "w", f"{cc_um:.6g}u"), "l", f"{cc_um:.6g}u")
        lines[d.line] = line
    return "\n".join(lines) + "\n"


def cell_netlist(out_dir: Path) -> Path:
    """The drawn cell's xschem netlist (subckt coupling_switch) in out_dir."""
    return netlist.netlist(CELL_SCH, out_dir)


def scheme_text(scheme: str, cell: Path | None = None) -> str:
    """The scheme's subckt as text: the cell's netlist file for CELL, else schemes.lib's."""
    if scheme == CELL:
        if cell is None:
            raise ValueError(f"scheme {CELL} needs the cell's netlist (cell_netlist())")
        return Path(cell).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(scheme)}\s.*?^\.ends\b[^\n]*$", SCHEMES_LIB.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{SCHEMES_LIB}: no subckt {scheme!r}; schemes are {list(SCHEMES)}")
    return m.group(0) + "\n"


def dut_text(text: str, scheme: str) -> str:
    """The scheme's subckt renamed to the benches' DUT name (the .ends name too)."""
    name, *_ = _subckt(text, scheme)
    out = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{DUT}", text, count=1, flags=re.M | re.I)
    out = re.sub(rf"^(\.ends)\s+{re.escape(name)}\b", r"\1", out, flags=re.M | re.I)
    return f"* scheme {scheme} (subckt {name}), as {DUT} for orrery's switch benches\n" + out


# --- bench plumbing -------------------------------------------------------------------
def _bench_net(net: str, case: str) -> str:
    """A net of the DUT as the benches name it in the copy `case`."""
    if net in BENCH_PORT:
        return f"{BENCH_PORT[net]}_{case}"
    if net == "en":
        return "en_on" if case.endswith("on") else "en_off"
    if net in ("vbulk", "vdd"):
        return net
    if net == "vss":
        return "0"
    return f"x{case}.{net}"


def _roles(text: str) -> dict[str, dict[str, str]]:
    """{side: {sdi, sdj, gate, well}: the DUT's nets of each side's switch}."""
    return {s: {"sdi": a.nets[0], "sdj": a.nets[2], "gate": a.nets[1], "well": a.nets[3]}
            for s, (a, _) in pairs(text).items()}


def op_script(text: str) -> str:
    """switch_op.ngs: after `op`, a RESULT line per on/off copy with every side's switch
    node levels (key <case>_<side>_<role>_V)."""
    lines = ["*ng_script", "* written by orrery.switch.op_script"]
    for case in ("ipon", "ipoff"):
        items = []
        for side, roles in _roles(text).items():
            for role, net in roles.items():
                lines.append(f"let {case}_{side}_{role} = v({_bench_net(net, case)})")
                items.append(f"{case}_{side}_{role}_V=$&{case}_{side}_{role}")
        lines.append("echo RESULT " + " ".join(items))
    return "\n".join(lines) + "\n"


def vector_script(text: str) -> str:
    """switch_vectors.ngs: `set tran_vectors = (...)`: every copy's port voltages and currents
    and its switch nodes (S/D and well) for the margins."""
    vecs = []
    for case in CASES:
        for p in BENCH_PORT.values():
            vecs += [f"v({p}_{case})", f"i(v{p}_{case})"]
        for roles in _roles(text).values():
            vecs += [f"v({_bench_net(roles[r], case)})" for r in ("sdi", "sdj", "well")]
    return "*ng_script\n* written by orrery.switch.vector_script\nset tran_vectors = ( " + \
        " ".join(dict.fromkeys(vecs)) + " )\n"


def _params(**kv) -> str:
    lines = ["* written by orrery.switch"]
    lines += [f".param {k}={v:.10g}" for k, v in kv.items() if not k.startswith("cs_")]
    lines += [f".csparam {k[3:]}={v:.10g}" for k, v in kv.items() if k.startswith("cs_")]
    return "\n".join(lines) + "\n"


def _prepare(run_dir: Path, bench: str, corner: str, dut: str, extra: dict[str, str],
             wells: str | None = None) -> Path:
    """A run folder for a switch bench: the DUT with `wells` (its well diodes) inside it, and
    the extra files. wells=None: the DUT has none (a bench of the devices alone)."""
    run_dir = Path(run_dir)
    src = run_dir.parent / f"{run_dir.name}.dut.spice"  # prepare() empties run_dir
    run_dir.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(src, dut)
    deck = ngspice.prepare(run_dir, f"{BENCH_DIR}/{bench}", kit.corner(corner), src, support=(),
                           dut_include="wells.spice")
    src.unlink()
    write_atomic(run_dir / "wells.spice", wells or "* no well diodes in this bench\n")
    for name, text in extra.items():
        write_atomic(run_dir / name, text)
    return deck


# --- figures --------------------------------------------------------------------------
def two_port(y: dict[str, complex]) -> dict[str, dict[str, float]]:
    """{on, off: {gs_mS, bs_mS, gcm_mS, bcm_mS}} per tank node (the p side's outp_i port)
    from the admittances y[case] into it; Ys = (y(anti) - y(in)) / 2, Ycm = y(in)."""
    out = {}
    for state in ("on", "off"):
        ycm, yap = y[f"ip{state}"], y[f"ap{state}"]
        ys = (yap - ycm) / 2
        out[state] = {"gs_mS": ys.real * 1e3, "bs_mS": ys.imag * 1e3,
                      "gcm_mS": ycm.real * 1e3, "bcm_mS": ycm.imag * 1e3}
    return out


def ac_bench(run_dir: Path, corner: str, dut: str, wells: str) -> dict:
    """The .ac admittances y[case][port] and the operating point of one DUT."""
    deck = _prepare(run_dir, "switch_ac.spice", corner, dut, {
        "switch_params.spice": _params(en_on=EN_ON, en_off=EN_OFF, vbulk=kit.VBULK, cs_f_ac=F_RF),
        "switch_op.ngs": op_script(dut)}, wells)
    rows = ngspice.execute(deck, expect=2 + len(CASES) * len(BENCH_PORT), what=f"switch_ac at {corner}")
    r = {k: v for row in rows for k, v in row.items()}
    y = {c: {p: complex(r[f"{c}_{p}_g_S"], r[f"{c}_{p}_b_S"]) for p in BENCH_PORT.values()} for c in CASES}
    op = {state: {f"{side}_{role}_V": r[f"ip{state}_{side}_{role}_V"]
                  for side in SIDES for role in ("sdi", "sdj", "gate", "well")} for state in ("on", "off")}
    return {"y": y, "op": op}


def fundamental(t: np.ndarray, x: np.ndarray, f: float, cycles: int) -> complex:
    """Phasor X of x(t) = Re(X e^{jwt}) + ..., over exactly the last `cycles` periods
    (trapezoid on the simulator's own time points, the window's first point interpolated).

    The window's mean is taken out first: a DC level of 1.2 V beside a 10 mV signal leaks
    into the projection through the trapezoid's O(h^2) error unless it is removed."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    t0 = t[-1] - cycles / f
    k = t > t0
    if t[0] > t0 or k.sum() < 8 * cycles:
        raise ValueError(f"fundamental: {k.sum()} points over {cycles} cycles from t={t[0]:.4g} s "
                         f"(need the window from {t0:.4g} s, 8 points a cycle)")
    tt = np.concatenate(([t0], t[k]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[k]))
    span = tt[-1] - tt[0]
    xx = xx - np.trapezoid(xx, tt) / span
    return complex(2 / span * np.trapezoid(xx * np.exp(-2j * np.pi * f * tt), tt))


def tran_bench(run_dir: Path, corner: str, dut: str, wells: str, a_sig: float, theta_deg: float,
               cycles: int, fourier: int, steps: int) -> dict:
    """A transient at amplitude a_sig (core j lagging by theta_deg in the anti-phase copies):
    the figures (tran_two_port) over the last `fourier` cycles and, as a settling check, over
    the `fourier` cycles ending half way; the largest V(S/D) - V(well) per copy and side over
    the last `fourier` cycles, and the mean S/D and well levels there."""
    period = 1 / F_RF
    half = cycles // 2
    if half < fourier + 1:
        raise ValueError(f"tran_bench: {cycles} cycles leave no settled half window of {fourier}")
    deck = _prepare(run_dir, "switch_tran.spice", corner, dut, {
        "switch_params.spice": _params(en_on=EN_ON, en_off=EN_OFF, vbulk=kit.VBULK, f_rf=F_RF,
                                       a_sig=a_sig, theta=theta_deg, r_src=R_SRC,
                                       cs_t_stop=cycles * period,
                                       cs_t_save=(half - fourier - 1) * period,
                                       cs_t_max=period / steps),
        "switch_vectors.ngs": vector_script(dut)}, wells)
    w = ngspice.execute_waves(deck, "switch_tran.raw", expect=1, what=f"switch_tran at {corner}")
    t = w["time"]
    mid = t <= half * period * (1 + 1e-9)
    win = t >= t[-1] - fourier * period * (1 + 1e-9)

    def figures(k):
        ph = {(c, p): (fundamental(t[k], w[f"v({p}_{c})"][k], F_RF, fourier),
                       -fundamental(t[k], w[f"i(v{p}_{c})"][k], F_RF, fourier))  # into the port
              for c in CASES for p in BENCH_PORT.values()}
        return tran_two_port(ph)

    margin, level = {}, {}
    for c in CASES:
        for side, roles in _roles(dut).items():
            well = w[f"v({_bench_net(roles['well'], c)})"][win]
            sd = [w[f"v({_bench_net(roles[r], c)})"][win] for r in ("sdi", "sdj")]
            margin[f"{c}_{side}"] = float(max(np.max(x - well) for x in sd))
            level[f"{c}_{side}"] = {"sd_mean_V": float(np.mean(sd[0])), "well_mean_V": float(np.mean(well))}
    return {"figs": figures(np.ones_like(t, bool)), "figs_half": figures(mid), "margin_V": margin,
            "levels": level, "cpu_s": w["cpu_s"]}


def tran_two_port(ph: dict) -> dict[str, dict[str, float]]:
    """Gs, Bs, Gcm, Bcm per state from transient phasors, per the .ac definitions, in the
    general form that also holds when core j is not exactly opposite (the lock edge):
    on the p side Vc = (Vi + Vj)/2, Vd = Vi - Vj; Ii + Ij = 2 Ycm Vc, Ii - Ij = (Ycm + 2 Ys) Vd.
    Ycm comes from the in-phase copy; from the anti-phase copy's own Vc when |Vc| > |Vd|/10."""
    out = {}
    for state in ("on", "off"):
        vi, ii = ph[(f"ip{state}", "pi")]
        vj, ij = ph[(f"ip{state}", "pj")]
        ycm = (ii + ij) / (vi + vj)
        vi, ii = ph[(f"ap{state}", "pi")]
        vj, ij = ph[(f"ap{state}", "pj")]
        vc, vd = (vi + vj) / 2, vi - vj
        ycm_ap = (ii + ij) / (2 * vc) if abs(vc) > abs(vd) / 10 else ycm
        ys = ((ii - ij) / vd - ycm_ap) / 2
        out[state] = {"gs_mS": ys.real * 1e3, "bs_mS": ys.imag * 1e3,
                      "gcm_mS": ycm.real * 1e3, "bcm_mS": ycm.imag * 1e3,
                      "gcm_ap_mS": ycm_ap.real * 1e3, "vd_V": abs(vd)}
    return out


def ron_bench(run_dir: Path, corner: str, dut: str, op_on: dict) -> dict:
    """One side's device pair alone, at the on-state levels the cell's op found (S/D, gate,
    well): DC on-resistance from a +-DV_RON slope and the resistance from an AC at RON_F."""
    (a, _) = pairs(dut)["p"]
    deck = _prepare(run_dir, "switch_ron.spice", corner, dut, {
        "switch_params.spice": _params(vs=op_on["p_sdi_V"], cs_vs=op_on["p_sdi_V"], vg=op_on["p_gate_V"],
                                       vb=op_on["p_well_V"], wdev=netlist.spice_value(a.params["w"]),
                                       ldev=netlist.spice_value(a.params["l"]),
                                       ngdev=int(netlist.spice_value(a.params["ng"])),
                                       cs_dv=DV_RON, cs_f_ron=RON_F)})
    (r,) = ngspice.execute(deck, expect=1, what=f"switch_ron at {corner}")
    w_um = 2 * netlist.spice_value(a.params["w"]) * 1e6
    return {"dc_ohm": r["ron_ohm"], "ac_ohm": r["ron_ac_ohm"], "w_kohm_um": r["ron_ohm"] * w_um / 1e3,
            "ac_over_dc": r["ron_ac_ohm"] / r["ron_ohm"]}


def agree(check: dict[str, float], ref: dict[str, float], rel: float = TOL_REL,
          floor: float = FLOOR_FRAC) -> dict[str, float]:
    """Per figure, |check - ref| over its allowance rel * max(|ref|, floor * |Y|), where |Y|
    is the magnitude of the complex admittance the figure is a part of (Gs with Bs, Gcm with
    Bcm): a part much smaller than its admittance is held to floor * |Y|. A ratio above 1 fails."""
    pair = {"gs_mS": "bs_mS", "bs_mS": "gs_mS", "gcm_mS": "bcm_mS", "bcm_mS": "gcm_mS"}
    out = {}
    for k in FIG_KEYS:
        mag = math.hypot(ref[k], ref[pair[k]])
        allow = rel * max(abs(ref[k]), floor * mag)
        if allow <= 0:
            raise ValueError(f"agree: figure {k} and its admittance are 0; nothing to compare")
        out[k] = abs(check[k] - ref[k]) / allow
    return out


@dataclass
class Figures:
    """One point's figures per tank node (outp_i; the n side's are checked equal: pn_asym)."""
    scheme: str
    corner: str
    w_um: float  # total per side (the mirrored pair)
    l_um: float
    ng: int  # per device
    r_scale: float  # feed rhigh length over the drawn one's
    cc_um: float | None  # coupling cmim side (None: as drawn)
    vsd_v: float | None  # S/D bias by the divider (None: as drawn)
    ac: dict  # {on, off: {gs_mS, bs_mS, gcm_mS, bcm_mS, ccm_fF, cs_fF}} from the .ac
    op: dict  # {on, off: {<side>_<sdi|sdj|gate|well>_V}} DC operating point
    pn_asym: float  # largest |y(n port) - y(p port)| / |y(p port)| over the ports and cases
    ron: dict  # {dc_ohm, ac_ohm, w_kohm_um, ac_over_dc} of one side's pair at the op
    wells: str  # the well diodes the benches added
    tran: dict = field(default_factory=dict)  # small-signal transient figures, as ac
    check: dict = field(default_factory=dict)  # {on, off: agree(tran, ac)}; a ratio > 1 fails
    large: dict = field(default_factory=dict)  # {edge, full: figures, margin_V, levels, settle}

    @property
    def fom(self) -> float:
        """Gcm / Gs with the switch on: in-phase load per unit coupling conductance."""
        return self.ac["on"]["gcm_mS"] / self.ac["on"]["gs_mS"]

    @property
    def isolation(self) -> float:
        """|Ys(on)| / |Ys(off)|: how much weaker the coupling is with the switch off (off, the
        devices' capacitances still couple the cores)."""
        on, off = self.ac["on"], self.ac["off"]
        return math.hypot(on["gs_mS"], on["bs_mS"]) / math.hypot(off["gs_mS"], off["bs_mS"])

    @property
    def margin_V(self) -> float:
        """The largest V(S/D) - V(well) of any switch junction: at the DC operating point and,
        when the large-signal transients ran, over their settled cycles. Must stay below 0."""
        dc = max(op[f"{s}_{r}_V"] - op[f"{s}_well_V"] for op in self.op.values() for s in SIDES
                 for r in ("sdi", "sdj"))
        return max([dc, *self.large.get("margin_V", {}).values()])


ON_OFF_MIN = 20.0  # Gs(on) / |Gs(off)|: the off channel must not conduct
CM_OVER_S_MAX = 0.2  # the cell's Gcm / Gs (on): in-phase load well below the coupling
PN_ASYM_MAX = 1e-3  # the n side mirrors the p side
SETTLE_MAX = 0.01  # large-signal Gs between the half-way and final windows


def sanity(fig: Figures, cell: bool = True) -> list[str]:
    """What is physically wrong with a point's figures (empty: nothing). cell=True also asks
    for the cell's in-phase load to stay below CM_OVER_S_MAX of its coupling conductance."""
    on, off = fig.ac["on"], fig.ac["off"]
    bad = []
    if not on["gs_mS"] > 0:
        bad.append(f"Gs(on) = {on['gs_mS']:.4g} mS is not positive")
    elif on["gs_mS"] < ON_OFF_MIN * abs(off["gs_mS"]):
        bad.append(f"Gs(on) {on['gs_mS']:.4g} mS is less than {ON_OFF_MIN:g}x |Gs(off)| "
                   f"{abs(off['gs_mS']):.4g} mS")
    if cell and not on["gcm_mS"] < CM_OVER_S_MAX * on["gs_mS"]:
        bad.append(f"Gcm(on) {on['gcm_mS']:.4g} mS is not below {CM_OVER_S_MAX:g}x Gs(on) {on['gs_mS']:.4g} mS")
    if any(f[k] < 0 for f in (on, off) for k in ("gcm_mS", "bcm_mS")):
        bad.append("a negative in-phase conductance or susceptance (a passive cell has neither)")
    if not fig.margin_V < 0:
        bad.append(f"a p+/n-well junction is forward-biased by {fig.margin_V:+.3f} V")
    if not fig.pn_asym < PN_ASYM_MAX:
        bad.append(f"the n side differs from the p side by {fig.pn_asym:.2g} (relative)")
    if fig.large and not fig.large["settle"] < SETTLE_MAX:
        bad.append(f"large-signal Gs still moving by {fig.large['settle']:.2%} between windows")
    return bad


def ron_agree(ron: dict, tol: float = TOL_RON) -> float:
    """|AC / DC - 1| of the on-resistance over its tolerance: above 1 fails."""
    return abs(ron["ac_ohm"] / ron["dc_ohm"] - 1) / tol


def _with_caps(figs: dict) -> dict:
    w = 2 * math.pi * F_RF
    return {s: {**f, "ccm_fF": f["bcm_mS"] * 1e-3 / w * 1e15, "cs_fF": f["bs_mS"] * 1e-3 / w * 1e15}
            for s, f in figs.items()}


@dataclass(frozen=True)
class Point:
    scheme: str
    corner: str
    w_um: float
    l_um: float = 0.4
    ng: int = 2
    r_scale: float = 1.0
    cc_um: float | None = None  # coupling cmim side; None: as drawn (10 um)
    vsd_v: float | None = None  # S/D bias of the AC-coupled schemes; None: as drawn (1.8 V)
    swing_v: float | None = None  # V, the large transients' single-ended peak per port; None: SWING
    small_tran: bool = False
    large_tran: bool = False

    @property
    def tag(self) -> str:
        extra = "".join(f"_{k}{v:g}" for k, v in (("cc", self.cc_um), ("vsd", self.vsd_v), ("sw", self.swing_v))
                        if v is not None)
        return (f"{self.scheme}_{self.corner}_w{self.w_um:g}_l{self.l_um:g}_ng{self.ng}"
                f"_r{self.r_scale:g}{extra}")


def measure(point: Point, run_root: Path, cell: Path, pool: ThreadPoolExecutor,
            wells: str | None = None) -> Figures:
    """The figures of one point; its benches run in run_root/<tag>/. `wells` replaces the
    well diodes well_include would add (a planted fault)."""
    dut = dut_text(variant(scheme_text(point.scheme, cell), point.w_um, point.ng, point.l_um,
                           point.r_scale, point.cc_um, point.vsd_v), point.scheme)
    wells = well_include(dut, point.tag) if wells is None else wells
    root = Path(run_root) / point.tag
    ac_f = pool.submit(ac_bench, root / "ac", point.corner, dut, wells)
    small = edge = full = None
    if point.small_tran:
        small = pool.submit(tran_bench, root / "tran_small", point.corner, dut, wells, A_SMALL, 180.0,
                            SMALL_CYCLES, SMALL_FOURIER, STEPS_PER_CYCLE)
    if point.large_tran:
        # the lock edge's phase (91 deg: V_EDGE across at SWING per port), at the point's own swing
        edge_deg = math.degrees(2 * math.asin(V_EDGE / (2 * SWING)))
        swing = SWING if point.swing_v is None else point.swing_v
        edge, full = (pool.submit(tran_bench, root / f"tran_{name}", point.corner, dut, wells, swing, deg,
                                  LARGE_CYCLES, LARGE_FOURIER, LARGE_STEPS_PER_CYCLE)
                      for name, deg in (("edge", edge_deg), ("full", 180.0)))
    ac = ac_f.result()
    y = ac["y"]
    asym = max(abs(y[c][n] - y[c][p]) / abs(y[c][p]) for c in CASES for p, n in (("pi", "ni"), ("pj", "nj")))
    ron = pool.submit(ron_bench, root / "ron", point.corner, dut, ac["op"]["on"]).result()
    fig = Figures(point.scheme, point.corner, point.w_um, point.l_um, point.ng, point.r_scale,
                  point.cc_um, point.vsd_v, _with_caps(two_port({c: y[c]["pi"] for c in CASES})), ac["op"], asym, ron, wells)
    if small is not None:
        fig.tran = _with_caps(small.result()["figs"])
        fig.check = {s: agree(fig.tran[s], fig.ac[s]) for s in ("on", "off")}
    if edge is not None:
        e, f = edge.result(), full.result()
        gs, gs_half = f["figs"]["on"]["gs_mS"], f["figs_half"]["on"]["gs_mS"]
        fig.large = {"edge": e["figs"], "full": f["figs"],
                     "margin_V": {k: max(e["margin_V"][k], f["margin_V"][k]) for k in e["margin_V"]},
                     "levels_full": f["levels"], "settle": abs(gs - gs_half) / abs(gs)}
    return fig


def characterise(run_root: Path, corners=("tt", "ss", "ff"), widths=(10, 12, 14, 16, 20),
                 schemes=SCHEMES, points: list[Point] | None = None,
                 workers: int = MAX_BENCHES) -> list[Figures]:
    """Figures per (scheme, corner, W) at the drawn L, ng and feeds (the cell's with both
    transients), or for the given points. Benches run in run_root, at most `workers` at once."""
    run_root = Path(run_root)
    cell = cell_netlist(run_root / "cell")
    if points is None:
        points = [Point(s, c, w, small_tran=(s == CELL), large_tran=(s == CELL))
                  for s in schemes for c in corners for w in widths]
    with ThreadPoolExecutor(max_workers=workers) as benches, \
            ThreadPoolExecutor(max_workers=2 * workers) as outer:
        return list(outer.map(lambda p: measure(p, run_root, cell, benches), points))


# --- the sweeps, the JSON and the plot -------------------------------------------------
TABLE_W = (10, 14, 18, 22, 26)  # um per side: the cell's table at tt/ss/ff
SCHEME_W = (6, 10, 18, 30, 40)  # um per side: every scheme at tt
COMPARE_W = 18  # the drawn size, for the schemes side by side
L_SWEEP = (0.4, 0.5, 0.6)
NG_SWEEP = (1, 2, 4)
R_SWEEP = (0.5, 1.0, 2.0)  # about 25, 50, 100 kohm
CC_SHORT = 200  # um: a 60 pF coupling cmim, a short at 20 GHz
CC_SWEEP = (10, 20, CC_SHORT)  # um, the side of the coupling cmim (drawn: 14)
VSD_SWEEP = (1.6, 1.8)  # V, S/D bias (drawn: 1.7)


def all_points() -> list[Point]:
    """Every point of `python -m orrery.switch`: the cell at tt/ss/ff over TABLE_W with both
    transients; every scheme at tt over SCHEME_W (with both transients at COMPARE_W); the
    cell's L, ng, feed, coupling-cap and S/D-bias sweeps at tt at the drawn W."""
    pts = [Point(CELL, c, w, small_tran=True, large_tran=True) for c in kit.CORNERS for w in TABLE_W]
    pts += [Point(s, "tt", w, small_tran=(w == COMPARE_W), large_tran=(w == COMPARE_W))
            for s in SCHEMES if s != CELL for w in SCHEME_W]
    pts += [Point(CELL, "tt", w) for w in SCHEME_W if w not in TABLE_W]
    pts += [Point(CELL, "tt", COMPARE_W, l_um=l) for l in L_SWEEP if l != 0.4]
    pts += [Point(CELL, "tt", COMPARE_W, ng=n) for n in NG_SWEEP if n != 2]
    pts += [Point(CELL, "tt", COMPARE_W, r_scale=r) for r in R_SWEEP if r != 1.0]
    pts += [Point(CELL, "tt", COMPARE_W, cc_um=c) for c in CC_SWEEP]
    pts += [Point(CELL, "tt", COMPARE_W, vsd_v=v, large_tran=True) for v in VSD_SWEEP]
    return pts


def to_json(figs: list[Figures]) -> dict:
    return {"f_Hz": F_RF, "swing_V": SWING, "v_edge_V": V_EDGE, "tol_rel": TOL_REL,
            "floor_frac": FLOOR_FRAC, "tol_ron": TOL_RON,
            "points": [{**asdict(f), "fom": f.fom, "isolation": f.isolation, "margin_V": f.margin_V,
                        "sanity": sanity(f, cell=f.scheme == CELL)} for f in figs]}


def figures_from_json(data: dict) -> list[Figures]:
    """The Figures a to_json() dict holds (its derived fields dropped)."""
    names = {f.name for f in fields(Figures)}
    return [Figures(**{k: v for k, v in p.items() if k in names}) for p in data["points"]]


def plot(figs: list[Figures], path: Path) -> Path:
    """Gs, Bs, Gcm against W for every scheme at tt; the cell at tt/ss/ff; Gcm/Gs."""
    from .model_report import _plt, _save
    plt = _plt()

    def series(scheme, corner):
        pts = sorted((f for f in figs if f.scheme == scheme and f.corner == corner and f.l_um == 0.4
                      and f.ng == 2 and f.r_scale == 1.0 and f.cc_um is None and f.vsd_v is None),
                     key=lambda f: f.w_um)
        return [f.w_um for f in pts], pts

    def positive(w, y):  # log axes: a negative Gcm/Gs (dc_direct at W 40) is left out
        keep = [(a, b) for a, b in zip(w, y) if b > 0]
        return [a for a, _ in keep], [b for _, b in keep]

    fig, ax = plt.subplots(2, 2, figsize=(11, 8), dpi=90)
    for k, s in enumerate(SCHEMES):
        w, pts = series(s, "tt")
        if not pts:
            continue
        style = dict(color=f"C{k}", lw=2.2 if s == CELL else 1.2)
        ax[0, 0].plot(w, [p.ac["on"]["gs_mS"] for p in pts], "o-", label=f"{s} Gs", **style)
        ax[0, 0].plot(w, [p.ac["on"]["bs_mS"] for p in pts], "x--", label=f"{s} Bs", **style)
        ax[0, 1].semilogy(*positive(w, [p.ac["on"]["gcm_mS"] for p in pts]), "o-", label=s, **style)
        ax[1, 1].semilogy(*positive(w, [p.fom for p in pts]), "o-", label=s, **style)
    for c, ls in zip(kit.CORNERS, ("-", "--", ":")):
        w, pts = series(CELL, c)
        if pts:
            ax[1, 0].plot(w, [p.ac["on"]["gs_mS"] for p in pts], "o" + ls, color="C0", label=f"{CELL} Gs {c}")
            ax[1, 0].plot(w, [p.ac["on"]["bs_mS"] for p in pts], "s" + ls, color="C1", label=f"{CELL} Bs {c}")
            ax[1, 0].plot(w, [p.ac["on"]["gcm_mS"] for p in pts], "^" + ls, color="C2", label=f"{CELL} Gcm {c}")
    ax[0, 0].set_title("series Gs (solid) and Bs (dashed), en on, tt")
    ax[0, 1].set_title("in-phase shunt Gcm per node (en on), tt")
    ax[1, 0].set_title(f"{CELL}: Gs, Bs, Gcm at tt / ss / ff")
    ax[1, 1].set_title("Gcm / Gs (lower is better), tt")
    for a in ax.flat:
        a.set_xlabel("W per side (um)")
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=6, ncol=2 if a is ax[0, 0] else 1)
    for a in (ax[0, 0], ax[0, 1], ax[1, 0]):
        a.set_ylabel("mS at 20 GHz")
    fig.suptitle("orrery coupling switch at 20 GHz (per tank node; .ac, checked by transient Fourier)")
    fig.tight_layout()
    path = Path(path)
    _save(fig, path)
    return path


def tables(data: dict) -> str:
    """Markdown tables of a to_json() dict: the cell per corner and W, the schemes at tt at
    COMPARE_W, the L / ng / feed sweeps, the large-signal Gs and the junction margins."""
    pts = data["points"]

    def drawn(p):
        return (p["l_um"] == 0.4 and p["ng"] == 2 and p["r_scale"] == 1.0 and p["cc_um"] is None
                and p["vsd_v"] is None)

    def opt(x, unit):
        return "drawn" if x is None else f"{x:g} {unit}"

    def fig_cols(p):
        on, off = p["ac"]["on"], p["ac"]["off"]
        return (f"{on['gs_mS']:.3f} | {on['bs_mS']:.3f} | {on['gcm_mS']:.4f} | {on['bcm_mS']:.3f} | "
                f"{off['gs_mS']:.4f} | {off['bs_mS']:.3f} | {off['gcm_mS']:.4f} | {off['bcm_mS']:.3f}")

    head = ("| Gs on | Bs on | Gcm on | Bcm on | Gs off | Bs off | Gcm off | Bcm off |")
    out = [f"The cell ({CELL}) per tank node at {data['f_Hz'] / 1e9:g} GHz, mS (.ac); Ron of one side's "
           "pair at the cell's operating point (DC slope / 1 kHz AC)", "",
           "| corner | W um " + head + " Ron DC ohm | Ron AC ohm | Ron W kohm um | Gcm/Gs | worst .ac/tran ratio |",
           "|---|---" + "|---" * 8 + "|---|---|---|---|---|"]
    for p in sorted((p for p in pts if p["scheme"] == CELL and drawn(p) and p["check"]),
                    key=lambda p: ("tt ss ff".split().index(p["corner"]), p["w_um"])):
        worst = max(v for st in p["check"].values() for v in st.values())
        r = p["ron"]
        out.append(f"| {p['corner']} | {p['w_um']:g} | {fig_cols(p)} | {r['dc_ohm']:.1f} | {r['ac_ohm']:.1f} | "
                   f"{r['w_kohm_um']:.2f} | {p['fom']:.4f} | {worst:.3f} |")
    out += ["", f"Schemes at tt, W {COMPARE_W} um per side (mS per tank node)", "",
            "| scheme " + head + " Gcm/Gs | |Ys on|/|Ys off| | margin V |", "|---" + "|---" * 8 + "|---|---|---|"]
    for p in pts:
        if p["corner"] == "tt" and p["w_um"] == COMPARE_W and drawn(p):
            out.append(f"| {p['scheme']} | {fig_cols(p)} | {p['fom']:.4f} | {p['isolation']:.1f} | {p['margin_V']:+.3f} |")
    out += ["", "Variants of the cell at tt", "",
            "| corner | W um | L um | ng | feed R scale | coupling cmim | vsd " + head + " Gcm/Gs | Ron DC ohm |",
            "|---|---|---|---|---|---|---" + "|---" * 8 + "|---|---|"]
    for p in pts:
        if p["scheme"] == CELL and not drawn(p):
            out.append(f"| {p['corner']} | {p['w_um']:g} | {p['l_um']:g} | {p['ng']} | {p['r_scale']:g} | "
                       f"{opt(p['cc_um'], 'um')} | {opt(p['vsd_v'], 'V')} | {fig_cols(p)} | {p['fom']:.4f} | "
                       f"{p['ron']['dc_ohm']:.1f} |")
    out += ["", "Large signal (transient, 0.56 V per port), en on: Gs at the lock edge (0.8 V across "
            "the switch) and fully opposite (1.12 V), against the small-signal .ac Gs; the largest "
            "V(S/D) - V(well) over the cycle (on/off, in/anti-phase, both sides)", "",
            "| scheme | corner | W um | coupling cmim | vsd | Gs small | Gs edge | Gs full | edge/small | Gcm small | "
            "Gcm large | margin V | settle |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in pts:
        if p["large"]:
            e, f, on = p["large"]["edge"]["on"], p["large"]["full"]["on"], p["ac"]["on"]
            out.append(f"| {p['scheme']} | {p['corner']} | {p['w_um']:g} | {opt(p['cc_um'], 'um')} | "
                       f"{opt(p['vsd_v'], 'V')} | {on['gs_mS']:.3f} | {e['gs_mS']:.3f} | "
                       f"{f['gs_mS']:.3f} | {e['gs_mS'] / on['gs_mS']:.3f} | {on['gcm_mS']:.4f} | "
                       f"{f['gcm_mS']:.4f} | {p['margin_V']:+.3f} | {p['large']['settle']:.2%} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=kit.BUILD / "main" / "switch",
                    help="run folder: benches under it, switch.json and the plot in it")
    ap.add_argument("--png", type=Path, default=kit.REPO / "reports" / "coupling_switch.png")
    ap.add_argument("--from", dest="src", type=Path,
                    help="no simulation: the tables and the plot from a switch.json")
    a = ap.parse_args(argv)
    if a.src:
        data = json.loads(a.src.read_text())
        plot(figures_from_json(data), a.png)
        print(tables(data))
        return 0
    a.out.mkdir(parents=True, exist_ok=True)
    figs = characterise(a.out, points=all_points())
    data = to_json(figs)
    write_atomic(a.out / "switch.json", json.dumps(data, indent=1))
    plot(figs, a.png)
    bad = [(f"{p['scheme']} {p['corner']} W{p['w_um']:g}", p["sanity"]) for p in data["points"]
           if p["sanity"] and p["scheme"] == CELL]
    failed = [f"{f.scheme} {f.corner} W{f.w_um:g}: {k} {r:.2f}" for f in figs for st, rs in f.check.items()
              for k, r in rs.items() if r > 1]
    print(tables(data))
    print(f"{len(figs)} points; {a.out / 'switch.json'}; {a.png}")
    for what, b in bad:
        print(f"SANITY {what}: {b}")
    for x in failed:
        print(f"CHECK FAILED (.ac against transient): {x}")
    return 1 if bad or failed else 0


if __name__ == "__main__":
    sys.exit(main())
