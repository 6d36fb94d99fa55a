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
   |  Ca0 Cb0 Ci1 Cr | Cx Ci2 Cd + TG switches |      +------------+
   |  sum1 out1      | sum2 out2               |  vb* to both OTAs
   +---^---+----^----+---^---+----^------------+
       |   v    |        |   v    |
  kn_ota+kn_cmfb (A1) kn_ota+kn_cmfb (A2) -> kn_comparator -> SR -> dout
       ^                                       |
       +---- Cb0 bottom plates <--- kn_dac <---+ (loop_en, kick)
   clk -> kn_clkgen -> p1 p1d p2 p2d (+ bars), strobe   rst_int -> kn_rstlatch -> kn_core
   kn_ctrl (RTL): rst_n, ringdown -> rst_int, loop_en, kick (falling clk edge), dout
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
empty HOME), 2026-12-22 00:18 to 00:39 UTC, 1237 s on 8 cores, on commit 4ea61e8 (the
circuits as they stand; later commits change only docs). kn_core is judged from its
layout: `make layout` draws it, the sign-off extracts it (C only) and every bench of the
modulator simulates that extraction; the other blocks are schematics (the sign-off's table
calls such rows "met on the schematic" for that reason). Verdicts: kilonotch_core SIGNOFF
PASS (DRC, LVS, extraction, ratio rows, both planted faults caught); kilonotch SIGNOFF
OPEN: every row built is met, and the 6 rows whose benches come with the next issue (model
and logic) are in signoff/pending.

