"""Lumped model of the kit's inductor2 PCell, from its drawn geometry.

The kit has no simulation model behind the layout `inductor` device, so this is ours.
The same formulas live in models/inductor.lib (a SPICE subcircuit a designer can run by
hand); tests/test_inductor.py measures that subcircuit in ngspice and holds it to these.

Model (pi, one section):  LA --[L]--[Rs]-- LB, and at each end Cox/2 in series with 2*Rsub
to SUB.
  L    Mohan et al. (JSSC 1999) current-sheet formula for an octagonal coil, plus the
       PCell's two parallel 31 um leads as a two-wire line (GMD of a rectangle 0.2235(w+t)).
  Rs   TopMetal2 sheet `rsq` (11 mOhm/sq typical; each corner's from its RC variant of the
       kit's Magic extraction tech, kit.Corner.tm2_rsq), 3.0 um thick (kit ITF
       sg13g2_typ.itf), skin effect by the
       Yue-Wong thickness correction, evaluated at F_DESIGN: the oscillator lives within
       +-15 % of 20 GHz, over which Rs moves by less than +-8 %.
  Cox  TopMetal2 to substrate, 3.233 aF/um^2 area and 31.175 aF/um fringe (kit Magic
       extraction rules, ihp-sg13g2-extract.tech, metal7).
  Rsub Yue-Wong substrate conductance G_SUB = 1e5 S/m^2 (1e-7 S/um^2): an assumed
       ~50 Ohm.cm substrate over ~20 um effective depth. Not measured; stated.
Q at 20 GHz is what these give (see `q_at`); with the chosen core coil it is printed in the
core report.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

MU0 = 4e-7 * math.pi
RSQ_TM2 = 0.011  # ohm/sq, typical (tests/test_inductor.py holds it to the kit's typical variant)
T_TM2 = 3.0e-6  # m
CA_TM2 = 3.233e-6  # F/m^2  (3.233 aF/um^2)
CP_TM2 = 31.175e-12  # F/m    (31.175 aF/um)
G_SUB = 1e5  # S/m^2
LEAD = 31e-6  # m, each PCell lead runs from y=-1 um to y=30 um
F_DESIGN = 20e9


@dataclass(frozen=True)
class Inductor2:
    w: float  # m, trace width
    s: float  # m, turn spacing
    d: float  # m, inner diameter
    nr_r: int = 1
    rsq: float = RSQ_TM2  # ohm/sq, TopMetal2 sheet of the RC corner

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

    def inductance(self) -> float:
        rho = (self.d_out - self.d) / (self.d_out + self.d)
        coil = MU0 * self.nr_r**2 * self.d_avg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho**2)
        gmd = 0.2235 * (self.w + T_TM2)
        lead = MU0 / math.pi * LEAD * math.log((self.w + self.s) / gmd)
        return coil + lead

    def r_dc(self) -> float:
        return self.rsq * self.length / self.w

    def r_series(self, f: float = F_DESIGN) -> float:
        delta = math.sqrt(self.rsq * T_TM2 / (math.pi * f * MU0))
        return self.r_dc() * T_TM2 / (delta * (1 - math.exp(-T_TM2 / delta)))

    def c_ox(self) -> float:
        return CA_TM2 * self.length * self.w + CP_TM2 * 2 * self.length

    def r_sub(self) -> float:
        return 1.0 / (G_SUB * self.length * self.w)

    def q_at(self, f: float = F_DESIGN) -> float:
        """Q of the series branch alone, wL/Rs (the substrate shunt is left to simulation)."""
        return 2 * math.pi * f * self.inductance() / self.r_series(f)
