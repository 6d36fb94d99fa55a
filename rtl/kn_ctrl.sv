`timescale 1ns/1ns
// kn_ctrl: kilonotch's reset, mode and kick sequencer and its bit register (docs/logic.md).

module kn_ctrl (
    input  logic clk,       // 20 MHz, p1 = clk high
    input  logic rst_n,     // asynchronous, active low
    input  logic ringdown,  // 0 convert, 1 ring-down
    input  logic comp,      // comparator q
    output logic rst_int,   // integrators in reset
    output logic loop_en,   // DAC follows the bit
    output logic kick,      // DAC at +vref, one p1
    output logic dout       // comp, rising edge
);

    localparam int unsigned SYNC_STAGES = 2;    // F1, F2
    localparam int unsigned RESET_END   = 8;    // rst_int falls at F8
    localparam int unsigned KICK_START  = 16;   // kick rises at F16
    localparam int unsigned KICK_END    = 17;   // kick falls at F17

    logic [1:0] sync;       // reset synchroniser
    logic       rst_sync;   // rst_n, released at F2
    logic [4:0] cnt;        // falling edge number, saturating
    logic [4:0] cnt_next;
    logic       mode_rd;    // ring-down, sampled in reset

    assign rst_sync = sync[1];
    assign cnt_next = (&cnt) ? cnt : cnt + 5'd1;

    // Reset synchroniser: falling clk edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // Sequencer and control outputs: falling clk edge.
    always_ff @(negedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            cnt     <= 5'(SYNC_STAGES);
            mode_rd <= 1'b0;
            rst_int <= 1'b1;
            loop_en <= 1'b0;
            kick    <= 1'b0;
        end else begin
            cnt <= cnt_next;
            if (cnt_next < 5'(RESET_END))
                mode_rd <= ringdown;
            rst_int <= (cnt_next < 5'(RESET_END));
            loop_en <= (cnt_next >= 5'(RESET_END)) && !mode_rd;
            kick    <= (cnt_next >= 5'(KICK_START)) && (cnt_next < 5'(KICK_END)) && mode_rd;
        end
    end

    // Comparator's decision: rising clk edge.
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync)
            dout <= 1'b0;
        else
            dout <= comp;
    end

endmodule
