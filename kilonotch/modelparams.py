import argparse
import json
import sys

import numpy as np

from kilonotch import budget

LEVELS = (0.0, 0.2, 0.4, 0.6, 0.8)   # V diff: the model's gsw0..gsw4 and ota_swing's levels
INTEGRATOR = {"Ca0": 1, "Cb0": 1, "Cr": 1, "top1 wiring (est.)": 1,
              "Cx": 2, "Cd": 2, "top2 wiring (est.)": 2}
OTA_TERMS = [("A1 integrating", 1, "p1", "a1"), ("A2 held, Cr samples", 1, "p2", "a2"),
             ("A2 integrating", 2, "p1", "a2"), ("A1 held, Cx samples", 2, "p2", "a1"),
             ("A2 held, Cd samples", 2, "p2", "a2"),
             ("A2 on v1 in p1 (cross)", 1, "p1", "a2"), ("A1 on v1 in p2 (cross)", 1, "p2", "a1"),
             ("A1 on v2 in p1 (cross)", 2, "p1", "a1")]


def fig(figures, key):
    """A figure that must be there and finite."""
    if key not in figures:
        raise KeyError(f"modelparams: figure {key} is missing")
    value = float(figures[key])
    if not np.isfinite(value):
        raise ValueError(f"modelparams: figure {key} = {value} is not finite")
    return value


def settling_residual(tau_ns, p1_ns):
    """Residual of a small step at the end of p1: one pole of time constant tau_ns."""
    if tau_ns <= 0.0 or p1_ns <= 0.0:
        raise ValueError(f"modelparams: tau_ns {tau_ns}, p1_ns {p1_ns} must be positive")
    return float(np.exp(-p1_ns / tau_ns))


def slew_onset(step_v, tail_ua, steer_ua):
    """Step (V diff) that steers the pair fully: step x (Itail/2) / steered current,
    the steered current being the step's, linear in the step (design review, finding 34)."""
    for name, value in (("step_v", step_v), ("tail_ua", tail_ua), ("steer_ua", steer_ua)):
        if not np.isfinite(value) or value == 0.0:
            raise ValueError(f"modelparams: {name} = {value} must be finite and not zero")
    if tail_ua < 0.0 or steer_ua < 0.0:
        raise ValueError(f"modelparams: tail {tail_ua} uA, steered {steer_ua} uA must be positive")
    return abs(step_v) * (tail_ua / 2.0) / steer_ua


def feedback_factors(p):
    """Each integrator's feedback factor in p1, beta = 1/(1 + cp + sum ck), as kn_model's."""
    b1 = 1.0 / (1.0 + p["cp1"] + p["ca1"] + p["cb1"] + p["cr1"])
    b2 = 1.0 / (1.0 + p["cp2"] + p["cx2"] + p["cd2"])
    return b1, b2


def slew_onsets(figures, p):
    """(vsl1, vsl2): A2's onset from its pair's currents in the settle run; A1's the
    same OTA at its own feedback factor, the pair's input being beta x the step."""
    vsl2 = slew_onset(fig(figures, "settle.step_v"), fig(figures, "settle.pair_tail_ua"),
                      fig(figures, "settle.pair_steer_lin_ua"))
    b1, b2 = feedback_factors(p)
    if not (0.0 < b1 <= 1.0 and 0.0 < b2 <= 1.0):
        raise ValueError(f"modelparams: feedback factors {b1}, {b2} are not in (0, 1]")
    return vsl2 * b2 / b1, vsl2


def unit_farads(figures):
    cu = fig(figures, "core_ratio.unit_ff") * 1e-15
    if cu <= 0.0:
        raise ValueError(f"modelparams: unit {cu} F is not positive")
    return cu


def v_to_input(cu):
    """Input volts per volt of v1, v2 (Ci_k g_k), by budget.branch_gains."""
    g1, g2 = budget.branch_gains(cu)
    return budget.UNITS["ci1"] * cu * g1, budget.UNITS["ci2"] * cu * g2


