kilonotch is a second-order switched-capacitor bandpass delta-sigma modulator on SKY130
(1.8 V devices only) for a radio's IF strip. Clocked at fs = 20 MHz, it puts its noise
notch at fs/4 = 5 MHz and turns a 200 kHz channel into a one-bit stream. Its main figure is
the notch's accuracy: within 1 % of fs/4 at every corner, with its core drawn and
extracted, untrimmed. The loop is the Forward-Euler biquad of "Switched-Capacitor Bandpass
Delta-Sigma A/D Modulation at 10.7MHz" (section "Filter structure", Table 3).

## Block diagram

```
            vinp/vinn        vrefp vrefn vcm vcmi        ibias
               |                 |                          |
   +-----------v-----------------v------------+      +------v-----+
   | kn_core: MIM unit array, both integrators|<-----| kn_bias    |
   |  Ca0 Cb0 Ci1 Cr | Cx Ci2 Cd + TG switches |      | kn_startup |
   +---^---+----^----+---^---+----^------------+      +------------+
       |   v    |        |   v    |
  kn_ota+kn_cmfb (A1) kn_ota+kn_cmfb (A2) -> kn_comparator -> dout
       ^                                       |
       +---- Cb0 bottom plates <--- kn_dac <---+ (loop_en, kick)
   clk -> kn_clkgen -> p1 p1d p2 p2d (+ bars), strobe
   kn_ctrl (RTL): rst_n, ringdown -> rst_int, loop_en, kick; dout
```

Per cycle (p1 = clk high, then p2), with v = out_p - out_n and u, y in full-scale units
(0 dBFS = 0.5 V differential amplitude):

    v1[n+1] = v1[n] + a (u[n] - y[n]) + r v2[n]     a = Ca0/Ci1 = 0.25, r = Cr/Ci1 = 1
    v2[n+1] = v2[n] + x v1[n] + D v2[n]             x = -Cx/Ci2 = -2, D = -Cd/Ci2 = -2
    y[n]    = sign(v2[n])

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 20 MHz, 50 % duty; p1 = clk high |
| ibias | in | 20 uA into the pin, from an on-chip reference |
| vinp, vinn | in | differential input about vcm; 0 dBFS = 0.5 V differential amplitude |
| vrefp, vrefn | in | DAC references, 1.15 V and 0.65 V |
| vcm | in | 0.90 V: sampling common mode, DAC idle level, output common mode |
| vcmi | in | 0.60 V: the OTAs' input common mode (summing nodes at reset) |
| rst_n | in (kn_ctrl) | active low; asserts asynchronously, released through two flops |
| ringdown | in (kn_ctrl) | 0 convert, 1 ring-down; taken during reset |
| dout | out (kn_ctrl) | the bit, registered on the rising clk edge |

rst_int, loop_en and kick run from kn_ctrl to the analog side inside the IP.

## Operating conditions and what a user must provide

