# kilonotch

kilonotch is a second-order switched-capacitor bandpass delta-sigma modulator on
SKY130 (1.8 V devices only) for the IF strip of a narrowband radio receiver. Clocked
at fs = 20 MHz, it puts its noise notch at fs/4 = 5 MHz and turns a 200 kHz channel
into a fully differential one-bit stream. Its main figure is notch accuracy: +-1 % of
fs/4 at every corner after extraction, untrimmed. The loop is the Forward-Euler
biquad of "Switched-Capacitor Bandpass Delta-Sigma A/D Modulation at 10.7MHz"
(section "Filter structure", Table 3): two delaying integrators, the second damped by
Cd, with R = D = -2, so that the resonator's poles, the noise transfer's zeros, sit
at +-j.

## Block diagram

```
            vinp/vinn        vrefp vrefn vcm vcmi        ibias
               |                 |                          |
   +-----------v-----------------v------------+      +------v-----+
   | kn_core: MIM unit array, both integrators|<-----| kn_bias    |
   |  Ca0 Cb0 Ci1 Cr | Cx Ci2 Cd + TG switches |      | kn_startup |
   |  sum1 out1      | sum2 out2               |      +------------+
   +---^---+----^----+---^---+----^------------+  vb* to both OTAs
       |   v    |        |   v    |
  kn_ota+kn_cmfb (A1) kn_ota+kn_cmfb (A2) -> kn_comparator -> SR -> dout
       ^                                       |
       +---- Cb0 bottom plates <--- kn_dac <---+ (loop_en, kick)
   clk -> kn_clkgen -> p1 p1d p2 p2d (+ bars), strobe   rst_int -> kn_rstlatch -> kn_core
   kn_ctrl (RTL): rst_n (two-flop release), ringdown -> rst_int, loop_en, kick (falling clk edge), dout
```

Per cycle (p1 = clk high, then p2), with v = out_p - out_n and u, y in full-scale units
(0 dBFS = 0.5 V differential):

    v1[n+1] = v1[n] + a (u[n] - y[n]) + r v2[n]     a = Ca0/Ci1 = 0.25, r = Cr/Ci1 = 1
    v2[n+1] = v2[n] + x v1[n] + D v2[n]             x = -Cx/Ci2 = -2, D = -Cd/Ci2 = -2
    y[n]    = sign(v2[n])

One unit is a 72 fF cap_mim_m3_1 (5.85 um square, sized by `make budget` for kT/C at the
low-capacitance corner and 85 C); a side has Ca0 2, Cb0 2, Ci1 8, Cr 8, Cx 16, Ci2 8 and Cd 16
units, 120 in all, each its own instance, in a common-centroid array with a ring of dummies
(circuit/kn_core.units, the map that both the netlist generator and the layout read).

## Results

Run: `.ci/run` on a clean clone of main with the shared folder beside it (CI=true, an
empty HOME), commit 7528a05, 2026-12-22 18:40 to 19:00 UTC, exit 0 in 1162 s on 8 cores, 7408 CPU-s (123.5 CPU-minutes, user + sys by /usr/bin/time); pytest 94 passed, 1 expected failure. kn_core is judged from its layout: `make layout` draws it, the
sign-off extracts it (C only) and every bench of the modulator that holds kn_core simulates
that extraction; the other blocks are schematics (the sign-off's table calls every row of a
models configuration "met on the schematic"; docs/datasheet.md names what each row's bench
simulates). Verdicts: kilonotch_core SIGNOFF PASS (DRC, LVS, extraction, ratio rows, both
planted faults caught); kilonotch SIGNOFF OPEN: every row met but one of the project's own,
startup_level_mismatch, which stands in signoff/pending with three attempts; the three
planted faults caught. No row of the specification is open. docs/datasheet.md has every row
with its min, typical and max, and the main curves.

