# Design failures met, with cause and fix

One short note each, newest last. A figure names the run that showed it.

## Clock generator stuck with every phase high (kn_clkgen)
Cause: each phase's driver was a transmission gate and three inverters, an odd count, so
the cross-coupled NOR loop latched with all phases high. Fix: a gate and two inverters for
each phase, three inverters for its complement.

## Comparator offset of several mV with no mismatch (kn_comparator)
Cause: the StrongARM's outputs drove a NAND SR latch directly; the latch's gate loads
depend on its state, so a +-1 mV input always decided the same way. Fix: equal inverters
between the StrongARM and a NOR SR latch.

## Comparator decision time read 350 ns under mismatch (benches/comparator.sp)
Cause: the bench applied +-1 mV about 0 V; with a 5 mV offset the comparator never flips
and the delay measure waits for the run's end. Fix: the bench finds the trip point by a
binary search first, then applies +-1 mV about it.

## Largest non-overlap over 2 ns at the slow corners (kn_clkgen), fixed at the second attempt
Cause: the non-overlap is the gap plus both phase delays; holding the smallest at 0.8 ns
(ff, 1.89 V, -40 C) and the largest at 2 ns (ss, 1.71 V, 85 C) allows a delay spread of
1.43 over the corners, and every all-transistor stage tried spreads 1.50 to 1.67 (first
attempt: inverter chains with gate loads, fan-outs 1 to 7, p/n ratios 0.75 to 2.5,
lengths 0.15 to 1 um; poly-resistor RC stages reached 2.07 to 2.18 ns with the gap then too
short; best 2.33 ns at ss_cold and ss_hot, `signoff run`, bench clkgen). Fix (second
attempt): each delay is a ramp of a gate capacitance by a current copied from the 20 uA
bias reference, t = C dV / I, spread 1.12: largest non-overlap 1.89 ns at ss -40 C,
smallest 0.86 ns at ff -40 C (`signoff sim ... clkgen --corner C --at temp=T`).

## A current ramp sensed by a plain inverter (kn_clkgen)
Cause: the inverter trips at the pfet's threshold, 0.55 V at ss -40 C but 1.0 V at ff
85 C, so the gap spread 1.28 over the corners. Fix: sense the ramp with a small nfet loaded
by a 20 uA source, whose trip point is lowest where the devices are fast, so the ramp runs
longest there and offsets the faster logic.

