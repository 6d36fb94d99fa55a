import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

from kilonotch.gen_core import DUMMY, PORTS, UNIT_W, counts, netlist, read_units, unit_nets

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
GRID = 0.005
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LYP = PDK / "libs.tech/klayout/tech/sky130A.lyp"

# sky130 layers (GDS layer, datatype)
M1, VIA1, M2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# MIM rules
CAPM_S = 0.84           # capm.2a capm to capm
M3_ENC_CAPM = 0.14      # capm.3 met3 around capm
PLATE_S = 1.2           # capm.2b bottom plate to bottom plate (KLayout deck)
CAPM_M3_S = 1.34        # capm.11 capm to unrelated met3 (Magic's rules)
CAPM_VIA_S = 0.14       # capm.5 via3 to capm (KLayout); capm.8 + via2.4 via2 to capm (Magic)
CAPM_ENC_VIA3 = 0.14    # capm.4 capm around via3 (KLayout deck)
# via and metal rules
VIA1_W, M1_ENC_V1, M2_ENC_V1 = 0.15, 0.085, 0.085   # via.1a, via.5a, m2.5
VIA2_W, M2_ENC_V2, M3_ENC_V2 = 0.2, 0.085, 0.065    # via2.1a, via2.5, m3.4
VIA3_W, M3_ENC_V3, M4_ENC_V3 = 0.2, 0.09, 0.065     # via3.1, via3.5, m4.3
M1_S, M2_S, M3_W, M3_S = 0.14, 0.14, 0.3, 0.3       # m1.2, m2.2, m3.1, m3.2
M4_W, M4_S = 0.3, 0.3                               # m4.1, m4.2
M3_AREA = 0.24                                      # m3.6

# unit site: capm, its met3 plate with a via2 tab below, pitch from the spacings
HALF = UNIT_W / 2
PLATE = HALF + M3_ENC_CAPM                      # plate's half width
TAB = CAPM_VIA_S + VIA2_W + M3_ENC_V2           # plate below the capm, for the via2
# between plates: two met4 tracks, the via3 pad at one's end clear of the other
GAP = max(PLATE_S, 3 * M4_S + 1.5 * M4_W + (VIA3_W + 2 * M4_ENC_V3) / 2)


def pitch(v):
    """Up to 10 nm, so that every half pitch stays on the 5 nm grid."""
    return math.ceil(round(v / 0.01, 6)) * 0.01


PX = pitch(max(2 * PLATE + GAP, UNIT_W + M3_ENC_CAPM + CAPM_M3_S))
PY = pitch(UNIT_W + max(TAB + CAPM_M3_S, M3_ENC_CAPM + CAPM_M3_S, TAB + M3_ENC_CAPM + PLATE_S))
# top plate: via3 at the capm's edge, a stub of the same width into the gap, onto one of its
# two tracks: position 0 next to the unit's own column, 1 next to the neighbour's
VIA3_X = HALF - CAPM_ENC_VIA3 - VIA3_W / 2
STUB = VIA3_W + 2 * M4_ENC_V3
TRACK_X = (PLATE + M4_S + M4_W / 2, PX - PLATE - M4_S - M4_W / 2)   # from the column's centre
FRAME = 0.5                     # vss met4 frame over each plate's rim, open at the stub
BREAK = STUB / 2 + M4_S
BAR = 0.6                       # vss met4 bar below the array joining the frames
# bottom plate: via2 in the tab, a met2 bar over the column's met1 tracks, via1 onto its own
VY = HALF + CAPM_VIA_S + VIA2_W / 2             # via2 below the capm centre
M1_TRACK, M1_PITCH, SLOTS = 0.3, 0.6, 4
PAD1 = VIA1_W + 2 * max(M1_ENC_V1, M2_ENC_V1)   # met1 and met2 around a via1
PAD12 = VIA2_W + 2 * M2_ENC_V2                  # met2 pad of a via2 (and via1)
SLOT_ORDER = ("out2", "out1", "x", "d", "r", "a0", "dac")

