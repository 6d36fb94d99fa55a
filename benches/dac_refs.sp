kn_dac bench with the datasheet's references: plate error at the end of p1 and settling into Cb0
.param tck=50n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n {tck/2-0.1n} {tck})
* bias reference for kn_clkgen
Iib vdd ibias 20u
Xbias ibias vbp vbpc vbnc vbn vbcm vdd vss kn_bias
Xck clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss ibias kn_clkgen
Cp1 p1 0 0.20p
Cp1b p1b 0 0.35p
Cp1d p1d 0 0.15p
Cp1db p1db 0 0.45p
Cp2 p2 0 0.20p
Cp2b p2b 0 0.35p
Cp2d p2d 0 0.15p
Cp2db p2db 0 0.45p
* references: 100 Ohm and 10 pF at each pin
Xref vrefp vrefn vcm vcmi kn_refs
* convert mode from cycle 1, q = 1 0 1 1 0 0 1 0; edges in p2
Vle lein 0 pwl(0 0 30.3n 0 30.4n 1 600n 1)
Vq qin 0 pwl(0 0 30.3n 0 30.4n 1 80.3n 1 80.4n 0 130.3n 0 130.4n 1 230.3n 1 230.4n 0 330.3n 0 330.4n 1 380.3n 1 380.4n 0 600n 0)
Ble loop_en 0 V = v(lein)*{vdd}
Bq q 0 V = v(qin)*{vdd}
Vk kick 0 0
Xdut q loop_en kick p1d p1db p2 p2b p2d p2db vrefp vrefn vcm dacp dacn vdd vss kn_dac
* Cb0, two 72 fF units a side, top plates on an ideal virtual ground at vcmi = 0.6 V
Vvg vg 0 0.6
XCb0p0 vg dacp sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
XCb0p1 vg dacp sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
XCb0n0 vg dacn sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
XCb0n1 vg dacn sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
* plate wiring (estimate, as in the dac bench)
Cwp dacp 0 30f
Cwn dacn 0 30f
.include sources.inc
.control
save v(vdd) v(p1) v(p1d) v(dacp) v(dacn) v(vrefp) v(vrefn) vrefp#branch
tran 20p 460n 0 0.05n
let vh = v(vdd)[0]/2
let step = 0.5
let band = 0.001*step
let errmax = 0
let settle = 0
let dipmax = 0
* plate levels in cycles 1 to 8 (q = 1 0 1 1 0 0 1 0): dacp at vrefp when q = 1
let lp = vector(9)
compose lp values 0 1.15 0.65 1.15 1.15 0.65 0.65 1.15 0.65
let k = 2
while k < 9
  let tdr = 50n*k
  meas tran tr1 when v(p1d)=$&vh rise=1 td=$&tdr
  let tdf = 30n + 50n*k - 1n
  meas tran tf1 when v(p1d)=$&vh fall=1 td=$&tdf
  meas tran tp1 when v(p1)=$&vh fall=1 td=$&tdf
  * read as p1 ends: p1d's own fall reaches the plates from 0.15 ns before its mid-rail crossing
  let tread = tp1
  let lvp = lp[k]
  let lvn = 1.15 + 0.65 - lp[k]
  meas tran vp find v(dacp) at=$&tread
  meas tran vn find v(dacn) at=$&tread
  let e = abs(vp - lvp)
  if abs(vn - lvn) > e
    let e = abs(vn - lvn)
  end
  if e > errmax
    let errmax = e
  end
  * last time each plate leaves 0.1 % of the step before p1 ends, from p1d's rise
  let ep = abs(v(dacp) - lvp)
  let en = abs(v(dacn) - lvn)
  meas tran tsp when ep=$&band cross=last from=$&tr1 to=$&tread
  meas tran tsn when en=$&band cross=last from=$&tr1 to=$&tread
  let s = tsp - tr1
  if tsn - tr1 > s
    let s = tsn - tr1
  end
  if s > settle
    let settle = s
  end
  meas tran vrpmin min v(vrefp) from=$&tr1 to=$&tf1
  if 1.15 - vrpmin > dipmax
    let dipmax = 1.15 - vrpmin
  end
  echo "cycle $&k: dacp = $&vp dacn = $&vn settle $&s"
  let k = k + 1
end
let dac_ref_err_pct = errmax/step*100
let dac_ref_settle_ns = settle*1e9
let vrefp_dip_mv = dipmax*1e3
print dac_ref_err_pct dac_ref_settle_ns vrefp_dip_mv
.endc
.end
