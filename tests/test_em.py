"""The coil against the field solver: the committed EM table (make em, tests/cases/em_core_coil.csv),
the coil model fitted to it (models/inductor.lib, orrery/inductor.py), and CI's coarse Palace run
of the core's coil, which keeps the table from going stale."""
import cmath
import math
import re
import shutil

import pytest

from conftest import record
from orrery import em, inductor, kit, netlist
from orrery.flow import SCHEMATIC

LIB = kit.REPO / "models" / "inductor.lib"


@pytest.fixture(scope="module")
def table():
    return em.read_table()


@pytest.fixture(scope="module")
def coil(scratch):
    """The core's coil as the schematic draws it (w, s, d, nr_r as SPICE text)."""
    devs = netlist.subckt_devices(netlist.netlist(SCHEMATIC, scratch / "sim"))
    c = [d for d in devs.values() if d["model"] == kit.INDUCTOR]
    assert len(c) == 2 and c[0]["d"] == c[1]["d"], c
    return {k: c[0][k] for k in ("w", "s", "d", "nr_r")}


def _geometry(coil):
    v = netlist.spice_value
    return v(coil["w"]), v(coil["s"]), v(coil["d"]), int(coil["nr_r"])


def _spice_model(lib, coil, table, run_dir):
    """z(corner, f) of the SPICE subcircuit in `lib`, measured in ngspice at the table's points."""
    zs = {c: em.spice_z(lib, coil, table.sheet[c], [f for f, _ in table.z_dm(c)], run_dir / c)
          for c in table.rows}
    return lambda c, f: zs[c][f]


def test_table_is_the_drawn_coil_at_every_corner(table, coil):
    """The table holds the coil the core draws, at each RC corner's TopMetal2 sheet, 10-30 GHz."""
    assert table.meta["coil"] == " ".join(f"{k}={coil[k]}" for k in ("w", "s", "d", "nr_r")), table.meta
    assert set(table.rows) == set(kit.CORNERS)
    for c, corner in kit.CORNERS.items():
        assert table.sheet[c] == corner.tm2_rsq
        f = [r[0] for r in table.rows[c]]
        assert f[0] <= 10e9 and f[-1] >= 30e9 and max(b - a for a, b in zip(f, f[1:])) <= 1e9 + 1, c


def test_spice_model_against_the_em(table, coil, scratch):
    """models/inductor.lib in ngspice against the EM's Z_dm: L within 2 %, Q within 10 %,
    15-25 GHz, every corner."""
    fails = em.model_failures(table, _spice_model(LIB, coil, table, scratch / "model"))
    assert not fails, fails


def test_python_model_is_the_spice_model(table, coil, scratch):
    """orrery/inductor.py and models/inductor.lib: the same constants and the same Z (0.1 %)."""
    text = LIB.read_text()
    consts = dict(re.findall(r"(k_ls|k_l1|k_r1|ar1|k_c|k_rsub)=([-+0-9.eE]+)", text))
    for name in inductor.FITTED:
        assert float(consts[name.lower()]) == getattr(inductor, name), name
    z = _spice_model(LIB, coil, table, scratch / "same")
    w, s, d, n = _geometry(coil)
    for c in table.rows:
        ind = inductor.Inductor2(w, s, d, n, table.sheet[c])
        for f, _ in table.z_dm(c)[::5]:
            assert abs(z(c, f) - ind.z(f)) <= 1e-3 * abs(ind.z(f)), (c, f)


def test_committed_constants_are_the_fit(table, coil):
    """A fresh fit to the table gives the committed model back (Z within 0.5 % over 10-30 GHz):
    the table and the model cannot drift apart."""
    g = _geometry(coil)
    k = inductor.fit(g, {table.sheet[c]: table.z_dm(c) for c in table.rows})
    for c in table.rows:
        a, b = inductor.Inductor2(*g, table.sheet[c]), inductor.Inductor2(*g, table.sheet[c], k)
        for f, _ in table.z_dm(c):
            assert abs(a.z(f) - b.z(f)) <= 5e-3 * abs(b.z(f)), (c, f, inductor.FITTED, k)


OLD_L = ("the old L: the bare current-sheet formula",
         r"\.param k_ls=\S+ k_l1=\S+", ".param k_ls=1.0 k_l1=0.0")
OLD_RS = ("the old Rs: sheet x squares with the Yue-Wong skin factor at 20 GHz",
          r"Rdc m1 m2 \{rsq\*len/w\}",
          "Rdc m1 m2 {rsq*len/w*tm/(sqrt(rsq*tm/(pival*20e9*mu0))*(1-exp(-tm/sqrt(rsq*tm/(pival*20e9*mu0)))))}")


@pytest.mark.parametrize("fault", [OLD_L, OLD_RS], ids=["old_L", "old_Rs"])
def test_planted_old_model_fails(table, coil, scratch, fault):
    """Planted faults, patched into a copy of models/inductor.lib: the model before the EM (its
    L, or its series R) fails the check against the EM table."""
    why, pattern, new = fault
    text, n = re.subn(pattern, lambda m: new, LIB.read_text())
    assert n == 1, f"patch for {why} did not apply"
    lib = scratch / f"fault_{why.split(':')[0].replace(' ', '_')}" / "inductor.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(text)
    fails = em.model_failures(table, _spice_model(lib, coil, table, lib.parent))
    assert fails, f"{why}: the check against the EM passed"


# --- the judges, on cases just past their limits -------------------------------------------
def _z(f, l, q):
    x = 2 * math.pi * f * l
    return complex(x / q, x)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("term", ["L", "Q"])
