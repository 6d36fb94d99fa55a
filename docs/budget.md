# Error budget (make budget)

Three runs of `PYTHONPATH=. python3 -m kilonotch.budget` (pure Python with numpy, about 2 s,
no simulation), two on 2026-12-21 and the last (`make budget`) on 2026-12-22:
- 22:10 UTC, unit 50 fF (the first cut's), on the inputs of the first landing: it found the
  unit too small for the noise bound, and set the drawn unit;
- 23:40 UTC, unit 72 fF (the drawn unit, UNIT_W = 5.85 um, now the default), on the inputs
  as they stand: the OTA gains and ring-downs of the CI run on a clean clone at 23:04 UTC
  and the drawn core's extracted wiring (23:39 UTC). Its output is the second block below.
- 2026-12-22 02:57 UTC, unit 72 fF, after two fixes of the OTA noise line: the halves of
  an OTA's differential noise are opposite (4 x a side's charge, not 2 x), and the summing
  nodes' capacitance is the measured one (ota_swing at ff_hot: 0.88 pF on sum1, 0.84 pF on
  sum2, where 0.59 pF was assumed). The measured Cp enters the gain lines too. Its output
  is the third block below.

Equations: docs/code.md, section kilonotch/budget.py (the Forward-Euler pole equations of
"Switched-Capacitor Bandpass Delta-Sigma A/D Modulation at 10.7MHz", section "Filter
structure", with the finite-gain integrator derived from charge conservation). Notch and
radius come from the exact roots, not from a linearisation.

Sources typed in (for the 22:10 run; the 23:40 run takes the OTA gains and ring-downs of the
23:04 CI run, 0.56 pF of OTA input Cgg, the extraction's wiring and integrator 2's wider
switches, as kilonotch/budget.py now says):
- OTA worst DC gain at each corner, and the ring-down figures beside it: signoff run
  2026-12-21 19:23 UTC (README results table), schematic with estimated wire loads.
- Settling residual e_s = 0.1 %: the settle bench's threshold, met at 15.7 ns at ss_cold in
  the same run.
- MIM: the kit's model files, read when the budget runs
  ($PDK_ROOT/sky130A/libs.tech/combined/continuous/): models_capacitors.spice
  (cap_mim_m3_1: C = sw_cap_mim_ca wc lc (1 + mismatch_factor AGAUSS(0,1,1) sw_mm_cmim /
  sqrt(wc lc mult)), wc = w + sw_cap_mim_dw), models_global.spice (sw_mm_cmim = 4.7e-3,
  "MIM capacitor Ca CBCM data"), parameters_cap_nom/low/high.spice (sw_cap_mim_ca 2.00,
  1.78, 2.23 fF/um2; sw_cap_mim_dw 0.150, 0.055, 0.245 um), sky130.lib.spice
  (mismatch_factor = 1, corner_factor = 1). So a unit's sigma is 0.47 % um / sqrt(area),
  and the 4.85 um unit is 50.0 fF nominal, 42.8 fF at the low corner (ff_hot).
- Parasitics (estimates until the extraction): 430 fF of OTA input Cgg (kn_ota.spice) plus
  40 fF of wire on each summing node; 25 fF (top1) and 35 fF (top2) of switched top-plate
  wiring; 120 fF on each OTA output besides the core (CMFB sense unit, wire, drains),
  10 fF of comparator on out2. The wire figures are the first cut's (gen_core.py at 84965ca).
- Estimates, labelled so in the output: charge injection (t2s's channel charge, 2 %/V of it
  taken as signal-dependent), leakage (1 nA a node, a bound), and the OTAs' noise
  (gamma 2/3, nf = 1 + (3.5 + 1.2)/2.6 = 2.81 from kn_ota.spice's gm's; sampled noise of
  each integrating and holding phase). No .noise run exists yet.

## As printed at 50 fF (22:10 UTC)

```
kilonotch budget, 2026-12-21 22:10 UTC: unit 50 fF, cap_mim_m3_1 4.850 um square; 42.83 fF at the low-capacitance corner (14.3 % small), 57.89 fF at the high
units a side (circuit/kn_core.units): ca0 2, cb0 2, cr 8, ci1 8, cx 16, cd 16, ci2 8

Notch error (% of fs/4) and radius, exact roots of the FE pole equations
line                                        notch          radius  alloc  margin
OTA gain, tt 67.4 dB                       -0.093          0.9979   0.20  +0.107   ring-down -0.194 %, 0.9976
OTA gain, ss_cold 68.6 dB                  -0.077          0.9982   0.20  +0.123   ring-down -0.169 %, 0.9971
OTA gain, ss_hot 63.9 dB                   -0.133          0.9969   0.20  +0.067   ring-down -0.189 %, 0.9971
OTA gain, ff_hot 65.9 dB                   -0.117          0.9974   0.20  +0.083   ring-down -0.159 %, 0.9977
OTA gain, 60 dB (the row's floor)          -0.218          0.9950   0.20  -0.018
capacitor mismatch, 3 sigma               +-0.055  0.9988..1.0012   0.10  +0.045
coupling across Ci2, 0.6 fF a side         -0.095          1.0000   0.10  +0.005
settling, e_s 0.1 % on x and D             -0.064          1.0000   0.02  -0.044
injection and leakage (estimate)           -0.017          1.0003   0.08  +0.063
sum of lines (gain at ss_hot)              -0.364                   0.50  +0.136
all lines at once, worst corner            -0.363  0.9968..1.0005   0.50  +0.137   radius target 0.995..1.002

Per fF and per line (unit 50 fF)
  top2 to out2 (acts as Ci2)                 -0.1588 % a fF a side; the 0.1 % line allows 0.63 fF
  top2 to the other side's Cd (acts as -Cd)  -0.0795 % a fF a side; the 0.1 % line allows 1.26 fF
  settling: the 0.02 % line allows e_s <= 0.0314 %
  injection: channel charge n 8.9 fC, p 9.3 fC; 2 %/V of the larger: D error 0.0233 %; leakage 1 nA: 0.00313 % (estimates)
  mismatch: unit sigma 0.0940 % (sw_mm_cmim 0.47 % um / sqrt(area)); Cd/Ci2 a side 0.0407 %, differential 0.0288 %; dR - d differential 0.0407 %

Noise at 85 C, referred to the input, both sides, 200 kHz of fs/2, dBFS
  integrator 2's charge reaches the input 0.707 x integrator 1's (Ci1 |z-1| / Cx); a v2 error |z-1| / (a |x|) = 2.83 x (architecture: about 2.8)
  branch                          C a side      50 fF    42.8 fF
  Ca0                               100 fF      -75.0      -74.3
  Cb0                               100 fF      -75.0      -74.3
  Cr                                400 fF      -69.0      -68.3
  Cx                                800 fF      -69.0      -68.3
  Cd                                800 fF      -69.0      -68.3
  top1 wiring (est.)                 25 fF      -81.0      -79.7
  top2 wiring (est.)                 35 fF      -82.6      -81.2
  A1 integrating (est.)                         -74.3      -74.0
  A1 held, Cx samples (est.)                    -70.4      -69.5
  A2 integrating (est.)                         -71.7      -71.3
  A2 held, Cd samples (est.)                    -71.8      -70.8
  A2 held, Cr samples (est.)                    -74.8      -73.8
  kT/C                                         -63.41     -62.71
  OTAs (estimate)                              -65.29     -64.57
  total (estimate)                             -61.23     -60.53
  OTAs / kT/C: 0.65 at 50 fF, 0.65 at 42.8 fF (gamma 0.67, nf 2.81, output load 120 fF besides the core)
  kT/C at 27 C, for comparison: -64.17 and -63.48 dBFS

Ideal loop (kilonotch/loop.py), 65536 cycles, Hann, tone on the bin nearest 5.05 MHz, phase 0
  peak of -10..0 dBFS in 0.5 dB steps: -1.0 dBFS, SNDR 52.83 dB, in-band quantization noise -53.84 dBFS
  -6 dBFS: SNDR 44.00 dB, in-band quantization noise -50.01 dBFS
  -1.0 dBFS with the low-capacitance total added: SNDR 51.98 dB
  -6.0 dBFS with the low-capacitance total added: SNDR 43.63 dB
  bound: <= -64 dBFS and 10 dB under -53.84: -64.00 dBFS. Low-capacitance corner, 85 C: total -60.53 dBFS, margin -3.47 dB

Smallest unit (fF, nominal)
  mismatch, 3 sigma notch <= 0.1 %: 15.2 fF; 50 fF gives 0.055 %, margin +0.045 %
  noise, kT/C + OTAs at the low-capacitance corner, 85 C, <= -64.00 dBFS: 107.9 fF; 50 fF margin -3.47 dB
  noise, kT/C alone, same corner: 66.4 fF; 50 fF margin -1.29 dB
  unit 50 fF is TOO SMALL: grow it before the core is drawn (mismatch and noise need 107.9 fF)
```

## Reading at 50 fF (22:10 UTC)

- **Noise binds, and 50 fF is too small.** At the low-capacitance corner (ff_hot, units
  14.3 % small) and 85 C, kT/C alone is -62.71 dBFS, 1.29 dB over the -64 dBFS bound; with
  the OTA estimate (0.65 of kT/C) the total is -60.53 dBFS, 3.47 dB over. The smallest unit
  is 66.4 fF for kT/C alone and 107.9 fF with the OTA estimate. The 110 fF run gives
  -64.08 dBFS total there (margin +0.08 dB).
- The architecture's -64 dBFS (nominal) and -63.3 dBFS (low corner) from kT/C match this
  sum at 27 C (-64.17 and -63.48 dBFS), not at 85 C (-63.41 and -62.71).
- -64 dBFS is the architecture's bound, not a row: the ideal loop's quantization noise is
  -53.84 dBFS at its peak (-1 dBFS, 52.83 dB), so 10 dB under it is -63.84 and -64 binds.
  With the 50 fF unit's low-corner total added, peak SNDR is 51.98 dB instead of 52.83
  (the row: 44 dB at the worst corner, stretch 48 dB).
- The OTAs' share is the largest unknown: its two held-output terms (A1 sampled by Cx, A2
  by Cd) lead. nf = 2.81 comes from sinks and top sources carrying more gm than the input
  pair; a lower nf shrinks the needed unit toward 66 fF. Only .noise can settle it.
