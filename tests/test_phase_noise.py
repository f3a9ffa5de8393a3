"""Phase noise by the LTV method: the formula against the linear RLC result, the ISF's
linearity and symmetry, the device-noise readout against the coil model's own 4kT Re(Y),
the FoM rows measured where the spec table says, and an RC view's wire resistors (their
reading at the held nodes against the same core unsplit, a current divider and a noise
transient that plays each resistor's own noise)."""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import CI, record
from orrery import device_noise, isf, kit, ltv, netlist, noise_tran, phase_noise, spec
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


def _tt(flow_result, view=None):
    """(netlist, CorePn) of CI's flow at tt: the RC view ('extracted') where it oscillates, else
    the C view ('extracted_c'); `view` names one."""
    from orrery import flow
    views = (view,) if view else ("extracted", "extracted_c")
    for v in views:
        pn = flow_result.pn if v == "extracted" else flow_result.pn_c
        if "tt" in pn:
            return flow.extracted(flow_result.out, "tt", v), pn["tt"]
    raise AssertionError(f"no phase noise at tt in {views}: no extracted view oscillates")


def test_isf_is_linear_in_the_kick(flow_result):
    """dphi(2q) = 2 dphi(q) within 5 % of the largest shift, every node (tt, extracted)."""
    lin = _tt(flow_result)[1].isf.linearity
    assert set(lin) == set(isf.NODES)
    assert isf.linearity_failures(lin) == [], lin


@pytest.mark.parametrize("value, fails", [(0.0499, False), (0.0501, True), (float("nan"), True)])
def test_linearity_gate_edges(value, fails):
    assert bool(isf.linearity_failures({"outp": 0.01, "tail": value})) is fails
    assert isf.linearity_failures({})  # no linearity run is no pass


def test_isf_shape_and_sense(flow_result):
    """The pair is symmetric: Gamma_outn(x) = Gamma_outp(x + pi); the tail sees 2 f0
    (period pi); a charge into outp at the rising crossing of outp - outn advances the phase
    (it speeds the rise); the differential ISF's rms is near an LC tank's 1/sqrt(2).
    On the C view, whose nets are single nodes, so the circuit's symmetry holds: in the RC view
    the tail is a resistive network whose named node sits off the pair's axis (the tail ISF's
    half-period mismatch was 13 % of its peak there at tt)."""
    r = _tt(flow_result, "extracted_c")[1].isf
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
    ground: the series branch (Ls, Rdc, R1 || L1) and LB's own oxide-substrate shunt."""
    return 1 / ind.z_series(f) + 1 / ind.z_shunt(f)


def test_device_noise_readout_matches_the_coil_models_nyquist_noise(flow_result):
    """The .noise readout (densities squared, per device, 1 Ohm CCVS) against 4kT Re(Y) of the
    coil computed here from the model's element values: same within 1 % at f0 and 2 f0. In an
    RC view the coil's tank end is a sub-node R_w of wire from the held outp: 4kT Re(Y) / |1 + R_w Y|^2."""
    dut, r = _tt(flow_result)
    coil = netlist.subckt_devices(dut)["XL1"]
    v = netlist.spice_value
    ind = Inductor2(v(coil["w"]), v(coil["s"]), v(coil["d"]), int(coil["nr_r"]))
    lb = coil["nets"][1]
    r_w = device_noise.wire_resistance(dut, "outp", [lb])[0, 0] if lb != "outp" else 0.0
    src = next(s for s in r.noise.sources if s.name == "XL1 coil")
    T = kit.corner("tt").temp + 273.15
    for f in (r.isf.pilot.f0, 2 * r.isf.pilot.f0):
        Y = _coil_y(ind, f)
        want = 4 * K_B * T * Y.real / abs(1 + r_w * Y) ** 2
        got = src.at(f)
        assert np.allclose(got, want, rtol=0.01), (f, got.mean(), want)


