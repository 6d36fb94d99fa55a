## Code notes

What each Python file does and the definitions it follows, moved here from the files' heads.

### kilonotch/budget.py

Error budget of kilonotch from the Forward-Euler pole equations (make budget).

Poles. With finite-gain integrators the loop of kilonotch/loop.py becomes

    v1[n+1] = M1 v1[n] + P1 (a (u[n] - y[n]) + r v2[n])
    v2[n+1] = M2 v2[n] + P2 (x v1[n] + D v2[n])

and the resonator's poles are the roots of

    z^2 - (M1 + M2 + P2 D) z + M1 (M2 + P2 D) - P1 P2 R,    R = x r,

which is z^2 - (2 + D) z + (1 - R + D) at M = P = 1 ("Switched-Capacitor
Bandpass Delta-Sigma A/D Modulation at 10.7MHz", section "Filter structure").
Each line of the budget is a change of r, x, D or of M, P; its notch (in % of
fs/4) and radius come from the exact roots.

Finite-gain integrator, by charge conservation. The summing node s sits at
v_s = -v_o / A0; Ci is the integrating capacitor, Cp the parasitic on s, and
branches C_k (Cin in all, top-plate wiring included) sample v_k on p2 with their
top plates at ground and dump onto s on p1. The charge on s is the same at the
end of p2 and at the end of p1:

    Ci (v_s - v_o) + Cp v_s - sum C_k v_k = Ci (v_s' - v_o') + (Cp + Cin) v_s'

so, with beta = Ci / (Ci + Cp + Cin) and beta_h = Ci / (Ci + Cp),

    v_o' = M v_o + P sum (C_k / Ci) v_k
    M = (1 + 1/(A0 beta_h)) / (1 + 1/(A0 beta))   ~ 1 - Cin / (A0 Ci)   (pole)
    P = 1 / (1 + 1/(A0 beta))                     ~ 1 - 1 / (A0 beta)    (gain)

Through p2 the output holds, whatever samples it: s is isolated, its charge fixed.

kT/C. A branch C sampled on p2 and dumped on p1 leaves a charge of variance
kT C on each phase, 2 kT C a cycle, white from 0 to fs/2. Integrator 1's
charge q is an input charge: the input sees q / Ca0. Integrator 2's charge
moves v2 by q / Ci2, which the loop takes as an input of
q (z - 1) Ci1 / (Ca0 Cx), |z - 1| = sqrt(2) at fs/4. The two sides are
independent and add. In band: 200 kHz of the 10 MHz from 0 to fs/2. 0 dBFS is
a sine of 0.5 V differential amplitude (0.125 V^2).

OTA noise (a hand ESTIMATE; docs/noise.md has the one from .noise). Input
noise 8 kT gamma nf / gm differential; its halves are opposite, a quarter of
it on each. Integrating, the summing node follows it within beta gm / C_L and
leaves Cin v_s on the branches: var(v_s) = gamma nf kT beta / (2 C_L) a side.
Holding, the output carries it over beta_h and the next branch samples C v_o:
var(v_o) = gamma nf kT / (2 beta_h C_L). The two sides' charges are opposite,
so their difference has 4 x a side's variance (kT/C's are independent: 2 x).
Cp is the summing node's measured capacitance (ota_swing's cp1, cp2 at ff_hot,
mostly the OTA's input Cgg). At ff_hot and 62.09 fF it reads 1.90 dB under
.noise's -60.77 dBFS (make budget prints the difference), each term 1.6 to
2.8 dB under. Two approximations are left: gamma nf (the first cut's gamma 2/3
and nf 2.81 give the sinks 48 % of the noise, where .noise gives them 63 to
67 %) and the single pole at beta gm / C_L.

Run: python3 -m kilonotch.budget [--unit-ff FF] [--ota-share X]  (default: the drawn unit)

### kilonotch/crossings.py

Each block's shortest bench at the crossings of the specification's ranges.

Writes build/crossings/kilonotch_crossings.toml from signoff/kilonotch.toml and its
limits, with the crossing corners in place of the sign-off's, runs it with
`signoff run --only spec`, and prints the spec table. Outside CI (`make crossings`).

### kilonotch/gen_core.py

Writes circuit/kn_core.spice, the integrator core, from its unit map.

circuit/kn_core.units is the drawn array, one token a site (group and side, or dum);
the layout script (layout/kn_core.py) reads the same map, so a unit added or moved
there reaches the schematic and the layout alike. Each unit is its own instance, so
that each draws its own mismatch.

Run: python3 -m kilonotch.gen_core  (make core)

### kilonotch/loop.py