- A larger unit scales every load: A2's settling (15.7 ns at ss_cold, 50 fF) and the OTAs'
  current would have to be re-sized with it. Not run here.
- **Mismatch does not bind**: 3 sigma of the notch is 0.055 % of fs/4 at 50 fF (allocation
  0.1 %); the smallest unit it allows is 15.2 fF. The differential loop sees the mean of the
  two sides' Cd/Ci2, so its sigma is 1/sqrt(2) of one side's. The 10-sample mismatch run of
  the 19:23 run gave mean -+ 3 sigma of -0.257 .. -0.139, i.e. +-0.059 %.
- Notch lines at 50 fF: finite gain 0.077 .. 0.133 % (margins +0.067 .. +0.123 at each
  corner's gain; at the row's floor of 60 dB 0.218 %, 0.018 % over its 0.2 %, with Cp = 470 fF);
  coupling 0.095 % at the 0.6 fF limit (per fF: -0.159 % across Ci2, -0.080 % onto the
  other side's Cd); injection and leakage 0.017 % (estimate). Sum 0.364 % against 0.5 %;
  all lines at once, exact roots, -0.363 %, radius 0.9968 .. 1.0005 (target 0.995 .. 1.002).
- **Settling is over its line at the bench's threshold**: e_s = 0.1 % gives -0.064 %
  against 0.02 %, which needs e_s <= 0.031 %. The settle bench measures against the value
  at the end of p1, so the residual there (what the budget needs) is not measured.
- The ring-down (19:23 run) reads -0.159 .. -0.194 % where finite gain alone predicts
  -0.077 .. -0.133 %; the difference (0.04 .. 0.10 %) is not explained by this budget.
  A transfer error of 0.1 % left at the end of p1 would account for 0.064 % of it; that
  is a guess, not measured.

## As printed at 72 fF (23:40 UTC, the drawn unit)

```
kilonotch budget, 2026-12-21 23:40 UTC: unit 72 fF, cap_mim_m3_1 5.850 um square; 62.07 fF at the low-capacitance corner (13.8 % small), 82.84 fF at the high
units a side (circuit/kn_core.units): ca0 2, cb0 2, cr 8, ci1 8, cx 16, cd 16, ci2 8

Notch error (% of fs/4) and radius, exact roots of the FE pole equations
line                                        notch          radius  alloc  margin
OTA gain, tt 67.4 dB                       -0.089          0.9979   0.20  +0.111   ring-down -0.186 %, 0.9988
OTA gain, ss_cold 68.6 dB                  -0.075          0.9983   0.20  +0.125   ring-down -0.148 %, 0.9992
OTA gain, ss_hot 63.9 dB                   -0.128          0.9970   0.20  +0.072   ring-down -0.179 %, 0.9986
OTA gain, ff_hot 65.9 dB                   -0.112          0.9975   0.20  +0.088   ring-down -0.162 %, 0.9983
OTA gain, 60 dB (the row's floor)          -0.209          0.9952   0.20  -0.009
capacitor mismatch, 3 sigma               +-0.046  0.9990..1.0010   0.10  +0.054
coupling across Ci2, 0.6 fF a side         -0.066          1.0000   0.10  +0.034
settling, e_s 0.1 % on x and D             -0.064          1.0000   0.02  -0.044
injection and leakage (estimate)           -0.022          1.0003   0.08  +0.058
sum of lines (gain at ss_hot)              -0.326                   0.50  +0.174
all lines at once, worst corner            -0.319  0.9971..1.0003   0.50  +0.181   radius target 0.995..1.002

Per fF and per line (unit 72 fF)
  top2 to out2 (acts as Ci2)                 -0.1103 % a fF a side; the 0.1 % line allows 0.91 fF
  top2 to the other side's Cd (acts as -Cd)  -0.0552 % a fF a side; the 0.1 % line allows 1.81 fF
  settling: the 0.02 % line allows e_s <= 0.0314 %
  injection: channel charge n 17.8 fC, p 18.6 fC; 2 %/V of the larger: D error 0.0324 %; leakage 1 nA: 0.00217 % (estimates)
  mismatch: unit sigma 0.0783 % (sw_mm_cmim 0.47 % um / sqrt(area)); Cd/Ci2 a side 0.0339 %, differential 0.0240 %; dR - d differential 0.0339 %

Noise at 85 C, referred to the input, both sides, 200 kHz of fs/2, dBFS
  integrator 2's charge reaches the input 0.707 x integrator 1's (Ci1 |z-1| / Cx); a v2 error |z-1| / (a |x|) = 2.83 x (architecture: about 2.8)
  branch                          C a side      72 fF    62.1 fF
  Ca0                               144 fF      -76.6      -75.9
  Cb0                               144 fF      -76.6      -75.9
  Cr                                576 fF      -70.6      -69.9
  Cx                               1152 fF      -70.6      -69.9
  Cd                               1152 fF      -70.6      -69.9
  top1 wiring (est.)                 30 fF      -83.4      -82.1
  top2 wiring (est.)                 50 fF      -84.2      -82.9
  A1 integrating (est.)                         -75.3      -75.0
  A1 held, Cx samples (est.)                    -72.1      -71.2
  A2 integrating (est.)                         -72.8      -72.4
  A2 held, Cd samples (est.)                    -73.5      -72.6
  A2 held, Cr samples (est.)                    -76.5      -75.6
  kT/C                                         -65.00     -64.34
  OTAs (estimate)                              -66.76     -66.07
  total (estimate)                             -62.78     -62.11
  OTAs / kT/C: 0.67 at 72 fF, 0.67 at 62.1 fF (gamma 0.67, nf 2.81, output load 120 fF besides the core)
  kT/C at 27 C, for comparison: -65.77 and -65.11 dBFS

Ideal loop (kilonotch/loop.py), 65536 cycles, Hann, tone on the bin nearest 5.05 MHz, phase 0
  peak of -10..0 dBFS in 0.5 dB steps: -1.0 dBFS, SNDR 52.83 dB, in-band quantization noise -53.84 dBFS
  -6 dBFS: SNDR 44.00 dB, in-band quantization noise -50.01 dBFS
  -1.0 dBFS with the low-capacitance total added: SNDR 52.22 dB
  -6.0 dBFS with the low-capacitance total added: SNDR 43.74 dB
  bound: <= -64 dBFS and 10 dB under -53.84: -64.00 dBFS. Low-capacitance corner, 85 C: total -62.11 dBFS, margin -1.89 dB

Smallest unit (fF, nominal)
  mismatch, 3 sigma notch <= 0.1 %: 15.2 fF; 72 fF gives 0.046 %, margin +0.054 %
  noise, kT/C + OTAs at the low-capacitance corner, 85 C, <= -64.00 dBFS: 109.2 fF; 72 fF margin -1.89 dB
  noise, kT/C alone, same corner: 66.8 fF; 72 fF margin +0.34 dB
  unit 72 fF holds for mismatch and kT/C (needs 66.8 fF)
  unit 72 fF is too small for mismatch, kT/C and the OTAs' estimate (needs 109.2 fF)
```

## Reading at 72 fF

- kT/C alone: -64.34 dBFS at the low-capacitance corner and 85 C, 0.34 dB under the bound
  (66.8 fF is the smallest unit for it). With the OTAs' hand estimate the total is
  -62.11 dBFS, 1.89 dB over: open until .noise gives the OTAs' share (signoff/pending:
  noise_estimate).
