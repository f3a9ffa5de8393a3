"""orrery.tank: the kit measurements behind the core's hand analysis, each held to an
independent figure tightly enough to catch a factor of 2 or a swapped sense."""
import math
import re

import pytest

from orrery import kit, ngspice, tank
from orrery.inductor import Inductor2
from orrery.netlist import spice_value

F = tank.F_PARTS
W = 2 * math.pi * F


@pytest.fixture(scope="module")
def tt(tank_tt):
    """measure() at tt, shared with the hand analysis's tests; (result, run root)."""
    return tank_tt


def _bench_params(bench: str) -> dict[str, float]:
    text = (ngspice.BENCHES / bench).read_text()
    return {k.lower(): spice_value(v) for line in re.findall(r"^\.param (.*)$", text, re.M)
            for k, v in (kv.split("=") for kv in line.split())}


# --- the extraction on ideal one-ports (no kit) -------------------------------------
def test_extraction_on_ideal_parts(tmp_path):
    p = _bench_params("tank_cal.spice")
    rows = ngspice.run(tmp_path, "tank_cal.spice", None, None, expect=None, support=tank.PORTS)
    groups = tank.split(rows, "points")
    assert [n for n, _ in groups] == [1, 481]
    for n, grp in groups:  # the one-point and the swept path of tank_ports.ngs
        ports = tank.ports(grp)
        y = {x: tank.at(f, v, F) if n > 1 else v[0] for x, (f, v) in ports.items()}
        q_rc = 1 / (W * p["rc_r"] * p["rc_c"])
        rc = tank.cap(F, y["rc"])
        assert rc["Q"] == pytest.approx(q_rc, rel=1e-3)
        assert rc["C_F"] == pytest.approx(p["rc_c"] / (1 + 1 / q_rc**2), rel=1e-3)
        lr = tank.coil(F, y["lr"])
        assert lr["L_H"] == pytest.approx(p["lr_l"], rel=1e-3)
        assert lr["Q"] == pytest.approx(W * p["lr_l"] / p["lr_r"], rel=1e-3)
        c = tank.cap(F, y["c"])  # differential drive of a floating C reads C, not 2C or C/2
        assert c["C_F"] == pytest.approx(p["c_c"], rel=1e-4) and c["Q"] == math.inf
        ll = tank.coil(F, y["ll"])  # two grounded coils seen differentially: in series
        assert ll["L_H"] == pytest.approx(2 * p["ll_l"], rel=1e-3)
        assert ll["Q"] == pytest.approx(W * p["ll_l"] / p["ll_r"], rel=1e-3)
    res = tank.resonance(*tank.ports(groups[1][1])["rlc"])
    f0 = 1 / (2 * math.pi * math.sqrt(p["rlc_l"] * p["rlc_c"]))
    assert res["f_res_Hz"] == pytest.approx(f0, rel=1e-4)
    assert res["R_d_ohm"] == pytest.approx(p["rlc_r"], rel=1e-3)
    assert res["Q_phase"] == pytest.approx(p["rlc_r"] * math.sqrt(p["rlc_c"] / p["rlc_l"]), rel=1e-3)


def test_capacitive_port_is_not_a_resonance(tmp_path):
    rows = ngspice.run(tmp_path, "tank_cal.spice", None, None, expect=None, support=tank.PORTS)
    with pytest.raises(ngspice.BenchError, match="one parallel resonance"):
        tank.resonance(*tank.ports(tank.split(rows, "points")[1][1])["c"])


# --- sizes from the schematic ----------------------------------------------------------
GOOD = """.subckt lc_core vdd vss vtune iref outp outn
XM1 outp outn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XM2 outn outp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XM3 tail iref vss vss sg13_lv_nmos w=36u l=0.5u ng=12 m=1
XM4 iref iref vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XL1 vdd outp vss inductor w=10u s=2.1u d=100u nr_r=1 m=1
XL2 vdd outn vss inductor w=10u s=2.1u d=100u nr_r=1 m=1
XC1 outp outn cap_cmim w=3u l=3u m=1
XC2 outn outp cap_cmim w=3u l=3u m=1
XC3 outp vtune outn vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
.ends
"""


def test_core_sizes(tmp_path):
    f = tmp_path / "core.spice"
    f.write_text(GOOD)
    s = tank.core_sizes(f)
    assert (s["coil_d"], s["var_nx"], s["c2_w"], s["pair_w"]) == ("100u", "10", "3u", "12u")
    assert float(s["mirror_ratio"]) == 12  # (36/0.5) / (3/0.5)


