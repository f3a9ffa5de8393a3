"""LC-VCO core layout generator (IHP SG13G2), run inside KLayout.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout TMPDIR=<run dir> \
    klayout -zz -r layout/build_core.py -rd repo=<repository> -rd cdl=<lc_core.cdl> -rd gds=<out.gds>

repo is the orrery repository whose orrery.netlist reads the CDL (given, not found from this
file's place, so that a copy of this script elsewhere runs the same way).

Every device size comes from the CDL (orrery.netlist.subckt_devices); devices are the kit's
SG13_dev PCells (nmos, cmim, SVaricap, inductor2).  Everything else (gate straps, source/drain
buses, vias, guard ring, tank wiring) is drawn here by small functions that return cells
(`Comp`) and are composed upward, gdsfactory style:

    nmos_device -> strapped_nmos -> cross_pair, current_mirror
    varicap_device, cmim_device, inductor_device, ptap_fill, guard_ring, stack, via
    core  (places all of them and wires the tank)

Floor plan (x = 0 is the symmetry axis of the differential circuit):

      L1 coil |  [ring ------------------------------------------------]  | L2 coil
    (R90, its |  CC1 / S_p |lane| varicap (G1 bottom, G2 top) |lane| CC2 / S_n  (mirror
    ports face|  ---------------- ptap island (abuts varicap stub) --------   image of
    the core) |            MM1  X  MM2   (cross-coupled, mirrored)            L1: M45)
              |            MM4   MM3     (mirror ref + tail)
              |  [ring ------------------------------------------------]

TopMetal2: the vdd bar joins the coils' lower ports across the lower half; the outp / outn
blocks join their upper ports and cover the upper-left / upper-right quadrants, where the
M3..TopMetal2 stacks S_p / S_n and the cap top plates (TopVia2) drop to the devices.
Antiparallel caps need one crossing: CC1's bottom plate returns on Metal5 through the right
lane, CC2's on Metal4 through the left lane.  Varicap combs: M2 rails, then M3 to the stacks;
pair drains: M4 from the cross-couple tracks to the stacks.  vtune / iref leave on Metal2.
"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import pya

# ---------------------------------------------------------------------------------------
# Kit layer table: the only place that knows GDS layer numbers.
# ---------------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "IND": (27, 0),
}
PIN_DT = 2    # pin purpose: Magic reads text here
LABEL_DT = 25  # text purpose: the kit's KLayout LVS reads net names here
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_BETWEEN = {  # cut layer joining metal i and i+1
    ("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1",
    ("TopMetal1", "TopMetal2"): "TopVia2",
}
# cut: (size, space, enclosure by lower layer, enclosure by upper layer), um.
# Spaces are the array values (Cnt.b1 0.20, V1.b1/Vn.b1 0.29) so any array size is legal;
# enclosures are the endcap values (M1.c1, V1.c1, Mn.c1 0.05; TV1.c/d; TV2.c/d) on all sides.
CUTS = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42), "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
             "TopMetal1": 1.64, "TopMetal2": 2.00}

# Drawn dimensions of our own geometry (um): each is a kit rule plus margin.
GATE_BAR_GAP = 0.30    # gate strap poly bar above Activ (Gat.d 0.07, Cnt.e 0.14 for its conts)
BAR_H = 0.34           # poly / M1 gate bar height: Cont 0.16 + 2 x 0.09
SRC_GAP = 0.30         # source bus below Activ: M1.b 0.18 to drain stripes that stop at Activ
SRC_H = 0.40           # source bus height (one Via1 row + 2 x 0.105)
DRAIN_M1_W = 0.29      # drain stripes widened to carry a Via1 column (0.19 + 2 x 0.05)
WIRE = 0.40            # default M2..M5 wire width (>= Mn.a 0.20, one via row)
RAIL_H = 1.60          # Metal2/Metal3 rails along the varactor's gate straps (3 via rows)
RF_WIRE = 0.86         # tank-current wires and their landings: 2 x 2 vias per crossing (Vn 0.19,
                       # Vn.b 0.29, 0.05 enclosure), as one via is 9 ohm (typ; 20 max, process spec)
SP = 0.40              # default same-layer spacing between our wires (>= Mn.e 0.24)
TAP_W = 0.60           # ptap Activ width (Cont 0.16 + 2 x 0.22)
PSD_OVER = 0.10        # pSD beyond tap Activ
STACK = 3.90           # square landing of an M3..TopMetal2 stack: 2 x 2 TopVia2 (0.9 + 1.06 +
                       # 0.9 + 2 x 0.5 enclosure), 4 x 4 TopVia1, 7 x 7 Via3/Via4: 0.8 ohm
                       # from the coil's TopMetal2 down to Metal3 (one TopVia2 alone is 1.1)
LANE = 1.60            # vertical routing lane beside the varicap
NW_E, NW_F = 0.24, 0.24  # n-well enclosure of N+ tie / n-well space to P+ substrate tie
COIL_GAP = 5.0         # guard ring to coil (IND area) clearance
RING_MARGIN = 0.80     # guard ring inner edge to any device / M1 inside

LY: pya.Layout  # set in main()


class LayoutError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------
# geometry helpers
# ---------------------------------------------------------------------------------------
def snap(v: float, grid: float = 0.005) -> float:
    return round(round(v / grid) * grid, 4)


def B(x0, y0, x1, y1) -> pya.DBox:
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def li(name: str, dt: int | None = None) -> int:
    layer, d = LAYERS[name]
    return LY.layer(layer, d if dt is None else dt)


class Comp:
    """A cell plus named port boxes (layer, DBox) in the cell's coordinates."""

    def __init__(self, name: str):
        self.cell = LY.create_cell(name)
        self.ports: dict[str, tuple[str, pya.DBox]] = {}

    def rect(self, layer: str, box: pya.DBox) -> pya.DBox:
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"{self.cell.name}: empty {layer} box {box}")
        self.cell.shapes(li(layer)).insert(box)
        return box

    def wire(self, net: str, layer: str, box: pya.DBox):
        """Routing on a net: collected, then drawn merged by flush_wires()."""
        self._wires = getattr(self, "_wires", {})
        self._wires.setdefault((net, layer), []).append(box)

    def flush_wires(self, close: float = 0.15):
        """Draw each net's routing per layer as one merged region, closing same-net gaps
        narrower than 2*close (a same-net gap below Mn.b is still a violation)."""
        d = int(round(close / LY.dbu))
        for (_, layer), boxes in getattr(self, "_wires", {}).items():
            r = pya.Region()
            for b in boxes:
                r.insert(b.to_itype(LY.dbu))
            self.cell.shapes(li(layer)).insert(r.merged().sized(d).sized(-d))
        self._wires = {}

    def text(self, layer: str, s: str, at: pya.DPoint):
        # net names for KLayout LVS (x/25) and for Magic (pin purpose x/2)
        for dt in (LABEL_DT, PIN_DT):
            self.cell.shapes(li(layer, dt)).insert(pya.DText(s, pya.DTrans(pya.DVector(at.x, at.y))))

    def add(self, child, trans: pya.DTrans, prefix: str = "") -> dict:
        """Instantiate a Comp (or bare cell) and return its ports transformed to our frame."""
        cell = child.cell if isinstance(child, Comp) else child
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        out = {}
        if isinstance(child, Comp):
            for k, (lay, b) in child.ports.items():
                out[prefix + k] = (lay, b.transformed(trans))
        return out