- Mismatch: 3 sigma of the notch 0.046 % of fs/4 (line 0.1 %). The sign-off's 10-sample
  mismatch run (CI, 2026-12-22 00:18 UTC) gave mean -+ 3 sigma -0.233 .. -0.137 %, about
  +-0.048 %.
- Coupling: the extraction gives top2 to out2 0.09 fF a side and nothing onto the other
  side's Cd plate; the core's own row (effective ratios, kilonotch_core) is within 0.043 %
  at every corner (CI run on a clean clone, 2026-12-22 00:18 UTC).
- Settling: the line stays over its 0.02 % at the bench's 0.1 % threshold (as at 50 fF).
- The ring-downs read -0.148 .. -0.186 % where finite gain alone predicts -0.075 .. -0.128 %;
  the rest is not split by this budget.

## As printed at 72 fF (2026-12-22 02:57 UTC, opposite halves, measured Cp)

```
kilonotch budget, 2026-12-22 02:57 UTC: unit 72 fF, cap_mim_m3_1 5.850 um square; 62.07 fF at the low-capacitance corner (13.8 % small), 82.84 fF at the high
units a side (circuit/kn_core.units): ca0 2, cb0 2, cr 8, ci1 8, cx 16, cd 16, ci2 8

Notch error (% of fs/4) and radius, exact roots of the FE pole equations
line                                        notch          radius  alloc  margin
OTA gain, tt 67.4 dB                       -0.101          0.9977   0.20  +0.099   ring-down -0.186 %, 0.9988
OTA gain, ss_cold 68.6 dB                  -0.084          0.9981   0.20  +0.116   ring-down -0.148 %, 0.9992
OTA gain, ss_hot 63.9 dB                   -0.143          0.9967   0.20  +0.057   ring-down -0.179 %, 0.9986
OTA gain, ff_hot 65.9 dB                   -0.128          0.9972   0.20  +0.072   ring-down -0.162 %, 0.9983
OTA gain, 60 dB (the row's floor)          -0.237          0.9947   0.20  -0.037
capacitor mismatch, 3 sigma               +-0.046  0.9990..1.0010   0.10  +0.054
coupling across Ci2, 0.6 fF a side         -0.066          1.0000   0.10  +0.034
settling, e_s 0.1 % on x and D             -0.064          1.0000   0.02  -0.044
injection and leakage (estimate)           -0.022          1.0003   0.08  +0.058
sum of lines (gain at ss_hot)              -0.341                   0.50  +0.159
all lines at once, worst corner            -0.335  0.9968..1.0002   0.50  +0.165   radius target 0.995..1.002

Per fF and per line (unit 72 fF)
  top2 to out2 (acts as Ci2)                 -0.1103 % a fF a side; the 0.1 % line allows 0.91 fF
  top2 to the other side's Cd (acts as -Cd)  -0.0552 % a fF a side; the 0.1 % line allows 1.81 fF
  settling: the 0.02 % line allows e_s <= 0.0314 %
  injection: channel charge n 17.8 fC, p 18.6 fC; 2 %/V of the larger: D error 0.0324 %; leakage 1 nA: 0.00217 % (estimates)
  mismatch: unit sigma 0.0783 % (sw_mm_cmim 0.47 % um / sqrt(area)); Cd/Ci2 a side 0.0339 %, differential 0.0240 %; dR - d differential 0.0339 %

Noise at 85 C, referred to the input, both sides, 200 kHz of fs/2, dBFS
  integrator 2's charge reaches the input 0.707 x integrator 1's (Ci1 |z-1| / Cx); a v2 error |z-1| / (a |x|) = 2.83 x (architecture: about 2.8)
  branch                          C a side      72 fF    62.1 fF
  Ca0                               144 fF      -76.6      -75.9
  Cb0                               144 fF      -76.6      -75.9
  Cr                                576 fF      -70.6      -69.9
  Cx                               1152 fF      -70.6      -69.9
  Cd                               1152 fF      -70.6      -69.9
  top1 wiring (est.)                 30 fF      -83.4      -82.1
  top2 wiring (est.)                 50 fF      -84.2      -82.9
  A1 integrating (est.)                         -73.0      -72.8
  A1 held, Cx samples (est.)                    -68.3      -67.4
  A2 integrating (est.)                         -70.1      -69.7
  A2 held, Cd samples (est.)                    -69.8      -68.8
  A2 held, Cr samples (est.)                    -72.8      -71.8
  kT/C                                         -65.00     -64.34
  OTAs (estimate)                              -63.42     -62.67
  total (estimate)                             -61.13     -60.41
  OTAs / kT/C: 1.44 at 72 fF, 1.47 at 62.1 fF (gamma 0.67, nf 2.81, output load 120 fF besides the core)
  OTAs by .noise, ff_hot at 62.09 fF: -60.77 dBFS; this estimate there -62.67 dBFS, -1.90 dB off
  kT/C at 27 C, for comparison: -65.77 and -65.11 dBFS

Ideal loop (kilonotch/loop.py), 65536 cycles, Hann, tone on the bin nearest 5.05 MHz, phase 0
  peak of -10..0 dBFS in 0.5 dB steps: -1.0 dBFS, SNDR 52.83 dB, in-band quantization noise -53.84 dBFS
  -6 dBFS: SNDR 44.00 dB, in-band quantization noise -50.01 dBFS
  -1.0 dBFS with the low-capacitance total added: SNDR 51.96 dB
  -6.0 dBFS with the low-capacitance total added: SNDR 43.62 dB
  bound: <= -64 dBFS and 10 dB under -53.84: -64.00 dBFS. Low-capacitance corner, 85 C: total -60.41 dBFS, margin -3.59 dB

Smallest unit (fF, nominal)
  mismatch, 3 sigma notch <= 0.1 %: 15.2 fF; 72 fF gives 0.046 %, margin +0.054 %
  noise, kT/C + OTAs at the low-capacitance corner, 85 C, <= -64.00 dBFS: 154.7 fF; 72 fF margin -3.59 dB
  noise, kT/C alone, same corner: 66.8 fF; 72 fF margin +0.34 dB
  unit 72 fF holds for mismatch and kT/C (needs 66.8 fF)
  unit 72 fF is too small for mismatch, kT/C and the OTAs' estimate (needs 154.7 fF)
```

## Reading of the 02:57 run

- The OTAs' hand estimate is now -62.67 dBFS at the low-capacitance corner and 85 C, 1.90 dB
  under .noise's -60.77 dBFS (docs/noise.md, same circuit, unit 62.09 fF); each term reads
  1.6 to 2.8 dB under. Of the old 5.3 dB gap, the opposite halves close 3.0 dB and the
  measured Cp 0.4 dB. What is left is gamma nf (the sinks' share, 48 % here against 63 to
  67 % in .noise) and the single-pole bandwidth. The total, -60.41 dBFS, is 1.2 dB under
  .noise's -59.19.
- With the measured Cp the finite-gain lines grow by 0.01 to 0.03 %: -0.143 % at ss_hot's
  63.9 dB, and -0.237 % at the row's floor of 60 dB, 0.037 % over its 0.2 %. All lines at
  once: -0.335 % against 0.5 %.
