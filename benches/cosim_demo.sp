kilonotch cosim_demo: kn_ctrl acting in ngspice through d_cosim (Icarus)

.param tclk = 50n
.param trel_a = 110n
.param trst_b = 2110n
.param trel_b = 2210n

vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
vrstn rst_n 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 {trel_a} 0 {trel_a+50p} {vdd} {trst_b} {vdd} {trst_b+50p} 0
+ {trel_b} 0 {trel_b+50p} {vdd})
vmode ringdown 0 pwl(0 0 {trst_b} 0 {trst_b+50p} {vdd})
* comp: a pattern toggling every 3 cycles, changing mid-p2, so dout's
* rising-edge register can be seen taking it
vcomp comp 0 pulse(0 {vdd} 37.5n 50p 50p {3*tclk-50p} {6*tclk})

* kn_ctrl through d_cosim, as the ringdown and modulator decks have it
.include ctrl_cosim.inc
Xctrl clk rst_n ringdown comp rst_int loop_en kick dout ctrl_cosim

.tran 20p 4210n

.control
run
let vth = 0.5*v(vdd)[0]
let t = 50n
* --- power-up: reset acts at once ---
meas tran rst_int_5n find v(rst_int) at=5n
let rst_at_start = rst_int_5n/v(vdd)[0]
echo "rst_int_at_5ns = $&rst_at_start"
* --- convert ---
meas tran t_rel_a when v(rst_n)=$&vth rise=1
meas tran t_rstfall_a when v(rst_int)=$&vth fall=1
meas tran t_loopen_rise_a when v(loop_en)=$&vth rise=1
meas tran t_f1_a when v(clk)=$&vth fall=1 from=$&t_rel_a
let tw = t_rstfall_a - 20n
meas tran t_clkfall_rst_a when v(clk)=$&vth fall=1 from=$&tw
meas tran kick_max_a max v(kick) from=$&t_rel_a to=2100n
let tw = t_rstfall_a + 1n
meas tran loopen_min_a min v(loop_en) from=$&tw to=2100n
let rst_cycles = floor((t_rstfall_a - t_f1_a)/t + 1.5)
let loop_en_cycle = floor((t_loopen_rise_a - t_f1_a)/t + 1.5)
let rst_edge_ns = (t_rstfall_a - t_clkfall_rst_a)/1n
let rst_margin_ns = (t_clkfall_rst_a + t/2 - t_rstfall_a)/1n
echo "rst_cycles = $&rst_cycles"
echo "convert_loop_en_cycle = $&loop_en_cycle"
echo "rst_int_after_clk_fall_ns = $&rst_edge_ns"
echo "rst_int_before_clk_rise_ns = $&rst_margin_ns"
let kick_conv = kick_max_a/v(vdd)[0]
let loopen_hold = loopen_min_a/v(vdd)[0]
echo "convert_kick_max = $&kick_conv"
echo "convert_loop_en_min = $&loopen_hold"
* --- ring-down ---
meas tran t_rel_b when v(rst_n)=$&vth rise=2
meas tran t_rstfall_b when v(rst_int)=$&vth fall=2
meas tran t_f1_b when v(clk)=$&vth fall=1 from=$&t_rel_b
meas tran t_kick_rise when v(kick)=$&vth rise=1
meas tran t_kick_fall when v(kick)=$&vth fall=1
let tw = t_kick_rise - 20n
meas tran t_clkfall_kr when v(clk)=$&vth fall=1 from=$&tw
let tw = t_kick_fall - 20n
meas tran t_clkfall_kf when v(clk)=$&vth fall=1 from=$&tw
meas tran kick_int integ v(kick) from=$&t_rel_b to=4210n
meas tran loopen_max_b max v(loop_en) from=$&t_rel_b to=4210n
let kick_cycles = floor(kick_int/(v(vdd)[0]*t) + 0.5)
let kick_start_cycle = floor((t_kick_rise - t_f1_b)/t + 1.5)
let kick_after_rst = floor((t_kick_rise - t_rstfall_b)/t + 0.5)
let rst_cycles_rd = floor((t_rstfall_b - t_f1_b)/t + 1.5)
let kick_rise_ns = (t_kick_rise - t_clkfall_kr)/1n
let kick_fall_ns = (t_kick_fall - t_clkfall_kf)/1n
let loopen_rd = loopen_max_b/v(vdd)[0]
echo "kick_cycles = $&kick_cycles"
echo "kick_start_cycle = $&kick_start_cycle"
echo "kick_after_rst_int_cycles = $&kick_after_rst"
echo "ringdown_rst_cycles = $&rst_cycles_rd"
echo "kick_rise_after_clk_fall_ns = $&kick_rise_ns"
echo "kick_fall_after_clk_fall_ns = $&kick_fall_ns"
echo "ringdown_loop_en_max = $&loopen_rd"
* --- dout: comp taken on each rising clk edge while rst_n is high ---
linearize v(dout) v(comp)
* linearize makes a new plot (20 ps steps): its own constants follow
let tc = 50n
let vhalf = 0.5*v(comp)[0] + 0.5*vecmax(v(comp))
let nerr = 0
let nchk = 0
let nhigh = 0
let k = 4
while k < 84
  if (k < 42) | (k > 45)
    let ia = floor((k*tc + 2n)/20p + 0.5)
    let ib = floor((k*tc - 2n)/20p + 0.5)
    let dq = v(dout)[$&ia]
    let cq = v(comp)[$&ib]
    if abs(dq - cq) > vhalf
      let nerr = nerr + 1
    end
    if dq > vhalf
      let nhigh = nhigh + 1
    end
    let nchk = nchk + 1
  end
  let k = k + 1
end
echo "dout_edges_checked = $&nchk"
echo "dout_mismatches = $&nerr"
echo "dout_high_edges = $&nhigh"
.endc
.end