def test_fom_rows_measured_where_the_spec_says(flow_result):
    """core_fom and core_fom_stretch: their corners, their view, 1 MHz, VDD 1.2 V."""
    rows = {r.id: r for r in spec.load().rows}
    for rid in ("core_fom", "core_fom_stretch"):
        row = rows[rid]
        assert row.view == "extracted" and row.measure == "fom_1mhz"
        assert "1 MHz" in row.conditions and f"VDD {kit.VDD:g} V" in row.conditions
        # every corner where the extracted view oscillates has its phase noise; a dead one has
        # none, and the row says so at that corner
        live = [c for c in row.corners if "dead" not in flow_result.meas["extracted"][c]]
        assert set(live) == set(row.corners) & set(flow_result.pn)
        v = spec.judge(row, flow_result.meas)
        for c in set(row.corners) - set(live):
            assert v.status != "met" and any(c in w and "does not oscillate" in w for w in v.why), v.why
        for c in live:
            m = flow_result.meas["extracted"][c]
            r = flow_result.pn[c]
            assert r.isf.pilot.f0 / 1e9 == pytest.approx(m["f0_ghz"], rel=2e-3)   # the same oscillator
            assert r.isf.pilot.power * 1e3 == pytest.approx(m["power_mw"], rel=0.01)
            assert m["fom_1mhz"] == pytest.approx(
                ltv.fom(r.pn.at(1e6), r.isf.pilot.f0, r.isf.pilot.power), abs=1e-9)
    record("phase_noise", {c: {k: v for k, v in r.figures().items()} for c, r in flow_result.pn.items()})


@pytest.mark.parametrize("error, scale, wires, fails", [
    (0.99, 10.0, None, False), (-0.99, 10.0, None, False), (1.01, 10.0, None, True), (-1.01, 10.0, None, True),
    (0.0, 10.49, None, False), (0.0, 9.51, None, False), (0.0, 10.51, None, True), (0.0, 9.49, None, True),
    (float("nan"), 10.0, None, True),
    (0.0, 10.0, 0.99, False), (0.0, 10.0, -0.99, False), (0.0, 10.0, 1.01, True), (0.0, 10.0, -1.01, True),
    (0.0, 10.0, float("nan"), True), (0.99, None, None, False), (1.01, None, None, True),
    (0.0, "missing", None, True)])
def test_cross_check_gate_edges(error, scale, wires, fails):
    """scale None: a cross-check without the 10x run (CI's) is judged on the rest; "missing":
    a run that should hold the 10x result and does not fails."""
    x = {"error_db": error, "L_ltv": -110.0, "L_tran": -110.0 + error}
    if scale is None:
        x["scales"] = [1.0]
    elif scale != "missing":
        x["scale_db"] = scale
    if wires is not None:
        x |= {"wires_error_db": wires, "L_ltv_wires": -110.0, "L_tran_wires": -110.0 + wires}
    assert bool(phase_noise.cross_failures(x)) is fails


@pytest.mark.parametrize("scales", [(), (10.0,), (1.0, 2.0), (1.0, 10.0, 100.0)])
def test_cross_check_refuses_other_scales(scales):
    with pytest.raises(ValueError, match=r"scales=.*expected \(1\.0, 10\.0\) or \(1\.0,\)"):
        phase_noise.cross_check(Path("unused"), Path("unused.spice"), None, scales=scales)


