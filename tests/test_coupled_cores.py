"""The transistor-level coupled-core bench's reading of lock, on synthetic waveforms (no kit):
every way a case can fail to lock (two frequencies, drift, anti-phase, a quenched core) must read
as not locked, and the largest in-phase group must be counted right."""
import numpy as np
import pytest

from orrery import coupled_cores as cc, kit

F = 21e9
RING = ((0, 1), (1, 2), (2, 3), (3, 0))


def waves(freqs, phases, amps, cells=4, window=cc.WINDOW, tstop=cc.TSTOP, step=0.5e-12, peak_fwd=-0.3):
    """Raw-file-like dict of the cores' outputs over the last window (differential = 2 v(outp)),
    and each switch cell's nodes: its S/D swinging about 1.8 V up to `peak_fwd` over its well."""
    t = np.arange(tstop - window - 1e-9, tstop + step / 2, step)
    w = {"time": t, "i(vdd)": np.full(t.size, -4e-3)}
    for k, (f, ph, a) in enumerate(zip(freqs, phases, amps)):
        v = a / 2 * np.sin(2 * np.pi * f * t + np.radians(ph))
        w[f"v(outp{k})"], w[f"v(outn{k})"] = kit.VDD + v, kit.VDD - v
    sd = 1.8 + 0.5 * np.sin(2 * np.pi * F * t)
    for b in range(cells):
        for node in cc.SWITCH_NODES:
            w[f"v(xs{b}.{node})"] = np.full(t.size, 2.3 - peak_fwd) if node in ("wp", "wn") else sd
    return w


def setup(n=4, links=RING, free=1.0):
    return cc.Setup(tuple([kit.VDD] * n), links=links, free_amp=tuple([free] * n))


def test_in_phase_ring_reads_locked():
    r = cc.measure(waves([F] * 4, [0, 20, 40, 20], [1.0] * 4), setup())
    assert r.locked and r.cores_locked == 4
    assert r.link_deg == pytest.approx([20, 20, -20, -20], abs=0.05)
    assert r.power_w == pytest.approx(kit.VDD * 4e-3)


def test_two_frequencies_read_unlocked_and_groups_counted():
    # cores 1, 2 at one frequency, 3, 0 at another: the ring's worst pattern out of lock
    r = cc.measure(waves([F, F * 1.01, F * 1.01, F], [0, 10, 20, 5], [1.0] * 4), setup())
    assert not r.locked and r.cores_locked == 2


def test_anti_phase_link_reads_unlocked():
    r = cc.measure(waves([F] * 4, [0, 180, 0, 180], [1.0] * 4), setup())
    assert not r.locked and r.cores_locked == 1


@pytest.mark.parametrize("amp, locked", [(cc.A_MIN_REL * 1.02, True), (cc.A_MIN_REL * 0.98, False)])
def test_quenched_core_is_not_locked(amp, locked):
    """Just either side of the amplitude gate: a core driven below half its free amplitude."""
    r = cc.measure(waves([F] * 4, [0, 10, 20, 10], [1.0, amp, 1.0, 1.0]), setup())
    assert r.locked is locked
    assert r.cores_locked == (4 if locked else 3)


def test_slow_drift_reads_unlocked():
    """A beat too slow to show as a frequency difference still drifts the phase: 2 deg over 5 ns."""
    df = 2 / 360 / (cc.WINDOW / 2)
    r = cc.measure(waves([F, F + df], [0, 30], [1.0, 1.0], cells=1), setup(2, ((0, 1),)))
    assert not r.locked


@pytest.mark.parametrize("fwd", [-0.01, 0.01])
def test_junction_read_either_side_of_zero(fwd):
    """The largest p+ S/D over n-well voltage is read with its sign: reverse < 0 < forward."""
    r = cc.measure(waves([F] * 4, [0] * 4, [1.0] * 4, peak_fwd=fwd), setup())
    assert r.junction_v == pytest.approx(fwd, abs=1e-3)


def test_setup_rejects_bad_cases():
    with pytest.raises(ValueError, match="vtunes"):
        cc.Setup((3.0,))
    with pytest.raises(ValueError, match="links"):
        cc.Setup((1.2, 1.2), links=((0, 0),))
    with pytest.raises(ValueError, match="replica"):
        cc.Setup((1.2, 1.2), replica=-1)
    with pytest.raises(ValueError, match="en"):
        cc.Setup((1.2,), en=1.2)
    with pytest.raises(ValueError, match="free_amp"):
        cc.Setup((1.2, 1.2), free_amp=(1.0,))


def test_calibration_inverts_its_curve():
    vt = np.array(cc.CAL_POINTS)
    f0 = 21e9 * (1 + 0.05 * (vt - 1.2) + 0.02 * (vt - 1.2) ** 2)
    cal = cc.Calibration("tt", vt, f0, np.ones_like(vt), 2)
    fc = float(cal.f(1.2))
    vts = cal.vtunes_for([0.99, 1.0, 1.01])
    assert vts[1] == pytest.approx(1.2, abs=1e-6)
    assert [float(cal.f(v)) / fc for v in vts] == pytest.approx([0.99, 1.0, 1.01], rel=1e-9)
    with pytest.raises(ValueError, match="outside the calibrated"):
        cal.vtunes_for([0.9, 1.1])


def test_testbench_has_every_core_link_and_replica():
    tb = cc._tb(cc.Setup((1.1, 1.3), links=((0, 1),)))
    assert "X0 vdd vss vt0 iref0 outp0 outn0 lc_core" in tb and "X1 " in tb
    assert "xs0 outp0 outp1 outn0 outn1 en vbulk vdd vss coupling_switch" in tb
    rep = cc._tb(cc.Setup((1.2,), replica=2))
    assert rep.count("coupling_switch") == 2 and "Erp0_1 rp0_1 0 outp0 0 1" in rep
    assert "v(xr0_1.wp)" in rep and "vdd#branch" in rep
    # the ring's worst case as a dual core: one link and one in-phase cell on each core
    dual = cc._tb(cc.Setup((1.1, 1.3), links=((0, 1),), replica=1))
    assert dual.count("coupling_switch") == 3 and "xr1_0 outp1 rp1_0 outn1 rn1_0" in dual
