#!/usr/bin/env python3
"""Connectivity check (klayout.db, beside the kit LVS): each net is one piece of conductor.

    python3 signoff/connectivity.py <file.gds> <file.cdl> <file.lvsdb> [--topcell NAME] [--run-dir DIR]

The kit LVS counts the substrate (and wells) as a wire, so a layout whose guard ring or vss
pin reaches the transistor sources only through the substrate still matches.  Here the GDS
is extracted again with the conductors only: diffusion (Activ not GatPoly), GatPoly (less
resistor bodies), Cont, Metal1..Metal5 and their vias, MIM through its vias (Vmim, TopVia1
over MIM) to TopMetal1, TopVia1 elsewhere from Metal5, TopVia2, TopMetal1/2 NOT IND (a coil
body is a device, not a wire) joined to the coil pins (IND pin 27/2 on TopMetal2, as the kit
deck does); no wells, no substrate.  Then every net of the schematic must be one piece:
  * each device terminal the kit extracted (all fingers of a MOS), probed on the layer it
    lives on, except the substrate/well terminals (MOS B, SUB, inductor_sub);
  * its pin label (text x/25 on its metal);
  * for the substrate net (the net of the NMOS bulks and the SUB terminals): the guard ring
    (the tap polygon with a hole, as signoff/guard_ring.py finds it) and every contacted
    substrate tie (Activ and pSD, not NWell, touching Cont).
A terminal's schematic net is taken from its schematic device (the lvsdb's device pairs),
so a cut is named by the net it breaks even where the kit LVS also fails.  No piece may
carry two schematic nets either (a guard on this extraction itself).
On failure the split net is named, with what sits on each piece, and whether the kit LVS
still sees one net there (then only substrate or well carries it).
Writes <run dir>/connectivity_summary.json (temp, then rename) and connectivity.l2n (the
extraction, for a layout viewer).  Exit 0 pass, 1 fail, 2 bad input.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from orrery import netlist  # noqa: E402
from signoff import need_file, run_folder, write_summary  # noqa: E402
from signoff.device_params import Bad, device_pairs, load_lvsdb, lvs_key  # noqa: E402

GDS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
       "polyres": (128, 0), "res": (24, 0),
       "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
       "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "mim": (36, 0), "vmim": (129, 0),
       "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "ind": (27, 0),
       "indpin": (27, 2)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
          "tm1": (126, 25), "tm2": (134, 25)}
# the physical layer each kit terminal lives on; probing there keeps a cmim's two plates
# (MIM over Metal5) and a varactor's gates and well tie (poly beside diffusion) apart
PROBE = {"S": "diff", "D": "diff", "G": "poly", "G1": "poly", "G2": "poly", "W": "diff",
         "mim_top": "mim", "mim_btm": "m5", "inductor_1": "indpin", "inductor_2": "indpin"}
WELL_TERMINALS = {"B", "SUB", "inductor_sub"}  # reach their net through substrate or well


def extract(gds: Path, topcell: str | None):
    """(layout, top cell, flat LayoutToNetlist with conductors only, {name: Region})."""
    import klayout.db as kdb

    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001
        raise Bad(f"gds={gds}: cannot read: {e}") from None
    tops = [ly.cell(topcell)] if topcell else list(ly.top_cells())
    if len(tops) != 1 or tops[0] is None:
        raise Bad(f"gds={gds}: expected one top cell{f' named {topcell}' if topcell else ''}, "
                  f"found {[t.name for t in ly.top_cells()]}")
    top = tops[0]
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))  # flat: probes land in top
    raw = {k: l2n.make_layer(ly.layer(*ld), f"gds_{k}") for k, ld in GDS.items()}
    r = {k: raw[k] for k in ("cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "mim", "tv2")}
    r["poly"] = raw["poly"] - raw["polyres"] - raw["res"]
    r["diff"] = raw["activ"] - raw["poly"]           # a gate's channel is not a wire
    r["vmim"] = (raw["vmim"] + raw["tv1"]) & raw["mim"]  # vias landing on the cmim top plate
    r["tv1"] = raw["tv1"] - raw["mim"]
    r["tm1"] = raw["tm1"] - raw["ind"]
    r["tm2"] = raw["tm2"] - raw["ind"]
    r["indpin"] = raw["indpin"] & raw["tm2"]
    for k in ("poly", "diff", "vmim", "tv1", "tm1", "tm2", "indpin"):
        l2n.register(r[k], k)
    stack = ["diff", "cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
    for k in stack + ["poly", "mim", "vmim", "indpin"]:
        l2n.connect(r[k])
    for a, b in zip(stack, stack[1:]):
        l2n.connect(r[a], r[b])
    for a, b in (("poly", "cont"), ("mim", "vmim"), ("vmim", "tm1"), ("indpin", "tm2")):
        l2n.connect(r[a], r[b])
    r["labels"] = {}
    for k, ld in LABELS.items():
        t = l2n.make_text_layer(ly.layer(*ld), f"{k}_label")
        l2n.connect(r[k], t)
        r["labels"][k] = t
    l2n.extract_netlist()
    r["tap"] = (((raw["activ"] & raw["psd"]) - raw["nwell"]) - raw["poly"]).merged().interacting(raw["cont"])
    return ly, top, l2n, r


def inside(poly, dbu):
    """A DPoint inside a polygon: the vertex mean of its first trapezoid (convex)."""
    import klayout.db as kdb

    t = poly.decompose_trapezoids()[0]
    pts = list(t.each_point())
    return kdb.DPoint(sum(p.x for p in pts) / len(pts) * dbu, sum(p.y for p in pts) / len(pts) * dbu)


def at(p) -> str:
    return f"({p.x:.3f},{p.y:.3f})"


def terminal_regions(lvs, dev, tid, to_gds):
    """{kit layer: Region in GDS units} of one terminal over ALL fingers of a device:
    shapes_of_terminal gives the first finger only, so each combined abstract's cell shapes
    on the terminal's layers are cut with the net's shapes there."""
    import klayout.db as kdb

    net = dev.net_for_terminal(tid)
    if net is None:
        return None, {}
    ref = next(t for t in net.each_terminal() if t.device().id() == dev.id() and t.terminal_id() == tid)
    dbu = lvs.internal_layout().dbu
    to_dbu = kdb.CplxTrans(dbu)
    out = {}
    for li in lvs.shapes_of_terminal(ref, kdb.ICplxTrans()):
        on_net = lvs.shapes_of_net(net, lvs.layer_by_index(li), True)
        reg = kdb.Region()
        for tr, ab in [(kdb.DCplxTrans(), dev.device_abstract)] + \
                [(a.trans, a.device_abstract) for a in dev.each_combined_abstract()]:
            cell = lvs.internal_layout().cell(ab.cell_index())
            reg += kdb.Region(cell.shapes(li)).transformed(to_dbu.inverted() * dev.trans * tr * to_dbu) & on_net
        out[li] = reg.merged().transformed(to_gds)
    return net, out


def check(gds: Path, cdl: Path, lvsdb: Path, run_dir: Path | None = None, topcell: str | None = None) -> dict:
    import klayout.db as kdb

    t0 = time.time()
    try:
        gds, cdl = need_file(gds, "gds"), need_file(cdl, "cdl")
        try:
            devs = netlist.subckt_devices(cdl)
        except ValueError as e:
            raise Bad(f"cdl={cdl}: {e}") from None
        cdl_names = {lvs_key(n): n for n in devs}  # the lvsdb names M1 what the CDL calls MM1
        cdl_nets = {n.upper(): n for d in devs.values() for n in d["nets"]}
        lvs, xref, cp, lay_c, sch_c = load_lvsdb(lvsdb, topcell)
        ly, top, l2n, r = extract(gds, topcell or lay_c.name)
        if top.name != lay_c.name:
            raise Bad(f"gds={gds}: top cell {top.name} is not the lvsdb's top circuit {lay_c.name}")
        run_dir = run_folder(run_dir, "connectivity", gds.stem)
    except RuntimeError as e:
        raise Bad(str(e)) from None
    dbu = ly.dbu
    to_gds = kdb.ICplxTrans(lvs.internal_layout().dbu / dbu)

    def cdl_net(n):  # the lvsdb's schematic is upper case; report the CDL's spelling
        return cdl_nets.get(n.name.upper(), n.name)

    sch_net_of = {np_.first().cluster_id: cdl_net(np_.second()) for np_ in xref.each_net_pair(cp)
                  if np_.first() is not None and np_.second() is not None}
    sch_nets = {cdl_net(n) for n in sch_c.each_net()}
    pin_nets = {cdl_net(sch_c.net_for_pin(p.id())) for p in sch_c.each_pin()
                if sch_c.net_for_pin(p.id()) is not None}
    members: dict[str, dict[int, list[str]]] = {}  # schematic net -> my piece -> what sits there
    kit_nets: dict[str, set[str]] = {}              # schematic net -> the kit's layout nets under it
    failures: list[str] = []
    probes = [0]

    def put(net: str, what: str, region, point: kdb.DPoint):
        probes[0] += 1
        p = l2n.probe_net(region, point)
        if p is None:
            failures.append(f"{net}: {what} at {at(point)} is on no conductor")
            return
        members.setdefault(net, {}).setdefault(p.cluster_id, [])
        if what not in members[net][p.cluster_id]:
            members[net][p.cluster_id].append(what)

    substrate: set[str] = set()
    for lay, sch, _ in device_pairs(xref, cp, lay_c, sch_c):
        if lay is None:
            continue
        cls = lay.device_class()
        name = cdl_names.get(sch.name.upper(), sch.name) if sch is not None else lay.expanded_name()
        for td in cls.terminal_definitions():
            if sch is not None:
                snet = sch.net_for_terminal(td.id())
                net = cdl_net(snet) if snet is not None else None
            else:  # an unpaired layout device: go by its layout net's pair
                lnet = lay.net_for_terminal(td.id())
                net = sch_net_of.get(lnet.cluster_id) if lnet is not None else None
            if td.name in WELL_TERMINALS:
                if net and (td.name != "B" or "nmos" in cls.name.lower()):
                    substrate.add(net)
                continue
            if td.name not in PROBE:
                raise Bad(f"lvsdb={lvsdb}: device class {cls.name} terminal {td.name}: no probe layer "
                          f"known for it (connectivity.PROBE)")
            lnet, regs = terminal_regions(lvs, lay, td.id(), to_gds)
            if net is None:
                lname = lnet.expanded_name() if lnet is not None else "(none)"
                failures.append(f"{name} {td.name}: on layout net {lname} that pairs with no schematic net")
                continue
            kit_nets.setdefault(net, set()).add(lnet.expanded_name())
            layer = r[PROBE[td.name]]
            hit = kdb.Region()
            for reg in regs.values():
                hit += reg & layer
            if hit.is_empty():
                failures.append(f"{net}: {name} {td.name}: no {PROBE[td.name]} under the kit's terminal shapes")
            for poly in hit.merged().each():
                put(net, f"{name} {td.name}", layer, inside(poly, dbu))

    by_upper = {n.upper(): n for n in sch_nets}
    labelled: set[str] = set()
    for k, texts in r["labels"].items():
        for t in texts.each():
            net = by_upper.get(t.string.upper())
            if net is None:
                continue
            box = kdb.Region(kdb.Box(t.position(), t.position()).enlarged(1, 1)) & r[k]
            if box.is_empty():
                failures.append(f"{net}: label '{t.string}' at {at(t.position().to_dtype(dbu))} is not on {k}")
                continue
            labelled.add(net)
            kit = lay_c.net_by_name(t.string)  # the kit's net of this label, to tell how it joins
            if kit is not None:
                kit_nets.setdefault(net, set()).add(kit.expanded_name())
            put(net, f"pin label {t.string} ({k})", r[k], inside(next(box.each()), dbu))
    failures += [f"{n}: pin net without a label on metal" for n in sorted(pin_nets - labelled)]

    if len(substrate) > 1:
        failures.append(f"substrate terminals sit on several nets: {sorted(substrate)}")
    sub = next(iter(substrate)) if len(substrate) == 1 else None
    rings = sum(1 for p in r["tap"].each() if p.holes() > 0)
    if sub:
        for poly in r["tap"].each():
            what = ("guard ring" if poly.holes() > 0
                    else f"ptap island at {at(poly.bbox().center().to_dtype(dbu))}")
            put(sub, what, r["diff"], inside(poly, dbu))

    split = []
    for net in sorted(members):
        pieces = members[net]
        if len(pieces) > 1:
            via = ("the kit LVS sees one net: the pieces are joined only through substrate or well"
                   if len(kit_nets.get(net, set())) <= 1 else
                   f"the kit LVS sees it open too (layout nets {sorted(kit_nets[net])})")
            desc = " | ".join(f"piece {i + 1}: {', '.join(w)}" for i, w in enumerate(pieces.values()))
            split.append(net)
            failures.append(f"{net} is split into {len(pieces)} pieces of metal/via/contact/poly/diffusion "
                            f"({via}): {desc}")
    owner: dict[int, list[str]] = {}
    for net, pieces in members.items():
        for pid in pieces:
            owner.setdefault(pid, []).append(net)
    for pid, nets in owner.items():
        if len(nets) > 1:
            failures.append(f"one piece of conductor carries nets {sorted(nets)}: "
                            + "; ".join(f"{n}: {', '.join(members[n][pid])}" for n in sorted(nets)))
    unchecked = sorted(sch_nets - set(members))
    l2n.write(str(run_dir / "connectivity.l2n"))
    ok = not failures
    summary = {"gds": str(gds), "cdl": str(cdl), "lvsdb": str(Path(lvsdb).resolve()), "run_dir": str(run_dir),
               "seconds": round(time.time() - t0, 2), "pass": ok,
               "reason": (f"every net is one piece: {probes[0]} probes on {len(members)} nets "
                          f"({', '.join(sorted(members))}); substrate net {sub} holds {rings} guard ring(s) and "
                          f"{r['tap'].count() - rings} other contacted tap(s)" if ok else "; ".join(failures[:20])),
               "probes": probes[0], "split_nets": split, "substrate_net": sub, "unchecked_nets": unchecked,
               "nets": {n: [list(w) for w in p.values()] for n, p in sorted(members.items())},
               "failures": failures}
    return write_summary(run_dir, "connectivity", summary)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("cdl", type=Path)
    ap.add_argument("lvsdb", type=Path)
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir", type=Path)
    a = ap.parse_args(argv)
    try:
        s = check(a.gds, a.cdl, a.lvsdb, a.run_dir, a.topcell)
    except Bad as e:
        print(f"connectivity: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"connectivity: {'PASS' if s['pass'] else 'FAIL'}: {s['reason']} ({s['seconds']} s, run dir {s['run_dir']})")
    return 0 if s["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
