.subckt kn_modulator vdd vss clk ibias vinp vinn vrefp vrefn vcm vcmi rst_int loop_en kick dout
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss ibias kn_clkgen
Xbias ibias vbp vbpc vbnc vbn vbcm vdd vss kn_bias
Xrst rst_int p2 p2b rst rstb vdd vss kn_rstlatch
Xstart rst rstb vbp vbpc vbnc vbn vdd vss kn_startup
Xcore vinp vinn dacp dacn vcm vcmi sum1p sum1n out1p out1n sum2p sum2n out2p out2n rst rstb
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss kn_core
XA1 sum1n sum1p out1p out1n cmc1 vbp vbpc vbnc vbn vdd vss kn_ota
XCM1 out1p out1n vcm vbcm cmc1 p1 p1b p2 p2b vdd vss kn_cmfb
XA2 sum2n sum2p out2p out2n cmc2 vbp vbpc vbnc vbn vdd vss kn_ota
XCM2 out2p out2n vcm vbcm cmc2 p1 p1b p2 p2b vdd vss kn_cmfb
Xcmp out2p out2n strobe dout doutb vdd vss kn_comparator
Xdac dout loop_en kick p1d p1db p2 p2b p2d p2db vrefp vrefn vcm dacp dacn vdd vss kn_dac
.ends kn_modulator
