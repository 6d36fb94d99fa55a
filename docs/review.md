# kilonotch: review table

Each finding of the design review of the plan (the design review, its table of
findings) with the test or run that shows its fix, the cases of the second review of the
plan (control timing), and the findings of the review of the first landing and of the
drawn-core plan (11 to 17). A figure names the run that made it; "CI" means
`signoff run signoff/kilonotch.toml` as `.ci/run` runs it, whose report is
build/signoff/kilonotch/report.json.

## Design review of the plan

| # | finding | fix as built | test or run that shows it | status |
|---|---|---|---|---|
| 1 | Loop polarity wrong; R's sign contradicted itself | kn_core: Cx and Cd cross-coupled (x = -Cx/Ci2, D = -Cd/Ci2), Cr and Ca0 direct, Cb0 subtracting; y = sign(v2) (kn_comparator q = 1 when out2p > out2n) | tests/test_loop.py: NTF zeros at +-j, \|STF\| = 1 at 5.05 MHz, both wrong signs diverge, states bounded (v2 to 0 dBFS; v1 to -3 dBFS only: see the note below); the modulator bench prints v1_max and v2_max at every corner, rows states_v1 and states_v2 | shown |
| 2 | PMOS input pair has no headroom | kn_ota's input pair is pfet_01v8_lvt 260/0.6 at vcmi = 0.60 V | the ota bench prints tail_vsd at every corner; row tail_headroom (>= 0.15 V) | shown |
| 3 | Transmission gates off near mid-rail at ss_cold | every switch of kn_core a TG of nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 16/0.35; kn_dac's reference and vcm switches the same | the switches bench: Ron of each gate at its level; row switch_ron (<= 1 kOhm at ss_cold and ss_hot) | shown |
| 4 | Control edges land inside p1 | kn_dac latches loop_en, kick (and q) and kn_core latches rst_int, each transparent only during p2; kn_ctrl launches rst_int, loop_en and kick from falling-edge registers (second review, case 1 below); kn_ctrl acts in the ringdown and modulator decks through d_cosim | the ringdown bench's kick_ratio (the kick's step in v1 against Cb0 x vref / Ci1) at every corner, row kick_charge; the dac bench's late-edge cases (dac_errors = 0); benches/cosim_demo.sp (kick one cycle, edges 1 ns after clk falls) | shown |
| 5 | The ota bench has no DC operating point | kn_cmfb is its own leaf; the ota bench replaces it by its continuous equivalent, gives each capacitor-only node a DC path and breaks the loop with a Tian probe | the ota bench prints out_cm and tail_vsd beside gain_db and pm_deg; the cmfb bench, a clocked transient of the switched-capacitor CMFB, row cmfb_settling. The DC paths are 1 GOhm, not 1 TOhm: through 1 TOhm the switches' junction leakage (about 0.2 pA) pulled the summing nodes to 0.83 V and read tail_vsd falsely low; 1 GOhm leaves 0.2 mV of error and is still open at crossover, where Ci is about 4 kOhm | shown |
| 6 | Reset shorted Ci, forcing the OTA inputs to 0.9 V | kn_core's reset ties each summing node to vcmi and shorts each OTA's outputs; the kick comes 8 cycles after reset is let go; the fit starts at kick + 4 | the ringdown and modulator post scripts print sum1_cm_v and sum2_cm_v one cycle after reset is let go, rows reset_common_mode_1 and _2 (0.55 to 0.65 V); the ringdown fit starts at the kick + 4 cycles | shown |
| 7 | Noise budget of -70 dBFS was unreachable | integrator 2 at twice the scale (Ci2 8, Cx 16, Cd 16 units) in kn_core; the unit sized by make budget at the low-capacitance corner and 85 C: 72 fF | make budget prints each branch's kT/C referred through its own path (-64.34 dBFS at ff_hot, 85 C); the model bench takes the OTAs' noise from .noise at each corner (model/ota_noise.sp, kilonotch/modelparams.py; an estimate, labelled so, docs/noise.md) and gives the model its noise: total -59.19 dBFS at ff_hot and -60.96 at ss_hot (signoff run, 2026-12-22 02:31 to 03:00 UTC), over the -64 dBFS budget; with it the model's peak SNDR is 52.0 dB at the worst corner (row sndr_peak, 44 dB) | kT/C shown; total over budget (signoff/pending: noise_estimate) |
| 8 | Notch allocation did not add up; parasitic line had no unit | budget lines re-cut (make budget prints each, per fF too); the drawn core's top plates carry identical stubs into the gaps between units, tracks only in the gaps, a vss frame on every plate's rim | the core's ratio row (kilonotch_core, effective Cd/Ci2, Cx/Ci2, Cr/Ci1 by charge) within 0.16 % at every corner, with the raw couplings printed beside it (top2 to out2 0.09 fF, sum2 to out2 1.23 fF a side, top2 to the other side's Cd plate 0); notch_error judged with the extracted core in the whole modulator at every corner (README, results) | shown |
| 9 | CI time over its aim | ring-downs of 80 cycles, the modulator 32 + 256 cycles; KLU and a 2 ns step ceiling; the drawn core's switches one finger a device (two in integrator 2), so its extraction holds 84 transistors where the schematic has 60; the model bench runs its ring-down beside its block decks | `.ci/run` on a clean clone: 1237 s on 8 cores before the model (2026-12-22 00:18 UTC); with the model bench at every corner, the overload run, kn_ctrl's benches and flow and three planted faults, 1730 s (commit 182cc8f, 03:24 to 03:53 UTC) and 1454 s with the overload run started first (commit 95f78af, 04:03 to 04:27 UTC), within the 30-minute aim; the README's notes on running give each group's time | shown on 8 cores; not run on 2 |

