"""The specification table (spec/orrery_spec.toml) and the checker that holds measured
figures against it, per corner, and prints the table and the ONE unmet list."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

SPEC = kit.REPO / "spec" / "orrery_spec.toml"
KINDS = {"min", "max", "band"}
CLASSES = {"binding", "stretch"}
REQUIRED = ("id", "parameter", "class", "kind", "unit", "limit", "brief", "brief_limit", "frozen",
            "analysis", "corners", "conditions", "view", "bench", "measure")
DB_PER_FACTOR_2 = 6.02  # a limit in dB may move by 6 dB, the specification's "factor of 2 at most"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    id: str
    parameter: str
    cls: str
    kind: str
    unit: str
    limit: float
    brief: str
    corners: tuple[str, ...]
    conditions: str
    view: str
    bench: str
    measure: str
    band_lo: float = 0.0
    band_hi: float = 0.0
    f_ref: float = 0.0
    brief_limit: float = 0.0
    frozen: bool = False
    analysis: str = ""
    reason: str = ""

    @property
    def changed(self) -> bool:
        return self.limit != self.brief_limit


@dataclass(frozen=True)
class Conditions:
    """One corner's conditions: device section, temperature, supply, paired RC corner."""
    mos: str
    temp: float
    vdd: float
    rc_style: str
    tm2_sheet: float


CORNER_KEYS = {"mos": str, "temp": float, "vdd": float, "rc_style": str, "tm2_sheet": float}


@dataclass
class Spec:
    released: bool
    rows: list[Row]
    corners: dict[str, Conditions] = field(default_factory=dict)


def _corners(path: Path, data: dict) -> dict[str, Conditions]:
    raw = data.get("corner")
    if not isinstance(raw, dict) or not raw:
        raise SpecError(f"{path}: no [corner.<name>] tables (each corner's conditions)")
    out = {}
    for name, c in raw.items():
        where = f"{path}: [corner.{name}]"
        if name not in kit.CORNERS:
            raise SpecError(f"{where}: the kit module has no corner {name!r} (it has {sorted(kit.CORNERS)})")
        if set(c) != set(CORNER_KEYS):
            raise SpecError(f"{where}: keys {sorted(c)}, expected {sorted(CORNER_KEYS)}")
        for k, t in CORNER_KEYS.items():
            if isinstance(c[k], bool) or not isinstance(c[k], (int, float) if t is float else str):
                raise SpecError(f"{where}: {k} = {c[k]!r} is not a {t.__name__}")
        out[name] = Conditions(**{k: t(c[k]) for k, t in CORNER_KEYS.items()})
    return out


def load(path: Path = SPEC) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: not valid TOML: {e}") from None
    if not isinstance(data.get("released"), bool):
        raise SpecError(f"{path}: top-level 'released' must be true or false")
    corners = _corners(path, data)
    rows, seen = [], set()
    for i, raw in enumerate(data.get("row", []), 1):
        where = f"{path}: row {i} ({raw.get('id', '?')})"
        for key in REQUIRED:
            if key not in raw:
                raise SpecError(f"{where}: missing '{key}'")
        if raw["kind"] not in KINDS:
            raise SpecError(f"{where}: kind {raw['kind']!r}, expected one of {sorted(KINDS)}")
        if raw["class"] not in CLASSES:
            raise SpecError(f"{where}: class {raw['class']!r}, expected one of {sorted(CLASSES)}")
        for key in ("limit", "brief_limit"):
            if isinstance(raw[key], bool) or not isinstance(raw[key], (int, float)):
                raise SpecError(f"{where}: {key} {raw[key]!r} is not a number")
        if not isinstance(raw["frozen"], bool):
            raise SpecError(f"{where}: frozen {raw['frozen']!r}, expected true or false")
        _check_change(where, raw)
        for c in raw["corners"]:
            if c not in corners:
                raise SpecError(f"{where}: corner {c!r} unknown; expected one of {sorted(corners)}")
        if raw["kind"] == "band":
            for key in ("band_lo", "band_hi", "f_ref"):
                if not isinstance(raw.get(key), (int, float)):
                    raise SpecError(f"{where}: kind band needs numeric '{key}'")
        if raw["id"] in seen:
            raise SpecError(f"{where}: duplicate id")
        seen.add(raw["id"])
        unknown = set(raw) - set(REQUIRED) - {"band_lo", "band_hi", "f_ref", "reason"}
        if unknown:
            raise SpecError(f"{where}: unknown keys {sorted(unknown)}")
        rows.append(Row(id=raw["id"], parameter=raw["parameter"], cls=raw["class"], kind=raw["kind"],
                        unit=raw["unit"], limit=float(raw["limit"]), brief=raw["brief"],
                        corners=tuple(raw["corners"]), conditions=raw["conditions"], view=raw["view"],
                        bench=raw["bench"], measure=raw["measure"],
                        band_lo=float(raw.get("band_lo", 0)), band_hi=float(raw.get("band_hi", 0)),
                        f_ref=float(raw.get("f_ref", 0)), brief_limit=float(raw["brief_limit"]),
                        frozen=raw["frozen"], analysis=raw["analysis"], reason=raw.get("reason", "")))
    if not rows:
        raise SpecError(f"{path}: no [[row]] entries")
    return Spec(released=data["released"], rows=rows, corners=corners)


