"""Phase noise by the LTV method: the formula against the linear RLC result, the ISF's
linearity and symmetry, the device-noise readout against the coil model's own 4kT Re(Y),
and the FoM rows measured where the spec table says."""
import math

import numpy as np
import pytest

from conftest import record
from orrery import device_noise, isf, kit, ltv, netlist, phase_noise, spec
from orrery.inductor import Inductor2
from orrery.tank import K_B

K = 64
X = 2 * math.pi * np.arange(K) / K


def _rlc_L(R, C, V0, df, T=300.0):
    """Linear analysis of a parallel RLC driven by its own noise: the PM half of the noise
    voltage 4kT/R |Z|^2 near resonance, over the carrier power V0^2/2."""
    return 10 * math.log10(K_B * T / (R * C ** 2 * V0 ** 2 * (2 * math.pi * df) ** 2))


def test_ltv_reproduces_the_linear_rlc():
    R, C, V0, T = 300.0, 130e-15, 0.56, 300.0
    q_max = C * V0
    s = ltv.Source("R", "R", np.cos(X) / q_max, white=lambda f: np.full(K, 4 * K_B * T / R))
    pn = ltv.combine([s], 20e9, harmonics=4, offsets=[1e5, 1e6, 1e7])
    for df, L in zip(pn.offsets, pn.L):
        assert L == pytest.approx(_rlc_L(R, C, V0, df, T), abs=0.01)
    # a q_max twice too large reads 6 dB low: the normalisation is not hidden somewhere else
    s2 = ltv.Source("R", "R", np.cos(X) / (2 * q_max), white=s.white)
    assert ltv.combine([s2], 20e9, 4, [1e6]).L[0] == pytest.approx(_rlc_L(R, C, V0, 1e6, T) - 6.02, abs=0.01)