def cut_array(comp: Comp, cut: str, area: pya.DBox, min_cuts: int = 1) -> int:
    """Fill `area` (already shrunk by the enclosures) with a centred cut array."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    nx = int(math.floor((area.width() + space + 1e-6) / pitch))
    ny = int(math.floor((area.height() + space + 1e-6) / pitch))
    if nx * ny < min_cuts or nx < 1 or ny < 1:
        raise LayoutError(f"{comp.cell.name}: no room for {cut} in {area}")
    x0 = area.center().x - (nx * pitch - space) / 2
    y0 = area.center().y - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            comp.rect(cut, B(x, y, x + size, y + size))
    return nx * ny


def via(comp: Comp, lower: str, upper: str, box: pya.DBox) -> int:
    """Cuts between two adjacent metals over `box` (both metals must cover box)."""
    cut = CUT_BETWEEN[(lower, upper)]
    enc = max(CUTS[cut][2], CUTS[cut][3])
    return cut_array(comp, cut, box.enlarged(-enc, -enc))


def stack(comp: Comp, box: pya.DBox, lo: str, hi: str):
    """Metal `lo`..`hi` all drawn on `box`, with every via array between them."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for m in METALS[i0:i1 + 1]:
        if box.width() < MIN_WIDTH[m] - 1e-9 or box.height() < MIN_WIDTH[m] - 1e-9:
            raise LayoutError(f"{comp.cell.name}: stack box {box} narrower than {m} minimum")
        comp.rect(m, box)
    for a, b in zip(METALS[i0:i1], METALS[i0 + 1:i1 + 1]):
        via(comp, a, b, box)


def region_of(cell: pya.Cell, layer: str, dt: int = 0) -> pya.Region:
    return pya.Region(cell.begin_shapes_rec(li(layer, dt))).merged()


def dboxes(reg: pya.Region) -> list[pya.DBox]:
    return sorted((p.bbox().to_dtype(LY.dbu) for p in reg.each()), key=lambda b: (b.left, b.bottom))


# ---------------------------------------------------------------------------------------
# CDL: device sizes and roles, found from connectivity (not instance names)
# ---------------------------------------------------------------------------------------
def um(v: str, what: str) -> float:
    from orrery.netlist import spice_value  # main() has put the repo on sys.path

    try:
        return spice_value(v) * 1e6  # SPICE metres -> um
    except ValueError:
        raise LayoutError(f"CDL: cannot read value {v!r} for {what}") from None


