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
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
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


def characteristics(rows, values, run_id):
    out = ["| parameter | limit | min | typ (tt) | max | unit | where | from | run |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        vals = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        about = row["about"].replace("|", "\\|")
        if not vals:
            out.append(f"| {about} | {limit_text(row)} | | not measured | | "
                       f"{row.get('unit', '')} | | {SOURCE.get(bench, bench)} | {run_id} |")
            continue
        v = [x for _, x in vals]
        typ = [x for w, x in vals if w.split()[0].rstrip(",") == "tt" and "sigma" not in w]
        where = sorted({w if "sigma" in w else w.split()[0].rstrip(",") for w, _ in vals},
                       key=lambda w: CORNERS.index(w) if w in CORNERS else 9)
        stretch = " (stretch)" if row.get("stretch") else ""
        out.append(f"| {about}{stretch} | {limit_text(row)} | {fmt(min(v))} | "
                   f"{fmt(typ[0]) if typ else ''} | {fmt(max(v))} | {row.get('unit', '')} | "
                   f"{', '.join(where)} | {SOURCE.get(bench, bench)} | {run_id} |")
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
    vals = dict(values.get("notch_error", []))
    mm = [x for _, x in values.get("notch_error_mismatch", [])]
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


def demoted(lines, top):
    """Headings shifted so that the highest is at level top."""
    fence, heading = False, []
    for l in lines:
        fence ^= l.startswith("```")
        heading.append(not fence and l.startswith("#"))
    levels = [len(l) - len(l.lstrip("#")) for l, h in zip(lines, heading) if h]
    shift = top - min(levels) if levels else 0
    return ["#" * shift + l if h else l for l, h in zip(lines, heading)]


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

    plots = [plot_ringdown(PLOTS / "ringdown_tt.png"), plot_notch(values, PLOTS / "notch.png"),
             plot_loop(PLOTS / "ota_loop.png")]

    md = ["# kilonotch datasheet", "",
          "Generated by `make datasheet` (kilonotch/datasheet.py) from the sign-off's last run in",
          "build/signoff/ and the hand-written notes in docs/design.md; do not edit by hand.", ""]
    md += (ROOT / "docs" / "datasheet_intro.md").read_text().splitlines()
    md += ["", "## Runs", "",
           "| id | run | commit | finished | verdict |", "|---|---|---|---|---|",
           f"| R1 | `signoff run signoff/kilonotch.toml` | {commit} | {when} | {verdict} |",
           f"| R2 | `signoff run signoff/kilonotch_core.toml` | {commit} | {core_when} | {core_verdict} |",
           "", "## Electrical characteristics", "",
           "Over the corners of the specification (tt 1.80 V 27 C; ss_cold 1.71 V -40 C; ss_hot",
           "1.71 V 85 C; ff_hot 1.89 V 85 C) and the fixed-seed mismatch run where a row has one.",
           "'extracted core' means the whole circuit with kn_core from its C-only extraction and",
           "the other blocks as schematics; 'model' the behavioural model with parameters from block",
           "simulations at the same corner.", ""]
    md += characteristics(rows, values, "R1")
    md += ["", "The drawn core alone:", ""]
    md += characteristics(core_rows, core_values, "R2")
    if models:
        md += ["", "## Model figures at each corner (R1, bench model)", "",
               "Parameters from block simulations at the corner (param_* in the bench's output);",
               "noise_* are an ESTIMATE from .noise and analytic kT/C (design notes, Thermal noise).", "",
               "| figure | " + " | ".join(models) + " |", "|---|" + "---|" * len(models)]
        keys = [k for k in next(iter(models.values()))["figures"]]
        for k in keys:
            md.append(f"| {k} | " + " | ".join(fmt(m["figures"].get(k, float('nan')))
                                                 for m in models.values()) + " |")
    md += ["", "## Curves", ""]
    for png in sorted(PLOTS.glob("*.png")):
        md.append(f"![{png.stem}](plots/{png.name})")
    md.append(f"![kn_core layout](kn_core_layout.png)")
    md += ["", "Plots: spectrum and SNDR against level by `make spectrum` (kilonotch/spectrum.py);",
           "ring-down, notch and loop gain by `make datasheet` (kilonotch/datasheet.py); the",
           "layout by `make layout` (layout/kn_core.py).", ""]
    for part in ("design.md", "noise.md", "model.md", "logic.md"):
        md += ["", *demoted((DOCS / part).read_text().splitlines(), 2 if part == "design.md" else 3)]
    md += ["", *(DOCS / "datasheet_tail.md").read_text().splitlines()]
    (DOCS / "datasheet.md").write_text("\n".join(md) + "\n")
    print(f"datasheet: docs/datasheet.md, plots {[str(p) for p in plots if p]}")


if __name__ == "__main__":
    main()
