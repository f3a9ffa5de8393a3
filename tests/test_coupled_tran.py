"""The behavioural coupled-core transient bench (orrery.coupled_tran) and its measurement."""
import math

import numpy as np
import pytest

from orrery import coupled_tran as ct
from orrery.ngspice import BenchError

F = 20e9
Q, RT = 10.0, 290.0


def synthetic(freqs, amps, phases, h3=0.02, cycles=100):
    """Sines with a 3rd harmonic at deterministic, non-uniform times (steps 0.1 to 0.4 ps)."""
    n = int(cycles / F / 0.25e-12)
    steps = 0.25e-12 * (1 + 0.6 * np.sin(np.arange(n) * 0.7) * np.cos(np.arange(n) * 0.13))
    t = 7e-9 + np.concatenate([[0], np.cumsum(steps)])
    v = np.column_stack([a * np.sin(2 * np.pi * f * t + p) + h3 * a * np.sin(3 * (2 * np.pi * f * t + p) + 1)
                         for f, a, p in zip(freqs, amps, phases)])
    return t, v


def test_measure_recovers_synthetic_waveforms():
    phases = [2.0, 2.5, -2.5]  # core 2 is -4.5 rad from core 0: must wrap to +1.783
    t, v = synthetic([F] * 3, [1.0, 0.8, 0.6], phases)
    m = ct.measure(t, v)
    assert m.locked
    np.testing.assert_allclose(m.f_osc, F, rtol=2e-7)
    np.testing.assert_allclose(m.amp, [1.0, 0.8, 0.6], rtol=1e-5)
    np.testing.assert_allclose(m.phase, [0, 0.5, -4.5 + 2 * np.pi], atol=1e-5)
    np.testing.assert_allclose(m.drift_deg, 0, atol=1e-3)


def test_wrap_is_half_open():
    np.testing.assert_allclose(ct.wrap([np.pi, -np.pi, 3 * np.pi, 0.1 - 2 * np.pi]),
                               [np.pi, np.pi, np.pi, 0.1])


@pytest.mark.parametrize("freq_tol, drift_tol", [(ct.FREQ_TOL, 1e9), (1e-2, ct.DRIFT_TOL_DEG)])
def test_beat_is_unlocked_by_either_criterion(freq_tol, drift_tol):
    """A 1e-3 frequency offset: flagged by the frequency test alone and by the drift alone."""
    t, v = synthetic([F, F * 1.001], [1.0, 1.0], [0.0, 0.3])
    m = ct.measure(t, v, freq_tol=freq_tol, drift_tol_deg=drift_tol)
    assert not m.locked
    np.testing.assert_allclose(m.f_osc, [F, F * 1.001], rtol=2e-7)
    # the phase to core 0 advances 360 deg * (f1 - f0) per half window of ~50 cycles
    half = int((t[-1] - t[0]) * m.f_osc.mean()) // 2
    assert m.drift_deg[1] == pytest.approx(360 * 0.001 * F * half / m.f_osc.mean(), rel=1e-3)


def test_measure_rejects_bad_waveforms():
    t, v = synthetic([F], [1.0], [0.0])
    with pytest.raises(ValueError, match="strictly increasing"):
        ct.measure(t[::-1], v)
    with pytest.raises(BenchError, match="core 0: no oscillation"):
        ct.measure(t, np.zeros_like(v))


@pytest.mark.parametrize("kw, needle", [
    (dict(links=[(0, 2, 290.0)]), "links: .* among 0..1"),
    (dict(links=[(0, 1, -5.0)]), "links: .* positive"),
    (dict(f0s=[]), "f0s"),
    (dict(f0s=[F, "20G"]), "f0s: expected"),
    (dict(Q=0.0), "Q: expected a positive"),
    (dict(window_cycles=500), "window_cycles"),
])
def test_bad_input_names_the_parameter(tmp_path, kw, needle):
    args = dict(f0s=[F, F], links=[(0, 1, 290.0)]) | kw
    with pytest.raises(ValueError, match=needle):
        ct.simulate(tmp_path / "run", **args)
    assert not (tmp_path / "run").exists()


def test_broken_bench_fails_and_says_where(tmp_path, monkeypatch):
    bad = tmp_path / "behav_core.lib"
    bad.write_text(".subckt behav_core t\nRT t 0 {undefined_param}\n.ends\n")
    monkeypatch.setattr(ct, "LIB", bad)
    with pytest.raises(BenchError, match="ngspice.log"):
        ct.free_running(tmp_path / "run", [F])


@pytest.fixture(scope="module")
def free(tmp_path_factory):
    return ct.free_running(tmp_path_factory.mktemp("free"), [F])


def test_free_running_core(free):
    """Measured: f 0.124 % below 1/(2 pi sqrt(LC)), A 0.04 % below 4 I0 RT / pi.

    The offset is the square-wave current's harmonics (Groszkowski): for odd harmonics I1/n
    in a parallel tank, df/f0 = -sum_{n odd >= 3} 1/(2 Q^2 (n^2 - 1)) = -1/(8 Q^2).
    """
    offset = free.f_osc[0] / F - 1
    assert abs(offset) < 0.005
    assert offset == pytest.approx(-1 / (8 * Q**2), rel=0.05)
    I0 = math.pi * 1.0 / (4 * RT)
    assert free.amp[0] == pytest.approx(4 * I0 * RT / math.pi, rel=0.01)
    assert {"coupled.cir", "behav_core.lib", "ngspice.log", ct.WAVES} <= {
        p.name for p in free.run_dir.iterdir()}


def test_identical_cores_lock_in_phase(free, tmp_path):
    """They start 30 deg apart; the coupling current must pull them together."""
    m = ct.simulate(tmp_path, [F, F], [(0, 1, RT)])
    assert m.locked
    assert abs(math.degrees(m.phase[1])) < 0.1
    np.testing.assert_allclose(m.amp / free.amp[0], 1, rtol=2e-3)


def dual(tmp_path, K, r):
    d = K / Q
    return ct.simulate(tmp_path, [F * (1 - d / 2), F * (1 + d / 2)], [(0, 1, r * RT)])


def test_mismatch_locks_only_with_small_resistance(tmp_path):
    K = 2 / 3  # Q df0/f0; the tanks are 6.7 % apart
    far = dual(tmp_path / "far", K, r=3.0)  # K r = 2
    assert not far.locked
    assert far.f_osc[1] / far.f_osc[0] - 1 > 0.01
    near = dual(tmp_path / "near", K, r=0.45)  # K r = 0.3
    assert near.locked
    # measured: the higher-f0 core (1) leads, by 17.4 deg here (asin(0.3) = 17.5 deg)
    assert 10 < math.degrees(near.phase[1]) < 25


def test_same_run_twice_is_identical(tmp_path):
    a = dual(tmp_path / "a", K=0.2, r=2.0)
    b = dual(tmp_path / "b", K=0.2, r=2.0)
    for field in ("f_osc", "amp", "phase", "drift_deg"):
        assert np.array_equal(getattr(a, field), getattr(b, field)), field
    assert (a.run_dir / ct.WAVES).read_bytes() == (b.run_dir / ct.WAVES).read_bytes()
