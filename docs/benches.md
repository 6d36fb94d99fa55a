## Benches

What each deck does and why, moved here from the decks' heads. Figures are judged by
the sign-off (signoff/kilonotch.toml names each bench's rows).

### clkgen.sp

kn_clkgen from a 20 MHz 50 % clk into the gates it drives in kn_core, kn_dac, both kn_cmfb and kn_rstlatch, plus an estimate of the phase wiring. Temperature and supply are signoff's (the row runs at temp = -40 and 85 C too). Length: 4 clock cycles (200 ns); figures from clk's fall at 130 ns and its rise at 155 ns. Mid-rail crossings for timing, 10-90 % for edges. Non-overlap: every falling early/delayed phase of one against every rising early/delayed phase of the other, both transitions. the reference current into kn_bias, whose ibias net kn_clkgen mirrors; fed from their own supply so that power_uw stays kn_clkgen's. The reference is the parameter ibias, 20 uA unless a row sets it: the ibias rows run at 18 and 22 uA, the IP's tolerance of -+10 % (design review, finding 28); ibias_ua prints what the source carried, to show that the row's value reached the deck. Loads: gate charge over a full swing / vdd, tt 27 C, each block's netlist with its nets at their levels and one phase group stepped at a time (ngspice charge run, 2026-12-21 22:27 UTC; 0.82..1.18x of it from ss -40 C to ff 85 C), + phase wiring, an ESTIMATE until the core is extracted: 60 fF early, 100 fF delayed (the core's strips, scaled from a draft extraction to the wider switches, + 30 fF of route).

### cmfb.sp

kn_ota + kn_cmfb (switched, as transistors), kn_bias, kn_clkgen from a 20 MHz clk. Only the common mode moves: the OTA's inputs sit at vcmi and each output carries 0.5 pF (an estimate of an integrator's output load, Ci2 and wiring; the differential loop is the ota and settle benches'). Start-up: the operating point at t = 0 leaves the sense capacitors with whatever charge it finds (an arbitrary start, as at power-up); startup_cycles counts the cycles until the output common mode at the end of p1 (22 ns into the cycle) stays within 5 mV of its final value. Step: kn_cmfb's vcm input steps from 0.85 to 0.90 V at the start of cycle 16; cmfb_settle_cycles counts the cycles from the step until the output common mode at the end of p1 (22 ns into the cycle) stays within 0.5 mV (1 % of the step) of out_cm_final, its value at the end of p1 in the last cycle (36 cycles in all). Time step 0.1 ns: at 0.25 ns the sampled common mode jumped by 1.5..2 mV from cycle to cycle (numerical charge error), which read as slow settling. The ceiling is 0.1 ns (0.05 ns before): every corner's startup_cycles and cmfb_settle_cycles read the same, for 29 against 68 s a run (signoff sim of the cmfb bench, 18:47 UTC, against CI on commit 302da9d). the phases' other loads (kn_core, kn_dac, the other kn_cmfb): the architecture's estimates.

### cmloop.sp

kn_core, both kn_ota, both kn_cmfb and kn_bias, phases held static as in ota.sp (p1: the sense capacitors alone on cmc, the refresh capacitors switched to vcm and vbcm; p2: the refresh capacitors across the sense capacitors through kn_cmfb's own switches). The differential loops stay closed: each OTA's inputs sit on the core's summing nodes, whose 1 GOhm DC paths are ota.sp's, and vsw sets both outputs' differential level (0, +0.5 and -0.5 V). Each OTA's common-mode loop is broken at cmc, between kn_cmfb's cmc node and the OTA's top-source gates, by a single-ended Tian probe: a 0 V source in series (+ at the gates) and a current injected into kn_cmfb's node, one OTA at a time; T = (Tv Ti - 1)/(Tv + Ti + 2), pm = 180 + phase of T where |T| falls through 1. The method was checked on a loop of ideal elements with a known answer (a transconductor into R and C, a second pole, feedback through a capacitive divider onto a capacitive input, a 1 GOhm DC path): phase margin, crossover and gain within 1e-8 of the hand formula. kn_cmfb's cmc node touches only capacitors, gates and off switches: 1 GOhm to kn_cmfb's continuous equivalent, vbcm + out_cm - vcm, sets its DC level and is open above a few kHz. cm_loop_db is |T| at 100 kHz, where kn_cmfb's capacitors alone close the loop (above the 1 GOhm paths' corners, below the OTA's common-mode pole); cm_dc_loop_db_* is |T| at 1 Hz, through the continuous equivalent. cm_lf_phase_deg is T's phase at 100 kHz: in this convention (pm = 180 + phase) a negative-feedback loop reads near 0 deg below its poles and an inverted one near 180 deg, which the margin alone would not tell apart (180 + phase at crossover can pass for either); the row cm_loop_sign holds it within 90 deg of 0 in every case (design review, minor points of the review's repairs). It reads -4.3 to -11.6 deg over the four corners, and the phase at 1 Hz, printed as a note, -0.17 to +0.81 deg (signoff sim of cmloop at tt, ss_hot, ss_cold and ff_hot, 2026-12-22 16:17 to 16:19 UTC). The deck no longer sets a nodeset on xcore.lm, a node kn_core does not have (the reset latch is kn_rstlatch's, and this deck drives rst from a source). Per-case names: _a1p1 .. _a2p2, with _plus and _minus for vsw = +-0.5 V. Loop curves in cmloop_a<k><case>.txt.

### comparator.sp

kn_comparator clocked by an ideal 20 MHz strobe (high 24 ns of each 50 ns cycle, as kn_clkgen's strobe: rising at p1's fall, falling before p1's rise). Each input is A2's held output modelled as 1 pF with 1 kOhm to its source (tau = 1 ns, settled well before the next strobe). Cycles 0..12: binary search for the trip point (the input-referred offset): after decision k the differential input steps by 32 mV / 2^k against the decision (13 steps, +-64 mV range, 8 uV). Cycles 13..15: the trip point +1 mV, -1 mV, +1 mV (decision time of both signs, kickback), so the 1 mV test holds under mismatch too. 16 cycles (800 ns).

### core_ratio.sp

kn_core alone (extracted in the sign-off), phases from pulse sources, summing nodes held at vcmi by sources whose charge is counted, outputs driven in turn; ratios and raw coupling printed.

### cosim_demo.sp

Checks the control timing of kn_ctrl as the analog decks will see it (the architecture, sections Modes and Blocks; the design review, finding 4): rst_int, loop_en and kick change just after clk falls (start of p2) and hold until after the next rising edge, rst_int lasts 8 cycles after rst_n is released, and in ring-down kick is high for exactly one cycle, 8 cycles after rst_int falls. Build first: iverilog -g2012 -o build/rtl/kn_ctrl.vvp rtl/kn_ctrl.sv Timeline (T = 50 ns, p1 = clk high; clk rises at k T, falls at k T + 25 ns) convert:   rst_n falls at 2 ns (a falling edge, so the Icarus model sees its asynchronous reset: a level low from t = 0 is no event, nor is a change within kn_ctrl's first 1 ns tick, and the outputs would read 0 until the first falling clk edge), released at 110 ns (clk high), ringdown = 0; 40 cycles to 2110 ns ring-down: rst_n low again at 2110 ns with ringdown = 1 (a mode change passes through reset), released at 2210 ns; 40 cycles to 4210 ns.

### dac.sp

kn_dac driven by kn_clkgen (its phases carry their switch loads, as in the clkgen bench), with Cb0's bottom plates as loads (100 fF a side + 30 fF wiring; the top plate sits at a summing node, modelled as ground). Ideal bench references vrefp 1.15 V, vrefn 0.65 V, vcm 0.90 V. clk rises at 5 ns + 50 ns k (p1 of cycle k), falls at 30 ns + 50 ns k (p2 of cycle k). Control (q, loop_en, kick) from ideal sources, 0.1 ns edges: changes 0.3 ns after clk falls (start of p2, while p1d is still closed: finding 4's race) cycle 1 idle; 2 convert q = 1; 3 convert q = 0; 4 kick; 5 idle; kick rises 3.5 ns after clk rises in cycle 6 (inside p1): cycle 6 stays idle, cycle 7 kicks; kick falls 3.5 ns after clk rises in cycle 7 (inside p1): cycle 7 still kicks, cycle 8 idle; loop_en = 1, q = 1 from 0.3 ns after clk falls in cycle 8: cycle 8 idle, cycle 9 convert q = 1. 10 cycles (510 ns). kn_clkgen times its gap and lags from the 20 uA bias reference: kn_bias's diode carries it. Step ceiling 0.05 ns (20 ps before): dac_settle_ns moved by 0.009 to 0.016 ns (0.4529 .. 0.7776 ns against 0.438 .. 0.769 ns) for 21 against 57 s a run (signoff sim of the dac and dac_refs benches at every corner, 2026-12-22 18:47 UTC, against CI on a clean clone of commit 302da9d, 17:31 to 18:00 UTC); at 0.1 ns it moved by 0.047 ns.

### dac_refs.sp

kn_dac as in dac.sp, through the datasheet's references (sources.inc's kn_refs: 100 Ohm and 10 pF at each pin) into Cb0 as drawn: two 72 fF MIM units a side (cap_mim_m3_1 5.85 x 5.85), top plates on an ideal virtual ground at vcmi = 0.6 V, and 30 fF of plate wiring (estimate). Convert mode from cycle 1 (loop_en = 1), q = 1 0 1 1 0 0 1 0 in cycles 1 to 8, changing 0.3 ns after clk falls; every p1d takes a plate from vcm to each reference. Cycles 2 to 8 are read (460 ns). dac_ref_err_pct: the worse plate's distance from its ideal level (1.15 or 0.65 V) as p1 falls, when the top plate's switch opens, as a share of vrefp - vrefn = 0.5 V (design review, finding 29); p1d's own fall reaches the plates from about 0.15 ns before its mid-rail crossing, so the read is not taken against p1d. dac_ref_settle_ns: the longest time from p1d's rise to the last time a plate leaves 0.1 % of the step about its level before p1 falls (the last crossing, as settle.sp's; the first entry read the same, 2.9806 ns at tt). Row dac_ref_settling, at most 5 ns: p1 lasts 25 ns less the non-overlap, at least 23 ns by nonoverlap_max; A1 takes the plate's charge after the plate stops moving and settles it on about 0.6 of A2's time constant (feedback factor about 1.6 times A2's, docs/model.md, section Slewing onset), about 12 ns of A2's 20 ns settling row; a plate settled by 5 ns leaves A1 18 ns, 6 ns of margin. It reads 2.98 ns at tt, 3.21 at ss_hot, 3.09 at ss_cold and 2.86 at ff_hot (signoff sim of dac_refs at each corner, 2026-12-22 16:17 to 16:20 UTC). vrefp_dip_mv: vrefp's largest dip within p1d. Step ceiling 0.05 ns (20 ps before): dac_ref_settle_ns moved by 0.025 ns at most and dac_ref_err_pct by 2e-5 % (the same runs as dac.sp's).

### modulator.sp

kn_modulator (every block as transistors) with kn_ctrl acting through d_cosim (Icarus), ringdown = 0: reset for 8 cycles, then convert. 16 + 256 cycles (design review, findings 9 and 40): the post script (benches/modulator_post.py) takes dout once a cycle, drops the first 16 cycles (8 of reset, 8 of conversion), recovers the tone from the next 256 by quadrature demodulation and prints stf_err_db against the ideal signal transfer |STF| = 1, and v1_max and v2_max, the largest differential states at the ends of the integrating phases. The lead-in was 32 cycles: in a 288-cycle run at tt the states stay within their rows from the first cycle out of reset (|v1| <= 0.19 V, |v2| <= 0.35 V in cycles 16 to 23 against 0.31 and 0.36 V over the whole run) and the tone's error against |STF| = 1 reads -0.0399 dB from cycle 16 against -0.0468 dB from cycle 32 (signoff sim of the modulator bench, 2026-12-22 16:00 to 16:11 UTC, with the records recut); the outputs' common mode is still settling then (0.921 to 0.927 V in cycles 16 to 23, 0.909 V from cycle 64). power_mw is the transient average over the 256 cycles of the supply's power, the bench current included (it is drawn from the same supply). ibias is the parameter ibias (default 20 uA, `--at ibias=22u` for the power at the top of the tolerance). rst_n falls at 2 ns (an event the logic model sees, two ticks of its 1 ns precision after start) and is released at 10 ns, clk high. KLU and a 0.5 ns step ceiling: 20 cycles of the ring-down at tt took 127 CPU-s against 188 with the sparse solver and a 0.1 ns ceiling (docs/failures.md); edges still set their own steps. The ceiling is now 2 ns: at tt the ring-down's notch read -0.1823 % against -0.1824 % at 0.5 ns, and the 10 mismatch samples' mean -+ 3 sigma -0.2330 .. -0.1367 % against -0.2330 .. -0.1370 % (signoff sim of the ringdown bench, 2026-12-22 03:14 UTC), for 196 CPU-s against 215 (plain ngspice on the same deck, 03:20 UTC). The post script also prints cm1_dev_mv and cm2_dev_mv, the largest excursion of A1's and A2's output common mode from 0.9 V at the ends of p1 and p2 (22 and 47 ns into each cycle) from the first cycle out of reset to the end, and cm1_dev_peak_mv, cm2_dev_peak_mv, its largest instantaneous value over the same span; printed only, no row.

### ota.sp

kn_core, both kn_ota and kn_bias, phases held static (design review, finding 5): p1 loading: p1 = p1d = vdd, p2 = p2d = 0 (integrate); p2 loading: the other way (sample). Each kn_cmfb is replaced by its continuous equivalent: the OTA's output common mode, sensed without loading, drives cmc = vbcm + (out_cm - vcm) (an ideal error amplifier referenced to vcm and vbcm; kn_cmfb's DC level shift, at its DC gain of 1), and kn_cmfb's sense capacitors load the outputs. In the p2 loading its refresh capacitors do too. Capacitor-only nodes: with the phases static only the four summing nodes touch nothing but capacitors, gates and off switches (every other plate is switched to a source). Each gets a DC path to a level that tracks its own output, vcmi + (out - vcm) -/+ vsw/2: a DC copy of its integrating capacitor, which closes the OTA at DC (so the operating point is defined, with offset too). The path is 1 GOhm, not the design review's 1 TOhm: through 1 TOhm the leakage into each summing node (input-pair gate, off switches: about 0.2 pA) held it near 0.83 V instead of 0.60 V, and the input pair's tail at 0.14 V (ss_cold). 1 GOhm leaves about 0.2 mV and is still open where it matters: Ci's impedance is 4 kOhm at crossover (100..270 MHz), and gain_db is read at the OTA's own pins, so the path does not enter it. vsw sets the outputs' differential DC level: gain_db is the worst of vsw = 0, +0.5 V and -0.5 V (the note lines give each and the level reached). The loop is broken by a differential Tian probe at each OTA input (a 0 V source in series and a current injected on the core's side). Both loops are broken at once: in each loading the other integrator's capacitors are switched to vcm or vcmi, so the loops do not couple. T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection); pm = 180 + phase of T where |T| = 1. gain_db = OTA's outp-outn over inp-inn at 10 Hz. kn_cmfb's sense capacitors (one 50 fF unit a side) and its refresh capacitors (two units a side), which touch the outputs only on p2 (set to 1e-21 F for the p1 loading). ibias is the parameter ibias (default 20 uA, `--at ibias=18u,22u`; row ota_gain_ibias runs both ends, design review, finding 31). At vsw = -+0.5 V the deck prints each device's V_DS - V_DSAT (margin_v_xmt, margin_v_xmip, ... margin_v_xmun: tail, pair, sinks, nmos cascodes, pmos cascodes, top sources; both OTAs, both loadings), margin_min_v with a note naming the device, and each output's conductance split into its nmos stack, gds_c (gds_sink + gds_pair) / (gm_c + gmb_c), and its pmos stack, gds_q gds_u / (gm_q + gmb_q), in uS: g_stack_max_us with a note naming the largest stack and its cascode. The largest stack names the device that limits the gain at the swing's edge; the smallest margin need not (the top sources' margin is smallest, but their gds is divided by the pmos cascode's gain). Printed only, no row.

### powerup.sp

Power-up (design review, finding 33): every other deck starts from the operating point, so none shows how long the bias takes from a dead supply. This one starts from zero with uic: vdd, vcm and vcmi ramp linearly from 0 to their levels in tr = 1 us (a supply that a regulator brings up in a microsecond; a slower ramp gives the bias the ramp's time too), and ibias ramps from 0 at half the ramp to its value at the ramp's end (a reference that needs about half the supply to start); ibias is the parameter ibias (`--at ibias=18u`). The clock is a 20 MHz square at the supply's level (a source times v(vdd)), into kn_clkgen. rst_int is high from the start, as kn_ctrl holds it while rst_n is low, and falls at p2 of cycle 48 (2.425 us): rst_n rising at 2.0 us, 1 us after vdd is in range, plus kn_ctrl's 8 cycles. Blocks: kn_bias, kn_startup, kn_clkgen, kn_rstlatch, kn_core (extracted) with both kn_ota and both kn_cmfb as in kn_modulator, 10 fF of comparator input on out2; inputs and DAC plates at vcm through 1 kOhm (kn_dac and kn_comparator are not needed for the bias and the common mode). 80 cycles (4 us), KLU, 1 ns step ceiling: about 47 CPU-s a run (/usr/bin/time on signoff sim at tt, 2026-12-22 16:30 UTC). The post script (benches/powerup_post.py) samples each OTA's sink current (both sinks) and output common mode at the ends of p1 and p2 of every cycle; the final value is the run's last sample. sink_settle_us (cm_settle_us) is the time from the ramp's start from which the sinks stay within 1 % of final (the common mode within 10 mV) through the rest of reset; if they are not within it as reset ends, the time is taken over the whole run instead, so a level that reset leaves wrong shows as a time past the release. powerup_us is the later of the two, over both OTAs. Reset's release is judged apart: as the reset switches open, the folding nodes drop by about 80 mV and pull vbn down through the sinks' gate-drain capacitance, about 5 % less sink current for two cycles (release_dip_pct); it comes with every release from reset, bias settled or not. sink_reset_shift_pct is the sinks' current at reset's last sample against final; sink_drift_pct, the sinks' change over the last 10 cycles (the final value must be final). startup_peak_ua and startup_end_ua: kn_startup's feed current.

### ringdown.sp

kn_modulator (every block as transistors) with kn_ctrl acting through d_cosim (Icarus), ringdown = 1: reset for 8 cycles, then loop_en = 0 and one kick 8 cycles after reset is released. 56 cycles in all (design review, findings 9 and 40): the kick comes in cycle 16 and the fit runs from cycle 20 to 55. The 80 cycles run before were cut to 56 once the 80-cycle records of every corner and of the 10 samples at tt, refitted on their first 56 cycles, gave the notch within 0.0034 % of fs/4 of the 80-cycle figure (ss_cold; 0.0021 % or less elsewhere), the radius within 0.00006 and the samples' mean -+ 3 sigma within 0.0008 % (signoff sim of the ringdown bench at 80 cycles, every corner and 10 samples, 2026-12-22 17:15 to 17:30 UTC; 3040 CPU-s for the 14 runs). Before kn_startup the same test failed (0.0076 % at tt, 16:02 to 16:17 UTC): the deck's bias was still settling after reset and the ring's notch drifted with it (docs/failures.md). The post script (benches/ringdown_post.py) samples v2 = out2p - out2n once a cycle at the end of p1, fits from the kick + 4 cycles on (finding 6), and prints notch_err_pct and pole_radius, and the kick's charge against Cb0 x (vrefp - vrefn) as kick_ratio (finding 4). rst_n falls at 2 ns (an event the logic model sees, two ticks of its 1 ns precision after start) and is released at 10 ns, clk high. KLU and a 0.5 ns step ceiling: 20 cycles of the ring-down at tt took 127 CPU-s against 188 with the sparse solver and a 0.1 ns ceiling (docs/failures.md); edges still set their own steps. The ceiling is now 2 ns: at tt the ring-down's notch read -0.1823 % against -0.1824 % at 0.5 ns, and the 10 mismatch samples' mean -+ 3 sigma -0.2330 .. -0.1367 % against -0.2330 .. -0.1370 % (signoff sim of the ringdown bench, 2026-12-22 03:14 UTC), for 196 CPU-s against 215 (plain ngspice on the same deck, 03:20 UTC).

### settle.sp

A2 through the loop's largest step: kn_core, kn_ota + kn_cmfb (switched, as transistors) as A2, kn_comparator on out2, kn_bias, kn_clkgen and kn_rstlatch, with the references from kn_refs (100 Ohm, 10 pF at each pin), the inputs from kn_indrv at rest and the clock through kn_clkdrv's buffer (benches/sources.inc); ibias is the parameter ibias (default 20 uA, `--at ibias=18u`). A1 is held: out1 from a source through 1 kOhm a side (about 1/(beta gm) of A1's closed loop), sum1 through 1 kOhm to vcmi, with a kn_cmfb on out1 for the phases' load. Reset until p2 of cycle 4. Cx samples v1 = -0.2 V in cycle 5, so cycle 6's p1 takes v2 = out2p - out2n to +0.4 V; Cx and Cd then sample v1 = 0 and v2 = +0.4 V, and in cycle 7's p1 Cd's plates move by 0.4 V while Cx's carry no charge: the ideal next v2 = v2 - 2 v1 - 2 v2 = -0.4 V, a -0.8 V step (design review, finding 26). Cycle 7's p1 lasts 4 T/2 (the clock source's high phase is stretched), so the value A2 settles to is read 0.2 ns before that p1 falls, 98 ns after it rose. Figures: settle_ns from p1's rise (50 %) to the last time v2 is more than 0.1 % of the step from the settled value; p1_ns, the normal p1 of cycle 6; step_v, settled less held (v2 0.1 ns before p2 falls, before the switching glitch at p1's rise); static_err_pct, settled against the infinite-gain value from the held v1 and v2 (Cx/Ci2 = Cd/Ci2 = 2), % of the step; resid_p1_pct, v2 at p1's rise + p1_ns against settled; slew_v_per_ns, the largest |dv2/dt| in that normal-width window; tau_ns = (t(0.1 %) - t(1 %))/ln 10 from the last crossings; pair figures (design review, finding 34; docs/model.md, section Slewing onset): pair_tail_ua, A2's tail at balance (the two pair devices' currents as p2 holds v2, 0.1 ns before p2 falls); pair_steer_ua, the largest change of (id_p - id_n)/2 from balance in the normal-width window, and pair_steer_frac, that over Itail/2; pair_vid_mv, the pair's largest input change (sum2n - sum2p) from balance in the window; pair_gm_us, the pair devices' mean gm at balance; pair_steer_lin_ua = pair_gm_us x pair_vid_mv / 2, the same step's steered current on the pair's small-signal gm; slew_onset_v = |step_v| x (pair_tail_ua / 2) / pair_steer_lin_ua, the step that steers the pair fully, linear in the step (the model's vsl2); slew_onset_steer_v, the same from the large-signal pair_steer_ua, printed beside it (the pair's own curve compresses that current: it moves 6 to 10 % when the step is halved, the linear form 0.5 to 4.7 %). The step is the parameter vstep (default 0.8 V, `--at vstep=0.4`): A1's held v1 is -vstep/4 in cycle 5, so cycle 7's step is -vstep; branch_min_ua, the smaller of A2's two nmos cascode currents in the window (finding 25: no cascode cuts off); fold_vds_min_v and fold_max_v, the folding nodes' lowest (the sinks' V_DS) and highest levels; cascode_vds_min_v and pair_vsd_min_v; out_cm at the end. It writes settle.txt (p1, v1, v2, the folding nodes, the branch currents, the outputs, the pair currents) for reading the waveforms. 20 ps steps, 480 ns (9.6 cycles); about 1 CPU-minute a run. DC paths for cmc1 and cmc2 at t = 0 only (1 GOhm, open over the run); A2's outputs start at vcm. Step ceiling 0.1 ns: at tt, settle_ns read 12.630 ns against 12.638 ns with a 20 ps ceiling, tau_ns 1.620 against 1.624 and slew_onset_v (then slew x tau) 0.825 against 0.823 V, for 19 against 56 CPU-s a run (signoff sim of the settle bench at tt, 2026-12-22 07:50 UTC and the model bench's settle deck at 07:20 UTC).

### startup.sp

kn_bias and kn_startup at the operating point, with rst high (reset) and then low. A probe sink finger (8/6, as the OTA's, its drain at 0.35 V, a folding node's level) reads vbn as a current. startup_shift_pct: the probe's current in reset against out of reset, the level that reset leaves on vbn against kn_bias's own (a mismatch row runs it over 10 fixed-seed samples). startup_off_ua: kn_startup's supply current out of reset (its feed pfet's drain current); startup_on_ua, the same in reset; startup_vbn_na, the leakage between vbn and kn_startup's own diode out of reset. Two operating points, a second or two a corner.

### steer.sp

kn_bias and one kn_ota, DC operating points only (design review, finding 32). ibias is the parameter ibias (default 20 uA). The inputs sit at vcmi -+ vd/2 (vcmi = 0.6 V); the outputs are held at vcm = 0.9 V by sources, so that each nmos cascode's current is read alone, and cmc is tied to vbcm. At vd = 0 (balanced): sink_less_tail_ua, the smaller of each sink's current less the whole tail's, and sink_tail_ratio, the sinks' mean over the tail. At vd = +0.5 and -0.5 V (the pair fully steered either way; the off side carries under 0.01 uA): cascode_min_ua, the smaller nmos cascode current of the two steered points, which is the steered side's sink less the whole tail (the tail's current rises by 1 to 2 % as its source falls with the steered input). Row steer_cascode_current: mean - 3 sigma > 0 over 10 fixed-seed mismatch samples at ff_hot (the ratio's lowest) and ss_cold (its widest spread), with ibias at 18, 20 and 22 uA. About 1 CPU-s a run.

### switches.sp

The project's own row (design review, finding 3): Ron <= 1 kOhm at each switch's level, at ss_cold and ss_hot. Phases are held static; each measurement forces 5 mV across a path at a level L and reads the current. Paths, per the core's wiring: vinp: Ca0's two left-plate gates in series (vin on p2d, vcm on p1d)  -> Ron = R/2 out1p: Cx's (side n) two left-plate gates in series                  -> Ron = R/2 out2p: Cr's pair (side p) in parallel with Cd's pair (side n)        -> Ron = R sum1p, sum2p: top-plate gates p1 and p2 in series, to vcmi           -> Ron = R/2 reset: sum1p to vcmi, and out1p to out1n, one gate each              -> Ron = R Levels: 0.65, 0.90 and 1.15 V for the gates on signals and vcm (the references' span, which also covers vcm +- 0.25 V of each output); 0.55, 0.60 and 0.65 V at the summing nodes.

