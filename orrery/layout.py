"""Runs the KLayout layout generator (layout/build_core.py under klayout -zz) and the PNG render."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import kit

GENERATOR = kit.REPO / "layout" / "build_core.py"
RENDER = kit.REPO / "layout" / "render_png.py"
_SIZE = re.compile(r"bbox=([\d.]+)x([\d.]+) um guard-ring outer=([\d.]+)x([\d.]+) um")


class LayoutError(RuntimeError):
    pass


def _klayout(script: Path, run_dir: Path, **defs: str) -> str:
    cmd = ["klayout", "-zz", "-r", str(script)]
    for k, v in defs.items():
        cmd += ["-rd", f"{k}={v}"]
    res = subprocess.run(cmd, cwd=run_dir, env=kit.tool_env(run_dir), capture_output=True, text=True)
    (run_dir / f"{script.stem}.log").write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    if res.returncode != 0:
        raise LayoutError(f"{script.name} failed (exit {res.returncode}) in {run_dir}: {res.stderr.strip()[-2000:]}")
    return res.stdout


def build(cdl: Path, gds: Path) -> tuple[Path, tuple[float, float]]:
    """Layout of the core from the sizes in `cdl`; returns (gds, (core width, height) in um),
    the core being what the guard ring encloses (the coils sit outside it)."""
    return generate(GENERATOR, cdl, gds)


def generate(script: Path, cdl: Path, gds: Path) -> tuple[Path, tuple[float, float]]:
    """Run the generator `script` (build_core.py or a copy of it) on `cdl` into `gds`, as
    build() does; the repository is passed with -rd repo= so that a copy elsewhere runs too."""
    script, cdl, gds = Path(script).resolve(), Path(cdl).resolve(), Path(gds).resolve()
    if not script.is_file():
        raise LayoutError(f"script={script}: generator not found")
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    out = _klayout(script, gds.parent, repo=str(kit.REPO), cdl=str(cdl), gds=str(gds))
    m = _SIZE.search(out)
    if not gds.is_file() or not m:
        raise LayoutError(f"{script.name} wrote no GDS or no size line; see {gds.parent}")
    return gds, (float(m.group(3)), float(m.group(4)))


def render_png(gds: Path, png: Path, box: tuple[float, float, float, float] | None = None) -> Path:
    defs = {"gds": str(Path(gds).resolve()), "png": str(Path(png).resolve()), "width": "1100", "height": "800"}
    if box:
        defs["box"] = ",".join(f"{v:.2f}" for v in box)
    _klayout(RENDER, Path(gds).resolve().parent, **defs)
    return Path(png)
