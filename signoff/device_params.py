#!/usr/bin/env python3
"""Exact device-parameter check (beside the kit LVS): every drawn device equals its schematic.

    python3 signoff/device_params.py <file.cdl> <file.lvsdb> [--topcell NAME] [--run-dir DIR]

The kit LVS lets the inductor's w, s, d pass within 5 % and does not compare a MOS's finger
count, so a layout can match while its devices are not the ones simulated.  Here, device by
device, the parameters the kit deck measured from the layout (the .lvsdb's layout netlist)
must equal the schematic's (the CDL itself, read with orrery.netlist): lengths to within
half a nanometre (the layout grid is 5 nm; the deck's floats carry noise), integers exactly:
  MOS      w (total: w*m of the schematic), l, ng (ng*m of the schematic = the layout's
           fingers: 1 + the combined finger abstracts of its one layout device)
  inductor w, s, d, nr_r;  cap_cmim w, l, m;  sg13_hv_svaricap w, l, Nx.
Layout and schematic devices are paired through the lvsdb's cross-reference; there, a
schematic device is named without its SPICE element letter (CDL MM1 -> M1).  A device
without a pair on the other side, or of a model without a rule here, fails.
Writes <run dir>/device_params_summary.json (temp, then rename).  Exit 0 pass, 1 fail,
2 bad input.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from orrery import netlist  # noqa: E402
from signoff import need_file, run_folder, write_summary  # noqa: E402

LENGTH_TOL_UM = 0.0005  # half a nanometre: below the 5 nm grid, above the deck's float noise
INT_TOL = 1e-6
# (schematic parameter, layout parameter, kind) per model; lengths in um on both sides
# after conversion.  MOS rows are built by mos_values() (totals over m and fingers).
RULES = {
    "inductor": [("w", "w", "len"), ("s", "s", "len"), ("d", "d", "len"), ("nr_r", "nr_r", "int")],
    "cap_cmim": [("w", "w", "len"), ("l", "l", "len"), ("m", "m", "int")],
    "sg13_hv_svaricap": [("w", "w", "len"), ("l", "l", "len"), ("Nx", "Nx", "int")],
}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
DEFAULTS = {"m": "1", "ng": "1"}  # SPICE defaults; every other parameter must be written


class Bad(RuntimeError):
    pass


def load_lvsdb(path: Path, topcell: str | None = None):
    """(LayoutVsSchematic, its cross-reference, the top circuit pair, layout circuit,
    schematic circuit).  Walk nets and pins on the last two, never on the pair's circuits:
    in klayout 0.30.8 each_net() on a cross-reference circuit (a const object) corrupted
    the heap and cut every device of that circuit off its nets."""
    import klayout.db as kdb

    path = need_file(path, "lvsdb")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:  # noqa: BLE001
        raise Bad(f"lvsdb={path}: cannot read as a KLayout LVS database: {e}") from None
    xref, lay_nl, sch_nl = lvs.xref(), lvs.netlist(), lvs.reference
    if xref is None or lay_nl is None or sch_nl is None:
        raise Bad(f"lvsdb={path}: not a KLayout LVS database of a finished comparison (expected a "
                  "layout netlist, a schematic netlist and their cross-reference)")
    names = [topcell] if topcell else [c.name for c in lay_nl.each_circuit() if not list(c.each_ref())]
    pairs = [cp for cp in xref.each_circuit_pair() if cp.first() is not None and cp.second() is not None
             and cp.first().name in names]
    if len(pairs) != 1:
        raise Bad(f"lvsdb={path}: expected one paired top circuit{f' {topcell}' if topcell else ''}, "
                  f"found {[cp.first().name for cp in pairs]} (layout top circuits {names})")
    cp = pairs[0]
    return lvs, xref, cp, lay_nl.circuit_by_name(cp.first().name), sch_nl.circuit_by_name(cp.second().name)


def device_pairs(xref, cp, lay_c, sch_c) -> list:
    """[(layout device or None, schematic device or None, paired for sure)] of one circuit
    pair, as the circuits' own (non-const) devices (see load_lvsdb).  A pair the kit made
    although the devices' nets differ (status Mismatch) is a guess, not a sure pair."""
    import klayout.db as kdb

    sure = {kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning}
    return [(None if dp.first() is None else lay_c.device_by_id(dp.first().id()),
             None if dp.second() is None else sch_c.device_by_id(dp.second().id()),
             dp.status() in sure)
            for dp in xref.each_device_pair(cp)]