# Track plan of the p half, made with the map: (column of the map, top net) -> (side,
# position). A column's upper group has a clean track, the lower group's passes the upper
# units; column 1's sum1 runs by the dummy column. The n half mirrors it; a unit not listed
# (a changed map) takes the first free track.
PLAN = {(1, "top2"): ("L", 0), (1, "sum1"): ("L", 1), (2, "top1"): ("L", 0),
        (2, "sum2"): ("R", 0), (3, "top2"): ("R", 0), (4, "top2"): ("L", 0),
        (5, "sum2"): ("L", 0), (5, "top1"): ("R", 0), (6, "top2"): ("L", 0),
        (6, "sum1"): ("R", 0)}
FALLBACK = (("L", 0), ("R", 0), ("L", 1), ("R", 1))

# buses (met3), from the array outward; p and n share a row where neither crosses. The
# output rows run the whole width, ordered so that twins have twin neighbours; vss below.
BUS_W, BUS_P = 0.4, 0.8
ROW_END = 0.3            # a bus row beyond its last via
JOG = M3_S / 2 + ROW_END   # a via on a shared row stays this far from the centre line
TOP_BUSES = ["top2p top2n", "sum2p sum2n", "top1p top1n", "sum1p sum1n"]
TOP_PORTS = ["vcmi", "p1", "p1b", "p2", "p2b", "rst", "rstb"]
BOT_BUSES = ["out2p", "out1n", "out1p", "out2n", "vss", "xp xn", "dp dn", "rp rn", "a0p a0n",
             "dacp dacn"]
BOT_PORTS = ["vinp vinn", "vcm", "p1d", "p1db", "p2d", "p2db", "rst", "rstb"]
SIDE = ["vss", "vdd", "rst", "rstb"]   # met2 lines left of the block joining both strips
# switch order in each strip's half, from the middle outward
TOP_ORDER = ["t2i", "t2s", "r2", "t1i", "t1s", "r1"]
BOT_ORDER = ["ro", "ds", "dc", "xs", "xc", "rs", "rc", "a0s", "a0c"]

# transmission gate: nfet over pfet, lines at fixed offsets from the gate's centre. Every
# finger 8 um (nfet) or 16 um (pfet) wide: a unit TG one finger, a double one two, so both
# stand as tall. S/D stripes and nfet gate pads as the generator draws them, by fingers.
TG_P = 6.0               # strip pitch
STRIPES_N = {1: (-0.22, 0.22), 2: (-0.48, 0, 0.48)}
STRIPES_P = {1: (-0.32, 0.32), 2: (-0.64, 0, 0.64)}
GATES_N = {1: (0,), 2: (-0.24, 0.24)}     # nf 2: first gate's pad below, second's above
X_S, X_D, X_EN, X_ENB = -1.9, 1.9, -2.6, 2.6
LINE_W = 0.3


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, w, h=None):
    h = w if h is None else h
    x, y = snap(x), snap(y)
    rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def vline(cell, layer, x, y0, y1, w=LINE_W):
    rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


def hline(cell, layer, y, x0, x1, w=BUS_W):
    rect(cell, layer, x0, y - w / 2, x1, y + w / 2)


def via1(cell, x, y):
    box(cell, VIA1, x, y, VIA1_W)
    box(cell, M1, x, y, PAD1)
    box(cell, M2, x, y, PAD1)


def stack12(cell, x, y):
    """met1 to met3: via1 under via2 on one met2 pad."""
    via1(cell, x, y)
    box(cell, M2, x, y, PAD12)
    box(cell, VIA2, x, y, VIA2_W)


def via3(cell, x, y):
    box(cell, VIA3, x, y, VIA3_W)
    box(cell, M4, x, y, STUB)


def stack34(cell, x, y):
    """met2 to met4: via2 and via3 side by side on a met3 pad (m3.6)."""
    box(cell, M2, x, y, PAD12)
    box(cell, VIA2, x, y, VIA2_W)
    rect(cell, M3, x - 0.2, y - 0.19, x + 0.2, y + 0.6)
    via3(cell, x, y + 0.4)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))
    box(cell, PIN[layer], x, y, 0.3)