Note on finding 1: the architecture bounds the ideal loop's states "up to 0 dBFS" by
|v1| <= 0.38 V and |v2| <= 0.50 V. The loop equations (kilonotch/loop.py, 65536 cycles,
11 tone frequencies across the band, 16 phases each) give |v2| <= 0.500 V up to 0 dBFS,
but |v1| reaches 0.430 V at 0 dBFS and 0.377 V at -3 dBFS: the v1 bound holds to about
-3 dBFS only. The test stays in as an expected failure (tests/test_loop.py), listed in
signoff/pending; at the modulator's -6 dBFS the loop gives 0.340 V.

## Second review of the plan (control timing)

| # | case | outcome | what was done | test or run |
|---|---|---|---|---|
| 1 | Control outputs change just as the p2 latches that take them are closing: launched on the rising clk edge, which ends p2, a change races the latch's close, so a kick can last two p1 phases or none | fixed | rtl/kn_ctrl.sv launches rst_int, loop_en and kick from registers on the falling clk edge: they change at the start of p2 (1 ns after clk falls in the d_cosim decks, kn_ctrl's time precision) and are stable for the rest of p2 before the latches close. kn_dac and kn_core take them through p2-transparent latches, so they act from the next p1 | row kick_charge (kick_ratio 0.97 to 1.03 at every corner: a kick of two p1 phases reads 2, none reads 0); benches/cosim_demo.sp prints kick_cycles = 1 and the edges' times after clk falls; the dac bench's late-edge cases. flow/kn_ctrl.sdc constrains rst_int, loop_en and kick against p2's closing edge (settled 5 ns before clk rises, unchanged for 3 ns after it; docs/logic.md), and the stock OpenROAD flow routes and times kn_ctrl at the kit's slow and fast corners with a 5 % derate: rows logic_routing and logic_slack (logic_flow); logic_tb checks the kick's single cycle around the model, and catches the planted two-cycle kick (kick_length) |


## Review of the first landing

