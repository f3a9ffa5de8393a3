"""EM bench of the core's coils (Palace), and the table the coil model is fitted to.

    python -m orrery.em [--out build/em]           # make em: the converged form, every RC corner
    python -m orrery.em --coarse [--out build/em]  # CI's coarse run at tt, judged against the table

What is solved: the kit's inductor2 PCells as the core places them, with the neighbours that
carry or shape their current: the TopMetal2 vdd bar and outp / outn blocks that join the coils
to the core, the other coil, and the guard ring's Metal1 (a closed loop between the coils). The
core's devices and lower wiring inside the guard ring (26 um across) are left out: the ports
stand where they meet the tank. Port k sits across the 2.1 um TopMetal2 gap between an output
block and the vdd bar, where the S_p / S_n stacks drop to the devices, so it sees one coil
from its tank node to the supply, as the circuit uses it. The stack-up is ours
(benches/em/sg13g2_stack.xml, from the kit's process specification); TopMetal2's sheet is the
RC corner's (kit.Corner.tm2_rsq).

The bench (benches/em/coil_model.py) drives port 1 alone: the TopMetal2 is mirror symmetric,
so S22 = S11 and S12 = S21. The differential mode, which the oscillator runs in, sees per side
Z_dm = Z11 - Z21; that is what the coil model (orrery/inductor.py) is fitted to.

Mesh: the converged form (CONVERGED) is the finest that fits in 10 GB and 10 minutes on 4 cores
with the conductors solved inside their skin depth; the coarse form (COARSE) is CI's, one
frequency on a 3 um mesh. Convergence (L, Q of Z_dm at 20 GHz, tt) is in the README.
"""
from __future__ import annotations

import argparse
import cmath
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit, layout, netlist, write_atomic

BENCH = kit.REPO / "benches" / "em" / "coil_model.py"
TABLE = kit.REPO / "tests" / "cases" / "em_core_coil.csv"
Z0 = 50.0
# the two ports: centred PORT_X um either side of the symmetry axis, PORT_W wide, over the
# guard ring's upper half where the S_p / S_n stacks join the output blocks to the devices
PORT_X, PORT_W = 8.0, 10.0
PORT_LAYERS = (201, 202)
TM2, M1, ACTIV = (134, 0), (8, 0), (1, 0)


class EmError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mesh:
    cell: float  # um, mesh size on the conductors
    fpoint: float | None  # one frequency (Hz), or None: the adaptive sweep FSTART..FSTOP
    cores: int


FSTART, FSTOP = 10e9, 30e9
CONVERGED = Mesh(2.5, None, 4)
COARSE = Mesh(3.0, 20e9, 2)


# --- geometry ------------------------------------------------------------------------------
def core_layout(out: Path) -> Path:
    """The core's layout as the flow builds it (schematic -> CDL -> layout generator)."""
    from .flow import SCHEMATIC, TOP

    cdl = netlist.netlist(SCHEMATIC, out / "netlist", lvs=True)
    gds, _ = layout.build(cdl, out / "layout" / f"{TOP}.gds")
    return gds