def test_ltv_weights_each_harmonic_with_the_noise_there():
    """Gamma = cos 2x only sees noise at 2 f0; a DC Gamma only sees noise at the offset and
    turns flicker into 1/f^3."""
    def white(f):
        return np.full(K, 1e-22 if abs(f - 40e9) < 1e6 else 1e-24)
    g = np.cos(2 * X) * 1e13
    pn = ltv.combine([ltv.Source("a", "a", g, white)], 20e9, 4, [1e6])
    expect = 10 * math.log10(2 * 0.25 * 1e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert pn.L[0] == pytest.approx(expect, abs=0.01)
    flick = ltv.Source("b", "b", np.full(K, 1e13), white=lambda f: np.zeros(K),
                       flicker=lambda f: np.full(K, 1e-16 / f))
    pf = ltv.combine([flick], 20e9, 4, [1e5, 1e6])
    assert pf.L[0] - pf.L[1] == pytest.approx(30.0, abs=0.01)  # 1/f^3


def test_periodic_resample_is_exact_for_band_limited_signals():
    x16 = 2 * math.pi * np.arange(16) / 16
    f = lambda x: 0.3 + np.cos(x) - 0.2 * np.sin(3 * x) + 0.05 * np.cos(7 * x)
    assert np.allclose(ltv.periodic_resample(f(x16), K), f(X), atol=1e-12)


def test_isf_is_linear_in_the_kick(flow_result):
    """dphi(2q) = 2 dphi(q) within 5 % of the largest shift, every node (tt, extracted)."""
    lin = flow_result.pn["tt"].isf.linearity
    assert set(lin) == set(isf.NODES)
    assert isf.linearity_failures(lin) == [], lin


@pytest.mark.parametrize("value, fails", [(0.0499, False), (0.0501, True), (float("nan"), True)])
def test_linearity_gate_edges(value, fails):
    assert bool(isf.linearity_failures({"outp": 0.01, "tail": value})) is fails
    assert isf.linearity_failures({})  # no linearity run is no pass


def test_isf_shape_and_sense(flow_result):
    """The pair is symmetric: Gamma_outn(x) = Gamma_outp(x + pi); the tail sees 2 f0
    (period pi); a charge into outp at the rising crossing of outp - outn advances the phase
    (it speeds the rise); the differential ISF's rms is near an LC tank's 1/sqrt(2)."""
    r = flow_result.pn["tt"].isf
    g = r.gamma
    n = len(r.phases)
    peak = np.abs(g["outp"]).max()
    assert np.max(np.abs(np.roll(g["outp"], -n // 2) - g["outn"])) < 0.05 * peak
    assert np.max(np.abs(np.roll(g["tail"], -n // 2) - g["tail"])) < 0.05 * np.abs(g["tail"]).max()
    assert g["outp"][0] > 0.5 * peak and g["outn"][0] < -0.5 * peak
    diff = g["outp"] - g["outn"]
    assert 0.5 < np.sqrt(np.mean(diff ** 2)) < 1.0


def _coil_y(ind: Inductor2, f: float) -> complex:
    """Admittance at LB of benches' inductor model (models/inductor.lib), LA and SUB at AC
    ground: the series branch and LB's own oxide-substrate shunt."""
    w = 2 * math.pi * f
    series = 1 / (ind.r_series(20e9) + 1j * w * ind.inductance())
    shunt = 1 / (1 / (1j * w * ind.c_ox() / 2) + 2 * ind.r_sub())
    return series + shunt


def test_device_noise_readout_matches_the_coil_models_nyquist_noise(flow_result):
    """The .noise readout (densities squared, per device, 1 Ohm CCVS) against 4kT Re(Y) of the
    coil computed here from the model's element values: same within 1 % at f0 and 2 f0."""
    r = flow_result.pn["tt"]
    dut = flow_result.out / "extract" / "lc_core_extracted.spice"
    coil = netlist.subckt_devices(dut)["XL1"]
    v = netlist.spice_value
    ind = Inductor2(v(coil["w"]), v(coil["s"]), v(coil["d"]), int(coil["nr_r"]))
    src = next(s for s in r.noise.sources if s.name == "XL1 coil")
    T = kit.corner("tt").temp + 273.15
    for f in (r.isf.pilot.f0, 2 * r.isf.pilot.f0):
        want = 4 * K_B * T * _coil_y(ind, f).real
        got = src.at(f)
        assert np.allclose(got, want, rtol=0.01), (f, got.mean(), want)


def test_fom_rows_measured_where_the_spec_says(flow_result):
    """core_fom and core_fom_stretch: their corners, their view, 1 MHz, VDD 1.2 V."""
    rows = {r.id: r for r in spec.load().rows}
    for rid in ("core_fom", "core_fom_stretch"):
        row = rows[rid]
        assert row.view == "extracted" and row.measure == "fom_1mhz"
        assert "1 MHz" in row.conditions and f"VDD {kit.VDD:g} V" in row.conditions
        assert set(row.corners) <= set(flow_result.pn)
        for c in row.corners:
            m = flow_result.meas["extracted"][c]
            r = flow_result.pn[c]
            assert r.isf.pilot.f0 / 1e9 == pytest.approx(m["f0_ghz"], rel=2e-3)   # the same oscillator
            assert r.isf.pilot.power * 1e3 == pytest.approx(m["power_mw"], rel=0.01)
            assert m["fom_1mhz"] == pytest.approx(
                ltv.fom(r.pn.at(1e6), r.isf.pilot.f0, r.isf.pilot.power), abs=1e-9)
    record("phase_noise", {c: {k: v for k, v in r.figures().items()} for c, r in flow_result.pn.items()})


@pytest.mark.parametrize("error, scale, fails", [
    (0.99, 10.0, False), (-0.99, 10.0, False), (1.01, 10.0, True), (-1.01, 10.0, True),
    (0.0, 10.49, False), (0.0, 9.51, False), (0.0, 10.51, True), (0.0, 9.49, True),
    (float("nan"), 10.0, True)])
def test_cross_check_gate_edges(error, scale, fails):
    x = {"error_db": error, "scale_db": scale, "L_ltv": -110.0, "L_tran": -110.0 + error}
    assert bool(phase_noise.cross_failures(x)) is fails


def test_ltv_agrees_with_the_noise_transient(pn_cross):
    """The same stationary sources: LTV against the fixed-seed noise transient within 1 dB
    at 1 MHz, and 10x the PSD moves the transient's L by 10 +- 0.5 dB."""
    assert phase_noise.cross_failures(pn_cross) == [], pn_cross
    assert abs(pn_cross["tilt"]) < 0.2  # S_d flat over the band: the 1/f^2 region


@pytest.mark.parametrize("fault", ["q_max_doubled", "pair_dropped"])
def test_planted_ltv_faults_fail_the_cross_check(pn_cross, flow_result, fault):
    """A wrong LTV must fail the cross-check: q_max doubled (-6 dB), or the pair's channel
    noise left out (its two sources, half of S_phi: -3 dB). One source alone is at most a
    quarter of S_phi here (-1.3 dB), below what a 1 dB comparison resolves."""
    core = flow_result.pn["tt"]
    srcs = phase_noise.transient_sources(core.noise, core.isf.pilot.f0)
    if fault == "q_max_doubled":
        L = phase_noise.ltv_stationary(core.isf, srcs, q_max_scale=2.0).L[0]
    else:
        L = phase_noise.ltv_stationary(core.isf, [s for s in srcs if s.name not in
                                                  ("xm1_channel", "xm2_channel")]).L[0]
    x = dict(pn_cross, L_ltv=L, error_db=pn_cross["L_tran"] - L)
    says = phase_noise.cross_failures(x)
    record(f"fault_pn_{fault}", {"check": "LTV vs noise transient", "caught": bool(says), "says": "; ".join(says)})
    assert says


def test_ltv_figures_are_reproducible(flow_result):
    """A second pilot run and a second frozen-bias run give bit-identical inputs, so the
    same figures (the kicked runs are the same decks again: deterministic by construction)."""
    from conftest import CI
    r = flow_result.pn["tt"]
    dut = flow_result.out / "extract" / "lc_core_extracted.spice"
    p = isf.pilot(CI / "pn_rerun" / "pilot", dut, kit.corner("tt"), phase_noise.FROZEN_POINTS)
    assert (p.f0, p.amp, p.power) == (r.isf.pilot.f0, r.isf.pilot.amp, r.isf.pilot.power)
    assert all(np.array_equal(p.period[n], r.isf.pilot.period[n]) for n in isf.NODES)
    dn = device_noise.measure(CI / "pn_rerun" / "noise", dut, "tt", p)
    assert [s.name for s in dn.sources] == [s.name for s in r.noise.sources]
    assert all(np.array_equal(a.S, b.S) for a, b in zip(dn.sources, r.noise.sources))
    pn = ltv.combine(phase_noise.sources(r.isf, dn), p.f0, phase_noise.HARMONICS)
    assert pn.at(1e6) == r.pn.at(1e6)


def test_varactor_noise_matches_the_tank_benchs_varactor(flow_result, tank_tt):
    """The varactor's two Cholesky currents rebuild its differential conductance
    G_d = (G11 + G22 - 2 G12)/4 at the frozen point where v(outp) = v(outn) (phase 0, near
    1.2 V): within 5 % of the conductance tank_parts.spice measures on its own copy (gates
    at 1.2 V, 20 GHz, vtune 1.2 V). Catches a sign or a factor in the Twiss readout."""
    tk, _ = tank_tt
    var = next(v for v in tk["varactor"] if v["vtune_V"] == kit.VDD)
    r = flow_result.pn["tt"]
    a = next(s for s in r.noise.sources if s.name.endswith("varactor (outp)"))
    b = next(s for s in r.noise.sources if s.name.endswith("varactor (outn)"))
    f = 20e9
    kT4 = 4 * K_B * (kit.corner("tt").temp + 273.15)
    ratio = a.weights["outn"](f)
    g_d = (a.at(f)[0] * (1 - ratio[0]) ** 2 + b.at(f)[0]) / (4 * kT4)
    assert abs(r.isf.pilot.period["outp"][0] - r.isf.pilot.period["outn"][0]) < 0.01
    assert g_d == pytest.approx(var["G_S"], rel=0.05)