def noise_rows(figures, temp_c):
    """[(term, integrator, in-band input power V^2, kind)] at the corner: kT/C of each
    branch and the OTAs' sampled noise (ESTIMATE)."""
    cu = unit_farads(figures)
    temp = 273.15 + temp_c
    gain = v_to_input(cu)
    rows = [(name, INTEGRATOR[name], p, "ktc") for name, _, p in budget.ktc_lines(cu, temp)]
    for name, k, ph, ota in OTA_TERMS:
        s = fig(figures, f"ota_noise.sn_dv{k}_{ph}_{ota}_uv") * 1e-6
        rows.append((name, k, (s * gain[k - 1]) ** 2 * budget.IN_BAND, "ota"))
    return rows


def noise(figures, temp_c):
    """Noise in 200 kHz about fs/4, dBFS, and the model's sn1, sn2 (V rms per update)."""
    rows = noise_rows(figures, temp_c)
    gain = v_to_input(unit_farads(figures))
    total = {kind: sum(p for _, _, p, kd in rows if kd == kind) for kind in ("ktc", "ota")}
    out = {"noise_dbfs": budget.dbfs(total["ktc"] + total["ota"]),
           "noise_ktc_dbfs": budget.dbfs(total["ktc"]),
           "noise_ota_dbfs": budget.dbfs(total["ota"])}
    for k in (1, 2):
        for kind in ("ktc", "ota"):
            p = sum(pw for _, i, pw, kd in rows if i == k and kd == kind)
            out[f"sn{k}_{kind}"] = float(np.sqrt(p / budget.IN_BAND) / gain[k - 1])
        out[f"sn{k}"] = float(np.hypot(out[f"sn{k}_ktc"], out[f"sn{k}_ota"]))
    return out


def params(figures, temp_c):
    """The model's plusargs (model_iface.md names) at one corner."""
    cr = fig(figures, "core_ratio.cr_ci1")
    u = budget.UNITS
    p = {"ca1": u["ca0"] / u["cr"] * cr, "cb1": u["cb0"] / u["cr"] * cr, "cr1": cr,
         "cx2": fig(figures, "core_ratio.cx_ci2"), "cd2": fig(figures, "core_ratio.cd_ci2"),
         "cp1": fig(figures, "ota_swing.cp1"), "cp2": fig(figures, "ota_swing.cp2")}
    for k, level in enumerate(LEVELS):
        p[f"gsw{k}"] = level
        p[f"ga{k}"] = min(fig(figures, f"ota_swing.ga1_{k}"), fig(figures, f"ota_swing.ga2_{k}"))
    es = settling_residual(fig(figures, "settle.tau_ns"), fig(figures, "settle.p1_ns"))
    p["es1"] = p["es2"] = es
    p["vsl1"], p["vsl2"] = slew_onsets(figures, p)
    p["vclip"] = fig(figures, "ota_swing.vclip")
    # offsets of one fixed-seed mismatch draw at the corner
    p["vos"] = -fig(figures, "comparator_mm.comp_offset_mv") * 1e-3
    p["os1"] = fig(figures, "offsets.os1_mv") * 1e-3
    p["os2"] = fig(figures, "offsets.os2_mv") * 1e-3
    n = noise(figures, temp_c)
    p["sn1"], p["sn2"] = n["sn1"], n["sn2"]
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description="The model's parameters and the noise estimate from block figures (docs/noise.md).")
    ap.add_argument("figures", help="JSON {bench.name: value}")
    ap.add_argument("--temp", type=float, default=85.0, help="degrees C (default 85)")
    args = ap.parse_args(argv)
    with open(args.figures) as fh:
        figures = json.load(fh)
    for k, v in params(figures, args.temp).items():
        print(f"{k} = {v:.6g}")
    print(f"\nNoise at {args.temp:g} C, unit {fig(figures, 'core_ratio.unit_ff'):.2f} fF, "
          "referred to the input, 200 kHz about fs/4 (ESTIMATE)")
    for name, k, p, kind in noise_rows(figures, args.temp):
        print(f"  {name:<26} v{k}  {kind:<4} {budget.dbfs(p):7.2f} dBFS")
    for k, v in noise(figures, args.temp).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
