#!/usr/bin/env python3
"""Guard-ring check (klayout.db): all active devices sit inside one closed ptap ring.

    python3 signoff/guard_ring.py <file.gds> [--topcell NAME] [--json OUT]

Substrate tap = Activ AND pSD, NOT NWell (merged, whole hierarchy).  Device geometry =
Activ OR GatPoly OR MIM (MOS, varicap, cmim; the coils draw none of these), less the ring
polygon itself.  PASS needs a tap polygon with a hole such that
  * every piece of device geometry lies inside that one hole,
  * the ring is covered by Metal1 everywhere,
  * the ring has contacts, no point of it more than 6 um from one (LU.d1's tie extension),
  * no ptap1 label (TEXT 63/0 'sub!') sits on it: it must be a plain substrate contact,
    not a kit LVS device.
Exit 0 pass, 1 fail (the reason is printed), 2 bad input.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

L_ACTIV, L_PSD, L_NWELL, L_CONT, L_M1, L_POLY, L_MIM, L_TEXT = (
    (1, 0), (14, 0), (31, 0), (6, 0), (8, 0), (5, 0), (36, 0), (63, 0))
MAX_CONT_REACH_UM = 6.0


class Bad(RuntimeError):
    pass


def check(gds: Path, topcell: str | None = None) -> tuple[bool, str, dict]:
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise Bad(f"gds={gds}: file not found")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001
        raise Bad(f"gds={gds}: cannot read: {e}") from None
    if topcell:
        top = ly.cell(topcell)
        if top is None:
            raise Bad(f"--topcell={topcell}: no such cell in {gds}")
    else:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            raise Bad(f"{gds}: {len(tops)} top cells ({[t.name for t in tops]}); pass --topcell")
        top = tops[0]

    def reg(ld):
        idx = ly.find_layer(*ld)
        return kdb.Region() if idx is None else kdb.Region(top.begin_shapes_rec(idx)).merged()

    um = lambda v: v * ly.dbu  # noqa: E731
    tap = (reg(L_ACTIV) & reg(L_PSD)) - reg(L_NWELL)
    devices = (reg(L_ACTIV) + reg(L_POLY) + reg(L_MIM)).merged()
    m1, cont = reg(L_M1), reg(L_CONT)
    info = {"gds": str(gds), "top": top.name}
    if devices.is_empty():
        return False, "no device geometry (Activ/GatPoly/MIM) in the cell", info

    candidates = [p for p in tap.each() if p.holes() > 0]
    if not candidates:
        return False, ("no closed substrate-tap ring: no Activ&pSD (outside NWell) polygon has a hole "
                       f"({tap.count()} tap polygons, none closed)"), info

    reasons = []
    for p in sorted(candidates, key=lambda q: -q.area()):
        ring = kdb.Region(p)
        inside = devices - ring
        for h in range(p.holes()):
            hole = kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))
            out = inside - hole
            if not out.is_empty():
                b = out.bbox()
                reasons.append(f"ring at {fmt(p.bbox(), ly.dbu)}: hole {h} leaves {out.count()} device "
                               f"shape(s) outside, e.g. within {fmt(b, ly.dbu)}")
                continue
            # ring quality
            bare = ring - m1
            if not bare.is_empty():
                reasons.append(f"ring at {fmt(p.bbox(), ly.dbu)}: {um(um(bare.area())):.3f} um2 of it "
                               f"without Metal1, e.g. {fmt(bare.bbox(), ly.dbu)}")
                continue
            rc = cont & ring
            if rc.is_empty():
                reasons.append(f"ring at {fmt(p.bbox(), ly.dbu)}: no contacts on it")
                continue
            far = ring - rc.sized(int(round(MAX_CONT_REACH_UM / ly.dbu)))
            if not far.is_empty():
                reasons.append(f"ring at {fmt(p.bbox(), ly.dbu)}: tap more than {MAX_CONT_REACH_UM} um from a "
                               f"contact at {fmt(far.bbox(), ly.dbu)}")
                continue
            tidx = ly.find_layer(*L_TEXT)
            if tidx is not None:
                texts = kdb.Texts(top.begin_shapes_rec(tidx))
                on = texts.interacting(ring)
                if not on.is_empty():
                    labels = sorted({t.string for t in on.each()})
                    reasons.append(f"ring at {fmt(p.bbox(), ly.dbu)}: carries TEXT label(s) {labels} "
                                   "(would make it a ptap1 LVS device)")
                    continue
            ob = p.bbox()
            info.update({"ring_outer_um": [um(ob.left), um(ob.bottom), um(ob.right), um(ob.top)],
                         "ring_size_um": [round(um(ob.width()), 3), round(um(ob.height()), 3)],
                         "contacts": rc.count(), "device_shapes": devices.count()})
            return True, (f"closed ptap ring {um(ob.width()):.2f} x {um(ob.height()):.2f} um encloses all "
                          f"{devices.count()} device shapes; Metal1 over all of it, {rc.count()} contacts"), info
    return False, "; ".join(reasons), info


def fmt(b, dbu) -> str:
    return f"({b.left * dbu:.3f},{b.bottom * dbu:.3f};{b.right * dbu:.3f},{b.top * dbu:.3f})"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--topcell")
    ap.add_argument("--json", type=Path, help="write the result here (temp file, then rename)")
    a = ap.parse_args(argv)
    try:
        ok, why, info = check(a.gds, a.topcell)
    except Bad as e:
        print(f"guard_ring: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"guard_ring: {'PASS' if ok else 'FAIL'}: {why}")
    if a.json:
        tmp = a.json.with_name(a.json.name + ".tmp")
        tmp.write_text(json.dumps({"pass": ok, "reason": why, **info}, indent=1))
        os.replace(tmp, a.json)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