def em_window(core_gds: Path, em_gds: Path) -> dict:
    """Cut the EM bench's geometry from the core's layout; returns the port boxes (um)."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(core_gds))
    top = ly.top_cell()

    def region(ld):
        li = ly.find_layer(*ld)
        if li is None:
            raise EmError(f"{core_gds}: no shapes on layer {ld[0]}/{ld[1]}")
        return db.Region(top.begin_shapes_rec(li)).merged()

    tm2 = region(TM2)
    # the guard ring: the Activ polygon that encloses the core (the largest), and its Metal1
    ring = max(region(ACTIV).each(), key=lambda p: p.bbox().area())
    ring_m1 = region(M1) & db.Region(ring)
    if ring.holes() == 0:
        raise EmError(f"{core_gds}: the largest Activ shape {ring.bbox().to_dtype(ly.dbu)} is not a ring")
    # the port spans the first TopMetal2 gap above the vdd bar (where the vdd label sits)
    y_vdd = _label_y(ly, top, "vdd")
    ports = {}
    for k, sx in zip(PORT_LAYERS, (-1, 1)):
        x = sx * PORT_X
        probe = db.Region(db.DBox(x - 0.005, -500, x + 0.005, 500).to_itype(ly.dbu))
        gaps = sorted((p.bbox().to_dtype(ly.dbu) for p in (probe - tm2).each()), key=lambda b: b.bottom)
        above = [b for b in gaps if b.bottom > y_vdd and b.top < 500]
        if not above:
            raise EmError(f"{core_gds}: no TopMetal2 gap above the vdd bar at x = {x:g} um")
        g = above[0]
        if not 1.0 <= g.height() <= 5.0:
            raise EmError(f"{core_gds}: TopMetal2 gap at x = {x:g} um is {g.height():.2f} um; expected the "
                          f"bar-to-block gap of a few um")
        ports[k] = (x - PORT_W / 2, g.bottom, x + PORT_W / 2, g.top)

    out = db.Layout()
    out.dbu = ly.dbu
    cell = out.create_cell("coil_em")
    cell.shapes(out.layer(*TM2)).insert(tm2)
    cell.shapes(out.layer(*M1)).insert(ring_m1)
    for k, (x0, y0, x1, y1) in ports.items():
        cell.shapes(out.layer(k, 0)).insert(db.DBox(x0, y0, x1, y1))
    em_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(em_gds))
    return ports


def _label_y(ly, top, name: str) -> float:
    for dt in (25, 2, 0):
        li = ly.find_layer(TM2[0], dt)
        if li is None:
            continue
        for it in top.begin_shapes_rec(li):
            sh = it.shape()
            if sh.is_text() and sh.text.string == name:
                return sh.dtext.transformed(it.dtrans()).y
    raise EmError(f"no TopMetal2 label {name!r} in the core's layout")


# --- the solver ----------------------------------------------------------------------------
def solve(em_gds: Path, sim: Path, mesh: Mesh, sheet: float) -> list[tuple[float, complex, complex]]:
    """Model (gds2palace) and solve (Palace) one run; returns [(f, Z11, Z21)]."""
    if sim.exists():
        shutil.rmtree(sim)
    sim.mkdir(parents=True)
    cmd = [sys.executable, str(BENCH), str(em_gds), str(sim), "--cell", f"{mesh.cell:g}",
           "--sheet", f"{sheet:g}", "--fstart", f"{FSTART:g}", "--fstop", f"{FSTOP:g}"]
    if mesh.fpoint:
        cmd += ["--fpoint", f"{mesh.fpoint:g}"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    res = subprocess.run(cmd, cwd=sim, env=env, capture_output=True, text=True)
    (sim / "model.log").write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    if res.returncode != 0 or not (sim / "config.json").is_file():
        raise EmError(f"{BENCH.name} failed (exit {res.returncode}); see {sim / 'model.log'}")
    palace = Path(sys.executable).parent / "palace"
    if not palace.is_file():
        raise EmError(f"{palace}: Palace not installed in this venv (requirements.txt: palace-solver)")
    res = subprocess.run([str(palace), "-np", str(mesh.cores), "config.json"], cwd=sim, env=env,
                         capture_output=True, text=True)
    (sim / "palace.log").write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    csv = sim / "output" / "coil" / "port-S.csv"
    if res.returncode != 0 or not csv.is_file():
        raise EmError(f"Palace failed (exit {res.returncode}); see {sim / 'palace.log'}")
    return read_port_s(csv)


def read_port_s(csv: Path) -> list[tuple[float, complex, complex]]:
    """Palace's port-S.csv (|S| dB, arg deg of S11 and S21) -> [(f Hz, Z11, Z21)], symmetric."""
    rows = []
    for i, line in enumerate(csv.read_text().splitlines()[1:], 2):
        v = [float(x) for x in line.split(",")]
        if len(v) < 5:
            raise EmError(f"{csv}:{i}: expected f, |S11|, arg S11, |S21|, arg S21; got {line!r}")
        s11 = cmath.rect(10 ** (v[1] / 20), math.radians(v[2]))
        s21 = cmath.rect(10 ** (v[3] / 20), math.radians(v[4]))
        rows.append((v[0] * 1e9, *z_from_s(s11, s21)))
    if not rows:
        raise EmError(f"{csv}: no frequency rows")
    return rows


