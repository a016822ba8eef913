// ===========================================================================
// encoder_tb.sv: self-checking encoder testbench with reset test
// ===========================================================================
`timescale 1ns / 1ps

module encoder_tb;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        PD;
    logic [14:1] T1;
    logic [14:1] T2;
    logic [15:1] T3;
    wire  [9:0]  D;
    wire         VALID;

    encoder dut (.*);

    integer vectors;
    integer fields;
    integer line_count = 0;
    integer errors = 0;
    integer unknown = 0;
    integer checks = 0;
    logic        rst_n_v;
    logic        pd_v;
    logic [14:1] t1_v;
    logic [14:1] t2_v;
    logic [15:1] t3_v;
    logic [9:0]  d_expected;
    logic        valid_expected;
    logic        have_expected = 1'b0;
    string       path;

    // clock: falls at every multiple of 500 ns, rises 250 ns later
    always #250 CLK = ~CLK;

    task automatic check_known(input string where);
        checks = checks + 1;
        if ((^{D, VALID}) === 1'bx) begin
            unknown = unknown + 1;
            $display("unknown output %s at %0t: D=%b VALID=%b", where, $time, D, VALID);
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
        vectors = $fopen(path, "r");
        if (vectors == 0) $fatal(1, "cannot open %s", path);

        // reset test: every input unknown while RST_N is low
        RST_N = 1'b0;
        PD    = 1'bx;
        T1    = 'x;
        T2    = 'x;
        T3    = 'x;
        #1 check_known("in reset");
        repeat (3) begin
            #500 check_known("in reset");
        end
        #9;

        // vectors: one a clock period, checked after the next falling edge
        while (!$feof(vectors)) begin
            fields = $fscanf(vectors, "%b %b %h %h %h %d %b\n",
                             rst_n_v, pd_v, t1_v, t2_v, t3_v, d_expected, valid_expected);
            if (fields != 7) begin
                if (!$feof(vectors)) $fatal(1, "unreadable vector after line %0d", line_count);
                break;
            end
            line_count = line_count + 1;
            RST_N = rst_n_v;
            PD    = pd_v;
            T2    = t2_v;
            #250 T1 = t1_v;
            T3 = t3_v;
            #241;
            check_known("after falling edge");
            if (D !== d_expected || VALID !== valid_expected) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("mismatch at vector %0d: D=%0d VALID=%b, model D=%0d VALID=%b",
                             line_count, D, VALID, d_expected, valid_expected);
            end
            #9;
        end

        if (line_count == 0) $fatal(1, "no vectors read from %s", path);
        $display("vectors = %0d", line_count);
        $display("errors = %0d", errors);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
