"""Parasitic extraction of a GDS cell into simulation netlists at one RC corner, for orrery's blocks.

    extract(gds, top, sch_netlist, run_dir, style) -> {'c': <top>_c.spice, 'rc': <top>_rc.spice, ...}

Two views per RC corner (a variant of the kit's Magic `ngspice` extraction style): the C view
(wire capacitance only) and the RC view (wire resistance networks too), so that what the wire
resistance costs is measured, not guessed.

Flow (every step writes into run_dir, which is made fresh):
  1 prep   (klayout -zz, the kit's SG13_dev PCell library loaded): read the GDS; find every
           inductor2 and SVaricap PCell instance; note its parameters and its pin boxes
           (inductor2: TopMetal2 pins LA/LB found by the PCell's IND text; SVaricap: the
           three Metal1 pins, W = the pin not over GatPoly, G1/G2 = the gate pins sorted by
           (x, y) as the kit's KLayout LVS does); delete those cells; strip the texts inside
           the remaining PCells; flatten; put each removed pin box back as plain metal with a
           unique label (xtrm<N>_<pin>) so Magic names the net that touches that pin.
           Magic cannot be given these devices: it does not extract the SVaricap (it makes
           two spurious sg13_lv_pmos from its p+ stubs) and it reads the inductor2 coil as
           wire, shorting LA to LB.
  2 magic  (signoff/magic_extract.tcl): extract the flat cell with coupling capacitance,
           ext2spice cthresh 0, at the corner's style; for the RC view a second run with
           extresist (resistance networks in <top>.res.ext; the removed devices' pin labels
           stay nodes of their own, so the coil and varactor attach where they are drawn).
  3 build  resolve each removed pin label to Magic's net (the .ext equiv lines); merge
           Magic's per-finger MOS devices into one instance per (d/s pair, g, b, l, w per
           finger) with w = total width, ng = finger count, as/ad/ps/pd summed per net;
           check every device model and parameter against the kit's ngspice model files;
           add the removed devices as their models (`inductor` w s d nr_r from
           models/inductor.lib, `sg13_hv_svaricap` w l Nx); substrate terminals go to
           Magic's substrate net; write `.subckt <top> <schematic port order>`.
           RC view (_build_rc): per-finger MOS on extresist's sub-nodes, its resistors, and
           the C view's capacitors spread over the sub-nodes.
Every output is written to a temporary name and renamed when complete.

CLI:  python3 signoff/extract.py GDS TOP SCH_NETLIST RUN_DIR
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from functools import partial
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))
from orrery import kit, write_atomic  # noqa: E402
from orrery.netlist import SCALE, spice_value  # noqa: E402

TCL = Path(__file__).resolve().parent / "magic_extract.tcl"
RUN_MARK = ".orrery_extract_run"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# models we insert for the removed devices, with the parameters copied from the PCell
REMOVED_MODELS = {"inductor": ("w", "s", "d", "nr_r"), "sg13_hv_svaricap": ("w", "l", "Nx")}
REMOVED_PINS = {"inductor": ("LA", "LB"), "sg13_hv_svaricap": ("G1", "W", "G2")}


class ExtractError(RuntimeError):
    """A step of the extraction failed; the message names the step and the file."""


# --------------------------------------------------------------------------- small helpers
def fmt(value: float, unit: str) -> str:
    """SPICE number with a fixed scale letter: fmt(1.2e-5,'u') -> '12u'."""
    scale = SCALE[unit]
    return f"{value / scale:.6g}{unit}"


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def _fresh_dir(run_dir: Path) -> None:
    if run_dir.exists():
        if any(run_dir.iterdir()) and not (run_dir / RUN_MARK).exists():
            raise ExtractError(f"run folder {run_dir} exists, is not empty and is not an extraction "
                               f"run folder (no {RUN_MARK}); refusing to wipe it")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / RUN_MARK).write_text("made by signoff/extract.py; wiped on the next run\n")


def _run(step: str, cmd: list[str], cwd: Path, env: dict, log: Path):
    try:
        res = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise ExtractError(f"{step}: tool not found: {cmd[0]} ({e})") from None
    log.write_text(f"$ {' '.join(cmd)}\n--- stdout\n{res.stdout}\n--- stderr\n{res.stderr}")
    return res


# --------------------------------------------------------------------------- schematic netlist
def read_schematic(sch_netlist: Path) -> tuple[str, list[str], list[dict]]:
    """(subckt name, port order, devices) of the first .subckt in an xschem simulation netlist."""
    text = Path(sch_netlist).read_text()
    name, ports, devices, inside = None, [], [], False
    for ln in _logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt") and name is None:
            words = ln.split()
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and ln and ln[0] not in "*.":
            words = ln.split()
            pos = [w for w in words[1:] if "=" not in w]
            prm = dict(w.split("=", 1) for w in words if "=" in w)
            devices.append({"name": words[0], "model": pos[-1], "nets": pos[:-1], "params": prm})
    if name is None:
        raise ExtractError(f"schematic: no .subckt in {sch_netlist}")
    return name, ports, devices


# --------------------------------------------------------------------------- kit model check
def kit_subckts() -> dict[str, set[str]]:
    """{subckt name: parameter names it takes} over the kit's ngspice model files."""
    out: dict[str, set[str]] = {}
    for lib in sorted(kit.models_dir().glob("*.lib")):
        cur = None
        for ln in _logical_lines(lib.read_text(errors="replace")):
            low = ln.lower()
            if low.startswith(".subckt"):
                words = ln.split()
                cur = words[1].lower()
                prm = out.setdefault(cur, set())
                prm.update(w.split("=")[0].lower() for w in words[2:] if "=" in w)
            elif low.startswith(".ends"):
                cur = None
            elif cur and (low.startswith(".param ") or low.startswith(".params ")):
                out[cur].update(re.findall(r"(\w+)\s*=", ln))
    return {k: {p.lower() for p in v} for k, v in out.items()}