def z_from_s(s11: complex, s21: complex, z0: float = Z0) -> tuple[complex, complex]:
    """Z11, Z21 of a symmetric reciprocal 2-port from S11, S21 (even / odd modes)."""
    z_odd = z0 * (1 + s11 - s21) / (1 - s11 + s21)
    z_even = z0 * (1 + s11 + s21) / (1 - s11 - s21)
    return (z_even + z_odd) / 2, (z_even - z_odd) / 2


def figures(f: float, z: complex) -> tuple[float, float]:
    """(L, Q) of an impedance: Im Z / w and Im Z / Re Z."""
    return z.imag / (2 * math.pi * f), z.imag / z.real


# --- the table -----------------------------------------------------------------------------
COLUMNS = ("corner", "sheet_ohm_sq", "f_hz", "z11_re", "z11_im", "z21_re", "z21_im")


def write_table(path: Path, meta: dict, rows: list[tuple]) -> Path:
    lines = [f"# {k}: {v}" for k, v in meta.items()] + [",".join(COLUMNS)]
    for c, sheet, f, z11, z21 in rows:
        lines.append(f"{c},{sheet:g},{f:.6g},{z11.real:.6g},{z11.imag:.6g},{z21.real:.6g},{z21.imag:.6g}")
    return write_atomic(path, "\n".join(lines) + "\n")


@dataclass(frozen=True)
class EmTable:
    meta: dict
    rows: dict  # {corner: [(f, Z11, Z21)]}
    sheet: dict  # {corner: ohm/sq}

    def z_dm(self, corner: str) -> list[tuple[float, complex]]:
        return [(f, z11 - z21) for f, z11, z21 in self.rows[corner]]


def read_table(path: Path = TABLE) -> EmTable:
    path = Path(path)
    if not path.is_file():
        raise EmError(f"{path}: EM table missing; `make em` writes it")
    meta, rows, sheet = {}, {}, {}
    header = None
    for i, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            k, _, v = line[1:].partition(":")
            meta[k.strip()] = v.strip()
            continue
        cells = line.split(",")
        if header is None:
            if tuple(cells) != COLUMNS:
                raise EmError(f"{path}:{i}: expected the header {','.join(COLUMNS)}")
            header = cells
            continue
        if len(cells) != len(COLUMNS):
            raise EmError(f"{path}:{i}: expected {len(COLUMNS)} values, got {len(cells)}")
        try:
            c, s, f, a, b, p, q = cells[0], *map(float, cells[1:])
        except ValueError:
            raise EmError(f"{path}:{i}: not a number in {line!r}") from None
        if c not in kit.CORNERS:
            raise EmError(f"{path}:{i}: corner {c!r}; expected one of {sorted(kit.CORNERS)}")
        rows.setdefault(c, []).append((f, complex(a, b), complex(p, q)))
        sheet[c] = s
    if not rows:
        raise EmError(f"{path}: no rows")
    return EmTable(meta, rows, sheet)


def at(rows: list[tuple[float, complex]], f: float) -> complex:
    """Z at f, linear between the table's frequencies (1 GHz apart)."""
    for (fa, za), (fb, zb) in zip(rows, rows[1:]):
        if fa <= f <= fb:
            t = (f - fa) / (fb - fa)
            return za + t * (zb - za)
    raise EmError(f"{f / 1e9:g} GHz outside the table's {rows[0][0] / 1e9:g}..{rows[-1][0] / 1e9:g} GHz")


