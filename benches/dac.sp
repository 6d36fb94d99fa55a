kn_dac bench: every mode, plate settling, and control edges that land near the clock edges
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
Vrp vrefp 0 1.15
Vrn vrefn 0 0.65
Vcm vcm 0 0.90
* control: a(t) = level in volts of vdd fractions; edges 0.1 ns
Vle lein 0 pwl(0 0 80.3n 0 80.4n 1 180.3n 1 180.4n 0 430.3n 0 430.4n 1 600n 1)
Vq qin 0 pwl(0 0 80.3n 0 80.4n 1 130.3n 1 130.4n 0 430.3n 0 430.4n 1 600n 1)
Vk kin 0 pwl(0 0 180.3n 0 180.4n 1 230.3n 1 230.4n 0 308.5n 0 308.6n 1 358.5n 1 358.6n 0 600n 0)
Ble loop_en 0 V = v(lein)*{vdd}
Bq q 0 V = v(qin)*{vdd}
Bk kick 0 V = v(kin)*{vdd}
Xdut q loop_en kick p1d p1db p2 p2b p2d p2db vrefp vrefn vcm dacp dacn vdd vss kn_dac
Cdp dacp 0 130f
Cdn dacn 0 130f
.control
save v(vdd) v(p1d) v(p2d) v(dacp) v(dacn) v(clk)
tran 20p 510n 0 0.05n
let vh = v(vdd)[0]/2
let dd = v(dacp) - v(dacn)
let errors = 0
let settle = 0
* cycle k: p1d falls after clk falls at 30 ns + 50 ns k; plates are read 50 ps before it
* expected (dacp, dacn): 1 idle, 2 (vrefp, vrefn), 3 (vrefn, vrefp), 4 kick (vrefp, vrefn),
* 5 idle, 6 idle, 7 kick, 8 idle, 9 (vrefp, vrefn); p2d of cycle 2 and 9 (vcm, vcm)
let ep = vector(12)
let en = vector(12)
compose ep values 0 0.9 1.15 0.65 1.15 0.9 0.9 1.15 0.9 1.15
compose en values 0 0.9 0.65 1.15 0.65 0.9 0.9 0.65 0.9 0.65
let k = 1
while k < 10
  let tdk = 30n + 50n*k - 1n
  meas tran tfall when v(p1d)=$&vh fall=1 td=$&tdk
  let tread = tfall - 50p
  meas tran vp find v(dacp) at=$&tread
  meas tran vn find v(dacn) at=$&tread
  let e = (abs(vp - ep[k]) gt 1m) + (abs(vn - en[k]) gt 1m)
  let errors = errors + (e gt 0)
  echo "cycle $&k: dacp = $&vp dacn = $&vn"
  let k = k + 1
end
* back to vcm on p2d (cycles 2 and 9): read 50 ps before p2d falls
foreach kk 2 9
  let tdk = 55n + 50n*$kk - 1n
  meas tran tf2 when v(p2d)=$&vh fall=1 td=$&tdk
  let tread = tf2 - 50p
  meas tran vp find v(dacp) at=$&tread
  meas tran vn find v(dacn) at=$&tread
  let e = (abs(vp - 0.9) gt 1m) + (abs(vn - 0.9) gt 1m)
  let errors = errors + (e gt 0)
end
let dac_errors = errors
* settling: p1d's rise to dacp - dacn within 0.1 % of its final value, cycles 2 (+), 3 (-), 4 (+)
foreach kk 2 3 4
  let tdk = 50n*$kk
  meas tran tr1 when v(p1d)=$&vh rise=1 td=$&tdk
  let tdf = 30n + 50n*$kk - 1n
  meas tran tf1 when v(p1d)=$&vh fall=1 td=$&tdf
  let tread = tf1 - 50p
  meas tran dfin find dd at=$&tread
  let band = 0.999*dfin
  if dfin > 0
    meas tran ts when dd=$&band rise=1 td=$&tr1
  else
    meas tran ts when dd=$&band fall=1 td=$&tr1
  end
  let s = ts - tr1
  if s > settle
    let settle = s
  end
end
let dac_settle_ns = settle*1e9
print dac_errors dac_settle_ns
.endc
.end
