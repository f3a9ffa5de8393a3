"""The core loaded by its coupling switches in phase (orrery/loaded_core.py) and the switch
devices' noise (orrery/device_noise.py): the builder, every switch device's treatment, today's
core read bit for bit as before, the loading against its in-phase shunt, the switch noise
against its Nyquist level, the penalty against the loading's prediction, planted faults.

Simulations run in build/ci/loaded_core: one bare and one loaded LTV run at tt (16 phases),
shared by the module."""
import hashlib
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CI, record
from orrery import device_noise, kit, loaded_core as lc, netlist, phase_noise

RUNS = CI / "loaded_core"
CASES = Path(__file__).parent / "cases"
GOLDEN = CASES / "pn_core_golden.json"      # device_noise of today's core, before the switch treatment
GOLDEN_CORE = CASES / "pn_core_golden.spice"


@pytest.fixture(scope="module")
def nets(need_kit):
    """(bare core, loaded core, switch cell) netlists from the schematics."""
    core, loaded = lc.netlists(RUNS / "netlist")
    return core, loaded, core.with_name("coupling_switch.spice")


@pytest.fixture(scope="module")
def tt(nets):
    core, loaded, sw = nets
    r = lc.measure_corner(RUNS / "tt", "tt", core, sw, loaded, phase_noise.PHASES_CI)
    record("loaded_core_tt", r.figures)
    (RUNS / "tt" / "figures.json").write_text(json.dumps(r.figures, indent=1, default=float))
    return r


# --- the builder ------------------------------------------------------------------------
def test_builder_output(nets, tmp_path):
    core, loaded, sw = nets
    text = loaded.read_text()
    head = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    assert head == [".subckt lc_core vdd vss vtune iref outp outn"]
    body = [ln for ln in core.read_text().splitlines() if ln and ln[0] not in "*."]
    assert all(ln in text.splitlines() for ln in body)                 # the core's lines, unchanged
    devs = netlist.subckt_devices(loaded)
    cell = netlist.subckt_devices(sw)
    for k in (1, 2):
        for name, d in cell.items():                                    # every cell device, prefixed
            new = f"{name[0]}S{k}_{name[1:]}"
            assert new in devs and devs[new]["model"] == d["model"], new
            assert all(n in ("outp", "outn", "vdd", "vss", "sw_en", "sw_vbulk") or n.startswith(f"s{k}_")
                       for n in devs[new]["nets"])
        for side in "pn":                                               # the in-phase far ends
            assert devs[f"ES{k}{side.upper()}"]["nets"] == [f"s{k}_f{side}", "vss", f"out{side}", "vss"]
            assert devs[f"ES{k}{side.upper()}"]["model"] == "1"
            assert devs[f"VS{k}F{side.upper()}"]["nets"] == [f"s{k}_out{side}_j", f"s{k}_f{side}"]
        assert devs[f"XS{k}_CPI"]["nets"][0] == "outp" and devs[f"XS{k}_CNI"]["nets"][0] == "outn"
        assert sum(d["model"] == kit.WELL_DIODE for n, d in devs.items() if n.startswith(f"XS{k}_")) == 2
    assert devs["VSW_EN"]["nets"] == ["sw_en", "vss"] and float(devs["VSW_EN"]["model"]) == lc.EN_ON
    assert devs["VSW_VBULK"]["nets"] == ["sw_vbulk", "vss"] and float(devs["VSW_VBULK"]["model"]) == kit.VBULK
    # nothing dangles: every net but the ports is on two elements at least (counted here, not by build)
    count = {}
    for d in devs.values():
        for n in d["nets"]:
            count[n] = count.get(n, 0) + 1
    assert not [n for n, c in count.items() if c < 2 and n not in lc.CORE_PORTS]
    assert all(lc.NAME.fullmatch(n.lower()) for n in devs)              # device_noise's vector names
    far = lc.build(core, sw, tmp_path / "far.spice", far="ground")     # the planted fault's netlist
    assert not [n for n in netlist.subckt_devices(far) if n.startswith("E")]