@pytest.fixture(scope="module")
def transients(flow_result):
    """The module's two fixed-seed noise transients side by side (CI has 2 cores; each is one
    single-threaded ngspice run of noise_tran.CYCLES cycles, about 400 s): the cross-check of the C-only
    view's LTV result at tt, and the large split's wire resistors alone (the wire model's
    check). The 10x run (numerical noise does not set the result) and the RC view's own
    cross-check, its wires among its sources, run in `make pn` (three RC transients, 2.2x a C
    view's CPU each) and are in its report: CI's hour does not hold them."""
    dut, core = _tt(flow_result, "extracted_c")
    large = split(dut, WIRE_RUNS / "large.spice", R_LARGE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        cross = pool.submit(phase_noise.cross_check, CI / "pn_tran", dut, core, scales=(1.0,))
        wires = pool.submit(noise_tran.simulate, WIRE_RUNS / "tran_wires", large, "tt",
                            phase_noise.wire_transient_sources(large, "tt"), noise_tran.CYCLES,
                            phase_noise.TRAN_SEED, phase_noise.WIRE_SCALE)
        x = cross.result()
        record("pn_cross", x)
        return x, wires.result()


@pytest.fixture(scope="module")
def pn_cross(transients):
    """The noise-transient cross-check of the C-only view's LTV phase noise at tt."""
    return transients[0]


def test_ltv_agrees_with_the_noise_transient(pn_cross):
    """The same stationary sources: LTV against the fixed-seed noise transient within 1 dB
    at 1 MHz (the 10x run is make pn's)."""
    assert pn_cross["scales"] == [1.0] and "scale_db" not in pn_cross and pn_cross["cycles"] == noise_tran.CYCLES
    assert phase_noise.cross_failures(pn_cross) == [], pn_cross
    assert abs(pn_cross["tilt"]) < 0.2  # S_d flat over the band: the 1/f^2 region


@pytest.mark.parametrize("fault", ["q_max_doubled", "pair_dropped"])
def test_planted_ltv_faults_fail_the_cross_check(pn_cross, flow_result, fault):
    """A wrong LTV must fail the cross-check: q_max doubled (-6 dB), or the pair's channel
    noise left out (its two sources, half of S_phi: -3 dB). One source alone is at most a
    quarter of S_phi here (-1.3 dB), below what a 1 dB comparison resolves."""
    core = _tt(flow_result, "extracted_c")[1]  # the view the cross-check ran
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


@pytest.fixture(scope="module")
def reruns(flow_result):
    """The second pilot and frozen-bias runs of the core (test_ltv_figures_are_reproducible)
    and the small and large splits' LTV runs (split_pn) side by side: each is a chain that
    begins and ends with a single ngspice run. {name: future}; each user reads its own."""
    dut = _tt(flow_result)[0]
    dut_c = _tt(flow_result, "extracted_c")[0]

    def again():
        p = isf.pilot(CI / "pn_rerun" / "pilot", dut, kit.corner("tt"), phase_noise.FROZEN_POINTS)
        return p, device_noise.measure(CI / "pn_rerun" / "noise", dut, "tt", p)

    def measured(name, rs):
        d = split(dut_c, WIRE_RUNS / f"{name}.spice", rs)
        return d, phase_noise.measure_core(WIRE_RUNS / name, d, "tt")

    with ThreadPoolExecutor(max_workers=3) as pool:
        return {"again": pool.submit(again), "small": pool.submit(measured, "small", (R_SMALL,) * len(CUTS)),
                "large": pool.submit(measured, "large", R_LARGE)}


def test_ltv_figures_are_reproducible(flow_result, reruns):
    """A second pilot run and a second frozen-bias run give bit-identical inputs, so the
    same figures (the kicked runs are the same decks again: deterministic by construction)."""
    dut, r = _tt(flow_result)
    p, dn = reruns["again"].result()
    assert (p.f0, p.amp, p.power) == (r.isf.pilot.f0, r.isf.pilot.amp, r.isf.pilot.power)
    assert all(np.array_equal(p.period[n], r.isf.pilot.period[n]) for n in isf.NODES)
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
    r = _tt(flow_result)[1]
    a = next(s for s in r.noise.sources if s.name.endswith("varactor (outp)"))
    b = next(s for s in r.noise.sources if s.name.endswith("varactor (outn)"))
    f = 20e9
    kT4 = 4 * K_B * (kit.corner("tt").temp + 273.15)
    ratio = a.weights["outn"](f)
    g_d = (a.at(f)[0] * (1 - ratio[0]) ** 2 + b.at(f)[0]) / (4 * kT4)
    assert abs(r.isf.pilot.period["outp"][0] - r.isf.pilot.period["outn"][0]) < 0.01
    assert g_d == pytest.approx(var["G_S"], rel=0.05)


# --- an RC view: devices on sub-nodes, wire resistors --------------------------------------
def test_ltv_takes_a_complex_weights_sideband():
    """A weight with a phase: the band above n f0 converts through a_{-n} of Gamma H, the band
    below through its conjugate. H = e^{-jx} at n = 1 converts both (|a_{-1}| = 1); H = e^{+jx}
    puts a_{+1} only, which the 2 f0 term of a real Gamma = cos x would pick up instead; a
    constant phase changes nothing."""
    def one(g):
        return ltv.combine([ltv.Source("s", "s", lambda f: g, white=lambda f: np.ones(K))], 1e9, 1, [1e6]).by_source["s"]
    ref = one(np.cos(X))
    assert one(np.cos(X) * np.exp(0.7j)) == pytest.approx(ref, rel=1e-12)
    assert one(np.exp(-1j * X) + 0j) == pytest.approx(4 * ref, rel=1e-12)   # |a_-1| = 1 against cos' 1/2
    assert one(np.exp(1j * X)) == pytest.approx(0.0, abs=1e-12 * ref)


def test_sub_nodes_belong_to_their_net():
    assert [device_noise.net_of(n) for n in ("outp.t3", "outp.n12", "outp.xtrm1_lb", "vss.t19", "tail", "s1_sp_i")] \
        == ["outp", "outp", "outp", "vss", "tail", "s1_sp_i"]
    assert device_noise.net_of("outp.x3") == "outp.x3"   # no sub-node name: kept, and then no treatment fits


def test_plain_resistors_noise_vectors_are_read():
    """ngspice 45 names a plain R's vectors onoise_r.xdut.rw3 (total), ..._thermal, ..._1overf (no
    model part after the instance, unlike a subcircuit device's): the total, once per resistor."""
    cols = {"onoise_r.xdut.rw3": np.array([3.0]), "onoise_r.xdut.rw3_thermal": np.array([3.0]),
            "onoise_r.xdut.rw3_1overf": np.array([0.0]), "onoise_r.xdut.rw31": np.array([1.0]),
            "onoise_n.xdut.xm1.nsg13_lv_nmos": np.array([2.0]),
            "onoise_n.xdut.xm1.nsg13_lv_nmos_idid": np.array([2.0]), "onoise_spectrum": np.array([9.0])}
    assert device_noise.device_psd(cols) == {"RW3": 9.0, "RW31": 1.0, "XM1": 4.0}


RC_VIEW = """.subckt lc_core vdd vss vtune iref outp outn
XM1 tail.t1 outn.t6 outp.t0 vss.t1 sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XM3 tail.t7 iref.t2 vss.t19 vss.t22 sg13_lv_nmos w=36u l=0.5u ng=12 m=1
XL1 vdd.xtrm1_la outp.xtrm1_lb vss inductor w=10u s=2.1u d=100u nr_r=1
XC1 outp.t4 outn.t0 cap_cmim l=2.6u w=2.6u
XC3 outp.xtrm0_g1 vtune.xtrm0_w outn.xtrm0_g2 vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
Rw0 tail.t1 tail 0.3
Rw1 vss.t19 vss 0.02
Rw2 outp.t0 outp 1.5
Rw3 outn.t6 outn 0.2
Cw0 iref outp.n16 0.0001f
.ends lc_core
"""


def test_an_rc_views_devices_are_read_as_their_nets(tmp_path):
    """Devices on sub-nodes are read at their nets' held nodes; an nmos whose extracted drain is
    its lower end (XM1 here, drain on tail) is read the way the C view reads it; Rw<k> are wire
    resistors of their net; the wiring capacitors stay noiseless; a resistor joining two nets is
    no wiring and has no treatment."""
    dut = tmp_path / "rc.spice"
    dut.write_text(RC_VIEW)
    dc = {"outp": 1.2, "outn": 1.2, "tail": 0.42, "iref": 0.79, "vss": 0.0}
    t = device_noise.treatments(dut, dc)
    assert t["XM1"].reads == (("XM1 channel", "outp", {"outp": 1, "tail": -1}),
                              ("XM1 gate", "outn", {"outn": 1, "tail": -1}))
    assert t["XM3"].reads == (("XM3 channel", "tail", {"tail": 1}), ("XM3 gate", "iref", {"iref": 1}))
    assert t["XL1"].reads == (("XL1 coil", "outp", {"outp": 1}),)
    assert t["XC1"].reads == (("XC1 cmim", "outp", {"outp": 1, "outn": -1}),)
    assert t["XC3"].kind == "twiss" and t["CW0"].kind == "noiseless"
    assert {k: v.reads for k, v in t.items() if v.kind == "wire"} == {
        "RW0": ("tail",), "RW1": ("vss",), "RW2": ("outp",), "RW3": ("outn",)}
    # without the bias, the extracted orientation stands (the channel is the same current)
    assert device_noise.treatments(dut)["XM1"].reads[0] == ("XM1 channel", "tail", {"tail": 1, "outp": -1})
    # the pins: device terminals on sub-nodes of nets with wires (iref and vtune have none here),
    # then one pin per such sub-node that wiring capacitors to other nets hang on
    assert device_noise.pins(dut) == [("XM1", 0, "tail.t1"), ("XM1", 1, "outn.t6"), ("XM1", 2, "outp.t0"),
                                      ("XM1", 3, "vss.t1"), ("XM3", 0, "tail.t7"), ("XM3", 2, "vss.t19"),
                                      ("XM3", 3, "vss.t22"), ("XL1", 1, "outp.xtrm1_lb"), ("XC1", 0, "outp.t4"),
                                      ("XC1", 1, "outn.t0"), ("XC3", 0, "outp.xtrm0_g1"), ("XC3", 2, "outn.xtrm0_g2"),
                                      (device_noise.CAPS, -1, "outp.n16")]
    text = device_noise.pin_netlist(RC_VIEW, device_noise.pins(dut)[:2], "here")
    assert "XM1 tail.t1_p0 outn.t6_p1 outp.t0 vss.t1 sg13_lv_nmos" in text
    assert "Vpin_p1 outn.t6_p1 outn.t6 dc 0 ac 0\n.ends" in text
    text = device_noise.pin_netlist(RC_VIEW, device_noise.pins(dut)[-1:], "here")
    assert "Cw0 iref outp.n16_p0 0.0001f" in text and "Vpin_p0 outp.n16_p0 outp.n16 dc 0 ac 0\n.ends" in text
    assert isf.missing_nodes(dut) == []
    dut.write_text(RC_VIEW.replace("Cw0 iref", "Cw0 iref.n0"))
    assert isf.missing_nodes(dut) == ["iref"]              # no bare iref: nothing to kick or hold
    dut.write_text(RC_VIEW.replace("Rw0 tail.t1 tail", "Rw0 tail.t1 tail.n2"))
    assert isf.missing_nodes(dut) == ["tail"]
    dut.write_text(RC_VIEW.replace(".ends", "Rx outp.t0 outn 5\n.ends"))
    with pytest.raises(device_noise.NoiseError, match="RX .5.: no noise treatment"):
        device_noise.treatments(dut)


def test_wire_resistance_between_pins(tmp_path):
    """Two pins down one wire, outp - 2 ohm - outp.t1 - 3 ohm - outp.t2: R = [[2, 2], [2, 5]]
    (ohm), and L D L^T of it: Rw1's noise on both pins alike, Rw2's on the far one. A pin no wire
    of its net reaches, and wiring that does not reach the net's own node, are errors."""
    dut = tmp_path / "w.spice"
    text = ".subckt x outp\nRw1 outp outp.t1 2\nRw2 outp.t1 outp.t2 3\n.ends\n"
    dut.write_text(text)
    R = device_noise.wire_resistance(dut, "outp", ["outp.t1", "outp.t2"])
    assert np.allclose(R, [[2, 2], [2, 5]], rtol=1e-9)
    L, D = device_noise._ldl(R)
    assert np.allclose(D, [2, 3]) and np.allclose(L, [[1, 0], [1, 1]])
    with pytest.raises(device_noise.NoiseError, match="no wire of outp joins"):
        device_noise.wire_resistance(dut, "outp", ["outp.t1", "outp.t9"])
    dut.write_text(text.replace(".ends", "Rw3 outp.n7 outp.n8 1\n.ends"))
    with pytest.raises(device_noise.NoiseError, match="reaches no wire to outp"):
        device_noise.wire_resistance(dut, "outp", ["outp.t1"])


@pytest.mark.parametrize("off, fails", [(0.049, False), (-0.049, False), (0.051, True), (-0.051, True)])
def test_pin_model_gate_edges(tmp_path, off, fails):
    """The pin model's quasi-static PSD at a held node against the group's .noise read: PIN_TOL
    each way. One wire (2 ohm) to one cmim plate; its Y is made up, the model 1 + off of the read."""
    dut = tmp_path / "p.spice"
    dut.write_text(".subckt x outp outn\nXC1 outp.t1 outn cap_cmim w=2u l=2u\nRw1 outp outp.t1 2\n.ends\n")
    pins = device_noise.pins(dut)
    assert pins == [("XC1", 0, "outp.t1")]
    npts, f0, T = 8, 20e9, 27.0
    fm = len(device_noise.pin_freqs(f0))
    y = (1e-3 + 2e-3j) * np.ones((fm, npts))
    Y = {(0, n): (y if n == "outn" else np.zeros_like(y)) for n in isf.NODES}
    dY = {k: np.zeros_like(v) for k, v in Y.items()}
    S = 4 * K_B * (T + 273.15) * 2 * abs(y[0, 0]) ** 2 / (1 + off)   # the model reads 1 + off of it
    psd = {(k, n): {"RW1": np.full(len(device_noise._freqs()), S if n == "outn" else 0.0)}
           for k in range(npts) for n in isf.NODES}
    if fails:
        with pytest.raises(device_noise.NoiseError, match="as its pins see it"):
            device_noise.wire_sources(dut, pins, Y, dY, psd, npts, f0, T, "here")
    else:
        src, worst = device_noise.wire_sources(dut, pins, Y, dY, psd, npts, f0, T, "here")
        assert [s.name for s in src] == ["Rw outp (outp.t1)"]
        assert worst["outp"] == pytest.approx(abs(off), rel=1e-6)


def test_a_wire_weight_is_read_only_where_it_was_measured():
    w = device_noise._harmonic_weight(20e9, np.arange(device_noise.PIN_HARMONICS + 1)[:, None] * np.ones((1, 4)))
    assert w(1e4)[0] == 0 and w(1e8)[0] == 0 and w(40e9)[0] == 2
    for f in (15e9, 41e9, (device_noise.PIN_HARMONICS + 1) * 20e9):
        with pytest.raises(device_noise.NoiseError, match="measured at the baseband and at m f0 only"):
            w(f)


def test_wire_source_nodes():
    w = phase_noise.WireSource("w_rw3", "outp.n3", "outp.t1", 1e-20)
    assert "in_w_rw3 outp.n3 outp.t1" in noise_tran.sources_include([w])
    for a in ("outp n3", "Outp.t1", "outp..t1"):
        with pytest.raises(ValueError, match="no node"):
            phase_noise.WireSource("w_rw3", a, "outp", 1e-20)


# The flow's extracted core with seven device pins moved onto sub-nodes of their nets (named as
# an RC view names them), each behind one wire resistor Rw9<k> to the net's node: the coil's
# tank end (outp), XM1's gate (outn: its noise reaches outp and tail through gm, not outn), the
# tail and mirror drains, XM3's source (vss: it reaches tail and iref, not the tank), the
# varactor's well (vtune: the tuning port's FM) and the other coil's supply end (vdd).
CUTS = (("XL1", 1), ("XM1", 1), ("XM3", 0), ("XM4", 0), ("XM3", 2), ("XC3", 1), ("XL2", 0))
R_LARGE = (0.5, 20.0, 2.0, 20.0, 2.0, 50.0, 0.2)   # ohm: the coil's series R is about 2 ohm
R_SMALL = 1e-3
WIRE_RUNS = CI / "pn_wires"


def split(src, dst, rs):
    lines = src.read_text().splitlines()
    extra = []
    for k, ((inst, pin), r) in enumerate(zip(CUTS, rs)):
        i = next(j for j, ln in enumerate(lines) if ln.split()[:1] == [inst])
        w = lines[i].split()
        net, w[1 + pin] = w[1 + pin], f"{w[1 + pin]}.t9{k}"
        lines[i] = " ".join(w)
        extra.append(f"Rw9{k} {net}.t9{k} {net} {r:g}")
    end = next(j for j, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines[:end] + extra + lines[end:]) + "\n")
    return dst