# --------------------------------------------------------------------------- step 1: prep
PREP_SCRIPT = r'''
# written by signoff/extract.py; run: klayout -zz -rd in_gds= -rd top= -rd out_gds= -rd out_json= -r prep.py
import json, re, sys
import pya
REMOVE = {'inductor2': 'inductor', 'SVaricap': 'sg13_hv_svaricap'}
UNSUPPORTED = {'inductor3': 'three-terminal inductor: no model in this flow'}
res = {'errors': [], 'removed': [], 'labels': [], 'pcells': {}}
def done():
    open(out_json, 'w').write(json.dumps(res, indent=1))
def fail(msg):
    res['errors'].append(msg); done(); sys.exit(0)
ly = pya.Layout(); ly.technology_name = 'sg13g2'
if pya.Library.library_by_name('SG13_dev') is None:
    fail('the SG13_dev PCell library is not loaded (KLAYOUT_PATH must point at the kit klayout folder)')
try:
    ly.read(in_gds)
except Exception as e:
    fail(f'cannot read {in_gds}: {e}')
topc = ly.cell(top)
if topc is None:
    fail(f'top cell {top!r} not in {in_gds}; top cells: {sorted(c.name for c in ly.top_cells())}')
dbu = ly.dbu
NAMES = r'^(inductor2|inductor3|SVaricap)(\$\d+)?$'
def kind(cell):
    if cell.is_pcell_variant():
        prm = {k: (v if isinstance(v, (int, float, str, bool)) else str(v))
               for k, v in cell.pcell_parameters_by_name().items()}
        return cell.pcell_declaration().name(), prm
    m = re.match(NAMES, cell.name)
    return (m.group(1), None) if m else (None, None)
def shapes(cell, a, b, trans, texts=False):
    li = ly.find_layer(a, b)
    out = []
    if li is None:
        return out
    for it in cell.begin_shapes_rec(li):
        s = it.shape(); t = trans * it.trans()
        if texts and s.is_text():
            out.append((s.text_string, s.text.transformed(t).position()))
        elif not texts and not s.is_text():
            out.append(s.polygon.transformed(t))
    return out
found = []
def walk(cell, trans, path):
    for inst in cell.each_inst():
        c = ly.cell(inst.cell_index)
        arr = inst.cell_inst
        for k, tr in enumerate(arr.each_cplx_trans()):
            t = trans * tr
            name, prm = kind(c)
            p = path + [f'{c.name}[{k}]' if arr.size() > 1 else c.name]
            if name:
                res['pcells'][name] = res['pcells'].get(name, 0) + 1
            if name in UNSUPPORTED:
                fail(f'{"/".join(p)}: device {name} is not supported ({UNSUPPORTED[name]})')
            if name in REMOVE:
                found.append((c, t, name, prm, '/'.join(p)))
            elif name is None:
                walk(c, t, p)
walk(topc, pya.ICplxTrans(), [])
for c in ly.each_cell():
    if c.is_pcell_variant():
        n = c.pcell_declaration().name()
        res['pcells'].setdefault(n, 0)
pads = []
for n, (c, t, name, prm, path) in enumerate(found):
    dev = {'path': path, 'pcell': name, 'model': REMOVE[name], 'params': prm, 'terminals': {}}
    bb = c.bbox().transformed(t)
    dev['bbox_um'] = [bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu]
    if name == 'inductor2':
        pins = shapes(c, 134, 2, t)
        txt = shapes(c, 27, 25, t, texts=True)
        for nm in ('LA', 'LB'):
            pt = [p for s, p in txt if s.strip().upper() == nm]
            hit = [pg for pg in pins if pt and pg.inside(pt[0])]
            if len(pt) != 1 or len(hit) != 1:
                fail(f'{path}: cannot find the TopMetal2 pin (134/2) of inductor2 terminal {nm} '
                     f'(IND texts 27/25: {[s for s, _ in txt]}, {len(pins)} pin shapes)')
            dev['terminals'][nm] = {'layer': [134, 0], 'text': [134, 25], 'poly': hit[0]}
    else:
        pins = shapes(c, 8, 2, t)
        poly = pya.Region(shapes(c, 5, 0, t))
        if len(pins) != 3:
            fail(f'{path}: expected 3 Metal1 pin shapes (8/2) on SVaricap, found {len(pins)}')
        wp = [pg for pg in pins if pya.Region(pg).interacting(poly).is_empty()]
        if len(wp) != 1:
            fail(f'{path}: cannot tell the well pin W among the SVaricap pins ({len(wp)} pins off GatPoly)')
        gp = sorted([pg for pg in pins if pg is not wp[0]],
                    key=lambda pg: (pg.bbox().center().x, pg.bbox().center().y))
        for nm, pg in (('G1', gp[0]), ('W', wp[0]), ('G2', gp[1])):
            dev['terminals'][nm] = {'layer': [8, 0], 'text': [8, 25], 'poly': pg}
    for nm, d in dev['terminals'].items():
        d['label'] = f'xtrm{n}_{nm.lower()}'
        pg = d.pop('poly')
        pads.append((d['layer'], d['text'], pg, d['label']))
        b = pg.bbox()
        d['box_um'] = [b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu]
    res['removed'].append(dev)
for ci in sorted({c.cell_index() for c, *_ in found}, reverse=True):
    ly.delete_cell(ci)
for c in ly.each_cell():
    if c.cell_index() != topc.cell_index() and (c.is_proxy() or c.is_pcell_variant()):
        for li in ly.layer_indexes():
            for s in list(c.shapes(li).each(pya.Shapes.STexts)):
                c.shapes(li).erase(s)
topc.flatten(-1, True)
for lay, txt, pg, label in pads:
    topc.shapes(ly.layer(*lay)).insert(pg)
    c0 = pg.bbox().center()
    if not pg.inside(c0):
        c0 = pya.Region(pg).decompose_trapezoids_to_region().each().__next__().bbox().center()
    topc.shapes(ly.layer(*txt)).insert(pya.Text(label, pya.Trans(c0 - pya.Point())))
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in topc.shapes(li).each(pya.Shapes.STexts):
        res['labels'].append([s.text_string, info.layer, info.datatype])
opt = pya.SaveLayoutOptions(); opt.write_context_info = False; opt.add_cell(topc.cell_index())
ly.write(out_gds, opt)
res['dbu'] = dbu
res['ok'] = True
done()
'''


def _prep(gds: Path, top: str, run_dir: Path) -> dict:
    d = run_dir / "prep"
    d.mkdir()
    (d / "prep.py").write_text(PREP_SCRIPT)
    out_gds, out_json = d / f"{top}_flat.gds", d / "prep.json"
    cmd = ["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"top={top}",
           "-rd", f"out_gds={out_gds}", "-rd", f"out_json={out_json}", "-r", str(d / "prep.py")]
    res = _run("prep", cmd, d, kit.tool_env(d), d / "prep.log")
    if not out_json.exists():
        raise ExtractError(f"prep: klayout wrote no {out_json} (rc {res.returncode}); see {d / 'prep.log'}:\n"
                           f"{res.stderr[-2000:]}")
    info = json.loads(out_json.read_text())
    if info["errors"]:
        raise ExtractError(f"prep ({gds}): " + "; ".join(info["errors"]))
    if res.returncode != 0 or not info.get("ok") or not out_gds.exists():
        raise ExtractError(f"prep: klayout failed (rc {res.returncode}); see {d / 'prep.log'}")
    info["flat_gds"] = str(out_gds)
    return info


