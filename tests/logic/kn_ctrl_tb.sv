`timescale 1ns/1ps
// kn_ctrl_tb: self-checking bench of kn_ctrl driving the loop model (docs/logic.md).

module kn_ctrl_tb;

    localparam real T      = 50.0;        // ns, 20 MHz
    localparam real PI     = 3.141592653589793;
    localparam real A_TONE = 0.25;        // -6 dBFS, V diff
    localparam int  N_FFT  = 1024;        // demodulated cycles
    localparam int  K_TONE = 258;         // bin: 5.039 MHz
    localparam real V1_MAX = 0.38;        // states rows, V diff
    localparam real V2_MAX = 0.50;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic ringdown = 1'b0;
    logic comp, rst_int, loop_en, kick, dout;
    real  u = 0.0;
    real  v1, v2;

    kn_ctrl dut (.clk, .rst_n, .ringdown, .comp, .rst_int, .loop_en, .kick, .dout);
    kn_model loop (.clk, .rst_int, .loop_en, .kick, .u, .comp, .v1, .v2);

    always #(T / 2) clk = ~clk;           // rises at 25 + 50 k ns

    int  failures = 0;
    int  fidx = 0;            // falling edges since rst_n rose
    bit  armed = 1'b0;        // rst_n asserted once
    bit  mode = 1'b0;         // mode taken at the release
    bit  tone_on = 1'b0;
    int  n_tone = 0;          // cycles of the tone so far
    real t_fall = -1.0, t_rise = -1.0, t_assert = -1.0;
    real t_rst_fall = -1.0, t_kick_rise = -1.0;
    int  kicks = 0;           // kick pulses this segment
    real v1_peak = 0.0, v2_peak = 0.0;

    task automatic fail(input string msg);
        failures++;
        $display("FAIL t=%0.3f ns: %s", $realtime, msg);
    endtask

    // Reference timing: rst_int to F8, loop_en from F8 (convert), kick F16 only (ring-down).
    function automatic bit exp_rst_int(int k);  return k < 8;                  endfunction
    function automatic bit exp_loop_en(int k);  return k >= 8 && !mode;        endfunction
    function automatic bit exp_kick(int k);     return k == 16 && mode;        endfunction

    // Falling edge: count, then check the control outputs once settled.
    always @(negedge clk) begin : fall_check
        t_fall = $realtime;
        fidx = rst_n ? fidx + 1 : 0;
        #1;
        if (!armed) disable fall_check;
        if (rst_int !== exp_rst_int(fidx))
            fail($sformatf("rst_int = %b at F%0d, expected %b", rst_int, fidx, exp_rst_int(fidx)));
        if (loop_en !== exp_loop_en(fidx))
            fail($sformatf("loop_en = %b at F%0d (%s), expected %b", loop_en, fidx,
                           mode ? "ring-down" : "convert", exp_loop_en(fidx)));
        if (kick !== exp_kick(fidx))
            fail($sformatf("kick = %b at F%0d (%s), expected %b", kick, fidx,
                           mode ? "ring-down" : "convert", exp_kick(fidx)));
    end

    // Rising edge: dout takes comp once the synchroniser has let go (after F2).
    always @(posedge clk) begin : bit_check
        logic c;
        bit   run;
        t_rise = $realtime;
        c = comp;
        run = rst_n && fidx >= 2;
        #1;
        if (!armed) disable bit_check;
        if (run && dout !== c)
            fail($sformatf("dout = %b after the rising edge, comp was %b", dout, c));
        if (!run && dout !== 1'b0)
            fail($sformatf("dout = %b in reset (F%0d), expected 0", dout, fidx));
    end

    // Asynchronous assertion: every output at its reset value at once.
    always @(negedge rst_n) begin
        t_assert = $realtime;
        armed = 1'b1;
        fidx = 0;
        #0.001;
        if (rst_int !== 1'b1 || loop_en !== 1'b0 || kick !== 1'b0 || dout !== 1'b0)
            fail($sformatf("at rst_n's assertion rst_int %b loop_en %b kick %b dout %b, expected 1 0 0 0",
                           rst_int, loop_en, kick, dout));
    end

    // Control outputs change only at a falling edge or at the assertion.
    always @(rst_int, loop_en, kick)
        if (armed && $realtime != t_fall && $realtime != t_assert)
            fail($sformatf("rst_int/loop_en/kick changed off the falling edge (%b %b %b)",
                           rst_int, loop_en, kick));

    always @(dout)
        if (armed && $realtime != t_rise && $realtime != t_assert)
            fail("dout changed off the rising edge");

    always @(negedge rst_int) t_rst_fall = $realtime;

    // Kick: 8 cycles after rst_int falls, one cycle long, never in convert.
    always @(posedge kick) begin
        kicks++;
        t_kick_rise = $realtime;
        if (!mode)
            fail("kick in convert");
        if ($realtime - t_rst_fall != 8 * T)
            fail($sformatf("kick %0.1f ns after rst_int fell, expected %0.1f", $realtime - t_rst_fall, 8 * T));
    end

    always @(negedge kick)
        if (rst_n && $realtime - t_kick_rise != T)
            fail($sformatf("kick high for %0.1f ns, expected %0.1f", $realtime - t_kick_rise, T));

    always @(posedge loop_en)
        if (mode) fail("loop_en in ring-down");

    // Input: a tone on the bin K_TONE, stepped at each falling edge.
    always @(negedge clk)
        if (tone_on) begin
            u = A_TONE * $sin(2.0 * PI * K_TONE * n_tone / N_FFT);
            n_tone++;
        end else
            u = 0.0;

    // Loop states, read at each rising edge.
    always @(posedge clk) begin
        if ((v1 < 0 ? -v1 : v1) > v1_peak) v1_peak = (v1 < 0 ? -v1 : v1);
        if ((v2 < 0 ? -v2 : v2) > v2_peak) v2_peak = (v2 < 0 ? -v2 : v2);
    end

    // Reset pulse: assert now, hold len ns, set the mode while low.
    task automatic reset_pulse(input real len, input bit rd);
        if (!mode && kicks != 0) fail("a convert segment had a kick");
        if (mode && kicks != 1) fail($sformatf("%0d kicks in a ring-down segment, expected 1", kicks));
        rst_n = 1'b0;
        #(len / 2) ringdown = rd;
        #(len / 2) rst_n = 1'b1;
        mode = rd;
        kicks = 0;
        v1_peak = 0.0;
        v2_peak = 0.0;
    endtask

    task automatic wait_cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Convert: tone recovered from dout (|STF| = 1: amplitude 0.5 of full scale), states bounded.
    task automatic check_convert(input int settle, input bit demod);
        real re, im, amp_db, y;
        wait_cycles(settle);
        re = 0.0;
        im = 0.0;
        if (demod) begin
            for (int n = 0; n < N_FFT; n++) begin
                @(negedge clk);
                #2;
                y = dout ? 1.0 : -1.0;
                re += y * $cos(2.0 * PI * K_TONE * n / N_FFT);
                im += y * $sin(2.0 * PI * K_TONE * n / N_FFT);
            end
            amp_db = 20.0 * $log10(2.0 * $sqrt(re * re + im * im) / N_FFT / (A_TONE / 0.5));
            $display("tone_err_db = %0.3f", amp_db);
            if (amp_db > 1.0 || amp_db < -1.0)
                fail($sformatf("tone in dout %0.2f dB from the input's, expected within 1 dB", amp_db));
        end
        $display("v1_max = %0.4f", v1_peak);
        $display("v2_max = %0.4f", v2_peak);
        if (v1_peak > V1_MAX)
            fail($sformatf("|v1| reached %0.3f V in convert, bound %0.2f V", v1_peak, V1_MAX));
        if (v2_peak > V2_MAX)
            fail($sformatf("|v2| reached %0.3f V in convert, bound %0.2f V", v2_peak, V2_MAX));
    endtask

    // Ring-down: quiet until the kick acts (F17), then a ring at fs/4 (v1[n+2] = -v1[n]).
    task automatic check_ringdown();
        real s[0:39];
        real peak, late;
        while (fidx < 17) begin
            @(posedge clk);
            #2;
            if (fidx < 17 && (v1 != 0.0 || v2 != 0.0))
                fail($sformatf("states %0.4f %0.4f before the kick acts (F%0d)", v1, v2, fidx));
        end
        for (int n = 0; n < 40; n++) begin
            @(posedge clk);
            #2;
            s[n] = v1;
        end
        peak = 0.0;
        late = 0.0;
        for (int n = 0; n < 8; n++) if ((s[n] < 0 ? -s[n] : s[n]) > peak) peak = (s[n] < 0 ? -s[n] : s[n]);
        for (int n = 32; n < 40; n++) if ((s[n] < 0 ? -s[n] : s[n]) > late) late = (s[n] < 0 ? -s[n] : s[n]);
        $display("ring_peak_v = %0.4f", peak);
        $display("ring_late_v = %0.4f", late);
        if (peak < 0.05)
            fail($sformatf("no ring after the kick: |v1| peak %0.4f V", peak));
        if (late < 0.5 * peak)
            fail($sformatf("ring decays: %0.4f V after 32 cycles from %0.4f V", late, peak));
        for (int n = 0; n < 38; n++)
            if ((s[n + 2] + s[n] < 0 ? -(s[n + 2] + s[n]) : s[n + 2] + s[n]) > 0.05 * peak) begin
                fail($sformatf("ring not at fs/4: v1 %0.4f then %0.4f two cycles later", s[n], s[n + 2]));
                break;
            end
    endtask

    initial begin
        // convert: 3-cycle pulse asserted in p1, released in p1
        #10;
        @(posedge clk) #12;
        reset_pulse(3 * T, 1'b0);
        tone_on = 1'b1;
        check_convert(40, 1'b1);
        // ringdown toggled outside reset: no effect
        #7 ringdown = 1'b1;
        wait_cycles(20);
        ringdown = 1'b0;
        wait_cycles(5);
        // ring-down: 1-cycle pulse asserted in p2, released in p2
        @(negedge clk) #12;
        tone_on = 1'b0;
        reset_pulse(T, 1'b1);
        check_ringdown();
        wait_cycles(5);
        // convert: 15 ns pulse inside one p1, no clock edge in it
        @(posedge clk) #5;
        reset_pulse(15.0, 1'b0);
        n_tone = 0;
        tone_on = 1'b1;
        check_convert(300, 1'b0);
        // ring-down: 10-cycle pulse, released 1 ns before a falling edge
        @(posedge clk) #3;
        tone_on = 1'b0;
        reset_pulse(10 * T + 21.0, 1'b1);
        check_ringdown();
        wait_cycles(10);
        // ring-down again: asserted while kick is high, released 1 ns after a falling edge
        @(negedge clk) #1;
        reset_pulse(4 * T, 1'b1);
        do begin
            @(negedge clk);
            #2;
        end while (fidx < 16);
        #8;
        if (kick !== 1'b1) fail("no kick at F16 before the cut");
        reset_pulse(2 * T, 1'b0);
        // convert: to the end
        tone_on = 1'b1;
        check_convert(200, 1'b0);
        reset_pulse(2 * T, 1'b0);
        $display("failures = %0d", failures);
        $display("logic_tb finished");
        $finish;
    end

endmodule