### ctrl_cosim.inc

ctrl_cosim: kn_ctrl (rtl/kn_ctrl.sv) acting in an ngspice deck through d_cosim (Icarus). Included by the decks that need the control logic; build first with `make rtl` (iverilog -g2012 -o build/rtl/kn_ctrl.vvp rtl/kn_ctrl.sv). adc_bridge thresholds at vdd/2; dac_bridge levels 0 and vdd with 50 ps edges (XSPICE bridges and d_cosim default to 1 ns of delay: set here to 10 ps). Vector order follows the module's ports: inputs [clk rst_n ringdown comp], outputs [rst_int loop_en kick dout]. The decks drive rst_n low at 2 ns so that the model sees its asynchronous reset as an event (kn_ctrl keeps time in 1 ns ticks, and a change in the first tick is lost), and release it while clk is high.

### sources.inc

sources: kilonotch's surroundings in the whole-modulator decks (design review, finding 11).


### model/ota_swing.sp

benches/ota.sp's circuit, p1 loading; figures for the model (kilonotch/modelparams.py) ga1_k, ga2_k: dB at 0 .. 0.8 V diff, worse of +- vclip: |out| reached, overdriven cp1, cp2: beta = T/A at 1 MHz, p2 loading

### model/ota_noise.sp

benches/ota.sp's circuit, vsw = 0; default solver (KLU breaks .noise) dv1, dv2: top-plate charge / Ci (docs/noise.md) OTA devices only; aliases of fs/4 summed