# --------------------------------------------------------------------------- step 2: magic
def _magic(flat_gds: Path, top: str, d: Path, style: str, resistance: bool) -> tuple[Path, Path, str]:
    """Magic on the flat cell in folder d at one RC style; (spice, .ext, Magic version)."""
    d.mkdir()
    out = d / f"{top}_magic.spice"
    env = kit.tool_env(d)
    env.update(EXTRACT_GDS=str(flat_gds), EXTRACT_TOP=top, EXTRACT_OUT=out.name, EXTRACT_STYLE=style,
               EXTRACT_RES="1" if resistance else "0")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(TCL)]
    res = _run("magic", cmd, d, env, d / "magic.log")
    errs = [ln for ln in res.stdout.splitlines() if ln.startswith("MAGIC-ERROR")]
    if errs or not (d / "magic_done.txt").exists() or not out.exists():
        raise ExtractError(f"magic ({TCL.name} on {flat_gds}, style {style}): "
                           + ("; ".join(errs) or f"did not finish (rc {res.returncode})")
                           + f"; see {d / 'magic.log'}")
    ext = d / f"{top}.ext"
    ran = [ln.split(None, 1)[1].strip() for ln in ext.read_text().splitlines() if ln.startswith("style ")]
    if ran != [style]:  # Magic keeps its previous style when it does not know the one asked for
        raise ExtractError(f"magic: {ext} was extracted with style {ran}, not {style!r}; see {d / 'magic.log'}")
    try:
        ver = subprocess.run(["magic", "--version"], capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        ver = "?"
    return out, ext, ver or "?"


def _root(parent: dict[str, str], a: str) -> str:
    """Union-find: the representative of a's group in `parent` (path halving)."""
    parent.setdefault(a, a)
    while parent[a] != a:
        parent[a] = parent[parent[a]]
        a = parent[a]
    return a


def _read_ext(ext: Path) -> tuple[dict[str, str], str | None]:
    """(alias -> node name over the .ext 'node'/'equiv' lines, substrate node name)."""
    parent: dict[str, str] = {}
    find = partial(_root, parent)

    nodes, substrate = [], None
    for ln in ext.read_text().splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "node":
            nodes.append(w[1].strip('"'))
        elif w[0] == "substrate":
            substrate = w[1].strip('"')
        elif w[0] == "equiv":
            a, b = find(w[1].strip('"')), find(w[2].strip('"'))
            if a != b:
                parent[b] = a
    root_name: dict[str, str] = {}
    for n in nodes:                       # the name on the node line is the one ext2spice prints
        root_name[find(n)] = n
    return {a: root_name.get(find(a), find(a)) for a in list(parent) + nodes}, substrate


def _read_magic_spice(path: Path, resistors_ok: bool = False) -> tuple[list[dict], list[tuple[str, str, float]]]:
    devices, caps = [], []
    for ln in _logical_lines(path.read_text()):
        if not ln or ln[0] in "*." or ln.lower().startswith(".ends"):
            continue
        w = ln.split(" $")[0].split()   # Magic appends "$ **FLOATING" to caps of gate-only nets
        kind = w[0][0].upper()
        if kind == "C":
            if len(w) != 4:
                raise ExtractError(f"build: unexpected capacitor line in {path}: {ln!r}")
            caps.append((w[1], w[2], spice_value(w[3])))
        elif kind == "R" and resistors_ok:   # the RC run's wire resistors: taken from <top>.res.ext
            continue
        elif kind == "X":
            pos = [x for x in w[1:] if "=" not in x]
            prm = dict(x.split("=", 1) for x in w if "=" in x)
            devices.append({"name": w[0], "model": pos[-1], "nets": pos[:-1], "params": prm})
        else:
            raise ExtractError(f"build: Magic wrote an element this flow does not handle in {path}: {ln!r}")
    return devices, caps


# --------------------------------------------------------------------------- step 3: build
def _merge_mos(devs: list[dict]) -> tuple[list[dict], list[str]]:
    """Magic writes one device per finger; merge fingers into w=total, ng=count (as/ad/ps/pd summed)."""
    groups: dict[tuple, list[dict]] = defaultdict(list)
    others, notes = [], []
    for d in devs:
        if d["model"] not in MOS_MODELS:
            others.append(d)
            continue
        dn, g, s, b = d["nets"]
        p = d["params"]
        key = (d["model"], g, b, frozenset((dn, s)), spice_value(p["l"]), spice_value(p["w"]))
        groups[key].append(d)
    merged = []
    for (model, g, b, ds, l, wf), fingers in groups.items():
        pair = sorted(ds)
        # drain = the net most fingers call drain (ties: alphabetical); _compare re-orients to the schematic
        votes = defaultdict(int)
        for f in fingers:
            votes[f["nets"][0]] += 1
        dnet = min(pair, key=lambda n: (-votes[n], n))
        snet = pair[1] if len(pair) == 2 and dnet == pair[0] else pair[0]
        tot = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for f in fingers:
            fd, _, fs, _ = f["nets"]
            p = {k: spice_value(f["params"].get(k, "0")) for k in tot}
            if fd == dnet:
                tot["ad"] += p["ad"]; tot["pd"] += p["pd"]; tot["as"] += p["as"]; tot["ps"] += p["ps"]
            else:
                tot["ad"] += p["as"]; tot["pd"] += p["ps"]; tot["as"] += p["ad"]; tot["ps"] += p["pd"]
        ng = len(fingers)
        merged.append({"model": model, "nets": [dnet, g, snet, b],
                       "params": {"w": fmt(wf * ng, "u"), "l": fmt(l, "u"), "ng": str(ng), "m": "1",
                                  "ad": fmt(tot["ad"], "p"), "as": fmt(tot["as"], "p"),
                                  "pd": fmt(tot["pd"], "u"), "ps": fmt(tot["ps"], "u")},
                       "from": [f["name"] for f in fingers]})
        notes.append(f"{model} d={dnet} g={g} s={snet} b={b}: {ng} Magic finger devices "
                     f"(w={fmt(wf, 'u')} each, l={fmt(l, 'u')}) -> w={fmt(wf * ng, 'u')} ng={ng}")
    merged.sort(key=lambda m: (m["model"], m["nets"]))
    return merged + others, notes


def _norm(v) -> float | str:
    try:
        return spice_value(str(v))
    except ValueError:
        return str(v)


def _same(a, b, rel=1e-6) -> bool:
    a, b = _norm(a), _norm(b)
    if isinstance(a, float) and isinstance(b, float):
        return math.isclose(a, b, rel_tol=rel, abs_tol=1e-18)
    return str(a).lower() == str(b).lower()


def _swap_ds(d: dict) -> None:
    """Exchange drain and source of a merged MOS entry (with their area/perimeter)."""
    n, p = d["nets"], d["params"]
    n[0], n[2] = n[2], n[0]
    p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]


# orderings of a device's pins that are the same device (MOS d/s, inductor ends, varactor gates)
_PERM = {"inductor": ((0, 1, 2), (1, 0, 2)), "sg13_hv_svaricap": ((0, 1, 2, 3), (2, 1, 0, 3))}
_CMP = {"inductor": ("w", "s", "d", "nr_r"), "sg13_hv_svaricap": ("w", "l", "Nx"),
        "cap_cmim": ("w", "l")}