| row (the specification's) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| notch error, ring-down, extracted core, % of fs/4 | -1 .. 1 | -0.182 | -0.150 | -0.177 | -0.162 |
| notch error, 10 mismatch samples at tt, mean -+ 3 sigma | -1 .. 1 | -0.233 .. -0.137 | | | |
| pole radius, ring-down, extracted core | 0.990 .. 1.005 | 0.9989 | 0.9990 | 0.9985 | 0.9984 |
| -6 dBFS tone at 5.05 MHz, 256 cycles, error against \|STF\| = 1, dB (extracted core) | -1 .. 1 | 0.006 | 0.012 | -0.030 | -0.046 |
| power, bias current included, mW (extracted core) | <= 4.5 (tt) | 3.53 | | | |
| OTA DC gain, worst of 4 loadings and +-0.5 V output, dB | >= 60 | 67.4 | 68.6 | 63.9 | 65.9 |
| OTA phase margin, worst of 4 loadings, deg | >= 60 | 74.4 | 77.6 | 79.5 | 71.7 |
| A2 settling to 0.1 % of a 0.5 V step, ns | <= 20 (ss_cold) | | 14.3 | | |
| peak SNDR (model), model agreement, logic rows | | not built yet | | | |

The drawn core alone (kilonotch_core, same run): effective Cd/Ci2, Cx/Ci2 and Cr/Ci1 by
charge over clocked cycles within 0.043 % of 2, 2 and 1 at every corner (limit 0.16 %);
raw couplings top2 to out2 0.09 fF and sum2 to out2 1.23 fF a side (every unit alike), top2
to the other side's Cd plate 0; 113.4 x 178.7 um (0.020 mm^2), 120 units of 72 fF, 48
dummies, 30 transmission gates. Its picture is docs/kn_core_layout.png.

The project's own rows (unlocked), worst over the corners of the same run: largest states
at -6 dBFS |v1| 0.322 V and |v2| 0.364 V (<= 0.38 and 0.50); kick charge 0.998 of Cb0 x vref
(0.97 .. 1.03); summing nodes' common mode at reset release 0.582 .. 0.596 V; OTA tail V_SD
>= 0.308 V; CMFB settles in 5 cycles; switch Ron <= 897 Ohm at ss_cold; non-overlap 0.937 ..
1.815 ns (0.8 .. 2) and phase lag 0.357 .. 0.420 ns (0.3 .. 0.8) at -40 and 85 C, and over
10 mismatch samples the largest 1.893 ns (mean + 3 sigma, ss -40 C) and the smallest 0.870 ns
(mean - 3 sigma, ff -40 C); edges <= 0.097 ns; comparator decision <= 0.95 ns, offset sigma
4.6 mV (10 samples); DAC plates settle in <= 0.78 ns with no wrong level. The planted Cd slip
(one unit too many a side, in the unit map) was caught by both configurations through the
drawn core, and the unit wired to the wrong net by LVS. The crossings of the
specification's ranges are in docs/corners.md, the error budget in docs/budget.md.

## Two commands

On a fresh machine, from the project's root:

    make typ     # the whole modulator at typical: -6 dBFS tone 50 kHz above fs/4
    make test    # pytest, then signoff run whole on each configuration in signoff/

Each installs what it needs first: the Python packages of requirements.txt into
build/pydeps (pip), kn_core's netlist from its unit map, kn_ctrl for d_cosim, and the drawn
core (build/gds/kn_core.gds). `make test` is the test command; `.ci/run` runs it and prints
signoff/pending. Other targets: `make layout` (draws kn_core with gdstk, its switches from
Magic's kit generator, and writes docs/kn_core_layout.png), `make budget` (the error budget,
docs/budget.md), `make crossings` (each block's bench at the crossings of the
specification's ranges, docs/corners.md; outside CI), `make ringdown` (the opened loop at
typical), `make corners` (the whole sign-off of the modulator), `make tables` (gm/ID tables
under build/tables/), `make core` (checks that circuit/kn_core.spice is its generator's).
`make spectrum` and `make datasheet` are not built yet and say so (signoff/pending).

## Using it

What the benches give the IP, and what a user must give it (benches/sources.inc): inputs
from 1 kOhm or less a side (an IF amplifier's output); each reference pin (vrefp 1.15 V,
vrefn 0.65 V, vcm 0.90 V, vcmi 0.60 V) from 100 Ohm or less with 10 pF to vss at the pin;
clk 20 MHz at 50 % duty from a buffer (edges about 0.1 to 0.25 ns at the pin); 20 uA into
ibias.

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
- Icarus Verilog (iverilog, vvp): kn_ctrl acts in the transistor decks through d_cosim.
- Python 3 with numpy, pytest and gdstk (requirements.txt), GNU make.

## Layout of the project

- circuit/: one block a file, hand-written SPICE subcircuits with the reasons for their
  sizes beside the devices; kn_core.spice is written by kilonotch/gen_core.py from
  kn_core.units (the unit map); kn_rstlatch.spice takes rst_int through a p2 latch onto
  the core's reset gates; the top kn_modulator.spice, which the decks include.
- layout/kn_core.py: the gdstk script that draws kn_core from the same unit map, with
  kn_tg.tcl for Magic's device generator.
- benches/: plain ngspice decks, with post scripts for the ring-down fit, the
  demodulation and the core's raw couplings; sources.inc (the IP's surroundings);
  ctrl_cosim.inc puts kn_ctrl into a deck.
- kilonotch/: measure.py (ring-down fit, quadrature demodulation, SNDR, IM3), loop.py
  (the ideal loop equations), budget.py, crossings.py, tables.py, gen_core.py.
- rtl/kn_ctrl.sv: the sequencer (reset 8 cycles, then convert, or ring-down with one
  kick 8 cycles after reset).
- signoff/: kilonotch.toml (the modulator: cells, benches, the project's own rows, faults),
  kilonotch_core.toml (the drawn core: DRC, LVS, extraction, its ratio row, faults), the
  locked limits, pending (every unmet row and all not built yet).
- tests/: pytest on synthetic cases in tests/cases/ (written by make_cases.py);
  tests/faults/: planted faults.
- docs/: review.md (the review table), failures.md (design failures, cause and fix),
  budget.md, corners.md, kn_core_layout.png (written by `make layout`).

## Notes on running

- Cost of a transistor cycle (the whole modulator, kn_ctrl through d_cosim, one ngspice
  thread, KLU, 0.5 ns step ceiling, `/usr/bin/time signoff sim signoff/kilonotch.toml
  ringdown|modulator --corner tt`, 2026-12-21): before the extracted core (schematic core,
  ideal sources, 22:25 to 22:36 UTC) ring-down 146 CPU-s for 80 cycles, 1.82 s a cycle, and
  modulator 549 CPU-s for 288 cycles, 1.91 s a cycle; with the extracted core of four
  fingers a switch (240 transistors in the core, 23:02 UTC) 3.35 s a cycle of ring-down;
  with the drawn core as it is (84 transistors, 23:41 to 23:53 UTC, real sources) 156 CPU-s
  (1.95 s a cycle) and 556 CPU-s (1.93 s a cycle).
- The whole CI run (above) took 1237 s on 8 cores: kilonotch_core about 1 minute, the
  modulator's spec group 969 s (14 ring-downs, 4 modulator runs, every block bench and the
  mismatch samples), then the planted fault's 4 ring-downs 208 s. The sign-off starts the
  ring-downs first (the locked rows' order) and the modulator runs after them. On 2 cores
  it would take roughly 50 minutes (an estimate from the CPU-seconds above: 18 ring-downs and
  4 modulator runs come to about 85 CPU-minutes; not run).
- A step ceiling of 1 or 2 ns instead of 0.5 ns moved the tt ring-down's notch by under
  0.0005 % (and saved 7 and 15 % of its CPU), and 2 ns moved the tt modulator's STF error by
  under 0.0001 dB (plain ngspice on the decks of a CI run with the four-finger core,
  2026-12-21 23:27 to 23:52 UTC). It is not taken: the run is within its aim without it.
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