@pytest.mark.parametrize("old, new, needle", [
    ("XC1 outp outn", "XC1 outp vss", "XC1 is cap_cmim on \\['outp', 'vss'\\]"),
    ("XC3 outp vtune outn vss", "XC3 vtune outp outn vss", "XC3"),
    ("XC3 outp", "XCX outp", "no instance XC3"),
    ("XL2 vdd outn vss inductor w=10u", "XL2 vdd outn vss inductor w=12u", "XL1 and XL2 differ"),
    ("XM2 outn outp tail vss sg13_lv_nmos w=12u", "XM2 outn outp tail vss sg13_lv_nmos w=1x2u",
     "XM2 w='1x2u' is not a SPICE number"),
])
def test_core_sizes_rejects_a_wrong_netlist(tmp_path, old, new, needle):
    f = tmp_path / "core.spice"
    f.write_text(GOOD.replace(old, new))
    with pytest.raises(ValueError, match=needle) as e:
        tank.core_sizes(f)
    assert str(f) in str(e.value)


# --- the parts at 20 GHz -------------------------------------------------------------
def test_inductor_against_its_formulas(tt):
    r, _ = tt
    s = r["sizes"]
    ind = Inductor2(*(spice_value(s[k]) for k in ("coil_w", "coil_s", "coil_d")), int(s["coil_nr"]))
    # from the model's elements: Ls, Rdc, R1 || L1 in series; the LB end's substrate branch
    series = 1j * W * ind.ls() + ind.r_dc() + 1 / (1 / ind.r1() + 1 / (1j * W * ind.l1()))
    shunt = ind.r_sub() + 1 / (1j * W * ind.c_end())
    z = 1 / (1 / series + 1 / shunt)
    assert r["inductor"]["L_H"] == pytest.approx(z.imag / W, rel=2e-3)
    assert r["inductor"]["Q"] == pytest.approx(z.imag / z.real, rel=2e-3)
    assert r["inductor"]["Q"] < 0.9 * series.imag / series.real  # the substrate branch does cost Q


def test_cmim_against_the_kit_card(tt):
    """C = CJ*w*l + CJSW*2(w+l) (w, l in um) and its series R1 from the kit's model files."""
    r, _ = tt
    lib = (kit.models_dir() / "capacitors_mod.lib").read_text()
    card = re.search(r"\.model cmim_core C \((.*)\)", lib).group(1)
    cjsw = spice_value(re.search(r"CJSW=(\S+)", card).group(1))
    r1 = spice_value(re.search(r"\.subckt cap_cmim .*?\nR1 PLUS 1 r=(\S+)", lib, re.S).group(1))
    corner_lib = (kit.models_dir() / "cornerCAP.lib").read_text()
    carea = spice_value(re.search(r"\.LIB cap_typ\n\.param cap_carea = (\S+)", corner_lib).group(1))
    w_um, l_um = (spice_value(r["sizes"][k]) * 1e6 for k in ("c1_w", "c1_l"))
    c = carea * w_um * l_um + cjsw * 2 * (w_um + l_um)
    assert r["cmim"]["C_F"] == pytest.approx(c, rel=1e-3)
    assert r["cmim"]["Q"] == pytest.approx(1 / (W * r1 * c), rel=1e-2)  # finite: 55 mOhm in series


def test_varactor_sense_and_tank_resonance(tt):
    """The varactor's C falls as the well rises above the gates (accumulation to depletion),
    and at every vtune the tank resonates where its parts say: 1/(2 pi sqrt(L_d C_total))."""
    r, _ = tt
    var = r["varactor"]
    assert [v["vtune_V"] for v in var] == [0.0, kit.VDD, 2 * kit.VDD]
    assert var[0]["C_F"] > var[1]["C_F"] > var[2]["C_F"] > 0
    assert all(5 < v["Q"] < 100 for v in var)
    for v, t in zip(var, r["tank_by_vtune"]):
        assert t["vtune_V"] == pytest.approx(v["vtune_V"])
        # series L_d against the parallel view costs 1/(2 Q_L^2), about 0.25 % here
        assert t["f_lc_Hz"] / t["f_res_Hz"] - 1 == pytest.approx(0.5 / t["Q_L"] ** 2, abs=1e-3)
        assert t["C_var_F"] == pytest.approx(v["C_F"], rel=0.02)  # 20 GHz vs f_res: nearly flat


