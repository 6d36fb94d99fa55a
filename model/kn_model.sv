`timescale 1ns/1ps
// kn_model: behavioural model of the kilonotch loop (Forward-Euler, real numbers).

module kn_model (
    input  logic clk,      // 20 MHz, p1 = clk high, p2 = clk low
    input  logic rst_int,  // through a p2-transparent latch
    input  logic loop_en,
    input  logic kick,
    input  real  u,        // V differential, 0 dBFS = 0.5 V amplitude
    output logic comp,     // decided as p1 ends, held
    output real  v1,       // V differential
    output real  v2
);

    localparam real VREF = 0.5;
    localparam real TWO_PI = 6.283185307179586;

    // capacitor ratios
    real ca1 = 0.25, cb1 = 0.25, cr1 = 1.0, cx2 = 2.0, cd2 = 2.0;
    // summing-node parasitics / Ci
    real cp1 = 0.0, cp2 = 0.0;
    // OTA gain table: swing (V diff), gain (dB)
    real gsw0 = 0.0, gsw1 = 0.2, gsw2 = 0.4, gsw3 = 0.6, gsw4 = 0.8;
    real ga0 = 200.0, ga1 = 200.0, ga2 = 200.0, ga3 = 200.0, ga4 = 200.0;
    // settling loss (linear), slewing onsets (V diff step), clip, comparator offset
    real es1 = 0.0, es2 = 0.0, vsl1 = 1.0e3, vsl2 = 1.0e3, vclip = 1.0, vos = 0.0;
    // OTA input offsets: summing nodes' difference at balance (V)
    real os1 = 0.0, os2 = 0.0;
    real sn1 = 0.0, sn2 = 0.0, seed = 1.0;

    // latched at the rising edge
    logic rst_l;
    real  u_l, y_l;

    // noise generator state
    logic [63:0] rng;

    initial begin
        void'($value$plusargs("ca1=%f", ca1));
        void'($value$plusargs("cb1=%f", cb1));
        void'($value$plusargs("cr1=%f", cr1));
        void'($value$plusargs("cx2=%f", cx2));
        void'($value$plusargs("cd2=%f", cd2));
        void'($value$plusargs("cp1=%f", cp1));
        void'($value$plusargs("cp2=%f", cp2));
        void'($value$plusargs("gsw0=%f", gsw0));
        void'($value$plusargs("gsw1=%f", gsw1));
        void'($value$plusargs("gsw2=%f", gsw2));
        void'($value$plusargs("gsw3=%f", gsw3));
        void'($value$plusargs("gsw4=%f", gsw4));
        void'($value$plusargs("ga0=%f", ga0));
        void'($value$plusargs("ga1=%f", ga1));
        void'($value$plusargs("ga2=%f", ga2));
        void'($value$plusargs("ga3=%f", ga3));
        void'($value$plusargs("ga4=%f", ga4));
        void'($value$plusargs("es1=%f", es1));
        void'($value$plusargs("es2=%f", es2));
        void'($value$plusargs("vsl1=%f", vsl1));
        void'($value$plusargs("vsl2=%f", vsl2));
        void'($value$plusargs("os1=%f", os1));
        void'($value$plusargs("os2=%f", os2));
        void'($value$plusargs("vclip=%f", vclip));
        void'($value$plusargs("vos=%f", vos));
        void'($value$plusargs("sn1=%f", sn1));
        void'($value$plusargs("sn2=%f", sn2));
        void'($value$plusargs("seed=%f", seed));
        rng = splitmix64(64'(longint'(seed)));
        if (rng == 64'd0) rng = 64'd1;
        rst_l = 1'b1;
        u_l = 0.0;
        y_l = 0.0;
        comp = 1'b0;
        v1 = 0.0;
        v2 = 0.0;
    end

    // seed scrambler
    function automatic logic [63:0] splitmix64(input logic [63:0] s);
        logic [63:0] z;
        z = s + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // xorshift64 step
    function automatic logic [63:0] xorshift64(input logic [63:0] s);
        logic [63:0] x;
        x = s;
        x = x ^ (x << 13);
        x = x ^ (x >> 7);
        x = x ^ (x << 17);
        return x;
    endfunction

    // uniform in [0, 1), top 52 bits
    function automatic real unit(input logic [51:0] m);
        return $bitstoreal({12'h3FF, m}) - 1.0;
    endfunction

    // straight line through two points
    function automatic real lerp(input real x, input real x0, input real x1,
                                 input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // OTA gain (V/V) at swing |v|, linear in dB, held beyond the ends
    function automatic real gain_at(input real v);
        real av, db;
        av = (v < 0.0) ? -v : v;
        if (av <= gsw0)     db = ga0;
        else if (av < gsw1) db = lerp(av, gsw0, gsw1, ga0, ga1);
        else if (av < gsw2) db = lerp(av, gsw1, gsw2, ga1, ga2);
        else if (av < gsw3) db = lerp(av, gsw2, gsw3, ga2, ga3);
        else if (av < gsw4) db = lerp(av, gsw3, gsw4, ga3, ga4);
        else                db = ga4;
        return 10.0 ** (db / 20.0);
    endfunction

    // residual of a step d: single pole below vsl; above it the OTA slews at
    // vsl / tau for (|d| - vsl) / (vsl / tau), leaving less time to settle
    function automatic real residual(input real es, input real vsl, input real d);
        real ad, r;
        ad = (d < 0.0) ? -d : d;
        if (ad <= vsl) return es;
        r = es * (vsl / ad) * $exp(ad / vsl - 1.0);
        return (r < 1.0) ? r : 1.0;
    endfunction

    function automatic real clip(input real v);
        if (v > vclip) return vclip;
        if (v < -vclip) return -vclip;
        return v;
    endfunction

    // rising edge: p2 latches close, p1 starts
    always @(posedge clk) begin
        rst_l <= rst_int;
        u_l <= u;
        if (kick)
            y_l <= 1.0;
        else if (loop_en)
            y_l <= comp ? 1.0 : -1.0;
        else
            y_l <= 0.0;
    end

    // falling edge: p1 ends, update and decide
    always @(negedge clk) begin : update
        real q1, q2, w1, w2, a1, a2, b1p1, b1p2, b2p1, b2p2;
        real p1, g1, p2, g2, n1, n2, r1, v1n, v2n;
        logic [63:0] s;
        if (rst_l !== 1'b0) begin
            v1n = 0.0;
            v2n = 0.0;
        end else begin
            // charge from the input branches, each top plate taking the OTA's offset
            q1 = ca1 * u_l - cb1 * VREF * y_l + cr1 * v2 + (ca1 + cb1 + cr1) * os1;
            q2 = -cx2 * v1 - cd2 * v2 + (cx2 + cd2) * os2;
            // gain at the output the ideal step lands on
            a1 = gain_at(v1 + q1);
            a2 = gain_at(v2 + q2);
            // feedback factors
            b1p1 = 1.0 / (1.0 + cp1 + ca1 + cb1 + cr1);
            b1p2 = 1.0 / (1.0 + cp1);
            b2p1 = 1.0 / (1.0 + cp2 + cx2 + cd2);
            b2p2 = 1.0 / (1.0 + cp2);
            // leak and integrator gain
            g1 = 1.0 / (1.0 + 1.0 / (a1 * b1p1));
            p1 = (1.0 + 1.0 / (a1 * b1p2)) * g1;
            g2 = 1.0 / (1.0 + 1.0 / (a2 * b2p1));
            p2 = (1.0 + 1.0 / (a2 * b2p2)) * g2;
            // settling loss, slewing included
            g1 = g1 * (1.0 - residual(es1, vsl1, q1));
            g2 = g2 * (1.0 - residual(es2, vsl2, q2));
            // Gaussian pair, Box-Muller
            s = xorshift64(rng);
            w1 = 1.0 - unit(s[63:12]);
            s = xorshift64(s);
            w2 = unit(s[63:12]);
            rng <= s;
            r1 = $sqrt(-2.0 * $ln(w1));
            n1 = r1 * $cos(TWO_PI * w2);
            n2 = r1 * $sin(TWO_PI * w2);
            // Forward-Euler update
            v1n = clip(p1 * v1 + g1 * q1 + sn1 * n1);
            v2n = clip(p2 * v2 + g2 * q2 + sn2 * n2);
        end
        v1 <= v1n;
        v2 <= v2n;
        comp <= (v2n + vos >= 0.0);
    end

endmodule