| condition | value | how it was checked |
|---|---|---|
| supply | 1.71 to 1.89 V | every corner of the sign-off |
| temperature | -40 to 85 C | every corner of the sign-off |
| ibias | 20 uA -+10 % (18 to 22 uA), into the pin | the clock window and A2's settling at both ends, at the corners where each is tightest (rows below) |
| power | 4.43 mW at tt with 20 uA (the specification's row, 4.5 mW, at typical); 4.84 mW at tt with 22 uA, the maximum over the ibias tolerance, since the OTAs' current follows ibias | the modulator bench at tt: R1 for 20 uA; signoff sim with ibias 22u on commit 7528a05, 2026-12-22 19:04 to 19:15 UTC, for 22 uA |
| vrefp, vrefn, vcm, vcmi | 1.15, 0.65, 0.90, 0.60 V, each from 100 Ohm or less with 10 pF to vss at the pin | every transistor bench of the whole circuit uses these sources; the DAC's plates under them (row below). Other levels were not run |
| input | from 1 kOhm or less a side, common mode at vcm (0.90 V) | the whole-circuit benches; another common mode was not run |
| clk | 20 MHz, 50 % duty, edges 0.1 to 0.25 ns at the pin, from a buffer | the whole-circuit benches; another duty was not run |
| input level | -30 to 0 dBFS (see Input range) | the model at every corner |
| rst_n | from the chip's reset; every mode change passes through reset | kn_ctrl's benches |

The input is a switched-capacitor load. Each side samples Ca0 (2 units of 72 fF, 144 fF)
onto the input in p2d and resets it to vcm in p1d, so the IF amplifier sees 144 fF charged
by (vin - vcm) at each 20 MHz clock edge through a transmission gate of up to 0.9 kOhm: an
average load of 1/(fs Ca0), about 350 kOhm a side to vcm, drawn as 50 ns-spaced charge
pulses that must settle within p2d (about 22 ns).

## Modes

| mode | set by | what happens |
|---|---|---|
| reset | rst_n low, then 8 cycles | summing nodes at vcmi, each OTA's outputs shorted, DAC at vcm; every Ci holds no differential charge |
| convert | ringdown = 0 | loop_en = 1: the DAC follows the bit |
| ring-down | ringdown = 1 | loop_en = 0; one kick (DAC at +vref for one p1) 8 cycles after reset; the opened resonator rings at its pole, so the notch can be measured on chip |

## Reset, start-up and dout's timing

F(k) is the k-th falling clk edge after rst_n rises, R(k) the rising edge after it.

```
clk       _/^^\__/^^\__/^^\__/^^\_ ... _/^^\__/^^\__/^^\__/^^\__
rst_n     ___/^^^^^^^^^^^^^^^^^^^^ ... ^^^^^^^^^^^^^^^^^^^^^^^^^^^^
falling edges   F1    F2    F3         F7    F8    F9
rst_int   ^^^^^^^^^^^^^^^^^^^^^^^^ ... ^^^^^^^^^^^^\_______________
loop_en   ________________________ ... ____________/^^^^^^^^^^^^^^^  (convert)
p1 of the loop                                        R8    R9
dout      0 until R2, then on every rising edge the decision of the p1 just ended
```

- rst_n low forces rst_int = 1, loop_en = 0, kick = 0 and dout = 0 at once.
- rst_int falls at F8; the first p1 out of reset begins at R8. In convert, loop_en rises with
  it and the DAC follows the bit from that p1 on. In ring-down, kick is high from F16 to F17
  and its charge is taken in the p1 that begins at R16.
- dout changes on each rising clk edge from R2 on (the comparator's decision made as the
  previous p1 ended); it is valid by the next falling edge, so a receiver can take it on
  either edge. The bits before R8 carry no signal.
- The loop's states start at zero out of reset; the modulator bench drops the first 32
  cycles after reset before it measures the tone.

Power-up: bring vdd up in 1 us or less with ibias following it, run clk, and hold rst_n low
until at least 1 us after vdd is within 1.71 to 1.89 V. kn_bias has no self-biased loop, but
its vbn reference drives about 55 pF of OTA sink gates from a 40 uA branch; kn_startup adds
nine fingers of that branch while reset is held (0.16 mW in reset only, off
otherwise). Both OTAs' sink currents are then within 1 % and their output common modes within
10 mV of their final values 2 us after vdd starts to rise (row powerup_time, tt and ss_cold).
Under mismatch the level that reset leaves on vbn can differ from kn_bias's own by several
per cent (row startup_level_mismatch, pending); the sinks then settle to 1 % with kn_bias's
own time constant after reset ends, during the first conversions' lead-in. The clock generator runs from
ibias.

## Area and deliverables

| item | where |
|---|---|
| netlists, one block a file | circuit/*.spice; kn_modulator.spice is the top |
| the drawn core's GDS | build/gds/kn_core.gds, made by `make gds` or `make layout` from circuit/kn_core.units (113.4 x 178.7 um, 0.020 mm^2); the other blocks are not drawn |
| control logic | rtl/kn_ctrl.sv (sky130hd, through the stock OpenROAD flow by `make flow`) |
| behavioural model | model/kn_model.sv (real-number SystemVerilog, Verilator or Icarus), with parameters from the model bench |
| benches and sign-off | benches/, signoff/ (`make test`) |
