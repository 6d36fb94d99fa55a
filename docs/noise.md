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
  analytic figure is kept as the bound (the tt "every source" total is -61.8 dBFS, against
  -60.9 with analytic kT/C).
- The comparator, the references and clock jitter are not in it.
- Poly resistors: circuit/ has no resistor at all (only MOSFETs and cap_mim_m3_1). The
  deck's 1 GOhm DC paths exist only in the bench and are set noisy=0. The 1 kOhm DAC-plate
  stand-ins are noisy, but they are outside the OTA sum.

## Results

Commands, from a scratch worktree whose signoff/kilonotch.toml lists model/ota_swing.sp
and model/ota_noise.sp as benches:
`signoff sim signoff/kilonotch.toml ota_noise --corner C --samples 0`, and the same for
ota_swing, comparator and settle; `signoff sim signoff/kilonotch_core.toml core_ratio
--corner C`. The figures are then collected into a JSON file and run through
`python3 -m kilonotch.modelparams FIGURES.json --temp T`. Runs of 2026-12-22 between
02:01 and 02:17 UTC, on the extracted core and the schematic OTAs.

| dBFS in 200 kHz | tt, 27 C (unit 72.05 fF) | ff_hot, 85 C (unit 62.09 fF) |
|---|---|---|
| kT/C, all branches | -65.77 | -64.34 |
| OTAs | -62.62 | -60.77 |
| of which A1 held, Cx samples | -67.94 | -65.77 |
| A2 integrating | -68.82 | -67.48 |
| A2 held, Cd samples | -69.23 | -67.12 |
| A1 integrating | -71.22 | -69.93 |
| A2 held, Cr samples | -72.21 | -70.12 |
| **total (estimate)** | **-60.91** | **-59.19** |
| model sn1, sn2 (uV rms) | 312.5, 662.5 | 374.1, 813.3 |

At ff_hot, 85 C, the total is 4.81 dB over the -64 dBFS bound. The OTAs dominate, at 2.3
times the kT/C, and kT/C alone leaves only 0.34 dB. Inside each OTA the nmos sinks give
63 to 67 % of its noise, the cascodes and top sources 15 to 20 %, and the input pair only
17 to 18 %. That split comes from the per-device totals of one ff_hot .noise run.

Why make budget's hand estimate (-66.07 dBFS) is 5.3 dB low:
1. It adds the two halves of the OTA's differential noise as if they were independent
   (2 x the per-side charge). In fact they are opposite, which makes 4 x: 3 dB.
2. The OTA input capacitance it assumed is too small. The summing node's parasitic
   measures 0.83 pF at tt and 0.88 pF at ff_hot (ota_swing's cp1 1.44, 1.78 of Ci1),
   against 0.59 pF, so beta in the holding phase is 0.36 to 0.41, not 0.49.
3. The sinks' share exceeds its nf of 2.81.

## Proposed fix (no circuit changed)

- Make the sinks quieter. Run them at a lower gm/ID (about 6 instead of 11.6, L 2 kept,
  narrower), or degenerate them with about 0.2 V across a poly resistor. Either cuts their
  noise current by about 3 dB, or 1.7 dB off the OTA total. The cost is 0.15 to 0.2 V of
  the folding nodes' headroom, which raises the outputs' lowest level by as much. If a
  resistor goes in, check with .noise that it makes noise (tool traps), and add it to
  the deck's device list.
- Raise beta in the holding phase. An input pair of smaller gate area (Cp toward 0.5 Ci)
  takes beta_p2 from 0.36 to about 0.6, which is about -2 dB on the three held terms. It
  trades against gain (the pair's L 0.6 is there for gm/gds) and the 60 dB gain row.
- Both together give about -61.0 dBFS at ff_hot (OTAs -63.7, kT/C -64.34). The last 3 dB
  needs about twice the capacitance (unit about 145 fF) with the OTA currents doubled for
  settling. That is about +2.5 mW, or 6 mW against the 4.5 mW power row (3.53 mW now).

With these figures, -64 dBFS at ff_hot is out of reach inside the power row in this
topology. What the locked rows need is less. Adding -59.19 dBFS to the ideal loop's
quantization noise (-53.84 dBFS at the -1 dBFS peak, make budget) gives a peak SNDR of
about 51.7 dB, against the 44 dB row and the 48 dB stretch. At -6 dBFS it gives 43.5 dB.
The model bench, with these sn1 and sn2, will show it.
