// ===========================================================================
// encoder.sv: thermometer decode, stage alignment and correction
// ===========================================================================
`timescale 1ns / 1ps

module encoder #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic [14:1] T1,
    input  logic [14:1] T2,
    input  logic [15:1] T3,
    output logic [9:0]  D,
    output logic        VALID
);

    // ones count
    // A count of set bits ignores where a bubble sits, so one flipped
    // comparator costs at most one code step.
    function automatic logic [3:0] ones(input logic [15:1] t);
        logic [3:0] n;
        n = '0;
        for (int i = 1; i <= 15; i++) n = n + 4'(t[i]);
        return n;
    endfunction

    // stage alignment
    // SUBADC1 and the flash decide after CLK rises and SUBADC2 after it
    // falls, so each bus is taken half a period after its own decision.
    logic [3:0] code1_q;
    logic [3:0] code2_q;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) code2_q <= '0;
        else        code2_q <= ones({1'b0, T2});
    end

    // overlap and add
    logic [9:0] sum;
    assign sum = {code1_q, 6'b0} + {3'b0, code2_q, 3'b0} + {6'b0, ones(T3)};

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            code1_q <= '0;
            D       <= '0;
        end else begin
            code1_q <= ones({1'b0, T1});
            D       <= sum;
        end
    end

    // power-down synchroniser
    logic [1:0] pd_sync;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], PD};
    end

    // wake-up count
    // VALID stays low in power-down and for WAKE_CYCLES output codes after
    // release, which covers bias start, the phase restart and the flush.
    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);
    logic [COUNT_BITS-1:0] wake_count;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            wake_count <= '0;
            VALID      <= 1'b0;
        end else if (pd_sync[1]) begin
            wake_count <= '0;
            VALID      <= 1'b0;
        end else if (wake_count != COUNT_BITS'(WAKE_CYCLES)) begin
            wake_count <= wake_count + 1'b1;
            VALID      <= 1'b0;
        end else begin
            VALID      <= 1'b1;
        end
    end

endmodule
