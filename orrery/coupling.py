"""Tank and coupling switch designed together (the co-design record, reports/coupling.md).

    python -m orrery.coupling [--out build/coupling] [--short]      (`make coupling`)

The quad-core rows are decided by the coupling switch's conductance against the tank and by
what the switch costs each tank when it is on. This module measures, at schematic level:

  tank candidates   TANKS: the core netlist with its tank re-sized (coil, fixed caps, varactor,
                    tail current); bare and with the in-phase loading of a ring (two switch
                    cells whose far ends copy the core: coupled_cores' replica links): f0,
                    swing, power, the band at vtune 0 / 1.2 / 2.4 V, and the ROOM left in the
                    tank for the trim bank and the tail filter (below); the passive tank's Q
                    and R at tt (orrery/tank.py).
  lock              the dual core's lock edge from transients (coupled_cores.lock_edge)
                    against the model: the lock range of a dual core is
                        df/f0 = 1/(Q r) = w L Gs          (eq. 3.25, RT = Q w L, r = RT Gs)
                    with Gs the switch cell's series conductance (orrery/switch.py) and L the
                    coil's inductance (orrery/inductor.py); the phasor solve with the cell's
                    susceptance (beta = Bs/Gs) is the exact first-harmonic form of the same.
  ring              four cores in a ring at the worst 2.5 % pattern of the model's search
                    (coupled.worst_case): all lock, in phase, at tt/ss/ff; link phases against
                    the model. This is the ring_lock row on the schematic view.
  gain              6.02 dB - loading penalty (loaded against bare core phase noise,
                    orrery/loaded_core.py) - residual-mismatch penalty after trim (model).

ROOM: extraction adds wiring capacitance; on today's layout it is C_EXT per side (measured:
the extracted core's band against the schematic's, converted to capacitance with the coil's
L; it is a capacitance, not a ratio, so it carries over to a re-sized tank). The room is the
capacitance per side (single-ended) that can still be added before the band's top, with the
switches on and C_EXT added, falls to 21 GHz at the worst corner.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import coupled as cm
from . import coupled_cores as cc
from . import coupled_tran
from . import kit, measure, netlist, ngspice, spec, switch, tank, write_atomic
from .inductor import Inductor2

CORE_SCH = kit.REPO / "design" / "core" / "lc_core.sch"
SWITCH_SCH = kit.REPO / "design" / "coupling_switch" / "coupling_switch.sch"
REPORT = kit.REPO / "reports" / "coupling.md"
SPREAD = 0.025         # the specification's worst-case relative tank spread (ring_lock row)
LOCK_MARGIN = 1.3      # the issue's lock-range margin at that spread
RING_CELLS = 2         # switch cells on each core of a ring
F_LO, F_HI = 19e9, 21e9  # Hz, the band the tuning row must cover
# Extraction's wiring capacitance per side (F), per corner: today's flow (build/main, tank A)
# extracted against schematic band at vtune 2.4 V, C = 1/((2 pi f)^2 L) with the coil's L.
# Re-measured by `make coupling` from build/main/results.json when it exists.
C_EXT_DEFAULT = 22e-15
GAIN_IDEAL_DB = 10 * math.log10(4)
TRIM_RESIDUAL = 0.005  # relative spread left after a 4-bit trim: 3 LSB of a +-1.25 % range (bound)


class CouplingError(RuntimeError):
    pass


# ------------------------------------------------------------------ tank candidates
@dataclass(frozen=True)
class Tank:
    name: str
    coil_d: float          # um, inductor2 inner diameter (w 10 um, one turn)
    cmim: float            # um, side of each fixed antiparallel cap_cmim
    nx: int                # varactor cells
    mirror_w: float        # um, tail device XM3 (its ng keeps 3 um fingers): the tail current
    why: str

    @property
    def overrides(self) -> dict:
        return {"XL1": {"d": f"{self.coil_d:g}u"}, "XL2": {"d": f"{self.coil_d:g}u"},
                "XC1": {"w": f"{self.cmim:g}u", "l": f"{self.cmim:g}u"},
                "XC2": {"w": f"{self.cmim:g}u", "l": f"{self.cmim:g}u"},
                "XC3": {"Nx": str(self.nx)},
                "XM3": {"w": f"{self.mirror_w:g}u", "ng": str(int(round(self.mirror_w / 3)))}}

    def coil(self) -> Inductor2:
        return Inductor2(10e-6, 2.1e-6, self.coil_d * 1e-6, 1)


TANKS = {
    "A": Tank("A", 112, 2.6, 10, 36, "the coil re-sized on the EM (d 100 -> 112 um: L back to about 256 pH "
              "per side, the highest RT) and the varactor; the fixed cmims at 2.6 um (the layout's "
              "smallest DRC-clean size) for room"),
    "A9": Tank("A9", 112, 2.6, 9, 36, "as A with one varactor cell less: more room, a narrower band "
               "and a larger share of the pair's current-dependent capacitance (frequency pushing)"),
    "B": Tank("B", 100, 3.0, 10, 42, "the previous coil (d 100 um: about 13 % less L on the EM), 3 um "
              "cmims, 17 % more tail current to hold the swing"),
}
CHOSEN = "A"


def variant(text: str, overrides: dict, where: str = "netlist") -> str:
    """The netlist with device parameters replaced: {instance: {param: value}}; every named
    instance and parameter must exist exactly once."""
    seen = set()
    out = []
    for line in text.splitlines():
        words = line.split()
        inst = words[0] if words else ""
        if inst in overrides:
            seen.add(inst)
            for key, val in overrides[inst].items():
                line, n = re.subn(rf"(?<=\s){re.escape(key)}=\S+", f"{key}={val}", line)
                if n != 1:
                    raise CouplingError(f"{where}: {inst} has {n} '{key}=' fields, expected 1")
        out.append(line)
    missing = set(overrides) - seen
    if missing:
        raise CouplingError(f"{where}: no instance {sorted(missing)}")
    return "\n".join(out) + "\n"


def tank_netlist(t: Tank, out_dir: Path) -> Path:
    base = netlist.netlist(CORE_SCH, Path(out_dir) / "schematic")
    path = Path(out_dir) / f"lc_core_{t.name}.spice"
    write_atomic(path, variant(base.read_text(), t.overrides, str(base)))
    return path


def schematic_tank() -> dict:
    """The tank sizes lc_core.sch holds now, in Tank's terms (so a test can hold it to CHOSEN)."""
    devs = netlist.subckt_devices(netlist.netlist(CORE_SCH, kit.BUILD / "coupling_sizes"))
    v = netlist.spice_value
    return {"coil_d": round(v(devs["XL1"]["d"]) * 1e6, 3), "cmim": round(v(devs["XC1"]["w"]) * 1e6, 3),
            "nx": int(devs["XC3"]["Nx"]), "mirror_w": round(v(devs["XM3"]["w"]) * 1e6, 3)}


