"""The fixed-seed noise-driven transient (orrery/noise_tran.py): its phase-noise estimator on
synthetic crossings, the PSD ngspice plays for each source, reproducibility and scaling."""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import CI, record
from orrery import flow, kit, noise_tran as nt

RUNS = CI / "noise_tran"
# a representative source set (A^2/Hz); the design's own set is computed elsewhere
DEV = [nt.Source("m1", "outp", "tail", 4e-22), nt.Source("m2", "outn", "tail", 4e-22),
       nt.Source("m3", "tail", "0", 3e-22), nt.Source("m4", "iref", "0", 2e-23),
       nt.Source("l1", "outp", "vdd", 1e-22), nt.Source("l2", "outn", "vdd", 1e-22),
       nt.Source("var", "outp", "outn", 5e-23)]
D = 4e3  # rad^2/s: L(1 MHz) = -100 dBc/Hz, near the development set's


def true_l(diffusion):
    return 10 * math.log10(diffusion / (4 * math.pi ** 2 * nt.DF ** 2))


# --- (a) the estimator on synthetic crossings (no kit) -------------------------------------
@pytest.mark.parametrize("floor_frac", [0.0, 0.25, 1.0])
def test_estimator_recovers_diffusion(floor_frac):
    """A phase random walk, with or without a white timing floor: unbiased within the spread."""
    mean, sd = nt.estimator_spread(nt.CYCLES, seeds=100, floor_frac=floor_frac, diffusion=D)
    record(f"noise_tran_estimator_floor{floor_frac:g}", {"mean_db": mean, "sd_db": sd, "seeds": 100})
    assert abs(mean) < 3 * sd / math.sqrt(100), f"biased: {mean:+.3f} dB (spread {sd:.3f} dB)"
    if floor_frac <= 0.25:  # full-length runs of the core: S_d flat to f0/2, no floor seen
        assert sd <= 0.25, f"1-sigma error {sd:.3f} dB at {nt.CYCLES} cycles over {nt.BAND} Hz"


def test_wrong_diffusion_detected():
    """Crossings of D read against the L of 2 D: 3 dB off, beyond the comparison's 1 dB."""
    est = nt.phase_noise_from_crossings(nt.synthetic_crossings(nt.CYCLES, nt.F0_NOMINAL, D, seed=7))
    assert abs(est.L_1mhz - true_l(D)) < 3 * 0.25
    assert abs(est.L_1mhz - true_l(2 * D)) > 1.0


def test_floor_needs_the_f2_term():
    """With a floor as large as A at f_hi, the plain band average of S_d reads high by about
    10 log10(1 + 1/3) = 1.2 dB; the A + B f^2 fit does not."""
    tc = nt.synthetic_crossings(nt.CYCLES, nt.F0_NOMINAL, D, nt.jitter_for_floor(1.0, D, nt.F0_NOMINAL), seed=3)
    est = nt.phase_noise_from_crossings(tc)
    d, f0 = nt.phase_increments(tc)
    f, s = nt.sd_spectrum(d, f0)
    band = (f >= nt.BAND[0]) & (f <= nt.BAND[1])
    plain = 10 * math.log10(s[band].mean() * f0 ** 2 / (8 * math.pi ** 2 * nt.DF ** 2))
    assert abs(est.L_1mhz - true_l(D)) < 0.75
    assert plain - true_l(D) > 0.75
    assert 0.5 < est.floor_frac < 2


def test_played_psd_shape():
    s = nt.Source("m1", "outp", "tail", 4e-22)
    assert s.psd_at(0) == pytest.approx(4e-22)
    assert s.psd_at(1 / (2 * nt.TS)) == pytest.approx(4e-22 * (2 / math.pi) ** 2)
    assert 10 * math.log10(s.psd_at(4 * 19.4e9) / 4e-22) == pytest.approx(-0.545, abs=0.002)


def test_include_sizes_sources():
    text = nt.sources_include(DEV[:1], scale=10.0, sense=True).splitlines()
    sigma = math.sqrt(4e-21 / (2 * nt.TS))
    assert "vs_m1 outp ns_m1 0" in text
    line = next(ln for ln in text if ln.startswith("in_m1"))
    assert line.split()[1:3] == ["ns_m1", "tail"]
    ts, sd = re.search(r"trrandom\(2 (\S+) 0 (\S+) 0\)", line).groups()
    assert (float(ts), float(sd)) == pytest.approx((nt.TS, sigma), rel=1e-9)


@pytest.mark.parametrize("args, needle", [
    (("m1", "outp", "gate", 1e-22), "no lc_core node"),
    (("m1", "outp", "outp", 1e-22), "same node"),
    (("m1", "outp", "tail", -1e-22), "psd"),
    (("M 1", "outp", "tail", 1e-22), "name"),
])
def test_bad_source_named(args, needle):
    with pytest.raises(ValueError, match=needle):
        nt.Source(*args)


