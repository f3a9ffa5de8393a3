"""The main job: schematic -> benches at corners -> layout -> DRC -> LVS -> guard ring ->
extraction -> post-layout benches and phase noise -> spec table and the unmet list.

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
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, layout, measure, netlist, phase_noise, report, spec
from . import write_atomic
from .netlist import spice_value
from signoff import drc, extract, guard_ring, lvs

SCHEMATIC = kit.REPO / "design" / "core" / "lc_core.sch"
TOP = "lc_core"


class FlowError(RuntimeError):
    pass


@dataclass
class Result:
    out: Path
    drc: dict = field(default_factory=dict)
    lvs: tuple = ()
    guard: tuple = ()
    meas: dict = field(default_factory=dict)
    pn: dict = field(default_factory=dict)  # {corner: phase_noise.CorePn} of the extracted core
    seconds: dict = field(default_factory=dict)
    size_um: tuple = ()


def run(out: Path = kit.BUILD / "main", write_report: bool = True) -> Result:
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
          f"{d['rules'] if d['violations'] else ''}", flush=True)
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

    rcx = extract.extract(gds, TOP, sim_net, out / "extract")
    step("extraction")

    res.meas = {
        "schematic": measure.measure_core(sim_net, out / "sim" / "schematic"),
        "extracted": measure.measure_core(rcx, out / "sim" / "extracted"),
    }
    step("benches")
    # phase noise (LTV: ISF by kicks, device noise at frozen bias) of the extracted core
    res.pn = phase_noise.measure_corners(out / "pn", rcx)
    for c, r in res.pn.items():
        f = r.figures()
        res.meas["extracted"][c].update({k: f[k] for k in phase_noise.FLOW_KEYS})
    step("phase noise")
    for c in kit.CORNERS:
        f_s = res.meas["schematic"][c]["f0_ghz"]
        f_x = res.meas["extracted"][c]["f0_ghz"]
        if f_x == f_s:
            raise FlowError(f"{c}: extracted f0 equals schematic f0 ({f_x} GHz) exactly: "
                            "the parasitics did not get into the extracted netlist")

    s = spec.load()
    verdicts = spec.check(s, res.meas)
    coil = next(d for d in netlist.subckt_devices(cdl).values() if d["model"] == kit.INDUCTOR)
    summary = {"coil": {k: spice_value(coil[k]) for k in ("w", "s", "d")} | {"nr_r": int(coil["nr_r"])},
               "drc": res.drc, "lvs": list(res.lvs), "guard_ring": list(res.guard),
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
