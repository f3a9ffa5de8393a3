"""Sign-off steps, one module each: drc, lvs, guard_ring, extract."""
from __future__ import annotations

import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:  # the modules also run as scripts
    sys.path.insert(0, str(REPO))


def run_folder(run_dir: Path | None, step: str, stem: str) -> Path:
    """A fresh, empty run folder: the given one (which must be empty or absent), or a new
    build/<step>/<stem>_<time> one. Kit decks append to their logs, so folders are never reused."""
    if run_dir is not None:
        run_dir = Path(run_dir).resolve()
        if run_dir.exists() and any(run_dir.iterdir()):
            raise RuntimeError(f"run folder {run_dir} exists and is not empty (runs need a fresh folder)")
        run_dir.mkdir(parents=True, exist_ok=True)
        return run_dir
    for i in range(1000):
        d = REPO / "build" / step / f"{stem}_{time.strftime('%Y%m%d_%H%M%S')}{'' if i == 0 else f'_{i}'}"
        try:
            d.mkdir(parents=True)
            return d
        except FileExistsError:
            continue
    raise RuntimeError(f"cannot make a fresh run folder under build/{step}")


def need_file(path: Path, what: str) -> Path:
    """The resolved path of a non-empty input file, or a RuntimeError naming it."""
    path = Path(path).resolve()
    if not path.is_file():
        raise RuntimeError(f"{what}={path}: file not found")
    if path.stat().st_size == 0:
        raise RuntimeError(f"{what}={path}: file is empty")
    return path


def run_kit_deck(script: Path, args: list[str], run_dir: Path, step: str, topcell: str | None):
    """Run one of the kit's run_drc.py / run_lvs.py with the kit Python in run_dir; its
    stdout/stderr land in run_dir/run_<step>.stdout. Returns the CompletedProcess."""
    import subprocess

    from orrery import kit

    cmd = [kit.kit_python(), str(script), *args] + ([f"--topcell={topcell}"] if topcell else [])
    res = subprocess.run(cmd, cwd=run_dir, env=kit.tool_env(run_dir), capture_output=True, text=True)
    (run_dir / f"run_{step}.stdout").write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    return res


def write_summary(run_dir: Path, step: str, summary: dict) -> dict:
    """run_dir/<step>_summary.json, through a temporary name (no half-written result)."""
    import json

    from orrery import write_atomic

    write_atomic(run_dir / f"{step}_summary.json", json.dumps(summary, indent=1))
    return summary
