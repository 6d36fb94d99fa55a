kilonotch modulator: the whole circuit converting a -6 dBFS tone 50 kHz above fs/4
.include ../circuit/kn_modulator.spice
.include ctrl_cosim.inc
.include sources.inc
.param T=50n fin=5.05e6 amp=0.125 ibias=20u
Vdd vdd 0 {vdd}
Iib vdd ibias {ibias}
* references through their buffers, decoupled at the pins
Xref vrefp vrefn vcm vcmi kn_refs
* -6 dBFS: 0.25 V differential amplitude against a full scale of vrefp - vrefn = 0.5 V
Xin vinp vinn kn_indrv amp={amp} fin={fin}
* 20 MHz, 50 % duty, through a clock buffer
Xck clk kn_clkdrv per={T}
* reset pulse, released while clk is high
Vrstn rst_n 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 10n 0 10.05n {vdd})
Vmode ringdown 0 0
Xmod vdd 0 clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout kn_modulator
Xctrl clk rst_n ringdown dout rst_int loop_en kick bit ctrl_cosim
.save v(vdd) v(clk) v(rst_int) v(loop_en) v(dout) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
+ v(xmod.sum1p) v(xmod.sum1n) v(xmod.sum2p) v(xmod.sum2n) i(Vdd)
* KLU, 2 ns step ceiling
.options klu
.control
set num_threads=1
tran 2n 13.6u
meas tran idd_avg avg i(Vdd) from=0.8u to=13.6u
let power = -idd_avg * v(vdd)[0] * 1000
echo "power_mw = $&power"
let v1 = v(xmod.out1p) - v(xmod.out1n)
let v2 = v(xmod.out2p) - v(xmod.out2n)
let cm1 = (v(xmod.sum1p) + v(xmod.sum1n))/2
let cm2 = (v(xmod.sum2p) + v(xmod.sum2n))/2
let ocm1 = (v(xmod.out1p) + v(xmod.out1n))/2
let ocm2 = (v(xmod.out2p) + v(xmod.out2n))/2
wrdata modulator.txt v(clk) v(rst_int) v(dout) v1 v2 cm1 cm2 ocm1 ocm2
.endc
.end
