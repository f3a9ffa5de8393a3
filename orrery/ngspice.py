"""Run an ngspice bench in its own run folder and parse its RESULT lines.

A run folder holds everything the bench reads, so a designer can cd into it and rerun
`ngspice -b <bench>` by hand: the kit's .spiceinit, corner.spice, dut.spice, the bench
files and our inductor model.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

BENCHES = kit.REPO / "benches"
BENCH_SUPPORT = ("lc_core_tb.cir", "osc_measure.ngs")
MODELS = (kit.REPO / "models" / "inductor.lib",)

_RESULT = re.compile(r"^RESULT\s+(.*)$")


class BenchError(RuntimeError):
    """A bench failed to run or to produce its measurement."""


def kit_fixups(dut_text: str) -> str:
    """ngspice lines run after every `reset`, working around kit-model defects.

    sg13_hv_svaricap's n-well/substrate diode model `dsubw` has vj = 0.1 V, which
    ngspice's default temperature law drives below zero above about 50 degC; the
    transient then stops at its first point ("timestep too small ... dsubw"). tlevc=1
    keeps vj at its nominal value. The diode sits between the varactor's well (the
    vtune node, driven by the bench) and substrate, outside the tank: at 27 degC
    (where both laws agree) results are unchanged to all printed digits, and at 125 degC
    the vtune = 0 point (which runs either way) is unchanged too.
    """
    lines = ["*ng_script", "* written by orrery.ngspice.kit_fixups"]
    for line in dut_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and kit.VARICAP in words:
            lines.append(f"altermod xdut.{words[0].lower()}:dsubw tlevc=1")
    return "\n".join(lines) + "\n"


def prepare(run_dir: Path, bench: str, dut: Path, corner: kit.Corner) -> Path:
    """Fill a fresh run folder; returns the bench path inside it."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    src = BENCHES / bench
    if not src.is_file():
        raise BenchError(f"no bench {src}")
    for name in (bench, *BENCH_SUPPORT):
        shutil.copy(BENCHES / name, run_dir / name)
    for model in MODELS:
        shutil.copy(model, run_dir / model.name)
    shutil.copy(kit.spiceinit(), run_dir / ".spiceinit")
    dut_text = Path(dut).read_text()
    (run_dir / "dut.spice").write_text(dut_text)
    (run_dir / "corner.spice").write_text(f"* corner {corner.name}\n{corner.spice_lib_lines()}\n")
    (run_dir / "kit_fixups.ngs").write_text(kit_fixups(dut_text))
    return run_dir / bench


def parse_results(text: str) -> list[dict[str, float]]:
    rows = []
    for line in text.splitlines():
        m = _RESULT.match(line.strip())
        if not m:
            continue
        row = {}
        for item in m.group(1).split():
            key, _, val = item.partition("=")
            try:
                row[key] = float(val)
            except ValueError:
                raise BenchError(f"unparsable RESULT field {item!r} in line {line!r}") from None
        rows.append(row)
    return rows


def run(run_dir: Path, bench: str, dut: Path, corner: kit.Corner, expect: int) -> list[dict[str, float]]:
    """Run `bench` on `dut` at `corner`; return `expect` RESULT rows or raise BenchError."""
    deck = prepare(run_dir, bench, dut, corner)
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                         env=kit.tool_env(deck.parent), capture_output=True, text=True)
    log = deck.parent / "ngspice.log"
    log.write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    try:
        rows = parse_results(res.stdout)
    except BenchError as e:
        raise BenchError(f"{bench} at {corner.name}: {e}; see {log}") from None
    if res.returncode != 0 or len(rows) != expect:
        raise BenchError(f"{bench} at {corner.name} in {deck.parent}: exit {res.returncode}, "
                         f"{len(rows)} of {expect} results; see {log}")
    for r in rows:
        if any(math.isnan(v) for k, v in r.items() if k != "f0"):
            raise BenchError(f"{bench} at {corner.name}: NaN measurement {r}; see {log}")
    return rows
