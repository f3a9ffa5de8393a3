"""Lumped model of the kit's inductor2 PCell, fitted to our Palace EM bench (orrery/em.py).

The kit has no simulation model behind the layout `inductor` device, so this is ours. The same
model lives in models/inductor.lib (a SPICE subcircuit a designer can run by hand);
tests/test_inductor.py measures that subcircuit in ngspice and holds it to this module, and
holds both to the committed EM table (tests/cases/em_core_coil.csv).

Topology (one section, symmetric):

    LA --Ls--Rdc--+--R1--+-- LB        each end: C_end in series with R_sub to SUB
                  +--L1--+

  Ls + L1  the inductance at low frequency; R1 || L1 moves current out of L1 as f rises, so
           the series R climbs (skin and proximity effect: the EM's R(f) is not sqrt(f))
  Rdc      TopMetal2 sheet (the RC corner's, kit.Corner.tm2_rsq) x the centre-line squares
  C_end    the coil's capacitance to the substrate, R_sub the substrate under it

Geometry enters through the textbook forms the EM calibrates: Ls and L1 scale with the
Mohan current-sheet inductance of the octagon plus the PCell's two leads (`l_geometric`), R1
with the centre-line squares and the sheet as (rsq / RSQ_TM2)^AR1, C_end with the TopMetal2
oxide capacitance (kit Magic rules: 3.233 aF/um^2, 31.175 aF/um), R_sub with 1/area. The six
constants K_LS, K_L1, K_R1, AR1, K_C, K_RSUB are fitted (`fit`) to the EM of the coil the core
draws at each RC corner's TopMetal2 sheet; away from that geometry the model is a scaling law,
not a measurement.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

MU0 = 4e-7 * math.pi
RSQ_TM2 = 0.011  # ohm/sq, typical (tests/test_inductor.py holds it to the kit's typical variant)
T_TM2 = 3.0e-6  # m
CA_TM2 = 3.233e-6  # F/m^2  (3.233 aF/um^2)
CP_TM2 = 31.175e-12  # F/m    (31.175 aF/um)
LEAD = 31e-6  # m, each PCell lead runs from y=-1 um to y=30 um
F_DESIGN = 20e9

# Fitted to tests/cases/em_core_coil.csv by `python -m orrery.em --fit` (make em); the test
# suite refits and holds these to the fit.
K_LS = 0.796834
K_L1 = 0.0663362
K_R1 = 0.0306639
AR1 = 0.432737
K_C = 0.981977
K_RSUB = 7.1396e-08  # ohm m^2
FITTED = ("K_LS", "K_L1", "K_R1", "AR1", "K_C", "K_RSUB")


@dataclass(frozen=True)
class Inductor2:
    w: float  # m, trace width
    s: float  # m, turn spacing
    d: float  # m, inner diameter
    nr_r: int = 1
    rsq: float = RSQ_TM2  # ohm/sq, TopMetal2 sheet of the RC corner
    k: tuple = None  # the fitted constants (K_LS, K_L1, K_R1, AR1, K_C, K_RSUB); None: this module's

    @property
    def consts(self) -> tuple:
        return self.k if self.k is not None else (K_LS, K_L1, K_R1, AR1, K_C, K_RSUB)

    @property
    def d_out(self) -> float:
        return self.d + 2 * self.nr_r * self.w + 2 * (self.nr_r - 1) * self.s

    @property
    def d_avg(self) -> float:
        return 0.5 * (self.d + self.d_out)

    @property
    def length(self) -> float:
        """Centre-line length of the coil plus both leads."""
        return 8 * math.tan(math.pi / 8) * self.d_avg * self.nr_r + 2 * LEAD

    def l_geometric(self) -> float:
        """Mohan et al. (JSSC 1999) current-sheet L of the octagon (c1 1.07, c2 2.29, c4 0.19)
        plus the two parallel leads as a two-wire line (GMD of a rectangle 0.2235 (w + t))."""
        rho = (self.d_out - self.d) / (self.d_out + self.d)
        coil = MU0 * self.nr_r**2 * self.d_avg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho**2)
        gmd = 0.2235 * (self.w + T_TM2)
        lead = MU0 / math.pi * LEAD * math.log((self.w + self.s) / gmd)
        return coil + lead

    def c_geometric(self) -> float:
        return CA_TM2 * self.length * self.w + CP_TM2 * 2 * self.length

    # --- the elements ---------------------------------------------------------------------
    def ls(self) -> float:
        return self.consts[0] * self.l_geometric()

    def l1(self) -> float:
        return self.consts[1] * self.l_geometric()

    def r_dc(self) -> float:
        return self.rsq * self.length / self.w

    def r1(self) -> float:
        k = self.consts
        return k[2] * (self.rsq / RSQ_TM2) ** k[3] * self.length / self.w

    def c_end(self) -> float:
        return self.consts[4] * self.c_geometric() / 2

    def r_sub(self) -> float:
        return self.consts[5] / (self.length * self.w)

    # --- what the elements make -----------------------------------------------------------
    def z_series(self, f: float) -> complex:
        w = 2 * math.pi * f
        y1 = 1 / self.r1() + 1 / (1j * w * self.l1()) if self.l1() > 0 and self.r1() > 0 else None
        return 1j * w * self.ls() + self.r_dc() + (1 / y1 if y1 else 0)

    def z_shunt(self, f: float) -> complex:
        """One end's branch to SUB."""
        return self.r_sub() + 1 / (1j * 2 * math.pi * f * self.c_end())

    def z(self, f: float) -> complex:
        """Seen at LB with LA and SUB at AC ground, as the core uses the coil (LA on vdd):
        the series branch in parallel with LB's own shunt. The EM's Z_dm per side."""
        return 1 / (1 / self.z_series(f) + 1 / self.z_shunt(f))

    def inductance(self, f: float = F_DESIGN) -> float:
        """Effective L of z(f), Im Z / w (what the tank resonates with)."""
        return self.z(f).imag / (2 * math.pi * f)

    def r_series(self, f: float = F_DESIGN) -> float:
        return self.z(f).real

    def q_at(self, f: float = F_DESIGN) -> float:
        """Q of z(f) = Im Z / Re Z (substrate branch included)."""
        z = self.z(f)
        return z.imag / z.real


def fit(geometry: tuple[float, float, float, int], points: dict[float, list[tuple[float, complex]]]) -> tuple:
    """The six constants that bring `Inductor2(*geometry, rsq)` to the EM's Z_dm at each sheet
    rsq: points = {rsq: [(f, Z)]}. Least squares on Z relative to |Z|, its real part weighted
    5x (Re Z is about 1/16 of Im Z and carries Q)."""
    import numpy as np
    from scipy.optimize import least_squares

    w, s, d, n = geometry

    def model(p):   # scaled so that every free parameter is of order 1
        return (p[0], p[1] * 0.1, p[2], p[3], p[4], p[5] * 1e-9)

    def res(p):
        k = model(p)
        out = []
        for rsq, pts in points.items():
            ind = Inductor2(w, s, d, n, rsq, k)
            for f, z in pts:
                e = (ind.z(f) - z) / abs(z)
                out += [5 * e.real, e.imag]
        return np.array(out)

    p0 = [0.9, 0.5, 0.02, 0.5, 1.0, 1.0]
    lo, hi = [0.3, 0.0, 0.0, 0.0, 0.01, 0.0], [2.0, 5.0, 1.0, 1.5, 20.0, 1e3]
    sol = least_squares(res, p0, bounds=(lo, hi), x_scale="jac")
    return model(sol.x)