### model/ota_offset.sp

A1 and A2 alone with kn_bias, each in unity differential feedback through behavioural sources (sum_p - sum_n = out_p - out_n about vcmi) and the continuous CMFB equivalent; one operating point. os1_mv, os2_mv are each OTA's summing nodes' difference at balance, the input offset the integrator sees. The model bench runs it, and benches/comparator.sp as comparator_mm, under the corner's header with the kit's mismatch models switched on (MC_MM_SWITCH = 1, the only difference between the kit's tt and tt_mm sections) and seed 1: one fixed-seed draw, the sign-off's first mismatch sample's seed.

### benches/overload.sp

modulator.sp's set-up; input +3 dBFS to cycle nsw, then -6 dBFS to cycle nend. 26 cycles of overload after reset, 96 cycles demodulated at the end; overload_post.py reads the recovery. It also prints the output common modes' excursions from 0.9 V as modulator_post.py does (cm1_dev_mv, cm2_dev_mv, cm1_dev_peak_mv, cm2_dev_peak_mv), over the whole run after reset; printed only, no row.

## CPU a bench

Each bench's runs in the sign-off of the modulator (`signoff run signoff/kilonotch.toml`) and
the seconds each took, from the first to the last file of its run folder
(`python3 -m kilonotch.benchtime build/signoff/kilonotch/spec`), in CI on a clean clone of
commit 7528a05, 2026-12-22 18:40 to 19:00 UTC, on 8 cores. Each run is one ngspice thread
(the model bench runs two), so its wall seconds are about its CPU seconds; runs that share
the machine with seven others take longer than alone (a ring-down of 56 cycles: 127 s here,
147 CPU-s alone at 18:08 UTC, 167 s in the first clean-clone run of the change). The whole
run: 1162 s, 7408 CPU-s by /usr/bin/time (user + sys), of which the three planted faults 151 s
and kilonotch_core about 60 s. The run of the documents' commit, 54aa0f5 (19:18 to 19:37 UTC),
took 1105 s and 7209 CPU-s (120.2 CPU-minutes) with every figure equal.

| bench | runs | wall s | wall s a run |
|---|---|---|---|
| modulator | 4 | 2676 | 669 |
| ringdown | 14 | 1782 | 127 |
| model | 4 | 657 | 164 |
| clkgen | 64 | 587 | 9 |
| overload | 1 | 380 | 380 |
| settle | 8 | 165 | 21 |
| comparator | 14 | 122 | 9 |
| cmfb | 4 | 117 | 29 |
| powerup | 2 | 97 | 49 |
| dac | 4 | 83 | 21 |
| dac_refs | 4 | 82 | 20 |
| logic_flow | 1 | 69 | 69 |
| ota | 12 | 31 | 3 |
| cmloop | 4 | 21 | 5 |
| steer | 60 | 19 | 0 |
| startup | 14 | 4 | 0 |
| cosim_demo | 1 | 3 | 3 |
| switches | 2 | 2 | 1 |
| logic_tb | 1 | 0 | 0 |
| logic_reset | 1 | 0 | 0 |
| all | 219 | 6898 | |

What the repairs saved, against the same benches before them (the 80-cycle ring-down, the
288-cycle modulator, the faults at every corner, the finer step ceilings):

| change | before | after | saved a CI run |
|---|---|---|---|
| ring-down 80 to 56 cycles (14 runs, and the model bench's 4) | 2.7 s a cycle, 217 s a run | 150 s a run | about 1200 CPU-s |
| modulator lead-in 32 to 16 cycles (4 runs) | 288 cycles, 690 CPU-s at tt | 272 cycles, 660 CPU-s at tt | about 120 CPU-s |
| cd_extra_unit on notch_error_tt, vbnc_diode_long on sndr_peak_tt | a ring-down and a model bench at each of 4 corners | each at tt | about 1300 CPU-s |
| dac, dac_refs, cmfb step ceilings | 57, 55, 68 s a run | 21, 20, 29 s a run | about 440 s |
| new benches: steer, startup, powerup, ota and settle at the ibias ends | | 19, 4, 97, about 60 s | about 180 s added |

The figures before are from signoff sim at tt (ring-down and modulator alone, 3 runs beside
each other, 2026-12-22 18:08 to 18:20 UTC) and from the first clean-clone run (commit
302da9d, 17:31 to 18:00 UTC); the faults' saving is three corners of each rerun at the
ring-down's and the model bench's cost.