def _compare(ext_devs: list[dict], sch_devs: list[dict], ports: list[str]):
    """Pair extracted devices with schematic instances (ports by name, internal nets by a consistent
    one-to-one map); re-orient symmetric pins to the schematic; list size and connection differences.

    Returns ({ext index: schematic name}, {schematic internal net: layout net}, [differences]).
    """
    portl = {p.lower() for p in ports}
    netmap: dict[str, str] = {}
    names: dict[int, str] = {}
    diffs: list[str] = []

    def perms(d):
        if d["model"] in MOS_MODELS:
            return ((0, 1, 2, 3), (2, 1, 0, 3))
        return _PERM.get(d["model"], (tuple(range(len(d["nets"]))),))

    def consistent(snets, lnets, trial):
        trial = dict(trial)
        for sn, ln in zip(snets, lnets):
            sn = sn.lower()
            if sn in portl or ln.lower() in portl:
                if sn != ln.lower():
                    return None
            elif sn in trial:
                if trial[sn] != ln:
                    return None
            elif ln in trial.values():
                return None
            else:
                trial[sn] = ln
        return trial

    def size_diff(d, s):
        keys = _CMP.get(d["model"], ("w", "l", "ng"))
        dflt = lambda k: "1" if k == "ng" else "?"  # noqa: E731
        return [k for k in keys if not _same(d["params"].get(k, dflt(k)), s["params"].get(k, dflt(k)))]

    order = sorted(sch_devs, key=lambda s: sum(n.lower() not in portl for n in s["nets"]))
    for want_size in (True, False):        # first exact sizes, then same connections with a size difference
        for s in order:
            if s["name"] in names.values():
                continue
            for i, d in enumerate(ext_devs):
                if i in names or d["model"].lower() != s["model"].lower() or len(d["nets"]) != len(s["nets"]):
                    continue
                bad = size_diff(d, s)
                if want_size and bad:
                    continue
                for perm in perms(d):
                    trial = consistent(s["nets"], [d["nets"][k] for k in perm], netmap)
                    if trial is not None:
                        break
                if trial is None:
                    continue
                if perm != tuple(range(len(perm))):
                    if d["model"] in MOS_MODELS:
                        _swap_ds(d)
                    else:
                        d["nets"] = [d["nets"][k] for k in perm]
                netmap = trial
                names[i] = s["name"]
                if bad:
                    diffs.append(f"{s['name']} ({s['model']} {' '.join(s['nets'])}): layout "
                                 + ", ".join(f"{k}={d['params'].get(k)} vs schematic {s['params'].get(k)}"
                                             for k in bad))
                break
    for i, d in enumerate(ext_devs):
        if i not in names:
            diffs.append(f"layout device {d['model']} {' '.join(d['nets'])} has no schematic counterpart")
    for s in sch_devs:
        if s["name"] not in names.values():
            diffs.append(f"schematic {s['name']} ({s['model']} {' '.join(s['nets'])}) has no layout counterpart")
    return names, netmap, diffs


def _check_models(mdevs: list[dict], mspice: Path) -> None:
    """Every device Magic wrote is a kit model taking the parameters it was given."""
    known = kit_subckts()
    problems = []
    for d in mdevs:
        m = d["model"].lower()
        if m not in known:
            problems.append(f"{d['name']}: model {d['model']} is not a subckt in {kit.models_dir()}")
            continue
        extra = [k for k in d["params"] if k.lower() not in known[m]]
        if extra:
            problems.append(f"{d['name']} {d['model']}: parameters {extra} not taken by the kit model")
    if problems:
        raise ExtractError(f"build ({mspice}): " + "; ".join(problems))


def _read_res_ext(path: Path) -> tuple[dict[str, tuple[float, float, float]], list[tuple[str, str, float]]]:
    """Magic's resistance networks: ({rnode: (capacitance weight, x, y)}, [(node, node, ohm)])."""
    rnodes, resists = {}, []
    for ln in path.read_text().splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "rnode":
            rnodes[w[1].strip('"')] = (float(w[3]), float(w[4]), float(w[5]))
        elif w[0] == "resist":
            resists.append((w[1].strip('"'), w[2].strip('"'), float(w[3])))
    return rnodes, resists


_SUB = re.compile(r"^(.*)\.([nt]\d+)$")  # extresist's sub-nodes: <net>.n<k> (wire), <net>.t<k> (terminal)


def r_eff(resists: list[tuple[str, str, float]], a: set[str], b: set[str]) -> float:
    """Effective resistance (ohm) between node set a (tied together) and node set b (tied), over
    a resistor network; 0 where they share a node, inf where no path joins them."""
    if a & b:
        return 0.0
    import numpy as np

    tie = lambda n: "@A" if n in a else "@B" if n in b else n  # noqa: E731
    adj: dict[str, list[tuple[str, float]]] = defaultdict(list)
    for x, y, r in resists:
        x, y = tie(x), tie(y)
        if x != y:
            adj[x].append((y, r))
            adj[y].append((x, r))
    seen, todo = {"@A"}, ["@A"]      # only the part of the network that a reaches
    while todo:
        for y, _ in adj[todo.pop()]:
            if y not in seen:
                seen.add(y)
                todo.append(y)
    if "@B" not in seen:
        return math.inf
    nodes = {n: i for i, n in enumerate(sorted(seen))}
    n = len(nodes)
    g = np.zeros((n, n))
    for x in seen:
        for y, r in adj[x]:
            c = 1.0 / max(r, 1e-9)   # each edge is seen from both ends: diagonal and off-diagonal once
            g[nodes[x], nodes[x]] += c
            g[nodes[x], nodes[y]] -= c
    ia, ib = nodes["@A"], nodes["@B"]
    keep = [k for k in range(n) if k != ib]     # b is the reference node
    rhs = np.zeros(n)
    rhs[ia] = 1.0
    try:
        v = np.linalg.solve(g[np.ix_(keep, keep)], rhs[keep])
    except np.linalg.LinAlgError:
        return math.inf
    return float(v[keep.index(ia)])


R_SHORT = 0.01   # ohm: wire pieces below this are merged into one node (a 10 mOhm via field or strap)
MAX_STAR = 6     # eliminate wire nodes of up to this many neighbours (star-mesh: exact at DC)


