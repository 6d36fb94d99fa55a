## kn_ctrl: the control logic

rtl/kn_ctrl.sv, synthesisable SystemVerilog on sky130hd. It sequences reset, convert and
ring-down (the architecture, sections Modes and Blocks) and registers the comparator's
decision. The figures below name the runs that made them.

### Ports

| port | dir | |
|---|---|---|
| clk | in | 20 MHz, p1 = clk high, p2 = clk low |
| rst_n | in | active low; asserts asynchronously, released through a two-flop synchroniser (the IP's reset comes from elsewhere on the chip) |
| ringdown | in | 0 convert, 1 ring-down; taken during reset and held from F8 on, so every mode change passes through reset |
| comp | in | the comparator's q (its SR latch holds the decision made as p1 ends) |
| rst_int | out | 1: integrators in reset (summing nodes at vcmi, outputs shorted) |
| loop_en | out | 1: the DAC follows the bit (convert) |
| kick | out | 1: the DAC at +vref for one p1 (ring-down) |
| dout | out | comp, registered on the rising clk edge (the architecture's "bit", a keyword in SystemVerilog) |

### Timing

Count the falling clk edges after rst_n rises: F1 is the first falling edge with rst_n
high, R(k) the rising edge after F(k).

| when | what |
|---|---|
| rst_n falls | at once: rst_int = 1, loop_en = 0, kick = 0, dout = 0 (asynchronous) |
| F1, F2 | the synchroniser's two stages take the release; everything else stays in reset |
| F3 .. F7 | the counter runs (it starts at 2, so it holds the edge's number); rst_int stays 1; ringdown is sampled |
| F8 | rst_int falls; in convert loop_en rises and stays 1 |
| F16 | ring-down only: kick rises, 8 cycles after rst_int fell |
| F17 | kick falls: high for exactly one cycle |
| R(k), k >= 2 | dout takes comp; before R2 it stays 0 |

The synchroniser's stages are counted in the 8, so the analog decks keep their timing:
the reset is let go in the p2 after F8, the first p1 out of reset (in convert the first with
the DAC on the bit) begins at R8, and the kick's charge is taken in the one p1 that begins
at R16 (the ringdown deck's reset 8, kick at 16). The synchroniser runs on the falling edge,
as the sequencer does; its first stage has a whole period, less a flop's delay and setup, to
leave a metastable state before the second takes it. If rst_n rises within a flop's window
of a falling edge, F1 is that edge or the next one: the sequence then runs one cycle later,
whole. The benches raise rst_n clear of a falling edge.

The counter saturates at 31, so the kick is not repeated; the kick's window is written as
start <= n < end, the form whose off-by-one the planted fault makes (below).

dout is released by the synchroniser too (at F2), so no register leaves reset on rst_n's own
edge. Its first bit after reset comes at R2, 25 ns after F2; the bits during reset are of no
use anyway, since the loop is still in reset until R8.

### Why the falling edge (design review, findings 4 and 10)

rst_int, loop_en and kick come straight from registers clocked on the falling clk edge, so
they change at the start of p2 and are stable through the rest of it. kn_core (through
kn_rstlatch) and kn_dac take them through latches transparent only during p2: an edge that
arrives while p1 or p1d is still closing waits at the shut latch and passes once p2 opens,
well before p2 closes just after the next rising edge. Launched on the rising edge, a change
would race those latches as they close (finding 10: a kick of two p1 phases, or none). dout
is registered on the rising edge, when the comparator's decision from the p1 just ended has
been held through p2.

### Constraints (flow/kn_ctrl.sdc)

- clk: 50 ns (20 MHz), 0.25 ns uncertainty; 5 % derates, early and late, on cells and nets.
- rst_int, loop_en, kick: launched on the falling edge, they must be settled 5 ns before
  clk rises (output delay -max 5 ns against the rising edge: 20 ns from the falling edge).
  p2 closes after clk rises, by kn_clkgen's lag; that lag is not counted, it only adds
  margin. The 5 ns (a tenth of the period) are: the analog latch's setup, its input gate and
  two minimum inverters in kn_rstlatch and kn_dac that must have flipped before p2's gate
  turns off, under 1 ns at ss_cold (an estimate from their sizes, not a run); the route from
  kn_ctrl to those latches beyond the 0.1 pF load the flow already times, 1 ns; the skew
  between clk at kn_ctrl and clk at kn_clkgen, whose top-level route is not drawn yet, 2 ns;
  and 1 ns for the flow's estimate against a later sign-off. The hold side (output delay
  -min -3 ns) asks that they not change within 3 ns after clk rises, which covers p2's lag
  behind clk (kn_clkgen: non-overlap at most 2 ns, plus the latch's hold). A falling-edge
  launch meets it by 25 ns; a rising-edge launch, finding 10's failing case, misses it.
- dout: valid by the next falling edge (output delay -max 25 ns) and held past the rising
  edge (-min 0), so a receiver can take it on either edge.
- comp: changes after clk falls (input delay against the falling edge, -max 10 ns, -min 0):
  the comparator's strobe lags the falling edge by kn_clkgen's delay and non-overlap (under
  2.5 ns), and its decision comes within 5 ns (row comparator_delay); the SR latch holds it
  through the next p1, so it does not change before clk falls.
- ringdown: a mode pin from a register on the rising edge elsewhere on the chip, 10 ns of
  outside delay (a fifth of the period); quasi-static in use.
- rst_n: asynchronous. Its assertion must reach the synchroniser within 10 ns
  (set_max_delay -ignore_clock_latency) and it gets no hold check (set_false_path -hold):
  the synchroniser takes its release. The synchroniser's output, a register, is timed to the
  other registers' reset pins (recovery and removal) like any clocked path.
- Drivers: sky130_fd_sc_hd__inv_2 on the inputs; 0.1 pF on each output (the route to the
  analog latches, an estimate).

### Flow (flow/run.sh, flow/config.mk)

The kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd) runs in a work folder given
to it (signoff gives $SIGNOFF_DIR); nothing is written into $FLOW_HOME or the repository.
CORNERS = slow fast with the Liberty views that bound the IP's 1.71 to 1.89 V and -40 to
85 C: slow sky130_fd_sc_hd__ss_n40C_1v60 (the kit has no ss view at 1.71 V; at 1.60 V the
cold view is the slower: dfxtp_1's first clk-to-Q entry 0.611 ns against 0.566 ns at 100 C),
fast sky130_fd_sc_hd__ff_n40C_1v95 (0.166 ns against 0.172 ns at 100 C). Synthesis maps to
the flow's typical view. A 60 x 60 um die; HOLD_SLACK_MARGIN 0.2 ns. After the flow, one
OpenSTA session reads the routed block, both corners, the committed SDC and the flow's
extraction, and prints each corner's worst setup slack (recovery included) and hold slack
(removal included); route_violations is detailed routing's DRC count from the flow's
metrics. A missing report or value fails the run.

Run (signoff sim signoff/kilonotch.toml logic_flow --corner tt, a scratch copy of the
repository, 2026-12-22 02:04 UTC, NUM_CORES = 2: 91 s wall, the flow 89 s): 81 cells (12
registers, 30 taps), route_violations 0; setup slack 10.227 ns slow, 10.046 ns fast (both
the rst_n bound); hold slack 0.680 ns slow, 0.168 ns fast; worst_slack_ns 0.168; the
control outputs against p2's close 16.907 ns (slow).

### Benches (tests/logic/run.sh)

`sh tests/logic/run.sh tb` and `sh tests/logic/run.sh reset` compile with
`iverilog -g2012 -Wall` and run vvp in $SIGNOFF_DIR (build/logic by default). A run that
does not compile, stops early or prints no figure exits non-zero.

logic_tb (tests/logic/kn_ctrl_tb.sv) drives kn_model (model/kn_model.sv, its default
parameters) from kn_ctrl and checks, printing each failure on its own line and
`failures = N`:
- at every falling edge, rst_int, loop_en and kick against the table above (rst_int high to
  F8, loop_en from F8 in convert only, kick at F16 in ring-down only);
- at every rising edge, dout equal to comp just before it, and 0 before R2;
- at each assertion of rst_n, every output at its reset value at once;
- no control output changes off a falling edge, nor dout off a rising edge, but at an
  assertion;
- each kick 8 cycles (400 ns) after rst_int fell, 50 ns long, exactly one a ring-down and
  none in convert; loop_en never in ring-down;
- mode changes through reset: convert, ring-down, convert, ring-down, ring-down, convert,
  with rst_n low for 3 cycles (asserted and released in p1), 1 cycle (in p2), 15 ns inside
  one p1 (no clock edge), 10.4 cycles (released 1 ns before a falling edge), 4 cycles
  (released 1 ns after one) and 2 cycles (asserted while kick is high); ringdown toggled for
  20 cycles outside reset changes nothing;
- convert, -6 dBFS on bin 258 of 1024 (5.039 MHz): the tone in dout over 1024 cycles within
  1 dB of the input's (|STF| = 1); |v1| <= 0.38 V and |v2| <= 0.50 V (the states rows);
- ring-down: v1 and v2 zero until the kick acts (F17), then a ring of at least 0.05 V peak,
  v1[n+2] = -v1[n] within 5 % of the peak (fs/4), not decayed by half after 32 cycles.

logic_reset (tests/logic/kn_ctrl_reset_tb.sv) asserts rst_n at fixed points: first before
any clk edge, then 12 more, placed by falling edges after the last release and a delay: in
mid p1 and mid p2, exactly at a rising and at a falling edge, 1 ns after F1, just after F2,
at F8, mid count, during and just after the kick; from 2 ns to 20 cycles long; with comp
held at 0 and 1, toggling after each falling edge and every 37 ns, and ringdown held at 0
and 1 and toggling every 73 ns. It counts every output that is x or z just after each clk
edge and at each assertion once rst_n has first been asserted, and prints
`unknown_outputs = N`.

Runs (signoff sim signoff/kilonotch.toml BENCH --corner tt, scratch copy, 2026-12-22
02:03 UTC): logic_tb 1.2 s, failures 0, tone_err_db -0.025, v1_max 0.315 to 0.337 V,
v2_max 0.356 to 0.375 V, ring peak 0.125 V, 0.125 V after 32 cycles; logic_reset 1.0 s,
761 edges and assertions checked, unknown_outputs 0.

### Planted fault (tests/faults/kick_length.patch)

The kick's window closed with <= where < belongs: kick stays high from F16 through F17,
two p1 phases, twice the kick charge. logic_tb catches it (kick at F17, kick 100 ns long,
in both ring-downs that reach F17: failures = 4; signoff run --only faults in a scratch
copy, 2026-12-22 02:08 UTC).
