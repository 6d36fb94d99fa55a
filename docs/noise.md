# Thermal noise: an ESTIMATE from .noise

Every figure here is an estimate. It adds each branch's kT/C (kilonotch/budget.py,
analytic) to the OTAs' noise frozen on the integrators, which model/ota_noise.sp takes
from .noise in static loadings. kilonotch/modelparams.py (`noise()`) refers both to the
input and gives the model its sn1 and sn2. The bound is the architecture's: total
<= -64 dBFS in 200 kHz about fs/4 at 85 C, low capacitance (ff_hot). It is a design
target, not a locked row.

## The form

The charge a phase leaves on an integrator is the charge on its branches' top-plate node
when that node's switch opens: the summing side (p1, integrate) or vcmi (p2, sample).
Per side, that charge is sum C_k (v_top - v_bottom,k) + C_wire v_top. Divided by Ci and
taken differentially, it is the step it puts on v1 or v2 (dv1, dv2 in the deck):

    dv1 = 0.25 (top1 - a0) + 0.25 (top1 - dac) + (top1 - r) + 0.052 top1   (p - n)
    dv2 = 2 (top2 - x) + 2 (top2 - d) + 0.087 top2                         (p - n)

The wire terms are budget.py's estimates, CT1 30 fF and CT2 50 fF over 576 fF.
The deck runs .noise of dv1 and dv2 in the p1 and p2 loadings of benches/ota.sp and sums
only the 11 devices of each kn_ota. Five terms matter:

| term | phase | lands on | path |
|---|---|---|---|
| A1 integrating | p1 | v1 | summing-node noise left on Ca0, Cb0 and Cr |
| A2 integrating | p1 | v2 | the same on Cx and Cd |
| A1 held, Cx samples | p2 | v2 | A1's output noise sampled by Cx |
| A2 held, Cd samples | p2 | v2 | A2's output noise sampled by Cd |
| A2 held, Cr samples | p2 | v1 | A2's output noise sampled by Cr |

A frozen sample takes the noise at one instant, so every odd multiple of fs/4
(5, 15, 25 ... MHz) aliases into the band. The in-band power of the samples is
200 kHz x sum S(f_m), with S the one-sided density in V^2/Hz. The deck prints the rms of white samples that would put the same
power in the band:

    sn = sqrt(10 MHz x sum over m of S(5 MHz + m 10 MHz)),   m = 0 .. 499 (to 4.995 GHz)

The aliases up to 2.5 GHz already give 99.9 % of it (the deck's notes). The variance
integrated from 1 kHz to 10 GHz agrees within about 1 %. The 1/f part of that integral is
2 to 4 % of the variance, but 1/f noise hardly reaches 5 MHz and its aliases.

Referral is budget.py's: a step s on v1 reaches the input as s Ci1/Ca0 = 4 s, and one on
v2 as s |z - 1|/(a |x|) = 2.83 s (budget.branch_gains). The band holds 0.02 of
white-sample power (budget.IN_BAND), and 0 dBFS is 0.125 V^2. kT/C is budget.ktc_lines
at the corner's measured unit (core_ratio.sp's unit_ff) and temperature. For the model,
sn1 and sn2 are all of each integrator's noise as white samples, kT/C and OTA.

## What it leaves out

- The loadings are static (phases held, outputs at vsw = 0). The switching transients
  and the OTA's state at large swing are not in it. Each phase is taken as long enough to
  reach steady noise: 24 ns against closed-loop time constants of 1 to 2 ns (loop crossovers
  82 to 187 MHz, ota bench at tt).
- The CMFB is the bench's noiseless continuous equivalent. The switched CMFB's own kT/C
  is common mode. kn_bias's noise is common mode through the mirrors and is left out of
  the OTA sum. The deck's "every source" note includes it.
- The model adds independent Gaussians. Cd and Cr sample the same A2 output, so their
  charges are correlated in fact.
- kT/C is analytic, 2 kT C a cycle a side. The deck's "every source" notes count the
  switches as well, and they read that part 2 to 6 dB lower in these loadings. The
  analytic figure is kept as the bound (with the first OTA at tt, signoff sim 02:18 UTC, the
  "every source" total read -61.8 dBFS against -60.9 with analytic kT/C).
- The comparator, the references and clock jitter are not in it.
- Poly resistors: circuit/ has no resistor at all (only MOSFETs and cap_mim_m3_1). The
  deck's 1 GOhm DC paths exist only in the bench and are set noisy=0. The 1 kOhm DAC-plate
  stand-ins are noisy, but they are outside the OTA sum.

