#!/usr/bin/env python3
"""Kit DRC (full deck with the extra rules, density off) on a GDS; counts per rule.

    python3 signoff/drc.py <file.gds> [--topcell NAME] [--run-dir DIR] [--mp N]

Runs the kit's run_drc.py with the kit Python ($PYTHON_EXE) in a fresh run folder
(default build/layout/drc_<gds stem>_<time>), reads the *_full.lyrdb with klayout.rdb and
prints `rule count` lines.  Writes <run dir>/drc_summary.json (temp file, then rename).
Exit 0 only when the deck ran and reported zero markers; 1 on violations; 2 on bad input or
a deck that did not run.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from orrery import kit  # noqa: E402
from signoff import need_file, run_folder, run_kit_deck, write_summary  # noqa: E402


class DrcError(RuntimeError):
    pass


def read_lyrdb(path: Path) -> dict[str, int]:
    try:
        import klayout.rdb as rdb
    except ImportError as e:  # pragma: no cover
        raise DrcError(f"python3 lacks klayout.rdb ({e}); run with {kit.kit_python()}") from None
    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    counts: dict[str, int] = {}
    for cat in db.each_category():
        def walk(c):
            n = c.num_items()
            if n:
                counts[c.name()] = counts.get(c.name(), 0) + n
        walk(cat)
        for sub in cat.each_sub_category():
            walk(sub)
    return counts


# KLayout 0.30.8 (the kit's Python) sometimes dies in the kit's deep-mode decks with signal 11
# (exit status 11): 3 of about 25 runs here when each deck took all 8 cores, 0 of 36 at one or
# two threads per deck (run_drc.py on lc_core.gds, 2026-12-17), and once in CI at two. A dead run has no verdict,
# so the same deck is run again, at most CRASH_RERUNS times; each death is in the summary.
CRASH_RERUNS = 2
DECK_THREADS = 1


def _run_once(gds: Path, run_dir: Path, topcell: str | None, mp: int):
    """One run of the kit deck in run_dir: (result, counts per rule, lyrdb files, the exit
    status of a deck run that died or None)."""
    # --density_thr sets the thread count of every deck (not only density); left alone, the
    # kit script takes all the machine's cores. One thread per deck: the --mp decks (main
    # table and extra rules) still run side by side.
    res = run_kit_deck(kit.drc_script(), [f"--path={gds}", f"--run_dir={run_dir}", f"--mp={mp}", "--no_density",
                                          f"--density_thr={DECK_THREADS}"], run_dir, "drc", topcell)
    died = re.search(r"returned non-zero exit status (-?\d+)", res.stdout + res.stderr)
    if died:
        return res, {}, [], died.group(1)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DrcError(f"run_drc.py wrote no .lyrdb in {run_dir} (exit {res.returncode}); "
                       f"see {run_dir / 'run_drc.stdout'}")
    counts: dict[str, int] = {}
    for f in dbs:
        for k, v in read_lyrdb(f).items():
            counts[k] = counts.get(k, 0) + v
    if res.returncode not in (0, 1):
        raise DrcError(f"run_drc.py exit {res.returncode}; see {run_dir / 'run_drc.stdout'}")
    return res, counts, dbs, None


def run_drc(gds: Path, run_dir: Path | None = None, topcell: str | None = None, mp: int = 2) -> dict:
    if not 1 <= mp <= 2:
        raise DrcError(f"--mp={mp}: use 1 or 2 (the machine is shared)")
    try:
        gds = need_file(gds, "gds")
        run_dir = run_folder(run_dir, "drc", gds.stem)
    except RuntimeError as e:
        raise DrcError(str(e)) from None
    t0 = time.time()
    crashes: list[str] = []
    for attempt in range(1 + CRASH_RERUNS):
        res, counts, dbs, died = _run_once(gds, run_dir, topcell, mp)
        if died is None:
            break
        # a deck that died leaves its lyrdb unwritten: nothing may be read as clean. The dead
        # run moves whole into died<k>/ (the kit decks append to their logs) and is kept.
        dead = run_dir / f"died{attempt + 1}"
        dead.mkdir()
        for f in list(run_dir.iterdir()):
            if not f.name.startswith("died"):
                f.rename(dead / f.name)
        crashes.append(f"exit status {died} (kept in {dead.name}/)")
    else:
        raise DrcError(f"run_drc.py: a KLayout deck run died {len(crashes)} times in a row "
                       f"({'; '.join(crashes)}); see {run_dir}")
    if res.returncode == 1 and not counts:
        raise DrcError(f"run_drc.py reports violations but the lyrdb has none; see {run_dir}")
    summary = {"gds": str(gds), "run_dir": str(run_dir), "seconds": round(time.time() - t0, 1),
               "deck_exit": res.returncode, "deck_runs_died": crashes, "lyrdb": [str(f) for f in dbs],
               "violations": sum(counts.values()), "rules": dict(sorted(counts.items()))}
    return write_summary(run_dir, "drc", summary)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--mp", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        s = run_drc(a.gds, a.run_dir, a.topcell, a.mp)
    except DrcError as e:
        print(f"drc: ERROR: {e}", file=sys.stderr)
        return 2
    for rule, n in s["rules"].items():
        print(f"{rule} {n}")
    for death in s["deck_runs_died"]:
        print(f"drc: a deck run died and was run again: {death}")
    verdict = "CLEAN" if s["violations"] == 0 else "VIOLATIONS"
    print(f"drc: {verdict}: {s['violations']} markers in {len(s['rules'])} rules "
          f"({s['seconds']} s, run dir {s['run_dir']})")
    return 0 if s["violations"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