def lvs_key(cdl_name: str) -> str:
    """The name KLayout's SPICE reader gives a CDL instance: its element letter dropped."""
    return cdl_name[1:].upper()


def layout_label(dev) -> str:
    p = dev.trans.disp
    return f"layout device {dev.expanded_name()} {dev.device_class().name} at ({p.x:.3f},{p.y:.3f})"


def mos_values(dev, sch: dict, where: str) -> list[tuple[str, float, float, str]]:
    """(parameter, layout, schematic, kind) rows of a MOS: totals, since the kit folds m into W
    and extracts all fingers of one transistor as one device with combined abstracts."""
    m, ng = num(sch, "m", where), num(sch, "ng", where)
    fingers = 1 + len(list(dev.each_combined_abstract()))
    return [("w", dev.parameter("W"), num(sch, "w", where) * 1e6 * m, "len"),
            ("l", dev.parameter("L"), num(sch, "l", where) * 1e6, "len"),
            ("ng", float(fingers), ng * m, "int")]


def num(sch: dict, key: str, where: str) -> float:
    text = sch.get(key, DEFAULTS.get(key))
    if text is None:
        raise Bad(f"{where}: no {key}= on the device line (expected {key}=<number>)")
    try:
        return netlist.spice_value(text)
    except ValueError as e:
        raise Bad(f"{where}: {key}={text}: {e}") from None


def same(a: float, b: float, kind: str) -> bool:
    if kind == "len":
        return abs(a - b) < LENGTH_TOL_UM
    return abs(a - round(a)) < INT_TOL and abs(b - round(b)) < INT_TOL and round(a) == round(b)


def check(cdl: Path, lvsdb: Path, run_dir: Path | None = None, topcell: str | None = None) -> dict:
    t0 = time.time()
    try:
        cdl = need_file(cdl, "cdl")
        try:
            sch_devs = netlist.subckt_devices(cdl)
        except ValueError as e:
            raise Bad(f"cdl={cdl}: {e}") from None
        if not sch_devs:
            raise Bad(f"cdl={cdl}: no device lines (expected a flat .subckt of M/C/L lines)")
        _, xref, cp, lay_c, sch_c = load_lvsdb(lvsdb, topcell)
        run_dir = run_folder(run_dir, "device_params", Path(cdl).stem)
    except RuntimeError as e:
        raise Bad(str(e)) from None
    by_key: dict[str, list[str]] = {}
    for name in sch_devs:
        by_key.setdefault(lvs_key(name), []).append(name)

    devices, failures, seen = [], [], set()
    for lay, sch, sure in device_pairs(xref, cp, lay_c, sch_c):
        if sch is None:
            failures.append(f"{layout_label(lay)} has no schematic device")
            devices.append({"name": None, "layout": lay.expanded_name(), "model": lay.device_class().name,
                            "ok": False, "why": "no schematic device", "params": {}})
            continue
        names = [n for n in by_key.get(sch.name.upper(), [])
                 if sch_devs[n]["model"].upper() == sch.device_class().name.upper()]
        if len(names) != 1:
            failures.append(f"schematic device {sch.name} ({sch.device_class().name}) of the lvsdb is "
                            f"{'not' if not names else 'ambiguous'} in {cdl.name}: was LVS run on this CDL?")
            continue
        name = names[0]
        seen.add(name)
        if lay is None:
            failures.append(f"{name} {sch_devs[name]['model']}: no layout device")
            devices.append({"name": name, "layout": None, "model": sch_devs[name]["model"], "ok": False,
                            "why": "no layout device", "params": {}})
            continue
        devices.append(compare(name, sch_devs[name], lay, f"{cdl}: {name}"))
        if not sure:  # the kit LVS matched it only by elimination: its nets differ
            devices[-1].update(ok=False, why=f"{name} {sch_devs[name]['model']}: the kit LVS pairs it with "
                               f"{layout_label(lay)} only as a guess (their nets differ)")
        if not devices[-1]["ok"]:
            failures.append(devices[-1]["why"])
    for name in sorted(set(sch_devs) - seen):
        failures.append(f"{name} {sch_devs[name]['model']}: not in the lvsdb's schematic, so no layout pair")
        devices.append({"name": name, "layout": None, "model": sch_devs[name]["model"], "ok": False,
                        "why": "not in the lvsdb", "params": {}})

    lines = [line(d) for d in devices]
    ok = not failures
    bad = sorted({d["name"] or d["layout"] for d in devices if not d["ok"]})
    summary = {"cdl": str(cdl), "lvsdb": str(Path(lvsdb).resolve()), "run_dir": str(run_dir),
               "seconds": round(time.time() - t0, 2), "pass": ok,
               "reason": (f"all {len(devices)} devices equal their schematic" if ok
                          else f"{len(bad)} device(s) differ or are unpaired: {', '.join(bad)}: "
                          + "; ".join(failures[:20])),
               "failed_devices": bad, "lines": lines, "devices": devices}
    return write_summary(run_dir, "device_params", summary)


