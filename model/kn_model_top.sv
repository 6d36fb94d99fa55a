`timescale 1ns/1ps
// kn_model_top: kn_ctrl around kn_model, stimulus from plusargs, one line a cycle to a file.

module kn_model_top;

    localparam longint N_FFT = 65536;
    localparam int  N_CHG = 8;
    localparam real TWO_PI = 6.283185307179586;

    logic clk = 1'b1, rst_n = 1'b0, ringdown = 1'b0;
    logic comp, rst_int, loop_en, kick, dout;
    real  u = 0.0, v1, v2;

    kn_ctrl ctrl (.clk, .rst_n, .ringdown, .comp, .rst_int, .loop_en, .kick, .dout);
    kn_model dut (.clk, .rst_int, .loop_en, .kick, .u, .comp, .v1, .v2);

    // run length and output
    int    cycles = 1024, states = 0, rst_len = 2, fd;
    string out = "kn_model_out.txt";
    // tones: amplitude (full scale), bin of N_FFT, phase (rad)
    real   a1 = 0.0, a2 = 0.0, ph1 = 0.0, ph2 = 0.0;
    int    k1 = 16547, k2 = 16547;
    // overload: tone 1 at ovl_amp from ovl_start for ovl_cycles
    real   ovl_amp = 0.0;
    int    ovl_start = 0, ovl_cycles = 0;
    // mode at cycle 0, and mode changes through reset
    int    mode = 0;
    int    chg_at [N_CHG];
    int    chg_mode [N_CHG];

    // input of cycle n, V differential
    function automatic real u_of(input int n);
        real amp1, ph_1, ph_2;
        amp1 = (n >= ovl_start && n < ovl_start + ovl_cycles) ? ovl_amp : a1;
        ph_1 = TWO_PI * real'((longint'(k1) * longint'(n)) % N_FFT) / N_FFT + ph1;
        ph_2 = TWO_PI * real'((longint'(k2) * longint'(n)) % N_FFT) / N_FFT + ph2;
        return 0.5 * (amp1 * $cos(ph_1) + a2 * $cos(ph_2));
    endfunction

    initial begin
        int at, md;
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("out=%s", out));
        void'($value$plusargs("states=%d", states));
        void'($value$plusargs("rst_len=%d", rst_len));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("k1=%d", k1));
        void'($value$plusargs("ph1=%f", ph1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("k2=%d", k2));
        void'($value$plusargs("ph2=%f", ph2));
        void'($value$plusargs("ovl_amp=%f", ovl_amp));
        void'($value$plusargs("ovl_start=%d", ovl_start));
        void'($value$plusargs("ovl_cycles=%d", ovl_cycles));
        void'($value$plusargs("mode=%d", mode));
        for (int i = 0; i < N_CHG; i++) begin
            at = -1;
            md = 0;
            void'($value$plusargs($sformatf("chg%0d=%%d", i + 1), at));
            void'($value$plusargs($sformatf("mode%0d=%%d", i + 1), md));
            chg_at[i] = at;
            chg_mode[i] = md;
        end
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "kn_model_top: cannot write %s", out);

        ringdown = (mode != 0);
        u = u_of(0);
        // one falling edge in reset before cycle 0
        #15 clk = 1'b0;
        #25;
        for (int n = 0; n < cycles; n++) begin
            // R(n): p1 of cycle n starts
            clk = 1'b1;
            #10;
            // reset and mode, while clk is high
            if (n == rst_len) rst_n = 1'b1;
            for (int i = 0; i < N_CHG; i++) begin
                if (n == chg_at[i]) begin
                    rst_n = 1'b0;
                    ringdown = (chg_mode[i] != 0);
                end
                if (chg_at[i] >= 0 && n == chg_at[i] + rst_len) rst_n = 1'b1;
            end
            // cycle n: bit, controls, states at the start of p1
            if (states != 0)
                $fwrite(fd, "%0d %0d %.12e %.12e\n", dout,
                        {rst_int, loop_en, kick}, v1, v2);
            else
                $fwrite(fd, "%0d\n", dout);
            #15 clk = 1'b0;
            // F(n): p1 ends; input of the next cycle
            #10 u = u_of(n + 1);
            #15;
        end
        $fclose(fd);
        $finish;
    end

endmodule
