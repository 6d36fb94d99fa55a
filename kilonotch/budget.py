import argparse
import os
import re
from datetime import datetime, timezone

import numpy as np

from kilonotch import loop, measure
from kilonotch.gen_core import GROUPS, UNIT_W, counts, read_units

K_B = 1.380649e-23                  # J/K
T_HOT = 273.15 + 85.0               # K, the noise corner's temperature
FS_HZ = measure.FS_HZ
CHANNEL_HZ = 2.0 * measure.BAND_HZ  # 200 kHz around fs/4
IN_BAND = CHANNEL_HZ / (FS_HZ / 2.0)
FS_POWER = loop.FS_VOLTS ** 2 / 2.0  # V^2 of a 0 dBFS sine

# OTA worst DC gain, dB: ota bench with the 192 um nmos cascodes and the 42-finger tail,
# signoff sim at each corner, extracted core, ibias 20 uA, 2026-12-22 16:29 to 16:30 UTC
OTA_GAIN_DB = {"tt": 63.5, "ss_cold": 64.2, "ss_hot": 61.1, "ff_hot": 62.1}
# ring-down of the same run (extracted core, all effects), for comparison
RINGDOWN = {"tt": (-0.186, 0.9988), "ss_cold": (-0.148, 0.9992),
            "ss_hot": (-0.179, 0.9986), "ff_hot": (-0.162, 0.9983)}
CORNER_CAP = {"tt": "nom", "ss_cold": "high", "ss_hot": "high", "ff_hot": "low"}

# Summing nodes, measured: ota_swing's cp1, cp2 x Ci at ff_hot (1.78, 1.68 of 497 fF),
# extracted core, run of 2026-12-22 02:30 UTC
CP1 = 0.88e-12                      # sum1 (0.83 pF at tt)
CP2 = 0.84e-12                      # sum2
# Top plates: the drawn core's wiring to vss (signoff extract of kn_core,
# 2026-12-21 23:39 UTC), rounded up
CT1 = 30e-15                        # top1, switched like a branch
CT2 = 50e-15                        # top2
C_LP = 120e-15                      # an output: CMFB sense unit, wire, drains
C_CMP = 10e-15                      # comparator input on out2

# OTA noise factors (kn_ota.spice, tt, first cut; the 1.3x OTA scales all three alike)
GAMMA = 2.0 / 3.0
NF = 1.0 + (3.5 + 1.2) / 2.6
# the OTAs' noise from .noise at ff_hot, 85 C, unit 62.09 fF (docs/noise.md, model/ota_noise.sp
# through kilonotch.modelparams, runs of 2026-12-22 02:01 to 02:17 UTC)
OTA_NOISE_DOTNOISE = {"ff_hot": (62.09e-15, -60.77)}

# architecture, section "Budgets": notch lines, % of fs/4
ALLOC = {"gain": 0.20, "mismatch": 0.10, "coupling": 0.10, "settling": 0.02,
         "injection": 0.08}
ALLOC_SUM = 0.50
RADIUS_TARGET = (0.995, 1.002)
NOISE_BOUND_DBFS = -64.0
NOISE_UNDER_Q_DB = 10.0

COUPLING_LIMIT_FF = 0.6             # a side across Ci2 (architecture); not extracted yet
SETTLE_ERR = 1e-4                   # resid_p1_pct 0.009 % at ss_hot, settle bench, 07:28 UTC

# Injection (ESTIMATE). Bottom-plate sampling: the early switches open first with
# their channel at vcmi or the virtual ground, so their charge is signal-independent
# to first order. What moves with the signal: the share of t2s's channel charge left
# on the floating top2 plate, which follows the bottom-plate TG's Ron (it varies with
# out1 and out2). Taken as INJ_SHARE_PER_V of the larger channel charge per volt.
COX = 3.9 * 8.854e-12 / 4.148e-9    # F/m^2, sw_tox_lv_nom of the kit's 1.8 V devices
VT_LVT = 0.40                       # V, both lvt devices (estimate)
VDD_MAX, VCMI = 1.89, 0.60
Q_N = COX * 16e-6 * 0.15e-6 * (VDD_MAX - VCMI - VT_LVT)  # t2s: nfet_01v8_lvt 16/0.15
Q_P = COX * 32e-6 * 0.35e-6 * (VCMI - VT_LVT)            # t2s: pfet_01v8_lvt 32/0.35
INJ_SHARE_PER_V = 0.02
LEAK_A = 1e-9                       # A a summing node: a bound far above junction leakage