def compare(name: str, sch: dict, lay, where: str) -> dict:
    """One device's row: every parameter of its model's rule, layout against schematic."""
    model = sch["model"]
    if lay.device_class().name.lower() != model.lower():
        return {"name": name, "layout": lay.expanded_name(), "model": model, "ok": False, "params": {},
                "why": f"{name} {model}: its layout device is a {lay.device_class().name}"}
    if model.lower() in MOS_MODELS:
        rows = mos_values(lay, sch, where)
    elif model.lower() in RULES:
        rows = [(p, lay.parameter(q), num(sch, p, where) * (1e6 if kind == "len" else 1), kind)
                for p, q, kind in RULES[model.lower()]]
    else:
        return {"name": name, "layout": lay.expanded_name(), "model": model, "ok": False, "params": {},
                "why": f"{name} {model}: no parameter rule for this model in device_params.py"}
    params = {p: {"layout": a, "schematic": b, "ok": same(a, b, kind), "kind": kind} for p, a, b, kind in rows}
    off = [p for p, v in params.items() if not v["ok"]]
    why = f"{name} {model}: " + ", ".join(f"{p} layout vs schematic {fmt(params[p])}" for p in off)
    return {"name": name, "layout": lay.expanded_name(), "model": model, "ok": not off, "params": params,
            "why": why if off else ""}


def fmt(v: dict) -> str:
    """'layout vs schematic' of one parameter."""
    if v["kind"] == "int":
        return f"{v['layout']:g} vs {v['schematic']:g}"
    return f"{v['layout']:.4f} vs {v['schematic']:.4f} um"


def line(d: dict) -> str:
    if not d["params"]:
        return f"{d['name'] or d['layout']} {d['model']}: FAIL ({d['why']})"
    parts = [f"{p} {fmt(v)}{'' if v['ok'] else ' DIFFERS'}" for p, v in d["params"].items()]
    return (f"{d['name']} {d['model']} (layout {d['layout']}; layout vs schematic): {'; '.join(parts)}: "
            f"{'ok' if d['ok'] else 'FAIL'}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cdl", type=Path)
    ap.add_argument("lvsdb", type=Path)
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir", type=Path)
    a = ap.parse_args(argv)
    try:
        s = check(a.cdl, a.lvsdb, a.run_dir, a.topcell)
    except Bad as e:
        print(f"device_params: ERROR: {e}", file=sys.stderr)
        return 2
    print("\n".join(s["lines"]))
    print(f"device_params: {'PASS' if s['pass'] else 'FAIL'}: {s['reason']} (run dir {s['run_dir']})")
    return 0 if s["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