## Current-timed delays move the slow corner's worst temperature (kn_clkgen)
Cause: with delays set by currents, ss's worst case moved from 85 C to -40 C, and the
first current-timed version failed there (largest non-overlap 2.035 ns). Fix: both
temperatures are run at every corner (the rows' at = {temp = [-40, 85]}).

## Delays mirrored through vbn shared kn_bias's mirror error (kn_clkgen)
Cause: vbn passes the reference through three more mirror stages, whose mismatch is
common to every delay: five mismatch draws at ss -40 C gave a largest non-overlap of 1.82
to 2.09 ns (plain ngspice on the bench's deck, seeds 1 to 5). Fix: kn_clkgen mirrors the
ibias net itself (its own port): 1.887 to 2.002 ns in the same draws, one just over 2 ns
(no mismatch row for kn_clkgen yet: see signoff/pending).

## kn_ctrl's reset not seen at power-up in d_cosim (benches/ctrl_cosim.inc)
Cause: rst_n held low from t = 0 is no event for the Icarus model, so the outputs read 0
until the first falling clk edge. Fix: the decks drive rst_n low at 20..70 ps.

## d_cosim's "time reversal in Icarus Shim VPI" voided the ring-down run
Cause: ngspice rejected a time step after the Icarus side had advanced by more than one
tick of the module's time precision (1 ps): a step back of 8.6 ps at 200 ns printed an
ngspice error, and signoff voids a run with any error (ring-down at tt, first run). Fix:
kn_ctrl's time precision is 1 ns (`timescale 1ns/1ns), above any step the solver takes
back with its 0.5 ns ceiling; its outputs then change 1 ns after clk falls, still before
p2 opens (2.5 ns after clk falls at tt) and far from p2's close.

## First ring-down run cost 10.7 CPU-seconds a cycle
Cause: about 400 BSIM4 transistors with sharp clock edges, the default sparse solver, and
a 0.1 ns step ceiling (80 cycles in 856 s at tt). Fix: KLU and a 0.5 ns ceiling
(20 cycles: 188 s before, 127 s after, build/dev/speed, one thread each).

## Operating point of the SC CMFB left arbitrary charge (benches/settle.sp)
Cause: at t = 0 the operating point gave the switched-capacitor CMFB an arbitrary charge
(output common mode at 0.08 or 1.65 V, still 70 mV off four cycles later). Fix: .ic on
out2 and 1 GOhm from cmc to vbcm in the settle bench; start-up itself is the cmfb bench's.

## OTA bias: vbn not on the reference diode (kn_bias)
Cause: kn_bias's vbn port was not wired to its diode, so the OTAs' sinks were off. Fix:
vbn from its own diode, fed by a vbp mirror.

## OTA bias: vbpc too high for the replica (kn_bias)
Cause: pfet_01v8 needs about 1.1 V of VSG at 1.4 uA/um; vbpc at 0.65 V put the replica's
top device in triode, vbcm fell to 0.49 V and the common mode railed. Fix: a 1.5/1 diode
for vbpc, which sits at 0.40 V.

## Mirror fingers of different widths (kn_bias, kn_ota)
Cause: fingers of 2.667 um against 16 um made the sinks carry 19 % more than designed.
Fix: every mirror uses the OTA's finger width; ratios are finger counts.

## First OTA gain 63 dB (kn_ota)
Cause: an L = 0.5 pair and an L = 1 sink at V_DS 0.3 V set the folding node to 6.9 kOhm.
Fix: pair L = 0.6, sinks L = 2, nfet cascodes L = 1: 67 to 69 dB (ota bench, tt).

## 1 TOhm DC paths lost to leakage (benches/ota.sp)
Cause: about 0.2 pA of junction leakage through 1 TOhm held the summing nodes at 0.83 V
instead of 0.60 V and read tail_vsd 0.14 V at ss_cold, a false fail. Fix: 1 GOhm paths
(0.2 mV of error, still open at the loops' crossovers, where Ci is about 4 kOhm).

## CMFB switches' charge injection (kn_cmfb)
Cause: 1/0.15 and 2/0.35 transmission gates put +15 mV on the output common mode (+19 mV
with nfets alone on the cmc side). Fix: minimum gates, +3 mV. One refresh unit took 8
cycles to start up; two take 5.

## A 0.25 ns step ceiling read as slow CMFB settling (benches/cmfb.sp)
Cause: numerical jumps of 1.5 to 2 mV from cycle to cycle read as 12 to 16 cycles of
settling. Fix: a 0.1 ns ceiling in that bench: 5 cycles.

## The 50 fF unit too small for the noise budget (kn_core)
Cause: the architecture's -64 dBFS bound on thermal noise in 200 kHz at 85 C: its figures
were kT/C at 27 C. make budget (2026-12-21 22:10 UTC, unit 50 fF) gave kT/C alone at
-62.71 dBFS at the low-capacitance corner (units 14 % small) and 85 C, 1.29 dB over; 66.4 fF
is the smallest unit for kT/C alone. Fix: a 72 fF unit (5.85 um capm), kT/C -64.37 dBFS there
(make budget, 22:21 UTC). With the OTAs' noise, a hand estimate until .noise exists, the
total stays over the bound (signoff/pending: noise_estimate).

## A2's settling with the 72 fF unit (kn_core, kn_ota)
Cause: the integrating path of integrator 2 (vcm through xc and dc onto 2.3 pF of Cx and Cd,
top2 through t2i onto sum2) ran through 8/0.15 and 16/0.35 gates, about 1 kOhm at ss_cold:
an RC of about 2 ns inside A2's loop. settle bench at ss_cold, schematic: 19.5 ns (row 20),
18.1 ns with 1.3 times the OTA current alone (2026-12-21 22:16 and 22:19 UTC). Fix:
integrator 2's six switches a side at twice the gate (16/0.15 and 32/0.35) and the OTA at
1.3 times its first-cut current: 13.0 ns at ss_cold and 14.5 ns at ss_hot (signoff sim of the
settle bench, 22:25 and 22:32 UTC; 14.9 ns at ss_cold with the switches alone).

## The core's ratio bench read 0.2 to 0.44 % low (benches/core_ratio.sp)
Cause: ngspice's default tolerances (reltol 1e-3) lose about 0.2 % of the charge a transfer,
so the schematic, which has no wiring at all, read Cd/Ci2 -0.20 % and Cr/Ci1 -0.44 %. At
reltol 1e-6 the same deck reads -0.02 %; with the wider switches that setting stopped with
"Timestep too small" on the ideal phase sources. Fix: reltol 1e-5 and chgtol 1e-17, the
phases through 20 Ohm (about 0.03 % of scatter). The ring-down, which fits a frequency over
60 cycles, moved only 0.002 % between reltol 1e-3 and 1e-5 (tt: -0.2098, -0.2080 and
-0.2081 %), so its default stays.

## The first drawn core's top-plate wiring coupled to other units (layout/kn_core.py)
Cause: met4 tracks of the top plates ran over units of other nets, and Magic's extraction
couples met4 over a unit to its met3 bottom plate: top2-out2 4.8 fF and sum2-out2 3.1 fF a
side (first cut, 2026-12-21 22:16 UTC), about -0.76 % of notch from top2-out2 alone. Fix:
every unit the same stub from its via3 into the gap beside it, tracks only in the gaps, and
a vss met4 frame over every plate's rim: top2-out2 0.09 fF, sum2-out2 1.23 fF a side, carried
alike by every unit, so the ratios hold (kilonotch_core, 23:05 UTC: within 0.053 %).

## Switch on-resistance over 1 kOhm once drawn, and a slow extracted modulator (layout/kn_core.py)
Cause: each switch device was drawn as four fingers (2 um n, 4 um p); the kit's models of
the narrower devices conduct less, so the extracted core read 1177 Ohm at 0.9 V at ss_cold
(row switch_ron, 1 kOhm; CI run on a clean clone, 2026-12-21 23:04 UTC), and Magic extracts
each finger as a transistor (240 for 60), which made a transistor cycle of the modulator
cost 3.35 CPU-s against 1.8 on the schematic. Fix: one finger a device (two for integrator
2's wider switches): 84 transistors, 897 Ohm (signoff sim of the switches bench, ss_cold,
23:45 UTC), 15 % more core area.

## Magic drew new devices over old ones (layout/kn_core.py)
Cause: Magic loaded the previous run's device cells (.mag) from the build folder and drew the
new generator's output over them, which shorted every switch port to the substrate. Fix:
the script empties its device folder before Magic runs.

## Non-overlap out of its window under mismatch (kn_clkgen)
Cause: the lag of p_kd rising spread 1.37 times over corners and temperatures (the plain
pfet of the restoring inverter turned on far below mid-rail at ss, 1.71 V, -40 C), which
left no room for mismatch; with the core's new loads, 10 fixed-seed samples gave the
largest non-overlap 1.885 .. 2.025 ns at ss -40 C and the smallest 0.799 .. 0.884 ns at ff
-40 C (signoff sim of the clkgen bench, 2026-12-21 22:29 UTC). Skewed inverters with a
C-element, two gap-style stages a lag, and longer mirror sources (their drain charge cut the
lags to 0.15 ns) did not help. Fix: an lvt pfet in the restoring inverter (lags spread 1.05
to 1.10 times), a 60 uA rising ramp, four copies of the reference diode in the local bias
and a stiffer sensing stage: 1.766 .. 1.858 ns and 0.895 .. 0.949 ns over the same samples
(2026-12-22 00:02 and 00:03 UTC), rows nonoverlap_max_mismatch and nonoverlap_min_mismatch.
kn_clkgen draws about 0.22 mW more at tt.

## Thermal noise over the architecture's budget (kn_ota, kn_core)
Cause: make budget's hand estimate of the OTAs' noise added the two halves of each OTA's
differential noise as if independent (they are opposite: twice the power), took the
summing node's parasitic as 0.59 pF where the ota_swing deck measures 0.83 to 0.88 pF
(mostly the input pair's gate), and gave the sinks too small a noise factor. The estimate
from .noise (model/ota_noise.sp, docs/noise.md) reads -59.19 dBFS in 200 kHz at ff_hot, 85
C, against the -64 dBFS budget (signoff run of the model bench, 2026-12-22 02:31 to 03:00
UTC); the OTAs give 2.3 times the kT/C, the nmos sinks two thirds of it. Fix: not found
within the power row; the attempts are in signoff/pending (noise_estimate). The rows that
noise bears on hold: the model's peak SNDR with this noise is 52.0 dB at the worst corner.

## dout checked too early after the reset synchroniser (benches/cosim_demo.sp)
Cause: with rst_n released through two flops, dout leaves reset at the second falling edge,
so the deck's check of dout against comp from the first rising edge after the release
counted two mismatches (signoff sim of cosim_demo at tt, 2026-12-22 01:55 UTC). Fix: the
check starts one cycle later after each release.

## kn_ctrl's asynchronous reset lost at 1 ns in Verilator (model/kn_model_top.sv)
Cause: a falling rst_n at 1 ns did not fire kn_ctrl's asynchronous reset under Verilator,
though it did under Icarus. Fix: the model's top clocks one falling edge in reset before
cycle 0.

## The loop locks below about -35 dBFS (the loop, kn_core's coefficients)
Cause: with y held at +1 the Forward-Euler resonator rests at v2 = +0.25 FS, v1 = -0.25 FS,
which keeps y at +1, and the resonator's leak makes that point attracting; a tone under
about -35 dBFS moves v2 too little to cross zero, so the bits stay 1 and the tone is lost.
The model at every corner (SNDR -22 to -24 dB at -40 dBFS; CI on a clean clone, commit
182cc8f, 03:24 to 03:53 UTC) and the transistors at tt (dout 1 from cycle 11, a -40 dBFS
tone, plain ngspice on CI's modulator deck, 03:56 to 04:01 UTC) both show it; the ideal loop
equations too. Fix: none built. A pseudo-random dither at the quantizer did not break it in
the loop equations (04:02 UTC) and cost 8 to 13 dB of peak SNDR. The datasheet gives the
usable input range (about -30 to 0 dBFS); signoff/pending: low_level_lock.

## A cascode cut off in the loop's largest step (kn_ota)
Cause: the sinks carried 398 uA against a 633 uA tail (ss_cold); A2's 0.8 V step steers
the pair past 400 uA, so one nmos cascode fell to 0.07 uA for 1.7 ns, its folding node
rose to 0.593 V and the output common mode dropped to 0.839 V (settle bench with the
loop's largest step on the first OTA, ss_cold, signoff sim 2026-12-22 06:41 UTC). Fix:
sinks 500 uA over a 460 uA tail, so a fully steered pair leaves each cascode 22 to 35 uA;
through the step the smallest cascode current is 124 uA (ss_cold) and 146 uA (ss_hot).

## Gain, settling and the CMFB lost on the way to the new OTA (kn_ota)
Cause and fix, in the order met (signoff sim of the ota, settle and cmfb benches,
2026-12-22 06:30 to 07:25 UTC): tripling the branch currents at the old lengths left
57.1 dB of gain at ss_hot, mended by sinks at L 6 and wider cascodes; a 40/1 pmos cascode
and a smaller tail made A2 settle in 22.5 ns at ss_cold, mended by a 12/0.5 cascode and 44
tail fingers; top sources at L 1 loaded cmc and the CMFB took 10 cycles at ss_cold, and at
L 0.75 the outputs were still at 1.07 V when reset let go (reset_common_mode_2 0.530 V at
tt, ringdown 07:17 UTC), mended by L 0.5 (0.582 V).

## Multi-finger devices read 11 % off in scratch decks (kn_ota)
Cause: scratch decks ran without signoff's start-up file, whose ngbehavior=hsa changes how
nf is read; the sinks' current read 11 % high, so the sink-to-tail ratio looked better than
it is. Fix: every scratch run takes signoff's .spiceinit.

## The settle bench's held value read inside a switching glitch (benches/settle.sp)
Cause: the first version took v2 at p1's rise, where the switches' charge moves it, and
static_err_pct read 0.67 to 1.36 %. Fix: v2 is held 0.1 ns before p2 falls.

## Largest non-overlap over 2 ns at 3 sigma with 18 uA of ibias (kn_clkgen)
Cause: the window moves nearly as 1/ibias, the falling lag was 0.03 ns longer than the
rising one, and the lags were 0.34 ns where shortest: mean + 3 sigma 2.030 ns at ss -40 C
with 18 uA (signoff sim of clkgen, 2026-12-22 06:26 to 06:33 UTC). Fix: the falling lag
matched to the rising one (pull-up source 24 to 26.4 um, pull-down 9.6 to 9.9 um), both
shortened to about 0.32 ns where shortest, and the gap's timing gate widened 2 to 2.07 um
to centre the window: 1.975 ns (18 uA, ss -40 C) and 0.825 ns (22 uA, ff -40 C) at 3 sigma
(07:02 to 07:12 UTC). On the way a pull-up of 30 um took the falling lag to 0.269 ns at ff
-40 C, 22 uA, and 27 um left 0.295 ns at 3 sigma; a longer nbn mirror (L 2) cut the rising
lag to 0.12 ns by its drains' charge sharing, and four copies of the bias diodes did not
narrow the spread (2.041 ns): both reverted.

## The DAC's plate error read at p1d's own edge (benches/dac_refs.sp)
Cause: reading 50 ps before p1d's mid-rail fall catches p1d's edge, which reaches the
plates from about 0.15 ns before that crossing: 0.086 % at tt (06:32 UTC). Fix: the error
is read as p1 falls, when the top plate's switch opens.

## CMFB settling read 16 cycles at a crossing (benches/cmfb.sp)
Cause: at ff, 1.89 V, -40 C the sampled output common mode jittered by -+0.5 mV from cycle
to cycle after the step (make crossings, 2026-12-22 07:50 UTC), against the bench's 0.5 mV
band; the circuit is periodic, so this was the solver's charge error at the fastest edges.
Fix: a 0.05 ns step ceiling in the bench (5 cycles, smooth to 1 uV; 42 against 33 CPU-s).

## The slewing onset moved with the step (kilonotch/modelparams.py)
Cause: the onset taken from the pair's measured largest current change, step x (Itail/2) /
steered current, moved 6 to 10 % when the settle bench's step was halved, because the pair
compresses its own current at 68 to 80 % steer (signoff sim of the settle bench at four
corners, vstep 0.8 and 0.4 V, 2026-12-22 16:07 to 16:12 UTC). Fix: the steered current on
the pair's small-signal gm at balance, gm x (largest input change) / 2, which moves 0.5 to
4.7 % (docs/model.md, Slewing onset); the measured form is still printed.

## A1's feedback factor taken as twice A2's (kilonotch/modelparams.py)
Cause: the model scaled A1's slewing onset by 2 from A2's, but with the summing nodes'
parasitics counted A1's feedback factor in p1 is 1.64 times A2's at tt. Fix: A1's onset is
A2's times the ratio of the model's own p1 feedback factors.

## A shorter ring-down moved the notch (benches/ringdown.sp, kn_bias)
Cause: after reset the summing nodes' common mode settles over about 60 cycles at tt (0.587
to 0.596 V; at ff_hot at once), and the ring's notch drifts with it (16-cycle windows from
-0.243 % of fs/4 just after the kick to -0.2125 % at the end), so the 56-cycle record the
design review planned read 0.0076 % lower than 80 cycles at tt (signoff sim of the ringdown
bench, 80-cycle records refitted, 2026-12-22 16:02 to 16:17 UTC). The drift was vbn's: the
deck's operating point has A1's folding nodes low, and as they rise they lift vbn through the
sinks' gate-drain capacitance, which kn_bias's 10 uA branch then took microseconds to pull
back. Fix: kn_startup holds vbn in reset and kn_bias's branch runs at 40 uA; with both, 56
cycles read within 0.0034 % of 80 (17:15 to 17:30 UTC), and the ring-down is 56 cycles.

## vbn took 6.7 us to come up (kn_bias)
Cause: the L 6 sinks of both OTAs put about 55 pF of gate on vbn, charged by kn_bias's 10 uA
vbn branch: the sinks came within 1 % of their final current 6.70 us after the supply began
to rise at tt (6.55 us at ss_cold), and reset ended with them 4 % low (signoff sim of the
power-up bench without a start-up path, 2026-12-22 16:12 to 16:15 UTC). Every other deck
starts from the operating point, so none showed it (design review, finding 33). Fix:
kn_startup, nine fingers of the vbn branch joined to vbn in reset only: 1.75 us at tt.

## Two switches onto vbn opened out of step (kn_startup)
Cause: in the first cut the copy's feed and its diode each had their own switch onto vbn; as
rst fell the diode's switch, with the lower source, stayed on longer and pulled about 200 fC
off vbn, so the sinks were 2.8 % low after release and took about 0.4 us to recover (power-up
bench at tt, 16:07 UTC). Fix: the copy has its own diode node, joined to vbn by one switch
between two nodes at the same level.

## Regular-Vt switches in kn_startup at ss_cold
Cause: with their sources near 0.8 V and 1.71 V on the gate, regular nfets hardly conducted
at ss -40 C; the copy's feed collapsed and reset left the sinks 11 % low (848 against 955 uA;
power-up bench at ss_cold, 16:10 UTC). Fix: lvt switches. The joining switch, 4 um wide,
then set the end of the settling with vbn's 55 pF (1.95 us at ss_cold, 16:11 UTC); at 16 um
it reads 1.80 us (16:17 UTC).

## Gain under 60 dB at the swing's edge with 22 uA (kn_ota)
Cause: at ss_hot with ibias 22 uA the nmos cascode at the low output kept only 85 mV of
V_DS - V_DSAT at -0.5 V, its gds rose from 28 to 99 uS and the gain fell to 59.06 dB (ota
bench, 2026-12-22 16:00 UTC; design review, finding 31). The top sources had the smallest
margin but do not set the gain, since the pmos cascode divides their gds. Fix: cascodes 144
to 192 um and kn_bias's vbnc diode 0.7 to 0.9 um wide: 60.47 dB (16:29 UTC). On the way,
the vbnc diode alone at 1.0 um dropped the folding nodes by 0.1 V (59.83 dB) and at 1.4 um
put the sinks in triode (54.5 dB, 57 deg at ff_hot); cascodes of 240 um settled A2 in 20.15
ns at ss_hot with 18 uA.

## The sink-to-tail ratio under mismatch (kn_bias)
Cause: two single small pfets on vbp set the tail's and the sinks' references, so the ratio
read 1.042 +- 0.036 over 10 samples at ff_hot and a fully steered pair cut a cascode off at
mean - 3 sigma (-20.9 uA; steer bench, 16:09 UTC; design review, finding 32). References at
L 2 moved the tail by -+14 % over the corners against the L 0.5 tail, and four-finger
references alone left -6.8 uA. Fix: four-finger references at 40 uA and the tail at 42
fingers (ratio 1.09 to 1.13): 9.35 uA or more at mean - 3 sigma (16:32 UTC).
