"""Hand analysis of the core and its coupling, from numbers measured on the kit, and the
reports it writes: reports/hand_analysis.md (estimates against each spec row) and
reports/coupled_model.md (the coupled-oscillator model, its plots and its transient checks).

    python -m orrery.hand [--flow build/main]     (after `python -m orrery.flow`; `make` runs both)

Inputs: the passive tank, its parts, the pair's excess noise factor (orrery/tank.py, at tt),
the switch device's on-resistance (benches/switch_ron.spice, tt/ss/ff), and the core's
extracted (C-only view) amplitude, frequency and power at tt from the flow's results.json.

Conventions (differential): R_d the tank's parallel resistance at the oscillation frequency,
A_d the differential peak amplitude, I_DC the tail current, P = VDD (I_DC + I_ref).
    eta_V = A_d / VDD,   eta_I = A_d / (R_d I_DC)   (hard switching: 2/pi)
    Leeson, tank noise 4kT/R_d times F = 1 + gamma (thesis eq. 2.1 with [41]):
        L(df) = 4kT R_d F / A_d^2 * (f0 / (2 Q df))^2
    FoM = L - 20 log10(f0/df) + 10 log10(P/1 mW), which for the core alone is
        FoM_min = 10 log10(kT F / (eta_I eta_V Q^2) / 1 mW)
The thesis's eq. 3.3 (and the issue) print 4kT there: eq. 3.2 carries (f0/(2Q df))^2, whose
1/4 cancels that 4 (tests/test_hand.py derives it with sympy); the 4kT form reads 6.02 dB
pessimistic and is printed beside ours.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import coupled as cm
from . import coupled_check as cc
from . import kit, measure, model_report, netlist, ngspice, spec, tank, write_atomic
from .inductor import Inductor2

K_B = tank.K_B  # J/K
OFFSET = 1e6  # Hz, the spec's phase-noise offset
SPREAD = 0.025  # the specification's worst-case relative tank spread (the ring_lock row's conditions)
LOCK_MARGIN = 1.3  # lock range over the worst-case mismatch, for the choice of r
QUAD_N = 4


def row_limit(rid: str) -> float:
    return next(r.limit for r in spec.load().rows if r.id == rid)


def db(x: float) -> float:
    return 10 * math.log10(x)


def leeson_db(R_d, A_d, f0, Q, F, T, df=OFFSET) -> float:
    return db(4 * K_B * T * R_d * F / A_d**2 * (f0 / (2 * Q * df)) ** 2)


def fom_db(L_db, f0, P, df=OFFSET) -> float:
    return L_db - 20 * math.log10(f0 / df) + db(P / 1e-3)


def fom_min_db(eta_i, eta_v, Q, F, T) -> float:
    return db(K_B * T * F / (eta_i * eta_v * Q**2) / 1e-3)


def switch_ron(run_root: Path) -> dict:
    """Ron (DC slope and 1 kHz AC) of sg13_hv_pmos at VDD, gate 0, bulk 2 VDD and VDD."""
    out = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = {c: pool.submit(ngspice.run, Path(run_root) / f"switch_ron_{c}", "switch_ron.spice", None,
                               kit.corner(c), 4, ()) for c in kit.CORNERS}
        for c, f in futs.items():
            out[c] = [{**r, "ron_w_kohm_um": r["ron_ohm"] * r["w_um"] / 1e3} for r in f.result()]
    return out


def analyse(tk: dict, core: dict, ron: dict) -> dict:
    """Every estimate from the measured numbers (pure: no simulation here)."""
    t, pair = tk["tank"], tk["pair"]
    T = pair["T_K"]
    f0 = core["f0_ghz"] * 1e9
    A_d, P = core["amp_v"], core["power_mw"] * 1e-3
    i_ref = pair["I_ref_A"]
    i_dc = P / kit.VDD - i_ref
    Q = t["Q_phase"]
    R_d = Q * 2 * math.pi * f0 * t["L_d_H"]  # the same Q at the (lower) oscillation frequency
    RT = R_d / 2
    F = 1 + pair["gamma"]
    eta_v = A_d / kit.VDD
    eta_i = A_d / (R_d * i_dc)
    L1 = leeson_db(R_d, A_d, f0, Q, F, T)
    h = {"T_K": T, "f0_Hz": f0, "A_d_V": A_d, "P_W": P, "I_dc_A": i_dc, "I_ref_A": i_ref,
         "Q": Q, "Q_parts": t["Q_parts"], "R_d_ohm": R_d, "RT_ohm": RT, "L_d_H": t["L_d_H"],
         "gamma": pair["gamma"], "F": F, "eta_v": eta_v, "eta_i": eta_i,
         "L1_db": L1, "fom_leeson_db": fom_db(L1, f0, P),
         "fom_leeson_core_db": fom_db(L1, f0, kit.VDD * i_dc),
         "fom_min_db": fom_min_db(eta_i, eta_v, Q, F, T),
         "fom_min_4kT_db": fom_min_db(eta_i, eta_v, Q, F, T) + db(4)}
    # tuning: the tank's C at vtune 0 / 2.4 V plus the C the active devices add, which the
    # schematic core's f0 at 1.2 V gives against the passive tank's resonance there
    # The coil's L rises with f (towards its self-resonance, the EM-fitted model): the tank
    # resonates with the coil's L at its own frequency, L_d(f) = L_d(f_res) L(f) / L(f_res)
    sz = tk["sizes"]
    coil = Inductor2(*(netlist.spice_value(sz[k]) for k in ("coil_w", "coil_s", "coil_d")), int(sz["coil_nr"]))

    def l_d(f):
        return t["L_d_H"] * coil.inductance(f) / coil.inductance(t["f_res_Hz"])

    f_sch = core["f0_sch_ghz"] * 1e9
    c_dev = 1 / ((2 * math.pi * f_sch) ** 2 * l_d(f_sch)) - t["C_total_F"]
    band = []
    for v in tk["tank_by_vtune"]:   # each end by a few fixed-point steps
        f = t["f_res_Hz"]
        for _ in range(8):
            f = 1 / (2 * math.pi * math.sqrt(l_d(f) * (v["C_total_F"] + c_dev)))
        band.append(f)
    h.update({"C_dev_F": c_dev, "band_est_Hz": [min(band), max(band)],
              "range_est_pct": (max(band) - min(band)) / 20e9 * 100,
              "power_nominal_W": kit.VDD * i_ref * (1 + pair["mirror_ratio"])})
    # coupling: the ring's worst case is a dual core with the whole spread (K = Q spread)
    K = Q * SPREAD
    r = cm.r_for_lock_margin(K, LOCK_MARGIN)
    pen = float(cm.penalty_db(K, r))
    k_trim = cm.k_for_penalty(r, row_limit("mc_trim_penalty"))
    gain_ideal = db(QUAD_N)
    h.update({"K_spread": K, "r": r, "r_lock": 1 / K, "RC_ohm": r * RT, "RC_lock_ohm": RT / K,
              "theta_deg": math.degrees(float(cm.theta(K, r))), "a": float(cm.amplitude_ratio(K, r)),
              "penalty_db": pen, "penalty_isf_db": float(cm.penalty_isf_db(K, r, pair["gamma"])),
              "gain_ideal_db": gain_ideal, "gain_untrimmed_db": gain_ideal - pen,
              "r_for_gain": cm.r_for_penalty(K, gain_ideal - row_limit("quad_pn_gain")),
              "residual_for_penalty": k_trim / Q, "L4_db": L1 - gain_ideal,
              "worst": {w.network: {"link": w.link, "drop": w.drop, "theta_deg": w.theta_deg,
                                    "pattern": [float(x) for x in w.f0s], "ties": w.ties}
                        for w in (cm.worst_case(n, SPREAD, Q, r) for n in cm.QUAD)}})
    h["switch"] = {c: {"ron_w_kohm_um": next(x["ron_w_kohm_um"] for x in rows if x["vbulk"] > 2 and x["w_um"] == 10),
                       "ron_w_bulk_vdd_kohm_um": next(x["ron_w_kohm_um"] for x in rows if x["vbulk"] < 2 and x["w_um"] == 10),
                       "ac_over_dc": max(x["ron_ac_ohm"] / x["ron_ohm"] for x in rows)}
                   for c, rows in ron.items()}
    for c, s in h["switch"].items():
        s["w_um_for_r"] = s["ron_w_kohm_um"] * 1e3 / h["RC_ohm"]
        s["w_um_for_lock"] = s["ron_w_kohm_um"] * 1e3 / h["RC_lock_ohm"]
    return h


def run(run_root: Path, flow_dir: Path, tk: dict | None = None) -> dict:
    """Measure (tank at tt unless `tk` holds tank.measure's figures already, switch at every
    corner) and analyse against the flow's core."""
    res = Path(flow_dir) / "results.json"
    if not res.is_file():
        raise FileNotFoundError(f"{res}: no flow results (run `python -m orrery.flow` first)")
    meas = json.loads(res.read_text())["meas"]
    sch = meas["schematic"]["tt"]
    # the C-only extracted view: the hand analysis's tank is the kit's parts plus the wiring's
    # capacitance; what the wiring's resistance costs is the RC view's (reports/lc_core.md)
    core = dict(meas["extracted_c"]["tt"], f0_sch_ghz=sch["f0_ghz"],
                band_sch_ghz=[min(sch["band"]["f0"]) / 1e9, max(sch["band"]["f0"]) / 1e9])
    tk = tk or tank.measure(Path(run_root) / "tank", "tt")
    return {"tank": tk, "core": core, **analyse(tk, core, switch_ron(Path(run_root) / "switch"))}