def reduce_network(resists: list[tuple[str, str, float]], keep: set[str], names: set[str] = frozenset(),
                   r_short: float = R_SHORT, max_degree: int = MAX_STAR
                   ) -> tuple[list[tuple[str, str, float]], dict[str, dict[str, float]]]:
    """A smaller resistor network with the same DC resistance between the kept nodes (device
    pins, ports, labels): nodes joined by less than r_short merge; wire nodes of at most
    max_degree neighbours are eliminated by the star-mesh transform (exact at DC). A node in
    `names` (the ports) keeps its name when it merges: the subcircuit's pins must stay nodes.
    Returns (resistors, share): share[node] = {surviving node: fraction}, how a capacitance on
    an original node is carried over (an eliminated node's share goes to its neighbours in
    proportion to their conductance to it: the quick-node approximation, exact as the node's
    RC time constant goes to zero). Measured on lc_core at tt: 723 extracted resistors became
    55, the largest port-to-device change 0.033 ohm, the core transient's f0 and amplitude
    moved 0.01 % and 0.6 %, and its CPU fell from about 150 s to 9 s (the C view's: 4 s)."""
    parent: dict[str, str] = {}
    find = partial(_root, parent)

    for a, b, r in resists:
        if r < r_short:
            ra, rb = find(a), find(b)
            if ra != rb:   # a port, else a kept node, stays the representative of its group
                rank = lambda n: (n in names, n in keep)  # noqa: E731
                if rank(rb) > rank(ra):
                    ra, rb = rb, ra
                parent[rb] = ra
    g: dict[str, dict[str, float]] = defaultdict(lambda: defaultdict(float))
    for a, b, r in resists:
        a, b = find(a), find(b)
        if a != b:
            c = 1.0 / r
            g[a][b] += c
            g[b][a] += c
    share: dict[str, dict[str, float]] = {}
    kept = {find(k) for k in keep}
    todo = sorted(n for n in g if n not in kept)
    while todo:
        progress = []
        for n in todo:
            nb = g[n]
            if len(nb) > max_degree:
                continue
            tot = sum(nb.values())
            share[n] = {k: v / tot for k, v in nb.items()}
            items = list(nb.items())
            for i, (a, ga) in enumerate(items):
                del g[a][n]
                for b, gb in items[i + 1:]:
                    c = ga * gb / tot
                    g[a][b] += c
                    g[b][a] += c
            del g[n]
            progress.append(n)
        if not progress:
            break
        todo = [n for n in todo if n not in share]

    def dist(n, depth=0):
        if depth > 10000:
            raise ExtractError("reduce_network: elimination chain does not end")
        if n in share:
            out: dict[str, float] = defaultdict(float)
            for k, f in share[n].items():
                for m, h in dist(k, depth + 1).items():
                    out[m] += f * h
            return out
        return {n: 1.0}

    nodes = {x for a, b, _ in resists for x in (a, b)} | set(keep)
    full = {n: dict(dist(find(n))) for n in nodes}
    out = sorted({(min(a, b), max(a, b)) for a in g for b in g[a]})
    return [(a, b, 1.0 / g[a][b]) for a, b in out], full