def read_cdl(path: Path) -> dict:
    from orrery.netlist import subckt_devices  # main() has put the repo on sys.path

    if not path.is_file():
        raise LayoutError(f"cdl={path}: file not found")
    devs = subckt_devices(path)

    def need(d, name, keys):
        for k in keys:
            if k not in d:
                raise LayoutError(f"{path}: device {name} lacks parameter {k}")

    mos = {n: d for n, d in devs.items() if d["model"] == "sg13_lv_nmos"}
    caps = {n: d for n, d in devs.items() if d["model"] == "cap_cmim"}
    vars_ = {n: d for n, d in devs.items() if d["model"] == "sg13_hv_svaricap"}
    inds = {n: d for n, d in devs.items() if d["model"] == "inductor"}
    for n, d in mos.items():
        need(d, n, ("w", "l"))
        if len(d["nets"]) != 4:
            raise LayoutError(f"{path}: MOS {n} needs 4 nets, has {d['nets']}")
    # pair: two nmos, each gate on the other's drain
    pair = [n for n, d in mos.items()
            if any(o != n and mos[o]["nets"][0] == d["nets"][1] and mos[o]["nets"][1] == d["nets"][0]
                   for o in mos)]
    if len(pair) != 2:
        raise LayoutError(f"{path}: expected one cross-coupled nmos pair, found {pair}")
    tail_net = mos[pair[0]]["nets"][2]
    tail = [n for n, d in mos.items() if d["nets"][0] == tail_net and n not in pair]
    ref = [n for n, d in mos.items() if d["nets"][0] == d["nets"][1] and n not in pair]
    if len(tail) != 1 or len(ref) != 1:
        raise LayoutError(f"{path}: expected one tail (drain {tail_net}) and one diode reference, "
                          f"found tail={tail} ref={ref}")
    if len(vars_) != 1 or len(caps) != 2 or len(inds) != 2:
        raise LayoutError(f"{path}: expected 1 varicap, 2 cap_cmim, 2 inductors; found "
                          f"{len(vars_)}, {len(caps)}, {len(inds)}")

    def mos_size(n):
        d = mos[n]
        return {"w": um(d["w"], f"{n} w"), "l": um(d["l"], f"{n} l"), "ng": int(d.get("ng", "1")),
                "nets": d["nets"], "name": n}

    p0, p1 = sorted(pair)
    outp_drain = mos[p0]["nets"][0]
    r = {
        "pair": [mos_size(p0), mos_size(p1)],
        "tail": mos_size(tail[0]), "ref": mos_size(ref[0]),
    }
    if (r["pair"][0]["w"], r["pair"][0]["l"], r["pair"][0]["ng"]) != \
            (r["pair"][1]["w"], r["pair"][1]["l"], r["pair"][1]["ng"]):
        raise LayoutError(f"{path}: pair devices {p0}, {p1} differ in size; the layout is symmetric")
    vn, vd = next(iter(vars_.items()))
    need(vd, vn, ("w", "l", "Nx"))
    r["var"] = {"w": um(vd["w"], "varicap w"), "l": um(vd["l"], "varicap l"), "Nx": int(vd["Nx"]),
                "nets": vd["nets"], "name": vn}
    r["caps"] = []
    for n, d in sorted(caps.items()):
        need(d, n, ("w", "l"))
        r["caps"].append({"w": um(d["w"], f"{n} w"), "l": um(d["l"], f"{n} l"), "nets": d["nets"], "name": n})
    r["inds"] = []
    for n, d in sorted(inds.items()):
        need(d, n, ("w", "s", "d", "nr_r"))
        r["inds"].append({"w": um(d["w"], f"{n} w"), "s": um(d["s"], f"{n} s"), "d": um(d["d"], f"{n} d"),
                          "nr_r": int(d["nr_r"]), "nets": d["nets"], "name": n})
    # net names: the left half of the layout carries the drain net of the first pair device
    r["outp"] = outp_drain
    r["outn"] = mos[p1]["nets"][0]
    r["tail_net"] = tail_net
    r["iref"] = r["ref"]["nets"][0]
    r["vss"] = r["tail"]["nets"][2]
    vnets = r["var"]["nets"]  # G1 W G2 bn
    if {vnets[0], vnets[2]} != {r["outp"], r["outn"]}:
        raise LayoutError(f"{path}: varicap gates {vnets[0]},{vnets[2]} are not the pair drains")
    r["vtune"] = vnets[1]
    ind_a = {d["nets"][0] for d in r["inds"]}
    if len(ind_a) != 1:
        raise LayoutError(f"{path}: inductors must share their first terminal (supply); got {ind_a}")
    r["vdd"] = ind_a.pop()
    for d in r["inds"]:
        if d["nets"][1] not in (r["outp"], r["outn"]):
            raise LayoutError(f"{path}: inductor {d['name']} second terminal {d['nets'][1]} is not an output")
    return r


# ---------------------------------------------------------------------------------------
# device wrappers (kit PCells, library SG13_dev)
# ---------------------------------------------------------------------------------------
def pcell(name: str, params: dict) -> pya.Cell:
    c = LY.create_cell(name, "SG13_dev", params)
    if c is None:
        raise LayoutError(f"PCell SG13_dev.{name} not found: is KLAYOUT_PATH the kit's klayout folder "
                          f"and the technology sg13g2?")
    return c


def fmt_um(v: float) -> str:
    return f"{v:.4g}u"


def nmos_device(w: float, l: float, ng: int) -> tuple[pya.Cell, dict]:
    """nmos PCell plus the geometry we strap to: Activ box, gate fingers, M1 stripes."""
    c = pcell("nmos", {"w": fmt_um(w), "l": fmt_um(l), "ng": ng})
    geo = {
        "act": region_of(c, "Activ").bbox().to_dtype(LY.dbu),
        "fingers": dboxes(region_of(c, "GatPoly")),
        "stripes": dboxes(region_of(c, "Metal1")),
    }
    if len(geo["fingers"]) != ng or len(geo["stripes"]) != ng + 1:
        raise LayoutError(f"nmos w={w} l={l} ng={ng}: PCell gave {len(geo['fingers'])} fingers and "
                          f"{len(geo['stripes'])} M1 stripes (expected {ng}, {ng + 1})")
    return c, geo


def varicap_device(w: float, l: float, nx: int) -> Comp:
    c = pcell("SVaricap", {"w": fmt_um(w), "l": fmt_um(l), "Nx": nx})
    comp = Comp(f"var_{c.name}")
    comp.add(c, pya.DTrans())
    nw = region_of(c, "NWell").bbox().to_dtype(LY.dbu)
    act = region_of(c, "Activ").bbox().to_dtype(LY.dbu)
    m1 = dboxes(region_of(c, "Metal1"))
    # Metal1: two gate combs (they sit on GatPoly; G1 lower, G2 upper) and the W pad (on the
    # n+ diffusion, touching no poly).  The pin boxes (x/2) mark each comb's strap strip.
    poly = region_of(c, "GatPoly")
    m1 = region_of(c, "Metal1")
    combs = dboxes(m1.interacting(poly))
    pads = dboxes(m1.not_interacting(poly))
    if len(combs) != 2 or len(pads) != 1:
        raise LayoutError(f"SVaricap w={w} l={l} Nx={nx}: expected 2 gate combs and 1 W pad in Metal1, "
                          f"got {len(combs)} and {len(pads)}")
    strips = dboxes(region_of(c, "Metal1", PIN_DT).interacting(m1.interacting(poly)))
    if len(strips) != 2:
        raise LayoutError(f"SVaricap: expected 2 gate pin strips, got {len(strips)}")
    g1_strip = min(strips, key=lambda b: b.bottom)
    g2_strip = max(strips, key=lambda b: b.bottom)
    # the PCell's two p+ stubs poke out of the n-well (top and bottom): abutted substrate ties
    # that the kit LVS takes as the varicap's SUB terminal once they touch a ptap
    stubs = dboxes(region_of(c, "Activ") - region_of(c, "NWell"))
    if len(stubs) != 2:
        raise LayoutError(f"SVaricap: expected 2 substrate stubs outside the n-well, got {stubs}")
    # NW.e (extra deck): N+ Activ inside the n-well needs 0.24 um of n-well around it.  Each
    # stub's pSD stops short of the n+ ring, leaving an N+ sliver; at w=3.74u the PCell's
    # well edge is only 0.14 um from it (NW.e fires), at w=9.74u it is 0.395 um.  Where short,
    # widen the well (it is the W net anyway) across the varicap; NW.f (0.24 um from well to
    # our abutting ptap) is checked below.
    nplus = (region_of(c, "Activ") - region_of(c, "pSD")) & region_of(c, "NWell")
    nw_ext = nw
    for b in dboxes(nplus):
        nw_ext = nw_ext + B(b.left, b.bottom - NW_E, b.right, b.top + NW_E)
    for stub, edge in ((min(stubs, key=lambda b: b.bottom), "bottom"), (max(stubs, key=lambda b: b.bottom), "top")):
        far = stub.bottom if edge == "bottom" else stub.top
        well = nw_ext.bottom if edge == "bottom" else nw_ext.top
        if abs(far - well) < NW_F - 1e-6:
            raise LayoutError(f"SVaricap w={w} l={l} Nx={nx}: widened n-well leaves {abs(far - well):.3f} um "
                              f"to the ptap abutting its {edge} stub (NW.f needs {NW_F})")
    if nw_ext != nw:
        comp.rect("NWell", nw_ext)
        nw = nw_ext
        stubs = dboxes(region_of(c, "Activ") - pya.Region(nw.to_itype(LY.dbu)))
    comp.ports = {
        "g1": ("Metal1", g1_strip), "g2": ("Metal1", g2_strip), "w": ("Metal1", pads[0]),
        "nwell": ("NWell", nw), "act": ("Activ", act),
        "stub_bot": ("Activ", min(stubs, key=lambda b: b.bottom)),
        "stub_top": ("Activ", max(stubs, key=lambda b: b.bottom)),
    }
    return comp


