// ===========================================================================
// encoder_replay.sv: encoder driven by a converter run's logic lines
// ===========================================================================
`timescale 1ns / 1ps

// The converter bench writes events.txt from its waveforms: one row a
// crossing of the 0.55 V threshold, as "time_ns line level", with lines
// numbered CLK, RST_N, PD, T1[14:1], T2[14:1], T3[15:1] from 0.
module encoder_replay;

    localparam int LINES = 46;

    // Unknown until the first row, as a bridge's output is, so the levels
    // at time 0 make the edges that an asynchronous reset needs.
    logic [LINES-1:0] lines = 'x;
    logic [9:0]       d;
    logic             valid;

    wire        clk   = lines[0];
    wire        rst_n = lines[1];
    wire        pd    = lines[2];
    wire [14:1] t1    = lines[16:3];
    wire [14:1] t2    = lines[30:17];
    wire [15:1] t3    = lines[45:31];

    encoder dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .PD    (pd),
        .T1    (t1),
        .T2    (t2),
        .T3    (t3),
        .D     (d),
        .VALID (valid)
    );

    // event replay
    string  path;
    integer events, fields, line, level;
    real    at_ns;

    initial begin
        if (!$value$plusargs("events=%s", path)) path = "events.txt";
        events = $fopen(path, "r");
        if (events == 0) $fatal(1, "no event file %s", path);
        while (!$feof(events)) begin
            fields = $fscanf(events, "%f %d %d\n", at_ns, line, level);
            if (fields != 3) $fatal(1, "unreadable row in %s", path);
            if (line < 0 || line >= LINES) $fatal(1, "no line %0d", line);
            // delays round to the 1 ps precision, so order is judged to it
            if (at_ns < $realtime - 0.001) $fatal(1, "event at %f ns out of order", at_ns);
            if (at_ns > $realtime) #(at_ns - $realtime);
            lines[line] = level[0];
        end
        #10;
        $finish;
    end

    // code record
    // One row an output code, written 1 ns after the edge that updates it.
    integer record;

    initial record = $fopen("codes.txt", "w");

    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            $fdisplay(record, "%0.3f %0d %0d", $realtime, d, valid);
            $fflush(record);
        end
    end

    // decision record
    // The thermometer buses as the encoder takes them, one row a CLK rising
    // edge, before SUBADC1 and the flash fire on it.
    integer decisions;

    initial decisions = $fopen("decisions.txt", "w");

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            $fdisplay(decisions, "%0.3f %h %h %h", $realtime, t1, t2, t3);
            $fflush(decisions);
        end
    end

endmodule
