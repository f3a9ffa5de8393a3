"""The main job: schematic -> layout -> DRC -> LVS -> guard ring -> metal connectivity ->
exact device parameters -> extraction at each corner's paired RC corner (C and RC views) ->
benches and phase noise on the schematic and both extracted views -> spec table and the unmet list.

    python -m orrery.flow [--out build/main]

Any failing step raises and stops the flow; results.json and the report are written only
at the end, through a temporary name, so a failed run never leaves a good-looking result.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, layout, measure, netlist, phase_noise, report, spec
from . import write_atomic
from .netlist import spice_value
from signoff import connectivity, device_params, drc, extract, guard_ring, lvs

SCHEMATIC = kit.REPO / "design" / "core" / "lc_core.sch"
TOP = "lc_core"
# the views the benches measure: the schematic, the extracted RC view (wire R and C at each
# corner's paired RC corner: the spec's `extracted`) and the C-only view of the same extraction
VIEWS = ("schematic", "extracted", "extracted_c")
CI_C_VIEW_PN = ("tt",)  # CI's short form of the C-only view's phase noise (make: every corner)


def extracted(out: Path, corner: str, view: str = "extracted") -> Path:
    """The flow's extracted netlist of one corner (RC view, or view='extracted_c' for C only)."""
    return Path(out) / "extract" / corner / f"{TOP}_{'c' if view == 'extracted_c' else 'rc'}.spice"


class FlowError(RuntimeError):
    pass


@dataclass
class Result:
    out: Path
    drc: dict = field(default_factory=dict)
    lvs: tuple = ()
    guard: tuple = ()
    conn: tuple = ()
    params: tuple = ()
    rc: dict = field(default_factory=dict)  # {corner: extraction report}
    meas: dict = field(default_factory=dict)
    pn: dict = field(default_factory=dict)  # {corner: phase_noise.CorePn} of the extracted (RC) core
    pn_c: dict = field(default_factory=dict)  # the same of the C-only view
    seconds: dict = field(default_factory=dict)
    size_um: tuple = ()