| row (the specification's) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| notch error, ring-down, extracted core, % of fs/4 | -1 .. 1 | -0.222 | -0.181 | -0.216 | -0.218 |
| notch error, 10 mismatch samples at tt, mean -+ 3 sigma | -1 .. 1 | -0.265 .. -0.170 | | | |
| pole radius, ring-down, extracted core | 0.990 .. 1.005 | 0.9977 | 0.9980 | 0.9973 | 0.9970 |
| -6 dBFS tone at 5.05 MHz, 256 cycles, error against \|STF\| = 1, dB (extracted core) | -1 .. 1 | -0.044 | -0.022 | -0.050 | -0.088 |
| power, bias current included, mW (extracted core; 22 uA of ibias: 4.84 mW, below) | <= 4.5 (tt) | 4.43 | | | |
| OTA DC gain, worst of 4 loadings and +-0.5 V output, dB (20 uA) | >= 60 | 63.5 | 64.2 | 61.1 | 62.1 |
| OTA phase margin, worst of 4 loadings, deg | >= 60 | 70.9 | 75.7 | 77.0 | 67.9 |
| A2 settling to 0.1 % of the loop's largest step (0.8 V), ns | <= 20 (ss_cold) | | 15.8 | | |
| peak SNDR in 200 kHz, model, dB (at -0.5 dBFS) | >= 44 (stretch 48) | 52.5 | 52.7 | 53.1 | 52.9 |
| model notch less transistor notch, % of fs/4 | -0.2 .. 0.2 | 0.065 | 0.047 | 0.046 | 0.044 |
| IM3, two -12 dBFS tones, model, dBFS (stretch) | <= -60 | -70.6 | -71.9 | -73.0 | -73.5 |
| kn_ctrl: logic_tb failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| kn_ctrl: routing violations, worst slack (slow and fast, 5 % derate), ns | 0, >= 0 | 0, 0.168 (hold, fast) | | | |

| row (the project's own, from the design review's repairs) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| OTA gain at ibias 18 and 22 uA, worst, dB | >= 60 | 63.4 | 64.2 | 60.5 | 61.8 |
| fully steered pair, smaller cascode current, 10 samples, mean - 3 sigma over 18 to 22 uA, uA | > 0 | | 9.9 | | 9.4 |
| A2 settling at 18 and 22 uA, worst, ns | <= 20 | | 16.6 | 19.4 | |
| power-up: sinks within 1 % and output common modes within 10 mV, us from vdd's start | <= 2 | 1.65 | 1.70 | | |
| kn_startup's supply current out of reset, uA | <= 0.1 | 0.0001 | 0.0000 | 0.0004 | 0.029 |
| common-mode loop: phase margin, worst case, deg | >= 60 | 81.6 | 73.6 | 74.9 | 85.0 |
| common-mode loop: largest phase at 100 kHz, deg | within -+90 | -8.5 | -6.7 | -8.8 | -9.3 |
| DAC plate settling with the datasheet's references, ns | <= 5 | 2.98 | 3.10 | 3.21 | 2.89 |

The model (model/kn_model.sv in Verilator) takes its parameters at each corner from the
block simulations the model bench runs there: the extracted core's charge ratios, the OTAs'
gain against output swing and summing-node capacitance, A2's settling and each OTA's
slewing onset from its own pair's currents, the comparator's offset, and noise from .noise
of the OTAs with each branch's kT/C (an estimate). Its notch sits 0.044 to 0.065 % of fs/4 above
the transistors' ring-down at the same corner; its SNDR at -6 dBFS is 44.4 to 45.2 dB. The
thermal noise estimate, total in 200 kHz, is -60.69, -63.30, -60.86 and -59.00 dBFS (tt, ss_cold, ss_hot,
ff_hot): over the architecture's -64 dBFS budget at every corner but ss_cold
(docs/noise.md; signoff/pending: noise_estimate; the SNDR rows hold with it).

The drawn core alone (kilonotch_core, same run): effective Cd/Ci2, Cx/Ci2 and Cr/Ci1 by
charge over clocked cycles within 0.043 % of 2, 2 and 1 at every corner (limit 0.16 %);
113.4 x 178.7 um (0.020 mm^2), 120 units of 72 fF, 48 dummies, 30 transmission gates. Its
picture is docs/kn_core_layout.png.

The other project rows, worst over the corners of the same run: largest states at -6 dBFS
|v1| 0.317 V and |v2| 0.371 V (<= 0.38 and 0.50); kick charge 0.997 .. 0.998 of Cb0 x vref
(0.97 .. 1.03); summing nodes' common mode at reset release 0.577 .. 0.589 V; OTA tail V_SD
>= 0.366 V; CMFB settles in 5 cycles; the smallest cascode current through A2's largest step
141 uA (>= 25); switch Ron <= 897 Ohm at ss_cold; non-overlap 0.884 .. 1.892 ns (0.8 .. 2)
and phase lag 0.321 .. 0.411 ns (0.3 .. 0.8) at -40 and 85 C and both ibias ends, over 10
mismatch samples the largest 1.975 ns (mean + 3 sigma, ss -40 C, 18 uA) and the
smallest 0.826 ns (mean - 3 sigma, ff -40 C, 22 uA); edges <= 0.097 ns; comparator
decision <= 0.95 ns, offset sigma 4.6 mV (10 samples); DAC plates settle in <= 0.77
ns with no wrong level; kn_ctrl in ngspice: reset 8 cycles, one kick, edges 0.99 ns after
clk falls. Overload: the whole circuit at tt, 26 cycles at +3 dBFS then -6 dBFS, is back
within its states' rows 11 cycles after the input returns, and the last 96 cycles' tone is
-0.050 dB from the ideal transfer; the model recovers in 13 to 17 cycles at every corner and
converts as before after a ring-down and two resets (44.2 to 45.8 dB at -6 dBFS). Planted faults
caught: the Cd slip (one unit too many a side, in the unit map) by kilonotch_core's ratio row
and by notch_error_tt through the drawn core, the unit wired to the wrong net by LVS,
kn_bias's vbnc diode drawn 20 um long by sndr_peak_tt (the model's peak SNDR 31.7 dB at tt in
signoff sim of the fault's copy, 2026-12-22 17:15 UTC), and a two-cycle kick by logic_tb.

## Two commands

On a fresh machine, from the project's root:

    make typ     # the whole modulator at typical: -6 dBFS tone 50 kHz above fs/4
    make test    # pytest, then signoff run whole on each configuration in signoff/

Each installs what it needs first: the Python packages of requirements.txt, at their exact
versions, into build/pydeps (pip), kn_core's netlist from its unit map, kn_ctrl for
d_cosim, and the drawn core (build/gds/kn_core.gds, `make gds`). Neither writes a tracked
file. `make test` is the test command; `.ci/run` runs it, then `make spectrum datasheet`,
and prints signoff/pending. Other targets:

- `make spectrum`: the model's 65536-point Hann spectra at tt and at the worst corner, and
  SNDR against input level at every corner, into docs/plots/ (from the sign-off's last run of
  the model bench, or one `signoff sim` of it a corner when there is none).
- `make datasheet`: docs/datasheet.md and docs/rows.md (every row) with their plots, from
  the sign-off's last results (it runs the sign-off first when there are none).
- `make logic` (kn_ctrl's Icarus benches) and `make flow` (kn_ctrl through the stock
  OpenROAD flow, into build/flow).
- `make gds` (draws kn_core with gdstk, its switches from Magic's kit generator), `make
  layout` (the same, and writes docs/kn_core_layout.png), `make budget` (the error budget, docs/budget.md), `make
  crossings` (each block's bench at the crossings of the specification's ranges,
  docs/corners.md; outside CI), `make ringdown` (the opened loop at typical), `make corners`
  (the whole sign-off of the modulator), `make tables` (gm/ID tables under build/tables/),
  `make core` (checks that circuit/kn_core.spice is its generator's).

## Using it

What the benches give the IP, and what a user must give it (benches/sources.inc): inputs
from 1 kOhm or less a side (an IF amplifier's output); each reference pin (vrefp 1.15 V,
vrefn 0.65 V, vcm 0.90 V, vcmi 0.60 V) from 100 Ohm or less with 10 pF to vss at the pin;
clk 20 MHz at 50 % duty from a buffer (edges about 0.1 to 0.25 ns at the pin); 20 uA into
ibias (18 to 22 uA accepted). At power-up, vdd rises in 1 us or less with ibias following
it, clk runs, and rst_n stays low until at least 1 us after vdd is within 1.71 to 1.89 V
(kn_startup holds the OTAs' sink bias while reset lasts; row powerup_time). The input must stay above about -30 dBFS: below about -35 dBFS the one-bit loop
locks at a fixed point and the tone is lost (the model, docs/model.md; signoff/pending:
low_level_lock).

## Tools

- `signoff`, the project's sign-off command (`signoff help`): it judges the benches'
  figures against the specification's limits in signoff/kilonotch.limits.toml and
  signoff/kilonotch_core.limits.toml (equal copies of the locked limits), and for the drawn
  core runs the kit's DRC (KLayout deck and Magic's rules), LVS (Magic and netgen) and a
  C-only extraction. Its last line is the verdict: **only SIGNOFF PASS is signed off**.
  SIGNOFF OPEN means all that failed is listed in signoff/pending.
- ngspice 45 with XSPICE's d_cosim (ivlng.so) and the SKY130 kit under $PDK_ROOT
  (sky130A, libs.tech/combined models).
- Magic (the kit's device generator for the core's switches), netgen and KLayout, as the
  machine has them.
- Icarus Verilog (iverilog, vvp): kn_ctrl acts in the transistor decks through d_cosim,
  and its own benches run in it; Verilator runs the behavioural model.
- OpenROAD-flow-scripts in $FLOW_HOME (platform sky130hd) for kn_ctrl's flow.
- Python 3 with numpy, pytest, gdstk and matplotlib (requirements.txt), GNU make.

## Layout of the project

- circuit/: one block a file, hand-written SPICE subcircuits with the reasons for their
  sizes beside the devices; kn_core.spice is written by kilonotch/gen_core.py from
  kn_core.units (the unit map); the top kn_modulator.spice, which the decks include.
- layout/kn_core.py: the gdstk script that draws kn_core from the same unit map, with
  kn_tg.tcl for Magic's device generator.
- benches/: plain ngspice decks, with post scripts for the ring-down fit, the
  demodulation, the overload recovery and the core's raw couplings; sources.inc (the IP's
  surroundings); ctrl_cosim.inc puts kn_ctrl into a deck.
- model/: kn_model.sv (the real-number model), kn_model_top.sv (kn_ctrl around it, for
  Verilator), bench.py (the model bench: block decks at the corner, the transistor
  ring-down, then the model), ota_swing.sp and ota_noise.sp (the model's OTA decks).
- kilonotch/: measure.py (ring-down fit, quadrature demodulation, SNDR, IM3), loop.py
  (the ideal loop equations), model.py (runs the model and its figures), modelparams.py
  (the model's parameters and the noise estimate from block figures), spectrum.py,
  datasheet.py, budget.py, crossings.py, tables.py, gen_core.py.
- rtl/kn_ctrl.sv: the sequencer; flow/: kn_ctrl's flow script, configuration and SDC.
- signoff/: kilonotch.toml (the modulator: cells, benches, the project's own rows, faults),
  kilonotch_core.toml (the drawn core: DRC, LVS, extraction, its ratio row, faults), the
  locked limits, pending (every unmet row and budget, with its reason).
- tests/: pytest on synthetic cases in tests/cases/ (written by make_cases.py); tests/logic/:
  kn_ctrl's Icarus benches; tests/faults/: planted faults.
- docs/: datasheet.md (generated), design.md (design notes), model.md, noise.md, logic.md,
  benches.md, code.md, review.md (the review table), failures.md (design failures, cause and
  fix), budget.md, corners.md, plots/ and kn_core_layout.png.

## Notes on running

- Cost of a transistor cycle (the whole modulator, kn_ctrl through d_cosim, one ngspice
  thread, KLU, 0.5 ns step ceiling, `/usr/bin/time signoff sim signoff/kilonotch.toml
  ringdown|modulator --corner tt`, 2026-12-21): before the extracted core (schematic core,
  ideal sources, 22:25 to 22:36 UTC) ring-down 146 CPU-s for 80 cycles, 1.82 s a cycle, and
  modulator 549 CPU-s for 288 cycles, 1.91 s a cycle; with the extracted core of four
  fingers a switch (240 transistors in the core, 23:02 UTC) 3.35 s a cycle of ring-down;
  with the drawn core as it is (84 transistors, 23:41 to 23:53 UTC, real sources) 156 CPU-s
  (1.95 s a cycle) and 556 CPU-s (1.93 s a cycle).
- The whole CI run (above) took 1162 s on 8 cores and 123.5 CPU-minutes: kilonotch_core
  about 1 minute, the modulator's spec group 939 s (14 ring-downs of 56 cycles, 4 modulator
  runs of 16 + 256 cycles, 4 model benches, the overload run, every block bench, the
  mismatch samples, kn_ctrl's benches and flow), then the three planted faults one after
  another, 151 s (each reruns a tt row: the Cd slip one ring-down, the vbnc slip one model
  bench). docs/benches.md has each bench's seconds. The first clean-clone run of this change
  (commit 302da9d, 17:31 to 18:00 UTC, with the dac, dac_refs and cmfb benches at their finer step
  ceilings) took 1709 s and 186 CPU-minutes on the same 8 cores: a single ring-down took 167
  s there against 127 s here, so the machine's load from outside moves the CPU time by a
  third; on a 2-core machine the run is about 62 to 95 minutes.
- The long decks take a 2 ns step ceiling (KLU): at tt the ring-down's notch moved by
  0.0001 % of fs/4 from 0.5 ns and its mismatch bounds by 0.0003 %, for 9 % less CPU
  (docs/benches.md).
- While designing, run one bench at one corner: `signoff sim signoff/kilonotch.toml BENCH
  --corner tt` (add `--samples 0` to skip a row's mismatch samples). Runs land in
  build/signoff/kilonotch.sim.BENCH/.
- kn_ctrl keeps time in 1 ns ticks (`timescale 1ns/1ns): at a finer precision, d_cosim's
  Icarus shim printed "time reversal" errors whenever ngspice took a step back, and
  signoff voids a run with any error. Its outputs change 1 ns after clk falls, before p2
  opens. The decks drive rst_n low at 2 ns, since a change in the first tick is lost.
- The design review asked for 1 TOhm DC paths in the ota bench; it uses 1 GOhm (junction
  leakage through 1 TOhm pulled the summing nodes to 0.83 V): docs/review.md, finding 5.
- The ring-down keeps ngspice's default tolerances: at tt its notch moved 0.002 % of fs/4
  between reltol 1e-3 and 1e-5 (docs/failures.md); the core's ratio bench needs and sets
  reltol 1e-5.