def unit_counts():
    """Units a side of each group, from circuit/kn_core.units (gen_core's map).
    If the sides differ, the mean: the differential loop sees the mean ratio."""
    c = counts(read_units())
    return ({g: (c[g + "p"] + c[g + "n"]) / 2.0 for g in GROUPS},
            [g for g in GROUPS if c[g + "p"] != c[g + "n"]])


UNITS, UNEQUAL = unit_counts()


# --------------------------------------------------------------------------
# the kit's MIM model
# --------------------------------------------------------------------------

def kit_mim(pdk_root=None):
    """sky130_fd_pr__cap_mim_m3_1 from the kit's model files (combined/continuous):

        C = sw_cap_mim_ca (w + dw)(l + dw) (1 + sw_mm_cmim / sqrt((w + dw)(l + dw)) g),
        g ~ N(0, 1), w, l and dw in um, mismatch_factor = 1 (sky130.lib.spice).

    Returns {"ca": {corner: F/um2}, "dw": {corner: um}, "mm": sw_mm_cmim}. Raises
    RuntimeError if a file or parameter is missing or the model has another form.
    """
    root = os.path.join(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A", "libs.tech", "combined", "continuous")

    def read(name):
        try:
            with open(os.path.join(root, name)) as fh:
                return fh.read()
        except OSError as err:
            raise RuntimeError(f"the kit's MIM model is not readable: {err}") from err

    model = read("models_capacitors.spice")
    block = model.split(".subckt  sky130_fd_pr__cap_mim_m3_1")[-1].split(".ends")[0]
    if "sw_mm_cmim/sqrt(wc*lc*mult)" not in block.replace(" ", ""):
        raise RuntimeError("cap_mim_m3_1 in models_capacitors.spice has no "
                           "sw_mm_cmim/sqrt(wc*lc*mult) term: the mismatch form differs")
    found = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", read("models_global.spice"))
    if not found:
        raise RuntimeError("sw_mm_cmim not found in models_global.spice")
    out = {"ca": {}, "dw": {}, "mm": float(found.group(1))}
    num = r"([-+0-9.eE]+)"
    for corner in ("nom", "low", "high"):
        text = read(f"parameters_cap_{corner}.spice")
        for key, par in (("ca", "sw_cap_mim_ca"), ("dw", "sw_cap_mim_dw")):
            m = re.search(par + r"\s*=\s*\{" + num + r"\+corner_factor\*" + num + r"\}", text)
            if not m:
                raise RuntimeError(f"{par} not found in parameters_cap_{corner}.spice")
            value = float(m.group(1)) + float(m.group(2))     # corner_factor = 1
            out[key][corner] = value * (1.0 if key == "ca" else 1e6)   # F/um2, um
    return out


def unit_width(cu, mim):
    """Drawn square side (um) of a unit of cu farads at the nominal corner."""
    return np.sqrt(cu / mim["ca"]["nom"]) - mim["dw"]["nom"]


def unit_at(cu, corner, mim):
    """Capacitance (F) of the unit drawn for cu farads, at a cap corner."""
    return mim["ca"][corner] * (unit_width(cu, mim) + mim["dw"][corner]) ** 2


def unit_sigma(cu, mim):
    """Relative sigma of one unit: sw_mm_cmim / sqrt(area in um2)."""
    return mim["mm"] / (unit_width(cu, mim) + mim["dw"]["nom"])


# --------------------------------------------------------------------------
# poles
# --------------------------------------------------------------------------

def notch_radius(r=loop.R_COEF, x=loop.X_COEF, D=loop.D_COEF, m1=1.0, p1=1.0,
                 m2=1.0, p2=1.0):
    """Notch error (% of fs/4) and radius of the upper pole, exact roots."""
    b = m1 + m2 + p2 * D
    c = m1 * (m2 + p2 * D) - p1 * p2 * x * r
    z = np.roots([1.0, -b, c])
    z = z[np.argmax(z.imag)]
    return (np.angle(z) / (np.pi / 2.0) - 1.0) * 100.0, float(abs(z))


def integrator_mp(a0, ci, cp, cin):
    """Pole M and gain P of a finite-gain integrator (module docstring)."""
    beta = ci / (ci + cp + cin)
    beta_h = ci / (ci + cp)
    return (1.0 + 1.0 / (a0 * beta_h)) / (1.0 + 1.0 / (a0 * beta)), 1.0 / (1.0 + 1.0 / (a0 * beta))


def cin1(cu):
    return (UNITS["ca0"] + UNITS["cb0"] + UNITS["cr"]) * cu + CT1


def cin2(cu):
    return (UNITS["cx"] + UNITS["cd"]) * cu + CT2


def gain_mp(gain_db, cu):
    a0 = 10.0 ** (gain_db / 20.0)
    m1, p1 = integrator_mp(a0, UNITS["ci1"] * cu, CP1, cin1(cu))
    m2, p2 = integrator_mp(a0, UNITS["ci2"] * cu, CP2, cin2(cu))
    return {"m1": m1, "p1": p1, "m2": m2, "p2": p2}


def gain_line(gain_db, cu):
    """Notch and radius with both OTAs at gain_db, units of cu farads."""
    return notch_radius(**gain_mp(gain_db, cu))


def mismatch_sigmas(cu, mim):
    """Sigma of D's relative error and of (dR - d), the radius's, for the
    differential loop: each side's ratio from its own units (each drawn alone),
    and the differential coefficient is the mean of the two sides' (1/sqrt(2))."""
    s = unit_sigma(cu, mim) / np.sqrt(2.0)
    n = UNITS
    sig_d = s * np.sqrt(1 / n["cd"] + 1 / n["ci2"])
    # dR - d = dCx + dCr - dCi1 - dCd: Ci2 cancels
    sig_rd = s * np.sqrt(1 / n["cx"] + 1 / n["cr"] + 1 / n["ci1"] + 1 / n["cd"])
    return sig_d, sig_rd


def mismatch_line(cu, mim, k=3.0):
    """k sigma: the notch (D moved) and the radius range (R moved)."""
    sig_d, sig_rd = mismatch_sigmas(cu, mim)
    notch, _ = notch_radius(D=loop.D_COEF * (1 + k * sig_d))
    _, r_lo = notch_radius(r=loop.R_COEF * (1 - k * sig_rd))
    _, r_hi = notch_radius(r=loop.R_COEF * (1 + k * sig_rd))
    return notch, r_lo, r_hi


def coupled_xd(cu, ff_ci2=0.0, ff_cd=0.0):
    """x and D with ff_ci2 fF a side from top2 to out2 (acts as Ci2) and ff_cd fF
    from top2 to the other side's Cd plate (acts as -Cd)."""
    ci2 = UNITS["ci2"] * cu + ff_ci2 * 1e-15
    return -UNITS["cx"] * cu / ci2, -(UNITS["cd"] * cu - ff_cd * 1e-15) / ci2


def coupling_line(cu, ff_ci2=0.0, ff_cd=0.0):
    x, D = coupled_xd(cu, ff_ci2, ff_cd)
    return notch_radius(x=x, D=D)


def settling_line(e_s):
    """A transfer short by e_s: x and D both (1 - e_s)."""
    return notch_radius(x=loop.X_COEF * (1 - e_s), D=loop.D_COEF * (1 - e_s))


def injection_error(cu):
    """Relative errors of D from injection and from leakage (ESTIMATES)."""
    cd = UNITS["cd"] * cu
    return INJ_SHARE_PER_V * max(Q_N, Q_P) / cd, LEAK_A * (0.5 / FS_HZ) / cd


def injection_line(cu):
    inj, leak = injection_error(cu)
    return notch_radius(D=loop.D_COEF * (1 - inj - leak))


def all_lines(cu, corner, mim, sign_r=0.0):
    """Every line at once, exact roots: corner's OTA gain and capacitance, the
    coupling limit, settling, injection, and 3 sigma of mismatch that lowers the
    notch (sign_r = -1 or +1 also moves R by 3 sigma of dR - d)."""
    cw = unit_at(cu, CORNER_CAP[corner], mim)
    sig_d, sig_rd = mismatch_sigmas(cu, mim)
    inj, leak = injection_error(cu)
    x, D = coupled_xd(cw, ff_ci2=COUPLING_LIMIT_FF)
    x *= 1 - SETTLE_ERR
    D *= (1 - SETTLE_ERR) * (1 - inj - leak) * (1 - 3 * sig_d)
    r = loop.R_COEF * (1 + sign_r * 3 * sig_rd)
    return notch_radius(r=r, x=x, D=D, **gain_mp(OTA_GAIN_DB[corner], cw))


# --------------------------------------------------------------------------
# noise
# --------------------------------------------------------------------------

def ktc_in_band(c, gain, temp=T_HOT):
    """In-band input noise (V^2, differential) of a branch of c farads a side
    whose charge reaches the input with gain (V per C): 2 kT c a cycle and a
    side, both sides, 200 kHz of fs/2."""
    return 2.0 * 2.0 * K_B * temp * c * gain ** 2 * IN_BAND


def branch_gains(cu):
    """Volts at the input per coulomb at each summing node, at fs/4."""
    g1 = 1.0 / (UNITS["ca0"] * cu)
    g2 = UNITS["ci1"] * abs(1j - 1) / (UNITS["ca0"] * UNITS["cx"] * cu)
    return g1, g2


def v2_to_input():
    """|z - 1| / (a |x|) at fs/4: a v2 error referred to the input."""
    return abs(1j - 1) / (loop.A_COEF * abs(loop.X_COEF))


def ktc_lines(cu, temp=T_HOT):
    """[(branch, C a side, in-band V^2)] of every switched branch."""
    g1, g2 = branch_gains(cu)
    rows = [("Ca0", UNITS["ca0"] * cu, g1), ("Cb0", UNITS["cb0"] * cu, g1),
            ("Cr", UNITS["cr"] * cu, g1), ("Cx", UNITS["cx"] * cu, g2),
            ("Cd", UNITS["cd"] * cu, g2),
            ("top1 wiring (est.)", CT1, g1), ("top2 wiring (est.)", CT2, g2)]
    return [(name, c, ktc_in_band(c, g, temp)) for name, c, g in rows]


def ota_lines(cu, temp=T_HOT):
    """[(term, in-band V^2)] of the OTAs' sampled noise (hand ESTIMATE, docs/code.md)."""
    g1, g2 = branch_gains(cu)
    kt = K_B * temp * GAMMA * NF
    ci1, ci2 = UNITS["ci1"] * cu, UNITS["ci2"] * cu
    cx, cd, cr = UNITS["cx"] * cu, UNITS["cd"] * cu, UNITS["cr"] * cu

    def integrating(ci, cp, cin, cl):
        beta = ci / (ci + cp + cin)
        return kt * beta / (2.0 * (cl + ci * (cp + cin) / (ci + cp + cin)))

    def holding(ci, cp, cl):
        beta_h = ci / (ci + cp)
        return kt / (2.0 * beta_h * (cl + ci * cp / (ci + cp)))

    vs1 = integrating(ci1, CP1, cin1(cu), C_LP)
    vo1 = holding(ci1, CP1, C_LP + cx)
    vs2 = integrating(ci2, CP2, cin2(cu), C_LP + C_CMP)
    vo2 = holding(ci2, CP2, C_LP + C_CMP + cd + cr)
    rows = [("A1 integrating", cin1(cu) ** 2 * vs1, g1),
            ("A1 held, Cx samples", cx ** 2 * vo1, g2),
            ("A2 integrating", cin2(cu) ** 2 * vs2, g2),
            ("A2 held, Cd samples", cd ** 2 * vo2, g2),
            ("A2 held, Cr samples", cr ** 2 * vo2, g1)]
    # the sides' charges are opposite: the difference has 4 x a side's variance
    return [(name, 4.0 * q2 * g ** 2 * IN_BAND) for name, q2, g in rows]


def dbfs(power):
    return 10.0 * np.log10(power / FS_POWER)


def noise_at(cu_nom, mim, ota_share=None, corner="low"):
    """(kT/C, OTAs, total) in-band power at a cap corner, 85 C. ota_share None:
    the OTA estimate; a number: that fraction of kT/C."""
    cu = unit_at(cu_nom, corner, mim)
    ktc = sum(p for _, _, p in ktc_lines(cu))
    ota = sum(p for _, p in ota_lines(cu)) if ota_share is None else ktc * ota_share
    return ktc, ota, ktc + ota


def quantization_noise(levels, n=65536, f_hz=5.05e6):
    """[(level, SNDR, in-band noise dBFS)] of the ideal loop, tone on the bin
    nearest f_hz, Hann, from reset, phase 0."""
    f = round(f_hz / FS_HZ * n) / n
    out = []
    for level in levels:
        bits, _, _ = loop.run_loop(loop.tone(n, f, loop.dbfs_to_fs(level)))
        sndr = measure.sndr_db(bits, f)
        out.append((level, sndr, measure.tone_dbfs(bits, f) - sndr))
    return out


def smallest(ok, lo, hi):
    """Smallest value in [lo, hi] for which ok (monotonic) holds, by bisection."""
    if not ok(hi):
        raise ValueError(f"nothing up to {hi:g} meets the line")
    for _ in range(60):
        mid = np.sqrt(lo * hi)
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


# --------------------------------------------------------------------------
# report
# --------------------------------------------------------------------------

ROW = "{:<40} {:>8} {:>15} {:>6} {:>7}"


def report_notch(cu, unit_ff, mim):
    print("\nNotch error (% of fs/4) and radius, exact roots of the FE pole equations")
    print(ROW.format("line", "notch", "radius", "alloc", "margin"))
    gains = {}
    for corner, gdb in OTA_GAIN_DB.items():
        gains[corner] = gain_line(gdb, unit_at(cu, CORNER_CAP[corner], mim))
        nt, rad = gains[corner]
        print(ROW.format(f"OTA gain, {corner} {gdb} dB", f"{nt:+.3f}", f"{rad:.4f}",
                         f"{ALLOC['gain']:.2f}", f"{ALLOC['gain'] - abs(nt):+.3f}")
              + "   ring-down {:+.3f} %, {:.4f}".format(*RINGDOWN[corner]))
    nt, rad = gain_line(60.0, cu)
    print(ROW.format("OTA gain, 60 dB (the row's floor)", f"{nt:+.3f}", f"{rad:.4f}",
                     f"{ALLOC['gain']:.2f}", f"{ALLOC['gain'] - abs(nt):+.3f}"))
    worst = min(gains, key=lambda k: gains[k][0])
    mm_nt, r_lo, r_hi = mismatch_line(cu, mim)
    lines = [("capacitor mismatch, 3 sigma", mm_nt, f"{r_lo:.4f}..{r_hi:.4f}", "mismatch")]
    for name, (nt, rad), key in (
            (f"coupling across Ci2, {COUPLING_LIMIT_FF} fF a side",
             coupling_line(cu, ff_ci2=COUPLING_LIMIT_FF), "coupling"),
            (f"settling, e_s {SETTLE_ERR * 100:g} % on x and D", settling_line(SETTLE_ERR),
             "settling"),
            ("injection and leakage (estimate)", injection_line(cu), "injection")):
        lines.append((name, nt, f"{rad:.4f}", key))
    for name, nt, rad, key in lines:
        shown = f"+-{nt:.3f}" if key == "mismatch" else f"{nt:+.3f}"
        print(ROW.format(name, shown, rad, f"{ALLOC[key]:.2f}", f"{ALLOC[key] - abs(nt):+.3f}"))
    total = abs(gains[worst][0]) + sum(abs(nt) for _, nt, _, _ in lines)
    print(ROW.format(f"sum of lines (gain at {worst})", f"-{total:.3f}", "",
                     f"{ALLOC_SUM:.2f}", f"{ALLOC_SUM - total:+.3f}"))
    nt = min(all_lines(cu, c, mim)[0] for c in OTA_GAIN_DB)
    rads = [all_lines(cu, c, mim, s)[1] for c in OTA_GAIN_DB for s in (-1, 1)]
    print(ROW.format("all lines at once, worst corner", f"{nt:+.3f}",
                     f"{min(rads):.4f}..{max(rads):.4f}", f"{ALLOC_SUM:.2f}",
                     f"{ALLOC_SUM - abs(nt):+.3f}")
          + f"   radius target {RADIUS_TARGET[0]}..{RADIUS_TARGET[1]}")

    print(f"\nPer fF and per line (unit {unit_ff:g} fF)")
    for what, kw in (("top2 to out2 (acts as Ci2)", {"ff_ci2": 1.0}),
                     ("top2 to the other side's Cd (acts as -Cd)", {"ff_cd": 1.0})):
        per = coupling_line(cu, **kw)[0]
        print(f"  {what:<42} {per:+.4f} % a fF a side; the {ALLOC['coupling']} % line "
              f"allows {ALLOC['coupling'] / abs(per):.2f} fF")
    es = smallest(lambda e: abs(settling_line(1.0 / e)[0]) <= ALLOC["settling"], 10.0, 1e7)
    print(f"  settling: the {ALLOC['settling']} % line allows e_s <= {100.0 / es:.4f} %")
    inj, leak = injection_error(cu)
    print(f"  injection: channel charge n {Q_N * 1e15:.1f} fC, p {Q_P * 1e15:.1f} fC; "
          f"{INJ_SHARE_PER_V * 100:g} %/V of the larger: D error {inj * 100:.4f} %; "
          f"leakage {LEAK_A * 1e9:g} nA: {leak * 100:.5f} % (estimates)")
    s_u = unit_sigma(cu, mim)
    sig_d, sig_rd = mismatch_sigmas(cu, mim)
    side = s_u * np.sqrt(1 / UNITS["cd"] + 1 / UNITS["ci2"])
    print(f"  mismatch: unit sigma {s_u * 100:.4f} % (sw_mm_cmim {mim['mm'] * 100:.2f} % um "
          f"/ sqrt(area)); Cd/Ci2 a side {side * 100:.4f} %, differential {sig_d * 100:.4f} %; "
          f"dR - d differential {sig_rd * 100:.4f} %")


def report_noise(cu, unit_ff, mim, ota_share):
    cl = unit_at(cu, "low", mim)
    print("\nNoise at 85 C, referred to the input, both sides, 200 kHz of fs/2, dBFS")
    g1, g2 = branch_gains(cu)
    print(f"  integrator 2's charge reaches the input {g2 / g1:.3f} x integrator 1's "
          f"(Ci1 |z-1| / Cx); a v2 error |z-1| / (a |x|) = {v2_to_input():.2f} x "
          "(architecture: about 2.8)")
    row = "  {:<30} {:>9} {:>10} {:>10}"
    print(row.format("branch", "C a side", f"{unit_ff:g} fF", f"{cl * 1e15:.1f} fF"))
    for (name, c, p), (_, _, pl) in zip(ktc_lines(cu), ktc_lines(cl)):
        print(row.format(name, f"{c * 1e15:.0f} fF", f"{dbfs(p):.1f}", f"{dbfs(pl):.1f}"))
    for (name, p), (_, pl) in zip(ota_lines(cu), ota_lines(cl)):
        print(row.format(name + " (est.)", "", f"{dbfs(p):.1f}", f"{dbfs(pl):.1f}"))
    nom, low = noise_at(cu, mim, ota_share, "nom"), noise_at(cu, mim, ota_share, "low")
    how = "estimate" if ota_share is None else f"{ota_share * 100:g} % of kT/C"
    for i, name in enumerate(("kT/C", f"OTAs ({how})", "total (estimate)")):
        print(row.format(name, "", f"{dbfs(nom[i]):.2f}", f"{dbfs(low[i]):.2f}"))
    print(f"  OTAs / kT/C: {nom[1] / nom[0]:.2f} at {unit_ff:g} fF, {low[1] / low[0]:.2f} "
          f"at {cl * 1e15:.1f} fF (gamma {GAMMA:.2f}, nf {NF:.2f}, output load "
          f"{C_LP * 1e15:.0f} fF besides the core)")
    for corner, (c_dn, ota_dn) in OTA_NOISE_DOTNOISE.items():
        hand = dbfs(sum(p for _, p in ota_lines(c_dn)))
        print(f"  OTAs by .noise, {corner} at {c_dn * 1e15:.2f} fF: {ota_dn:.2f} dBFS; this "
              f"estimate there {hand:.2f} dBFS, {hand - ota_dn:+.2f} dB off")
    k27 = [sum(p for _, _, p in ktc_lines(c, 273.15 + 27.0)) for c in (cu, cl)]
    print(f"  kT/C at 27 C, for comparison: {dbfs(k27[0]):.2f} and {dbfs(k27[1]):.2f} dBFS")

    q = quantization_noise(list(np.arange(-10.0, 0.01, 0.5)))
    peak = max(q, key=lambda t: t[1])
    at6 = [t for t in q if t[0] == -6.0][0]
    print("\nIdeal loop (kilonotch/loop.py), 65536 cycles, Hann, tone on the bin nearest "
          "5.05 MHz, phase 0")
    print(f"  peak of -10..0 dBFS in 0.5 dB steps: {peak[0]:+.1f} dBFS, SNDR {peak[1]:.2f} dB, "
          f"in-band quantization noise {peak[2]:.2f} dBFS")
    print(f"  -6 dBFS: SNDR {at6[1]:.2f} dB, in-band quantization noise {at6[2]:.2f} dBFS")
    for lv, sndr, qn in (peak, at6):
        with_t = qn + sndr - 10.0 * np.log10(10.0 ** (qn / 10.0) + low[2] / FS_POWER)
        print(f"  {lv:+.1f} dBFS with the low-capacitance total added: SNDR {with_t:.2f} dB")
    bound = min(NOISE_BOUND_DBFS, min(peak[2], at6[2]) - NOISE_UNDER_Q_DB)
    print(f"  bound: <= {NOISE_BOUND_DBFS:g} dBFS and {NOISE_UNDER_Q_DB:g} dB under "
          f"{min(peak[2], at6[2]):.2f}: {bound:.2f} dBFS. Low-capacitance corner, 85 C: "
          f"total {dbfs(low[2]):.2f} dBFS, margin {bound - dbfs(low[2]):+.2f} dB")
    return bound, low


def report_unit(cu, unit_ff, mim, ota_share, bound, low):
    mm_nt = mismatch_line(cu, mim)[0]
    cu_mm = smallest(lambda c: mismatch_line(c, mim)[0] <= ALLOC["mismatch"], 1e-15, 1e-12)
    cu_nz = smallest(lambda c: dbfs(noise_at(c, mim, ota_share)[2]) <= bound, 1e-15, 1e-12)
    cu_kt = smallest(lambda c: dbfs(noise_at(c, mim, 0.0)[2]) <= bound, 1e-15, 1e-12)
    print("\nSmallest unit (fF, nominal)")
    print(f"  mismatch, 3 sigma notch <= {ALLOC['mismatch']} %: {cu_mm * 1e15:.1f} fF; "
          f"{unit_ff:g} fF gives {mm_nt:.3f} %, margin {ALLOC['mismatch'] - mm_nt:+.3f} %")
    print(f"  noise, kT/C + OTAs at the low-capacitance corner, 85 C, <= {bound:.2f} dBFS: "
          f"{cu_nz * 1e15:.1f} fF; {unit_ff:g} fF margin {bound - dbfs(low[2]):+.2f} dB")
    print(f"  noise, kT/C alone, same corner: {cu_kt * 1e15:.1f} fF; {unit_ff:g} fF margin "
          f"{bound - dbfs(low[0]):+.2f} dB")
    for what, need in (("mismatch and kT/C", max(cu_mm, cu_kt)),
                       ("mismatch, kT/C and the OTAs' estimate", max(cu_mm, cu_nz))):
        verdict = "holds" if need <= cu * (1 + 1e-9) else "is too small"
        print(f"  unit {unit_ff:g} fF {verdict} for {what} (needs {need * 1e15:.1f} fF)")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Error budget of kilonotch from the "
                                 "Forward-Euler pole equations (docs/code.md).")
    ap.add_argument("--unit-ff", type=float, default=2.0 * (UNIT_W + 0.15) ** 2,
                    help="unit capacitance, fF (nominal; default: the drawn unit, UNIT_W)")
    ap.add_argument("--ota-share", type=float, default=None,
                    help="OTAs' noise as a fraction of kT/C (default: the estimate)")
    args = ap.parse_args(argv)
    cu = args.unit_ff * 1e-15
    try:
        mim = kit_mim()
    except RuntimeError as err:
        print(f"budget: {err}")
        return 1
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cl = unit_at(cu, "low", mim)
    print(f"kilonotch budget, {stamp}: unit {args.unit_ff:g} fF, cap_mim_m3_1 "
          f"{unit_width(cu, mim):.3f} um square; {cl * 1e15:.2f} fF at the low-capacitance "
          f"corner ({(1 - cl / cu) * 100:.1f} % small), {unit_at(cu, 'high', mim) * 1e15:.2f} fF "
          "at the high")
    print("units a side (circuit/kn_core.units): "
          + ", ".join(f"{g} {UNITS[g]:g}" for g in GROUPS)
          + (f"; SIDES DIFFER in {', '.join(UNEQUAL)} (mean used)" if UNEQUAL else ""))
    report_notch(cu, args.unit_ff, mim)
    bound, low = report_noise(cu, args.unit_ff, mim, args.ota_share)
    report_unit(cu, args.unit_ff, mim, args.ota_share, bound, low)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
