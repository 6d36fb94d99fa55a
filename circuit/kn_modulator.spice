* kn_modulator: kilonotch, the whole second-order bandpass delta-sigma modulator.
* Top level, included by the decks and not listed as a cell (its leaves are).
* Pins: vdd vss clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout
* rst_int, loop_en and kick come from kn_ctrl (rtl/kn_ctrl.sv), launched on the falling
* clk edge; kn_core and kn_dac take them through latches transparent only during p2.
* dout is the comparator's held decision q: 1 when out2p > out2n at the end of p1.
*
* A1 and A2 are kn_ota + kn_cmfb. The core's summing node sum1p carries Ci1 to out1p,
* so A1 is wired inp = sum1n, inn = sum1p for negative feedback (the same for A2).
.subckt kn_modulator vdd vss clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss ibias kn_clkgen
Xbias ibias vbp vbpc vbnc vbn vbcm vdd vss kn_bias
Xrst rst_int p2 p2b rst rstb vdd vss kn_rstlatch
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss kn_core
XA1 sum1n sum1p out1p out1n cmc1 vbp vbpc vbnc vbn vdd vss kn_ota
XCM1 out1p out1n vcm vbcm cmc1 p1 p1b p2 p2b vdd vss kn_cmfb
XA2 sum2n sum2p out2p out2n cmc2 vbp vbpc vbnc vbn vdd vss kn_ota
XCM2 out2p out2n vcm vbcm cmc2 p1 p1b p2 p2b vdd vss kn_cmfb
Xcmp out2p out2n strobe dout doutb vdd vss kn_comparator
Xdac dout loop_en kick p1d p1db p2 p2b p2d p2db vrefp vrefn vcm dacp dacn vdd vss kn_dac
.ends kn_modulator