def _write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, says", [
    ("missing", "no such netlist"),
    ("ports", "expected `.subckt lc_core vdd vss vtune iref outp outn`"),
    ("two", "expected one .subckt"),
    ("name", "lower-case letters, digits and _"),
    ("line", "not an element this builder knows"),
    ("well", "expected an element on the switch cell's own nets"),
    ("dangle", "reach one element only (dangling)"),
    ("links", "links=0"),
])
def test_builder_bad_inputs(nets, tmp_path, case, says):
    core, _, sw = nets
    c, s, wells, links = core, sw, None, 2
    if case == "missing":
        c = tmp_path / "nope.spice"
    elif case == "ports":
        c = _write(tmp_path / "c.spice", core.read_text().replace("iref outp outn", "outp outn iref"))
    elif case == "two":
        c = _write(tmp_path / "c.spice", core.read_text() * 2)
    elif case == "name":
        s = _write(tmp_path / "s.spice", sw.read_text().replace("vsd", "v.sd"))
    elif case == "line":
        s = _write(tmp_path / "s.spice", sw.read_text().replace(".ends", "K1 L1 L2 0.9\n.ends"))
    elif case == "well":
        wells = ["XDWP nowhere vss ddnwpsub w=5u l=5u"]
    elif case == "dangle":
        s = _write(tmp_path / "s.spice", sw.read_text().replace(".ends", "XRX vsd loose vss rhigh w=0.5e-6 l=17u\n.ends"))
    else:
        links = 0
    with pytest.raises(lc.LoadedCoreError) as e:
        lc.build(c, s, tmp_path / "out.spice", links, wells)
    assert says in str(e.value)
    if case in ("missing", "ports", "two"):
        assert str(c) in str(e.value)                                   # names the file
    if case in ("name", "line"):
        assert str(s) in str(e.value)
    if case == "dangle":
        assert "s1_loose" in str(e.value) and str(tmp_path / "out.spice") in str(e.value)
    assert not (tmp_path / "out.spice").exists()                        # nothing half-written


# --- device_noise: every device has a treatment; today's core is read as before -------------
def test_every_switch_device_has_a_treatment(nets):
    _, loaded, sw = nets
    devs = netlist.subckt_devices(loaded)
    t = device_noise.treatments(loaded)
    assert set(t) == {n.upper() for n in devs}
    for inst, d in devs.items():
        if inst[0] in "EV":
            assert t[inst].kind == "noiseless"
        elif lc.switch_device(inst):
            assert t[inst].kind == "tank", inst
            parts = [p for p, _ in t[inst].reads]
            assert parts == (["channel", "gate", "parasitics"] if d["model"] == kit.PMOS_HV else [None])
    bare = device_noise.treatments(nets[0])
    assert all(t[n] == bare[n] for n in bare)                           # the core's devices: as before
    models = {d["model"] for n, d in devs.items() if lc.switch_device(n)}
    assert models == {kit.PMOS_HV, kit.RHIGH, kit.CMIM, kit.WELL_DIODE}
    bad = loaded.parent / "unknown_kind.spice"
    bad.write_text(loaded.read_text().replace(".ends", "XQ1 outp s1_gp vss sg13_lv_pmos w=1u l=1u\n.ends"))
    with pytest.raises(device_noise.NoiseError, match="XQ1 .sg13_lv_pmos.: no noise treatment"):
        device_noise.treatments(bad)


def _digest(a):
    return hashlib.sha256(np.ascontiguousarray(a, dtype=np.float64).tobytes()).hexdigest()


def test_todays_core_is_read_bit_for_bit(need_kit):
    """device_noise on today's core (a stored netlist and frozen period) gives the sources,
    weights and PSDs the code before the switch treatment gave (tests/cases/pn_core_golden.json)."""
    g = json.loads(GOLDEN.read_text())
    pilot = SimpleNamespace(period={n: np.array(v) for n, v in g["period"].items()})
    dn = device_noise.measure(RUNS / "golden", GOLDEN_CORE, g["corner"], pilot)
    got = [{"name": s.name, "device": s.device, "S_sha256": _digest(s.S),
            "weights": {n: (_digest(v(2e10)) if callable(v) else v) for n, v in s.weights.items()}}
           for s in dn.sources]
    assert got == [{k: v for k, v in s.items() if k != "S_mean_f0"} for s in g["sources"]]
    assert not (RUNS / "golden" / f"frz_0_{device_noise.DIFF}.txt").exists()  # no extra read for the core


