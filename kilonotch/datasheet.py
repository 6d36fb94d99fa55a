import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOCS = ROOT / "docs"
PLOTS = DOCS / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# bench -> what its figures are judged on
SOURCE = {
    "ringdown": "extracted core",
    "modulator": "extracted core",
    "ota": "schematic OTA, extracted core as load",
    "settle": "schematic OTA, extracted core as load",
    "model": "model",
    "core_ratio": "extracted core",
    "cmfb": "schematic",
    "cmloop": "schematic OTAs, extracted core as load",
    "dac_refs": "schematic",
    "powerup": "schematic blocks, extracted core",
    "startup": "schematic",
    "steer": "schematic",
    "switches": "schematic",
    "clkgen": "schematic",
    "comparator": "schematic",
    "dac": "schematic",
    "cosim_demo": "RTL in ngspice",
    "overload": "extracted core",
    "logic_tb": "RTL (Icarus)",
    "logic_reset": "RTL (Icarus)",
    "logic_flow": "OpenROAD flow",
}


def load_rows(config):
    cfg = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in cfg:
        rows += tomllib.loads((ROOT / cfg["include"]).read_text()).get("spec", [])
    return rows + cfg.get("spec", [])


def load_values(name):
    path = RUNS / name / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"datasheet: {path} is missing: run `make test` (signoff run) first")
    values = {}
    with path.open() as f:
        for r in csv.DictReader(f):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"]), r.get("netlist", "")))
    return values


def run_line(name):
    report = RUNS / name / "report.json"
    if not report.exists():
        sys.exit(f"datasheet: {report} is missing: run `make test` (signoff run) first")
    verdict = json.loads(report.read_text())["verdict"]
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return verdict, when.strftime("%Y-%m-%d %H:%M UTC")


def fmt(x):
    return f"{x:.4g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo} .. {hi}"
    return f">= {lo}" if lo is not None else f"<= {hi}"


def source(bench, vals):
    """What a row's bench simulates: the sign-off's netlist column reads "schematic" for every
    bench of a models configuration, including those that simulate kn_core's extraction."""
    if bench not in SOURCE:
        raise KeyError(f"bench {bench} is not in the datasheet's SOURCE table")
    return SOURCE[bench]


def spread(vals):
    """min, typical (tt, no statistic) and max of a row's figures, and where they were taken."""
    v = [x for _, x, _ in vals]
    typ = [x for w, x, _ in vals if w.split()[0].rstrip(",") == "tt" and "sigma" not in w]
    where = sorted({w if "sigma" in w else w.split()[0].rstrip(",") for w, _, _ in vals},
                   key=lambda w: CORNERS.index(w) if w in CORNERS else 9)
    return min(v), typ[0] if typ else None, max(v), where