| # | finding | fix as built | test or run that shows it | status |
|---|---|---|---|---|
| 11 | Benches drive the IP from ideal sources | benches/sources.inc: each input through 1 kOhm a side (an on-chip IF amplifier's output, about 1 mS; the input's switched load averages 1/(fs Ca0), about 350 kOhm, and the RC is about 0.2 ns against 22 ns of p2d); clk from an ideal square of 1 ns edges through a user's two-inverter buffer into 100 fF of route; vrefp, vrefn, vcm and vcmi each through 100 Ohm (a reference buffer's output) with 10 pF at the pin. The ringdown and modulator decks use it; settle takes its references from it | the ringdown and modulator rows at every corner with these sources (README, results); at tt the ring-down moved from -0.1861 % (ideal sources) to -0.1844 % (schematic core, 2026-12-21 22:37 UTC); reference dips of at most 5.4 mV a DAC edge, back within 0.08 mV when p1d opens (a 48-cycle copy of the modulator deck, plain ngspice) | shown |
| 12 | Stale comments | kn_comparator's first line names the NOR SR latch it has; kn_dac's unused port qb dropped (kn_modulator, benches/dac.sp follow) | reading the netlists; the dac bench's rows at every corner | shown |
| 13 | Three commands to set up, not two | the Makefile's rule for build/pydeps (pip into the clone, from requirements.txt) is a prerequisite of `make typ`, `make test` and every target that runs Python | `make typ` on a clean clone with an empty HOME (2026-12-22 00:40 UTC: pip install, netlist, kn_ctrl, layout, then the modulator at tt, exit 0 in 821 s); `make test` the same way, as .ci/run runs it alone (README, results) | shown |

A2's settling at ss_hot (the drawn-core plan's settling check), with the clock generator of the first landing's
second attempt and the 72 fF unit: 14.50 ns at ss_hot and 12.99 ns at ss_cold (signoff sim of
the settle bench, 2026-12-21 22:37 UTC, schematic core), against the architecture's 15 ns
budget at both; the row's 20 ns at ss_cold is judged by the sign-off.

## Review of the drawn-core plan