@pytest.fixture(scope="module")
def split_pn(reruns):
    """{'small' | 'large': (netlist, CorePn)} at tt of the flow's C view split, measured as the
    flow measures its core (in reruns, beside the rerun of the core)."""
    return {name: reruns[name].result() for name in ("small", "large")}


def _L_white(pn, df=1e6):
    return float(np.interp(math.log10(df), np.log10(pn.offsets), pn.L_white))


def test_small_wires_change_nothing(flow_result, split_pn):
    """1 mOhm wires: L(1 MHz) within 0.02 dB of the unsplit core (measured 0.002 dB), every wire
    group read (a share of its own), and all of them together under 1e-3 of S_phi; the pin model
    matches the held nodes' .noise reads within PIN_TOL (it raises otherwise)."""
    base = _tt(flow_result, "extracted_c")[1].pn
    core = split_pn["small"][1]
    assert core.pn.at(1e6) == pytest.approx(base.at(1e6), abs=0.02)
    wires = {d: v for d, v in core.pn.by_device.items() if d.startswith("Rw ")}
    assert set(wires) == {f"Rw {n}" for n in ("outp", "outn", "tail", "iref", "vss", "vtune", "vdd")}
    assert 0 < sum(wires.values()) < 1e-3, wires
    assert set(core.noise.wire_check) == {n[3:] for n in wires}