def _build_rc(ctx: dict, rspice: Path, resext: Path, ext: Path) -> dict:
    """The RC view: Magic's per-finger devices on extresist's sub-nodes, the wire resistors of
    <top>.res.ext, and the C-only run's capacitors spread over each net's sub-nodes.

    Capacitance is not taken from the resistance run: extresist moves coupling capacitance to
    the substrate and ext2spice keeps the lumped net capacitance beside the spread one (double
    counting, and coupling turned into ground capacitance). The C-only run's capacitors (same
    style) are placed instead: each capacitor's share on a net follows extresist's weights of
    that net's sub-nodes, and each share lands on the nearest sub-node of the other net.
    """
    rnodes, resists = _read_res_ext(resext)
    alias, substrate = _read_ext(ext)
    key = lambda n: n.rstrip("#")  # noqa: E731  Magic writes a_n918_0# in .ext, a_n918_0.t3 in .res.ext
    root_of_alias = {key(a): key(r) for a, r in alias.items()}
    if substrate:
        root_of_alias.setdefault(key(substrate), key(substrate))

    def root(node: str) -> str:
        k = key(node)
        if k in root_of_alias:
            return root_of_alias[k]
        m = _SUB.match(k)
        if m and key(m.group(1)) in root_of_alias:
            return root_of_alias[key(m.group(1))]
        raise ExtractError(f"build (RC): node {node!r} of {rspice} / {resext} belongs to no net of {ext}")

    # final names: the C view's names (ports in schematic spelling, layout nets renamed to the
    # schematic's where the device match tied them) with extresist's suffix or label kept
    c_name = ctx["final"]   # Magic net name (key) -> name in the C view

    def final(node: str) -> str:
        r = root(node)
        base = c_name.get(r, r)
        k = key(node)
        return base if k == r else f"{base}.{_SUB.match(k).group(2) if _SUB.match(k) else k}"

    by_net: dict[str, list[str]] = defaultdict(list)
    for n in rnodes:
        by_net[root(n)].append(n)
    ports = {p.lower() for p in ctx["ports"]}
    for net, nodes in by_net.items():   # a port's own node must be in its network, or the port floats
        if c_name.get(net, net).lower() in ports and net not in {key(x) for x in nodes}:
            raise ExtractError(f"build (RC): port net {net} has a resistance network in {resext} without a node "
                               f"named {net}: the port would float")

    mdevs, _ = _read_magic_spice(rspice, resistors_ok=True)
    _check_models(mdevs, rspice)
    for d in mdevs:
        d["rnets"] = list(d["nets"])
        d["nets"] = [root(n) for n in d["nets"]]
    merged, _ = _merge_mos([dict(d) for d in mdevs])
    by_finger = {d["name"]: d for d in mdevs}
    rfin = [(final(x), final(y), r) for x, y, r in resists]

    def centre(nodes: list[str]) -> str:
        """The node of a device terminal's fingers with the least summed resistance to the others:
        the merged device attaches there (the fingers' own M1/M2 straps are a few tenths of an ohm)."""
        nodes = sorted(set(nodes))
        if len(nodes) == 1:
            return nodes[0]
        return min(nodes, key=lambda n: (sum(r_eff(rfin, {n}, {o}) for o in nodes if o != n), n))

    # Fingers stay merged into one device (w total, ng) as in the C view and the schematic: the
    # kit's PSP instance with nf=ng is the device the kit describes (its model card says the
    # extractor must hand ng-devices their totals); 6 separate 1-finger instances of the pair
    # gave 2 % lower f0 than one 6-finger device with the same areas, with no wire R at all.
    c_devs = ctx["merged_devs"]

    def sig(d):   # the same device in both runs: model, sizes, nets (a MOS's drain and source unordered)
        n = [key(x).lower() for x in d["nets"]]
        nets = (n[1], n[3], frozenset((n[0], n[2]))) if d["model"] in MOS_MODELS else tuple(n)
        return d["model"], nets, d["params"].get("w"), d["params"].get("l")

    lines_dev = []
    for m in merged:
        hits = [i for i, c in enumerate(c_devs) if sig(c) == sig(m)]
        if len(hits) != 1:
            raise ExtractError(f"build (RC): device {m['model']} {m['nets']} of the resistance run matches "
                               f"{len(hits)} devices of the C-only run")
        name = ctx["names"][hits[0]]
        if m["model"] in MOS_MODELS:
            fingers = [by_finger[f] for f in m["from"]]
            pins = []
            for k, net in enumerate(m["nets"]):
                cand = []
                for f in fingers:
                    if k in (0, 2):   # drain / source: the finger's end that is on this net
                        cand += [f["rnets"][j] for j in (0, 2) if f["nets"][j] == net]
                    else:
                        cand.append(f["rnets"][k])
                pins.append(centre([final(c) for c in cand]))
        else:
            pins = [final(n) for n in by_finger[m["name"]]["rnets"]]
        prm = " ".join(f"{a}={b}" for a, b in m["params"].items())
        lines_dev.append(f"{name} {' '.join(pins)} {m['model']} {prm}")
    sub_node = key(ctx["magic_sub"])   # the substrate is vss, a port: it keeps its own node (checked above)
    for a in ctx["added_raw"]:
        nets = []
        for pin, t in zip(REMOVED_PINS[a["model"]], a["labels"]):
            nets.append(final(t) if key(t) in {key(x) for x in rnodes} else final(root(t)))
        nets.append(final(sub_node))
        prm = " ".join(f"{k}={v}" for k, v in a["params"].items())
        lines_dev.append(f"{a['name']} {' '.join(nets)} {a['model']} {prm}")

    # An internal net whose own node extresist dropped (killnode) gets one back: the centre of its
    # device pins takes the bare net name, so benches find `tail` in both views (ISF kicks, held
    # nodes of the phase-noise benches).
    own = {final(n) for n in rnodes}
    rename: dict[str, str] = {}
    for net in {c_name.get(k, k) for k in by_net} - own:
        pins = sorted({x for line in lines_dev for x in line.split()[1:] if x.split(".")[0] == net})
        if pins:
            rename[centre(pins)] = net
    ren = lambda n: rename.get(n, n)  # noqa: E731
    lines_dev = [" ".join(ren(x) for x in line.split()) for line in lines_dev]
    rfin = [(ren(x), ren(y), r) for x, y, r in rfin]

    # the network the netlist carries: reduced (reduce_network), the same DC resistance between
    # every device pin, label and port
    pins = {x for line in lines_dev for x in [t for t in line.split()[1:] if "=" not in t][:-1]}
    keep = pins | {p for p in ctx["ports"]} | {ren(final(n)) for n in rnodes if ren(final(n)) in set(rename.values())}
    red, share = reduce_network(rfin, keep, set(ctx["ports"]))
    at = lambda n: share.get(n, {n: 1.0})  # noqa: E731

    def pin(n):
        d = at(n)
        if len(d) != 1:
            raise ExtractError(f"build (RC): device pin {n} did not survive the network reduction")
        return next(iter(d))
    lines_dev = [" ".join(pin(t) if t in pins else t for t in line.split()) for line in lines_dev]
    rlines = [f"Rw{j} {x} {y} {r:.6g}" for j, (x, y, r) in enumerate(red)]

    # capacitors of the C-only run, spread over the sub-nodes
    def spread(net: str) -> list[tuple[str, float, float, float]]:
        nodes = by_net.get(net)
        if not nodes:
            return [(net, 1.0, math.nan, math.nan)]
        tot = sum(max(rnodes[n][0], 0.0) for n in nodes)
        return [(n, (max(rnodes[n][0], 0.0) / tot) if tot > 0 else 1.0 / len(nodes), rnodes[n][1], rnodes[n][2])
                for n in nodes]

    def nearest(net: str, x: float, y: float) -> str:
        cand = spread(net)
        if len(cand) == 1 or math.isnan(x):
            return cand[0][0]
        return min(cand, key=lambda c: (c[2] - x) ** 2 + (c[3] - y) ** 2)[0]

    pieces: dict[tuple[str, str], float] = defaultdict(float)
    for a_net, b_net, c in ctx["magic_caps"]:
        ka, kb = key(a_net), key(b_net)
        for this, other in ((ka, kb), (kb, ka)):
            for n, w, x, y in spread(this):
                o = nearest(other, x, y)
                for na, fa in at(ren(final(n))).items():
                    for nb, fb in at(ren(final(o))).items():
                        pieces[tuple(sorted((na, nb)))] += c * w / 2 * fa * fb
    clines = [f"Cw{j} {a} {b} {fmt(c, 'f')}" for j, ((a, b), c) in enumerate(sorted(pieces.items()))
              if a != b and c > 0]

    # the tank-wiring resistance per net: from the node named after the net (its port, or where
    # Magic keeps its name) to each device's pin on it
    term: dict[str, dict[str, set[str]]] = defaultdict(lambda: defaultdict(set))
    for line in lines_dev:
        w = line.split()
        pos = [x for x in w[1:] if "=" not in x][:-1]
        for n in pos:
            term[n.split(".")[0]][re.sub(r"_f\d+$", "", w[0])].add(n)
    r_net, r_red = {}, {}
    own = {ren(final(n)) for n in rnodes} - set(rename.values())
    for net in sorted({c_name.get(k, k) for k in by_net}):
        groups = sorted(term[net].items())
        if net in own:    # a port: from the port to each device (and the same on the reduced network)
            r_net[net] = {dev: round(r_eff(rfin, {net}, nodes), 4) for dev, nodes in groups}
            r_red[net] = {dev: r_eff(red, {pin(net)}, {pin(n) for n in nodes}) for dev, nodes in groups}
        else:             # an internal net: between each pair of its devices
            r_net[net] = {f"{a}-{b}": round(r_eff(rfin, na, nb), 4)
                          for i, (a, na) in enumerate(groups) for b, nb in groups[i + 1:]}
    err = max((abs(r_red[n][d] - r_net[n][d]) for n in r_red for d in r_red[n]), default=0.0)
    return {"devices": lines_dev, "resistors": rlines, "capacitors": clines, "r_per_net": r_net,
            "rnodes": len(rnodes), "n_resistors": len(resists), "reduced_resistors": len(red),
            "reduction_error_ohm": err}


