# Behavioural model

model/kn_model.sv is the loop of kilonotch in real-number SystemVerilog, one
Forward-Euler update a clock cycle. It runs in Verilator (model/kn_model_top.sv,
kn_ctrl around it, through kilonotch/model.py) and in Icarus (`iverilog -g2012`,
the logic benches). Its parameters are plusargs `+name=value`; the defaults are
the ideal first cut, so that with no plusargs it is the loop of kilonotch/loop.py.

    python3 -m kilonotch.model [--build DIR] [--out DIR] [name=value ...]
    python3 -m kilonotch.spectrum FOLDER [--out DIR] [--level DBFS]
    python3 -m pytest -q tests/test_model.py

## Equations

Cycle n, per the architecture (section "Loop and first-cut capacitors"), in volts
differential with VREF = 0.5 V (0 dBFS is a sine of 0.5 V amplitude):

    v1[n+1] = p1 v1[n] + g1 (ca1 u[n] - cb1 VREF y[n] + cr1 v2[n])
    v2[n+1] = p2 v2[n] + g2 (-cx2 v1[n] - cd2 v2[n])

y[n] = +1 / -1 for comp = 1 / 0 when loop_en, 0 when not, +1 in the one p1 with
kick. rst_int = 1 leaves v1 = v2 = 0 after that p1.

Finite gain. The summing node sits at -v/A. On p2 the integrating capacitor Ci
and the parasitic Cp alone touch it; on p1 the branches C_k join. Its charge is
the same at the end of both phases, so

    v[n+1] (1 + 1/(A beta_p1)) = v[n] (1 + 1/(A beta_p2)) + sum (C_k/Ci) v_k
    beta_p1 = 1/(1 + cp + sum ck),   beta_p2 = 1/(1 + cp)
    p = (1 + 1/(A beta_p2)) / (1 + 1/(A beta_p1)),   g = 1/(1 + 1/(A beta_p1))

which are the pole-magnitude and gain errors M and P of "Switched-Capacitor
Bandpass Delta-Sigma A/D Modulation at 10.7MHz" (section "Op-amp slewing and
gain", eq. 9), and the same as kilonotch/budget.py's. sum ck is ca1 + cb1 + cr1
for integrator 1 and cx2 + cd2 for integrator 2.

- Gain against swing: A from the table (gsw0..4 in V, ga0..4 in dB), linear
  in dB between points, held beyond the ends, read at the output the ideal step
  lands on (v + charge), where the OTA sits as the transfer ends.
- Settling loss: the transferred charge is short by the residual r, g -> g (1 - r). A
  step d = the update's charge (q1 or q2, in volts on v) settles on one pole below its
  OTA's slewing onset (vsl1 for A1, vsl2 for A2), leaving r = es. Above it the OTA first
  slews at vsl/tau, which takes (|d| - vsl) tau / vsl of the phase, and settles from vsl
  on for the rest: r = es (vsl/|d|) exp(|d|/vsl - 1), held at 1. es = exp(-p1/tau) comes
  from the settle bench's large-step run at the corner (tau_ns), and both integrators take
  A2's (A1 has the larger feedback factor and the lighter load). Each onset is the step
  that steers its OTA's input pair fully (section Slewing onset).
- OTA offsets: os1, os2 are each OTA's summing nodes' difference at balance. Every
  branch's top plate moves from vcmi to the summing node in p1, so each update gains
  (ca1 + cb1 + cr1) os1 on v1 and (cx2 + cd2) os2 on v2; Ci's own plate stays on the
  summing node and adds nothing. They act as a DC input (a1 os1 / ca1 is os1 x 6 at the
  input) and widen the lock of Low input levels (design review, finding 24).
- Clip: each output is limited to +-vclip after the update.
- Comparator: comp = (v2 + vos >= 0), decided as p1 ends. At exactly zero the
  comparator resolves to 1, as run_loop's sign(0) = +1 does; this matters only
  for the first two cycles out of reset, where v2 is exactly 0.
- Noise: sn1, sn2 V rms added to each update (not in reset), from one Gaussian
  pair a cycle: xorshift64 (shifts 13, 7, 17) seeded through splitmix64, the
  top 52 bits as a uniform in [0, 1), Box-Muller (cos for v1, sin for v2).
  64-bit integer steps and libm's ln, sqrt, cos, sin give the same stream in
  Verilator and Icarus (tests/test_model.py compares 300 cycles byte for byte).
  sn1, sn2 are estimates until the block simulations give them.

