"""models/inductor.lib (SPICE) and orrery/inductor.py (Python) are the same model:
drive the subcircuit in ngspice at 20 GHz and hold its impedance to the Python figures."""
import math
import shutil
import subprocess

import pytest

from orrery import kit
from orrery.inductor import Inductor2

GEOMS = [(10e-6, 2.1e-6, 100e-6, 1), (6e-6, 2.1e-6, 60e-6, 1), (8e-6, 3e-6, 150e-6, 2)]


def z_python(ind: Inductor2, f: float) -> complex:
    w = 2 * math.pi * f
    series = ind.r_series() + 1j * w * ind.inductance()
    shunt = 2 * ind.r_sub() + 1 / (1j * w * ind.c_ox() / 2)
    return 1 / (1 / series + 1 / shunt)


@pytest.mark.parametrize("w, s, d, n", GEOMS)
def test_spice_model_matches_python(tmp_path, w, s, d, n):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    shutil.copy(kit.REPO / "models" / "inductor.lib", tmp_path)
    (tmp_path / "ind.cir").write_text(f"""* inductor model check
.include inductor.lib
V1 a 0 dc 0 ac 1
X1 a 0 0 inductor w={w} s={s} d={d} nr_r={n}
.control
ac lin 1 20G 20G
let z = -1/i(V1)
let zr = real(z)
let zi = imag(z)
echo RESULT zr=$&zr zi=$&zi
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", "ind.cir"], cwd=tmp_path, capture_output=True, text=True).stdout
    line = next(l for l in out.splitlines() if l.startswith("RESULT"))
    vals = dict(kv.split("=") for kv in line.split()[1:])
    z_spice = complex(float(vals["zr"]), float(vals["zi"]))
    z_py = z_python(Inductor2(w, s, d, n), 20e9)
    assert abs(z_spice - z_py) / abs(z_py) < 1e-3, (z_spice, z_py)


def test_core_coil_figures():
    """The core coil's L and Q stay where the design and its report say they are."""
    ind = Inductor2(10e-6, 2.1e-6, 100e-6, 1)
    assert 200e-12 < ind.inductance() < 320e-12
    assert 10 < ind.q_at(20e9) < 25
