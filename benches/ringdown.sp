kilonotch ring-down: loop opened, one kick, the resonator's pole fitted
* kn_modulator (every block as transistors) with kn_ctrl acting through d_cosim (Icarus),
* ringdown = 1: reset for 8 cycles, then loop_en = 0 and one kick 8 cycles after reset is
* released. 80 cycles in all (design review, finding 9). The post script
* (benches/ringdown_post.py) samples v2 = out2p - out2n once a cycle at the end of p1,
* fits from the kick + 4 cycles on (finding 6), and prints notch_err_pct and pole_radius,
* and the kick's charge against Cb0 x (vrefp - vrefn) as kick_ratio (finding 4).
.include ../circuit/kn_modulator.spice
.include ctrl_cosim.inc
.include sources.inc
.param T=50n
Vdd vdd 0 {vdd}
* bench current into kn_bias, drawn from the same supply so that power counts it
Iib vdd ibias 20u
* references through their buffers, decoupled at the pins
Xref vrefp vrefn vcm vcmi kn_refs
* inputs at vcm: the ring is the loop's own
Xin vinp vinn kn_indrv
* 20 MHz, 50 % duty, through a clock buffer; clk rises 0.7..0.9 ns after n*T (p1 = clk high)
Xck clk kn_clkdrv per={T}
* reset released 10 ns into cycle 0; ring-down mode
* rst_n falls at 2 ns (an event the logic model sees, two ticks of its 1 ns precision
* after start) and is released at 10 ns, clk high
Vrstn rst_n 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 10n 0 10.05n {vdd})
Vmode ringdown 0 {vdd}
Xmod vdd 0 clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout kn_modulator
Xctrl clk rst_n ringdown dout rst_int loop_en kick bit ctrl_cosim
.save v(clk) v(rst_int) v(kick) v(loop_en) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
+ v(xmod.sum1p) v(xmod.sum1n) v(xmod.sum2p) v(xmod.sum2n) i(Vdd)
* KLU and a 0.5 ns step ceiling: 20 cycles of the ring-down at tt took 127 CPU-s against
* 188 with the sparse solver and a 0.1 ns ceiling (docs/failures.md); edges still set
* their own steps
.options klu
.control
set num_threads=1
tran 0.5n 4u
let v1 = v(xmod.out1p) - v(xmod.out1n)
let v2 = v(xmod.out2p) - v(xmod.out2n)
let cm1 = (v(xmod.sum1p) + v(xmod.sum1n))/2
let cm2 = (v(xmod.sum2p) + v(xmod.sum2n))/2
wrdata ringdown.txt v(clk) v(rst_int) v(kick) v1 v2 cm1 cm2
.endc
.end