def characteristics(rows, values, run_id):
    out = ["| parameter | limit | min | typ (tt) | max | unit | where | from | run |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        vals = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        about = row["about"].replace("|", "\\|")
        if not vals:
            out.append(f"| {about} | {limit_text(row)} | | not measured | | "
                       f"{row.get('unit', '')} | | {source(bench, None)} | {run_id} |")
            continue
        lo, typ, hi, where = spread(vals)
        stretch = " (stretch)" if row.get("stretch") else ""
        out.append(f"| {about}{stretch} | {limit_text(row)} | {fmt(lo)} | "
                   f"{fmt(typ) if typ is not None else ''} | {fmt(hi)} | {row.get('unit', '')} | "
                   f"{', '.join(where)} | {source(bench, vals)} | {run_id} |")
    return out


def model_runs():
    runs = {}
    for c in CORNERS:
        p = RUNS / "kilonotch" / "spec" / "model" / c / "model.json"
        if p.exists():
            runs[c] = json.loads(p.read_text())
    return runs


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def need(path):
    if not path.exists():
        sys.exit(f"datasheet: {path} is missing: run `make test` (signoff run) first")


def plot_ringdown(path):
    plt = pyplot()
    from kilonotch.waves import read_wrdata
    src = RUNS / "kilonotch" / "spec" / "ringdown" / "tt" / "ringdown.txt"
    need(src)
    t, w = read_wrdata(src, ["clk", "rst_int", "kick", "v1", "v2", "cm1", "cm2"])
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    ax.plot(t * 1e6, w["v1"], lw=0.6, label="v1")
    ax.plot(t * 1e6, w["v2"], lw=0.6, label="v2")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V (differential)")
    ax.set_title("Ring-down at tt, extracted core")
    ax.legend(loc="upper right", fontsize=7)
    return save(plt, fig, path)


def plot_notch(values, path):
    plt = pyplot()
    vals = {w: x for w, x, _ in values.get("notch_error", [])}
    mm = [x for _, x, _ in values.get("notch_error_mismatch", [])]
    fig, ax = plt.subplots(figsize=(5, 2.6), dpi=100)
    xs = [c for c in CORNERS if c in vals]
    ax.bar(xs, [vals[c] for c in xs], color="tab:blue", label="corners")
    if mm:
        ax.errorbar(["tt mismatch"], [np.mean(mm)], yerr=[[np.mean(mm) - min(mm)], [max(mm) - np.mean(mm)]],
                    fmt="o", color="tab:red", label="mean -+ 3 sigma, 10 samples")
    ax.axhline(-1, color="k", lw=0.6)
    ax.axhline(1, color="k", lw=0.6)
    ax.set_ylim(-1.2, 1.2)
    ax.set_ylabel("% of fs/4")
    ax.set_title("Notch error, ring-down, extracted core")
    ax.legend(fontsize=7, loc="upper right")
    return save(plt, fig, path)


def plot_loop(path):
    plt = pyplot()
    src = RUNS / "kilonotch" / "spec" / "ota" / "tt" / "loop_p1.txt"
    need(src)
    d = np.loadtxt(src)
    fig, ax = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True)
    for k, name in ((1, "A1"), (5, "A2")):
        ax[0].semilogx(d[:, 0], d[:, k], label=name)
        ax[1].semilogx(d[:, 0], d[:, k + 2])
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set_ylabel("|T| (dB)")
    ax[1].set_ylabel("phase (deg)")
    ax[1].set_xlabel("Hz")
    ax[0].legend(fontsize=7)
    ax[0].set_title("OTA loop gain, integrate phase, tt")
    return save(plt, fig, path)


# the rows a user needs: ("row", row name) or ("model", figure of the model bench), label, unit
USER = [
    ("row", "notch_error", "Notch frequency error, ring-down", "% of fs/4"),
    ("row", "notch_error_mismatch", "Notch error, 10 mismatch samples at tt, mean -+ 3 sigma", "% of fs/4"),
    ("row", "pole_radius", "Resonator pole radius, ring-down", ""),
    ("row", "stf_error", "-6 dBFS tone at fs/4 + 50 kHz, 256 cycles, against the ideal transfer", "dB"),
    ("model", "sndr_peak_db", "Peak SNDR in 200 kHz, noise estimate included", "dB"),
    ("model", "sndr_peak_level_dbfs", "Input level of the peak SNDR", "dBFS"),
    ("model", "sndr_m6_db", "SNDR in 200 kHz at -6 dBFS", "dB"),
    ("model", "sndr_m40_db", "SNDR in 200 kHz at -40 dBFS (the loop locks; Input range)", "dB"),
    ("model", "im3_dbfs", "IM3, two -12 dBFS tones in band", "dBFS"),
    ("model", "noise_dbfs", "Thermal noise in 200 kHz, an ESTIMATE from .noise and kT/C", "dBFS"),
    ("row", "power", "Power, ibias included", "mW"),
    ("row", "overload_recovery", "Recovery from 26 cycles at +3 dBFS", "cycles"),
    ("row", "settling_ibias", "A2's settling to 0.1 % of the loop's largest step, ibias 18 and 22 uA", "ns"),
    ("row", "nonoverlap_max_ibias", "Largest non-overlap of the phases, ibias 18 and 22 uA", "ns"),
    ("row", "nonoverlap_min_ibias", "Smallest non-overlap of the phases, ibias 18 and 22 uA", "ns"),
    ("row", "dac_ref_error", "DAC plate error at the end of p1, references from 100 Ohm and 10 pF", "% of vref step"),
]


def model_spread(models, key):
    v = {c: m["figures"][key] for c, m in models.items() if key in m["figures"]}
    if not v:
        return None
    return min(v.values()), v.get("tt"), max(v.values()), [c for c in CORNERS if c in v]