def test_bad_input_named():
    with pytest.raises(ValueError, match="duplicate"):
        nt.sources_include(DEV[:1] * 2)
    with pytest.raises(ValueError, match="band"):
        nt.phase_noise_from_crossings(nt.synthetic_crossings(5000, nt.F0_NOMINAL, D), 3e8, 1e7)
    with pytest.raises(nt.NoiseTranError, match="increasing"):
        nt.phase_noise_from_crossings(np.array([1.0, 0.5, 2.0]))


# --- (b) the PSD ngspice plays ---------------------------------------------------------------
SEEDS = {"a": 5, "b": 5, "c": 6}  # test_fixed_seed_reproducible's runs: a and b one seed, c another


@pytest.fixture(scope="module")
def runs(flow_result):
    """The played-PSD run of the design's own sources (one ngspice run, about 120 s) beside the
    three short reproducibility runs, two at a time: alone it leaves CI's second core idle.
    {name: future}; each test reads its own (an error surfaces there)."""
    from orrery import phase_noise
    core = flow_result.pn["tt"]
    srcs = phase_noise.transient_sources(core.noise, core.isf.pilot.f0)
    dut = flow.extracted(flow_result.out, "tt")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {"psd": pool.submit(nt.source_psd_check, RUNS / "psd", dut, "tt", srcs, seed=11)}
        return futs | {k: pool.submit(nt.crossings, RUNS / f"seed_{k}", dut, "tt", DEV, 200, seed)
                       for k, seed in SEEDS.items()}


def test_played_psd_matches(flow_result, runs):
    """The design's own sources (each device's cycle-averaged .noise PSD at f0, tt), as
    ngspice plays them: within 0.5 dB of the PSD they stand for, at 0, f0 .. 4 f0."""
    from orrery import phase_noise
    core = flow_result.pn["tt"]
    srcs = phase_noise.transient_sources(core.noise, core.isf.pilot.f0)
    mean = core.noise.mean_psd(core.isf.pilot.f0)
    by_name = {phase_noise.tran_name(k): v for k, v in mean.items()}
    for s in srcs:  # each stands for its device's .noise PSD
        assert s.psd == pytest.approx(by_name[s.name], rel=1e-12)
    checks = runs["psd"].result()
    record("noise_tran_played_psd", {c.name: c.error_db for c in checks})
    bad = nt.psd_failures(checks)
    assert not bad, f"played PSD off by more than {nt.PSD_TOL_DB} dB: {bad}"


@pytest.mark.parametrize("db, fails", [(0.49, False), (-0.49, False), (0.51, True), (-0.51, True),
                                       (float("nan"), True)])
def test_psd_gate_edges(db, fails):
    c = nt.PlayedPsd("m1", ((0, 1),), (1e-22 * 10 ** (db / 10),), (1e-22,), 1e-22)
    assert bool(nt.psd_failures([c])) is fails


@pytest.fixture(scope="module")
def dut(flow_result):
    """The extracted (RC) core of CI's own flow run at tt."""
    return flow.extracted(flow_result.out, "tt")


def test_missized_source_caught(dut, monkeypatch):
    """sigma without the factor 2 (sqrt(psd/TS)): every source plays 3 dB too much."""
    monkeypatch.setattr(nt, "trrandom_sigma", lambda psd, ts=nt.TS: math.sqrt(psd / ts))
    checks = nt.source_psd_check(RUNS / "psd_missized", dut, "tt", DEV, seed=11, tstop=20e-9)
    bad = nt.psd_failures(checks)
    record("fault_pn_source_missized", {"check": "played PSD vs .noise PSD", "caught": len(bad) == len(checks),
                                        "says": f"{len(bad)} of {len(checks)} sources off: {bad}"})
    for c in checks:
        assert min(c.error_db) > nt.PSD_TOL_DB, f"{c.name}: mis-sized source not caught {c.error_db}"


# --- (c) reproducibility ---------------------------------------------------------------------
def test_fixed_seed_reproducible(runs):
    tc = {k: runs[k].result()[0] for k in SEEDS}
    assert tc["a"].tobytes() == tc["b"].tobytes(), "same seed, different crossing times"
    n = min(len(tc["a"]), len(tc["c"]))
    # 10 fs: far above round-off; another seed's start-up noise moves the phase about 0.7 ps
    assert np.max(np.abs(tc["a"][:n] - tc["c"][:n])) > 1e-14, "another seed gave the same crossings"


def test_dead_core_fails_cleanly(need_kit):
    """A core that cannot oscillate: a clear error, and no crossings or result left behind."""
    run = RUNS / "dead"
    with pytest.raises(nt.NoiseTranError, match="does not oscillate"):
        nt.crossings(run, kit.REPO / "tests" / "cases" / "dead_core.spice", "tt", DEV, 100)
    assert not (run / "crossings.npy").exists() and not (run / "waves.raw").exists()

# (d) scaling: tests/test_phase_noise.py runs 1x and 10x the design's own sources (same seed)