# ---------------------------------------------------------------- devices

def device_cells():
    """nfet and pfet of a TG, unit and double gate, from Magic's sky130 generator (kn_tg.tcl)."""
    build = OUT / "devices"
    build.mkdir(parents=True, exist_ok=True)
    for f in build.glob("kn_tg*"):     # Magic would load an old .mag and draw over it
        f.unlink()
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    str(PDK / "libs.tech/magic/sky130A.magicrc"),
                    str(ROOT / "layout" / "kn_tg.tcl")], check=True, cwd=build,
                   env=dict(os.environ, KN_BUILD=str(build)), stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL)
    cells = {}
    for name in ("kn_tgn", "kn_tgp", "kn_tgn2", "kn_tgp2"):
        cell = gdstk.read_gds(str(build / f"{name}.gds")).top_level()[0]
        cell.name = name
        cells[name] = cell
    return cells


def tg_geometry():
    """nfet and pfet finger half widths, the pfet's centre, rails: alike for both TG sizes."""
    hn, hp = 4.0, 8.0
    py = -(hn + hp + 3.09)
    return hn, hp, py, hn + 0.785, py - hp - 0.83   # vss rail above, vdd rail below


def tg_cell(dev, k):
    """One TG of k fingers: generator devices, S/D straps (met2), gate bars (met1), supply
    rails (met1)."""
    hn, hp, py, rail_n, rail_p = tg_geometry()
    sfx = "2" if k == 2 else ""
    cell = gdstk.Cell(f"kn_tg{sfx}")
    cell.add(gdstk.Reference(dev[f"kn_tgn{sfx}"], (0, 0)),
             gdstk.Reference(dev[f"kn_tgp{sfx}"], (0, py)))
    for y0, xs, sy in ((0, STRIPES_N[k], hn / 2), (py, STRIPES_P[k], hp / 2)):
        # stripes S D (S); S strap above the centre, D strap below
        for i, x in enumerate(xs):
            y = y0 + (sy if i % 2 == 0 else -sy)
            box(cell, M1, x, y, 0.26, 0.32)
            box(cell, VIA1, x, y, VIA1_W)
        hline(cell, M2, y0 + sy, X_S - LINE_W / 2, xs[::2][-1] + 0.16, 0.32)
        hline(cell, M2, y0 - sy, xs[1] - 0.16, X_D + LINE_W / 2, 0.32)
    vline(cell, M2, X_S, py + hp / 2 - 0.16, hn / 2 + 0.16)
    vline(cell, M2, X_D, py - hp / 2 - 0.16, -hn / 2 + 0.16)
    # nfet gate pads: first gate's below, last gate's above; bars joined by a met1 C
    gates = GATES_N[k]
    rect(cell, M1, X_EN - 0.15, hn + 0.16, gates[-1] + 0.145, hn + 0.39)
    rect(cell, M1, X_EN - 0.15, -hn - 0.39, gates[0] + 0.145, -hn - 0.16)
    vline(cell, M1, X_EN, -hn - 0.39, hn + 0.39)
    via1(cell, X_EN, 0)
    # pfet gates contacted at both ends: the bottom bar carries it to the right
    rect(cell, M1, -0.475, py - hp - 0.435, X_ENB + 0.15, py - hp - 0.205)
    rect(cell, M1, -0.475, py + hp + 0.205, 0.475, py + hp + 0.435)   # top pads: m1.6
    via1(cell, X_ENB, py - hp - 0.32)
    # rails over the generator's ring contacts: vss above the nfet, vdd below the pfet
    hline(cell, M1, rail_n, -TG_P / 2, TG_P / 2, 0.23)
    hline(cell, M1, rail_p, -TG_P / 2, TG_P / 2, 0.23)
    return cell


