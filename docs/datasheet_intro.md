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
   |  Ca0 Cb0 Ci1 Cr | Cx Ci2 Cd + TG switches |      +------------+
   +---^---+----^----+---^---+----^------------+
       |   v    |        |   v    |
  kn_ota+kn_cmfb (A1) kn_ota+kn_cmfb (A2) -> kn_comparator -> dout
       ^                                       |
       +---- Cb0 bottom plates <--- kn_dac <---+ (loop_en, kick)
   clk -> kn_clkgen -> p1 p1d p2 p2d (+ bars), strobe
   kn_ctrl (RTL): rst_n, ringdown -> rst_int, loop_en, kick; dout
```

Per cycle (p1 = clk high, then p2), v = out_p - out_n, u and y in full-scale units (0 dBFS
= 0.5 V differential amplitude):

    v1[n+1] = v1[n] + a (u[n] - y[n]) + r v2[n]     a = Ca0/Ci1 = 0.25, r = Cr/Ci1 = 1
    v2[n+1] = v2[n] + x v1[n] + D v2[n]             x = -Cx/Ci2 = -2, D = -Cd/Ci2 = -2
    y[n]    = sign(v2[n])

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 20 MHz, 50 % duty; p1 = clk high |
| ibias | in | 20 uA into the pin (bias reference) |
| vinp, vinn | in | differential input about 0.90 V; 0 dBFS = 0.5 V differential amplitude |
| vrefp, vrefn | in | DAC references, 1.15 V and 0.65 V |
| vcm | in | 0.90 V: sampling common mode, DAC idle level |
| vcmi | in | 0.60 V: the OTAs' input common mode (summing nodes at reset) |
| rst_n | in (kn_ctrl) | active low; asserts asynchronously, released through two flops |
| ringdown | in (kn_ctrl) | 0 convert, 1 ring-down; taken during reset |
| dout | out (kn_ctrl) | the bit, registered on the rising clk edge |
| rst_int, loop_en, kick | kn_ctrl to the analog side | launched on the falling clk edge, taken by p2-transparent latches |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| clock | 20 MHz, 50 % duty, edges 0.1 to 0.25 ns at the pin |
| input level | about -30 to 0 dBFS (0 dBFS = 0.5 V differential amplitude); below about -35 dBFS the loop locks and the tone is lost (model; What was not verified) |
| corners judged | tt 1.80 V 27 C; ss_cold 1.71 V -40 C; ss_hot 1.71 V 85 C; ff_hot 1.89 V 85 C (slow: resistors and capacitors high; fast: low) |

## What a user must provide

- Inputs from 1 kOhm or less a side (an IF amplifier's output).
- vrefp 1.15 V, vrefn 0.65 V, vcm 0.90 V and vcmi 0.60 V, each from 100 Ohm or less with
  10 pF to vss at the pin: the benches drive them so (benches/sources.inc).
- clk 20 MHz at 50 % duty from a buffer.
- 20 uA into ibias from a reference current.
- rst_n from the chip's reset; every mode change passes through reset.

## Modes

| mode | set by | what happens |
|---|---|---|
| reset | rst_n low, then 8 cycles | summing nodes at vcmi, each OTA's outputs shorted, DAC at vcm; every Ci holds no differential charge |
| convert | ringdown = 0 | loop_en = 1: the DAC follows the bit |
| ring-down | ringdown = 1 | loop_en = 0; one kick (DAC at +vref for one p1) 8 cycles after reset; the opened resonator rings at its pole: the notch can be measured on chip |
