import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from typing import NamedTuple

import numpy as np

from kilonotch import budget, measure
from kilonotch.loop import dbfs_to_fs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, p) for p in
           ("model/kn_model_top.sv", "model/kn_model.sv", "rtl/kn_ctrl.sv")]
BUILD_DIR = os.path.join(ROOT, "build", "model")
SIM_NAME = "kn_model_sim"

N_FFT = 65536           # record and tone grid: tones sit on bins of N_FFT
RST_LEN = 2             # cycles of rst_n low at a reset
RESET_CYCLES = 8        # kn_ctrl: rst_int falls 8 falling edges after rst_n rises
KICK_DELAY = 8          # kn_ctrl: kick 8 cycles after rst_int falls
CONVERT_AT = RST_LEN + RESET_CYCLES
KICK_AT = CONVERT_AT + KICK_DELAY
SKIP = 64               # cycles left to the loop after reset before a record

# model/kn_model.sv's parameters and their defaults (the ideal first cut)
PARAMS = dict(ca1=0.25, cb1=0.25, cr1=1.0, cx2=2.0, cd2=2.0, cp1=0.0, cp2=0.0,
              gsw0=0.0, gsw1=0.2, gsw2=0.4, gsw3=0.6, gsw4=0.8,
              ga0=200.0, ga1=200.0, ga2=200.0, ga3=200.0, ga4=200.0,
              es1=0.0, es2=0.0, vsl1=1.0e3, vsl2=1.0e3, vclip=1.0, vos=0.0, os1=0.0, os2=0.0,
              sn1=0.0, sn2=0.0, seed=1)

# fixed stimuli of the figures
SNDR_BIN = 16547        # fs/4 + 49.7 kHz; its third harmonic folds to fs/4 - 149 kHz
SWEEP_DBFS = (-60.0, -50.0, -40.0, -30.0, -20.0, -12.0, -6.0, -4.0, -3.0, -2.0, -1.0, -0.5, 0.0)
IM3_BINS = (16384 + 61, 16384 + 103)    # products at +19 and +145 bins
IM3_DBFS = -12.0
IM3_PHASE2 = 1.0        # rad, tone 2 against tone 1
RING_FIT_FROM = 4       # cycles after the kick
RING_CYCLES = 200
OVL_DBFS = 3.0
OVL_CYCLES = 1024
OVL_TAIL_DBFS = -6.0
OVL_RANGE = 1.1         # normal range: 1.1 x the clean run's peak |v1|, |v2|
OVL_MAX_RECOVERY = 4096


class Run(NamedTuple):
    """One model run: bits y[n] (+-1), and with states=True the controls
    ctl[n] (4 rst_int + 2 loop_en + kick, as latched for cycle n) and the
    states v1[n], v2[n] (V differential); else those are None."""
    bits: np.ndarray
    ctl: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


def build(out_dir=BUILD_DIR, jobs=2):
    """Verilate model/kn_model_top.sv with kn_model and kn_ctrl into out_dir
    (rebuilt only when a source is newer); returns the simulator's path.
    Each build has its own object folder and the simulator is moved into
    place whole, so builds started at once do not clash."""
    sim = os.path.join(out_dir, SIM_NAME)
    if os.path.exists(sim) and all(os.path.getmtime(s) <= os.path.getmtime(sim) for s in SOURCES):
        return sim
    os.makedirs(out_dir, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out_dir, prefix="obj_") as obj:
        new = os.path.join(obj, SIM_NAME)
        cmd = ["verilator", "--binary", "--timing", "-j", str(jobs), "-Wno-fatal",
               "--top-module", "kn_model_top", *SOURCES, "--Mdir", obj, "-o", new]
        res = subprocess.run(cmd, capture_output=True, text=True)
        if res.returncode != 0 or not os.path.exists(new):
            raise RuntimeError(f"verilator failed ({res.returncode}):\n{res.stdout[-3000:]}{res.stderr[-3000:]}")
        os.replace(new, sim)
    return sim