def user_table(rows, values, models):
    by_name = {r["name"]: r for r in rows}
    out = ["| parameter | limit | min | typ (tt) | max | unit | where | from | run |",
           "|---|---|---|---|---|---|---|---|---|"]
    for kind, key, label, unit in USER:
        if kind == "row":
            row = by_name.get(key)
            vals = values.get(key)
            if row is None or not vals:
                out.append(f"| {label} | {limit_text(row) if row else ''} | | not measured | | {unit} | | | R1 |")
                continue
            lo, typ, hi, where = spread(vals)
            limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
            src = source(row["figure"].split(".")[0], vals)
        else:
            got = model_spread(models, key)
            if got is None:
                out.append(f"| {label} | | | not measured | | {unit} | | model | R1 |")
                continue
            lo, typ, hi, where = got
            limit = next((limit_text(r) for r in rows if r["figure"] == f"model.{key}" and not r.get("stretch")), "")
            src = "model"
        out.append(f"| {label} | {limit} | {fmt(lo)} | {fmt(typ) if typ is not None else ''} | {fmt(hi)} | "
                   f"{unit} | {', '.join(where)} | {src} | R1 |")
    return out


def input_range(models):
    """Lowest swept level from which SNDR stays >= 0 dB up to the peak at every corner,
    the 0 dB crossing below it (interpolated), and the dynamic range to 0 dBFS."""
    lows, zeros = [], []
    for m in models.values():
        sweep = sorted(m["sndr"]["sweep"], key=lambda x: x["level_dbfs"])
        levels = [x["level_dbfs"] for x in sweep]
        sndr = [x["sndr_db"] for x in sweep]
        k = len(sndr)
        while k > 0 and sndr[k - 1] >= 0.0:
            k -= 1
        if k == len(sndr):
            return None
        lows.append(levels[k])
        if k == 0:
            zeros.append(levels[0])
        else:
            l0, l1, s0, s1 = levels[k - 1], levels[k], sndr[k - 1], sndr[k]
            zeros.append(l0 + (0.0 - s0) * (l1 - l0) / (s1 - s0))
    return max(lows), max(zeros), -max(zeros)