def switches():
    """(name, s net, d net, en, enb, k) of each TG, read from the generated schematic."""
    lines = [ln.split() for ln in netlist().split("\n") if ln.startswith("X") and "fet" in ln]
    nf = {ln[0][1:-1]: ln for ln in lines if "nfet" in ln[5]}
    pf = {ln[0][1:-1]: ln for ln in lines if "pfet" in ln[5]}
    return [(n, ln[1], ln[3], ln[2], pf[n][2], round(float(ln[6][2:]) / 8))
            for n, ln in nf.items()]


# ---------------------------------------------------------------- array

def check_rules():
    """The unit site against the kit's rules, before anything is written."""
    def ok(a, b, rule):
        assert a + 1e-9 >= b, rule

    gap_x, gap_y = PX - UNIT_W, PY - UNIT_W
    ok(min(gap_x, gap_y), CAPM_S, "capm.2a")
    ok(gap_x - M3_ENC_CAPM, CAPM_M3_S, "capm.11 (x)")
    ok(gap_y - max(M3_ENC_CAPM, TAB), CAPM_M3_S, "capm.11 (y)")
    ok(gap_x - 2 * M3_ENC_CAPM, PLATE_S, "capm.2b (x)")
    ok(gap_y - TAB - M3_ENC_CAPM, PLATE_S, "capm.2b (y)")
    ok(TRACK_X[1] - TRACK_X[0], (M4_W + STUB) / 2 + M4_S, "m4.2 track to track's pad")
    ok(TRACK_X[0] - M4_W / 2 - PLATE, M4_S, "m4.2 track to frame")
    ok(HALF - VIA3_X - VIA3_W / 2, CAPM_ENC_VIA3, "capm.4 via3 inside capm")
    ok(min(FRAME, STUB), M4_W, "m4.1 frame and stub")
    ok(BREAK - STUB / 2, M4_S, "m4.2 frame to stub")
    ok(TAB - CAPM_VIA_S - VIA3_W, 0.06, "via3.4 dummy's via3 in its tab")
    ok(PLATE, (SLOTS - 1) / 2 * M1_PITCH + PAD1 / 2, "via1 pads under the plate")
    ok(M1_PITCH - PAD1, M1_S, "m1.2")
    ok(2 * PLATE - (SLOTS - 1) * M1_PITCH - PAD1, M2_S, "m2.2 bar to the next column's")
    ok(BUS_W, VIA3_W + 2 * M3_ENC_V3, "via3.5 on a bus")
    ok(min(BUS_W, BUS_P - BUS_W), max(M3_W, M3_S), "m3.1, m3.2")
    ok(0.4 * 0.79, M3_AREA, "m3.6 stack pad")


def plan(rows):
    """(side, track) of every unit's stub, and the tracks: (gap, slot) -> [net, lowest row].

    Gap g lies left of map column g; slot 0 is its track next to column g - 1. A track runs
    from its lowest unit up, so a stub to position 1, which crosses the other slot, must lie
    below that slot's track. Units in PLAN go first, from the bottom row up; then the rest."""
    nc = len(rows[0])
    tracks, crossings, stubs = {}, [], {}

    def key(c, side, pos):
        return (c, 1 - pos) if side == "L" else (c + 1, pos)

    def fits(c, r, net, side, pos):
        k = key(c, side, pos)
        if k in tracks and tracks[k][0] != net:
            return False
        low = {kk: v[1] for kk, v in tracks.items()}
        low[k] = max(low.get(k, -1), r)
        cross = crossings + ([((k[0], 1 - k[1]), r)] if pos == 1 else [])
        return all(row > low.get(sl, -1) for sl, row in cross)

    units = []
    for r in reversed(range(len(rows))):
        for c, tok in enumerate(rows[r]):
            if tok == DUMMY:
                continue
            t = unit_nets(tok[:-1], tok[-1])[0]
            mirror = c >= nc / 2
            want = PLAN.get((nc - 1 - c if mirror else c, t[:-1]))
            if want and mirror:
                want = ("R" if want[0] == "L" else "L", want[1])
            units.append((want is None, r, c, t, [want] if want else []))
    for _, r, c, t, want in sorted(units, key=lambda u: u[0]):
        side, pos = next((o for o in want + list(FALLBACK) if fits(c, r, t, *o)), (None, None))
        if side is None:
            raise ValueError(f"no track for the unit at row {r}, column {c}")
        k = key(c, side, pos)
        tracks[k] = [t, max(tracks.get(k, [t, -1])[1], r)]
        if pos == 1:
            crossings.append(((k[0], 1 - k[1]), r))
        stubs[(r, c)] = (side, k)
    return stubs, tracks