Ideal Forward-Euler loop of kilonotch (the architecture, section "Loop and
first-cut capacitors").

Per clock cycle n (p1 integrates, p2 samples), both integrators are delaying
integrators 1/(z - 1):

    v1[n+1] = v1[n] + a (u[n] - y[n]) + r v2[n]      a = Ca0/Ci1 = Cb0/Ci1,  r = +Cr/Ci1
    v2[n+1] = v2[n] + x v1[n] + D v2[n]              x = -Cx/Ci2,  D = -Cd/Ci2
    y[n]    = sign(v2[n])                            R = x r

with a = 0.25, r = 1, x = -2, D = -2 in the first cut.

Units: u and y are in full-scale units (0 dBFS = a differential sine of
amplitude 0.5 V = vrefp - vrefn, so y = +-1 is the DAC's +-0.5 V). The states
are computed in full-scale units too and returned in volts differential,
v [V] = v [FS] x FS_VOLTS.

Resonator (loop opened, y = 0): its poles are the roots of

    P(z) = z^2 - (2 + D) z + (1 - R + D)      = z^2 + 1 at R = D = -2,

i.e. z = +-j, the notch at fs/4. From the error e = u - y to v2 the loop filter
is L(z) = a x / P(z). With the quantizer modelled as a gain k (y = k v2),

    NTF(z) = P(z) / (P(z) + k a x),   STF(z) = k a x / (P(z) + k a x).

The one-bit loop settles its gain so that k a x = -1 (k = 2 here), giving
NTF = 1 + z^-2 (zeros at +-j) and STF = -z^-2 (|STF| = 1 at every frequency).

Bound of v2 (shown here, tested in tests/test_loop.py): two steps of the loop
give v2[n+2] = -v2[n] - 2 a (u[n] - y[n]) = -(v2[n] - 0.5 y[n]) - 0.5 u[n]
for a = 0.25, r = 1, x = -2, D = -2. If |v2[n]| <= (1 + A)/2 FS and |u| <= A <= 1,
then |v2[n] - 0.5 sign(v2[n])| <= 0.5 and |v2[n+2]| <= (1 + A)/2 again: from a
reset, |v2| <= (1 + A)/2 FS = 0.25 (1 + A) V, 0.50 V at 0 dBFS. Since
v1[n] = -(v2[n+1] + v2[n])/2, |v1| <= 0.5 V as well (the loop reaches less).

### kilonotch/measure.py

Measurement code of kilonotch: ring-down fit, quadrature demodulation,
SNDR and IM3 (numpy only).

Conventions
-----------
* One sample a clock cycle; frequencies are given as f/fs (cycles a sample).
* Bit streams are +-1 in full-scale units: y = +-1 is the DAC's +-0.5 V
  differential, and a 0 dBFS tone is a sine of amplitude 1 (0.5 V diff).
  Any finite real sequence is accepted (model outputs, synthetic tests).
* The band is fs/4 +- band_hz (200 kHz channel: band_hz = 100 kHz at
  fs = 20 MHz).
* Bad input raises ValueError with a message that says what is wrong; no
  function returns a number for input it cannot measure.

### kilonotch/tables.py

gm/ID and delay tables for the SKY130 1.8 V devices used in kilonotch.

One ngspice batch run a corner holds every device and length below, each a
single finger of width W_UM, gate swept with |VDS| = 0.9 V and VSB = 0. The
operating-point quantities come from the BSIM4 instances of the kit's models.
Output: build/tables/<device>_<corner>.csv with columns
    L_um, VGS_V, gm_id_per_V, id_w_uA_per_um, gm_gds, fT_GHz, cgg_gm_ps
(VGS is |VGS| for the pfets; cgg_gm_ps = Cgg/gm, the delay figure).

Run from the project root:  python3 -m kilonotch.tables

### kilonotch/waves.py

Reading the transient records that the ringdown and modulator decks write.

A deck's `wrdata FILE v(a) v(b) ...` writes, for each vector, a time column and a value
column. The states are read once a clock cycle at a fixed time within the cycle
(T = 50 ns, cycle n starts near n T; the clock buffer of benches/sources.inc delays clk by
0.7 to 0.9 ns, well inside the sampling offsets).

### benches/core_ratio_post.py

Raw couplings onto kilonotch's second summing node in the core that was simulated.

Reads the kn_core subcircuit from $SIGNOFF_DIR/cells.spice (the extraction, where the
sign-off simulates the layout) and prints each wiring capacitance between the pairs
that move the notch (architecture, "Drawn core"), in fF, and whether any wiring
capacitance was there at all (0 on the schematic).

### benches/modulator_post.py

Post script of the modulator bench: the tone recovered from the bit stream.

Reads modulator.txt, which the deck wrote in $SIGNOFF_DIR (wrdata: time and value
columns of clk, rst_int, dout, v1, v2, cm1, cm2). The comparator decides at the end of
p1 and its SR latch holds the bit through the next p1, so dout is taken once a cycle,
20 ns into each cycle (mid p1). The first 32 cycles (reset 8 and settling) are dropped;
the next 256 are demodulated at the tone's frequency (kilonotch.measure, Hann window).
Prints:
  stf_err_db   20 log10(recovered / (amplitude x |STF|)), |STF| = 1 (STF = -z^-2)
  v1_max, v2_max  largest |v1|, |v2| (V differential) at the ends of p1 over the 256 cycles
  sum1_cm_v, sum2_cm_v  summing nodes' common mode one cycle after reset is let go
Any failure to read or measure exits non-zero: no figure is printed for it.

### benches/ringdown_post.py

Post script of the ringdown bench: fits the opened resonator's pole.

Reads ringdown.txt, which the deck wrote in $SIGNOFF_DIR (wrdata: for each vector a
time column and a value column: clk, rst_int, kick, v1, v2, cm1, cm2), samples the
states once a cycle at the end of p1 (3 ns before clk falls, when the integrators
have settled and before the p2 switches close), and prints:
  notch_err_pct   pole angle against fs/4, % of fs/4 (fit from the kick + 4 cycles on)
  pole_radius     pole radius
  kick_ratio      the kick's step in v1 against -(Cb0/Ci1)(vrefp - vrefn) = -0.125 V; the
                  step is v1's change in the kick's cycle less what the loop equation
                  gives without the kick, r v2 + e (r = 1), where e is A1's own drift a
                  cycle (its offset), the mean of v1[n+1] - v1[n] - r v2[n] over the
                  cycles between reset and the kick
  kick_cycle      the cycle whose p1 took the kick (kn_ctrl: 16)
  sum1_cm_v, sum2_cm_v  summing nodes' common mode one cycle after reset is let go
                  (design review, finding 6: they should sit near vcmi = 0.6 V)
Any failure to read or fit exits non-zero: no figure is printed for it.

### layout/kn_core.py

Draws kn_core: the MIM unit array of both integrators, its dummy ring and the 30 switches.

### tests/conftest.py

Make the project's Python package importable wherever pytest is started.

### tests/test_budget.py

Known answers of kilonotch/budget.py.

### tests/test_loop.py

Tests of the ideal Forward-Euler loop (the design review, finding 1).

Figures found with kilonotch/loop.py (65536 cycles, tones at 11 frequencies
across fs/4 +- 100 kHz and 16 phases each):

    level     max |v1|     max |v2|
    0 dBFS    0.4295 V     0.5000 V
    -3 dBFS   0.3771 V     0.4270 V
    -6 dBFS   0.3398 V     0.3750 V

|v2| <= 0.25 (1 + A) V holds exactly (kilonotch/loop.py shows why), so the
architecture's |v2| <= 0.50 V holds up to 0 dBFS. Its |v1| <= 0.38 V holds
only up to about -3 dBFS: at 0 dBFS the loop reaches 0.43 V. That figure is
recorded here as an expected failure of the architecture's bound (listed in
signoff/pending as loop_v1_bound), not loosened.

### tests/test_measure.py

Tests of kilonotch/measure.py on synthetic inputs of known answer
(tests/cases/, written by tests/cases/make_cases.py).

### tests/test_waves.py

kilonotch.waves on small records written here, in the wrdata layout of the decks.

### tests/cases/make_cases.py

Write the synthetic test inputs of known answer in tests/cases/.

    cd <project root> && python3 tests/cases/make_cases.py

Fixed seeds; the files are committed and tests/test_measure.py reads them.
Each file starts with a line saying it is generated here.

ringdown.csv     damped rings x[n] = c + A r^n cos(theta n + phi) + noise,
                 60 samples each (the ring-down bench fits cycles 20..79)
loop_demod.txt   the ideal loop's bit streams (kilonotch/loop.py) of a
                 -6 dBFS tone at 5.05 MHz (fs 20 MHz), 288 cycles, 8 phases
loop_sndr.txt    the ideal loop's bit stream of a -6 dBFS tone on FFT bin
                 16547 of 65536 (5.0496 MHz), after 64 cycles discarded,
                 packed as hex
spurs.csv        a tone and two in-band spurs on FFT bins, plus an
                 out-of-band tone, 1024 samples: SNDR in closed form
cubic.csv        two -12 dBFS tones through y = x + c3 x^3, 2048 samples:
                 IM3 = 20 log10(0.75 c3 A^3) dBFS in closed form

### model/bench.py

The model bench: block simulations at the corner, the transistor ring-down, then the model.

signoff runs it once a corner (a command bench); each deck gets the corner's header and the
listed cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: kn_core extracted) and runs in a folder of its
own under $SIGNOFF_DIR. The model's parameters come from these runs only.