| # | finding | fix as built | test or run that shows it | status |
|---|---|---|---|---|
| 14 | The planted Cd slip stops biting once the core is judged from its layout | the slip is planted in circuit/kn_core.units, the unit map that kilonotch/gen_core.py (schematic) and layout/kn_core.py (layout) both read, with `make layout` as the fault's build | the sign-off's faults check: cd_extra_unit caught by kilonotch_core's ratio_cd_ci2 (+6.26 %) and by kilonotch's notch_error, both through the drawn core | shown |
| 15 | A 6 x 6 um unit site breaks the MIM spacing rules | the pitch comes from the rules in the script (capm.2b, capm.11, capm.8 with via2.4's growth, m3 and via enclosures), asserted before the GDS is written: 7.65 x 7.60 um for the 5.85 um capm of the 72 fF unit; bottom plates picked up through a via2 tab and a met2 bar onto met1 tracks under the array, no met3 between units | zero DRC errors in the kit's KLayout deck and Magic's full rules (kilonotch_core, drc) | shown |
| 16 | The sum2 to out2 coupling figure misreads the notch | kn_core's row is the effective Cd/Ci2, Cx/Ci2 and Cr/Ci1 by charge over clocked cycles (benches/core_ratio.sp), each within 0.16 %; the raw couplings are printed beside it (benches/core_ratio_post.py) | kilonotch_core's rows ratio_cd_ci2, ratio_cx_ci2, ratio_cr_ci1 at every corner | shown |
| 17 | kT/C at the low-capacitance corner | make budget sizes the unit there: 50 fF gave -62.71 dBFS of kT/C alone at 85 C (the architecture's -63.3 was at 27 C), so the unit is 72 fF | make budget's noise table (docs/budget.md); the estimate from .noise at ff_hot: kT/C -64.34, OTAs -60.77, total -59.19 dBFS (finding 7) | kT/C shown; total over budget |

## Review of the fourth-order and decimator plan

Findings 18 to 23 are about parts that are not built yet: the fourth-order version and the
decimator, which come after the repairs below. Each fix is in the plan; the run that shows
it is to come with its part.

| # | finding | fix in the plan | test or run that will show it | status |
|---|---|---|---|---|
| 18 | The fourth-order ring-down runs away (A's ring drives B at B's own pole) | In ring-down B's Ca0 samples vcm through a switch on the p2-latched loop_en, so each resonator rings on its own kick | The fourth-order ring-down's states and both fitted poles at every corner | open: not built |
| 19 | The noise targets could not be met at 7 mW | Targets from make budget's fourth-order table: dynamic range >= 54 dB, peak >= 53 dB, power <= 8 mW, 58 dB as a stretch | make budget's fourth-order table; the model's sweep at every corner | open: not built |
| 20 | CI time of the fourth order | A shorter ring-down, one model bench for both loops, faults on short benches, a CPU-second table, the whole run under 180 CPU-minutes | CI's own log and docs/benches.md's table | open: not built |
| 21 | w2 passes 0.5 V at -2 dBFS | B scaled by 2/3 | The fourth-order modulator run's state rows; the model's state maxima over phases | open: not built |
| 22 | The decimator's image row fails on second-order streams | The image judged against the stream's own mirror; the absolute 60 dB on fourth-order streams | kn_decim's bench | open: not built |
| 23 | Half-bands cannot correct the CIC's droop | One decimate-by-4 FIR with the droop in its target | kn_decim's passband and alias rows | open: not built |

## Review of the second and third landings

| # | finding | fix as built | test or run that shows it | status |
|---|---|---|---|---|
| 24 | The second-order loop locks below about -35 dBFS, and offsets widen it | The model's level sweep draws each OTA's and the comparator's offset from one fixed-seed mismatch draw at the corner; the cure is the fourth-order version, not built yet | The model bench's SNDR at -40 and -60 dBFS at every corner (docs/model.md, Low input levels); signoff/pending: low_level_lock | listed; fourth order open |
| 25 | kn_ota's sinks carry less than its tail | Sinks 50 fingers (about 495 uA) against a 42-finger tail (about 445 uA at tt), a ratio of 1.09 to 1.13 over the corners | The settle bench's smallest nmos cascode current through the loop's largest step, row cascode_current_in_step (>= 25 uA); the steer bench's fully steered pair (finding 32) | shown; ratio under the 1.2 asked (signoff/pending: ota_sink_ratio) |
| 26 | The settle bench's step is smaller than the loop's | The settle bench gives A2 the loop's largest step (Cd's plates move by 0.4 V while Cx sampled v1 = 0: 0.8 V in v2) against the settled value; the model slews above an onset (finding 34) | Rows settling (ss_cold), settling_ss_hot and settling_ibias (both slow corners, 18 and 22 uA) | shown |
| 27 | The common-mode loop's stability is never shown | benches/cmloop.sp breaks each OTA's common-mode loop at cmc through kn_cmfb's own capacitors, switches held in p1 and in p2, with the core's loading | Rows cm_phase_margin (>= 60 deg) and cm_loop_sign (the loop's phase at 100 kHz within 90 deg of 0, so an inverted loop fails) at every corner | shown |
| 28 | ibias has no tolerance | The datasheet states 18 to 22 uA; the clock and settling rows run at both ends | Rows nonoverlap_*_ibias, phase_delay_*_ibias, settling_ibias, ota_gain_ibias (finding 31) and steer_cascode_current (finding 32) | shown |
| 29 | The DAC row is measured with ideal references | benches/dac_refs.sp drives Cb0 through the datasheet's references (100 Ohm, 10 pF a pin) | Rows dac_ref_error (plate error at the end of p1, <= 0.1 %) and dac_ref_settling (plate within 0.1 % for the rest of p1, <= 5 ns); the ideal-reference row dac_settling kept | shown |
| 30 | Python packages are not pinned | requirements.txt gives exact versions | CI's install log (make deps) | shown |

## Review of the review's repairs

| # | finding | fix as built | test or run that shows it | status |
|---|---|---|---|---|
| 31 | The stated ibias tolerance breaks the gain and power rows | The ota bench prints each device's V_DS - V_DSAT and each output's stack conductance at -+0.5 V: the nmos cascode at the low output limited it (85 mV of margin, ss_hot, 22 uA). Cascodes 144 to 192 um, kn_bias's vbnc diode 0.7 to 0.9 um wide | Row ota_gain_ibias (>= 60 dB at 18 and 22 uA, every corner): 60.47 dB at ss_hot and 22 uA (signoff sim of the ota bench, 2026-12-22 16:29 UTC); power 4.43 mW at tt and 20 uA (row power), 4.84 mW at 22 uA, stated in the datasheet as the maximum (modulator bench at tt, 16:41 to 16:53 UTC) | shown; power at 22 uA stated (signoff/pending: power_ibias_max) |
| 32 | Under mismatch a fully steered pair cuts a cascode off again | kn_bias's vbp and vbn references at four fingers (40 uA each) and the tail at 42 fingers | benches/steer.sp, row steer_cascode_current: 10 fixed-seed samples at ff_hot and ss_cold, 18 to 22 uA, mean - 3 sigma of the fully steered pair's smaller cascode current > 0 (9.35 uA or more, 16:32 UTC) | shown |
| 33 | vbn takes microseconds to come up, and nothing shows it | kn_startup: a copy of kn_bias's vbn branch joined to vbn in reset only, no current out of reset | benches/powerup.sp from a ramped supply with uic, row powerup_time (<= 2 us at tt and ss_cold; 6.7 us without kn_startup), powerup_final; benches/startup.sp, rows startup_off_current and startup_level | shown; the level reset leaves under mismatch is not (signoff/pending: startup_level_mismatch) |
| 34 | The model's slewing onset is the step itself | The onset from A2's own pair in the settle run (the step at which its small-signal steered current reaches half the tail), A1's by the ratio of the feedback factors | The settle bench at the full and the half step: the onset moves 0.5 to 4.7 % (docs/model.md, Slewing onset; signoff sim at four corners, 16:07 to 16:12 UTC) | shown |
| 35 | The documents describe the OTA before its repair | README's results and docs/datasheet.md come from the CI run they name; the datasheet labels each row by what its bench simulates (extracted core, schematic, model); the settle bench's wording says what it drives | Reading README and the datasheet against that run's values.csv | shown |

Minor points of the same review: the common-mode loop's sign has its row (cm_loop_sign); the
plate's settling time under the real references has its row (dac_ref_settling); the
`.nodeset v(xcore.lm)` lines are gone from the ota and cmloop decks.

## Review of the fourth order's budgets

Findings 36 to 39 are about the fourth-order version, not built yet; finding 40's second-order
part is built.

| # | finding | fix | test or run that shows it | status |
|---|---|---|---|---|
| 36 | At the planned sizes the fourth order's dynamic range is about 52.3 dB, not 54 | Resonator A at about 1.6 times the planned capacitance and OTA current, from make budget's fourth-order table | make budget's fourth-order table; the model's sweep at every corner | open: not built |
| 37 | Four of today's OTAs already take 8 mW | Three OTA sizes from one netlist by a width parameter; B's scale from the power left after A | The fourth order's power row; B's settling at both slow corners and ibias ends | open: not built |
| 38 | The no-dead-band rows ask for a floor the targets do not give | The rows test for lock: SNDR within 3 dB of the input level less the corner's noise estimate at -40 and -50 dBFS | The fourth order's model bench at every corner | open: not built |
| 39 | Shared clock generator and bias push the second order past its rows | kn_clkgen unchanged; B's phase buffers in a leaf of their own; vbn's power-up mended without static current (kn_startup, finding 33) | The second order's power (4.43 mW at tt) and clock rows after the repairs; the fourth order's non-overlap rows | second order shown; fourth order open |
| 40 | CI time reaches about 286 CPU-minutes | Second order: the ring-down from 80 to 56 cycles once the fit was shown to hold, the modulator's lead-in from 32 to 16 cycles, the planted Cd and vbnc slips caught on tt rows (notch_error_tt, sndr_peak_tt), the new benches short | CI's own log (user + sys) and docs/benches.md's CPU table | second order shown; fourth order open |