def draw_array(top, rows):
    """Units with their frames, stubs and tracks (met4); bottom plates onto met1 tracks."""
    nr, nc = len(rows), len(rows[0])
    xc = [(c - (nc - 1) / 2) * PX for c in range(nc)]
    yc = [((nr - 1) / 2 - r) * PY for r in range(nr)]
    stubs, tracks = plan(rows)

    def track_x(k):
        return xc[0] + (k[0] - 1) * PX + TRACK_X[k[1]]

    high = {}      # met1 track x -> (net, top y)
    for r, row in enumerate(rows):
        for c, tok in enumerate(row):
            x, y = xc[c], yc[r]
            rect(top, CAPM, x - HALF, y - HALF, x + HALF, y + HALF)
            rect(top, M3, x - PLATE, y - HALF - TAB, x + PLATE, y + PLATE)
            side, k = stubs.get((r, c), ("R", None))
            s = -1 if side == "L" else 1
            brk = (0,) if k is None else (-BREAK, BREAK)     # a dummy's pad sits on its frame
            for sx in (-1, 1):
                x0 = x + sx * PLATE
                gaps = brk if sx == s else (0,)
                rect(top, M4, x0, y - PY / 2, x0 - sx * FRAME, y + gaps[0])
                rect(top, M4, x0, y + gaps[-1], x0 - sx * FRAME, y + PY / 2)
            rect(top, M4, x - PLATE, y + PLATE - FRAME, x + PLATE, y + PY / 2)
            rect(top, M4, x - PLATE, y - PY / 2, x + PLATE, y - PLATE + FRAME)   # over the tab
            via3(top, x + s * VIA3_X, y)
            if k is None:   # dummy: both plates onto the frame (vss)
                via3(top, x, y - VY)
                continue
            tx = track_x(k)
            rect(top, M4, x + s * VIA3_X, y - STUB / 2, tx + s * M4_W / 2, y + STUB / 2)
            b = unit_nets(tok[:-1], tok[-1])[1]
            # bottom plate: via2, met2 bar over the column's met1 tracks, via1 onto its own
            kinds = sorted({unit_nets(tk[:-1], tk[-1])[1][:-1] for tk in (rw[c] for rw in rows)
                            if tk != DUMMY}, key=SLOT_ORDER.index)
            assert len(kinds) <= SLOTS, f"column {c}: more bottom nets than met1 tracks"
            m = -1 if c >= nc / 2 else 1
            bx = x + m * (kinds.index(b[:-1]) - (SLOTS - 1) / 2) * M1_PITCH
            box(top, VIA2, x, y - VY, VIA2_W)
            span = (SLOTS - 1) / 2 * M1_PITCH + PAD1 / 2
            rect(top, M2, x - span, y - VY - PAD12 / 2, x + span, y - VY + PAD12 / 2)
            via1(top, bx, y - VY)
            high.setdefault(bx, (b, y - VY + PAD1 / 2))
    for k, (net, low) in tracks.items():
        vline(top, M4, track_x(k), yc[low] - HALF - TAB, yc[0] + PY / 2, M4_W)
    x_lo, x_hi = xc[0] - PX / 2, xc[-1] + PX / 2
    y_bar = yc[-1] - PY / 2 - BAR / 2
    hline(top, M4, y_bar, x_lo, x_hi, BAR)
    edge_top = yc[0] + HALF + CAPM_M3_S + 0.1            # first bus may start here (capm.11)
    edge_bot = min(yc[-1] - HALF - CAPM_M3_S - 0.1, y_bar - BAR / 2 - M4_S - 0.25)
    tops = [(track_x(k), net) for k, (net, low) in tracks.items()]
    return high, tops, edge_bot, edge_top, x_lo, y_bar, yc[0] + PY / 2