def sweep_table(models):
    corners = list(models)
    levels = sorted({x["level_dbfs"] for m in models.values() for x in m["sndr"]["sweep"]})
    out = ["| level (dBFS) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for lv in levels:
        cells = []
        for c in corners:
            hit = [x["sndr_db"] for x in models[c]["sndr"]["sweep"] if x["level_dbfs"] == lv]
            cells.append(f"{hit[0]:.1f}" if hit else "")
        out.append(f"| {lv:g} | " + " | ".join(cells) + " |")
    return out


def model_details():
    runs = {}
    for c in CORNERS:
        p = RUNS / "kilonotch" / "spec" / "model" / c / "model" / "figures.json"
        if p.exists():
            runs[c] = json.loads(p.read_text())
    return runs


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    rows = load_rows("signoff/kilonotch.toml")
    core_rows = load_rows("signoff/kilonotch_core.toml")
    values = load_values("kilonotch")
    core_values = load_values("kilonotch_core")
    verdict, when = run_line("kilonotch")
    core_verdict, core_when = run_line("kilonotch_core")
    stamp = RUNS / "commit.txt"
    need(stamp)
    commit = stamp.read_text().strip()
    models = model_runs()
    details = model_details()
    for c in models:
        if c in details:
            models[c]["sndr"] = details[c]["sndr"]

    plots = [plot_ringdown(PLOTS / "ringdown_tt.png"), plot_notch(values, PLOTS / "notch.png"),
             plot_loop(PLOTS / "ota_loop.png")]
    runs = ["| id | run | commit | finished | verdict |", "|---|---|---|---|---|",
            f"| R1 | `signoff run signoff/kilonotch.toml` | {commit} | {when} | {verdict} |",
            f"| R2 | `signoff run signoff/kilonotch_core.toml` | {commit} | {core_when} | {core_verdict} |"]

    md = ["# kilonotch datasheet", "",
          "Generated by `make datasheet` (kilonotch/datasheet.py) from the sign-off's last run in",
          "build/signoff/ and the hand-written docs/datasheet_intro.md and docs/datasheet_tail.md;",
          "do not edit by hand.", ""]
    md += (DOCS / "datasheet_intro.md").read_text().splitlines()
    md += ["", "## Performance", "",
           "Over the corners of the specification (tt 1.80 V 27 C; ss_cold 1.71 V -40 C; ss_hot",
           "1.71 V 85 C; ff_hot 1.89 V 85 C). 'extracted' is the whole circuit with kn_core from",
           "its C-only extraction and the other blocks as schematics; 'model' is the behavioural",
           "model with its parameters from block simulations at the same corner. Every row the",
           "sign-off judges, with its limit at each corner, is in docs/rows.md.", ""]
    md += runs + [""]
    md += user_table(rows, values, models)
    rng = input_range(models) if models and all("sndr" in m for m in models.values()) else None
    md += ["", "### Input range", ""]
    if rng:
        low, zero, dr = rng
        md += [f"At every corner the model's SNDR in 200 kHz stays at or above 0 dB from {low:g} dBFS",
               f"up to 0 dBFS, and crosses 0 dB at about {zero:.1f} dBFS: a dynamic range of about",
               f"{dr:.0f} dB (R1, bench model; the sweep at every corner is in docs/rows.md). Below",
               "that the one-bit loop locks at a fixed point and the tone is lost (What was not",
               "verified; docs/model.md, Low input levels). Use it with gain ahead of it that keeps",
               "the channel within that range.", ""]
    else:
        md += ["The model's level sweep is missing from R1: not measured.", ""]
    md += ["## Curves", ""]
    for png in sorted(PLOTS.glob("*.png")):
        md.append(f"![{png.stem}](plots/{png.name})")
    md.append("![kn_core layout](kn_core_layout.png)")
    md += ["", "Plots: spectrum and SNDR against level by `make spectrum` (kilonotch/spectrum.py);",
           "ring-down, notch and loop gain by `make datasheet` (kilonotch/datasheet.py); the",
           "layout by `make layout` (layout/kn_core.py).", "",
           "## Further notes", "",
           "- docs/rows.md: every row of the sign-off with min, typical and max, and the model's",
           "  figures at each corner (generated with this datasheet).",
           "- docs/design.md: each block's design; docs/noise.md: the noise estimate; docs/model.md:",
           "  the behavioural model; docs/logic.md: kn_ctrl; docs/budget.md: the error budget;",
           "  docs/corners.md: the crossings of the specification's ranges; docs/benches.md: the",
           "  benches; docs/review.md: the design review's findings; docs/failures.md: design",
           "  failures, cause and fix.", ""]
    md += (DOCS / "datasheet_tail.md").read_text().splitlines()
    (DOCS / "datasheet.md").write_text("\n".join(md) + "\n")

    full = ["# kilonotch: every sign-off row", "",
            "Generated by `make datasheet` (kilonotch/datasheet.py) with docs/datasheet.md, from the",
            "sign-off's last run in build/signoff/; do not edit by hand.", ""]
    full += runs + ["", "## The modulator (R1)", ""]
    full += characteristics(rows, values, "R1")
    full += ["", "## The drawn core alone (R2)", ""]
    full += characteristics(core_rows, core_values, "R2")
    if models:
        full += ["", "## Model figures at each corner (R1, bench model)", "",
                 "Parameters from block simulations at the corner (param_* in the bench's output);",
                 "noise_* are an ESTIMATE from .noise and analytic kT/C (docs/noise.md).", "",
                 "| figure | " + " | ".join(models) + " |", "|---|" + "---|" * len(models)]
        keys = [k for k in next(iter(models.values()))["figures"]]
        for k in keys:
            full.append(f"| {k} | " + " | ".join(fmt(m["figures"].get(k, float('nan')))
                                                   for m in models.values()) + " |")
        if all("sndr" in m for m in models.values()):
            full += ["", "## SNDR in 200 kHz against input level (R1, bench model, dB)", ""]
            full += sweep_table(models)
    (DOCS / "rows.md").write_text("\n".join(full) + "\n")
    print(f"datasheet: docs/datasheet.md, docs/rows.md, plots {[str(p) for p in plots if p]}")


if __name__ == "__main__":
    main()