def cmim_device(w: float, l: float) -> Comp:
    c = pcell("cmim", {"w": fmt_um(w), "l": fmt_um(l)})
    comp = Comp(f"cap_{c.name}")
    comp.add(c, pya.DTrans())
    comp.ports = {
        "top": ("TopMetal1", region_of(c, "TopMetal1").bbox().to_dtype(LY.dbu)),
        "bot": ("Metal5", region_of(c, "Metal5").bbox().to_dtype(LY.dbu)),
        "mim": ("MIM", region_of(c, "MIM").bbox().to_dtype(LY.dbu)),
    }
    top = comp.ports["top"][1]
    tv2 = CUTS["TopVia2"][0] + 2 * CUTS["TopVia2"][2]
    if min(top.width(), top.height()) < tv2:
        raise LayoutError(f"cmim w={w} l={l}: top plate {top.width():.2f} um is too small for a "
                          f"TopVia2 landing ({tv2} um); use w,l >= {tv2 + 0.48:.2f} um")
    return comp


def inductor_device(w: float, s: float, d: float, nr: int) -> Comp:
    c = pcell("inductor2", {"w": fmt_um(w), "s": fmt_um(s), "d": fmt_um(d), "nr_r": nr})
    comp = Comp(f"ind_{c.name}")
    comp.add(c, pya.DTrans())
    ports = dboxes(region_of(c, "TopMetal2", PIN_DT))
    if len(ports) != 2:
        raise LayoutError(f"inductor2: expected 2 TopMetal2 pin boxes, got {ports}")
    comp.ports = {"pa": ("TopMetal2", ports[0]), "pb": ("TopMetal2", ports[1]),
                  "ind": ("IND", region_of(c, "IND").bbox().to_dtype(LY.dbu))}
    return comp


# ---------------------------------------------------------------------------------------
# transistor with straps
# ---------------------------------------------------------------------------------------
def strapped_nmos(name: str, w: float, l: float, ng: int, gate_y: float | None = None,
                  diode: bool = False) -> Comp:
    """nmos PCell with its fingers strapped (poly bar + Cont + M1 on top), even M1 stripes
    (sources) joined by an M1 bus below the Activ, odd stripes (drains) widened and tied
    by a Via1 column each to an M2 plate.  gate_y: absolute bottom of the gate bar (so two
    devices of different width share one bar height).  diode: drain tied to gate."""
    dev, g = nmos_device(w, l, ng)
    comp = Comp(name)
    comp.add(dev, pya.DTrans())
    act, fingers, stripes = g["act"], g["fingers"], g["stripes"]

    # gate strap: poly bar above the Activ joining every finger, contacted, M1 over it
    gy0 = act.top + GATE_BAR_GAP if gate_y is None else gate_y
    if gy0 < act.top + GATE_BAR_GAP - 1e-9:
        raise LayoutError(f"{name}: gate_y {gate_y} too low for Activ top {act.top}")
    gx0, gx1 = fingers[0].left, fingers[-1].right
    if gx1 - gx0 < 0.44:  # room for one contact with poly enclosure
        c = (gx0 + gx1) / 2
        gx0, gx1 = c - 0.22, c + 0.22
    bar = B(gx0, gy0, gx1, gy0 + BAR_H)
    for f in fingers:
        comp.rect("GatPoly", B(f.left, act.top, f.right, gy0 + 0.01))
    comp.rect("GatPoly", bar)
    cut_array(comp, "Cont", bar.enlarged(-0.07, -0.07))
    m1_bar = B(gx0, gy0, gx1, gy0 + BAR_H)

    # sources: even stripes down to a bus
    src = stripes[0::2]
    drn = stripes[1::2]
    sy1 = act.bottom - SRC_GAP
    sbus = B(src[0].left, sy1 - SRC_H, src[-1].right, sy1)
    for s in src:
        comp.rect("Metal1", B(s.left, sy1, s.right, act.bottom + 0.01))
    comp.rect("Metal1", sbus)

    # drains: widened stripes, a Via1 column each, an M2 plate over all of them
    hw = DRAIN_M1_W / 2
    for s in drn:
        cx = s.center().x
        col = B(cx - hw, act.bottom, cx + hw, act.top)
        comp.rect("Metal1", col)
        via(comp, "Metal1", "Metal2", col)
    dplate = B(drn[0].center().x - hw, act.bottom, drn[-1].center().x + hw, act.top)
    comp.rect("Metal2", dplate)

    if diode:  # reach the gate bar over the drain side, Via1 down onto it
        m1_bar = B(min(gx0, dplate.left), gy0, max(gx1, dplate.right), gy0 + BAR_H)
        tie = B(dplate.right - max(DRAIN_M1_W, WIRE), gy0, dplate.right, gy0 + BAR_H)
        comp.rect("Metal2", B(tie.left, act.top - 0.01, tie.right, tie.top))
        via(comp, "Metal1", "Metal2", tie)
        dplate = B(dplate.left, dplate.bottom, dplate.right, tie.top)
    comp.rect("Metal1", m1_bar)
    comp.ports = {"g": ("Metal1", m1_bar), "s": ("Metal1", sbus), "d": ("Metal2", dplate),
                  "act": ("Activ", act)}
    return comp