# ---------------------------------------------------------------- strips and buses

def bus_rows(nets, y0, step):
    """Net -> bus centre y, one row a list entry (p and n nets share a row)."""
    ys = {}
    for i, entry in enumerate(nets):
        for n in entry.split():
            ys[n] = y0 + step * (i * BUS_P + BUS_W / 2)
    return ys


def place_strip(top, tgs, items, y_rail, flip, bus_y, port_y, bus_on_m4, conn):
    """TGs side by side, vss rails aligned, the n half a mirror image of the p half; lines to
    the bus rows and to the port rows."""
    s = -1 if flip else 1
    hn, hp, py, rail_n, rail_p = tg_geometry()
    vdd = y_rail + s * (rail_p - rail_n)
    for x, (name, sn, dn, en, enb, k) in items:
        y0 = y_rail - s * rail_n
        m = -1 if x > 0 else 1      # n half mirrored about the centre line
        top.add(gdstk.Reference(tgs[k], (x, y0), rotation=math.pi if m < 0 else 0,
                                x_reflection=flip != (m < 0)))
        for dx, net, y_in in ((X_S, sn, hn / 2), (X_D, dn, -hn / 2), (X_EN, en, 0),
                              (X_ENB, enb, py - hp - 0.32)):
            lx, ly = x + m * dx, y0 + s * y_in
            if net in bus_y:
                ty = bus_y[net]
                if bus_on_m4:   # met2 -> met3 pad -> met4 up, over the met1 column tracks
                    vline(top, M2, lx, ly, y_rail + 0.9)
                    stack34(top, lx, y_rail + 0.9)
                    vline(top, M4, lx, y_rail + 1.3, ty + VIA3_W / 2 + M4_ENC_V3, 0.4)
                    via3(top, lx, ty)
                    box(top, M4, lx, ty, 0.4)
                else:
                    vline(top, M2, lx, ly, ty + s * (VIA2_W / 2 + M2_ENC_V2))
                    box(top, VIA2, lx, ty, VIA2_W)
            else:
                ty = port_y[net]
                vline(top, M2, lx, ly, ty - s * (VIA2_W / 2 + M2_ENC_V2))
                box(top, VIA2, lx, ty, VIA2_W)
            conn.setdefault(net, []).append(lx)
    return vdd


def strip_items(sw, order):
    """x of each TG: the p half left of the middle in the order given, the n half right."""
    out = []
    for t in sw:
        name = t[0]
        if name.startswith("ro"):
            kind, left = "ro", name == "ro1"
        else:
            kind, left = name[:-1], name[-1] == "p"
        off = (order.index(kind) + 0.5) * TG_P
        out.append((-off if left else off, t))
    return sorted(out, key=lambda it: it[0])


