"""Planted layout faults, as data.  tests/test_faults.py applies each to a COPY and signs the
result off against the ORIGINAL schematic CDL; the product (layout/build_core.py) has no
fault switch.  Two kinds:

  module: `old` -> `new` in a copy of layout/build_core.py (`old` must occur exactly once).
  cdl:    the layout is generated from a copy of the CDL with `cdl` edits, each
          (device, parameter, old value, new value): a size changed in the layout only.
  A fault may be both (a layout-only size that the generator's own rules would refuse).

owner:  the check that must catch the fault; `says` is a regex its message must match (a rule
        name, a net or a device).
clean:  checks that must NOT catch the fault (the isolation claimed for it).  DRC costs about
        70 s a run, so it is listed only where DRC owns the fault or isolation from it matters.
"""
from __future__ import annotations

from dataclasses import dataclass

DRC, LVS, RING = "drc", "lvs", "guard_ring"
DEVICE_PARAMS = "device_params"  # signoff/device_params.py (exact device parameters)
CONNECTIVITY = "connectivity"    # signoff/connectivity.py (metal connectivity, substrate not counted)


@dataclass(frozen=True)
class LayoutFault:
    name: str
    owner: str
    says: str  # regex on the owner's message
    clean: tuple[str, ...]
    old: str = ""
    new: str = ""
    cdl: tuple[tuple[str, str, str, str], ...] = ()
    why: str = ""