def test_read_joins_spaced_names_and_combines_duplicates(tmp_path):
    text = ("frequency onoise_n.xdut.xs1_r.nr1 onoise_n.xdut.xs1_r.nr1_body thermal noise "
            "onoise_n.xdut.xm1.n_flicker onoise_n.xdut.xm1.n_flicker onoise_spectrum\n"
            " 1.0e3 5.0e-12 4.0e-12 3.0e-12 4.0e-12 1.0e-11\n")
    f, cols = device_noise._read(_write(tmp_path / "x.txt", text))
    assert list(cols) == ["onoise_n.xdut.xs1_r.nr1", "onoise_n.xdut.xs1_r.nr1_body thermal noise",
                          "onoise_n.xdut.xm1.n_flicker", "onoise_spectrum"]
    assert cols["onoise_n.xdut.xm1.n_flicker"][0] == pytest.approx(5e-12)   # in quadrature
    f, cols = device_noise._read(_write(tmp_path / "v.txt", "frequency gp gn\n 1e3 1 2\n"))
    assert list(cols) == ["gp", "gn"]                                        # no join outside .noise


def test_part_psd_splits_the_pmos_by_its_vectors():
    v = "onoise_n.xdut.xs1_mp1.nsg13_hv_pmos"
    cols = {v: np.array([5.0]), v + "_idid": np.array([4.0]), v + "_flicker": np.array([0.0]),
            v + "_ididedge": np.array([0.0]), v + "_igig": np.array([2.0]), v + "_igs": np.array([0.0]),
            v + "_igd": np.array([0.0]), v + "_rgate": np.array([1.0]), v + "_rwell": np.array([2.0])}
    parts = device_noise.SWITCH_PARTS[kit.PMOS_HV]
    p = device_noise.part_psd(cols, {"XS1_MP1": parts}, "here")
    assert p["XS1_MP1", "channel"][0] == 16 and p["XS1_MP1", "gate"][0] == 5
    assert p["XS1_MP1", "parasitics"][0] == 25 - 16 - 5
    del cols[v + "_igig"]
    with pytest.raises(device_noise.NoiseError, match=r"here: XS1_MP1 has no noise vector \['igig'\]"):
        device_noise.part_psd(cols, {"XS1_MP1": parts}, "here")


def _pair(Sa, Sb, Sd, tail=0.0):
    """_tank_sources on one device, one point, one frequency (1 GHz)."""
    freqs = np.array([1e9, 2e9])
    pp = {(0, n): {("XS1_R", None): np.full(2, x)} for n, x in (("outp", Sa), ("outn", Sb), ("dpn", Sd))}
    held = {(0, n): {"XS1_R": np.full(2, x)} for n, x in (("outp", Sa), ("outn", Sb), ("tail", tail), ("iref", 0.0))}
    return device_noise._tank_sources({"XS1_R": ((None, None),)}, pp, held, 1, freqs, Path("here"))


@pytest.mark.parametrize("Sa, Sb, Sd, ratio, rest", [
    (4.0, 1.0, 1.0, 0.5, 0.0),     # in phase (a device on vsd): i_n = i_p / 2
    (4.0, 1.0, 9.0, -0.5, 0.0),    # in antiphase
    (4.0, 1.0, 5.0, 0.0, 1.0),     # independent
    (1.0, 4.0, 1.0, 2.0, 0.0),     # the larger side leads: outn own, outp at 1/2
])
def test_cross_spectrum_split(Sa, Sb, Sd, ratio, rest):
    a, b = _pair(Sa, Sb, Sd)
    own = "outp" if Sa >= Sb else "outn"
    other = "outn" if own == "outp" else "outp"
    assert a.name == f"XS1_R ({own})" and b.name == f"XS1_R ({other})"
    assert a.S[0, 0] == max(Sa, Sb)
    assert a.weights[other](1e9)[0] == pytest.approx(ratio if own == "outp" else 1 / ratio if ratio else 0)
    assert b.S[0, 0] == pytest.approx(rest, abs=1e-12)


def test_cross_spectrum_errors():
    with pytest.raises(device_noise.NoiseError, match="cross-spectrum"):
        _pair(4.0, 1.0, 0.0)        # |C| = 2.5 > sqrt(4 x 1)
    with pytest.raises(device_noise.NoiseError, match="reaches the held node tail"):
        _pair(4.0, 1.0, 5.0, tail=1e-5)