def draw(rows):
    check_rules()
    lib = gdstk.Library("kn_core", unit=1e-6, precision=1e-9)
    dev = device_cells()
    tgs = {1: tg_cell(dev, 1), 2: tg_cell(dev, 2)}
    top = gdstk.Cell("kn_core")
    lib.add(top, *tgs.values(), *dev.values())
    high, tops, edge_bot, edge_top, x_lo, y_bar, y_top = draw_array(top, rows)

    # switches: the top strip holds every TG on a summing-side net, the bottom strip the rest
    top_nets = {n for e in TOP_BUSES for n in e.split()}
    sw = switches()
    upper = strip_items([t for t in sw if {t[1], t[2]} & top_nets], TOP_ORDER)
    lower = strip_items([t for t in sw if not {t[1], t[2]} & top_nets], BOT_ORDER)

    # bottom: bus rows, strip, port rows
    bb = bus_rows(BOT_BUSES, edge_bot, -1)
    y_bs = min(bb.values()) - BUS_W / 2 - M3_S - 1.6          # vss rail of the bottom strip
    depth = tg_geometry()[3] - tg_geometry()[4] + 0.6
    bp = bus_rows(BOT_PORTS, y_bs - depth - 0.6, -1)
    conn_b = {}
    vdd_b = place_strip(top, tgs, lower, y_bs, False, bb, bp, True, conn_b)
    # top: bus rows, strip (flipped), port rows
    tb = bus_rows(TOP_BUSES, edge_top, 1)
    y_ts = max(tb.values()) + BUS_W / 2 + M3_S + 0.6
    tp = bus_rows(TOP_PORTS, y_ts + depth + 0.6, 1)
    conn_t = {}
    vdd_t = place_strip(top, tgs, upper, y_ts, True, tb, tp, False, conn_t)

    # column tracks: met1 down to the bottom buses, met4 up to the top buses
    for x, (net, y) in high.items():
        vline(top, M1, x, bb[net] - PAD12 / 2, y, M1_TRACK)
        stack12(top, x, bb[net])
        conn_b.setdefault(net, []).append(x)
    conn_b["vss"] = [max(max(v) for v in conn_b.values())]     # shield row, the whole width
    tops = sorted(tops)
    for i, (x, net) in enumerate(tops):
        vline(top, M4, x, y_top, tb[net] + VIA3_W / 2 + M4_ENC_V3, M4_W)
        vx = math.copysign(max(abs(x), JOG), x)     # off the centre line: p and n share the row
        rect(top, M4, x, tb[net] - STUB / 2, vx, tb[net] + STUB / 2)
        via3(top, vx, tb[net])
        if i and tops[i - 1][1] == net and x - tops[i - 1][0] < PX / 2:
            rect(top, M4, tops[i - 1][0], tb[net] - STUB / 2, x, tb[net] + STUB / 2)  # one gap
        conn_t.setdefault(net, []).append(vx)

    # side lines (met2) left of everything, joining the strips' supplies and resets
    x_left = min([x_lo] + [x - TG_P / 2 for x, _ in upper + lower] +
                 [min(v) for v in list(conn_b.values()) + list(conn_t.values())])
    side_x = {n: x_left - 1.5 - i * 1.2 for i, n in enumerate(SIDE)}
    y_lo, y_hi = min(bp.values()) - 1.0, max(tp.values()) + 1.0
    for n, x in side_x.items():
        vline(top, M2, x, y_lo, y_hi, 0.6)
    spans = {}
    for rows_y, conn in ((bb, conn_b), (bp, conn_b), (tb, conn_t), (tp, conn_t)):
        for net, y in rows_y.items():
            xs = conn.get(net, [])
            if net in side_x:
                xs = xs + [side_x[net]]
                box(top, VIA2, side_x[net], y, VIA2_W)
            if not xs:
                raise ValueError(f"bus {net} has nothing on it")
            hline(top, M3, y, min(xs) - ROW_END, max(xs) + ROW_END)
            spans.setdefault(y, []).append((min(xs) - ROW_END, max(xs) + ROW_END))
            if net in PORTS.split() and net not in SIDE:
                label(top, M3, net, min(xs), y)
    for y, sp in spans.items():
        sp.sort()
        assert all(b[0] - a[1] + 1e-9 >= M3_S for a, b in zip(sp, sp[1:])), "m3.2 on a shared row"
    # supply rails along each strip and to the side lines (via1); the frames' bar to vss
    for y, net, items in ((y_bs, "vss", lower), (vdd_b, "vdd", lower), (y_ts, "vss", upper),
                          (vdd_t, "vdd", upper)):
        hline(top, M1, y, side_x[net] - 0.3, max(x for x, _ in items) + TG_P / 2, 0.3)
        via1(top, side_x[net], y)
    hline(top, M4, y_bar, side_x["vss"] - 0.3, x_lo, BAR)
    via3(top, side_x["vss"], y_bar)
    rect(top, M3, side_x["vss"] - 0.3, y_bar - 0.3, side_x["vss"] + 0.3, y_bar + 0.3)
    box(top, VIA2, side_x["vss"], y_bar, VIA2_W)
    for net in SIDE:
        label(top, M2, net, side_x[net], y_lo + 0.5)
    return lib


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    lib = draw(read_units())
    path = OUT / "kn_core.gds"
    lib.write_gds(str(path))
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2,"
          f" pitch {PX:.3f} x {PY:.3f} um")
    if "--coupling" in sys.argv:
        coupling(ROOT / "build" / "extracted" / "kn_core.spice")
    if "--png" in sys.argv:
        png(path, Path(sys.argv[sys.argv.index("--png") + 1]))