# --- the model against the EM ---------------------------------------------------------------
# The coil model (models/inductor.lib, orrery/inductor.py) holds to the EM's Z_dm within these,
# at every table frequency in F_CHECK and every corner (the specification's tolerances for it)
TOL_L, TOL_Q = 0.02, 0.10
F_CHECK = (15e9, 25e9)


def model_failures(table: EmTable, z_model) -> list[str]:
    """Where z_model(corner, f) -> Z misses the table's Z_dm by more than TOL_L in L or TOL_Q
    in Q, over F_CHECK at each corner of the table; empty when the model holds."""
    out = []
    for c in table.rows:
        for f, z in table.z_dm(c):
            if not F_CHECK[0] <= f <= F_CHECK[1]:
                continue
            (l_em, q_em), (l_m, q_m) = figures(f, z), figures(f, z_model(c, f))
            dl, dq = l_m / l_em - 1, q_m / q_em - 1
            if not abs(dl) <= TOL_L:
                out.append(f"{c} {f / 1e9:g} GHz: model L {l_m * 1e12:.1f} pH is {dl:+.1%} off the EM's "
                           f"{l_em * 1e12:.1f} pH (tolerance {TOL_L:.0%})")
            if not abs(dq) <= TOL_Q:
                out.append(f"{c} {f / 1e9:g} GHz: model Q {q_m:.2f} is {dq:+.1%} off the EM's {q_em:.2f} "
                           f"(tolerance {TOL_Q:.0%})")
    return out


def spice_z(lib: Path, coil: dict, rsq: float, freqs: list[float], run_dir: Path) -> dict[float, complex]:
    """Z at LB (LA and SUB grounded) of the `inductor` subcircuit in `lib`, measured in ngspice."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(lib, run_dir / "inductor.lib")
    pts = " ".join(f"{f:g}" for f in freqs)
    (run_dir / "coil_z.cir").write_text(f"""* Z of the coil model at LB, LA and SUB at AC ground
.param tm2_rsq={rsq:g}
.include inductor.lib
V1 lb 0 dc 0 ac 1
X1 0 lb 0 inductor w={coil['w']} s={coil['s']} d={coil['d']} nr_r={coil['nr_r']}
.control
foreach f {pts}
  ac lin 1 $f $f
  let z = -1/i(V1)
  let zr = real(z)
  let zi = imag(z)
  echo RESULT f=$f zr=$&zr zi=$&zi
  destroy all
