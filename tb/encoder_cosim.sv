// ===========================================================================
// encoder_cosim.sv: encoder wrapper for ngspice d_cosim
// ===========================================================================
`timescale 1ns / 1ps

// Icarus's d_cosim shim drops the upper words of a port wider than 32 bits,
// so the inputs come as four narrow vectors, first element first.
module encoder_cosim (
    input  wire [2:0]  control,
    input  wire [13:0] t1,
    input  wire [13:0] t2,
    input  wire [14:0] t3,
    output wire [10:0] dout
);

    // control order: CLK RST_N PD
    encoder dut (
        .CLK   (control[2]),
        .RST_N (control[1]),
        .PD    (control[0]),
        .T1    (t1),
        .T2    (t2),
        .T3    (t3),
        .D     (dout[10:1]),
        .VALID (dout[0])
    );

    // code record
    // One row an output code, written 1 ns after the edge that updates it.
    integer record;

    initial record = $fopen("codes.txt", "w");

    always @(negedge control[2]) begin
        #1;
        if (control[1] === 1'b1) begin
            $fdisplay(record, "%0.3f %0d %0d", $realtime, dout[10:1], dout[0]);
            $fflush(record);
        end
    end

    // decision record
    // The thermometer buses as the encoder takes them, one row a CLK rising
    // edge, before SUBADC1 and the flash fire on it.
    integer decisions;

    initial decisions = $fopen("decisions.txt", "w");

    always @(posedge control[2]) begin
        if (control[1] === 1'b1) begin
            $fdisplay(decisions, "%0.3f %h %h %h", $realtime, t1, t2, t3);
            $fflush(decisions);
        end
    end

endmodule