# --- the loaded core at tt -----------------------------------------------------------------
def test_loaded_core_oscillates_and_is_loaded_as_its_shunt(tt):
    """The loaded core oscillates; its amplitude drop and frequency shift are those of its
    linear equivalent (the switch cells' in-phase shunt from .ac, as ideal R and C), and the
    shift is -links Ccm/(2 C_se) of a tank of the core's L, less by half the coil's dlnL/dlnf."""
    f = tt.figures
    assert tt.tran["loaded"]["amp"] > 0.5 and 15 < f["loaded"]["f0_ghz"] < 25
    assert lc.loading_failures(f["relative"]["loaded"], f["relative"]["linear"], f["formula"]) == []
    assert f["relative"]["loaded"]["amp_drop"] > 0 and f["relative"]["loaded"]["df_f"] < 0
    # the ISF pilot and core_tran run the same oscillator
    assert f["loaded"]["f0_ghz"] == pytest.approx(tt.tran["loaded"]["f0"] / 1e9, rel=2e-3)


def test_switch_noise_is_nyquist_of_the_switch(tt):
    """At a frozen point the switch devices' noise read at outp is 4kT Re Y of the switch
    cells there (far ends and outn at AC ground: the network the .noise sees), from a separate
    .ac: the readout (spaced vector names, parts, Cholesky) loses or doubles nothing."""
    assert lc.nyquist_failures(lc.nyquist_ratio(tt.loaded.noise, tt.shunt, "tt")) == []


def test_channel_current_is_antisymmetric(tt):
    """A current across a switch channel leaves the far end as it enters the near end
    (far/near = -1): in the quad it flows out of one core into the next."""
    for key in ("far_over_near_f0", "far_over_near_1mhz"):
        re_, im = tt.figures["shunt"][key]
        assert re_ == pytest.approx(-1, abs=1e-3) and abs(im) < 1e-3


def test_penalty_is_the_loadings(tt, nets):
    """The loaded core's 1/f^2 penalty at 1 MHz (the tank's sources, no switch channels) lies
    in [lo, hi] of what its loading predicts (bounds(): the linear equivalent's amplitude and
    frequency, plus the shunt's Nyquist noise); the channels add noise on top."""
    f = tt.figures
    p = f["penalty_db"]
    lo, hi = f["penalty_white_bounds_db"]
    assert lc.penalty_failures(p["carrier_white_1M_no_channels"], lo, hi) == []
    assert p["white_1M"] > p["white_1M_no_channels"] + 0.1              # channels: noise on top
    assert f["loaded"]["L_1M"] > f["loaded"]["no_channels"]["L_1M"]
    assert f["loaded"]["quad_bound"]["L_1M"] >= f["loaded"]["no_channels"]["L_1M"]
    assert lc.coverage_failures(tt.loaded.noise, nets[1]) == []


def test_no_channels_removes_exactly_the_switch_channels(tt, nets):
    srcs = phase_noise.sources(tt.loaded.isf, tt.loaded.noise)
    gone = sorted(s.name for s in srcs if lc.is_channel(s))
    pmos = [n for n, d in netlist.subckt_devices(nets[1]).items() if d["model"] == kit.PMOS_HV]
    assert gone == sorted(f"{m} channel ({n})" for m in pmos for n in ("outp", "outn"))
    assert not any(lc.is_channel(s) for s in srcs if not lc.switch_device(s.device))  # the core's XM* stay


# --- gates: just past each limit ---------------------------------------------------------
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_loading_gate_edges(side, past):
    lin = {"amp_drop": 0.05, "df_f": -0.02}
    k = 1 + side * (lc.LOAD_TOL + (1e-3 if past else -1e-3))
    assert bool(lc.loading_failures({"amp_drop": 0.05 * k, "df_f": -0.02}, lin)) is past
    assert bool(lc.loading_failures({"amp_drop": 0.05, "df_f": -0.02 * k}, lin)) is past
    j = 1 + side * (lc.DF_FORMULA_TOL + (1e-3 if past else -1e-3))
    assert bool(lc.loading_failures(lin, lin, {"df_f": -0.02 / j})) is past
    nan = float("nan")
    assert lc.loading_failures({"amp_drop": nan, "df_f": -0.02}, lin) and lc.loading_failures(lin, lin, {"df_f": nan})


@pytest.mark.parametrize("r, fails", [(1 + lc.NYQUIST_TOL - 1e-3, False), (1 + lc.NYQUIST_TOL + 1e-3, True),
                                      (1 - lc.NYQUIST_TOL + 1e-3, False), (1 - lc.NYQUIST_TOL - 1e-3, True),
                                      (float("nan"), True)])