def cross_pair(p: dict) -> Comp:
    """MM1 (left) and its mirror MM2 (right) sharing a source bus; cross-coupled with two
    M3 tracks right above the gate bars (short, equal length).  Ports: tail (M1 bus),
    outp_m4 / outn_m4 (M4 landing of the left / right drain net)."""
    w = p["w"]
    half = strapped_nmos("pair_half", w, p["l"], p["ng"])
    comp = Comp("cross_pair")
    gap = 1.2
    a = half.ports["act"][1]
    left = comp.add(half, pya.DTrans(pya.DVector(-gap / 2 - a.right, 0)), "L.")
    right = comp.add(half, pya.DTrans(pya.DTrans.M90, pya.DVector(gap / 2 + a.right, 0)), "R.")
    lg, ld, ls = left["L.g"][1], left["L.d"][1], left["L.s"][1]
    rg, rd, rs = right["R.g"][1], right["R.d"][1], right["R.s"][1]
    comp.rect("Metal1", B(ls.left, ls.bottom, rs.right, ls.top))  # shared source (tail) bus

    # left drain riser at its inner end, left gate stub at its outer end (mirror on the right).
    # The tank current crosses here: every wire is RF_WIRE wide, so that each layer change is
    # a 2 x 2 via array (a single 9 ohm via in each of Via1..Via3 put 27 ohm between the coil and
    # the pair's drains in the RC extraction, and the core did not start).
    w = RF_WIRE
    ya = lg.top + 0.45
    yb = ya + w + SP
    if ld.right - w < lg.left + w + SP:
        raise LayoutError(f"cross_pair: w={p['w']} ng={p['ng']} too narrow for a drain riser and a gate stub "
                          f"side by side ({RF_WIRE} um each)")
    l_riser = B(ld.right - w, ld.bottom, ld.right, ya + w)     # outp (left drain)
    l_stub = B(lg.left, lg.bottom, lg.left + w, yb + w)         # outn -> left gate
    r_riser = B(-l_riser.right, rd.bottom, -l_riser.left, yb + w)  # outn (right drain)
    r_stub = B(-l_stub.right, rg.bottom, -l_stub.left, ya + w)     # outp -> right gate
    for box in (l_riser, l_stub, r_riser, r_stub):
        comp.rect("Metal2", box)
    # gate landings: Metal1 pads rising from the gate bars to RF_WIRE square, for 2 x 2 Via1
    for stub, g in ((l_stub, lg), (r_stub, rg)):
        pad = B(stub.left, g.bottom, stub.right, g.bottom + w)
        comp.rect("Metal1", pad)
        via(comp, "Metal1", "Metal2", pad)
    # M4 landings of the two drain nets, on top of each riser (Via3 stacked on Via2: allowed)
    outp_m4 = B(ld.right - w, ya, ld.right, ya + w)
    outn_m4 = B(-outp_m4.right, yb, -outp_m4.left, yb + w)
    track_a = B(outp_m4.left, ya, r_stub.right, ya + w)   # outp: left drain -> right gate
    track_b = B(l_stub.left, yb, outn_m4.right, yb + w)   # outn: right drain -> left gate
    comp.rect("Metal3", track_a)
    comp.rect("Metal3", track_b)
    for riser, y in ((l_riser, ya), (r_stub, ya), (r_riser, yb), (l_stub, yb)):
        via(comp, "Metal2", "Metal3", B(riser.left, y, riser.right, y + w))
    for m4 in (outp_m4, outn_m4):
        comp.rect("Metal4", m4)
        via(comp, "Metal3", "Metal4", m4)
    comp.ports = {"tail": ("Metal1", B(ls.left, ls.bottom, rs.right, ls.top)),
                  "outp_m4": ("Metal4", outp_m4), "outn_m4": ("Metal4", outn_m4),
                  "top": ("Metal3", B(track_b.left, ya, track_b.right, yb + w)),
                  "actL": ("Activ", left["L.act"][1]), "actR": ("Activ", right["R.act"][1])}
    return comp


def current_mirror(tail: dict, ref: dict) -> Comp:
    """Tail (centred on x = 0) with the diode reference to its left; gate bars at one height,
    joined in M1; sources on M1 buses at one height.  Ports: tail_d (M2 drain plate of the
    tail), iref (M2 on the reference drain/gate), vss (M1 source buses), g (gate line)."""
    act_top = max(tail["w"] / tail["ng"], ref["w"] / ref["ng"])
    gate_y = act_top + GATE_BAR_GAP
    mt = strapped_nmos("tail_nmos", tail["w"], tail["l"], tail["ng"], gate_y=gate_y)
    mr = strapped_nmos("ref_nmos", ref["w"], ref["l"], ref["ng"], gate_y=gate_y, diode=True)
    comp = Comp("current_mirror")
    at = mt.ports["act"][1]
    pt = comp.add(mt, pya.DTrans(pya.DVector(-at.center().x, -at.bottom)), "T.")
    ar = mr.ports["act"][1]
    gap = 1.0
    pr = comp.add(mr, pya.DTrans(pya.DVector(pt["T.act"][1].left - gap - ar.right, -ar.bottom)), "R.")
    gr, gt = pr["R.g"][1], pt["T.g"][1]
    comp.rect("Metal1", B(gr.left, gt.bottom, gt.right, gt.top))  # common gate line (iref)
    sr, st = pr["R.s"][1], pt["T.s"][1]
    comp.rect("Metal1", B(sr.left, st.bottom, st.right, st.top))  # common source bus (vss)
    comp.ports = {"tail_d": pt["T.d"], "iref": pr["R.d"], "vss": ("Metal1", B(sr.left, st.bottom, st.right, st.top)),
                  "g": ("Metal1", B(gr.left, gt.bottom, gt.right, gt.top)),
                  "actT": pt["T.act"], "actR": pr["R.act"]}
    return comp


