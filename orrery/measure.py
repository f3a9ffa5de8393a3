"""The core's benches at every corner, on one netlist view, in parallel run folders."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, ngspice

TUNE_POINTS = 7  # core_tune.spice: vtune 0 .. 2.4 V in 0.4 V steps


def jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))  # the cores this run may use (nproc)


def _tran(dut: Path, run_dir: Path, corner: kit.Corner, dead_ok: bool = False) -> dict:
    (r,) = ngspice.run(run_dir, "core_tran.spice", dut, corner, expect=1)
    if r["f0"] != r["f0"]:
        why = f"core_tran at {corner.name}: no oscillation at vtune 1.2 V; see {run_dir}"
        if not dead_ok:
            raise ngspice.BenchError(why)
        # a dead core is a measured outcome of that view: no frequency, no amplitude; its supply
        # power is still what it draws
        return {"f0_ghz": float("nan"), "amp_v": float("nan"), "power_mw": r["power"] * 1e3, "dead": why}
    return {"f0_ghz": r["f0"] / 1e9, "amp_v": r["amp"], "power_mw": r["power"] * 1e3}


def _tune(dut: Path, run_dir: Path, corner: kit.Corner, dead_ok: bool = False) -> dict:
    rows = ngspice.run(run_dir, "core_tune.spice", dut, corner, expect=TUNE_POINTS)
    return {"band": {"vtune": [r["vtune"] for r in rows], "f0": [r["f0"] for r in rows],
                     "amp": [r["amp"] for r in rows]}}


def per_corner(dut, corners) -> dict[str, Path]:
    """{corner: netlist}: one netlist for every corner (schematic), or each corner's own (an
    extracted view, extracted at the RC corner paired with the device corner)."""
    if isinstance(dut, dict):
        missing = [c for c in corners if c not in dut]
        if missing:
            raise ValueError(f"no netlist for corner(s) {missing}; have {sorted(dut)}")
        return {c: Path(dut[c]) for c in corners}
    return {c: Path(dut) for c in corners}


def measure_core(dut, run_root: Path, corners=tuple(kit.CORNERS), benches=("tran", "tune"),
                 workers: int | None = None, dead_ok: bool = False) -> dict:
    """{corner: {f0_ghz, amp_v, power_mw, band}} for one netlist view (one netlist, or
    {corner: netlist}); raises BenchError, also for a core that does not oscillate unless
    dead_ok (then f0 and amplitude are NaN and `dead` says where: an extracted view that
    does not start is a result to report, not a broken bench)."""
    fns = {"tran": _tran, "tune": _tune}
    duts = per_corner(dut, corners)
    work = [(c, b) for c in corners for b in benches]
    out: dict = {c: {} for c in corners}
    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        futs = {(c, b): pool.submit(fns[b], duts[c], Path(run_root) / f"{b}_{c}", kit.corner(c), dead_ok)
                for c, b in work}
        for (c, b), fut in futs.items():
            out[c].update(fut.result())
    return out