## Results

The model bench runs both decks at every corner (model/bench.py) and prints noise_dbfs,
noise_ktc_dbfs and noise_ota_dbfs with the model's figures. CI's run on a clean clone,
2026-12-22 03:24 to 03:53 UTC, commit 182cc8f (signoff run signoff/kilonotch.toml), extracted
core and schematic OTAs; the terms below are kilonotch/modelparams.py's noise_rows on that
run's block figures.

| dBFS in 200 kHz | tt, 27 C (72.05 fF) | ss_cold, -40 C (82.86 fF) | ss_hot, 85 C (82.87 fF) | ff_hot, 85 C (62.09 fF) |
|---|---|---|---|---|
| kT/C, all branches | -65.77 | -67.49 | -65.63 | -64.34 |
| OTAs | -65.34 | -68.63 | -65.59 | -63.51 |
| A1 integrating | -73.45 | -76.44 | -73.73 | -72.12 |
| A2 held, Cr samples | -75.19 | -78.69 | -75.41 | -73.10 |
| A2 integrating | -71.21 | -73.98 | -71.28 | -69.85 |
| A1 held, Cx samples | -70.91 | -74.73 | -71.32 | -68.73 |
| A2 held, Cd samples | -72.22 | -75.67 | -72.46 | -70.10 |
| cross terms (three) | below -99 | below -109 | below -101 | below -99 |
| **total (estimate)** | **-62.54** | **-65.01** | **-62.60** | **-60.90** |
| model sn1, sn2 (uV rms) | 272.2, 535.6 | 210.2, 397.4 | 271.9, 530.8 | 324.5, 652.0 |

At 85 C the total misses the architecture's -64 dBFS by 1.40 dB (ss_hot) and 3.10 dB
(ff_hot, low capacitance), where kT/C alone leaves 0.34 dB. The rows that noise bears on
hold: the model's peak SNDR, with this noise in it, is 53.1 dB at ff_hot (row 44 dB,
stretch 48 dB). signoff/pending (noise_estimate) lists the miss.

## Attempts

The first OTA (tail 520 uA, sinks 390 uA at gm/ID 11.6, 130 uA output branches, pair L 0.6)
gave -59.19 dBFS at ff_hot (OTAs -60.77; signoff run of the model bench, 2026-12-22 02:31 to
03:00 UTC). make budget's hand estimate had read the OTAs 5.3 dB lower: it added the two
halves of the OTA's differential noise as if independent (they are opposite: 3 dB), took the
summing node's parasitic as 0.59 pF where ota_swing measures 0.83 to 0.88 pF (cp1 1.44 to
1.78 of Ci1), and gave the sinks too small a noise factor: the kit's nfet_01v8 carries about
2.3 times 4kT gm of drain noise against about 1 for the pfets (one device at 10 uA, ff, 85 C,
02:36 UTC), and the sinks gave two thirds of each OTA's noise. budget.py now takes the
halves as opposite and the measured capacitance (docs/budget.md). Three attempts, each with
the OTA's gain, phase margin, tail headroom at every corner and A2's settling at ss_cold and
ss_hot (signoff sim with the extracted core, 02:30 to 03:12 UTC):

| attempt | total at ff_hot | worst gain | settling ss_cold / ss_hot | outcome |
|---|---|---|---|---|
| first OTA | -59.19 | 63.89 dB | 14.26 / 16.33 ns | |
| 1: sinks at gm/ID 6.5 (2.0 um fingers) | -60.36 | 62.05 dB | 14.63 / 16.89 ns | met the rows; with vbnc raised as well, -60.24 but 49.4 dB at ss_hot |
| 2: pair L 0.5 (less gate capacitance) | -59.50 | 62.93 dB | 13.84 / 15.77 ns | short of 1 dB; W 140 at L 0.6 read -58.72, worse |
| 3: both, 100 uA output branches, 600 uA tail | -60.90 | 62.35 dB | 13.25 / 15.12 ns | taken (3.62 mW at tt) |

What is left is about 3 dB at ff_hot, half of it kT/C's own share: about twice the
capacitance with the OTA currents doubled for settling, about 6 mW against the 4.5 mW
power row. Attempt 2's second form shows the trade inside the OTA: more beta while an
integrator holds cuts the held terms but raises the integrating ones about as much; the
lever is the noisy devices' gm against the pair's.
