// ----------------------------------------------------------------------------
// encoder_bench.v  comparator words in, the digital block's D out
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module encoder_bench;

    // ------------------------------------------------------------------------
    // Clock and device
    // ------------------------------------------------------------------------

    localparam LIMIT = 4096;

    reg          clk = 1'b0;
    reg          pd  = 1'b1;
    reg  [20:0]  gate = 21'd0;
    reg  [9:0]   tail = 10'd0;
    wire [4:0]   d;
    wire [5:0]   trim;

    reg  [1023:0] path;
    reg  [30:0]   bits;
    integer       file, index, read;

    digital dut (.clk(clk), .pd(pd), .cal(1'b0), .gate(gate), .tail(tail), .replica(1'b0), .d(d), .trim(trim));

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Words
    // ------------------------------------------------------------------------
    // Each word is applied 1 ns after a rising edge and D is read 1 ns after
    // the second edge that follows, as in the digital block's own bench.

    initial begin
        if (!$value$plusargs("words=%s", path)) begin
            $display("BENCH FAIL no +words file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("BENCH FAIL cannot open the words file");
            $finish;
        end

        repeat (3) @(posedge clk);
        #1 pd = 1'b0;
        repeat (3) @(posedge clk);

        index = 0;
        read  = $fscanf(file, "%h\n", bits);
        while (read == 1 && index < LIMIT) begin
            @(posedge clk);
            #1 {tail, gate} = bits;
            @(posedge clk);
            @(posedge clk);
            #1 $display("WORD %0d %08h %0d", index, bits, d);
            index = index + 1;
            read  = $fscanf(file, "%h\n", bits);
        end
        $fclose(file);
        $display("BENCH END %0d", index);
        $finish;
    end

endmodule