def test_model_check_just_past_each_limit(side, term):
    """One corner, one frequency just past the tolerance (each side, L and Q), the rest exact:
    fails; just inside: passes. Out-of-band frequencies are not judged."""
    f0, l0, q0 = 20e9, 250e-12, 16.0
    tol = em.TOL_L if term == "L" else em.TOL_Q
    rows = {c: [(f, _z(f, l0, q0), 0j) for f in (10e9, 15e9, 20e9, 25e9, 30e9)] for c in kit.CORNERS}
    t = em.EmTable({}, rows, {c: kit.CORNERS[c].tm2_rsq for c in kit.CORNERS})
    for k, want_fail in ((1.02, True), (0.98, False)):
        m = 1 + side * tol * k
        l, q = (l0 * m, q0) if term == "L" else (l0, q0 * m)

        def zm(c, f, l=l, q=q):
            return _z(f, l, q) if (c, f) == ("ss", f0) else _z(f, l0, q0)

        fails = em.model_failures(t, zm)
        assert bool(fails) == want_fail, (side, term, k, fails)
        if want_fail:
            assert len(fails) == 1 and fails[0].startswith("ss 20 GHz") and f"model {term}" in fails[0]
    # a miss outside 15-25 GHz is not the check's business
    assert not em.model_failures(t, lambda c, f: _z(f, l0 * (1.5 if f == 10e9 else 1), q0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_is_the_largest(order):
    """The statement's worst deviation: two corners off by 1 % and 3 % (L) and 4 % and 2 % (Q),
    in both orders: it reports 3 % and 4 %, never the smaller."""
    f0, l0, q0 = 20e9, 250e-12, 16.0
    corners = list(kit.CORNERS)[:2]
    t = em.EmTable({}, {c: [(f0, _z(f0, l0, q0), 0j)] for c in corners}, {})
    off = dict(zip(corners, [(1.01, 0.96), (0.97, 1.02)][::order]))
    dl, dq = em.worst_deviation(t, lambda c, f: _z(f, l0 * off[c][0], q0 * off[c][1]))
    assert dl == pytest.approx(0.03, rel=1e-6) and dq == pytest.approx(0.04, rel=1e-6)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("term", ["L", "Q"])
def test_coarse_judge_just_past_each_limit(side, term):
    f, l0, q0 = 20e9, 250e-12, 16.0
    tol = em.COARSE_TOL_L if term == "L" else em.COARSE_TOL_Q
    for k, ok in ((1.02, False), (0.98, True)):
        m = 1 + side * tol * k
        l, q = (l0 * m, q0) if term == "L" else (l0, q0 * m)
        assert em.judge_coarse(f, _z(f, l, q), _z(f, l0, q0))["pass"] == ok, (side, term, k)


def test_z_from_s_against_a_known_network():
    """A T network (Za, Za arms, Zb shunt): Z11 = Za + Zb, Z21 = Zb; its S by the textbook
    formula, back to Z by z_from_s."""
    za, zb, z0 = complex(1.5, 30), complex(20, -400), 50.0
    z11, z21 = za + zb, zb
    det = (z11 + z0) ** 2 - z21 ** 2
    s11 = ((z11 - z0) * (z11 + z0) - z21 ** 2) / det
    s21 = 2 * z21 * z0 / det
    a, b = em.z_from_s(s11, s21, z0)
    assert abs(a - z11) < 1e-9 * abs(z11) and abs(b - z21) < 1e-9 * abs(z21)


def test_port_s_reader(tmp_path):
    """Palace's port-S.csv (dB, degrees) read back: one row; a short row is a clear error."""
    s11, s21 = cmath.rect(0.9, math.radians(120)), cmath.rect(0.01, math.radians(160))
    p = tmp_path / "port-S.csv"
    p.write_text("f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.), |S[2][1]| (dB), arg(S[2][1]) (deg.)\n"
                 f"2.0e+01, {20 * math.log10(0.9)}, 120, {20 * math.log10(0.01)}, 160\n")
    (f, z11, z21), = em.read_port_s(p)
    a, b = em.z_from_s(s11, s21)
    assert f == 20e9 and abs(z11 - a) < 1e-9 * abs(a) and abs(z21 - b) < 1e-6 * abs(a)
    p.write_text("header\n2.0e+01, -1, 120\n")
    with pytest.raises(em.EmError, match=r"port-S.csv:2: expected f"):
        em.read_port_s(p)


def test_table_reader_errors(tmp_path):
    good = em.TABLE.read_text().splitlines()
    head = next(i for i, l in enumerate(good) if not l.startswith("#"))
    cases = {"header": good[:head] + ["corner,f"] + good[head + 1:],
             "number": good[:head + 1] + [good[head + 1].replace(good[head + 1].split(",")[3], "x", 1)],
             "corner": good[:head + 1] + ["nokit" + good[head + 1][2:]]}
    for name, lines in cases.items():
        p = tmp_path / f"{name}.csv"
        p.write_text("\n".join(lines) + "\n")
        with pytest.raises(em.EmError, match=rf"{name}.csv:\d+: "):
            em.read_table(p)


def test_coarse_palace_run_agrees_with_the_table(table, scratch):
    """CI's coarse Palace run of the core's coil (3 um mesh, 20 GHz, tt, 2 ranks) against the
    committed table: L within 3 %, Q within 8 % (the measured mesh error of the coarse form)."""
    if shutil.which("ngspice") is None:  # the table needs the kit's schematic netlister too
        pytest.fail("ngspice not on PATH")
    r = em.coarse_check(scratch / "coarse", table)
    record("em_coarse", {k: r[k] for k in ("L_run", "Q_run", "L_table", "Q_table", "dL", "dQ", "pass")})
    assert r["pass"], r
    assert r["ports_um"] == table.meta["ports_um"], "the layout's ports moved since the table was made"