end
.endc
.end
""")
    res = subprocess.run(["ngspice", "-b", "coil_z.cir"], cwd=run_dir, capture_output=True, text=True)
    out = {}
    for line in res.stdout.splitlines():
        if line.startswith("RESULT"):
            v = dict(kv.split("=") for kv in line.split()[1:])
            out[float(v["f"])] = complex(float(v["zr"]), float(v["zi"]))
    if len(out) != len(freqs):
        raise EmError(f"{run_dir / 'coil_z.cir'}: ngspice gave {len(out)} of {len(freqs)} points: "
                      f"{(res.stdout + res.stderr)[-1500:]}")
    return out


def worst_deviation(table: EmTable, z_model) -> tuple[float, float]:
    """The largest |model / EM - 1| in L and in Q over F_CHECK and every corner."""
    pts = [(figures(f, z_model(c, f)), figures(f, z)) for c in table.rows for f, z in table.z_dm(c)
           if F_CHECK[0] <= f <= F_CHECK[1]]
    if not pts:
        raise EmError(f"the table has no frequency in {F_CHECK[0] / 1e9:g}-{F_CHECK[1] / 1e9:g} GHz")
    return tuple(max(abs(m[i] / e[i] - 1) for m, e in pts) for i in (0, 1))


def coil_statement(coil: dict, table: EmTable | None = None, f: float = 20e9) -> str:
    """The specification's inductor statement: the coil model's L and Q per corner at f, their
    source (this bench's table) and how far the model sits from it (Markdown)."""
    from .inductor import Inductor2

    table = table or read_table()
    g = (coil["w"], coil["s"], coil["d"], int(coil["nr_r"]))
    cells = []
    for c in kit.CORNERS:
        if c not in table.rows:
            raise EmError(f"{TABLE}: no {c} rows; `make em` writes every corner")
        ind = Inductor2(*g, table.sheet[c])
        l_em, q_em = figures(f, at(table.z_dm(c), f))
        cells.append(f"{c} ({table.sheet[c] * 1e3:g} mOhm/sq): L {ind.inductance(f) * 1e12:.1f} pH, "
                     f"Q {ind.q_at(f):.1f} (EM {l_em * 1e12:.1f} pH, {q_em:.1f})")
    ind = Inductor2(*g)

    def z_model(c, fx):
        return Inductor2(*g, table.sheet[c]).z(fx)

    worst = model_failures(table, z_model)
    devs = worst_deviation(table, z_model)
    return (f"Coil model at {f / 1e9:g} GHz, per side, as the core uses the coil (LA on vdd): "
            + "; ".join(cells) + ". "
            f"Source: our Palace EM bench of the coil as placed (orrery/em.py, `make em`; "
            f"tests/cases/em_core_coil.csv: {table.meta.get('mesh', '?')}), the lumped model fitted to it "
            f"(models/inductor.lib): Ls {ind.ls() * 1e12:.1f} pH, L1 {ind.l1() * 1e12:.1f} pH, "
            f"Rdc {ind.r_dc():.2f} ohm, R1 {ind.r1():.2f} ohm, C_end {ind.c_end() * 1e15:.1f} fF, "
            f"R_sub {ind.r_sub():.1f} ohm (typical). Model against the EM over "
            f"{F_CHECK[0] / 1e9:g}-{F_CHECK[1] / 1e9:g} GHz: L within {devs[0]:.1%}, Q within {devs[1]:.1%} "
            f"(tolerances {TOL_L:.0%}, {TOL_Q:.0%}: {'held' if not worst else 'NOT HELD'}).")


# --- the two forms -------------------------------------------------------------------------
# CI's coarse run against the table: a 3 um mesh reads L within COARSE_TOL_L and Q within
# COARSE_TOL_Q of the converged form (measured: see the README's convergence table)
COARSE_TOL_L, COARSE_TOL_Q = 0.03, 0.08


def coarse_check(out: Path, table: EmTable | None = None) -> dict:
    """CI's coarse run of the core's coil at tt, against the committed table."""
    table = table or read_table()
    out = Path(out)
    gds = core_layout(out / "core")
    ports = em_window(gds, out / "coil_em.gds")
    (f, z11, z21), = solve(out / "coil_em.gds", out / "coarse", COARSE, kit.CORNERS["tt"].tm2_rsq)
    return judge_coarse(f, z11 - z21, at(table.z_dm("tt"), f)) | {"ports_um": ports_text(ports)}


def ports_text(ports: dict) -> str:
    """The port boxes as the table's header records them."""
    return "; ".join(f"{k}: {', '.join(f'{v:g}' for v in b)}" for k, b in ports.items())


def judge_coarse(f: float, z_run: complex, z_table: complex) -> dict:
    (l_run, q_run), (l_tab, q_tab) = figures(f, z_run), figures(f, z_table)
    dl, dq = l_run / l_tab - 1, q_run / q_tab - 1
    return {"f": f, "L_run": l_run, "Q_run": q_run, "L_table": l_tab, "Q_table": q_tab, "dL": dl, "dQ": dq,
            "pass": abs(dl) <= COARSE_TOL_L and abs(dq) <= COARSE_TOL_Q}


def converged(out: Path) -> Path:
    """`make em`: the converged form at each RC corner's TopMetal2 sheet -> the table."""
    out = Path(out)
    gds = core_layout(out / "core")
    ports = em_window(gds, out / "coil_em.gds")
    from .flow import SCHEMATIC

    coil = next(d for d in netlist.subckt_devices(netlist.netlist(SCHEMATIC, out / "sim")).values()
                if d.get("model") == "inductor")
    rows = []
    t0 = time.time()
    for c, corner in kit.CORNERS.items():
        t = time.time()
        for f, z11, z21 in solve(out / "coil_em.gds", out / c, CONVERGED, corner.tm2_rsq):
            rows.append((c, corner.tm2_rsq, f, z11, z21))
        print(f"[em] {c}: sheet {corner.tm2_rsq * 1e3:g} mOhm/sq, {time.time() - t:.0f} s", flush=True)
    meta = {
        "what": "Z11, Z21 (ohm) of the core's two coils as placed (orrery/em.py), port k from the "
                "outp / outn block to the vdd bar; Z_dm = Z11 - Z21 per side",
        "coil": " ".join(f"{k}={coil[k]}" for k in ("w", "s", "d", "nr_r") if k in coil),
        "ports_um": ports_text(ports),
        "mesh": f"{CONVERGED.cell:g} um on conductors, solve_inside_skin, adaptive sweep "
                f"{FSTART / 1e9:g}-{FSTOP / 1e9:g} GHz at 1 GHz, {CONVERGED.cores} MPI ranks",
        "stack": "benches/em/sg13g2_stack.xml (process specification values)",
        "tools": f"gds2palace {_version('gds2palace')}, palace-solver {_version('palace-solver')}, "
                 f"gmsh {_version('gmsh')}",
        "command": "make em (python -m orrery.em)",
        "seconds": f"{time.time() - t0:.0f}",
    }
    return write_table(TABLE, meta, rows)


def fit_text(table: EmTable) -> str:
    """The coil model's constants fitted to the table, as the lines of orrery/inductor.py and
    models/inductor.lib that hold them."""
    from . import inductor

    geo = dict(kv.split("=") for kv in table.meta["coil"].split())
    g = tuple(netlist.spice_value(geo[k]) for k in ("w", "s", "d")) + (int(geo["nr_r"]),)
    k = inductor.fit(g, {table.sheet[c]: table.z_dm(c) for c in table.rows})
    py = "\n".join(f"{n} = {v:.6g}" for n, v in zip(inductor.FITTED, k))
    lib = ".param " + " ".join(f"{n.lower()}={v:.6g}" for n, v in zip(inductor.FITTED, k))
    return f"orrery/inductor.py:\n{py}\nmodels/inductor.lib:\n{lib}"


def _version(pkg: str) -> str:
    from importlib.metadata import PackageNotFoundError, version

    try:
        return version(pkg)
    except PackageNotFoundError:
        return "not installed"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="EM bench of the core's coils (Palace)")
    ap.add_argument("--out", type=Path, default=kit.BUILD / "em")
    ap.add_argument("--coarse", action="store_true", help="CI's coarse run at tt, against the table")
    ap.add_argument("--fit", action="store_true", help="fit the coil model to the table; print its constants")
    a = ap.parse_args(argv)
    try:
        if a.fit:
            print(fit_text(read_table()))
            return 0
        if a.coarse:
            r = coarse_check(a.out)
            print(f"coarse EM at {r['f'] / 1e9:g} GHz: L {r['L_run'] * 1e12:.1f} pH (table "
                  f"{r['L_table'] * 1e12:.1f}, {r['dL']:+.1%}), Q {r['Q_run']:.2f} (table {r['Q_table']:.2f}, "
                  f"{r['dQ']:+.1%}): {'PASS' if r['pass'] else 'FAIL'}")
            return 0 if r["pass"] else 1
        print(f"wrote {converged(a.out)}")
        return 0
    except EmError as e:
        print(f"em: ERROR: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