def switch_netlist(out_dir: Path, w_um: float | None = None) -> Path:
    """The coupling_switch cell (optionally re-sized) with its n-well junctions inside."""
    cell = switch.cell_netlist(Path(out_dir))
    text = cell.read_text()
    if w_um is not None:
        text = switch.variant(text, w_um=w_um)
    path = Path(out_dir) / (f"coupling_switch_w{w_um:g}.spice" if w_um else "coupling_switch_wells.spice")
    write_atomic(path, with_wells(text, str(cell)))
    return path


def with_wells(text: str, where: str) -> str:
    """The cell's netlist with its n-well junction stand-ins (switch.well_include) written inside
    its subckt: one self-contained file for the benches' run folders."""
    return netlist.insert_in_subckt(text, switch.well_include(text, where).splitlines(), where)


# ------------------------------------------------------------------ measurements
def c_se(f: float, L: float) -> float:
    """Single-ended tank capacitance resonating with L at f."""
    return 1.0 / ((2 * math.pi * f) ** 2 * L)


def f_with(f: float, L: float, c_add: float) -> float:
    """The resonance f moves to when c_add is added per side."""
    return 1.0 / (2 * math.pi * math.sqrt(L * (c_se(f, L) + c_add)))


def room(f_top: float, L: float, c_ext: float, f_hi: float = F_HI) -> float:
    """Capacitance per side (F) that can still be added before the top of the band falls to
    f_hi, once extraction adds c_ext: C(f_hi) - (C(f_top) + c_ext)."""
    return c_se(f_hi, L) - (c_se(f_top, L) + c_ext)


def evaluate_tank(t: Tank, root: Path, sw: Path, corners=tuple(kit.CORNERS), c_ext=None,
                  workers: int = 2) -> dict:
    """Bare and ring-loaded core of one tank candidate at every corner, its tank at tt, room."""
    root = Path(root)
    core = tank_netlist(t, root / "net")
    bare = measure.measure_core(core, root / "bare", corners=corners, workers=workers)
    L = t.coil().inductance()
    out = {"tank": asdict(t), "L_se_H": L, "corners": {}}
    for c in corners:
        lb = cc.replica_runs(root, core, sw, c, RING_CELLS, (0.0, kit.VDD, kit.VBULK), "loaded", workers)
        band = [r.f_osc[0] for r in lb]
        ce = (c_ext or {}).get(c, C_EXT_DEFAULT)
        out["corners"][c] = {
            "bare": {k: bare[c][k] for k in ("f0_ghz", "amp_v", "power_mw")} | {"band_hz": bare[c]["band"]["f0"]},
            "loaded": {"f0_ghz": band[1] / 1e9, "amp_v": float(lb[1].amp[0]), "power_mw": lb[1].power_w * 1e3,
                       "band_hz": band, "junction_v": max(r.junction_v for r in lb)},
            "c_ext_F": ce, "room_F": room(max(band), L, ce),
        }
    tk = tank.measure(root / "tank", "tt", dut=core)
    f0 = out["corners"].get("tt", next(iter(out["corners"].values())))["loaded"]["f0_ghz"] * 1e9
    Q = tk["tank"]["Q_phase"]
    out["tt_tank"] = {"Q": Q, "Q_parts": tk["tank"]["Q_parts"], "L_d_H": tk["tank"]["L_d_H"],
                      "RT_ohm": Q * 2 * math.pi * f0 * tk["tank"]["L_d_H"] / 2}
    return out


def model_edge(f0: float, L: float, gs: float) -> float:
    """Eq. 3.25 in the switch's terms: the dual core's lock range df/f0 = w L Gs."""
    return 2 * math.pi * f0 * L * gs


def ring_case(root: Path, core: Path, sw: Path, corner: str, Q: float, r: float, beta: float,
              spread: float = SPREAD, cal: cc.Calibration | None = None, workers: int = 2) -> dict:
    """Four cores in a ring at the model's worst pattern for `spread`; transient and model."""
    net = cm.ring(4)
    wc = cm.worst_case(net, spread, Q, r)
    cal = cal or cc.calibrate(Path(root) / f"cal_ring_{corner}", core, sw, corner, RING_CELLS, workers=workers)
    setup = cal.setup(wc.f0s, [(i, j) for i, j, _ in net.links])
    res = cc.run(Path(root) / f"ring_{corner}_{spread:g}", core, sw, corner, setup)
    sol = cm.solve_phasor(net, wc.f0s, Q, r, beta=beta)
    phasor = [float(np.degrees(coupled_tran.wrap(sol.phase[j] - sol.phase[i]))) for i, j, _ in net.links]
    return {"corner": corner, "spread": spread, "pattern": [float(x) for x in wc.f0s],
            "vtunes": list(setup.vtunes), "locked": res.locked, "cores_locked": res.cores_locked,
            "link_deg": res.link_deg, "model_link_deg": [float(x) for x in np.degrees(cm.link_phases(net, wc.f0s, Q, r))],
            "phasor_link_deg": phasor if sol.locked else [math.nan] * 4, "model_locked": bool(sol.locked),
            "amp_v": [float(a) for a in res.amp], "f_ghz": float(np.mean(res.f_osc)) / 1e9,
            "junction_v": res.junction_v, "power_mw": res.power_w * 1e3, "cpu_s": res.cpu_s}