FAULTS = [
    LayoutFault(
        "spacing", DRC, r"\bM2\.b \d+", (RING,),
        why="a 0.10 um slot halfway into the tail's Metal2 riser (M2.b: 0.21 um)",
        old='''    top.rect("Metal2", riser)
''',
        new='''    # planted: a 0.10 um slot (M2.b is 0.21) cut halfway into the riser just above the
    # tail's Activ, where the riser carries no via
    y = td.top + 0.15
    slot = B(riser.left, y - 0.05, riser.center().x, y + 0.05)
    top.cell.shapes(li("Metal2")).insert(pya.Region(riser.to_itype(LY.dbu)) - pya.Region(slot.to_itype(LY.dbu)))
'''),
    LayoutFault(
        # every LVS failure prints "Mismatch": the reason must name the device the cut strands:
        # MM2 (the kit LVS says M2), whose gate was on outp, paired with its drawn device but
        # wired differently (in the short, MM2 is unpaired: layout "(none)")
        "open", LVS, r"device layout \[\$\d+ sg13_lv_nmos [^]]*\] <-> schematic \[M2 sg13_lv_nmos L=0\.13 W=12\]: Mismatch",
        (RING,),
        why="the outp cross-couple Metal3 track (left drain to right gate) cut between the devices",
        old='''    comp.rect("Metal3", track_a)
''',
        new='''    # planted: the outp cross-couple track cut between the devices
    comp.rect("Metal3", B(track_a.left, ya, -0.3, ya + w))
    comp.rect("Metal3", B(0.3, ya, track_a.right, ya + w))
'''),
    LayoutFault(
        "short", LVS, r"net layout outn,outp <-> schematic \(none\)", (RING,),
        why="a Metal3 bridge between the outp and outn cross-couple tracks",
        old='''    comp.rect("Metal3", track_b)
''',
        new='''    comp.rect("Metal3", track_b)
    comp.rect("Metal3", B(-0.2, ya, 0.2, yb + w))  # planted: outp-outn bridge
'''),
    LayoutFault(
        "pair_width", LVS,
        r"size mismatch: layout \[\S+ sg13_lv_nmos L=0\.13 W=15 [^]]*\] vs schematic \[M[12] sg13_lv_nmos L=0\.13 W=12\]",
        (RING,),
        why="the pair drawn 1.25x wide (w 12u -> 15u) in the layout only",
        cdl=(("MM1", "w", "12u", "15u"), ("MM2", "w", "12u", "15u"))),
    LayoutFault(
        "tail_size", LVS,
        r"size mismatch: layout \[\S+ sg13_lv_nmos L=0\.5 W=24 [^]]*\] vs schematic \[M3 sg13_lv_nmos L=0\.5 W=36\]",
        (RING,),
        why="the tail drawn 2/3 wide (w 36u -> 24u) in the layout only",
        cdl=(("MM3", "w", "36u", "24u"),)),
    LayoutFault(
        "coil_4pct", DEVICE_PARAMS, r"LL1 inductor: d layout vs schematic 116\.50* vs 112\.0+ um", (LVS, RING),
        why="coil LL1 drawn with d 4 % larger (112u -> 116.5u, the PCell's 0.5 um step): inside the kit "
            "LVS's 5 % tolerance",
        cdl=(("LL1", "d", "112u", "116.5u"),)),
    LayoutFault(
        "ng_halved", DEVICE_PARAMS, r"MM[12] sg13_lv_nmos: ng layout vs schematic 3 vs 6", (LVS, RING),
        why="the pair drawn with half the fingers at equal w (ng 6 -> 3): the kit LVS does not compare ng; "
            "3 fingers leave no room for the cross-couple's 0.86 um risers, so the copy draws them 0.40 um",
        old="RF_WIRE = 0.86 ", new="RF_WIRE = 0.40 ",
        cdl=(("MM1", "ng", "6", "3"), ("MM2", "ng", "6", "3"))),
    LayoutFault(
        "ring_gap", RING, r"no closed substrate-tap ring", (LVS, DRC),
        why="a 1 um gap through the ring's right side (Activ, Metal1; pSD 0.8 um): the ring is a C, "
            "every strap still on it",
        old='''    for s in sides:
        cut_array(comp, "Cont", s.enlarged(-0.22, -0.22))
''',
        new='''    for s in sides:
        cut_array(comp, "Cont", s.enlarged(-0.22, -0.22))
    # planted: a 1 um gap through the right side a quarter of the way up, clear of every strap
    # (bottom side, the island's row near mid-height, top side).  pSD is cut 0.2 um narrower so
    # it still encloses the Activ ends; contacts less than Cnt.c (0.07 um) from the cut go.
    y = inner.bottom + inner.height() / 4
    cut = pya.Region(B(inner.right - 0.01, y - 0.5, outer.right + 0.01, y + 0.5).to_itype(LY.dbu))
    psd_cut = pya.Region(B(inner.right - PSD_OVER - 0.01, y - 0.4, outer.right + PSD_OVER + 0.01,
                           y + 0.4).to_itype(LY.dbu))
    for lay, c in (("Activ", cut), ("Metal1", cut), ("pSD", psd_cut), ("Cont", cut.sized(int(0.07 / LY.dbu)))):
        shapes = comp.cell.shapes(li(lay))
        kept = pya.Region(shapes) - c if lay != "Cont" else pya.Region(shapes).not_interacting(c)
        shapes.clear()
        shapes.insert(kept)
'''),
    LayoutFault(
        "ring_strap", CONNECTIVITY, r"vss is split into 2 pieces.*only through substrate or well", (LVS, DRC, RING),
        why="the mirror sources' Metal1 strap to the ring replaced by a tap of their own: vss on the "
            "ring and the sources meet only through the substrate, which the kit LVS takes as a wire",
        old='''    top.rect("Metal1", B(vs.left, ring_in.bottom - 0.01, vs.right, vs.top))
''',
        new='''    # planted: instead of a strap to the ring, a 1 x 0.3 um contacted tap just under the source
    # bus (its Metal1 overlaps the bus by 0.05 um), 0.55 um clear of the ring's Activ and Metal1,
    # its pSD 0.35 um from the ring's (pSD.b 0.31)
    ptap_fill(top, B(vs.center().x - 0.5, vs.bottom - 0.25, vs.center().x + 0.5, vs.bottom + 0.05))
'''),
    LayoutFault(
        # also breaks LVS (the vss label is left on nothing), so it does not isolate the
        # guard-ring check: ring_gap does
        "no_guard_ring", RING, r"no closed substrate-tap ring", (),
        why="the guard ring not drawn",
        old='''    top.add(guard_ring(ring_in), pya.DTrans())
''',
        new=''),
]