# ------------------------------------------------------------------ the reports
def _row_table(h: dict, s: spec.Spec) -> str:
    lo, hi = h["core"]["band_sch_ghz"]
    est = {"tuning_range": f"{h['range_est_pct']:.1f} % ({h['band_est_Hz'][0] / 1e9:.2f}-{h['band_est_Hz'][1] / 1e9:.2f} GHz); "
                           f"schematic measures {(hi - lo) / 20 * 100:.1f} % ({lo:.2f}-{hi:.2f} GHz)",
           "core_power": f"{h['power_nominal_W'] * 1e3:.2f} mW nominal, {h['P_W'] * 1e3:.2f} mW measured",
           "core_fom": f"{h['fom_leeson_db']:.1f} dBc/Hz (tank + pair; no tail noise)",
           "core_fom_stretch": f"{h['fom_leeson_db']:.1f} dBc/Hz (tank + pair; no tail noise)",
           "quad_pn_gain": f"{h['gain_untrimmed_db']:.2f} dB untrimmed at 2.5 %; {h['gain_ideal_db']:.2f} dB less the residual's penalty after trim",
           "ring_lock": f"locks with {LOCK_MARGIN:g}x margin at r = {h['r']:.2f} (K r = {h['K_spread'] * h['r']:.2f})",
           "mc_trim_penalty": f"<= {row_limit('mc_trim_penalty'):g} dB for a residual spread <= {h['residual_for_penalty'] * 100:.2f} % at r = {h['r']:.2f}",
           "quad_pn_stretch": f"{h['L4_db']:.1f} dBc/Hz (ideal 6.02 dB below {h['L1_db']:.1f})"}
    lines = ["| row | specification | frozen limit | hand estimate | frozen because |", "|---|---|---|---|---|"]
    for r in s.rows:
        op = {"max": "<=", "min": ">=", "band": ">="}[r.kind]
        lines.append(f"| {r.id} | {r.brief} | {op} {r.limit:g} {r.unit}{' (changed)' if r.changed else ''} | "
                     f"{est.get(r.id, '-')} | {r.reason or r.analysis} |")
    return "\n".join(lines)