The opened resonator (y = 0, u = 0) has its poles at the roots of

    z^2 - (p1 + p2 - g2 cd2) z + p1 (p2 - g2 cd2) + g1 g2 cr1 cx2

(kilonotch/model.py, model_poles). The model's ring-down reads these poles to
1e-6 % at 60 dB, at 60 dB with cp2 = 0.3 and es2 = 1 %, and with Cd one unit
high (tests/test_model.py).

## Slewing onset

The design review (finding 34) found the onset taken as the settle bench's steepest slope
times tau: for one-pole settling the steepest slope is d/tau, so the product returned the
step itself (0.74 V at ss_hot and ss_cold for the 0.8 V step) and said nothing of the OTA;
A1 took A2's figure. The onset is now the step at which the OTA's input pair is fully
steered, from the pair's own currents in the settle run (docs/benches.md, settle.sp):

    vsl2 = |step| x (Itail/2) / I_s,     I_s = gm x dVid / 2
    vsl1 = vsl2 x beta2 / beta1,         beta_k = 1/(1 + cp_k + sum ck)

Itail is A2's tail at balance (the pair's two currents as p2 holds v2, before the step),
dVid the pair's largest input change from balance in p1, gm a pair device's gm at balance:
I_s is the current each device would move from balance on its small-signal gm, and the
pair is fully steered when that reaches Itail/2. In the one-pole picture this is where the
step's first current demand reaches the tail, so that above it the OTA slews at vsl/tau.
The pair's measured current change (pair_steer_ua) is not used: the pair's own curve
compresses it (78 % of Itail/2 at tt for the 0.8 V step, where I_s reads 90 %), so
|step| x (Itail/2) / pair_steer_ua moves by 6 to 10 % when the step is halved; I_s follows
the step to 0.5 to 4.7 % (table). A1: the summing node jumps by about beta x the step
before the OTA answers (the branches' charge through the node's capacitive divider), so
the same OTA at A1's larger beta is fully steered at a step smaller by beta2/beta1.
kilonotch/modelparams.py (slew_onset, feedback_factors, slew_onsets) takes the betas the
model itself uses (the core's measured ratios, ota_swing's cp1, cp2); the top plates'
wiring and switches (cp*_p1, 0.15 to 0.2 more on each) move the ratio by about 2 %. A1's
lighter load (its output's share of the jump) is left out.

At tt the model bench gives cp1 1.296, cp2 1.228, so beta1 = 1/3.795 = 0.264 and
beta2 = 1/6.227 = 0.161: a ratio of 1.64, not twice (twice holds only without the summing
nodes' parasitic: 1/2.5 against 1/5), and vsl1 = 0.537 V against vsl2 = 0.880 V (signoff
sim of the model bench at tt, 2026-12-22 16:20 to 16:24 UTC).

A2 at the loop's largest step (vstep 0.8 V) and at half of it (`--at vstep=0.4`), ibias
20 uA; each run is one signoff sim of the settle bench at the corner (start times, 2026-12-22
UTC):

| corner | run (full, half) | Itail uA | dVid mV full / half | gm uS | I_s uA full | vsl2 full | vsl2 half | moved | from pair_steer_ua, full / half |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16:07:12, 16:07:47 | 461 | 127.9 / 63.1 | 3256 | 208.2 | 0.880 V | 0.892 V | +1.4 % | 1.017 / 0.928 V (78 / 43 % steered) |
| ss_hot | 16:08:26, 16:09:00 | 453 | 117.0 / 57.7 | 2921 | 170.9 | 1.053 V | 1.068 V | +1.4 % | 1.175 / 1.104 V (68 / 36 %) |
| ss_cold | 16:09:38, 16:10:16 | 439 | 114.9 / 54.8 | 3698 | 212.5 | 0.822 V | 0.860 V | +4.7 % | 1.000 / 0.905 V (80 / 44 %) |
| ff_hot | 16:10:59, 16:11:40 | 480 | 123.1 / 61.2 | 3024 | 186.1 | 1.024 V | 1.029 V | +0.5 % | 1.119 / 1.051 V (71 / 38 %) |

At ibias 18 and 22 uA (the same runs) the full-step onset reads 0.79 to 1.10 V and moves
by at most 4.8 % (ss_cold, 22 uA) at the half step. At ss_cold the full step's input peak
is 4.8 % more than twice the half step's: the pair is 80 % steered and the output lags, the
start of the slewing the onset stands for; the full step's onset is the lower, so the model
takes the more slewing of the two. The settle bench's other figures are as before the
change: settle_ns 12.63 ns at tt (12.630 in docs/benches.md), 17.98 at ss_hot and 15.45 at
ss_cold (the figures of design review, finding 35).

So A2's largest step (0.795 V) lies under its onset at every corner with 20 uA, closest at
ss_cold (0.822 V), and at ss_cold with 18 uA the onset (0.792 V) sits 0.5 % under the step
(0.796 V): A2 settles nearly as one pole, as the settle bench's waveforms show
(docs/design.md's "the step is about at the slewing onset" came from the product that
returned the step).
A1's onset, at tt's beta ratio, is about 0.5 to 0.65 V, inside its largest updates (q1 =
0.25 u - 0.125 y + v2 reaches about 0.6 V near full scale). With es at 4.5e-7 (tt) the
slewing term hardly counts: the model bench's figures at tt (SNDR peak 52.67 dB, IM3 -69.62 dBFS, notch -0.141 %, -6 dBFS 45.05 dB) are
the same to the third decimal with both onsets at the old form's 0.825 V or with slewing
off (vsl 1000 V; python runs of kilonotch.model on that run's parameters, 16:26 UTC).

## Timing against kn_ctrl

At the rising edge (p1 starts) the model takes rst_int, loop_en, kick, u and
y = comp; this stands for kn_core's and kn_dac's p2-transparent latches, which
pass kn_ctrl's falling-edge outputs early in p2. At the falling edge (p1 ends) it
updates and decides comp. kn_ctrl's dout takes comp at the rising edge, so
line n of kn_model_top's output holds y[n] and the states v1[n], v2[n] at the
start of cycle n, as run_loop returns them.

kn_model_top raises rst_n at cycle 2 (rst_len), while clk is high; rst_int
falls at the 8th falling edge after it, so cycle 10 is the first p1 out of
reset, and in ring-down the kick is taken in the p1 of cycle 18. A falling edge
in reset comes before cycle 0, so kn_ctrl's registers start known. A mode change
drops rst_n for rst_len cycles at the cycle given (+chgK, +modeK).

## Figures (kilonotch/model.py)

Counts and seeds are fixed; every record is 65536 cycles (N) from 64 cycles
after the first p1 out of reset.

- sndr_sweep: one tone on bin 16547 of 65536 (fs/4 + 49.7 kHz; its third
  harmonic folds to fs/4 - 149 kHz, out of band) at -40, -30, -20, -12, -6, -4,
  -3, -2, -1, -0.5 and 0 dBFS; SNDR by measure.sndr_db. sndr_peak_db is the
  largest, with its level.
- im3: two -12 dBFS tones on bins 16445 and 16487 (fs/4 + 61 and + 103 bins).
  The products 2 f1 - f2 and 2 f2 - f1 fall at fs/4 + 19 and + 145 bins, in band,
  apart from the tones, from fs/4 itself and from the third-order terms that fold
  back around fs/4 (3 f, 2 f1 + f2 and f1 + 2 f2 of tones at fs/4 + d land at
  fs/4 - 3 d, fs/4 - 2 d1 - d2, fs/4 - d1 - 2 d2); the code checks it. im3_dbfs is
  the larger product by measure.im3_levels_dbfs.
- ring-down: kick from kn_ctrl, v2 once a cycle from 4 cycles after the kick for
  200 cycles, noise off, measure.ringdown_fit: notch_model_pct (% of fs/4) and
  radius.
- overload: from the first p1 out of reset a tone 3 dB above full scale for 1024
  cycles, then -6 dBFS on the same bin. Normal range: 1.1 times the peak |v1|
  and |v2| of a clean -6 dBFS run's record. Recovery: cycles from the overload's
  end to the first cycle after which both states stay in range to the end of the
  record (searched over 4096 cycles). Tail: the N cycles from the recovery on,
  its SNDR and its STF error (measure.stf_error_db against |STF| = 1), set
  beside the clean run's.
- mode changes: convert at -6 dBFS from reset, ring-down from cycle 65610 (the
  tone off), convert again from cycle 131072 = 2 N, so the tone's phase matches
  the first segment's. Each segment's figure is set beside the same figure run
  alone; with the noise off the second convert record's bits equal the first's.

model.figures(params, out_dir, sim) returns the figures as a flat dict of floats
(NaN for an overload tail that did not recover); model.run_figures gives the
detail, which goes to out_dir/figures.json with the bit streams in streams.npz.
model.build(dir) verilates into dir, each build in its own object folder, the
simulator moved into place whole.

kilonotch/spectrum.py plots spectrum.png (the N-point Hann FFT of the bits of
one sweep level, scaled as sndr_db scales it, band marked) and sndr_level.png
from a figures folder; each PNG names the run that made it.

## Results with the ideal parameters

`python3 -m kilonotch.model` (2026-12-22 02:01 UTC; 2.7 s CPU for the whole
set on one core; the Verilator build before it, once, 9.4 s CPU, 5.5 s wall
with -j 2):

| figure | value |
|---|---|
| SNDR at -40 / -30 / -20 / -12 / -6 dBFS | 1.01 / 9.86 / 30.08 / 34.50 / 43.16 dB |
| SNDR at -4 / -3 / -2 / -1 / -0.5 / 0 dBFS | 48.45 / 48.69 / 50.27 / 53.87 / 49.56 / 44.54 dB |
| sndr_peak_db | 53.87 dB at -1 dBFS |
| im3_dbfs (two -12 dBFS tones) | -69.14 dBFS (products -92.06 and -69.14) |
| notch_model_pct, radius | -1.4e-8 %, 1.000000 (200 dB gain) |
| overload +3 dBFS, 1024 cycles | v2 clipped at 1.0 V; back in range 9 cycles after; tail SNDR 42.52 dB (clean 43.16), STF error -0.005 dB (clean -0.001) |
| convert / ring-down / convert | 43.16 dB / -1.4e-8 % / 43.16 dB, the same as alone; second record's bits equal the first's |

From the first cycle out of reset the bits equal run_loop's on the same input
(8192 cycles compared; over 65536 cycles a handful differ in the last hundred,
where the 1e-10 leak of 200 dB of gain has grown to about 2e-7 V; SNDR the same
to 1e-7 dB). The budget's run of the ideal loop (bin 16548, record from cycle 0)
reads 52.83 dB at -1 dBFS: single records of one tone scatter by about a dB.

## Low input levels

Below about -35 dBFS the one-bit loop locks into an idle state at DC or fs/2
(bits all +1, or +1 -1 alternating) and the tone is lost: SNDR 1 dB at -40 dBFS
with the ideal loop, and with an illustrative non-ideal set (ga 62..50 dB,
sn1 = sn2 = 0.4 mV, vos = 5 mV, es 0.05 %, cp 0.1; not from block simulations)
the bits are constant at -45 and -50 dBFS. The loop equations alone show why:
with y held at +1 the states rest at v2 = +0.25 FS, v1 = -0.25 FS (a fixed point
that keeps y = +1), and a tone moves v2 through the resonator by about
2 a A / |P(e^jw)|, 0.16 FS for A = -40 dBFS at fs/4 + 49.7 kHz, too little to
cross zero; a leaky resonator (radius < 1) makes the fixed point attracting.
The transistors do the same: the modulator deck at tt with a -40 dBFS tone holds
dout at 1 from cycle 11 to the end of 120 cycles, v2 at +0.06 to +0.19 V (plain
ngspice on the CI deck of commit 182cc8f, 2026-12-22 03:56 to 04:01 UTC). The specification
has no row on low-level signals; the datasheet states the usable range
(signoff/pending: low_level_lock).

The model bench sweeps down to -60 dBFS with the OTAs' and the comparator's offsets drawn
from one fixed-seed mismatch sample at the corner (model/ota_offset.sp and
benches/comparator.sp under the kit's mismatch models, seed 1, the sign-off's first
sample), and prints SNDR at -40 and -60 dBFS at every corner (sndr_m40_db, sndr_m60_db;
docs/rows.md has the sweep). The cure is the fourth-order loop, not this one.

## Not modelled

Bandwidth beyond one pole and one slew rate an OTA; A1's own time constant (it takes A2's es); charge
injection; the
comparator's hysteresis and metastability; a second gain table for A2 (one
table serves both OTAs); noise that depends on the phase or the swing.