def run(out: Path = kit.BUILD / "main", write_report: bool = True,
        c_view_pn: tuple[str, ...] = tuple(kit.CORNERS)) -> Result:
    """c_view_pn: the corners at which the C-only view's phase noise is measured too (for what
    the wire resistance costs in FoM); CI's short form measures tt alone (CI_C_VIEW_PN)."""
    out = Path(out)
    res = Result(out)
    if out.exists():  # every run starts from nothing: no stale result can survive a failure
        shutil.rmtree(out)
    out.mkdir(parents=True)
    last = [time.time()]

    def step(name):
        now = time.time()
        res.seconds[name] = round(now - last[0], 1)
        last[0] = now
        print(f"[orrery] {name} done ({res.seconds[name]} s)", flush=True)

    sim_net = netlist.netlist(SCHEMATIC, out / "netlist")
    cdl = netlist.netlist(SCHEMATIC, out / "netlist", lvs=True)
    step("netlist")

    gds, res.size_um = layout.build(cdl, out / "layout" / f"{TOP}.gds")
    step("layout")

    d = drc.run_drc(gds, out / "drc", topcell=TOP)
    res.drc = d["rules"]
    print(f"DRC: {d['violations']} violations (kit deck, all rules and extra rules, density off) "
          f"{d['rules'] if d['violations'] else ''}"
          f"{'; deck runs that died and were run again: ' + ', '.join(d['deck_runs_died']) if d['deck_runs_died'] else ''}",
          flush=True)
    if d["violations"]:
        raise FlowError(f"DRC: {d['violations']} violations {d['rules']}; see {d['run_dir']}")
    step("drc")

    lv = lvs.run_lvs(gds, cdl, out / "lvs", topcell=TOP)
    res.lvs = (lv["match"], lv["reason"])
    print(f"LVS: {'match' if lv['match'] else 'MISMATCH'} ({lv['reason']})", flush=True)
    if not lv["match"]:
        raise FlowError(f"LVS: {lv['reason']}; see {lv['run_dir']}")
    step("lvs")

    ok, why, info = guard_ring.check(gds, TOP)
    res.guard = (ok, why)
    print(f"guard ring: {'PASS' if ok else 'FAIL'} ({why})", flush=True)
    if not ok:
        raise FlowError(f"guard ring: {why}")
    step("guard ring")

    cn = connectivity.check(gds, cdl, lv["lvsdb"], out / "connectivity", topcell=TOP)
    res.conn = (cn["pass"], cn["reason"])
    print(f"connectivity: {'PASS' if cn['pass'] else 'FAIL'} ({cn['reason']})", flush=True)
    if not cn["pass"]:
        raise FlowError(f"connectivity: {cn['reason']}")
    dp = device_params.check(cdl, lv["lvsdb"], out / "device_params", topcell=TOP)
    res.params = (dp["pass"], dp["reason"])
    print(f"device parameters: {'PASS' if dp['pass'] else 'FAIL'} ({dp['reason']})", flush=True)
    if not dp["pass"]:
        raise FlowError(f"device parameters: {dp['reason']}")
    step("connectivity and device parameters")

    # each device corner with its paired RC corner, side by side (single-threaded Magic and
    # KLayout runs, each in its own folder)
    with ThreadPoolExecutor(max_workers=measure.jobs()) as pool:
        xs = {c: pool.submit(extract.extract, gds, TOP, sim_net, out / "extract" / c, style=corner.rc_style)
              for c, corner in kit.CORNERS.items()}
        xs = {c: f.result() for c, f in xs.items()}
    for c, x in xs.items():
        res.rc[c] = json.loads(x["report"].read_text())
        print(f"extraction {c} ({kit.CORNERS[c].rc_style}): wire R from the port to each device (ohm): "
              + "; ".join(f"{n} " + ", ".join(f"{d} {r:.2f}" for d, r in devs.items())
                          for n, devs in res.rc[c]["r_per_net_ohm"].items() if n in ("outp", "outn", "vdd")),
              flush=True)
    step("extraction")

    duts = {v: {c: extracted(out, c, v) for c in kit.CORNERS} for v in VIEWS[1:]}
    # the three views side by side: one view alone leaves a core idle while its last, longest
    # tuning sweeps run (an extracted view that does not start is reported, not an error)
    with ThreadPoolExecutor(max_workers=len(VIEWS)) as pool:
        futs = {"schematic": pool.submit(measure.measure_core, sim_net, out / "sim" / "schematic")}
        futs |= {v: pool.submit(measure.measure_core, duts[v], out / "sim" / v, dead_ok=True) for v in VIEWS[1:]}
        res.meas = {v: f.result() for v, f in futs.items()}
    step("benches")
    # phase noise (LTV: ISF by kicks, device noise at frozen bias) of both extracted views, at
    # the corners where the view oscillates; a dead corner has no phase noise to measure. Every
    # (view, corner) side by side: each begins and ends with a single ngspice run (pilot, noise)
    pn_views = (("extracted", res.pn, "pn", tuple(kit.CORNERS)), ("extracted_c", res.pn_c, "pn_c", c_view_pn))
    live = {v: tuple(c for c in want if "dead" not in res.meas[v][c]) for v, _, _, want in pn_views}
    with ThreadPoolExecutor(max_workers=max(1, sum(map(len, live.values())))) as pool:
        futs = [(store, pool.submit(phase_noise.measure_corners, out / root, duts[v], (c,)))
                for v, store, root, _ in pn_views for c in live[v]]
        for store, f in futs:
            store.update(f.result())
    for v, store, root, want in pn_views:
        for c, r in store.items():
            f = r.figures()
            res.meas[v][c].update({k: f[k] for k in phase_noise.FLOW_KEYS})
        for c in set(want) - set(live[v]):   # measured, and dead: no phase noise
            res.meas[v][c].update({k: float("nan") for k in phase_noise.FLOW_KEYS})
    step("phase noise")
    for c in kit.CORNERS:
        f_s = res.meas["schematic"][c]["f0_ghz"]
        f_x = res.meas["extracted_c"][c]["f0_ghz"]
        if f_x == f_s:
            raise FlowError(f"{c}: extracted f0 equals schematic f0 ({f_x} GHz) exactly: "
                            "the parasitics did not get into the extracted netlist")

    s = spec.load()
    verdicts = spec.check(s, res.meas)
    coil = next(d for d in netlist.subckt_devices(cdl).values() if d["model"] == kit.INDUCTOR)
    summary = {"coil": {k: spice_value(coil[k]) for k in ("w", "s", "d")} | {"nr_r": int(coil["nr_r"])},
               "drc": res.drc, "lvs": list(res.lvs), "guard_ring": list(res.guard),
               "connectivity": list(res.conn), "device_params": list(res.params),
               "extraction": {c: {"style": r["style"], "tm2_rsq": kit.CORNERS[c].tm2_rsq,
                                  "r_per_net_ohm": r["r_per_net_ohm"], "resistors": r["rc_resistors"],
                                  "subnodes": r["rc_subnodes"]} for c, r in res.rc.items()},
               "size_um": list(res.size_um), "meas": res.meas, "seconds": res.seconds}
    write_atomic(out / "results.json", json.dumps(summary, indent=1))
    if write_report:
        x0, y0, x1, y1 = info["ring_outer_um"]  # the coils dwarf the core: frame the ring
        layout.render_png(gds, report.REPORTS / "lc_core_layout.png", (x0 - 9, y0 - 2, x1 + 9, y1 + 2))
        report.write(summary, s, verdicts)
    print(report.corner_table(res.meas))
    print()
    print(spec.render(s, verdicts))
    failing = spec.gate_failures(s, verdicts)
    if failing:
        raise FlowError("released, and binding rows unmet: " + ", ".join(v.row.id for v in failing))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=kit.BUILD / "main", help="run folder (default build/main)")
    args = ap.parse_args(argv)
    try:
        run(args.out)
    except (RuntimeError, ValueError) as e:
        print(f"[orrery] FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