def extract(gds: Path, top: str, sch_netlist: Path, run_dir: Path, style: str = kit.RC_STYLE + "()",
            resistance: bool = True, substrate_net: str | None = None, strict: bool = False) -> dict:
    """GDS + top cell + schematic simulation netlist -> the extracted views at one RC style:
    {'c': <run_dir>/<top>_c.spice (wire capacitance only), 'rc': <run_dir>/<top>_rc.spice (wire
    resistance and capacitance; only with resistance=True), 'report': report.json}.

    style: the Magic extraction style (kit.Corner.rc_style: 'ngspice()', 'ngspice(hrhc)', ...).
    substrate_net: only if the layout has no substrate tie, name the port the substrate goes to
    (an explicit, reported assumption). strict: layout/schematic device differences are errors.
    """
    gds, sch_netlist, run_dir = Path(gds).resolve(), Path(sch_netlist).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise ExtractError(f"input: GDS {gds} not found")
    if not sch_netlist.is_file():
        raise ExtractError(f"input: schematic netlist {sch_netlist} not found")
    if not re.fullmatch(rf"{kit.RC_STYLE}\((|[a-z]+)\)", style):
        raise ExtractError(f"input: style {style!r}: expected {kit.RC_STYLE}(<variant>), e.g. {kit.RC_STYLE}(hrhc)")
    sch_name, ports, sch_devs = read_schematic(sch_netlist)
    if sch_name.lower() != top.lower():
        raise ExtractError(f"input: schematic subckt is {sch_name!r}, top cell is {top!r}")
    _fresh_dir(run_dir)

    # 1 prep
    prep = _prep(gds, top, run_dir)
    # 2 magic: capacitance only (the C view, and every capacitor of the RC view)
    mspice, ext, magic_version = _magic(Path(prep["flat_gds"]), top, run_dir / "magic", style, False)
    # 3 build
    alias, substrate = _read_ext(ext)
    mdevs, caps = _read_magic_spice(mspice)
    magic_caps = list(caps)
    _check_models(mdevs, mspice)
    n_magic = len(mdevs)
    devs, merge_notes = _merge_mos(mdevs)

    nets_seen = {n for d in devs for n in d["nets"]} | {n for a, b, _ in caps for n in (a, b)}
    low = defaultdict(set)
    for n in nets_seen:
        low[n.lower()].add(n)
    clash = {k: v for k, v in low.items() if len(v) > 1}
    if clash:
        raise ExtractError(f"build: net names differ only in case (ngspice folds case): {clash}")

    if substrate is None:
        raise ExtractError(f"build: no substrate line in {ext}")
    sub = substrate
    if sub not in nets_seen and sub.rstrip("!") in nets_seen:
        sub = sub.rstrip("!")   # ext2spice prints the global "sub!" as "sub"
    if sub not in nets_seen:
        raise ExtractError(f"build: Magic's substrate node {substrate!r} ({ext}) is on no device or capacitor "
                           f"of {mspice}")
    magic_sub = sub
    tie = {}
    if sub.lower() not in {p.lower() for p in ports}:
        if substrate_net is None:
            raise ExtractError(
                f"build: Magic's substrate net is {sub!r}, which is no port of {top} ({ports}); the layout "
                f"has no substrate tie to a labelled net. Add a ptap to vss in the layout, or pass "
                f"substrate_net=/--substrate-net to tie it on purpose")
        if substrate_net.lower() not in {p.lower() for p in ports}:
            raise ExtractError(f"input: substrate_net {substrate_net!r} is not a port of {top}")
        if resistance:
            raise ExtractError("input: substrate_net (an untied substrate) and resistance extraction do not go "
                               "together: tie the substrate in the layout")
        devs = [{**d, "nets": [substrate_net if n == sub else n for n in d["nets"]]} for d in devs]
        caps = [(substrate_net if a == sub else a, substrate_net if b == sub else b, c) for a, b, c in caps]
        tie = {sub: substrate_net}
        sub = substrate_net
        caps = [c for c in caps if c[0] != c[1]]   # the tie makes substrate-to-port caps self-loops

    # removed devices back as models, at their extracted nets
    added = []
    for r in prep["removed"]:
        model = r["model"]
        if r["params"] is None:   # GDS without PCell context: parameters from the schematic if unique
            cands = {tuple(str(s["params"].get(k)) for k in REMOVED_MODELS[model])
                     for s in sch_devs if s["model"] == model}
            if len(cands) != 1:
                raise ExtractError(f"build: {r['path']} has no PCell parameters in {gds} and the schematic "
                                   f"has {len(cands)} different {model} sizes; cannot size it")
            prm = dict(zip(REMOVED_MODELS[model], cands.pop()))
            source = "schematic (GDS has no PCell context)"
        else:
            prm = {k: str(r["params"][k]) for k in REMOVED_MODELS[model]}
            source = "layout PCell parameters"
        nets, labels = [], []
        for pin in REMOVED_PINS[model]:
            t = r["terminals"][pin]
            net = alias.get(t["label"])
            if net is None or net not in nets_seen:
                raise ExtractError(
                    f"build: {r['path']} ({r['pcell']}) pin {pin} at {t['box_um']} um: Magic has no net for "
                    f"its label {t['label']} in {ext}; nothing in the layout connects to that pin")
            nets.append(net)
            labels.append(t["label"])
        nets.append(sub)
        added.append({"model": model, "nets": nets, "params": prm, "from": [r["path"]], "source": source,
                      "labels": labels})
    devs = devs + added

    # floating pins: a removed device pin whose net has no other device terminal and is no port
    use = defaultdict(int)
    for d in devs:
        for n in set(d["nets"]):
            use[n] += 1
    portset = {p.lower() for p in ports}
    for d in added:
        for pin, n in zip(REMOVED_PINS[d["model"]], d["nets"]):
            if use[n] < 2 and n.lower() not in portset:
                raise ExtractError(f"build: {d['from'][0]} pin {pin} is on net {n!r}, which touches no other "
                                   f"device and no port: the pin is not wired in {gds}")
    missing = [p for p in ports if p.lower() not in {n.lower() for n in nets_seen}]
    if missing:
        raise ExtractError(f"build: ports {missing} of {top} are not nets of the extracted layout "
                           f"(no label on them in {gds}? labels: {sorted({l[0] for l in prep['labels']})})")
    # layout nets keep Magic's spelling; ports take the schematic's spelling
    pmap = {n: p for p in ports for n in nets_seen if n.lower() == p.lower()}
    devs = [{**d, "nets": [pmap.get(n, n) for n in d["nets"]]} for d in devs]
    caps = [(pmap.get(a, a), pmap.get(b, b), c) for a, b, c in caps]
    sub = pmap.get(sub, sub)

    names, netmap, diffs = _compare(devs, sch_devs, ports)
    # unlabelled layout nets that the match ties to a schematic net take the schematic name
    layout_low = {n.lower() for d in devs for n in d["nets"]} | {n.lower() for a, b, _ in caps for n in (a, b)}
    rename = {ln: sn for sn, ln in netmap.items() if ln.lower() != sn and sn not in layout_low}
    merged_devs = [dict(d) for d in devs]
    devs = [{**d, "nets": [rename.get(n, n) for n in d["nets"]]} for d in devs]
    caps = [(rename.get(a, a), rename.get(b, b), c) for a, b, c in caps]
    if diffs and strict:
        raise ExtractError("build: layout and schematic devices differ: " + "; ".join(diffs))

    # node capacitance (Magic's parasitic C only), total and to substrate
    ctot, csub = defaultdict(float), defaultdict(float)
    for a, b, c in caps:
        ctot[a] += c
        ctot[b] += c
        if b == sub:
            csub[a] += c
        if a == sub:
            csub[b] += c

    # device names: the schematic's where matched
    used_names, k, dev_names = set(), 0, {}
    for i, d in enumerate(devs):
        nm = names.get(i)
        if nm is None or nm in used_names:
            k += 1
            nm = f"XE{k}"
        used_names.add(nm)
        dev_names[i] = nm

    gds_sha = hashlib.sha256(gds.read_bytes()).hexdigest()[:16]
    head = [f"* {top}: extracted by signoff/extract.py (Magic {magic_version}, kit magic tech, style {style},",
            f"*   cthresh 0) from {gds} (sha256 {gds_sha}...), top {top}",
            f"* schematic port order from {sch_netlist}",
            f"* Magic devices: {n_magic} (MOS per finger); + {len(added)} model instances for devices removed",
            f"*   before Magic (inductor2 -> `inductor`, SVaricap -> sg13_hv_svaricap); their substrate pin",
            f"*   -> Magic substrate net {sub}"]
    for ln, sn in sorted(rename.items()):
        head.append(f"* layout net {ln} is schematic net {sn} (device match); named {sn} here")
    for note in diffs:
        head.append(f"* LAYOUT/SCHEMATIC DIFFERENCE: {note}")

    # the C view: fingers merged (w total, ng), wire capacitance
    lines = head + [f"* C view: wire capacitance (area, fringe, coupling), no wire resistance; {len(caps)} "
                    f"capacitors; node totals (fF): "
                    + " ".join(f"{n}={v * 1e15:.2f}" for n, v in sorted(ctot.items(), key=lambda x: -x[1]) if n != sub),
                    f".subckt {top} {' '.join(ports)}"]
    for i, d in enumerate(devs):
        prm = " ".join(f"{a}={b}" for a, b in d["params"].items())
        lines.append(f"{dev_names[i]} {' '.join(d['nets'])} {d['model']} {prm}")
    ccaps = sorted(((a, b) if (b == sub or (a != sub and a < b)) else (b, a)) + (c,) for a, b, c in caps)
    for j, (a, b, c) in enumerate(ccaps):
        lines.append(f"Cp{j} {a} {b} {fmt(c, 'f')}")
    lines.append(f".ends {top}")
    out_c = run_dir / f"{top}_c.spice"

    report = {
        "gds": str(gds), "gds_sha256": gds_sha, "top": top, "schematic": str(sch_netlist), "ports": ports,
        "style": style, "magic_version": magic_version, "pcells_in_gds": prep["pcells"],
        "removed": [{k: r[k] for k in ("path", "pcell", "model", "params", "terminals")} for r in prep["removed"]],
        "added": added, "merge": merge_notes, "magic_devices": n_magic,
        "devices": len(devs), "substrate": sub, "parasitic_caps": len(caps),
        "node_cap_fF": {n: round(v * 1e15, 4) for n, v in sorted(ctot.items(), key=lambda x: -x[1])},
        "node_cap_to_substrate_fF": {n: round(v * 1e15, 4) for n, v in sorted(csub.items(), key=lambda x: -x[1])},
        "schematic_differences": diffs, "renamed_nets": rename, "netlist_c": str(out_c),
    }
    out = {"c": out_c, "report": run_dir / "report.json"}
    if resistance:
        rspice, rext, _ = _magic(Path(prep["flat_gds"]), top, run_dir / "magic_rc", style, True)
        resext = rext.with_name(f"{top}.res.ext")
        final = {}
        for n in nets_seen:
            final[n.rstrip("#")] = rename.get(pmap.get(n, n), pmap.get(n, n))
        added_raw = [{**a, "name": dev_names[len(devs) - len(added) + i]} for i, a in enumerate(added)]
        rc = _build_rc({"final": final, "merged_devs": merged_devs[:len(devs) - len(added)], "names": dev_names,
                        "magic_sub": magic_sub, "added_raw": added_raw, "magic_caps": magic_caps,
                        "ports": ports}, rspice, resext, rext)
        out_rc = run_dir / f"{top}_rc.spice"
        rlines = head + [f"* RC view: wire resistance from Magic extresist ({rc['n_resistors']} resistors over "
                         f"{rc['rnodes']} sub-nodes, reduced to {rc['reduced_resistors']} with the same DC",
                         f"*   resistance between pins (largest port-to-device change {rc['reduction_error_ohm']:.4f} ohm)",
                         "*   and the C view's capacitors spread over the sub-nodes (signoff/extract.py _build_rc)",
                         f".subckt {top} {' '.join(ports)}", *rc["devices"], *rc["resistors"], *rc["capacitors"],
                         f".ends {top}"]
        report.update({"netlist_rc": str(out_rc), "rc_resistors": rc["n_resistors"], "rc_subnodes": rc["rnodes"],
                       "rc_reduced_resistors": rc["reduced_resistors"],
                       "rc_reduction_error_ohm": rc["reduction_error_ohm"], "r_per_net_ohm": rc["r_per_net"]})
        write_atomic(out_rc, "\n".join(rlines) + "\n")
        out["rc"] = out_rc
    write_atomic(run_dir / "report.json", json.dumps(report, indent=1))
    write_atomic(out_c, "\n".join(lines) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("sch_netlist", type=Path, help="schematic simulation netlist (.subckt, port order)")
    ap.add_argument("run_dir", type=Path, help="run folder, e.g. build/extract/<name> (made fresh)")
    ap.add_argument("--style", default=kit.RC_STYLE + "()",
                    help="Magic extraction style of the RC corner: ngspice() typical, ngspice(hrhc), ngspice(lrlc)")
    ap.add_argument("--no-resistance", action="store_true", help="the C view only")
    ap.add_argument("--substrate-net", help="tie an untied substrate to this port (explicit assumption)")
    ap.add_argument("--strict", action="store_true", help="layout/schematic device differences are errors")
    a = ap.parse_args(argv)
    try:
        out = extract(a.gds, a.top, a.sch_netlist, a.run_dir, a.style, not a.no_resistance, a.substrate_net,
                      a.strict)
        rep = json.loads(out["report"].read_text())
        for view in ("c", "rc"):
            if view in out:
                print(f"netlist ({view} view): {out[view]}")
        for net, devs in rep.get("r_per_net_ohm", {}).items():
            print(f"R({net}) from its node to: " + ", ".join(f"{d} {r:.3f}" for d, r in devs.items()))
        print(f"devices: magic {rep['magic_devices']} -> {rep['devices']} in the netlist; "
              f"parasitic caps {rep['parasitic_caps']}; substrate net {rep['substrate']}")
        for n in ("outp", "outn", "tail", "vdd"):
            if n in rep["node_cap_fF"]:
                print(f"C({n}) total {rep['node_cap_fF'][n]:.2f} fF, "
                      f"to substrate {rep['node_cap_to_substrate_fF'].get(n, 0):.2f} fF")
        for d in rep["schematic_differences"]:
            print(f"difference: {d}")
    except ExtractError as e:
        print(f"extract.py: ERROR: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