def _plusargs(params):
    out = []
    for name, value in (params or {}).items():
        if name not in PARAMS:
            raise ValueError(f"unknown model parameter {name!r} (known: {', '.join(PARAMS)})")
        out.append(f"+{name}={float(value)!r}")
    return out


def run(params=None, cycles=N_FFT, mode="convert", tones=(), overload=None,
        changes=(), states=False, sim=None, workdir=None):
    """Run the model once.

    params    model parameters by name (PARAMS; missing ones keep their default)
    cycles    cycles to run and return
    mode      "convert" or "ringdown" from cycle 0
    tones     up to two (amplitude in full-scale units, bin of N_FFT[, phase rad])
    overload  (amplitude, start cycle, count): tone 1 at that amplitude for
              count cycles from start, then its own again
    changes   ((cycle, mode), ...): at each cycle rst_n falls for RST_LEN
              cycles with the new mode
    states    also return ctl, v1, v2
    """
    sim = sim or build()
    if len(tones) > 2:
        raise ValueError("run: at most two tones")
    modes = {"convert": 0, "ringdown": 1}
    args = [f"+cycles={int(cycles)}", f"+rst_len={RST_LEN}", f"+mode={modes[mode]}",
            f"+states={1 if states else 0}", *_plusargs(params)]
    for i, t in enumerate(tones, start=1):
        args += [f"+a{i}={float(t[0])!r}", f"+k{i}={int(t[1])}"]
        if len(t) > 2:
            args.append(f"+ph{i}={float(t[2])!r}")
    if overload is not None:
        amp, start, count = overload
        args += [f"+ovl_amp={float(amp)!r}", f"+ovl_start={int(start)}", f"+ovl_cycles={int(count)}"]
    if len(changes) > 8:
        raise ValueError("run: at most 8 mode changes")
    for i, (at, md) in enumerate(changes, start=1):
        args += [f"+chg{i}={int(at)}", f"+mode{i}={modes[md]}"]
    with tempfile.TemporaryDirectory(dir=workdir) as tmp:
        out = os.path.join(tmp, "out.txt")
        res = subprocess.run([sim, f"+out={out}", *args], capture_output=True, text=True)
        if res.returncode != 0:
            raise RuntimeError(f"model run failed ({res.returncode}): {res.stderr[-2000:]}")
        if states:
            data = np.loadtxt(out, ndmin=2)
        else:
            with open(out, "rb") as fh:
                raw = fh.read()
    if states:
        if data.shape[0] != cycles:
            raise RuntimeError(f"model run wrote {data.shape[0]} lines, expected {cycles}")
        return Run(2.0 * data[:, 0] - 1.0, data[:, 1].astype(int), data[:, 2], data[:, 3])
    lines = raw.count(b"\n")
    bits = np.frombuffer(raw, dtype=np.uint8)[0::2]
    if bits.size != cycles or lines != cycles:
        raise RuntimeError(f"model run wrote {lines} lines, expected {cycles}")
    return Run(np.where(bits == ord("1"), 1.0, -1.0), None, None, None)


def tone_input(cycles, amplitude_fs, k, phase=0.0):
    """The top's input in full-scale units, cycle by cycle (as u_of computes it)."""
    n = np.arange(cycles, dtype=np.int64)
    return amplitude_fs * np.cos(2.0 * np.pi * ((k * n) % N_FFT) / N_FFT + phase)


def model_poles(params=None, swing1=0.0, swing2=0.0):
    """Poles of the opened resonator (y = 0, u = 0) of the model's equations,
    with the OTA gains at output swings swing1, swing2:

        v1' = p1 v1 + g1 cr1 v2
        v2' = (p2 - g2 cd2) v2 - g2 cx2 v1
        z^2 - (p1 + p2 - g2 cd2) z + p1 (p2 - g2 cd2) + g1 g2 cr1 cx2 = 0
    """
    c = dict(PARAMS, **(params or {}))
    p1, g1 = _leak_gain(c, swing1, c["ca1"] + c["cb1"] + c["cr1"], c["cp1"], c["es1"])
    p2, g2 = _leak_gain(c, swing2, c["cx2"] + c["cd2"], c["cp2"], c["es2"])
    a = p2 - g2 * c["cd2"]
    return np.roots([1.0, -(p1 + a), p1 * a + g1 * g2 * c["cr1"] * c["cx2"]])