### kilonotch/modelparams.py

The behavioural model's parameters (model/kn_model.sv plusargs) from block simulations.

figures: {"bench.name": value} as the decks print them at one corner:
  core_ratio  cd_ci2, cx_ci2, cr_ci1 (effective ratios), unit_ff (one unit at the corner)
  ota_swing   ga1_k, ga2_k (DC gain, dB, k = 0..4 at 0 .. 0.8 V diff), vclip, cp1, cp2
  ota_noise   sn_<dv1|dv2>_<p1|p2>_<a1|a2>_uv (OTA noise frozen on v1, v2 at the end of p1
              and p2, as the rms of white samples with the same in-band power; ESTIMATE)
  settle      p1_ns, tau_ns (A2's linear settling), step_v, pair_tail_ua and
              pair_steer_lin_ua (A2's pair: tail at balance, the step's steered current
              on its small-signal gm), from the loop's largest step
  comparator  comp_offset_mv (the trip point's differential input), nominal
  comparator_mm  the same deck under the kit's mismatch models, seed 1
  offsets     os1_mv, os2_mv (model/ota_offset.sp, mismatch models, seed 1): each OTA's
              summing nodes' difference at balance in unity differential feedback

Choices (each an approximation, said so where it is used):
  ca1, cb1   the unit map's Ca0/Cr and Cb0/Cr times the measured Cr/Ci1: the three
             branches share one top plate, so they scale alike
  cp1, cp2   the summing node's own capacitance / Ci: 1/beta - 1, beta = T/A at 1 MHz in
             the p2 loading (ota_swing). The p1 loading's beta, less the unit map's
             branches, reads 0.15 to 0.2 more (top-plate wiring and switches: cp*_p1); one
             cp cannot hold both, and the p2 value is the closer for the notch
  ga_k       the worse of A1 and A2 at each level (the interface has one table)
  es1, es2   a small step's residual at the end of p1, exp(-p1_ns / tau_ns). The settle
             bench measures A2; A1 (higher feedback factor, lighter load) takes the same
             as a bound
  vsl1, vsl2 the step that steers each OTA's pair fully (slew_onset): A2's |step_v| x
             (pair_tail_ua / 2) / pair_steer_lin_ua; A1's that times beta2 / beta1, the
             model's p1 feedback factors 1/(1 + cp + sum ck) (feedback_factors), as the
             pair's input at a step is beta x the step (docs/model.md, Slewing onset)
  vos        -comp_offset_mv of the mismatch draw: the comparator trips at
             v2 = comp_offset_mv, the model decides v2 + vos > 0
  os1, os2   os1_mv, os2_mv in volts

Noise (an ESTIMATE): each branch's kT/C from kilonotch/budget.py (ktc_lines, at the
corner's unit and temperature) and the OTAs' sampled noise from .noise, each referred to
the input through its own path (budget.branch_gains, budget.IN_BAND). A charge q on
integrator k moves v_k by q/Ci_k, so white samples of rms s on v_k carry
(s Ci_k g_k)^2 IN_BAND into the band, and back: s^2 = power / (IN_BAND (Ci_k g_k)^2).
sn1, sn2 are the model's: all noise on v1 and v2 per update, as independent Gaussians
(the correlation between Cd's and Cr's samples of A2's held output is left out).

Run: python3 -m kilonotch.modelparams FIGURES.json [--temp C]

### benches/overload_post.py

Post script of the overload bench: how the loop recovers once the input returns.

Reads overload.txt, which the deck wrote in $SIGNOFF_DIR (wrdata: time and value columns of
clk, rst_int, dout, amp, v1, v2). States are read at the end of p1 (22 ns into each cycle),
the bit mid p1 (20 ns), as in modulator_post.py. The input steps from +3 dBFS to -6 dBFS at
cycle nsw (where amp falls).
Prints:
  overload_cycles  cycles converted at +3 dBFS (reset release to nsw)
  v1_peak, v2_peak largest |v1|, |v2| (V differential) over the whole conversion
  recovery_cycles  cycles from nsw until v1 and v2 stay within their -6 dBFS rows
                   (states_v1 0.38 V, states_v2 0.50 V) to the end of the run
  stf_err_db       the last 128 cycles' tone against |STF| = 1 (kilonotch.measure)
Exits non-zero, printing no figure for it, if the record cannot be read or the states are
still out of range at the end, or if the last 128 cycles start before the recovery.
