"""The hand analysis: its formulas derived again (sympy), its Leeson estimate against an
ngspice .noise of the same tank, its numbers consistent with each other, and every spec row
frozen where the hand analysis says it can be met."""
import math
import shutil

import pytest
import sympy as sp

from conftest import CI, record
from orrery import coupled as cm
from orrery import hand, ngspice, spec


@pytest.fixture(scope="module")
def h(flow_result, tank_tt):
    res = hand.run(CI / "hand", flow_result.out, tk=tank_tt[0])
    record("hand", {"summary": hand.summary(res)})
    return res


def test_fom_min_follows_from_the_phase_noise_of_eq_3_2():
    """FoM = L (df/f0)^2 P / 1 mW with eq. 3.2's L = 4kT/(eta_I eta_V P) (f0/(2Q df))^2 is
    kT/(eta_I eta_V Q^2): eq. 3.3 as printed (4kT) is exactly 6.02 dB above it."""
    kT, ei, ev, P, f0, Q, df = sp.symbols("kT eta_I eta_V P f0 Q df", positive=True)
    L = 4 * kT / (ei * ev * P) * (f0 / (2 * Q * df)) ** 2
    assert sp.simplify(L * (df / f0) ** 2 * P - kT / (ei * ev * Q**2)) == 0
    assert hand.fom_min_db(0.6, 0.9, 10, 2, 300) + 10 * math.log10(4) == pytest.approx(
        10 * math.log10(4 * hand.K_B * 300 * 2 / (0.6 * 0.9 * 100) / 1e-3))


def test_leeson_and_fom_min_are_one_estimate(h):
    """The Leeson path (with the core's own power) and the FoM_min formula are the same
    algebra when eta_I is defined from R_d: they must agree to rounding."""
    assert h["fom_leeson_core_db"] == pytest.approx(h["fom_min_db"], abs=1e-9)
    # and the power with I_ref included can only make the FoM worse, by exactly its share
    assert h["fom_leeson_db"] - h["fom_leeson_core_db"] == pytest.approx(
        10 * math.log10(h["P_W"] / (h["P_W"] - 1.2 * h["I_ref_A"])), abs=1e-9)


@pytest.fixture(scope="module")
def tank_noise_db(h, tmp_path_factory):
    """The Leeson estimate's independent simulation: a parallel RLC with the analysis's R_d,
    L_d and C (resonant at its f0) whose loss a noiseless -R_d cancels, as the pair does in
    steady state (the pair's own noise is the F factor); .noise at f0 + 1 MHz gives the
    tank's noise voltage, and L = F v_n^2 / A_d^2 (half of it is phase noise, the carrier's
    power is A_d^2/2)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    run = tmp_path_factory.mktemp("tank_noise")
    C = 1 / ((2 * math.pi * h["f0_Hz"]) ** 2 * h["L_d_H"])
    f = h["f0_Hz"] + hand.OFFSET
    (run / "tank_noise.cir").write_text(f"""* tank noise: the hand analysis's differential tank as a parallel RLC