# --- the passive tank -------------------------------------------------------------
def test_tank_q_two_ways(tt):
    r, _ = tt
    for t in r["tank_by_vtune"]:
        assert t["Q_phase"] == pytest.approx(t["Q_parts"], rel=0.01)    # the tank is its parts
        assert t["R_d_ohm"] == pytest.approx(t["QwL_d_ohm"], rel=0.02)  # R = Q w L, lumped
        assert t["Q_phase"] > t["Q_lumped"]  # the coil's dispersion steepens the phase slope
        assert t["p_var"] + t["p_c1"] + t["p_c2"] == pytest.approx(1)
    assert r["tank"] is r["tank_by_vtune"][1] and r["tank"]["vtune_V"] == kit.VDD


def test_doubled_cmim_detunes_tank_as_expected(tt):
    r, root = tt
    base = r["tank"]
    sizes = dict(r["sizes"], c1_m="2")
    moved = tank.tank(root / "tank_c1x2", kit.corner("tt"), sizes)[1]
    c_c1 = base["C_total_F"] * base["p_c1"]
    # the coil's L falls with f below its self-resonance (the model's, fitted to the EM): the
    # new resonance where the lower f meets the coil's L there (a few fixed-point steps)
    s = r["sizes"]
    coil = Inductor2(*(spice_value(s[k]) for k in ("coil_w", "coil_s", "coil_d")), int(s["coil_nr"]))
    expect = base["f_res_Hz"]
    for _ in range(8):
        expect = base["f_res_Hz"] * math.sqrt(base["C_total_F"] / (base["C_total_F"] + c_c1)
                                               * coil.inductance(base["f_res_Hz"]) / coil.inductance(expect))
    shift, want = moved["f_res_Hz"] - base["f_res_Hz"], expect - base["f_res_Hz"]
    assert want < -0.02 * base["f_res_Hz"]
    assert shift == pytest.approx(want, rel=0.03)
    assert moved["p_c1"] == pytest.approx(2 * moved["p_c2"], rel=1e-3)


# --- the pair device's noise ---------------------------------------------------------
def test_pair_noise(tt):
    r, _ = tt
    p = r["pair"]
    assert p["readout_cal"] == pytest.approx(1, abs=0.01)  # 4kT/R through the same readout
    assert p["gm_S"] == pytest.approx(p["gm_dc_S"], rel=0.01)  # AC gm against a DC difference
    assert 2 * p["I_d_A"] == pytest.approx(p["I_tail_A"], rel=0.01)  # half the core's tail each
    assert p["I_tail_A"] == pytest.approx(p["mirror_ratio"] * p["I_ref_A"], rel=0.2)
    # white from 1 to 10 GHz: a 1/f tail of a few % and nothing else
    assert p["S_id_1GHz_A2_per_Hz"] / p["S_id_10GHz_A2_per_Hz"] - 1 < 0.05
    assert p["white_fit_residual"] < 2e-3
    assert p["gamma"] == pytest.approx(p["S_id_white_A2_per_Hz"] / (4 * tank.K_B * 300.15 * p["gm_S"]))
    assert 0.5 < p["gamma"] < 1.5
    # flicker: the corner where S = 2 S_white, against the 1/f fit below 100 kHz extrapolated
    assert p["flicker_slope"] == pytest.approx(-1, abs=0.1)
    assert p["f_corner_Hz"] == pytest.approx(p["f_corner_fit_Hz"], rel=0.05)
    s_1m = p["S_id_white_A2_per_Hz"] * (1 + p["f_corner_fit_Hz"] / 1e6)
    assert p["S_id_1MHz_A2_per_Hz"] == pytest.approx(s_1m, rel=0.05)


def test_wider_pair_device_doubles_gm(tt):
    r, root = tt
    s = r["sizes"]
    wide = dict(s, pair_w=f"{2 * spice_value(s['pair_w']):g}", pair_ng=str(2 * int(s["pair_ng"])))
    p2 = tank.pair_noise(root / "pair_x2", kit.corner("tt"), wide, root / "netlist" / "lc_core.spice")
    p = r["pair"]
    assert p2["gm_S"] == pytest.approx(2 * p["gm_S"], rel=0.01)
    assert p2["I_d_A"] == pytest.approx(2 * p["I_d_A"], rel=0.01)
    assert p2["S_id_white_A2_per_Hz"] == pytest.approx(2 * p["S_id_white_A2_per_Hz"], rel=0.01)
    assert p2["gamma"] == pytest.approx(p["gamma"], rel=0.01)