def _leak_gain(c, swing, sum_ck, cp, es):
    sw = [c[f"gsw{i}"] for i in range(5)]
    ga = [c[f"ga{i}"] for i in range(5)]
    a = 10.0 ** (np.interp(abs(swing), sw, ga) / 20.0)
    m, g = budget.integrator_mp(a, 1.0, cp, sum_ck)
    return m, g * (1.0 - es)


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------

def _window(start):
    return slice(start, start + N_FFT)


def sndr_sweep(params=None, sim=None):
    """SNDR against level: one tone on bin SNDR_BIN, N_FFT cycles from
    SKIP cycles after reset, each level of SWEEP_DBFS."""
    w = _window(CONVERT_AT + SKIP)
    f = SNDR_BIN / N_FFT
    rows, streams = [], {}
    for lv in SWEEP_DBFS:
        r = run(params, cycles=w.stop, tones=[(dbfs_to_fs(lv), SNDR_BIN)], sim=sim)
        bits = r.bits[w]
        rows.append(dict(level_dbfs=lv, sndr_db=measure.sndr_db(bits, f),
                         tone_dbfs=measure.tone_dbfs(bits, f)))
        streams[f"sweep_{lv:+.1f}"] = bits
    peak = max(rows, key=lambda x: x["sndr_db"])
    at = {x["level_dbfs"]: x["sndr_db"] for x in rows}
    return dict(sweep=rows, sndr_peak_db=peak["sndr_db"], sndr_peak_level_dbfs=peak["level_dbfs"],
                sndr_m6_db=at[-6.0], sndr_m40_db=at[-40.0], sndr_m60_db=at[-60.0],
                tone_bin=SNDR_BIN), streams


def im3(params=None, sim=None):
    """IM3 of two IM3_DBFS tones on IM3_BINS: products at 2 f1 - f2 and
    2 f2 - f1 sit in band, apart from the tones, from fs/4 and from the
    third-order terms that fold back around fs/4 (3 f, 2 f1 + f2, f1 + 2 f2
    alias to fs/4 - 3 d, fs/4 - 2 d1 - d2, fs/4 - d1 - 2 d2 for tones at
    fs/4 + d)."""
    k1, k2 = IM3_BINS
    d1, d2 = k1 - N_FFT // 4, k2 - N_FFT // 4
    products = {2 * d1 - d2, 2 * d2 - d1}
    folded = {-3 * d1, -3 * d2, -2 * d1 - d2, -d1 - 2 * d2, d1, d2, 0}
    if min(abs(p - q) for p in products for q in folded) <= 2:
        raise ValueError("im3: a product's bins meet a tone, fs/4 or a folded third-order term")
    a = dbfs_to_fs(IM3_DBFS)
    w = _window(CONVERT_AT + SKIP)
    r = run(params, cycles=w.stop, tones=[(a, k1), (a, k2, IM3_PHASE2)], sim=sim)
    bits = r.bits[w]
    lv = measure.im3_levels_dbfs(bits, k1 / N_FFT, k2 / N_FFT)
    return dict(im3_dbfs=max(lv), im3_lower_dbfs=lv[0], im3_upper_dbfs=lv[1],
                tone_bins=list(IM3_BINS), tone_dbfs=IM3_DBFS), {"im3": bits}


def _ring_fit(v2, kick_at):
    x = v2[kick_at + RING_FIT_FROM: kick_at + RING_FIT_FROM + RING_CYCLES]
    if x.size != RING_CYCLES:
        raise ValueError(f"ring-down: record holds {x.size} cycles after the kick, need {RING_CYCLES}")
    return measure.ringdown_fit(x)


def _kick_cycle(ctl, start):
    kicks = np.flatnonzero(ctl[start:] & 1) + start
    if kicks.size != 1 and (kicks.size == 0 or kicks[1] - kicks[0] == 1):
        raise ValueError(f"ring-down: kick not found once after cycle {start} (found {kicks[:4]})")
    return int(kicks[0])


