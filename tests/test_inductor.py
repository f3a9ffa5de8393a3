"""models/inductor.lib (SPICE) and orrery/inductor.py (Python) are the same model:
drive the subcircuit in ngspice at 20 GHz and hold its impedance to the Python figures.
(The model against the EM it is fitted to: tests/test_em.py.)"""
import shutil
import subprocess

import pytest

from orrery import em, kit
from orrery.inductor import Inductor2

GEOMS = [(10e-6, 2.1e-6, 100e-6, 1), (6e-6, 2.1e-6, 60e-6, 1), (8e-6, 3e-6, 150e-6, 2)]
# the TopMetal2 sheet of each corner's RC variant (kit.Corner.tm2_rsq): 11, 15, 7 mOhm/sq
SHEETS = [(c, kit.CORNERS[c].tm2_rsq) for c in kit.CORNERS]


@pytest.mark.parametrize("corner, rsq", SHEETS)
@pytest.mark.parametrize("w, s, d, n", GEOMS)
def test_spice_model_matches_python(tmp_path, w, s, d, n, corner, rsq):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    coil = {"w": f"{w * 1e6:g}u", "s": f"{s * 1e6:g}u", "d": f"{d * 1e6:g}u", "nr_r": n}
    z_spice = em.spice_z(kit.REPO / "models" / "inductor.lib", coil, rsq, [20e9], tmp_path)[20e9]
    z_py = Inductor2(w, s, d, n, rsq).z(20e9)
    assert abs(z_spice - z_py) / abs(z_py) < 1e-3, (z_spice, z_py)


def test_core_coil_figures():
    """The core coil's L and Q at 20 GHz stay where the design and its report say they are."""
    ind = Inductor2(10e-6, 2.1e-6, 112e-6, 1)
    assert 240e-12 < ind.inductance() < 275e-12
    assert 13 < ind.q_at(20e9) < 20


def test_sheet_follows_the_rc_corner(need_kit):
    """The coil's sheet comes from the same variant of the kit's Magic tech as the extraction's
    wire R: typical 11, slow (hrhc) 15, fast (lrlc) 7 mOhm/sq; the model's typical default is
    the kit's typical one, and the slow corner's coil has the lowest Q."""
    from orrery.inductor import RSQ_TM2

    assert RSQ_TM2 == kit.metal_sheets("")["metal7"] == kit.CORNERS["tt"].tm2_rsq
    q = {c: Inductor2(10e-6, 2.1e-6, 112e-6, 1, kit.CORNERS[c].tm2_rsq).q_at() for c in kit.CORNERS}
    assert q["ss"] < q["tt"] < q["ff"], q


def test_model_needs_the_corner_sheet(tmp_path):
    """A deck without the corner's tm2_rsq fails loudly instead of taking a silent default."""
    shutil.copy(kit.REPO / "models" / "inductor.lib", tmp_path)
    (tmp_path / "ind.cir").write_text(".include inductor.lib\nV1 a 0 dc 0 ac 1\nX1 a 0 0 inductor\n"
                                      ".control\nac lin 1 20G 20G\n.endc\n.end\n")
    res = subprocess.run(["ngspice", "-b", "ind.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert "tm2_rsq" in res.stdout + res.stderr
