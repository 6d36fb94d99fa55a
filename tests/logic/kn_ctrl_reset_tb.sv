`timescale 1ns/1ps
// kn_ctrl_reset_tb: counts kn_ctrl outputs that are x or z once rst_n has been asserted (docs/logic.md).

module kn_ctrl_reset_tb;

    localparam real T = 50.0;             // ns, 20 MHz
    localparam int  N = 12;               // assertions after the first

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic ringdown = 1'b0;
    logic comp = 1'b0;
    logic rst_int, loop_en, kick, dout;

    kn_ctrl dut (.clk, .rst_n, .ringdown, .comp, .rst_int, .loop_en, .kick, .dout);

    always #(T / 2) clk = ~clk;           // rises at 25 + 50 k ns, falls at 50 k ns

    // Assertion k: n_fall falling edges after the last release, then delay ns
    // (0 to 25: clk low, 25 to 50: clk high); held len ns.
    // comp: 0/1 held, 2 toggling at the falling edge, 3 toggling every 37 ns;
    // ringdown: 0/1 held, 2 toggling every 73 ns.
    int  n_fall[N] = '{40, 40, 16, 40, 40,  1,   2,  8,    5, 17, 60, 40};
    real delay[N]  = '{37.5, 12.5, 10.0, 25.0, 0.0, 1.0, 0.5, 0.0, 30.0, 26.0, 24.0, 37.5};
    real len[N]    = '{30.0, 50.0, 100.0, 75.0, 50.0, 3.0, 20.0, 40.0, 1000.0, 2.0, 26.0, 12.5};
    int  comp_m[N] = '{0, 1, 2, 3, 2, 3, 2, 1, 3, 0, 2, 3};
    int  rd_m[N]   = '{0, 1, 1, 0, 2, 2, 1, 2, 2, 1, 0, 1};

    int  unknown = 0;
    int  checks = 0;
    bit  armed = 1'b0;
    int  comp_mode = 0, rd_mode = 0;

    task automatic count(input string where);
        logic [3:0] o;
        o = {rst_int, loop_en, kick, dout};
        checks++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(o[i])) begin
                unknown++;
                $display("unknown: %s = %b %s, t = %0.3f ns",
                         i == 3 ? "rst_int" : i == 2 ? "loop_en" : i == 1 ? "kick" : "dout",
                         o[i], where, $realtime);
            end
    endtask

    always @(posedge clk) if (armed) begin #0.001; count("after a rising edge"); end
    always @(negedge clk) if (armed) begin #0.001; count("after a falling edge"); end
    always @(negedge rst_n) begin armed = 1'b1; #0.001; count("at the assertion"); end

    // Inputs held or toggling.
    always @(negedge clk) if (comp_mode == 2) #0.5 comp = ~comp;
    always #37 if (comp_mode == 3) comp = ~comp;
    always #73 if (rd_mode == 2) ringdown = ~ringdown;

    int falls = 0;
    always @(negedge clk) falls++;

    initial begin
        // first assertion before any clk edge, outputs unknown until then
        #10 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        for (int k = 0; k < N; k++) begin
            int n;
            n = n_fall[k];
            falls = 0;
            wait (falls == n);
            #(delay[k]);
            rst_n = 1'b0;
            comp_mode = comp_m[k];
            rd_mode = rd_m[k];
            if (comp_mode < 2) comp = comp_mode[0];
            if (rd_mode < 2) ringdown = rd_mode[0];
            #(len[k]) rst_n = 1'b1;
        end
        repeat (40) @(posedge clk);
        $display("edges_and_assertions_checked = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("logic_reset finished");
        $finish;
    end

endmodule