# ---------------------------------------------------------------------------------------
# substrate contacts
# ---------------------------------------------------------------------------------------
def ptap_fill(comp: Comp, act: pya.DBox, psd_top: bool = True):
    """Activ + pSD + Cont + Metal1 on `act` (a plain substrate tie: no ptap1 label)."""
    comp.rect("Activ", act)
    comp.rect("pSD", act.enlarged(PSD_OVER, PSD_OVER))
    cut_array(comp, "Cont", act.enlarged(-0.07, -0.07))
    comp.rect("Metal1", act)


def guard_ring(inner: pya.DBox, width: float = TAP_W) -> Comp:
    """Closed ptap ring (Activ+pSD+Cont+Metal1) around `inner`; contacts all the way round
    (LU.d1: no tap Activ more than 6 um from a Cont).  No ptap1 label: a plain substrate
    contact, not an LVS device."""
    comp = Comp("guard_ring")
    outer = inner.enlarged(width, width)
    ring = pya.Region(outer.to_itype(LY.dbu)) - pya.Region(inner.to_itype(LY.dbu))
    for lay in ("Activ", "Metal1"):
        comp.cell.shapes(li(lay)).insert(ring)
    psd = pya.Region(outer.enlarged(PSD_OVER, PSD_OVER).to_itype(LY.dbu)) - \
        pya.Region(inner.enlarged(-PSD_OVER, -PSD_OVER).to_itype(LY.dbu))
    comp.cell.shapes(li("pSD")).insert(psd)
    # contacts along each side, centred in the ring width
    sides = [B(outer.left, outer.bottom, outer.right, inner.bottom),
             B(outer.left, inner.top, outer.right, outer.top),
             B(outer.left, inner.bottom + 0.2, inner.left, inner.top - 0.2),
             B(inner.right, inner.bottom + 0.2, outer.right, inner.top - 0.2)]
    for s in sides:
        cut_array(comp, "Cont", s.enlarged(-0.22, -0.22))
    comp.ports = {"inner": ("Activ", inner), "outer": ("Activ", outer)}
    return comp