def _mean_abs(src, node, f):
    return float(np.mean(np.abs(src.weights[node](f))))


def test_large_wires_add_white_phase_noise_where_they_reach(flow_result, split_pn):
    """Large wires cost tank loss and add noise: the 1/f^2 part at 1 MHz rises (measured +1.4 dB);
    the wires' sources are in the per-source shares, and each enters where its pin's device leads:
    XM1's gate wire (outn) into outp and tail through gm, XM3's source wire (vss) into tail."""
    base = _tt(flow_result, "extracted_c")[1].pn
    core = split_pn["large"][1]
    pn = core.pn
    record("pn_wires_split", {"L_1mhz": pn.at(1e6), "L_white_1mhz": _L_white(pn), "L_1mhz_unsplit": base.at(1e6),
                              "L_white_1mhz_unsplit": _L_white(base), "amp_v": core.isf.pilot.amp,
                              "shares": {k: v for k, v in pn.by_device.items() if k.startswith("Rw ")},
                              "wire_check": core.noise.wire_check})
    assert _L_white(pn) > _L_white(base) + 0.5
    share = {k: v for k, v in pn.by_device.items() if k.startswith("Rw ")}
    assert 0.05 < sum(share.values()) < 0.4, share
    src = {s.name: s for s in core.noise.sources if s.device.startswith("Rw ")}
    gate, source = src["Rw outn (outn.t91)"], src["Rw vss (vss.t94)"]
    assert _mean_abs(gate, "outp", 1e6) > 5 * _mean_abs(gate, "outn", 1e6)
    assert _mean_abs(gate, "tail", 1e6) > 5 * _mean_abs(gate, "outn", 1e6)
    assert _mean_abs(source, "tail", 1e6) > 1e3 * max(_mean_abs(source, "outp", 1e6), _mean_abs(source, "outn", 1e6))