def ringdown(params=None, sim=None):
    """Ring-down notch: reset, kick from kn_ctrl, v2 fitted once a cycle from
    RING_FIT_FROM cycles after the kick over RING_CYCLES cycles, noise and the
    mismatch draw's offsets off (the nominal transistors' ring-down has neither)."""
    p = dict(params or {}, sn1=0.0, sn2=0.0, os1=0.0, os2=0.0)
    r = run(p, cycles=KICK_AT + RING_FIT_FROM + RING_CYCLES, mode="ringdown", states=True, sim=sim)
    k = _kick_cycle(r.ctl, 0)
    if k != KICK_AT:
        raise ValueError(f"ring-down: kick in cycle {k}, kn_ctrl's timing gives {KICK_AT}")
    fit = _ring_fit(r.v2, k)
    return dict(notch_model_pct=fit.notch_err_pct, pole_radius=fit.radius,
                ring_amplitude_v=fit.amplitude, kick_cycle=k, fit_cycles=RING_CYCLES), {"ringdown_v2": r.v2}


def overload(params=None, sim=None):
    """Overload recovery. A tone OVL_DBFS above full scale for OVL_CYCLES
    cycles from the first cycle out of reset, then OVL_TAIL_DBFS on the same
    bin. Normal range: OVL_RANGE x the peak |v1|, |v2| of a clean
    OVL_TAIL_DBFS run (its N_FFT-cycle record). Recovery: cycles from the
    overload's end to the first cycle after which both states stay in that
    range to the record's end (N_FFT cycles after the search's limit). Tail:
    the N_FFT cycles from the recovery on; its SNDR, and its STF error
    (measure.stf_error_db, against |STF| = 1)."""
    f = SNDR_BIN / N_FFT
    a = dbfs_to_fs(OVL_TAIL_DBFS)
    w = _window(CONVERT_AT + SKIP)
    clean = run(params, cycles=w.stop, tones=[(a, SNDR_BIN)], states=True, sim=sim)
    lim1 = OVL_RANGE * np.max(np.abs(clean.v1[w]))
    lim2 = OVL_RANGE * np.max(np.abs(clean.v2[w]))
    end = CONVERT_AT + OVL_CYCLES
    cycles = end + OVL_MAX_RECOVERY + N_FFT
    r = run(params, cycles=cycles, tones=[(a, SNDR_BIN)],
            overload=(dbfs_to_fs(OVL_DBFS), CONVERT_AT, OVL_CYCLES), states=True, sim=sim)
    out = (np.abs(r.v1[end:]) > lim1) | (np.abs(r.v2[end:]) > lim2)
    bad = np.flatnonzero(out)
    rec = 0 if bad.size == 0 else int(bad[-1]) + 1
    peak = dict(v1_peak_overload_v=float(np.max(np.abs(r.v1[CONVERT_AT:end]))),
                v2_peak_overload_v=float(np.max(np.abs(r.v2[CONVERT_AT:end]))),
                v1_range_v=float(lim1), v2_range_v=float(lim2),
                overload_dbfs=OVL_DBFS, overload_cycles=OVL_CYCLES, tail_dbfs=OVL_TAIL_DBFS)
    if rec > OVL_MAX_RECOVERY:
        return dict(peak, recovered=False, recovery_cycles=None, tail_sndr_db=None,
                    tail_stf_err_db=None), {"overload": r.bits}
    t0 = end + rec
    tail = r.bits[t0:t0 + N_FFT]
    return dict(peak, recovered=True, recovery_cycles=rec,
                tail_sndr_db=measure.sndr_db(tail, f),
                tail_stf_err_db=measure.stf_error_db(tail, f, a, n0=t0),
                clean_sndr_db=measure.sndr_db(clean.bits[w], f),
                clean_stf_err_db=measure.stf_error_db(clean.bits[w], f, a, n0=w.start)), {"overload": r.bits}


