"""xschem in batch: schematic -> simulation netlist (X-prefixed) or CDL for LVS."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import kit


def netlist(sch: Path, out_dir: Path, lvs: bool = False) -> Path:
    """Netlist `sch` as a .subckt into out_dir; returns the file written.

    lvs=True gives M/C/R/L-prefixed CDL that the kit's KLayout LVS reads.
    """
    sch = Path(sch).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    name = sch.stem + (".cdl" if lvs else ".spice")
    out = out_dir / name
    out.unlink(missing_ok=True)
    tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
           "--tcl", tcl, "-o", str(out_dir), "-N", name, str(sch)]
    res = subprocess.run(cmd, cwd=out_dir, env=kit.tool_env(), capture_output=True, text=True)
    if res.returncode != 0 or not out.is_file() or ".subckt" not in out.read_text():
        raise RuntimeError(f"xschem failed to netlist {sch}:\n{res.stdout}\n{res.stderr}")
    text = out.read_text()
    if "**** begin user" in text and "ERROR" in text:
        raise RuntimeError(f"xschem netlist of {sch} has errors; see {out}")
    return out


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text: str) -> float:
    """'2.38u' -> 2.38e-6 ; '5.4f' -> 5.4e-15 ; '10' -> 10.0 (unit letters after the scale ignored)."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\s*",
                     str(text).lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def subckt_span(lines: list[str], where: str) -> tuple[int, int]:
    """(index of the .subckt line, index of the .ends line) of the one subcircuit in lines."""
    heads = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt")]
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ValueError(f"{where}: expected one .subckt ... .ends, found {len(heads)} .subckt "
                         f"and {len(ends)} .ends lines")
    return heads[0], ends[0]


def insert_in_subckt(text: str, new: list[str], where: str) -> str:
    """text with the lines `new` as the last lines of its one subcircuit: how a bench adds
    elements on a design's internal nodes (sources, kicks, parasitic stand-ins)."""
    lines = text.splitlines()
    _, end = subckt_span(lines, where)
    return "\n".join(lines[:end] + list(new) + lines[end:]) + "\n"


def subckt_devices(netlist_file: Path) -> dict[str, dict[str, str]]:
    """Device lines of a flat .subckt netlist: {instance: {'model':..., 'nets': [...], params}}."""
    devices: dict[str, dict] = {}
    for ln, line in enumerate(Path(netlist_file).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line[0] in "*." or line.startswith("+"):
            continue
        words = line.split()
        params = {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        pos = [w for w in words[1:] if "=" not in w]
        if not pos:
            raise ValueError(f"{netlist_file}:{ln}: device line without nets or model: {line!r}")
        devices[words[0]] = {"model": pos[-1], "nets": pos[:-1], **params}
    return devices