def test_wire_and_coil_read_as_the_current_divider(split_pn):
    """Coil XL1 behind R = 0.5 ohm from the held outp: the wire's noise voltage (4kT R) drives
    R + Z_coil into outp, weight -1/(R + Z); the coil's own 4kT Re(Y) reaches outp divided, / |1 + R Y|^2
    (Y of the coil model, computed here): within 1 % at f0 and 2 f0, at every frozen point."""
    dut, core = split_pn["large"]
    c = netlist.subckt_devices(dut)["XL1"]
    v = netlist.spice_value
    ind = Inductor2(v(c["w"]), v(c["s"]), v(c["d"]), int(c["nr_r"]))
    R = R_LARGE[0]
    kT4 = 4 * K_B * (kit.corner("tt").temp + 273.15)
    wire = [s for s in core.noise.sources if s.device == "Rw outp"]
    coil = next(s for s in core.noise.sources if s.name == "XL1 coil")
    assert [s.name for s in wire] == ["Rw outp (outp.t90)"]
    assert np.allclose(wire[0].S, kT4 * R, rtol=1e-9)
    for f in (core.isf.pilot.f0, 2 * core.isf.pilot.f0):
        Y = _coil_y(ind, f)
        assert np.allclose(wire[0].weights["outp"](f), -1 / (R + 1 / Y), rtol=0.01), f
        assert np.allclose(coil.at(f), kT4 * Y.real / abs(1 + R * Y) ** 2, rtol=0.01), f