def mode_changes(params=None, sim=None, lone=None):
    """Convert -> ring-down -> convert through reset, in one run. Convert at
    -6 dBFS from cycle 0; ring-down from C1 (the tone off, through the
    overload schedule at amplitude 0); convert again from C2 = 2 N_FFT, so the
    tone's phase matches the first segment's. Each segment's figure is set
    beside the same figure run alone (lone: the results of sndr_sweep and
    ringdown); with the noise off the second convert segment's bits equal
    the first's."""
    f = SNDR_BIN / N_FFT
    a = dbfs_to_fs(-6.0)
    w1 = _window(CONVERT_AT + SKIP)
    c1 = w1.stop
    c2 = 2 * N_FFT
    w3 = _window(c2 + CONVERT_AT + SKIP)
    r = run(params, cycles=w3.stop, tones=[(a, SNDR_BIN)], overload=(0.0, c1, c2 - c1),
            changes=[(c1, "ringdown"), (c2, "convert")], states=True, sim=sim)
    k = _kick_cycle(r.ctl, c1)
    if k != c1 + KICK_AT:
        raise ValueError(f"mode changes: kick in cycle {k}, kn_ctrl's timing gives {c1 + KICK_AT}")
    # with noise and offsets on, a heavily damped ring may not fit: its notch is then not given
    try:
        fit = _ring_fit(r.v2, k)
        notch, radius = fit.notch_err_pct, fit.radius
    except ValueError:
        notch = radius = float("nan")
    out = dict(sndr_convert1_db=measure.sndr_db(r.bits[w1], f),
               notch_ringdown_pct=notch, radius_ringdown=radius,
               sndr_convert2_db=measure.sndr_db(r.bits[w3], f),
               convert2_bits_equal_convert1=bool(np.array_equal(r.bits[w1], r.bits[w3])))
    if lone is not None:
        out.update(sndr_alone_db=lone["sndr_m6_db"], notch_alone_pct=lone["notch_model_pct"],
                   radius_alone=lone["pole_radius"])
    return out


def run_figures(params=None, out_dir=None, sim=None, command="python3 -m kilonotch.model"):
    """Every figure of the model, in detail (the dict written to
    out_dir/figures.json with the streams in out_dir/streams.npz when
    out_dir is given); its "figures" entry is the flat dict of figures()."""
    sim = sim or build()
    t0 = os.times()
    w0 = time.time()
    res = dict(params=dict(PARAMS, **(params or {})))
    sweep, s1 = sndr_sweep(params, sim)
    im, s2 = im3(params, sim)
    ring, s3 = ringdown(params, sim)
    ovl, s4 = overload(params, sim)
    lone = dict(sndr_m6_db=sweep["sndr_m6_db"], **ring)
    modes = mode_changes(params, sim, lone)
    res.update(sndr=sweep, im3=im, ringdown=ring, overload=ovl, modes=modes)
    t1 = os.times()
    res["run"] = dict(command=command, wall_s=round(time.time() - w0, 2),
                      cpu_s=round(sum(t1[:4]) - sum(t0[:4]), 2),   # this process and the simulators
                      finished_utc=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()))
    nan = float("nan")
    res["figures"] = dict(
        sndr_peak_db=sweep["sndr_peak_db"], sndr_peak_level_dbfs=sweep["sndr_peak_level_dbfs"],
        sndr_m6_db=sweep["sndr_m6_db"], sndr_m40_db=sweep["sndr_m40_db"],
        sndr_m60_db=sweep["sndr_m60_db"], im3_dbfs=im["im3_dbfs"],
        notch_model_pct=ring["notch_model_pct"], radius_model=ring["pole_radius"],
        overload_recovered=float(ovl["recovered"]),
        overload_recovery_cycles=float(ovl["recovery_cycles"]) if ovl["recovered"] else nan,
        overload_tail_sndr_db=ovl["tail_sndr_db"] if ovl["recovered"] else nan,
        overload_tail_stf_err_db=ovl["tail_stf_err_db"] if ovl["recovered"] else nan,
        modes_sndr_convert1_db=modes["sndr_convert1_db"], modes_notch_pct=modes["notch_ringdown_pct"],
        modes_sndr_convert2_db=modes["sndr_convert2_db"],
        model_cpu_s=res["run"]["cpu_s"])
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
        with open(os.path.join(out_dir, "figures.json"), "w") as fh:
            json.dump(res, fh, indent=1)
        streams = {k: v.astype(np.int8) if k != "ringdown_v2" else v
                   for k, v in {**s1, **s2, **s3, **s4}.items()}
        np.savez_compressed(os.path.join(out_dir, "streams.npz"), **streams)
    return res


