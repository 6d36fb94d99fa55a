import os
import sys
from pathlib import Path

PAIRS = [("out2p", "sum2p"), ("out2n", "sum2n"), ("out2p", "top2p"), ("out2n", "top2n"),
         ("top2p", "dn"), ("top2n", "dp"), ("sum2p", "top2p"), ("sum2n", "top2n")]


def farads(word):
    word = word.lower().removesuffix("f") if word.lower().endswith("ff") else word.lower()
    return float(word[:-1]) * 1e-15 if word.endswith("f") else float(word)


def wiring(text, cell="kn_core"):
    """{frozenset(a, b): F} of the two-terminal capacitors in the cell's subcircuit."""
    caps, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc" and len(words) >= 4:
            key = frozenset(words[1:3])
            caps[key] = caps.get(key, 0.0) + farads(words[3])
    return caps


def main():
    cells = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    if not cells.exists():
        print(f"core_ratio_post: {cells} is missing", file=sys.stderr)
        return 1
    caps = wiring(cells.read_text())
    print(f"wiring_caps = {len(caps)}")
    for a, b in PAIRS:
        print(f"raw_{a}_{b}_ff = {caps.get(frozenset((a, b)), 0.0) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