def write_reports(h: dict, cases: dict) -> None:
    REP = model_report.REPORTS
    s = spec.load()
    sw = h["switch"]
    p = h["tank"]
    v12 = next(v for v in p["varactor"] if abs(v["vtune_V"] - kit.VDD) < 1e-9)
    text = f"""# Hand analysis: the core, the coupling, and the spec frozen from it

Regenerated by `make` (orrery/hand.py); every number is measured by that run, at tt
({h['T_K'] - 273.15:g} C) unless a corner is named. Kit benches: benches/tank_parts.spice,
tank_diff.spice, pair_noise.spice (orrery/tank.py), switch_ron.spice; the core's figures are the
flow's extracted view with wiring capacitance only (the tank here is the kit's parts).

## Measured on the kit (20 GHz)

| part | figure |
|---|---|
| coil (our lumped model fitted to the EM, d {p['sizes']['coil_d']}, w {p['sizes']['coil_w']}) | L {p['inductor']['L_H'] * 1e12:.1f} pH, Q {p['inductor']['Q']:.2f} (with its substrate branch) |
| varactor at vtune 1.2 V (gates at VDD) | C {v12['C_F'] * 1e15:.1f} fF, Q {v12['Q']:.1f} |
| cmim (one of two) | C {p['cmim']['C_F'] * 1e15:.2f} fF, Q {p['cmim']['Q']:.0f} |
| passive tank at vtune 1.2 V | f_res {p['tank']['f_res_Hz'] / 1e9:.3f} GHz, R_d {p['tank']['R_d_ohm']:.0f} ohm, Q {h['Q']:.2f} (phase slope) / {h['Q_parts']:.2f} (from the parts) |
| pair device at the balanced point | I_d {p['pair']['I_d_A'] * 1e3:.3f} mA, gm {p['pair']['gm_S'] * 1e3:.2f} mS, gamma {h['gamma']:.3f}, flicker corner {p['pair']['f_corner_Hz'] / 1e6:.1f} MHz |
| switch sg13_hv_pmos, L 0.4 um, bulk 2.4 V | Ron W {sw['tt']['ron_w_kohm_um']:.1f} / {sw['ss']['ron_w_kohm_um']:.1f} / {sw['ff']['ron_w_kohm_um']:.1f} kohm um (tt/ss/ff); bulk at 1.2 V: {sw['tt']['ron_w_bulk_vdd_kohm_um']:.1f} |

## The core (extracted, C only, tt)

f0 {h['f0_Hz'] / 1e9:.3f} GHz, A_d {h['A_d_V']:.3f} V, P {h['P_W'] * 1e3:.3f} mW, so I_DC = P/VDD - I_ref
= {h['I_dc_A'] * 1e3:.3f} mA. At f0 the tank's R_d = Q w L_d = {h['R_d_ohm']:.0f} ohm (RT = {h['RT_ohm']:.0f} ohm
single-ended). eta_V = {h['eta_v']:.3f}, eta_I = {h['eta_i']:.3f} (hard switching: {2 / math.pi:.3f}), F = 1 + gamma = {h['F']:.3f}.

| estimate | value |
|---|---|
| Leeson L(1 MHz) | {h['L1_db']:.1f} dBc/Hz |
| FoM from it (P with I_ref) | {h['fom_leeson_db']:.1f} dBc/Hz |
| FoM_min = 10 log10(kT F/(eta_I eta_V Q^2)/1 mW) | {h['fom_min_db']:.1f} dBc/Hz (= Leeson with the core's own power: {h['fom_leeson_core_db']:.1f}) |
| the same with 4kT (eq. 3.3 as printed) | {h['fom_min_4kT_db']:.1f} dBc/Hz |
| tuning band from the tank's C plus the devices' {h['C_dev_F'] * 1e15:.1f} fF | {h['band_est_Hz'][0] / 1e9:.2f}-{h['band_est_Hz'][1] / 1e9:.2f} GHz ({h['range_est_pct']:.1f} %) |

Not in these estimates: the tail mirror's noise (its flicker, times the mirror ratio, reaches the
tank through the tail node) and the pair's flicker upconversion; the FoM row's limit leaves
them {s.rows[[r.id for r in s.rows].index('core_fom')].limit - h['fom_leeson_db']:.1f} dB.

## The coupling (model: reports/coupled_model.md)

The specification's worst case is a 2.5 % tank spread; the ring's worst pattern is two dual cores
each with the whole spread, so K = Q x 0.025 = {h['K_spread']:.3f} and the ring locks for r < 1/K = {h['r_lock']:.2f}.
Chosen: the largest r (the narrowest switch, least capacitance on the tank) that keeps a
{LOCK_MARGIN:g}x lock range at that spread, r = {h['r']:.2f}: RC = r RT = {h['RC_ohm']:.0f} ohm per switch, theta
{h['theta_deg']:.1f} deg, a = {h['a']:.3f}, penalty {h['penalty_db']:.2f} dB by eq. 3.68 ({h['penalty_isf_db']:.2f} dB before its
cos^2 psi ~ a step, with the measured gamma).

| | value |
|---|---|
| quad-core gain, untrimmed, worst 2.5 % | 6.02 - {h['penalty_db']:.2f} = {h['gain_untrimmed_db']:.2f} dB |
| r for a 5.2 dB gain untrimmed | {h['r_for_gain']:.2f} (RC {h['r_for_gain'] * h['RT_ohm']:.0f} ohm) |
| residual spread after trim for <= 0.8 dB at the chosen r | {h['residual_for_penalty'] * 100:.2f} % |
| switch W for RC = {h['RC_ohm']:.0f} ohm (bulk 2.4 V, tt / ss / ff) | {sw['tt']['w_um_for_r']:.0f} / {sw['ss']['w_um_for_r']:.0f} / {sw['ff']['w_um_for_r']:.0f} um |
| switch W at the lock limit RC = {h['RC_lock_ohm']:.0f} ohm (tt / ss / ff) | {sw['tt']['w_um_for_lock']:.0f} / {sw['ss']['w_um_for_lock']:.0f} / {sw['ff']['w_um_for_lock']:.0f} um |
| quad-core L(1 MHz), ideal | {h['L4_db']:.1f} dBc/Hz |

So the 5.2 dB gain needs the trim (untrimmed it would need r = {h['r_for_gain']:.2f}, a switch
{sw['ss']['ron_w_kohm_um'] * 1e3 / (h['r_for_gain'] * h['RT_ohm']):.0f} um wide at ss), and the trim must leave no more than {h['residual_for_penalty'] * 100:.2f} % between the four
tanks. The switch's DC Ron is a lower bound on its resistance over the swing (bulk at 2 VDD, it
conducts over part of the cycle only) and its capacitance is not in these figures. The
co-design (reports/coupling.md) measured both: a switch at the tank's 1.2 V with its gate and well
at AC ground loads an in-phase tank more than it couples, so the cell drawn there is AC-coupled at
1.7 V with its gate and well following the channel; its lock range and r are measured there.

## The spec, frozen

Every row keeps the specification's figure; the reason is the estimate beside it.

{_row_table(h, s)}
"""
    write_atomic(REP / "hand_analysis.md", text)
    model_report.write(h, cases)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--flow", type=Path, default=kit.BUILD / "main", help="the flow's run folder")
    ap.add_argument("--out", type=Path, default=None, help="run folder (default FLOW/hand)")
    args = ap.parse_args(argv)
    out = args.out or args.flow / "hand"
    try:
        h = run(out, args.flow)
        cases = cc.short_form(out / "coupled", measure.jobs())
        write_atomic(out / "hand.json", json.dumps(h, indent=1, default=float))
        write_reports(h, cases)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"[orrery] hand analysis FAILED: {e}", file=sys.stderr)
        return 1
    print(summary(h))
    return 0