def figures(params=None, out_dir=None, sim=None, command="python3 -m kilonotch.model"):
    """The model's figures as a flat dict of floats (NaN for an overload
    tail that did not recover); the detail goes to out_dir (run_figures)."""
    return run_figures(params, out_dir, sim, command)["figures"]


def report(res):
    """Plain-text lines of the figures."""
    s, i, r, o, m = res["sndr"], res["im3"], res["ringdown"], res["overload"], res["modes"]
    lines = ["SNDR (one tone on bin %d of %d, %d-cycle record):" % (s["tone_bin"], N_FFT, N_FFT)]
    lines += ["  %6.1f dBFS  %6.2f dB" % (x["level_dbfs"], x["sndr_db"]) for x in s["sweep"]]
    lines += ["sndr_peak_db %.2f at %.1f dBFS" % (s["sndr_peak_db"], s["sndr_peak_level_dbfs"]),
              "sndr_m6_db %.2f" % s["sndr_m6_db"],
              "im3_dbfs %.2f (products %.2f, %.2f dBFS; tones on bins %d, %d at %.0f dBFS)"
              % (i["im3_dbfs"], i["im3_lower_dbfs"], i["im3_upper_dbfs"], *i["tone_bins"], i["tone_dbfs"]),
              "notch_model_pct %.4g  radius %.6f (kick in cycle %d, %d cycles fitted)"
              % (r["notch_model_pct"], r["pole_radius"], r["kick_cycle"], r["fit_cycles"])]
    if o["recovered"]:
        lines.append("overload %+.0f dBFS for %d cycles: recovered in %d cycles; tail SNDR %.2f dB "
                     "(clean %.2f), STF error %.3f dB (clean %.3f)"
                     % (o["overload_dbfs"], o["overload_cycles"], o["recovery_cycles"],
                        o["tail_sndr_db"], o["clean_sndr_db"], o["tail_stf_err_db"], o["clean_stf_err_db"]))
    else:
        lines.append("overload %+.0f dBFS for %d cycles: NOT recovered within %d cycles"
                     % (o["overload_dbfs"], o["overload_cycles"], OVL_MAX_RECOVERY))
    lines.append("modes convert/ring-down/convert: SNDR %.2f dB / notch %.4g %% radius %.6f / SNDR %.2f dB; "
                 "alone: SNDR %.2f dB, notch %.4g %% radius %.6f; second convert's bits equal the first's: %s"
                 % (m["sndr_convert1_db"], m["notch_ringdown_pct"], m["radius_ringdown"],
                    m["sndr_convert2_db"], m["sndr_alone_db"], m["notch_alone_pct"], m["radius_alone"],
                    m["convert2_bits_equal_convert1"]))
    lines.append("run: %s, %.1f s CPU, %.1f s wall, %s"
                 % (res["run"]["command"], res["run"]["cpu_s"], res["run"]["wall_s"], res["run"]["finished_utc"]))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Figures of kilonotch's behavioural model (docs/model.md).")
    ap.add_argument("--build", default=BUILD_DIR, help="Verilator build folder")
    ap.add_argument("--out", default=os.path.join(BUILD_DIR, "figures"), help="output folder")
    ap.add_argument("param", nargs="*", help="model parameter name=value")
    a = ap.parse_args(argv)
    params = {}
    for kv in a.param:
        name, _, value = kv.partition("=")
        if name not in PARAMS or not value:
            ap.error(f"bad parameter {kv!r}; known: {', '.join(PARAMS)}")
        params[name] = float(value)
    sim = build(a.build)
    cmd = " ".join(["python3 -m kilonotch.model", *(argv if argv is not None else sys.argv[1:])])
    res = run_figures(params, a.out, sim, cmd)
    print(report(res))
    print(f"written: {a.out}/figures.json, {a.out}/streams.npz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