def coupling(path):
    """Couplings that move the notch, from the extracted core (signoff extract), and the
    three ratios' errors from wiring alone, each coupling counted as the core_ratio bench
    counts its charge (the switches left out)."""
    caps = {}
    for ln in path.read_text().splitlines():
        if ln.startswith("C"):
            _, a, b, v = ln.split()[:4]
            caps[frozenset((a, b))] = caps.get(frozenset((a, b)), 0) + float(v) * 1e15
    for a, b in (("top2p", "out2p"), ("top2n", "out2n"), ("sum2p", "out2p"), ("sum2n", "out2n"),
                 ("top2p", "dn"), ("top2n", "dp")):
        print(f"{a}-{b}: {caps.get(frozenset((a, b)), 0):.3f} fF")
    for n in ("sum1p", "sum1n", "sum2p", "sum2n"):
        print(f"{n}-vss: {caps.get(frozenset((n, 'vss')), 0):.2f} fF")
    print("to phases and supplies, fF, p | n:")
    for n in ("top1", "top2", "sum1", "sum2"):
        row = [f"{o} {caps.get(frozenset((n + 'p', o)), 0):.3f} | "
               f"{caps.get(frozenset((n + 'n', o)), 0):.3f}"
               for o in ("p1", "p1b", "p2", "p2b", "rst", "rstb", "vdd", "vss")]
        print(f"  {n}: " + ", ".join(row))
    n = counts(read_units())
    unit = 2.0 * (UNIT_W + 0.15) ** 2     # fF, the kit's cap_mim_m3_1 at nominal
    for s, o in (("p", "n"), ("n", "p")):
        def c(a, b):   # a on side s, b on s (no mark) or on the other side (')
            return caps.get(frozenset((a + s, b[:-1] + o if b.endswith("'") else b + s)), 0)
        ci2 = (c("sum2", "out2") + c("top2", "out2") - c("sum2", "out2'") - c("top2", "out2'")
               + c("sum2", "r") - c("sum2", "r'") - c("sum2", "d") + c("sum2", "d'"))
        cd = c("top2", "d") - c("top2", "d'") - c("top2", "r") + c("top2", "r'")
        cx = c("top2", "x") - c("top2", "x'")
        ci1 = (c("sum1", "out1") + c("top1", "out1") - c("sum1", "out1'") - c("top1", "out1'")
               + c("sum1", "x'") - c("sum1", "x"))
        cr = c("top1", "r") - c("top1", "r'") - c("top1", "d") + c("top1", "d'")
        err = [100 * ((1 + a / (n["c" + g + s] * unit)) / (1 + b / (n["c" + h + s] * unit)) - 1)
               for g, a, h, b in (("d", cd, "i2", ci2), ("x", cx, "i2", ci2), ("r", cr, "i1", ci1))]
        print(f"side {s}, wiring alone: cd/ci2 {err[0]:+.4f} %, cx/ci2 {err[1]:+.4f} %, "
              f"cr/ci1 {err[2]:+.4f} % (wiring on ci2 {ci2:.3f} fF, cd {cd:.3f}, cx {cx:.3f}, "
              f"ci1 {ci1:.3f}, cr {cr:.3f})")


def png(gds, out):
    """The layout as a PNG, through KLayout's Python module ($PYTHON_EXE)."""
    code = f"""
import klayout.lay as lay
v = lay.LayoutView()
v.load_layout({str(gds)!r}, 0)
v.load_layer_props({str(LYP)!r})
v.max_hier()
v.zoom_fit()
v.save_image({str(out)!r}, 900, 900)
"""
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", code], check=True)


if __name__ == "__main__":
    main()