# ------------------------------------------------------------------ lock at one corner
EDGE_BRACKET = (0.015, 0.06)  # relative mismatch: the dual core locks at the first, not the second
EDGE_ROUNDS = 3               # k-section rounds: (0.045)/(workers+1)^3 = 0.17 % with 2 workers
MODEL_TOL = 0.15              # the issue's: dual-core lock range from transient against the model


def switch_point(root: Path, cell: Path, corner: str, w_um: float, cal: cc.Calibration) -> dict:
    """The cell's 20 GHz figures (on) at the chosen W: small signal and at the lock edge's swing,
    each port at the corner's own single-ended swing (half the calibrated core's differential
    amplitude at vtune = VDD: 0.43 V at ss against 0.55 V at tt, and Gs at the edge rises with a
    smaller swing)."""
    swing = round(cal.amp_at(kit.VDD) / 2, 3)
    with ThreadPoolExecutor(max_workers=2) as pool:
        f = switch.measure(switch.Point(switch.CELL, corner, w_um, swing_v=swing, large_tran=True),
                           Path(root), cell, pool)
    on = f.ac["on"]
    edge = f.large.get("edge", {}).get("on", {})
    return {"swing_v": swing, "gs_mS": on["gs_mS"], "bs_mS": on["bs_mS"], "gcm_mS": on["gcm_mS"], "bcm_mS": on["bcm_mS"],
            "ccm_fF": on["ccm_fF"], "gs_edge_mS": edge.get("gs_mS", math.nan),
            "bs_edge_mS": edge.get("bs_mS", math.nan), "junction_v": f.margin_V,
            "ron_w_kohm_um": f.ron["w_kohm_um"]}


def corner_point(root: Path, core: Path, sw: Path, corner: str, Q: float, L: float, sp: dict,
                 workers: int = 2, ring: bool = True, cal: cc.Calibration | None = None) -> dict:
    """At one corner: calibration (ring loading), the dual core's lock edge by transients against
    the model, and the ring of four at the worst 2.5 % pattern."""
    root = Path(root)
    cal = cal or cc.calibrate(root / f"cal_{corner}", core, sw, corner, RING_CELLS, workers=workers)
    edge = cc.lock_edge(root / f"edge_{corner}", core, sw, cal, *EDGE_BRACKET, EDGE_ROUNDS, workers)
    f0 = float(cal.f(kit.VDD))
    gs, bs = sp["gs_mS"] * 1e-3, sp["bs_mS"] * 1e-3
    rt = Q * 2 * math.pi * f0 * L
    r = 1 / (gs * rt)
    beta = bs / gs
    k_max, theta_max = cm.lock_limit_dual(Q, r, beta)
    out = {"corner": corner, "f0_ghz": f0 / 1e9, "cal": {"vtune": list(cal.vtune), "f0": list(cal.f0),
           "amp": list(cal.amp)}, "Q": Q, "L_se_H": L, "RT_ohm": rt, "r": r, "beta": beta,
           "edge": edge.edge, "edge_lo": edge.lo, "edge_hi": edge.hi, "edge_cases": edge.cases,
           "model_edge": model_edge(f0, L, gs), "phasor_edge": k_max / Q,
           "model_edge_large": model_edge(f0, L, sp["gs_edge_mS"] * 1e-3),
           "margin": edge.lo / SPREAD, "switch": sp}
    if ring:
        out["ring"] = ring_case(root, core, sw, corner, Q, r, beta, cal=cal, workers=workers)
    return out


def model_failures(p: dict, tol: float = MODEL_TOL, key: str = "model_edge") -> list[str]:
    """The transient's lock edge against the model's, relative: |edge/model - 1| <= tol."""
    edge, model = p.get("edge"), p.get(key)
    if edge is None or model is None or not (edge > 0 and model > 0):
        return [f"{p.get('corner')}: lock edge or {key} missing or not positive ({edge}, {model})"]
    err = edge / model - 1
    return [] if abs(err) <= tol else [f"{p['corner']}: transient edge {edge:.4%} is {err:+.1%} off "
                                       f"the model's {model:.4%} ({key}; tolerance {tol:.0%})"]


def core_coil(core: Path) -> Inductor2:
    d = netlist.subckt_devices(core)["XL1"]
    v = netlist.spice_value
    return Inductor2(v(d["w"]), v(d["s"]), v(d["d"]), int(d["nr_r"]))


def drawn_w(cell: Path) -> float:
    """Total W per side of the cell as drawn (um)."""
    return sum(netlist.spice_value(d.params["w"]) for d in switch.pairs(cell.read_text(), str(cell))["p"]) * 1e6


JUST_PAST = (0.9, 1.1)  # the ring at these multiples of the dual core's measured lock edge


def short_form(root: Path, Q: float, corners=tuple(kit.CORNERS), workers: int = 2) -> dict:
    """The chosen point (the schematics as drawn), as CI runs it: per corner the switch cell's
    figures, the dual core's lock edge against the model, the ring of four at the worst 2.5 %
    pattern; at tt the ring just either side of the measured edge (JUST_PAST). Q: the tank's."""
    root = Path(root)
    core = netlist.netlist(CORE_SCH, root / "net")
    cell = switch.cell_netlist(root / "net")
    sw = switch_netlist(root / "net")
    L = core_coil(core).inductance()
    w = drawn_w(cell)
    out = {"w_um": w, "Q": Q, "spread": SPREAD, "corners": {}}

    def at(c):
        cal = cc.calibrate(root / f"cal_{c}", core, sw, c, RING_CELLS, workers=workers)
        sp = switch_point(root / "switch", cell, c, w, cal)
        return cal, corner_point(root, core, sw, c, Q, L, sp, workers, cal=cal)

    # the corners side by side: each ends in a ring that is one ngspice run, which alone would
    # leave the other core idle
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        done = {c: f.result() for c, f in {c: pool.submit(at, c) for c in corners}.items()}
        cals = {c: cal for c, (cal, _) in done.items()}
        out["corners"] = {c: p for c, (_, p) in done.items()}
        if "tt" in corners:
            p = out["corners"]["tt"]
            past = {f"{k:g}": pool.submit(ring_case, root, core, sw, "tt", Q, p["r"], p["beta"], spread=k * p["edge"],
                                          cal=cals["tt"], workers=workers) for k in JUST_PAST}
            out["just_past"] = {k: f.result() for k, f in past.items()}
    return out


