"""Run an ngspice bench in its own run folder and parse its RESULT lines.

A run folder holds everything the bench reads, so a designer can cd into it and rerun
`ngspice -b <bench>` by hand: the kit's .spiceinit, corner.spice, dut.spice, the bench
files and our inductor model.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit, netlist, wave

BENCHES = kit.REPO / "benches"
BENCH_SUPPORT = ("lc_core_tb.cir", "osc_measure.ngs")
MODELS = (kit.REPO / "models" / "inductor.lib",)

CPU_FILE = "ngspice.cpu"  # user + system seconds of the run, written by execute()
_RESULT = re.compile(r"^RESULT\s+(.*)$")


class BenchError(RuntimeError):
    """A bench failed to run or to produce its measurement."""


def kit_fixups(dut_text: str, instances: tuple[str, ...] = ("xdut",)) -> str:
    """ngspice lines run after every `reset`, working around kit-model defects.

    sg13_hv_svaricap's n-well/substrate diode model `dsubw` has vj = 0.1 V, which
    ngspice's default temperature law drives below zero above about 50 degC; the
    transient then stops at its first point ("timestep too small ... dsubw"). tlevc=1
    keeps vj at its nominal value. The diode sits between the varactor's well (the
    vtune node, driven by the bench) and substrate, outside the tank: at 27 degC
    (where both laws agree) results are unchanged to all printed digits, and at 125 degC
    the vtune = 0 point (which runs either way) is unchanged too.
    `instances` names every instance of the design in the bench (several cores: x0, x1, ...).
    """
    lines = ["*ng_script", "* written by orrery.ngspice.kit_fixups"]
    for line in dut_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and kit.VARICAP in words:
            lines += [f"altermod {x}.{words[0].lower()}:dsubw tlevc=1" for x in instances]
    return "\n".join(lines) + "\n"


def include_in_subckt(dut_text: str, include: str, where: str = "dut.spice") -> str:
    """The netlist with `.include <include>` as the last line of its (one) subcircuit.

    How a bench adds elements on the design's internal nodes (the tail node is no port):
    impulse and noise sources, or the sources that hold nodes at frozen bias.
    """
    return netlist.insert_in_subckt(dut_text, [f".include {include}"], where)


def prepare(run_dir: Path, bench: str, corner: kit.Corner | None, dut: Path | None = None,
            support: tuple[str, ...] = BENCH_SUPPORT, dut_include: str | None = None) -> Path:
    """Fill a fresh run folder; returns the bench path inside it.

    corner=None is a bench without the kit (behavioural model benches): no .spiceinit and
    no corner.spice. dut=None is a bench that instantiates no design netlist. dut_include
    names a file the caller writes into the run folder, included inside the design's
    subcircuit (include_in_subckt).
    """
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    src = BENCHES / bench
    if not src.is_file():
        raise BenchError(f"no bench {src}")
    for name in (bench, *support):
        shutil.copy(BENCHES / name, run_dir / Path(name).name)
    for model in MODELS:
        shutil.copy(model, run_dir / model.name)
    if corner is not None:
        shutil.copy(kit.spiceinit(), run_dir / ".spiceinit")
        (run_dir / "corner.spice").write_text(f"* corner {corner.name}\n{corner.spice_lib_lines()}\n")
    dut_text = ""
    if dut is not None:
        dut_text = Path(dut).read_text()
        (run_dir / "dut.spice").write_text(
            include_in_subckt(dut_text, dut_include, str(dut)) if dut_include else dut_text)
    (run_dir / "kit_fixups.ngs").write_text(kit_fixups(dut_text))
    return run_dir / Path(bench).name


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


def execute(deck: Path, expect: int | None = None, nan_ok: tuple[str, ...] = ("f0",),
            what: str = "", needs_kit: bool = True) -> list[dict[str, float]]:
    """Run `ngspice -b deck` in the deck's folder (one thread; PDK set); return its RESULT rows.

    needs_kit=False is a deck of ideal and behavioural elements only: it runs without the kit.

    Raises BenchError naming the run folder and its ngspice.log when ngspice fails, when the
    number of RESULT rows is not `expect` (if given), or on a NaN in a field not in nan_ok.
    """
    deck = Path(deck)
    what = what or deck.name
    env = kit.tool_env(deck.parent) if needs_kit else dict(os.environ, OMP_NUM_THREADS="1")
    log = deck.parent / "ngspice.log"
    with open(log, "w+") as out, open(deck.parent / "ngspice.stderr", "w+") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(proc.pid, 0)  # this child's own CPU time, not the pool's
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    log.write_text(stdout + "\n--- stderr ---\n" + stderr)
    (deck.parent / "ngspice.stderr").unlink()
    (deck.parent / CPU_FILE).write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    try:
        rows = parse_results(stdout)
    except BenchError as e:
        raise BenchError(f"{what}: {e}; see {log}") from None
    if proc.returncode != 0 or (expect is not None and len(rows) != expect):
        raise BenchError(f"{what} in {deck.parent}: exit {proc.returncode}, "
                         f"{len(rows)} of {expect if expect is not None else 'any'} results; see {log}")
    for r in rows:
        if any(math.isnan(v) for k, v in r.items() if k not in nan_ok):
            raise BenchError(f"{what}: NaN measurement {r}; see {log}")
    return rows


def execute_waves(deck: Path, raw: str, expect: int | None = None, what: str = "") -> dict:
    """execute(), then the binary raw file the bench wrote: {vector: samples, 'cpu_s': CPU s}.

    The raw file is deleted either way: waveforms are big and are not kept.
    """
    deck = Path(deck)
    path = deck.parent / raw
    try:
        execute(deck, expect, what=what)
        if not path.is_file():
            raise BenchError(f"{what or deck.name}: ngspice wrote no {raw}; see {deck.parent / 'ngspice.log'}")
        w = wave.read_raw(path)
    finally:
        path.unlink(missing_ok=True)
    w["cpu_s"] = cpu_seconds(deck.parent)
    return w


def cpu_seconds(run_dir: Path) -> float:
    """CPU seconds of the ngspice run executed in run_dir."""
    return float((Path(run_dir) / CPU_FILE).read_text())


def run(run_dir: Path, bench: str, dut: Path | None, corner: kit.Corner | None, expect: int,
        support: tuple[str, ...] = BENCH_SUPPORT) -> list[dict[str, float]]:
    """Run `bench` on `dut` at `corner`; return `expect` RESULT rows or raise BenchError."""
    deck = prepare(run_dir, bench, corner, dut, support)
    where = f"{bench} at {corner.name}" if corner is not None else bench
    return execute(deck, expect, what=where, needs_kit=corner is not None)