def test_nyquist_gate_edges(r, fails):
    assert bool(lc.nyquist_failures({2e10: r, 1e9: 1.0})) is fails


@pytest.mark.parametrize("d, fails", [(0.1 - lc.PEN_TOL_DB + 0.01, False), (0.1 - lc.PEN_TOL_DB - 0.01, True),
                                      (0.4 + lc.PEN_TOL_DB - 0.01, False), (0.4 + lc.PEN_TOL_DB + 0.01, True),
                                      (float("nan"), True)])
def test_penalty_gate_edges(d, fails):
    assert bool(lc.penalty_failures(d, 0.1, 0.4)) is fails


def test_bounds_formula():
    """A 10 % amplitude drop alone costs 0.915 dB; a 5 % lower f0 gains 0.891 dB (C up by
    1/0.95^2); G RT = 0.1 adds up to 0.414 dB of the shunt's noise."""
    lo, hi = lc.bounds(0.9, 1.0, 0.1)
    assert lo == pytest.approx(0.915, abs=1e-3) and hi - lo == pytest.approx(0.414, abs=1e-3)
    assert lc.bounds(1.0, 0.95, 0.0)[0] == pytest.approx(-0.891, abs=1e-3)


# --- planted faults ------------------------------------------------------------------------
def test_planted_far_ends_at_ac_ground(tt, nets):
    """Far ends tied to AC ground (not the in-phase copies): the switch channel then loads the
    tank, and the loading gate, fed the in-phase shunt's linear equivalent, must catch it."""
    core, _, sw = nets
    far = lc.build(core, sw, RUNS / "fault" / "lc_core_far_ground.spice", far="ground")
    t = lc.core_tran(RUNS / "fault" / "tran", far, "tt")
    b = tt.tran["bare"]
    meas = {"amp_drop": 1 - t["amp"] / b["amp"], "df_f": t["f0"] / b["f0"] - 1}
    says = lc.loading_failures(meas, tt.figures["relative"]["linear"])
    record("fault_loaded_far_ground", {"check": "loaded core vs its in-phase shunt", "caught": bool(says),
                                        "says": "; ".join(says)})
    assert says
    assert meas["amp_drop"] > 2 * tt.figures["relative"]["loaded"]["amp_drop"]   # far larger


@pytest.mark.parametrize("dropped", ["XS1_MP1", "XS2_RSNI"])
def test_planted_switch_device_dropped(tt, nets, dropped):
    """A switch device silently left out of the noise sources: the coverage check names it;
    a hv pmos (a quarter of the p side's noise) also fails the Nyquist check."""
    dn = SimpleNamespace(sources=[s for s in tt.loaded.noise.sources if s.device != dropped])
    says = lc.coverage_failures(dn, nets[1])
    assert len(says) == 1 and says[0].startswith(dropped)
    nyq = lc.nyquist_failures(lc.nyquist_ratio(dn, tt.shunt, "tt"))
    if dropped == "XS1_MP1":
        assert nyq
    record(f"fault_loaded_dropped_{dropped.lower()}", {"check": "noise coverage / Nyquist", "caught": bool(says),
                                                        "says": "; ".join(says + nyq)})


def test_divider_devices_are_common_mode_pairs(tt):
    """The vsd divider (RD1, RD2) injects into vsd alone: its current reaches outp and outn in
    phase and equally at a balanced frozen point (weight +1, measured by the i(outp) - i(outn)
    read); a feed between vsd and a side's node sends a smaller share to the other side: RSPJ
    with the opposite sign (-0.28 at f0, tt), RSPI next to none (-8e-5 at tt, +3e-4 at ff)."""
    p = tt.figures["vsd_pairs_f0"]
    assert set(p) == {"XS1_RD1", "XS1_RD2", "XS1_RSPI", "XS1_RSPJ", "XS1_RSNI", "XS1_RSNJ"}, p
    assert p["XS1_RD1"] == pytest.approx(1, abs=0.02) and p["XS1_RD2"] == pytest.approx(1, abs=0.02)
    assert all(-0.5 < p[f"XS1_RS{s}J"] < 0 and abs(p[f"XS1_RS{s}I"]) < 0.01 for s in "PN")
