# Corners and crossings

The sign-off's corners (the specification's, locked): tt 1.80 V 27 C; ss_cold ss 1.71 V
-40 C; ss_hot ss 1.71 V 85 C; ff_hot ff 1.89 V 85 C; slow corners with high passives, the
fast one with low. `signoff run signoff/kilonotch.toml` judges every row there (README,
results).

## Crossings

`make crossings` (kilonotch/crossings.py) writes build/crossings/kilonotch_crossings.toml
from signoff/kilonotch.toml with these corners in place of the sign-off's, and runs each
block's bench there (`signoff run ... --only spec`): switches, ota, settle, cmfb, clkgen,
comparator and dac, every row of theirs but the mismatch ones, once at each corner (the
rows' own `at` and `corners` dropped). Outside CI.

| crossing | process | vdd | temp | passives | what it crosses |
|---|---|---|---|---|---|
| ff_hot_lv | ff | 1.71 V | 85 C | low | fast and hot at low supply |
| ff_cold_hv | ff | 1.89 V | -40 C | low | fast, cold, high supply |
| ss_hot_lowc | ss | 1.71 V | 85 C | low | slow devices, low passives |
| ss_cold_lowc | ss | 1.71 V | -40 C | low | slow devices, low passives, cold |
| ff_cold_highc | ff | 1.89 V | -40 C | high | fast devices, high passives, cold |
| ff_hot_highc | ff | 1.89 V | 85 C | high | fast devices, high passives, hot |

The issue's "ss, -40 C, 1.71 V" is the sign-off's own ss_cold corner; it is not run again.

Run: `make crossings`, 2026-12-22 00:09 to 00:12 UTC, on the circuits as committed with this table
(kn_clkgen's mismatch redesign included), with kn_core's C-only extraction; about 3 minutes
on 8 cores. A first run at 23:50 UTC, before kn_clkgen's redesign, met every row too
(largest non-overlap 1.915 ns at ss_cold_lowc, smallest 0.837 ns at ff_cold_hv).
Each cell is the row's figure at that crossing, the range where a bench prints several
(every loading, level or phase).

| row | ff_hot_lv | ff_cold_hv | ss_hot_lowc | ss_cold_lowc | ff_cold_highc | ff_hot_highc |
|---|---|---|---|---|---|---|
| ota_gain | 65.04 .. 65.05 | 69.43 .. 69.43 | 63.89 .. 63.9 | 68.58 .. 68.59 | 69.43 .. 69.43 | 65.9 .. 65.9 |
| ota_phase_margin | 73.7 .. 85.3 | 68.98 .. 81.72 | 75.59 .. 88.55 | 74.72 .. 94.49 | 72.46 .. 83.57 | 74.8 .. 85.19 |
| settling | 12.19 | 7.448 | 13.51 | 11.52 | 9.215 | 13.23 |
| tail_headroom | 0.6215 .. 0.6289 | 0.5997 .. 0.6023 | 0.479 .. 0.4862 | 0.3081 .. 0.3101 | 0.5997 .. 0.6023 | 0.7704 .. 0.7773 |
| cmfb_settling | 5 | 5 | 5 | 5 | 5 | 5 |
| switch_ron | 82.27 .. 433.6 | 44.69 .. 288.2 | 113.4 .. 583 | 74.93 .. 896.8 | 44.69 .. 288.2 | 67.25 .. 312.2 |
| nonoverlap_min | 0.9173 | 0.9366 | 0.989 | 1.012 | 0.9366 | 0.9699 |
| nonoverlap_max | 1.69 | 1.7 | 1.792 | 1.815 | 1.7 | 1.782 |
| phase_delay_min | 0.3629 | 0.3622 | 0.3772 | 0.3838 | 0.3622 | 0.3927 |
| phase_delay_max | 0.4056 | 0.4016 | 0.4204 | 0.4112 | 0.4016 | 0.4161 |
| phase_edges | 0.08746 | 0.06888 | 0.09729 | 0.0942 | 0.06888 | 0.08173 |
| comparator_delay | 0.5986 | 0.53 | 0.8471 | 0.9488 | 0.53 | 0.5219 |
| dac_settling | 0.6056 | 0.402 | 0.7806 | 0.7006 | 0.402 | 0.4529 |
| dac_modes | 0 | 0 | 0 | 0 | 0 | 0 |

Limits (the rows of signoff/kilonotch.toml and the locked limits): ota_gain >= 60 dB,
ota_phase_margin >= 60 deg, settling <= 20 ns, tail_headroom >= 0.15 V, cmfb_settling <= 8
cycles, switch_ron <= 1000 Ohm, non-overlap 0.8 .. 2.0 ns, phase lags 0.3 .. 0.8 ns, edges <=
0.2 ns, comparator_delay <= 5 ns, dac_settling <= 1 ns, dac_modes 0. Every block met every
row at every crossing: no block stopped working and none needed mending, so no crossing
became a row of its own. The mismatch rows (comparator offset) were left out here: one run
at a corner is not a mismatch run (the first try printed the offset of a single sample and
the sign-off refused it as a unit error).
