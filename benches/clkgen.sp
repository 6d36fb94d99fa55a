kn_clkgen bench: non-overlap, delayed-phase lag, edges and strobe timing
.param tck=50n
.param ibias=20u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n {tck/2-0.1n} {tck})
Xdut clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss ibias kn_clkgen
* bias reference, own supply
Vddb vddb 0 {vdd}
Iib vddb ibias {ibias}
Xbias ibias vbp vbpc vbnc vbn vbcm vddb vss kn_bias
* phase loads, gates and wiring (estimate)
Cp1 p1 0 0.11p  $ core 48 (2x 8/0.15, 2x 16/0.15 n) + cmfb 3 + wire 60 fF
Cp1b p1b 0 0.125p  $ core 61 (2x 16/0.35, 2x 32/0.35 p) + cmfb 3 + wire 60 fF
Cp1d p1d 0 0.215p  $ core 83 (4x 8/0.15, 4x 16/0.15 n) + dac 32 + wire 100 fF
Cp1db p1db 0 0.315p  $ core 177 (4x 16/0.35, 4x 32/0.35 p) + dac 37 + wire 100 fF
Cp2 p2 0 0.12p  $ core 48 + cmfb 3 + dac 8 + rstlatch 1 + wire 60 fF
Cp2b p2b 0 0.135p  $ core 61 + cmfb 3 + dac 8 + rstlatch 1 + wire 60 fF
Cp2d p2d 0 0.195p  $ core 83 + dac 11 + wire 100 fF
Cp2db p2db 0 0.29p  $ core 177 + dac 11 + wire 100 fF
* one comparator's clock input
Cst strobe 0 20f
.control
save vdd#branch @iib[current] v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(strobe)
tran 20p 200n
let vh = v(vdd)[0]/2
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
* clk falls at 130 ns: p1/p1d fall, then p2/p2d rise; clk rises at 155 ns: p2/p2d fall, p1/p1d rise
meas tran tp1f  when v(p1)=$&vh  fall=1 td=125n
meas tran tp1df when v(p1d)=$&vh fall=1 td=125n
meas tran tp2r  when v(p2)=$&vh  rise=1 td=125n
meas tran tp2dr when v(p2d)=$&vh rise=1 td=125n
meas tran tp1bf when v(p1b)=$&vh  rise=1 td=125n
meas tran tp2br when v(p2b)=$&vh  fall=1 td=125n
meas tran tp1dbf when v(p1db)=$&vh rise=1 td=125n
meas tran tp2dbr when v(p2db)=$&vh fall=1 td=125n
meas tran tstr  when v(strobe)=$&vh rise=1 td=125n
meas tran tp2f  when v(p2)=$&vh  fall=1 td=150n
meas tran tp2df when v(p2d)=$&vh fall=1 td=150n
meas tran tp1r  when v(p1)=$&vh  rise=1 td=150n
meas tran tp1dr when v(p1d)=$&vh rise=1 td=150n
meas tran tp2bf when v(p2b)=$&vh  rise=1 td=150n
meas tran tp1br when v(p1b)=$&vh  fall=1 td=150n
meas tran tp2dbf when v(p2db)=$&vh rise=1 td=150n
meas tran tp1dbr when v(p1db)=$&vh fall=1 td=150n
meas tran tstf  when v(strobe)=$&vh fall=1 td=150n
* 10-90 % edges of every phase output, both directions
meas tran e1r trig v(p1) val=$&v10 rise=1 td=125n targ v(p1) val=$&v90 rise=1 td=125n
meas tran e1f trig v(p1) val=$&v90 fall=1 td=125n targ v(p1) val=$&v10 fall=1 td=125n
meas tran e2r trig v(p2) val=$&v10 rise=1 td=125n targ v(p2) val=$&v90 rise=1 td=125n
meas tran e2f trig v(p2) val=$&v90 fall=1 td=125n targ v(p2) val=$&v10 fall=1 td=125n
meas tran e3r trig v(p1d) val=$&v10 rise=1 td=125n targ v(p1d) val=$&v90 rise=1 td=125n
meas tran e3f trig v(p1d) val=$&v90 fall=1 td=125n targ v(p1d) val=$&v10 fall=1 td=125n
meas tran e4r trig v(p2d) val=$&v10 rise=1 td=125n targ v(p2d) val=$&v90 rise=1 td=125n
meas tran e4f trig v(p2d) val=$&v90 fall=1 td=125n targ v(p2d) val=$&v10 fall=1 td=125n
meas tran e5r trig v(p1b) val=$&v10 rise=1 td=125n targ v(p1b) val=$&v90 rise=1 td=125n
meas tran e5f trig v(p1b) val=$&v90 fall=1 td=125n targ v(p1b) val=$&v10 fall=1 td=125n
meas tran e6r trig v(p2b) val=$&v10 rise=1 td=125n targ v(p2b) val=$&v90 rise=1 td=125n
meas tran e6f trig v(p2b) val=$&v90 fall=1 td=125n targ v(p2b) val=$&v10 fall=1 td=125n
meas tran e7r trig v(p1db) val=$&v10 rise=1 td=125n targ v(p1db) val=$&v90 rise=1 td=125n
meas tran e7f trig v(p1db) val=$&v90 fall=1 td=125n targ v(p1db) val=$&v10 fall=1 td=125n
meas tran e8r trig v(p2db) val=$&v10 rise=1 td=125n targ v(p2db) val=$&v90 rise=1 td=125n
meas tran e8f trig v(p2db) val=$&v90 fall=1 td=125n targ v(p2db) val=$&v10 fall=1 td=125n
* non-overlap: every falling early/delayed phase against every rising one
let n1 = tp2r - tp1f
let n2 = tp2r - tp1df
let n3 = tp2dr - tp1f
let n4 = tp2dr - tp1df
let n5 = tp1r - tp2f
let n6 = tp1r - tp2df
let n7 = tp1dr - tp2f
let n8 = tp1dr - tp2df
let nv = vector(8)
let nv[0] = n1
let nv[1] = n2
let nv[2] = n3
let nv[3] = n4
let nv[4] = n5
let nv[5] = n6
let nv[6] = n7
let nv[7] = n8
let nonoverlap_ns = vecmin(nv)*1e9
let nonoverlap_max_ns = vecmax(nv)*1e9
let dv = vector(4)
let dv[0] = tp1df - tp1f
let dv[1] = tp2df - tp2f
let dv[2] = tp1dr - tp1r
let dv[3] = tp2dr - tp2r
let delay_min_ns = vecmin(dv)*1e9
let delay_max_ns = vecmax(dv)*1e9
let ev = vector(16)
let ev[0] = e1r
let ev[1] = e1f
let ev[2] = e2r
let ev[3] = e2f
let ev[4] = e3r
let ev[5] = e3f
let ev[6] = e4r
let ev[7] = e4f
let ev[8] = e5r
let ev[9] = e5f
let ev[10] = e6r
let ev[11] = e6f
let ev[12] = e7r
let ev[13] = e7f
let ev[14] = e8r
let ev[15] = e8f
let edge_ns = vecmax(ev)*1e9
* complement skew: mid-rail crossing of each bar less that of its phase (worst magnitude)
let sv = vector(8)
let sv[0] = abs(tp1bf - tp1f)
let sv[1] = abs(tp2br - tp2r)
let sv[2] = abs(tp1dbf - tp1df)
let sv[3] = abs(tp2dbr - tp2dr)
let sv[4] = abs(tp2bf - tp2f)
let sv[5] = abs(tp1br - tp1r)
let sv[6] = abs(tp2dbf - tp2df)
let sv[7] = abs(tp1dbr - tp1dr)
let bar_skew_ns = vecmax(sv)*1e9
* strobe: rise less p1's fall (>= 0: after p1 opens), fall less p1's rise (<= 0)
let strobe_rise_ns = (tstr - tp1f)*1e9
let strobe_fall_ns = (tstf - tp1r)*1e9
* timing against clk edges (clk crosses mid-rail at 130.05 ns falling, 155.05 ns rising)
let p1_fall_after_clk_ns = (tp1f - 130.05e-9)*1e9
let p2_rise_after_clk_ns = (tp2r - 130.05e-9)*1e9
let p2d_rise_after_clk_ns = (tp2dr - 130.05e-9)*1e9
let p2_fall_after_clk_ns = (tp2f - 155.05e-9)*1e9
let p1_rise_after_clk_ns = (tp1r - 155.05e-9)*1e9
let p1d_rise_after_clk_ns = (tp1dr - 155.05e-9)*1e9
let strobe_rise_after_clk_ns = (tstr - 130.05e-9)*1e9
let strobe_fall_after_clk_ns = (tstf - 155.05e-9)*1e9
* supply current (mean over cycle 3) as a power check
meas tran iavg avg i(Vdd) from=105n to=155n
let power_uw = -iavg*v(vdd)[0]*1e6
meas tran ibias_avg avg @iib[current] from=105n to=155n
let ibias_ua = ibias_avg*1e6
print nonoverlap_ns nonoverlap_max_ns delay_min_ns delay_max_ns edge_ns bar_skew_ns
print strobe_rise_ns strobe_fall_ns power_uw ibias_ua
print p1_fall_after_clk_ns p2_rise_after_clk_ns p2d_rise_after_clk_ns p2_fall_after_clk_ns p1_rise_after_clk_ns p1d_rise_after_clk_ns strobe_rise_after_clk_ns strobe_fall_after_clk_ns
.endc
.end