def schematic_meas(res: dict) -> dict:
    """{corner: {cores_locked: n}}: the ring_lock row's figure on the schematic view."""
    return {c: {"cores_locked": p["ring"]["cores_locked"]} for c, p in res["corners"].items() if "ring" in p}


# ------------------------------------------------------------------ the full record
W_SWEEP = (10, 14, 26)  # um per side: the dual core's lock edge at tt against the model (and the drawn W)
# Room the trim bank needs at the top of the band, relative to the tank's C there: its off-state
# capacitance (a 4-bit bank spanning the 2.5 % spread is 5 % of C in range; with an on/off ratio
# of about 3 its off part is about half that, 2.5 %) plus half the spread (the slowest core sets
# the quad's top with its code 0: 1.25 % in f is 2.5 % in C). The tail filter adds none.
TRIM_ROOM_REL = 0.05


def loaded_pn(root: Path, core: Path, sw_cell: Path, corners, links: int = RING_CELLS) -> dict:
    """Bare against ring-loaded core (LTV, orrery/loaded_core.py) at each corner."""
    from . import loaded_core
    root = Path(root)
    loaded = loaded_core.build(core, sw_cell, root / "lc_core_loaded.spice", links=links)
    return {c: loaded_core.measure_corner(root / c, c, core, sw_cell, loaded, links=links).figures
            for c in corners}


def gain(pen_db: float, Q: float, r: float, residual: float = TRIM_RESIDUAL) -> dict:
    """The quad-core gain the loading and the trim's residual mismatch leave (at 1 MHz, 1/f^2):
    6.02 dB - loading penalty - the dual core's penalty (eq. 3.68) at the residual spread."""
    res_db = float(cm.penalty_db(Q * residual, r))
    return {"loading_db": pen_db, "residual": residual, "residual_db": res_db,
            "gain_db": GAIN_IDEAL_DB - max(pen_db, 0.0) - res_db}


