#!/usr/bin/env python3
"""Kit LVS (run_lvs.py --run_mode=deep) of a GDS against a CDL; match True/False + reason.

    python3 signoff/lvs.py <file.gds> <file.cdl> [--topcell NAME] [--run-dir DIR]

run_lvs.py exits 0 whatever the outcome, so the verdict is read from its log ("Netlists
match" / "don't match") and cross-checked against the .lvsdb (klayout.db): every circuit,
net, pin and device pair must be a match.  On a mismatch the reason lists the unmatched or
mismatched nets / devices (with their parameters) from the lvsdb.  Writes
<run dir>/lvs_summary.json (temp, then rename).  Exit 0 match, 1 mismatch, 2 bad input or
a run that produced no result.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from orrery import kit  # noqa: E402
from signoff import need_file, run_folder, run_kit_deck, write_summary  # noqa: E402


class LvsError(RuntimeError):
    pass


def _dev_str(d) -> str:
    if d is None:
        return "(none)"
    cls = d.device_class()
    ps = []
    for p in cls.parameter_definitions():
        v = d.parameter(p.id())
        if v:
            ps.append(f"{p.name}={v:.4g}")
    return f"{d.expanded_name()} {cls.name} {' '.join(ps)}"


def read_lvsdb(path: Path) -> tuple[bool, list[str]]:
    """(all pairs match, reasons) from an .lvsdb."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return False, [f"{path.name}: no cross-reference (comparison did not run)"]
    S = kdb.NetlistCrossReference
    good = {S.Match, S.MatchWithWarning}
    try:
        good.add(S.Skipped)
    except AttributeError:
        pass
    dev_reasons: list[str] = []
    reasons: list[str] = []
    ok = True
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        for dp in xref.each_device_pair(cp):
            st = dp.status()
            if st == S.MatchWithWarning and dp.first() and dp.second():
                # topology matched but parameters differ beyond tolerance: a size error
                ok = False
                dev_reasons.append(f"{cname}: device size mismatch: layout [{_dev_str(dp.first())}] vs "
                                   f"schematic [{_dev_str(dp.second())}]")
            elif st not in good:
                ok = False
                dev_reasons.append(f"{cname}: device layout [{_dev_str(dp.first())}] <-> schematic "
                                   f"[{_dev_str(dp.second())}]: {st}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in good:
                ok = False
                la = np_.first().expanded_name() if np_.first() else "(none)"
                sb = np_.second().expanded_name() if np_.second() else "(none)"
                reasons.append(f"{cname}: net layout {la} <-> schematic {sb}: {np_.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in good:
                ok = False
                la = pp.first().expanded_name() if pp.first() else "(none)"
                sb = pp.second().expanded_name() if pp.second() else "(none)"
                reasons.append(f"{cname}: pin layout {la} <-> schematic {sb}: {pp.status()}")
    reasons = dev_reasons + reasons
    return ok, reasons


def run_lvs(gds: Path, cdl: Path, run_dir: Path | None = None, topcell: str | None = None) -> dict:
    try:
        gds, cdl = need_file(gds, "gds"), need_file(cdl, "cdl")
        if ".subckt" not in cdl.read_text().lower():
            raise RuntimeError(f"cdl={cdl}: no .subckt in it")
        run_dir = run_folder(run_dir, "lvs", gds.stem)
    except RuntimeError as e:
        raise LvsError(str(e)) from None
    t0 = time.time()
    res = run_kit_deck(kit.lvs_script(), [f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}",
                                          "--run_mode=deep"], run_dir, "lvs", topcell)
    text = res.stdout + res.stderr + "".join(p.read_text(errors="replace") for p in run_dir.glob("*.log"))
    log_match = "Netlists match" in text or "Congratulations! Netlists match" in text
    log_nomatch = "don't match" in text or "do not match" in text
    dbs = sorted(run_dir.glob("*.lvsdb"))
    reasons: list[str] = []
    if not dbs:
        raise LvsError(f"run_lvs.py wrote no .lvsdb in {run_dir} (exit {res.returncode}); "
                       f"see {run_dir / 'run_lvs.stdout'}")
    db_ok, db_reasons = read_lvsdb(dbs[0])
    reasons += db_reasons
    if log_match == log_nomatch:
        reasons.append("log has no clear verdict ('Netlists match' / \"don't match\")")
    match = bool(log_match and not log_nomatch and db_ok)
    if not match and not reasons:
        reasons.append("log says the netlists don't match")
    ext = sorted(run_dir.glob("*.cir")) + sorted(run_dir.glob("*_extracted*"))
    summary = {"gds": str(gds), "cdl": str(cdl), "run_dir": str(run_dir),
               "seconds": round(time.time() - t0, 1), "match": match,
               "reason": "netlists match (devices, nets, pins)" if match else "; ".join(reasons[:20]),
               "lvsdb": str(dbs[0]), "extracted": [str(e) for e in ext]}
    return write_summary(run_dir, "lvs", summary)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("cdl", type=Path)
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir", type=Path)
    a = ap.parse_args(argv)
    try:
        s = run_lvs(a.gds, a.cdl, a.run_dir, a.topcell)
    except LvsError as e:
        print(f"lvs: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"lvs: match={s['match']}: {s['reason']} ({s['seconds']} s, run dir {s['run_dir']})")
    return 0 if s["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