def _check_change(where: str, raw: dict) -> None:
    """A limit may leave the brief's figure once, for a written reason, by a factor of 2 at
    most (6 dB for a figure in dB); an unchanged limit carries no reason."""
    lim, brief, reason = raw["limit"], raw["brief_limit"], str(raw.get("reason", "")).strip()
    if lim == brief:
        if reason:
            raise SpecError(f"{where}: 'reason' given but limit {lim} equals the brief's {brief}")
        return
    if not reason:
        raise SpecError(f"{where}: limit {lim} differs from the brief's {brief} without a 'reason'")
    if "dB" in raw["unit"]:
        ok = abs(lim - brief) <= DB_PER_FACTOR_2
        allowed = f"within {DB_PER_FACTOR_2} dB of {brief}"
    else:
        ok = brief != 0 and 0.5 <= lim / brief <= 2.0
        allowed = f"between {brief / 2:g} and {brief * 2:g}"
    if not ok:
        raise SpecError(f"{where}: limit {lim} moves more than a factor of 2 from the brief's {brief} "
                        f"(expected {allowed})")


# --- judging -------------------------------------------------------------------------
def band_figure(band: dict, row: Row) -> tuple[float, str]:
    """(tuning range in %, '' if the band passes or else why not) for a tuning sweep."""
    vt, f = band["vtune"], band["f0"]
    if len(f) < 2 or any(x is None or math.isnan(x) for x in f):
        dead = [v for v, x in zip(vt, f) if x is None or math.isnan(x)]
        return math.nan, f"no oscillation at vtune {dead} V: band not contiguous"
    fmin, fmax = min(f), max(f)
    pct = (fmax - fmin) / row.f_ref * 100
    order = sorted(zip(vt, f))
    steps = [b[1] - a[1] for a, b in zip(order, order[1:])]
    if not (all(s > 0 for s in steps) or all(s < 0 for s in steps)):
        return pct, "f0(vtune) not monotonic: band not contiguous"
    if fmin > row.band_lo or fmax < row.band_hi:
        return pct, (f"band {fmin/1e9:.2f}-{fmax/1e9:.2f} GHz does not cover "
                     f"{row.band_lo/1e9:g}-{row.band_hi/1e9:g} GHz")
    if pct < row.limit:
        return pct, f"range {pct:.1f} % < {row.limit:g} %"
    return pct, ""


@dataclass
class Verdict:
    row: Row
    status: str  # "met", "unmet", "not measured"
    values: dict[str, float] = field(default_factory=dict)  # corner -> figure on the row's view
    other: dict[str, float] = field(default_factory=dict)  # corner -> figure on the other view
    why: list[str] = field(default_factory=list)


