import argparse
import json
import os
from pathlib import Path
import sys

import subprocess

import numpy as np

from kilonotch import measure

DPI = 100
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def spectrum_dbfs(bits):
    """Hann FFT scaled as measure.sndr_db scales it (a bin-centred tone of
    amplitude A reads 20 log10 A); returns (f in Hz, dBFS) up to fs/2."""
    b = np.asarray(bits, dtype=float)
    x = np.fft.rfft(measure.hann(b.size) * b) / (b.size / 4.0)
    f = np.arange(x.size) * measure.FS_HZ / b.size
    return f, 20.0 * np.log10(np.maximum(np.abs(x), 1e-12))


def _load(folder):
    with open(os.path.join(folder, "figures.json")) as fh:
        fig = json.load(fh)
    streams = np.load(os.path.join(folder, "streams.npz"))
    return fig, streams


def _run_label(fig):
    r = fig["run"]
    return f"{r['command']} ({r['finished_utc']})"


def plot_spectrum(fig, streams, level, path, corner=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    key = f"sweep_{level:+.1f}"
    if key not in streams:
        raise ValueError(f"no stream at {level:+.1f} dBFS in the folder (have {', '.join(streams.files)})")
    bits = streams[key]
    k = fig["sndr"]["tone_bin"]
    sndr = measure.sndr_db(bits, k / bits.size)
    f, db = spectrum_dbfs(bits)
    fc, bw = measure.FS_HZ / 4.0, measure.BAND_HZ
    zoom = np.abs(f - fc) <= 5 * bw

    p, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    ax1.plot(f / 1e6, db, lw=0.4, color="C0")
    ax1.axvspan((fc - bw) / 1e6, (fc + bw) / 1e6, color="C1", alpha=0.3, label="band fs/4 +- 100 kHz")
    ax1.set_xlim(0, measure.FS_HZ / 2e6)
    ax1.set_ylim(-140, 10)
    ax1.set_xlabel("frequency (MHz)")
    ax1.set_ylabel("dBFS")
    ax1.legend(loc="lower left", fontsize=8)
    where = f"{corner}, " if corner else ""
    ax1.set_title(f"{where}model bits, {bits.size}-point Hann FFT, tone {level:+.1f} dBFS on bin {k}: "
                  f"SNDR {sndr:.2f} dB", fontsize=9)
    ax2.plot((f[zoom] - fc) / 1e3, db[zoom], lw=0.6, color="C0")
    ax2.axvspan(-bw / 1e3, bw / 1e3, color="C1", alpha=0.3)
    ax2.set_xlabel("frequency - fs/4 (kHz)")
    ax2.set_ylabel("dBFS")
    ax2.set_ylim(-140, 10)
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
    p.text(0.01, 0.005, _run_label(fig), fontsize=6, color="0.4")
    p.tight_layout(rect=(0, 0.02, 1, 1))
    p.savefig(path, dpi=DPI)
    plt.close(p)


def plot_sndr_level(fig, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = fig["sndr"]
    lv = [x["level_dbfs"] for x in s["sweep"]]
    sn = [x["sndr_db"] for x in s["sweep"]]
    p, ax = plt.subplots(figsize=(6.4, 4.0))
    ax.plot(lv, sn, "o-", ms=4, color="C0")
    ax.plot([s["sndr_peak_level_dbfs"]], [s["sndr_peak_db"]], "s", color="C3",
            label=f"peak {s['sndr_peak_db']:.2f} dB at {s['sndr_peak_level_dbfs']:+.1f} dBFS")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR in fs/4 +- 100 kHz (dB)")
    ax.set_title(f"model SNDR against level, tone on bin {s['tone_bin']} of 65536", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    p.text(0.01, 0.005, _run_label(fig), fontsize=6, color="0.4")
    p.tight_layout(rect=(0, 0.03, 1, 1))
    p.savefig(path, dpi=DPI)
    plt.close(p)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = os.path.join(ROOT, "build", "signoff")
SIGNOFF_RUN = os.path.join(RUNS, "kilonotch", "spec", "model", "{c}", "model")
SIGNOFF_SIM = os.path.join(RUNS, "kilonotch.sim.model", "spec", "model", "{c}", "model")


def corner_runs():
    """The model bench's outputs at each corner: the sign-off's last run if it has all
    four, else one `signoff sim` a corner, four at once."""
    if all(os.path.exists(os.path.join(SIGNOFF_RUN.format(c=c), "figures.json")) for c in CORNERS):
        return {c: SIGNOFF_RUN.format(c=c) for c in CORNERS}, "signoff run signoff/kilonotch.toml"
    procs = {c: subprocess.Popen(["signoff", "sim", "signoff/kilonotch.toml", "model", "--corner", c],
                                 cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for c in CORNERS}
    for c, pr in procs.items():
        log = pr.communicate()[0]
        if pr.returncode != 0 or not os.path.exists(os.path.join(SIGNOFF_SIM.format(c=c), "figures.json")):
            sys.exit(f"spectrum: signoff sim of the model at {c} failed:\n{log[-2000:]}")
    return {c: SIGNOFF_SIM.format(c=c) for c in CORNERS}, "signoff sim signoff/kilonotch.toml model"


def plot_levels(figs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p, ax = plt.subplots(figsize=(6.4, 4.0))
    for c, fig in figs.items():
        s = fig["sndr"]
        ax.plot([x["level_dbfs"] for x in s["sweep"]], [x["sndr_db"] for x in s["sweep"]], "o-", ms=3,
                label=f"{c}: peak {s['sndr_peak_db']:.2f} dB at {s['sndr_peak_level_dbfs']:+.1f} dBFS")
    ax.axhline(44.0, color="k", lw=0.6)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR in fs/4 +- 100 kHz (dB)")
    ax.set_title("model SNDR against level, parameters from block simulations at each corner", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=7)
    p.text(0.01, 0.005, _run_label(next(iter(figs.values()))), fontsize=6, color="0.4")
    p.tight_layout(rect=(0, 0.03, 1, 1))
    p.savefig(path, dpi=DPI)
    plt.close(p)


def corners_main(out):
    folders, how = corner_runs()
    figs, streams = {}, {}
    for c, f in folders.items():
        figs[c], streams[c] = _load(f)
    worst = min(CORNERS, key=lambda c: figs[c]["sndr"]["sndr_peak_db"])
    os.makedirs(out, exist_ok=True)
    for old in Path(out).glob("spectrum_*.png"):
        old.unlink()
    paths = []
    for c in dict.fromkeys(("tt", worst)):
        path = os.path.join(out, f"spectrum_{c}.png")
        plot_spectrum(figs[c], streams[c], figs[c]["sndr"]["sndr_peak_level_dbfs"], path, c)
        paths.append(path)
    paths.append(os.path.join(out, "sndr_level.png"))
    plot_levels(figs, paths[-1])
    print(f"spectrum: from {how}; worst corner {worst}; written: " + ", ".join(paths))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="Spectrum and SNDR plots of the model's outputs (docs/model.md).")
    ap.add_argument("folder", nargs="?", help="folder of kilonotch/model.py's outputs")
    ap.add_argument("--corners", action="store_true",
                    help="the model bench at every corner: tt and the worst corner, SNDR against level")
    ap.add_argument("--out", help="where the PNGs go (the folder by default)")
    ap.add_argument("--level", type=float, default=-6.0, help="sweep level to plot, dBFS")
    a = ap.parse_args(argv)
    if a.corners:
        return corners_main(a.out or os.path.join(ROOT, "docs", "plots"))
    if not a.folder:
        ap.error("a folder, or --corners")
    out = a.out or a.folder
    os.makedirs(out, exist_ok=True)
    fig, streams = _load(a.folder)
    paths = os.path.join(out, "spectrum.png"), os.path.join(out, "sndr_level.png")
    plot_spectrum(fig, streams, a.level, paths[0])
    plot_sndr_level(fig, paths[1])
    print("written: " + ", ".join(paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