# ---------------------------------------------------------------------------------------
# the core
# ---------------------------------------------------------------------------------------
def core(cdl: dict) -> Comp:
    top = Comp("lc_core")

    # --- transistors ------------------------------------------------------------------
    mirror = current_mirror(cdl["tail"], cdl["ref"])
    pm = top.add(mirror, pya.DTrans(), "M.")
    pair = cross_pair(cdl["pair"][0])
    # pair source bus 0.45 above the mirror's gate line
    pair_s = pair.ports["tail"][1]
    dy = pm["M.g"][1].top + 0.45 - pair_s.bottom
    pp = top.add(pair, pya.DTrans(pya.DVector(0, dy)), "P.")
    # tail: M2 riser from the tail drain plate up onto the pair source bus (Via1 row)
    td, ps = pm["M.tail_d"][1], pp["P.tail"][1]
    rw = min(td.width(), ps.width(), 4.0)
    riser = B(-rw / 2, td.bottom, rw / 2, ps.top)
    top.rect("Metal2", riser)
    via(top, "Metal1", "Metal2", B(riser.left, ps.bottom, riser.right, ps.top))

    # --- ptap island: abuts the varicap's bottom substrate stub --------------------------
    var = varicap_device(cdl["var"]["w"], cdl["var"]["l"], cdl["var"]["Nx"])
    vact = var.ports["act"][1]
    vnw = var.ports["nwell"][1]
    island_top = pp["P.top"][1].top + 1.1
    island = B(-vnw.width() / 2 + 0.5, island_top - TAP_W, vnw.width() / 2 - 0.5, island_top)
    ptap_fill(top, island)
    # varicap: nwell centred on x = 0, its lower stub end on the island top edge
    pv = top.add(var, pya.DTrans(pya.DVector(-vnw.center().x, island_top - vact.bottom)), "V.")
    vnw, vact = pv["V.nwell"][1], pv["V.act"][1]
    g1, g2, wpad = pv["V.g1"][1], pv["V.g2"][1], pv["V.w"][1]

    # --- stacks S_p (left) and S_n (right), caps above them -----------------------------
    col_in = vnw.left - LANE  # inner edge of the left column
    caps = [cmim_device(c["w"], c["l"]) for c in cdl["caps"]]
    col_w = max(max(c.ports["bot"][1].width() for c in caps), STACK)
    col_c = col_in - col_w / 2
    coil_axis = island_top  # TopMetal2 port gap of the coils centred here
    sy0 = coil_axis + 1.3
    s_p = B(col_c - STACK / 2, sy0, col_c + STACK / 2, sy0 + STACK)
    s_n = B(-s_p.right, s_p.bottom, -s_p.left, s_p.top)
    stack(top, s_p, "Metal3", "TopMetal2")
    stack(top, s_n, "Metal3", "TopMetal2")

    # caps: the one whose top plate is outp sits left (under the outp block)
    by_top = {c["nets"][0]: (c, comp) for c, comp in zip(cdl["caps"], caps)}
    if set(by_top) != {cdl["outp"], cdl["outn"]}:
        raise LayoutError("cmim tops must be one on each output (antiparallel pair)")
    cap_l, cap_r = by_top[cdl["outp"]][1], by_top[cdl["outn"]][1]
    placed = {}
    for side, cap in (("L", cap_l), ("R", cap_r)):
        bot = cap.ports["bot"][1]
        y0 = s_p.top + 1.0
        cx = col_c if side == "L" else -col_c
        placed[side] = top.add(cap, pya.DTrans(pya.DVector(cx - bot.center().x, y0 - bot.bottom)), side + ".")
    # top plates up into the TopMetal2 blocks
    for side in "LR":
        via(top, "TopMetal1", "TopMetal2", placed[side][side + ".top"][1])
    # left cap bottom (outn) -> M5 across to the right lane, down to S_n
    lb = placed["L"]["L.bot"][1]
    rb = placed["R"]["R.bot"][1]
    lane_r = B(vnw.right + (LANE - 0.6) / 2, s_n.bottom, vnw.right + (LANE + 0.6) / 2, lb.center().y + 0.3)
    top.wire(cdl["outn"], "Metal5", B(lb.right - 0.1, lb.center().y - 0.3, lane_r.right, lb.center().y + 0.3))
    top.wire(cdl["outn"], "Metal5", lane_r)
    top.wire(cdl["outn"], "Metal5", B(lane_r.left, s_n.bottom, s_n.left + 0.1, s_n.bottom + 0.6))
    # right cap bottom (outp) -> Via4 in its M5 margin, M4 across to the left lane, down to S_p
    rmim = placed["R"]["R.mim"][1]
    v4 = B(rb.left, rb.center().y - 0.3, rmim.left, rb.center().y + 0.3)
    top.wire(cdl["outp"], "Metal4", v4)
    via(top, "Metal4", "Metal5", v4)
    lane_l = B(-lane_r.right, s_p.bottom, -lane_r.left, rb.center().y + 0.3)
    top.wire(cdl["outp"], "Metal4", B(lane_l.left, rb.center().y - 0.3, v4.right, rb.center().y + 0.3))
    top.wire(cdl["outp"], "Metal4", lane_l)
    top.wire(cdl["outp"], "Metal4", B(s_p.right - 0.1, s_p.bottom, lane_l.right, s_p.bottom + 0.6))

    # varicap gates: G1 (lower comb) and G2 (upper comb): Via1 row onto an M2 rail along each
    # comb's strap strip, Metal3 over the whole rail with a Via2 row along it, then RF_WIRE
    # Metal3 to the stack (M2 stays free for vtune, which leaves the W pad sideways at any
    # height).  The varactor is most of the tank's capacitance: each gate sees about 150 fF,
    # 50 ohm at 20 GHz, so every ohm in series costs about 2 % of the tank's parallel
    # resistance (a 1 um Via2 pad and 0.4 um Metal3 put 9 ohm there and the core did not start).
    gnet = {cdl["var"]["nets"][0]: g1, cdl["var"]["nets"][2]: g2}
    h = RF_WIRE / 2
    for net, s in ((cdl["outp"], s_p), (cdl["outn"], s_n)):
        strip = gnet[net]
        yc = strip.center().y
        rail = B(strip.left, yc - RAIL_H / 2, strip.right, yc + RAIL_H / 2)
        top.rect("Metal2", rail)
        cut_array(top, "Via1", B(strip.left + 0.1, strip.bottom + 0.01, strip.right - 0.1, strip.top - 0.01))
        top.wire(net, "Metal3", rail)
        via(top, "Metal2", "Metal3", rail)
        left_side = s.center().x < 0
        end = rail.left if left_side else rail.right
        if yc < s.bottom:  # rail below the stack: run out sideways then up
            x_end = s.left if left_side else s.right
            top.wire(net, "Metal3", B(x_end, yc - h, end, yc + h))
            top.wire(net, "Metal3", B(s.left, yc - h, s.right, s.bottom + 0.5))
        else:  # rail above the stack: to the lane, down the lane, into the stack
            lx = (vnw.left - LANE / 2) if left_side else (vnw.right + LANE / 2)
            top.wire(net, "Metal3", B(min(end, lx - h), yc - h, max(end, lx + h), yc + h))
            top.wire(net, "Metal3", B(lx - h, s.center().y - h, lx + h, yc + h))
            top.wire(net, "Metal3", B(min(lx - h, s.right - 0.1), s.center().y - h,
                                      max(lx + h, s.left + 0.1), s.center().y + h))

    # pair outputs: M4 from the cross-couple landings up and out to the stacks
    for key, s, net in (("P.outp_m4", s_p, cdl["outp"]), ("P.outn_m4", s_n, cdl["outn"])):
        m4 = pp[key][1]
        y_run = s.bottom + 1.3
        h = RF_WIRE / 2
        top.wire(net, "Metal4", B(m4.left, m4.bottom, m4.right, y_run + h))
        if s.center().x < 0:
            top.wire(net, "Metal4", B(s.right - 0.1, y_run - h, m4.right, y_run + h))
        else:
            top.wire(net, "Metal4", B(m4.left, y_run - h, s.left + 0.1, y_run + h))

    # varicap W (vtune): M1 pad widened outwards, Via1, M2 out of the ring to the left
    wext = B(wpad.left - 0.6, wpad.bottom, wpad.right, wpad.top)
    top.rect("Metal1", wext)
    wv = B(wext.left, wext.bottom, wext.left + 0.5, wext.top)
    via(top, "Metal1", "Metal2", wv)

    top.flush_wires()

    # --- guard ring ----------------------------------------------------------------------
    content = pya.Region()
    for lay in ("Activ", "GatPoly", "Metal1", "MIM", "Metal5"):
        content += pya.Region(top.cell.begin_shapes_rec(li(lay)))
    cb = content.bbox().to_dtype(LY.dbu)
    halfw = max(abs(cb.left), abs(cb.right)) + RING_MARGIN
    # The ring's top side abuts the varicap's upper substrate stub when the varicap is the
    # tallest thing inside; otherwise a second ptap island takes that stub and the ring
    # clears the cap columns.
    # Abutting also needs Metal1 on the stub's tap part (the ring must be strapped all
    # round), which is only legal 0.18 um (M1.b) + margin clear of the G2 comb.
    col_top = max(placed[k][k + ".bot"][1].top for k in "LR")
    st = pv["V.stub_top"][1]
    g2_comb_top = max(g1.top, g2.top)
    abut_top = col_top + RING_MARGIN <= vact.top and st.bottom >= g2_comb_top + 0.20
    if abut_top:
        ring_in = B(-halfw, cb.bottom - RING_MARGIN, halfw, vact.top)
    else:
        island2 = B(island.left, vact.top, island.right, vact.top + TAP_W)
        ptap_fill(top, island2)
        ring_in = B(-halfw, cb.bottom - RING_MARGIN, halfw,
                    max(col_top + RING_MARGIN, island2.top + RING_MARGIN))
        top.rect("Metal1", B(ring_in.left - 0.01, island2.bottom, ring_in.right + 0.01, island2.top))
    ring_out = ring_in.enlarged(TAP_W, TAP_W)
    if abut_top:  # the stub's tap part merges into the ring Activ: strap it with Metal1 too
        top.rect("Metal1", B(st.left, st.bottom, st.right, vact.top + 0.01))
    top.add(guard_ring(ring_in), pya.DTrans())
    # mirror sources down to the ring's bottom side; island tied to both ring sides (M1)
    vs = pm["M.vss"][1]
    top.rect("Metal1", B(vs.left, ring_in.bottom - 0.01, vs.right, vs.top))
    top.rect("Metal1", B(ring_in.left - 0.01, island.bottom, ring_in.right + 0.01, island.top))

    # vtune and iref: M2 out through the left side of the ring
    x_pin = ring_out.left - 1.5
    top.rect("Metal2", B(x_pin, wv.bottom, wv.right, wv.top))
    ir = pm["M.iref"][1]
    g = pm["M.g"][1]
    top.rect("Metal2", B(x_pin, g.bottom, ir.right, g.top))

    # --- coils and TopMetal2 tank wiring --------------------------------------------------
    coils = {d["nets"][1]: inductor_device(d["w"], d["s"], d["d"], d["nr_r"]) for d in cdl["inds"]}
    # Left coil rotated 90 (ports face right); right coil is its exact mirror image (M45 =
    # R90 then mirror in x), so the tank is symmetric.  The kit LVS orders an inductor's
    # terminals by port position: in both placements the lower port is terminal 1 = vdd
    # (measured: an R270 right coil instead makes the upper port terminal 1 and LVS fails).
    x_coil_l = ring_out.left - COIL_GAP
    pl = top.add(coils[cdl["outp"]], pya.DTrans(pya.DTrans.R90, pya.DVector(x_coil_l, coil_axis)), "CL.")
    pr = top.add(coils[cdl["outn"]], pya.DTrans(pya.DTrans.M45, pya.DVector(-x_coil_l, coil_axis)), "CR.")
    lp = sorted([pl["CL.pa"][1], pl["CL.pb"][1]], key=lambda b: b.bottom)
    rp = sorted([pr["CR.pa"][1], pr["CR.pb"][1]], key=lambda b: b.bottom)
    x_l, x_r = pl["CL.ind"][1].right, pr["CR.ind"][1].left
    vdd_bar = B(x_l, lp[0].bottom, x_r, lp[0].top)
    top.rect("TopMetal2", vdd_bar)
    tm2_top = max(ring_out.top + 1.0, lp[1].top)
    outp_blk = B(x_l, lp[1].bottom, -1.25, tm2_top)
    outn_blk = B(1.25, rp[1].bottom, x_r, tm2_top)
    top.rect("TopMetal2", outp_blk)
    top.rect("TopMetal2", outn_blk)

    # --- pins ---------------------------------------------------------------------------
    top.text("TopMetal2", cdl["vdd"], vdd_bar.center())
    top.text("TopMetal2", cdl["outp"], pya.DPoint((x_l + ring_out.left) / 2, outp_blk.center().y))
    top.text("TopMetal2", cdl["outn"], pya.DPoint((x_r + ring_out.right) / 2, outn_blk.center().y))
    top.text("Metal1", cdl["vss"], pya.DPoint(ring_out.left + TAP_W / 2, ring_in.center().y))
    top.text("Metal2", cdl["vtune"], pya.DPoint(x_pin + 0.2, wv.center().y))
    top.text("Metal2", cdl["iref"], pya.DPoint(x_pin + 0.2, g.center().y))
    top.ports = {"ring_out": ("Activ", ring_out)}
    return top