def summary(h: dict) -> str:
    w = h["worst"]
    return "\n".join([
        "HAND ANALYSIS (tt; reports/hand_analysis.md)",
        f"  tank Q {h['Q']:.2f} (parts {h['Q_parts']:.2f}), R_d {h['R_d_ohm']:.0f} ohm at f0 {h['f0_Hz'] / 1e9:.2f} GHz, "
        f"gamma {h['gamma']:.3f}, eta_I {h['eta_i']:.3f}, eta_V {h['eta_v']:.3f}",
        f"  Leeson L(1 MHz) {h['L1_db']:.1f} dBc/Hz, FoM {h['fom_leeson_db']:.1f} dBc/Hz "
        f"(FoM_min {h['fom_min_db']:.1f}; with 4kT {h['fom_min_4kT_db']:.1f})",
        f"  coupling: K(2.5 %) {h['K_spread']:.3f}, chosen r {h['r']:.2f} (RC {h['RC_ohm']:.0f} ohm), "
        f"penalty {h['penalty_db']:.2f} dB untrimmed, gain {h['gain_untrimmed_db']:.2f} dB; "
        f"trim residual <= {h['residual_for_penalty'] * 100:.2f} % for 0.8 dB",
        "  worst 2.5 % patterns: " + "; ".join(
            f"{n} {v['link']} {'no lock' if math.isnan(v['theta_deg']) else format(v['theta_deg'], '.1f') + ' deg'} "
            f"({''.join('+' if x > 1 else '-' for x in v['pattern'])})"
            for n, v in w.items())])


if __name__ == "__main__":
    sys.exit(main())