def run(root: Path = kit.BUILD / "coupling", flow_dir: Path = kit.BUILD / "main", workers: int | None = None) -> dict:
    """Everything reports/coupling.md says, at schematic level: the switch cell's sweeps, the
    tank candidates, the chosen point at tt/ss/ff (lock edges, the ring, loaded phase noise),
    lock edges against W at tt. Written to root/coupling.json; `choose` reads it."""
    root = Path(root)
    slots = max(1, (workers or measure.jobs()) // 2)  # each task runs up to two ngspice at once
    core = netlist.netlist(CORE_SCH, root / "net")
    cell = switch.cell_netlist(root / "net")
    sw = switch_netlist(root / "net")
    w = drawn_w(cell)
    L = core_coil(core).inductance()
    chosen = TANKS[CHOSEN]
    if schematic_tank() != {"coil_d": chosen.coil_d, "cmim": chosen.cmim, "nx": chosen.nx, "mirror_w": chosen.mirror_w}:
        raise CouplingError(f"{CORE_SCH} does not hold tank {CHOSEN}: {schematic_tank()} against {chosen}")
    c_ext = extraction_c(flow_dir, L)
    with ThreadPoolExecutor(max_workers=slots) as pool:
        f_tanks = {n: pool.submit(evaluate_tank, t, root / f"tank_{n}", sw, tuple(kit.CORNERS), c_ext)
                   for n, t in TANKS.items()}
        f_switch = pool.submit(switch.characterise, root / "switch_sweep", points=switch.all_points(), workers=2)
        f_pn = pool.submit(loaded_pn, root / "pn", core, cell, tuple(kit.CORNERS))
        f_pn_alt = {n: pool.submit(loaded_pn, root / f"pn_{n}", tank_netlist(t, root / f"pn_{n}" / "net"), cell, ("tt",))
                    for n, t in TANKS.items() if n != CHOSEN}
        tanks = {n: f.result() for n, f in f_tanks.items()}
        Q = tanks[CHOSEN]["tt_tank"]["Q"]
        cals = {c: pool.submit(cc.calibrate, root / f"cal_{c}", core, sw, c, RING_CELLS) for c in kit.CORNERS}
        cals = {c: f.result() for c, f in cals.items()}
        sps = {c: pool.submit(switch_point, root / "switch", cell, c, w, cals[c]) for c in kit.CORNERS}
        sps = {c: f.result() for c, f in sps.items()}
        f_pts = {c: pool.submit(corner_point, root, core, sw, c, Q, L, sps[c], cal=cals[c]) for c in kit.CORNERS}
        f_w = {}
        for wx in W_SWEEP:
            f_w[wx] = pool.submit(edge_point, root / f"w{wx:g}", core, cell, switch_netlist(root / "net", w_um=wx),
                                  wx, Q, L)
        f_b = pool.submit(edge_point, root / "tank_B_edge", tank_netlist(TANKS["B"], root / "tank_B_edge" / "net"),
                          cell, sw, w, tanks["B"]["tt_tank"]["Q"], TANKS["B"].coil().inductance())
        pts = {c: f.result() for c, f in f_pts.items()}
        p = pts["tt"]
        f_past = {f"{k:g}": pool.submit(ring_case, root, core, sw, "tt", Q, p["r"], p["beta"],
                                        spread=k * p["edge"], cal=cals["tt"]) for k in JUST_PAST}
        res = {"w_um": w, "Q": Q, "spread": SPREAD, "corners": pts, "tanks": tanks,
               "just_past": {k: f.result() for k, f in f_past.items()},
               "w_sweep": {f"{wx:g}": f.result() for wx, f in f_w.items()} | {f"{w:g}": {k: v for k, v in p.items() if k != "ring"}},
               "tank_B_edge": f_b.result(), "pn": f_pn.result(), "c_ext_F": c_ext,
               "pn_alt": {n: f.result() for n, f in f_pn_alt.items()}}
        res["switch_sweep"] = switch.to_json(f_switch.result())
    write_atomic(root / "coupling.json", json.dumps(res, indent=1, default=float))
    return json.loads((root / "coupling.json").read_text())  # the same numbers the report reads later


def edge_point(root: Path, core: Path, cell: Path, sw: Path, w_um: float, Q: float, L: float) -> dict:
    """The dual core's lock edge at tt against the model, for one core and one switch size."""
    cal = cc.calibrate(Path(root) / "cal_tt", core, sw, "tt", RING_CELLS)
    sp = switch_point(Path(root) / "switch", cell, "tt", w_um, cal)
    return corner_point(root, core, sw, "tt", Q, L, sp, ring=False, cal=cal)


def extraction_c(flow_dir: Path, L: float) -> dict:
    """Extraction's wiring capacitance per side and corner (F): the flow's C-only extracted band
    top against the schematic's, as capacitance on the coil's L; C_EXT_DEFAULT without a flow run."""
    res = Path(flow_dir) / "results.json"
    if not res.is_file():
        return {c: C_EXT_DEFAULT for c in kit.CORNERS}
    meas = json.loads(res.read_text())["meas"]
    out = {}
    for c in kit.CORNERS:
        fs, fx = max(meas["schematic"][c]["band"]["f0"]), max(meas["extracted_c"][c]["band"]["f0"])
        out[c] = c_se(fx, L) - c_se(fs, L)
    return out


# ------------------------------------------------------------------ the choice
FOM_ROW = "core_fom"
# The loading penalty the quad gain is charged: the worst, without the switch channels' noise (it
# cancels in the quad's common phase), of the tank's own 1/f^2 part, the whole white part and
# L(1 MHz) itself, each loaded against bare (orrery/loaded_core.py)
LOADING_KEYS = ("carrier_white_1M_no_channels", "white_1M_no_channels", "L_1M_no_channels")


def _row_limit(rid: str) -> float:
    return next(r.limit for r in spec.load().rows if r.id == rid)


def tank_verdict(name: str, ev: dict, edge_tt: dict | None, pn: dict | None) -> dict:
    """One candidate against the co-design's criteria (numbers; None where not measured)."""
    worst_room = min(v["room_F"] for v in ev["corners"].values())
    need = TRIM_ROOM_REL * c_se(F_HI, ev["L_se_H"])
    fom_lim = _row_limit(FOM_ROW)
    L = ev["L_se_H"]
    bottom = max(f_with(min(v["bare"]["band_hz"]), L, v["c_ext_F"]) for v in ev["corners"].values())
    out = {"room_F": float(worst_room), "room_need_F": need, "room_ok": bool(worst_room >= need),
           "bottom_hz": bottom, "bottom_ok": bool(bottom <= F_LO),
           "power_mw": max(v["bare"]["power_mw"] for v in ev["corners"].values()),
           "Q": ev["tt_tank"]["Q"], "RT_ohm": ev["tt_tank"]["RT_ohm"]}
    if edge_tt:
        out |= {"edge_tt": edge_tt["edge"], "margin_tt": edge_tt["edge_lo"] / SPREAD}
    if pn:
        f = next(iter(pn.values()))
        out |= {"fom_bare_tt": f["bare"]["fom"], "fom_loaded_tt": f["loaded"]["no_channels"]["fom"],
                "fom_ok_tt": max(f["bare"]["fom"], f["loaded"]["no_channels"]["fom"]) <= fom_lim}
    return out


def choose(res: dict) -> dict:
    """The chosen point against every criterion of the issue, and the candidates side by side."""
    pts, pn = res["corners"], res["pn"]
    fom_lim = _row_limit(FOM_ROW)
    per = {}
    for c, p in pts.items():
        f = pn[c]
        pen = max(f["penalty_db"][k] for k in LOADING_KEYS)
        per[c] = {"margin": p["edge_lo"] / SPREAD, "ring_locked": p["ring"]["cores_locked"],
                  "model_err": p["edge"] / p["model_edge_large"] - 1,
                  "junction_v": max(p["ring"]["junction_v"], p["switch"]["junction_v"]),
                  "fom_bare": f["bare"]["fom"], "fom_loaded": f["loaded"]["no_channels"]["fom"],
                  **gain(pen, p["Q"], p["r"])}
    chosen = res["tanks"][CHOSEN]
    checks = {
        "lock margin >= 1.3 at every corner": all(v["margin"] >= LOCK_MARGIN for v in per.values()),
        "ring of four locks at every corner": all(v["ring_locked"] == 4 for v in per.values()),
        "dual edge within 15 % of the model": all(abs(v["model_err"]) <= MODEL_TOL for v in per.values()),
        "junctions reverse-biased": all(v["junction_v"] < 0 for v in per.values()),
        "quad gain >= 5.2 dB": all(v["gain_db"] >= _row_limit("quad_pn_gain") for v in per.values()),
        "FoM (bare and loaded, schematic) met": all(max(v["fom_bare"], v["fom_loaded"]) <= fom_lim
                                                   for v in per.values()),
        "room for the trim at every corner": tank_verdict(CHOSEN, chosen, None, None)["room_ok"],
        "bare band reaches 19 GHz (extraction estimated)": tank_verdict(CHOSEN, chosen, None, None)["bottom_ok"],
    }
    cands = {n: tank_verdict(n, ev, pts["tt"] if n == CHOSEN else res.get(f"tank_{n}_edge"),
                             {"tt": pn["tt"]} if n == CHOSEN else res.get("pn_alt", {}).get(n))
             for n, ev in res["tanks"].items()}
    return {"per_corner": per, "checks": checks, "candidates": cands, "all_met": all(checks.values())}


# ------------------------------------------------------------------ the report
PNG = REPORT.with_name("coupling_tradeoff.png")
PNG_SWITCH = REPORT.with_name("coupling_switch.png")


def plot(res: dict, png: Path = PNG) -> Path:
    """Lock range against W (model, transient), link phase against mismatch (transient, model),
    the candidates' bands against 19-21 GHz, loaded against bare phase noise."""
    from .model_report import _plt, _save
    plt = _plt()

    fig, ax = plt.subplots(2, 2, figsize=(11, 8), dpi=90)
    a = ax[0, 0]
    ws = sorted(res["w_sweep"], key=float)
    pw = [res["w_sweep"][k] for k in ws]
    x = [float(k) for k in ws]
    a.plot(x, [100 * p["model_edge"] for p in pw], "o--", label="model, small-signal Gs (eq. 3.25)")
    a.plot(x, [100 * p["model_edge_large"] for p in pw], "s-", label="model, Gs at the edge's swing")
    a.plot(x, [100 * p["edge"] for p in pw], "k^", ms=8, label="transient (dual core, tt)")
    for (c, p), m in zip(((c, p) for c, p in res["corners"].items() if c != "tt"), ("v", "D")):
        a.plot([res["w_um"]], [100 * p["edge"]], m, ms=8, label=f"transient {c}")
    a.axhline(100 * LOCK_MARGIN * SPREAD, color="r", lw=1, label=f"{LOCK_MARGIN} x {SPREAD:.1%}")
    a.set_xlabel("switch W per side (um)")
    a.set_ylabel("dual-core lock range (% of f0)")
    a.set_title("lock range against switch width")
    a = ax[0, 1]
    for k, (c, p) in enumerate(res["corners"].items()):
        d = np.array(sorted((x[0], x[2]) for x in p["edge_cases"] if x[1]))
        a.plot(100 * d[:, 0], d[:, 1], "o", color=f"C{k}", label=f"transient {c}")
        dd = np.linspace(0, p["model_edge_large"], 50)
        a.plot(100 * dd, np.degrees(np.arcsin(np.clip(dd / p["model_edge_large"], -1, 1))), "-", color=f"C{k}",
               lw=1, label=f"asin(d / model edge) {c}")
    a.set_xlabel("tank mismatch (% of f0)")
    a.set_ylabel("link phase (deg)")
    a.set_title("dual core: phase against mismatch, locked points")
    a = ax[1, 0]
    for k, (n, ev) in enumerate(res["tanks"].items()):
        for j, (c, v) in enumerate(ev["corners"].items()):
            band = np.array(v["loaded"]["band_hz"])
            L = ev["L_se_H"]
            ext = [1 / (2 * math.pi * math.sqrt(L * (c_se(f, L) + v["c_ext_F"]))) for f in band]
            a.plot([3 * k + j] * 2, [min(ext) / 1e9, max(ext) / 1e9], "-", lw=6, color=f"C{k}",
                   label=n if j == 0 else None)
    a.axhspan(19, 21, color="g", alpha=0.15, label="19-21 GHz")
    a.set_xticks(range(3 * len(res["tanks"])), [f"{n} {c}" for n in res["tanks"] for c in kit.CORNERS],
                 rotation=45, fontsize=7)
    a.set_ylabel("GHz")
    a.set_title("band with the ring's switches on, extraction estimated")
    a = ax[1, 1]
    cs = list(res["pn"])
    a.plot(cs, [res["pn"][c]["bare"]["L_1M"] for c in cs], "o-", label="bare core")
    a.plot(cs, [res["pn"][c]["loaded"]["L_1M"] for c in cs], "s-", label="ring-loaded, switch channels counted")
    a.plot(cs, [res["pn"][c]["loaded"]["no_channels"]["L_1M"] for c in cs], "^-",
           label="ring-loaded, channels cancel in the quad")
    a.set_ylabel("L(1 MHz) dBc/Hz (schematic, LTV)")
    a.set_title(f"tank {CHOSEN}: phase noise with the switches on and in phase")
    for a in ax.flat:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6)
    fig.suptitle(f"orrery: tank {CHOSEN} and the coupling switch ({res['w_um']:g} um per side), schematic view")
    fig.tight_layout()
    _save(fig, png)
    return png