def _own_node_only(dut, pin_list, Y, dY, psd, npts, f0, temp_c, run_dir):
    """Planted fault: each wire group as the frozen-bias .noise reads it at its own net's held node
    alone, a supply net's at outp (the reading a wire 'of outp' seems to call for)."""
    groups = {}
    for inst, t in device_noise.treatments(dut).items():
        if t.kind == "wire":
            groups.setdefault(t.reads[0], []).append(inst)
    out = []
    for g, insts in groups.items():
        n = g if g in isf.NODES else "outp"
        S = sum(np.array([psd[k, n][i] for k in range(npts)]) for i in insts)
        out.append(device_noise.NoiseSource(f"Rw {g} ({n})", f"Rw {g}", {n: 1.0}, device_noise._freqs(), S))
    return out, {}


@pytest.fixture(scope="module")
def wires_run(transients):
    """The wires-only noise transient of the large split (one run for the three cases below)."""
    return transients[1]


@pytest.mark.parametrize("fault", [None, "no_conversion", "own_node"])
def test_wires_alone_against_the_noise_transient(split_pn, wires_run, monkeypatch, fault):
    """Each wire resistor's own 4kT/R (x WIRE_SCALE) played across it in a fixed-seed noise
    transient, nothing else: its L(1 MHz) against the LTV of the wire groups, within the
    cross-check's 1 dB. Planted faults that must fail it: the pins' Y without the v dC/dt term
    (the frozen-bias AC alone), and each group's .noise read at its own net's node alone."""
    dut, core = split_pn["large"]
    run = wires_run
    if fault == "no_conversion":
        monkeypatch.setattr(device_noise, "conversion", lambda dY, f0: np.zeros_like(dY))
    elif fault == "own_node":
        monkeypatch.setattr(device_noise, "wire_sources", _own_node_only)
    if fault:
        core = phase_noise.CorePn("tt", core.isf, device_noise.measure(WIRE_RUNS / f"noise_{fault}", dut, "tt",
                                                                       core.isf.pilot), core.pn)
    L = phase_noise.ltv_stationary(core.isf, [], wires=phase_noise.wire_ltv_sources(core)).L[0] \
        + 10 * math.log10(phase_noise.WIRE_SCALE)
    x = {"error_db": 0.0, "scale_db": 10.0, "L_ltv": 0.0, "L_tran": 0.0,
         "L_tran_wires": run.L_1mhz, "L_ltv_wires": L, "wires_error_db": run.L_1mhz - L}
    says = phase_noise.cross_failures(x)
    if fault is None:
        record("pn_wires_tran", x | {"tilt": run.tilt, "cpu_tran_s": run.cpu_s})
        assert says == [], x
        assert abs(run.tilt) < 0.2
    else:
        record(f"fault_pn_wires_{fault}", {"check": "wires alone: LTV vs noise transient", "caught": bool(says),
                                           "says": "; ".join(says)})
        assert says

