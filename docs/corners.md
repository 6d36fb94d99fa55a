# Corners and crossings

The sign-off's corners (the specification's, locked): tt 1.80 V 27 C; ss_cold ss 1.71 V
-40 C; ss_hot ss 1.71 V 85 C; ff_hot ff 1.89 V 85 C; slow corners with high passives, the
fast one with low. `signoff run signoff/kilonotch.toml` judges every row there (README,
results).

## Crossings

`make crossings` (kilonotch/crossings.py) writes build/crossings/kilonotch_crossings.toml
from signoff/kilonotch.toml with these corners in place of the sign-off's, and runs each
block's bench there (`signoff run ... --only spec`): switches, ota, settle, cmfb, cmloop,
clkgen, comparator, dac and dac_refs, every row of theirs but the mismatch ones, once at each corner (the
rows' own `at` and `corners` dropped). Outside CI.

| crossing | process | vdd | temp | passives | what it crosses |
|---|---|---|---|---|---|
| ff_hot_lv | ff | 1.71 V | 85 C | low | fast and hot at low supply |
| ff_cold_hv | ff | 1.89 V | -40 C | low | fast, cold, high supply |
| ss_hot_lowc | ss | 1.71 V | 85 C | low | slow devices, low passives |
| ss_cold_lowc | ss | 1.71 V | -40 C | low | slow devices, low passives, cold |
| ff_cold_highc | ff | 1.89 V | -40 C | high | fast devices, high passives, cold |
| ff_hot_highc | ff | 1.89 V | 85 C | high | fast devices, high passives, hot |

The slow and cold crossing (ss, -40 C, 1.71 V) is the sign-off's own ss_cold corner; it is not run again.

Run: `make crossings`, 2026-12-22 08:21 to 08:24 UTC (1091 CPU-s, 159 s on 8 cores), on the
circuits of the design review's repairs: the OTA whose sinks carry more than its tail, the
settle bench with the loop's largest step (at 20 uA: the rows' ibias values are dropped
here), kn_clkgen recentred for the ibias tolerance, the common-mode loop bench and the DAC
under real references, with kn_core's C-only extraction. The run before it (07:50 to 07:53
UTC) failed one row: cmfb_settling read 16 cycles at ff_cold_hv, where the sampled common
mode jittered by -+0.5 mV from cycle to cycle after the step, against a 0.5 mV band. A
periodic circuit repeats itself each cycle, so the jitter was the solver's charge error at
the fastest edges: with a 0.05 ns step ceiling it settles in 5 cycles, smooth to 1 uV
(plain ngspice on that run's deck, 07:58 UTC). The bench now takes that ceiling; the block
needed no mending. The runs of 2026-12-22 00:09 UTC and 23:50 UTC, on the first OTA, met
every row too.
Each cell is the row's figure at that crossing, the range where a bench prints several
(every loading, level or phase).

| row | ff_hot_lv | ff_cold_hv | ss_hot_lowc | ss_cold_lowc | ff_cold_highc | ff_hot_highc |
|---|---|---|---|---|---|---|
| ota_gain | 61.14 .. 61.14 | 66.39 .. 66.39 | 60.69 .. 60.69 | 65.33 .. 65.33 | 66.39 .. 66.39 | 62.44 .. 62.44 |
| ota_phase_margin | 72.26 .. 82.91 | 66.97 .. 78.64 | 76.7 .. 87.58 | 75.54 .. 91.44 | 69.86 .. 81.33 | 73.43 .. 83.68 |
| settling | 13.16 | 8.057 | 15.18 | 12.68 | 9.926 | 14.18 |
| tail_headroom | 0.6988 .. 0.7062 | 0.6651 .. 0.6678 | 0.5471 .. 0.5544 | 0.3616 .. 0.3636 | 0.6651 .. 0.6678 | 0.8505 .. 0.8574 |
| cmfb_settling | 5 | 5 | 5 | 5 | 5 | 5 |
| cm_phase_margin | 83.91 .. 95.13 | 84.76 .. 94.61 | 75.82 .. 94.44 | 72.95 .. 94.85 | 83.11 .. 92.64 | 83.05 .. 92.41 |
| settling_ss_hot | 13.16 | 8.057 | 15.18 | 12.68 | 9.926 | 14.18 |
| settling_ibias | 13.16 | 8.057 | 15.18 | 12.68 | 9.926 | 14.18 |
| cascode_current_in_step | 148.5 | 114.3 | 152 | 129.2 | 106.3 | 136.2 |
| switch_ron | 82.27 .. 433.6 | 44.69 .. 288.2 | 113.4 .. 583 | 74.93 .. 896.8 | 44.69 .. 288.2 | 67.25 .. 312.2 |
| nonoverlap_min | 0.9298 | 0.9506 | 1.001 | 1.023 | 0.9506 | 0.9856 |
| nonoverlap_max | 1.641 | 1.65 | 1.747 | 1.768 | 1.65 | 1.727 |
| nonoverlap_min_ibias | 0.9298 | 0.9506 | 1.001 | 1.023 | 0.9506 | 0.9856 |
| nonoverlap_max_ibias | 1.641 | 1.65 | 1.747 | 1.768 | 1.65 | 1.727 |
| phase_delay_min_ibias | 0.3493 | 0.3465 | 0.3642 | 0.3646 | 0.3465 | 0.3578 |
| phase_delay_max_ibias | 0.3577 | 0.3516 | 0.3767 | 0.3736 | 0.3516 | 0.3796 |
| phase_delay_min | 0.3493 | 0.3465 | 0.3642 | 0.3646 | 0.3465 | 0.3578 |
| phase_delay_max | 0.3577 | 0.3516 | 0.3767 | 0.3736 | 0.3516 | 0.3796 |
| phase_edges | 0.08636 | 0.06848 | 0.09675 | 0.09374 | 0.06848 | 0.08206 |
| comparator_delay | 0.5986 | 0.53 | 0.8471 | 0.9488 | 0.53 | 0.5219 |
| dac_settling | 0.6044 | 0.4035 | 0.7775 | 0.7036 | 0.4035 | 0.4545 |
| dac_ref_error | 2e-05 | 2.22e-14 | 2.22e-14 | 2.22e-14 | 2.22e-14 | 2e-05 |
| dac_modes | 0 | 0 | 0 | 0 | 0 | 0 |

Limits (the rows of signoff/kilonotch.toml and the locked limits): ota_gain >= 60 dB,
ota_phase_margin >= 60 deg, settling <= 20 ns, tail_headroom >= 0.15 V, cmfb_settling <= 8
cycles, cm_phase_margin >= 60 deg, cascode_current_in_step >= 25 uA, switch_ron <= 1000 Ohm,
non-overlap 0.8 .. 2.0 ns, phase lags 0.3 .. 0.8 ns, edges <= 0.2 ns, comparator_delay <= 5
ns, dac_settling <= 1 ns, dac_ref_error <= 0.1 %, dac_modes 0. Every block met every row at
every crossing: no block stopped working and none needed mending, so no crossing
became a row of its own. The mismatch rows (comparator offset) were left out here: one run
at a corner is not a mismatch run (the first try printed the offset of a single sample and
the sign-off refused it as a unit error).