def judge(row: Row, meas: dict) -> Verdict:
    """meas: {view: {corner: {measure: value}}}"""
    v = Verdict(row, "met")
    view = meas.get(row.view, {})
    other_view = next((k for k in meas if k != row.view), None)
    for c in row.corners:
        if view.get(c, {}).get("dead") and row.measure in view[c]:   # simulated, does not oscillate
            v.values[c] = math.nan
            v.why.append(f"{c}: the {row.view} view does not oscillate ({view[c]['dead'].split(';')[0]})")
            continue
        m = view.get(c, {}).get(row.measure)
        om = meas.get(other_view, {}).get(c, {}).get(row.measure) if other_view else None
        if row.kind == "band":
            if om is not None:
                v.other[c] = band_figure(om, row)[0]
            if m is None:
                v.why.append(f"{c}: not yet measured on the {row.view} view")
                continue
            pct, why = band_figure(m, row)
            v.values[c] = pct
            if why:
                v.why.append(f"{c}: {why}")
            continue
        if om is not None:
            v.other[c] = om
        if m is None or (isinstance(m, float) and math.isnan(m)):
            v.why.append(f"{c}: not yet measured on the {row.view} view")
            continue
        v.values[c] = m
        ok = m <= row.limit if row.kind == "max" else m >= row.limit
        if not ok:
            op = "<=" if row.kind == "max" else ">="
            v.why.append(f"{c}: {m:.4g} {row.unit} is not {op} {row.limit:g}")
    if v.why:
        v.status = "not measured" if not v.values else "unmet"
    if not v.values:
        v.why = [f"not yet measured on the {row.view} view at any corner; bench: {row.bench}"]
    return v


def check(spec: Spec, meas: dict) -> list[Verdict]:
    return [judge(r, meas) for r in spec.rows]


def unmet(verdicts: list[Verdict]) -> list[Verdict]:
    return [v for v in verdicts if v.status != "met"]


def gate_failures(spec: Spec, verdicts: list[Verdict]) -> list[Verdict]:
    """Rows that fail CI: none before the first release; every unmet binding row after."""
    if not spec.released:
        return []
    return [v for v in unmet(verdicts) if v.row.cls == "binding"]


def _fmt(x: float) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.4g}"


def render(spec: Spec, verdicts: list[Verdict]) -> str:
    corners = list(kit.CORNERS)
    out = ["SPECIFICATION  (per corner: figure on the row's view [figure on the other view])", ""]
    head = f"{'row':18} {'class':8} {'limit':>17} {'specified':>22} " + " ".join(f"{c:>17}" for c in corners) + "  status"
    out += [head, "-" * len(head)]
    for v in verdicts:
        r = v.row
        op = {"max": "<=", "min": ">=", "band": ">="}[r.kind]
        lim = f"{op} {r.limit:g} {r.unit}"
        cells = []
        for c in corners:
            if c not in r.corners:
                cells.append(f"{'':>17}")
                continue
            cells.append(f"{_fmt(v.values.get(c)):>8} [{_fmt(v.other.get(c)):>6}]")
        out.append(f"{r.id:18} {r.cls:8} {lim:>17} {r.brief:>22} " + " ".join(f"{x:>17}" for x in cells)
                   + f"  {v.status}")
        if r.changed:
            out.append(f"{'':18} limit changed from the brief's {r.brief_limit:g} {r.unit}: {r.reason}")
    frozen = sum(v.row.frozen for v in verdicts)
    changed = [v.row.id for v in verdicts if v.row.changed]
    out.append(f"FROZEN: {frozen} of {len(verdicts)} rows; limits changed from the specified figures: "
               f"{', '.join(changed) if changed else 'none'} (hand analysis: reports/hand_analysis.md)")
    out.append("")
    um = unmet(verdicts)
    out.append(f"UNMET LIST ({len(um)} rows; released = {str(spec.released).lower()}; "
               f"{'binding rows fail CI' if spec.released else 'gates nothing until the first release'})")
    for v in um:
        out.append(f"  - {v.row.id} [{v.row.cls}] {v.status}: " + "; ".join(v.why))
    if not um:
        out.append("  (empty)")
    return "\n".join(out)