R1 a 0 {h['R_d_ohm']:.9e}
L1 a 0 {h['L_d_H']:.9e}
C1 a 0 {C:.9e}
Rneg a 0 {-h['R_d_ohm']:.9e} noisy=0
Iin 0 a dc 0 ac 1
.temp {h['T_K'] - 273.15:.6g}
.control
set num_threads = 1
noise v(a) Iin lin 1 {f:.9e} {f:.9e}
setplot noise1
let vn2 = onoise_spectrum^2
echo RESULT vn2=$&vn2
.endc
.end
""")
    (row,) = ngspice.execute(run / "tank_noise.cir", expect=1, needs_kit=False)
    return 10 * math.log10(h["F"] * row["vn2"] / h["A_d_V"] ** 2)


def test_leeson_against_ngspice_noise_of_the_tank(h, tank_noise_db):
    assert tank_noise_db == pytest.approx(h["L1_db"], abs=0.1)


PLANTED = {  # Leeson with a retyping error each; the .noise cross-check must catch them
    "no_excess_noise": lambda h: hand.leeson_db(h["R_d_ohm"], h["A_d_V"], h["f0_Hz"], h["Q"], 1.0, h["T_K"]),
    "Q_for_2Q": lambda h: hand.leeson_db(h["R_d_ohm"], h["A_d_V"], h["f0_Hz"], h["Q"] / 2, h["F"], h["T_K"]),
    "single_ended_R": lambda h: hand.leeson_db(h["RT_ohm"], h["A_d_V"], h["f0_Hz"], h["Q"], h["F"], h["T_K"]),
}


@pytest.mark.parametrize("fault", PLANTED)
def test_planted_leeson_faults_are_caught(h, tank_noise_db, fault):
    off = PLANTED[fault](h) - tank_noise_db
    record(f"fault_leeson_{fault}", {"check": "Leeson vs .noise", "caught": abs(off) > 0.1,
                                      "says": f"{off:+.2f} dB from the .noise figure"})
    assert abs(off) > 0.1


def test_tank_figures_hold_together(h):
    assert h["Q"] == pytest.approx(h["Q_parts"], rel=0.02)  # two extractions (test_tank.py too)
    assert 0.5 < h["eta_i"] < 0.8  # hard switching gives 2/pi = 0.64
    # each drain swings about VDD (the coils' level) and must stay above ground: A_d < 2 VDD
    assert h["eta_v"] < 2.0 and h["RT_ohm"] == pytest.approx(h["R_d_ohm"] / 2)
    lo, hi = h["core"]["band_sch_ghz"]
    est_lo, est_hi = (f / 1e9 for f in h["band_est_Hz"])  # against the measured schematic band
    assert est_lo == pytest.approx(lo, rel=0.03) and est_hi == pytest.approx(hi, rel=0.03)


def test_coupling_design_point(h):
    """r keeps 1.3x lock range at the ring's worst 2.5 % (a dual core, K = Q x 0.025); the
    trim residual is where the penalty reaches 0.8 dB; the switch W follows from Ron W."""
    K, r = h["K_spread"], h["r"]
    assert K == pytest.approx(h["Q"] * 0.025)
    assert K * r * hand.LOCK_MARGIN == pytest.approx(1.0)
    ring = h["worst"]["ring"]
    assert math.sin(math.radians(ring["theta_deg"])) == pytest.approx(K * r, rel=0.03)
    assert math.isnan(h["worst"]["chain"]["theta_deg"])  # the chain cannot lock at this r
    pen_row = hand.row_limit("mc_trim_penalty")
    assert cm.penalty_db(h["residual_for_penalty"] * h["Q"], r) == pytest.approx(pen_row, abs=1e-6)
    assert cm.penalty_db(K, h["r_for_gain"]) == pytest.approx(
        10 * math.log10(4) - hand.row_limit("quad_pn_gain"), abs=1e-6)
    assert h["gain_untrimmed_db"] == pytest.approx(10 * math.log10(4) - h["penalty_db"])
    assert abs(h["penalty_isf_db"] - h["penalty_db"]) < 0.1
    for c, s in h["switch"].items():
        assert s["ac_over_dc"] == pytest.approx(1.0, abs=0.01), c  # two extractions of Ron
        assert s["w_um_for_r"] * h["RC_ohm"] == pytest.approx(s["ron_w_kohm_um"] * 1e3)
        assert 3 < s["ron_w_kohm_um"] / s["ron_w_bulk_vdd_kohm_um"] < 5, c  # body effect, right sense
    assert h["switch"]["ss"]["ron_w_kohm_um"] > h["switch"]["tt"]["ron_w_kohm_um"] > h["switch"]["ff"]["ron_w_kohm_um"]


def test_every_row_is_frozen_and_reachable_by_hand(h):
    """Every row frozen, with the specified figure; a row kept at the specified figure must be
    reachable by the hand estimate (a binding row with margin), else it needed a revision."""
    s = spec.load()
    rows = {r.id: r for r in s.rows}
    assert all(r.frozen and r.analysis for r in s.rows)
    assert h["fom_leeson_db"] <= rows["core_fom"].limit - 3  # 3 dB left for what hand omits
    assert h["power_nominal_W"] * 1e3 <= rows["core_power"].limit
    assert h["range_est_pct"] >= rows["tuning_range"].limit
    assert h["K_spread"] * h["r"] < 1  # ring_lock: the chosen r locks the worst pattern
    assert h["gain_ideal_db"] - cm.penalty_db(0.005 * h["Q"], h["r"]) >= rows["quad_pn_gain"].limit
    assert h["residual_for_penalty"] > 0.005  # mc_trim_penalty: a 0.5 % trim residual is enough


def test_analysis_runs_the_spec_tables_conditions():
    """The spread the hand analysis designs for is the ring_lock row's; the offset is the
    phase-noise rows' 1 MHz."""
    rows = {r.id: r for r in spec.load().rows}
    assert f"{hand.SPREAD * 100:g} %" in rows["ring_lock"].conditions
    for rid in ("core_fom", "quad_pn_gain"):
        assert f"{hand.OFFSET / 1e6:g} MHz" in rows[rid].conditions
