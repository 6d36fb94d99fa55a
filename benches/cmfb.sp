kilonotch cmfb: the switched-capacitor CMFB loop of one OTA in a clocked transient
.param T=50n
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
Vcmi vcmi 0 0.6
Vcmr vcmr 0 PWL(0 0.85 {16*T-1n} 0.85 {16*T} 0.90)
Vclk clk 0 PULSE(0 {vdd} 0 0.1n 0.1n {T/2-0.1n} {T})
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 ibias kn_clkgen
Xbias ibias vbp vbpc vbnc vbn vbcm vdd 0 kn_bias
XA vcmi vcmi outp outn cmc vbp vbpc vbnc vbn vdd 0 kn_ota
XCM outp outn vcmr vbcm cmc p1 p1b p2 p2b vdd 0 kn_cmfb
Clp outp 0 0.5p
Cln outn 0 0.5p
* other phase loads (estimate)
Cp1 p1 0 0.15p
Cp1b p1b 0 0.30p
Cp1d p1d 0 0.20p
Cp1db p1db 0 0.50p
Cp2 p2 0 0.15p
Cp2b p2b 0 0.30p
Cp2d p2d 0 0.20p
Cp2db p2db 0 0.50p
* a DC path for cmc at t = 0 only (1 GOhm x 0.4 pF = 0.4 ms)
Rcm cmc vbcm 1e9
.control
set num_threads=1
save v(outp) v(outn) v(cmc) v(p1)
tran 0.1n 1800n 0 0.1n
let cm = (v(outp) + v(outn))/2
linearize cm
* samples 22 ns into each cycle, 1.5 ns before p1 falls (about 23.5 ns after clk rises)
let n = 36
let k = 0
let cmk = vector(36)
while k < n
  let cmk[k] = cm[k*500 + 220]
  let k = k + 1
end
let fin = cmk[35]
let k = 35
let last = 0
while k >= 16
  if abs(cmk[k] - fin) > 0.0005
    let last = k
    let k = 0
  end
  let k = k - 1
end
let steps = last + 1 - 16
let k = 15
let lasts = 0
while k >= 0
  if abs(cmk[k] - cmk[15]) > 0.005
    let lasts = k
    let k = 0
  end
  let k = k - 1
end
let startup = lasts + 1
let c0 = cmk[0]
let c15 = cmk[15]
echo "cmfb_settle_cycles = $&steps"
echo "startup_cycles = $&startup"
echo "out_cm_final = $&fin"
echo "out_cm_start = $&c0"
echo "out_cm_before_step = $&c15"
.endc
.end
