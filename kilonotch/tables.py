import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
W_UM = 5.0
VDS = 0.9
DEVICES = {
    "nfet_01v8": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8": [0.15, 0.5, 1.0, 2.0],
    "nfet_01v8_lvt": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8_lvt": [0.35, 0.5, 0.6, 1.0, 2.0],
}
# name: (process, temperature C)
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 85), "ff_hot": ("ff", 85)}
PARAMS = ["id", "gm", "gds", "cgg"]


def _instances():
    out = []
    for dev, lengths in DEVICES.items():
        for L in lengths:
            out.append((dev, L, f"x{dev.replace('_', '')}l{int(round(L * 100))}"))
    return out


def deck(process, temp):
    w = W_UM
    geo = f"w={w} l={{L}} ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
    lines = [f"gm/ID tables {process} {temp} C", f".lib {LIB} {process}", f".temp {temp}",
             "vg gn 0 0", "egp gp 0 gn 0 -1", f"vdn dn 0 {VDS}", f"vdp dp 0 {-VDS}"]
    saves = []
    for dev, L, name in _instances():
        p = dev.startswith("p")
        d, g = ("dp", "gp") if p else ("dn", "gn")
        lines.append(f"{name} {d} {g} 0 0 sky130_fd_pr__{dev} " + geo.replace("{L}", str(L)))
        for q in PARAMS:
            saves.append(f"@m.{name}.msky130_fd_pr__{dev}[{q}]")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), "dc vg 0 1.8 0.01",
              "wrdata {out} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(corner, outdir):
    process, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        data = os.path.join(tmp, "op.txt")
        with open(os.path.join(tmp, "t.sp"), "w") as f:
            f.write(deck(process, temp).replace("{out}", data))
        r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(data):
            sys.stderr.write(r.stdout[-2000:] + r.stderr[-2000:])
            raise RuntimeError(f"ngspice failed at {corner}")
        arr = np.loadtxt(data, skiprows=1)
    vgs = arr[:, 0]
    col = 1
    written = {}
    for dev, L, name in _instances():
        idd, gm, gds, cgg = (np.abs(arr[:, col + k]) for k in range(4))
        col += 4
        ok = (idd > 1e-12 * W_UM) & (gm > 0)
        rows = np.column_stack([
            np.full(ok.sum(), L), vgs[ok], gm[ok] / idd[ok], idd[ok] / W_UM * 1e6,
            gm[ok] / gds[ok], gm[ok] / (2 * np.pi * cgg[ok]) * 1e-9, cgg[ok] / gm[ok] * 1e12])
        written.setdefault(dev, []).append(rows)
    for dev, parts in written.items():
        path = os.path.join(outdir, f"{dev}_{corner}.csv")
        np.savetxt(path, np.vstack(parts), delimiter=",", fmt="%.5g",
                   header="L_um,VGS_V,gm_id_per_V,id_w_uA_per_um,gm_gds,fT_GHz,cgg_gm_ps",
                   comments="")
    return corner


def lookup(dev, corner, L, gm_id, root="."):
    """Row of the table nearest to gm_id at length L (for sizing by hand)."""
    t = np.loadtxt(os.path.join(root, "build/tables", f"{dev}_{corner}.csv"), delimiter=",", skiprows=1)
    t = t[np.isclose(t[:, 0], L)]
    t = t[t[:, 2] < 40]
    return t[np.argmin(np.abs(t[:, 2] - gm_id))]


def main():
    outdir = os.path.join("build", "tables")
    os.makedirs(outdir, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as ex:
        for c in ex.map(lambda c: run_corner(c, outdir), CORNERS):
            print(f"tables: {c} written to {outdir}")


if __name__ == "__main__":
    main()
