"""The core's benches at every corner, on one netlist view, in parallel run folders."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, ngspice

TUNE_POINTS = 7  # core_tune.spice: vtune 0 .. 2.4 V in 0.4 V steps


def jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))  # the cores this run may use (nproc)


def _tran(dut: Path, run_dir: Path, corner: kit.Corner) -> dict:
    (r,) = ngspice.run(run_dir, "core_tran.spice", dut, corner, expect=1)
    if r["f0"] != r["f0"]:
        raise ngspice.BenchError(f"core_tran at {corner.name}: no oscillation at vtune 1.2 V; see {run_dir}")
    return {"f0_ghz": r["f0"] / 1e9, "amp_v": r["amp"], "power_mw": r["power"] * 1e3}


def _tune(dut: Path, run_dir: Path, corner: kit.Corner) -> dict:
    rows = ngspice.run(run_dir, "core_tune.spice", dut, corner, expect=TUNE_POINTS)
    return {"band": {"vtune": [r["vtune"] for r in rows], "f0": [r["f0"] for r in rows],
                     "amp": [r["amp"] for r in rows]}}


def measure_core(dut: Path, run_root: Path, corners=tuple(kit.CORNERS), benches=("tran", "tune"),
                 workers: int | None = None) -> dict:
    """{corner: {f0_ghz, amp_v, power_mw, band}} for one netlist view; raises BenchError."""
    fns = {"tran": _tran, "tune": _tune}
    work = [(c, b) for c in corners for b in benches]
    out: dict = {c: {} for c in corners}
    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        futs = {(c, b): pool.submit(fns[b], Path(dut), Path(run_root) / f"{b}_{c}", kit.corner(c))
                for c, b in work}
        for (c, b), fut in futs.items():
            out[c].update(fut.result())
    return out
