kn_comparator bench: decision time, offset (binary search) and kickback
.param tck=50n cin=1p rin=1k
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 26n 0.1n 0.1n 23.8n {tck})
* +-1 mV about the trip point, applied at mid-precharge (t = 10 ns of each cycle)
Vpwl vpwl 0 pwl(0 0 665n 0 665.1n 1m 710n 1m 710.1n -1m 760n -1m 760.1n 1m)
* search node: the integrated steps (1 pF, charged for 5 ns after each search decision)
Cs vos 0 1p
Rs vos 0 1e12
Vwin win 0 pulse(0 1 55n 0.1n 0.1n 4.8n {tck})
Bstep 0 vos I = v(win) * (time < 661n) * (v(qb) - v(q)) / {vdd} * 32m * pow(0.5, floor((time - 50n)/{tck})) * 1p / 5n
* differential input vd = vpwl + vos about the 0.90 V common mode, each side through 1 kOhm onto 1 pF
Bp srcp 0 V = 0.9 + (v(vpwl) + v(vos))/2
Bn srcn 0 V = 0.9 - (v(vpwl) + v(vos))/2
Rp srcp inp {rin}
Rn srcn inn {rin}
Cp inp 0 {cin}
Cn inn 0 {cin}
Xdut inp inn clk q qb vdd vss kn_comparator
* q, qb drive kn_dac's input latch and the output pin
Cq q 0 20f
Cqb qb 0 20f
.control
save v(clk) v(q) v(qb) v(inp) v(inn) v(srcp) v(srcn) v(vos) vdd#branch v(vdd)
tran 10p 800n
let vh = v(vdd)[0]/2
* decision time: strobe rise (26.05 ns of the cycle) to q crossing mid-rail; cycle 14 (q falls), 15 (q rises)
meas tran tq1 when v(q)=$&vh fall=1 td=726n
meas tran tq2 when v(q)=$&vh rise=1 td=776n
let d1 = tq1 - 726.05n
let d2 = tq2 - 776.05n
let comp_delay_ns = 1e9*((d1 gt d2)*d1 + (d1 le d2)*d2)
* kickback: deviation of each input from its source within 3 ns of the strobe rise, cycles 14 and 15
let kp = v(inp) - v(srcp)
let kn = v(inn) - v(srcn)
let kd = kp - kn
meas tran kpmax max kp from=726n to=729n
meas tran kpmin min kp from=726n to=729n
meas tran knmax max kn from=776n to=779n
meas tran knmin min kn from=776n to=779n
meas tran kdmax max kd from=726n to=729n
meas tran kdmin min kd from=726n to=729n
let kpa = (abs(kpmax) gt abs(kpmin))*abs(kpmax) + (abs(kpmax) le abs(kpmin))*abs(kpmin)
let kna = (abs(knmax) gt abs(knmin))*abs(knmax) + (abs(knmax) le abs(knmin))*abs(knmin)
let kick_fc = 1e15*1p*((kpa gt kna)*kpa + (kpa le kna)*kna)
let kick_diff_fc = 1e15*1p*((abs(kdmax) gt abs(kdmin))*abs(kdmax) + (abs(kdmax) le abs(kdmin))*abs(kdmin))
* offset: the search ends on the trip point; input-referred offset is the vd where it trips
meas tran vtrip find v(vos) at=664n
let comp_offset_mv = 1e3*vtrip
* mean supply power over cycles 14..15
meas tran iavg avg vdd#branch from=700n to=800n
let comp_power_uw = -iavg*v(vdd)[0]*1e6
print comp_delay_ns comp_offset_mv kick_fc kick_diff_fc comp_power_uw
.endc
.end