def _ok(b: bool) -> str:
    return "met" if b else "NOT met"


def report(res: dict) -> str:
    ch, t = res["choice"], TANKS[CHOSEN]
    tt = res["corners"]["tt"]
    L = tt["L_se_H"]
    lines = [
        "# Tank and coupling switch, designed together",
        "",
        "Regenerated by `make coupling` (orrery/coupling.py; schematic view, VDD 1.2 V, vtune 1.2 V unless a "
        "band is named; tt 27 C, ss 125 C, ff -40 C). Every number below is measured by that run; the "
        "benches are benches/coupling/cores.spice (coupled transistor-level cores), benches/switch/ "
        "(the cell's two-port), benches/pn/ (LTV phase noise) and the tank benches.",
        "",
        "## The choice",
        "",
        f"- Switch cell `coupling_switch` (design/coupling_switch): per side two mirrored sg13_hv_pmos, "
        f"{res['w_um'] / 2:g} um each ({res['w_um']:g} um per side), L 0.4 um, ng 2; AC-coupled through "
        "14 x 14 um cmims so the channel sits at vsd = 1.7 V (divider vbulk-vdd) instead of the tank's 1.2 V; "
        "gate (en: 0 V on, 2.4 V off) and n-well (vbulk 2.4 V) fed through 50 kohm rhigh and tied together "
        "at RF by a 5 x 5 um cmim, so both follow the channel; separate gates and wells per side.",
        f"- Tank {CHOSEN}: {t.why}. Coil inductor2 d {t.coil_d:g} um w 10 um (L {L * 1e12:.1f} pH per side, "
        f"our model), varactor Nx {t.nx}, fixed cmims {t.cmim:g} um, tail 12:1 from 250 uA. "
        f"Passive tank at tt (tank benches): Q {tt['Q']:.2f}, RT = Q w L {tt['RT_ohm']:.0f} ohm single-ended at "
        f"{tt['f0_ghz']:.2f} GHz (RT and Q per corner below use that Q at each corner's f0).",
        "",
        "| corner | Gs / Bs (mS) | RT / Q loaded by the ring's cells | r = 1/(Gs RT) bare / loaded | "
        "dual lock edge: transient / model (Gs at edge swing) / model (small signal) | "
        "margin at 2.5 % | ring at worst 2.5 % | junction (V) | FoM bare / loaded (dBc/Hz) | loading (dB) | quad gain (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c, p in res["corners"].items():
        v = ch["per_corner"][c]
        rt_l = loaded_rt(p)
        lines.append(
            f"| {c} | {p['switch']['gs_mS']:.3f} / {p['switch']['bs_mS']:.3f} | {rt_l:.0f} ohm / "
            f"{p['Q'] * rt_l / p['RT_ohm']:.2f} | {p['r']:.2f} / {p['r'] * rt_l / p['RT_ohm']:.2f} | "
            f"{p['edge']:.2%} / {p['model_edge_large']:.2%} ({v['model_err']:+.1%}) / {p['model_edge']:.2%} | "
            f"{v['margin']:.2f} x | {p['ring']['cores_locked']} of 4 locked | {v['junction_v']:+.3f} | "
            f"{v['fom_bare']:.1f} / {v['fom_loaded']:.1f} | {v['loading_db']:+.2f} | {v['gain_db']:.2f} |")
    lines += ["", "Criteria:", ""] + [f"- {k}: **{_ok(b)}**" for k, b in ch["checks"].items()]
    lines += ["", "The margin is the largest mismatch seen locked over 2.5 %; the model column is eq. 3.25 "
              "(df/f0 = w L Gs) with the cell's series conductance at the swing it carries at the lock edge "
              "(each port at the corner's own core swing, the cores 91 deg apart), the small-signal one beside it. Loading is the ring-loaded core's phase-noise "
              "penalty over the bare core without the switch channels' noise (it cancels in the quad), the "
              "worst of its tank-noise 1/f^2 part, its whole white part and L(1 MHz) (the 1/f^3 part improves, "
              "see below, and is not banked); quad gain = 6.02 dB - loading "
              f"- the dual core's penalty (eq. 3.68) at a {TRIM_RESIDUAL:.1%} residual spread after trim.", ""]
    lines += _switch_section(res) + _tank_section(res) + _lock_section(res) + _ring_section(res) + _pn_section(res)
    return "\n".join(lines) + "\n"


def loaded_rt(p: dict) -> float:
    """RT with the in-phase shunt of the ring's two cells in parallel (their Gcm per node)."""
    return 1.0 / (1.0 / p["RT_ohm"] + RING_CELLS * p["switch"]["gcm_mS"] * 1e-3)


def _switch_section(res: dict) -> list[str]:
    return ["## 1. The switch cell", "",
            "Levers explored (orrery/switch.py; reports/coupling_switch.png): schemes (gate and well tied or "
            "fed through rhigh, DC-coupled at the tank's 1.2 V or AC-coupled at a higher S/D level, with or "
            "without the gate-well cmim), W, L, fingers, feed resistance, coupling cmim and S/D bias. Per "
            "tank node at 20 GHz: series admittance Ys = Gs + jBs (the coupling) and in-phase shunt "
            "Gcm + jBcm (the load on a tank whose neighbour moves with it), checked against a "
            "transient-Fourier bench (5 %) and Ron against a 1 kHz AC (1 %). The n-well's junction to the "
            "substrate is a kit diode (ddnwpsub) sized from the well a layout needs (kit DRC rules); the "
            "layout replaces it. Junctions: the largest V(S/D) - V(well) over the cycle, on and off, in and "
            "anti-phase, from the large-signal transients.", "",
            switch.tables(res["switch_sweep"]), ""]


def _tank_section(res: dict) -> list[str]:
    ch = res["choice"]["candidates"]
    out = ["## 2. Tank candidates", "",
           "Each with two switch cells on its outputs whose far ends copy the core (a ring's in-phase "
           "loading). Extraction estimated by the wiring capacitance today's layout adds per side "
           f"({', '.join(f'{c} {v * 1e15:.1f} fF' for c, v in res['c_ext_F'].items())}). Room: capacitance "
           "per side that can still be added before the loaded, extracted band's top falls to 21 GHz at the "
           f"worst corner; the trim bank needs about {TRIM_ROOM_REL:.0%} of the tank's C there (its off-state "
           "capacitance and half the 2.5 % spread; the tail filter adds none).", "",
           "| tank | what | corner | bare f0 / A / P | loaded f0 / A / P | loaded band (GHz, schematic) | room (fF) |",
           "|---|---|---|---|---|---|---|"]
    for n, ev in res["tanks"].items():
        for c, v in ev["corners"].items():
            b, l = v["bare"], v["loaded"]
            out.append(f"| {n} | {TANKS[n].why if c == 'tt' else ''} | {c} | {b['f0_ghz']:.2f} GHz / {b['amp_v']:.3f} V / "
                       f"{b['power_mw']:.2f} mW | {l['f0_ghz']:.2f} / {l['amp_v']:.3f} / {l['power_mw']:.2f} | "
                       f"{min(l['band_hz']) / 1e9:.2f}-{max(l['band_hz']) / 1e9:.2f} | {v['room_F'] * 1e15:.1f} |")
    out += ["", "| tank | Q (tt) | RT (ohm) | lock edge tt | FoM bare / loaded tt | worst room / needed (fF) | "
            "bare band bottom, extracted est. (GHz) | max power (mW) |", "|---|---|---|---|---|---|---|---|"]
    for n, v in ch.items():
        edge = f"{v['edge_tt']:.2%} ({v['margin_tt']:.2f} x)" if "edge_tt" in v else "-"
        fom = f"{v['fom_bare_tt']:.1f} / {v['fom_loaded_tt']:.1f}" if "fom_bare_tt" in v else "-"
        out.append(f"| {n} | {v['Q']:.2f} | {v['RT_ohm']:.0f} | {edge} | {fom} | "
                   f"{v['room_F'] * 1e15:.1f} / {v['room_need_F'] * 1e15:.1f} | {v['bottom_hz'] / 1e9:.2f} "
                   f"({'reaches' if v['bottom_ok'] else 'misses'} 19) | {v['power_mw']:.2f} |")
    return out + [""]


def _lock_section(res: dict) -> list[str]:
    out = ["## 3. Dual-core lock range: transient against the model", "",
           "Two transistor-level cores joined by one cell, each also carrying one in-phase cell (the ring's "
           "worst case exactly: there the link between the two equal cores carries no current). Mismatch "
           "set by each core's vtune from a calibration of the loaded core's f0(vtune); k-section on "
           "transients; locked = one frequency, no drift, link below 90 deg, and each core at least half "
           "its free amplitude (a real core can be quenched; the model's cannot).", "",
           "| W um | corner | edge (transient) | model: Gs at edge swing | model: small-signal Gs | phasor (beta) | beta |",
           "|---|---|---|---|---|---|---|"]
    rows = [(k, "tt", p) for k, p in res["w_sweep"].items()] + [
        (f"{res['w_um']:g}", c, p) for c, p in res["corners"].items() if c != "tt"]
    for k, c, p in sorted(rows, key=lambda x: (float(x[0]), x[1])):
        out.append(f"| {k} | {c} | {p['edge']:.2%} ({p['edge_lo']:.2%}-{p['edge_hi']:.2%}) | {p['model_edge_large']:.2%} "
                   f"({p['edge'] / p['model_edge_large'] - 1:+.1%}) | {p['model_edge']:.2%} | {p['phasor_edge']:.2%} | {p['beta']:.2f} |")
    b = res["tank_B_edge"]
    out += ["", f"Tank B with the same switch at tt: edge {b['edge']:.2%}, model {b['model_edge_large']:.2%}.", "",
            f"![trade-offs]({PNG.name})", ""]
    return out


def _ring_section(res: dict) -> list[str]:
    out = ["## 4. Four cores in a ring at the worst 2.5 % pattern", "",
           "The pattern is the model's worst-case search (coupled.worst_case). Link phases: transient, "
           "eq. 3.73 (DC network) and the phasor solve with the cell's beta.", "",
           "| corner | pattern (relative f0) | cores locked | link phases transient (deg) | eq. 3.73 | phasor | amplitudes (V) | junction (V) |",
           "|---|---|---|---|---|---|---|---|"]
    for c, p in res["corners"].items():
        r = p["ring"]
        f = lambda xs: ", ".join(f"{x:.1f}" for x in xs)
        out.append(f"| {c} | {', '.join(f'{x:.4f}' for x in r['pattern'])} | {r['cores_locked']} | {f(r['link_deg'])} | "
                   f"{f(r['model_link_deg'])} | {f(r['phasor_link_deg'])} | {', '.join(f'{a:.3f}' for a in r['amp_v'])} | "
                   f"{r['junction_v']:+.3f} |")
    for k, r in res["just_past"].items():
        out.append(f"| tt at {k} x the dual edge | spread {r['spread']:.2%} | {r['cores_locked']} | {', '.join(f'{x:.1f}' for x in r['link_deg'])} | | | | |")
    return out + [""]


def _pn_section(res: dict) -> list[str]:
    out = ["## 5. Phase noise: the core with its ring's switches on and in phase, against the bare core", "",
           "orrery/loaded_core.py: the two cells' far ends copy the core (noiseless), LTV as in "
           "reports/phase_noise.md (16 phases). A switch channel's noise leaves one core and enters its "
           "neighbour (far/near = -1 at f0), so it cancels in the quad's common phase: the loaded figure "
           "is given with and without it.", "",
           "| corner | bare f0 / A / P | loaded f0 / A / P | L(1 MHz) bare / loaded / loaded without channels | FoM bare / loaded (no channels) | 1/f^2 penalty (tank / total white) | 1/f^3 part |",
           "|---|---|---|---|---|---|---|"]
    for c, f in res["pn"].items():
        b, l, pd = f["bare"], f["loaded"], f["penalty_db"]
        out.append(f"| {c} | {b['f0_ghz']:.2f} / {b['amp_v']:.3f} / {b['power_mw']:.2f} | {l['f0_ghz']:.2f} / "
                   f"{l['amp_v']:.3f} / {l['power_mw']:.2f} | {b['L_1M']:.2f} / {l['L_1M']:.2f} / "
                   f"{l['no_channels']['L_1M']:.2f} | {b['fom']:.1f} / {l['no_channels']['fom']:.1f} | "
                   f"{pd['carrier_white_1M_no_channels']:+.2f} / {pd['white_1M_no_channels']:+.2f} | "
                   f"{pd['flicker_1M']:+.2f} |")
    return out + ["", "The in-phase load lowers the tail current's frequency pushing (the mirror node's ISF "
                  "mean falls), so the mirror's flicker reaches the phase less: the loaded core is better at 1 "
                  "MHz than the bare one. That is not banked in the gain: the tail filter of the next issue "
                  "changes it.", ""]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=kit.BUILD / "coupling", help="run folder")
    ap.add_argument("--flow", type=Path, default=kit.BUILD / "main", help="the flow's run folder (results.json)")
    ap.add_argument("--from", dest="src", action="store_true",
                    help="no simulation: the report and plots again from OUT/coupling.json")
    args = ap.parse_args(argv)
    try:
        res = json.loads((args.out / "coupling.json").read_text()) if args.src else run(args.out, args.flow)
        res["choice"] = choose(res)
        plot(res)
        write_atomic(REPORT, report(res))
        switch.plot(switch.figures_from_json(res["switch_sweep"]), PNG_SWITCH)
    except (RuntimeError, ValueError, FileNotFoundError) as e:
        print(f"[orrery] coupling FAILED: {e}", file=sys.stderr)
        return 1
    print(REPORT.read_text().split("## 1.")[0])
    from .report import with_coupling
    res_file = Path(args.flow) / "results.json"
    meas = json.loads(res_file.read_text())["meas"] if res_file.is_file() else {}
    s = spec.load()
    print(spec.render(s, spec.check(s, with_coupling(meas, args.out / "coupling.json"))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
