import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kilonotch.toml"
OUT = ROOT / "build" / "crossings" / "kilonotch_crossings.toml"

# name: process, vdd, temp, passives
CROSSINGS = {
    "ff_hot_lv": ("ff", 1.71, 85, "low"),
    "ff_cold_hv": ("ff", 1.89, -40, "low"),
    "ss_hot_lowc": ("ss", 1.71, 85, "low"),
    "ss_cold_lowc": ("ss", 1.71, -40, "low"),
    "ff_cold_highc": ("ff", 1.89, -40, "high"),
    "ff_hot_highc": ("ff", 1.89, 85, "high"),
}
# the block benches: the whole-modulator decks are the sign-off's
BENCHES = ("switches", "ota", "settle", "cmfb", "cmloop", "clkgen", "comparator", "dac", "dac_refs")


def load():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, limits


def value(v):
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, list):
        return "[" + ", ".join(value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {value(x)}" for k, x in v.items()) + "}"
    return repr(v)


def table(name, entries):
    lines = [f"[{name}]"] if not name.startswith("[") else [name]
    lines += [f"{k} = {value(v)}" for k, v in entries.items()]
    return lines + [""]


def write():
    config, limits = load()
    lines = ["# written by kilonotch/crossings.py (make crossings)",
             'kind = "models"', 'kit = "sky130"', ""]
    lines += table("models", limits["models"])
    for name, (process, vdd, temp, rc) in CROSSINGS.items():
        lines += table("[[corner]]", {"name": name, "process": process, "vdd": vdd,
                                       "temp": temp, "res": rc, "cap": rc})
    lines += table("library", config["library"])
    for cell in config.get("cell", []):
        lines += table("[[cell]]", cell)
    for bench in config["bench"]:
        if bench["name"] in BENCHES:
            lines += table("[[bench]]", bench)
    for spec in limits["spec"] + config["spec"]:
        if spec["figure"].split(".")[0] not in BENCHES or "samples" in spec:
            continue
        spec = {k: v for k, v in spec.items() if k not in ("corners", "reason", "at", "samples", "statistic")}
        lines += table("[[spec]]", spec)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines))
    return OUT


def main():
    path = write()
    print(f"wrote {path.relative_to(ROOT)}")
    run = subprocess.run(["signoff", "run", str(path.relative_to(ROOT)), "--only", "spec"], cwd=ROOT)
    values = ROOT / "build" / "signoff" / "kilonotch_crossings" / "spec" / "values.csv"
    if not values.exists():
        print("make crossings: no spec values were written", file=sys.stderr)
        return 1
    print(by_corner(values.read_text()))
    return run.returncode


def span(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} .. {high:.4g}"


def by_corner(text):
    """A table of each row's worst value at each crossing (values.csv: row,where,value,...)."""
    worst = {}
    for line in text.splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        corner = where.split()[0]
        try:
            worst.setdefault(row, {}).setdefault(corner, []).append(float(value))
        except ValueError:
            worst.setdefault(row, {}).setdefault(corner, []).append(float("nan"))
    corners = list(CROSSINGS)
    lines = ["| row | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for row, cells in worst.items():
        lines.append(f"| {row} | " + " | ".join(span(cells.get(c, [])) for c in corners) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
