import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from kilonotch import model, modelparams  # noqa: E402

# deck, post script, figures it must print
BLOCKS = [
    ("core_ratio", "benches/core_ratio.sp", None, ["cd_ci2", "cx_ci2", "cr_ci1", "unit_ff"]),
    ("ota_swing", "model/ota_swing.sp", None, []),
    ("ota_noise", "model/ota_noise.sp", None, []),
    ("settle", "benches/settle.sp", None, ["settle_ns", "p1_ns", "tau_ns", "step_v", "pair_tail_ua",
                                            "pair_steer_lin_ua"]),
    ("comparator_mm", "benches/comparator.sp", None, ["comp_offset_mv"]),
    ("offsets", "model/ota_offset.sp", None, ["os1_mv", "os2_mv"]),
    ("ringdown", "benches/ringdown.sp", "benches/ringdown_post.py", ["notch_err_pct", "pole_radius"]),
]
# one fixed-seed mismatch draw for the offsets (the sign-off's first sample's seed)
MISMATCH = {"comparator_mm", "offsets"}
MISMATCH_SEED = 1
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|Error|ERROR)\b")


def cells_in(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))


def flatten(path, cells, vvp, seen=()):
    """Deck lines with the project's includes inlined and the listed cells' own files dropped."""
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = (Path(path).parent / m.group(1).strip("\"'")).resolve()
            if inc.suffix == ".spice" and inc.stem in cells:
                continue
            if inc in seen:
                raise RuntimeError(f"{path}: {inc} included twice")
            out += flatten(inc, cells, vvp, seen + (inc,))
            continue
        out.append(line.replace("$ROOT/build/rtl/kn_ctrl.vvp", str(vvp)).replace("$ROOT", str(ROOT)))
    return out


def mismatch_header(folder):
    """The corner's header with the kit's mismatch switched on (its _mm section differs
    from the nominal one only there) and a fixed seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.M | re.I)
    seed = re.compile(r"^\.option\s+seed\s*=\s*\d+", re.M | re.I)
    if not switch.search(text) or len(seed.findall(text)) != 1:
        raise RuntimeError("the corner's header has no MC_MM_SWITCH = 0 or not one .option seed")
    text = seed.sub(f".option seed={MISMATCH_SEED}", switch.sub(".param MC_MM_SWITCH=1", text))
    path = folder / "header_mismatch.spice"
    path.write_text(text)
    return path


def run_deck(name, deck, post, want, folder, cells, vvp):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    lines = flatten(ROOT / deck, cells, vvp)
    header = mismatch_header(folder) if name in MISMATCH else os.environ["SIGNOFF_HEADER"]
    body = [lines[0], f".include {header}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]
    (run / "run.sp").write_text("\n".join(body) + "\n")
    (run / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    t0 = time.time()
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (run / "run.log").write_text(log)
    if sim.returncode != 0 or any(ERROR.match(x) for x in log.splitlines()):
        raise RuntimeError(f"{name}: ngspice failed (see {run / 'run.log'})")
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(run))
        p = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        (run / "post.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise RuntimeError(f"{name}: {post} failed (see {run / 'post.log'})")
        log += p.stdout
    figs = {}
    for x in log.splitlines():
        m = FIGURE.match(x)
        if m:
            figs.setdefault(m.group(1), float(m.group(2)))
    missing = [w for w in want if w not in figs]
    if missing:
        raise RuntimeError(f"{name}: no figure {', '.join(missing)} (see {run / 'run.log'})")
    print(f"note: {name} ran in {time.time() - t0:.0f} s")
    return figs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    cells = cells_in(os.environ["SIGNOFF_NETLIST"])
    vvp = folder / "kn_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/kn_ctrl.sv")], check=True)

    # the ring-down beside the block decks, one ngspice each
    def run_all(blocks):
        return {f"{name}.{k}": v for name, deck, post, want in blocks
                for k, v in run_deck(name, deck, post, want, folder, cells, vvp).items()}
    with ThreadPoolExecutor(2) as pool:
        parts = [pool.submit(run_all, BLOCKS[-1:]), pool.submit(run_all, BLOCKS[:-1])]
        figs = {k: v for part in parts for k, v in part.result().items()}

    params = modelparams.params(figs, temp)
    noise = modelparams.noise(figs, temp)
    t0 = time.time()
    sim = model.build(str(folder / "verilator"), jobs=1)
    res = model.figures(params, str(folder / "model"), sim,
                        f"the model bench at {os.environ['SIGNOFF_CORNER']} (model/bench.py)")
    print(f"note: model ran in {time.time() - t0:.0f} s")

    xtor = figs["ringdown.notch_err_pct"]
    out = {
        "sndr_peak_db": res["sndr_peak_db"],
        "sndr_peak_level_dbfs": res["sndr_peak_level_dbfs"],
        "im3_dbfs": res["im3_dbfs"],
        "notch_model_pct": res["notch_model_pct"],
        "notch_xtor_pct": xtor,
        "notch_agree_pct": res["notch_model_pct"] - xtor,
        "radius_model": res["radius_model"],
        "radius_xtor": figs["ringdown.pole_radius"],
        "noise_dbfs": noise["noise_dbfs"],
        "noise_ktc_dbfs": noise["noise_ktc_dbfs"],
        "noise_ota_dbfs": noise["noise_ota_dbfs"],
    }
    out.update({k: v for k, v in res.items() if k not in out})
    (folder / "model.json").write_text(json.dumps({"corner": os.environ["SIGNOFF_CORNER"],
                                                   "figures": out, "params": params,
                                                   "blocks": figs}, indent=1))
    for k, v in params.items():
        print(f"param_{k} = {v:.6g}")
    for k, v in out.items():
        if math.isfinite(v):
            print(f"{k} = {v:.6g}")
        else:
            print(f"note: {k} not given ({v})")


if __name__ == "__main__":
    main()