def main():
    global LY
    g = globals()
    repo, cdl_path, gds_path = g.get("repo"), g.get("cdl"), g.get("gds")
    if not repo or not cdl_path or not gds_path:
        raise LayoutError("usage: klayout -zz -r layout/build_core.py -rd repo=<repository> -rd cdl=<file.cdl> "
                          "-rd gds=<out.gds>")
    repo = Path(repo).resolve()
    if not (repo / "orrery" / "netlist.py").is_file():
        raise LayoutError(f"repo={repo}: expected the orrery repository (with orrery/netlist.py)")
    sys.path.insert(0, str(repo))
    cdl_path, gds_path = Path(cdl_path).resolve(), Path(gds_path).resolve()
    if not gds_path.parent.is_dir():
        raise LayoutError(f"gds={gds_path}: folder {gds_path.parent} does not exist")
    if not os.environ.get("KLAYOUT_PATH"):
        raise LayoutError("KLAYOUT_PATH is not set: point it at $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    info = read_cdl(cdl_path)
    LY = pya.Layout()
    LY.technology_name = "sg13g2"
    top = core(info)
    tmp = gds_path.with_name(gds_path.name + ".tmp")
    opt = pya.SaveLayoutOptions()
    opt.format = "GDS2"
    LY.write(str(tmp), opt)
    os.replace(tmp, gds_path)  # never leave a half-written GDS under the final name
    bb = top.cell.dbbox()
    rb = top.ports["ring_out"][1]
    print(f"wrote {gds_path} top=lc_core bbox={bb.width():.2f}x{bb.height():.2f} um "
          f"guard-ring outer={rb.width():.2f}x{rb.height():.2f} um")


try:
    main()
except LayoutError as e:
    print(f"build_core: ERROR: {e}", file=sys.stderr)
    sys.exit(2)
