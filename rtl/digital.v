// ----------------------------------------------------------------------------
// digital.v  encoder, capture registers and seam trim count
// ----------------------------------------------------------------------------

module digital (
    input  wire        clk,
    input  wire        pd,
    input  wire        cal,
    input  wire [20:0] gate,
    input  wire [9:0]  tail,
    input  wire        replica,
    output reg  [4:0]  d,
    output reg  [5:0]  trim
);

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // PD is asynchronous and stops the clock at the first cell that CLK
    // reaches, so that a running CLK toggles nothing else in PD. The kit's
    // latch gate holds its enable while CLK is high, so a change of PD then
    // passes no runt pulse; the latch, open while CLK is low, is the only
    // stage that PD crosses before the clock, which keeps the first correct
    // code within three cycles of PD falling.

    wire run = ~pd;
    wire gclk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(run), .GCLK(gclk));

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------
    // PD clears the captures and the code at once. They are released while
    // the gated clock is stopped, and the first gated edge loads them.

    reg [20:0] gate_q;
    reg [9:0]  tail_q;

    always @(posedge gclk or posedge pd)
        if (pd) gate_q <= 21'd0;
        else    gate_q <= gate;

    always @(negedge gclk or posedge pd)
        if (pd) tail_q <= 10'd0;
        else    tail_q <= tail;

    // ------------------------------------------------------------------------
    // Encoder, three-input majority and one-hot transition
    // ------------------------------------------------------------------------
    // Each bit is replaced by the majority of itself and its two
    // neighbours, with a one below T1 and a zero above T31. After one
    // bubble, anywhere, that leaves a clean thermometer, whose single
    // transition is then encoded by OR gates, two levels deep, so that the
    // half cycle from the double-tail capture is enough.

    wire [32:0] level = {1'b0, tail_q, gate_q, 1'b1};
    wire [31:0] clean;
    wire [31:0] edge_at;
    wire [4:0]  code;

    genvar k, b;
    generate
        for (k = 1; k <= 31; k = k + 1) begin : vote
            assign clean[k] = (level[k - 1] & level[k]) | (level[k] & level[k + 1]) | (level[k - 1] & level[k + 1]);
        end

        for (b = 0; b < 5; b = b + 1) begin : encode
            wire [31:0] picked;
            for (k = 0; k < 32; k = k + 1) begin : pick
                if ((k >> b) & 1) begin : on
                    assign picked[k] = edge_at[k];
                end else begin : off
                    assign picked[k] = 1'b0;
                end
            end
            assign code[b] = |picked;
        end
    endgenerate

    assign clean[0] = 1'b1;
    assign edge_at  = clean & ~{1'b0, clean[31:1]};

    always @(posedge gclk or posedge pd)
        if (pd) d <= 5'd0;
        else    d <= code;

    // ------------------------------------------------------------------------
    // CAL synchroniser
    // ------------------------------------------------------------------------
    // CAL is asynchronous and passes two stages; a rise of the second
    // starts the search.

    reg cal_meta, cal_sync, cal_seen;

    always @(posedge gclk or posedge pd)
        if (pd) {cal_meta, cal_sync, cal_seen} <= 3'b000;
        else    {cal_meta, cal_sync, cal_seen} <= {cal, cal_meta, cal_sync};

    wire start = cal_sync & ~cal_seen;

    // ------------------------------------------------------------------------
    // Binary search
    // ------------------------------------------------------------------------
    // The replica is read as a synchronous input during the search: its
    // node B settles within the cycle from a trim step taken at the edge
    // before. probe marks the bit on trial; the search ends when it empties.

    reg  [5:0] probe;
    wire       searching = |probe;

    always @(posedge gclk or posedge pd)
        if (pd)             probe <= 6'd0;
        else if (start)     probe <= 6'b100000;
        else if (searching) probe <= probe >> 1;

    // ------------------------------------------------------------------------
    // Tracking
    // ------------------------------------------------------------------------
    // Every 64 cycles the code steps once, down when most decisions of the
    // window saw B above the replica threshold and up when most saw it
    // below. PD clears the window and sets frozen, which holds the first
    // window after PD falls.

    reg       replica_q;
    reg [5:0] window;
    reg [6:0] above;
    reg       frozen;

    wire [6:0] count      = above + {6'd0, replica_q};
    wire       window_end = &window;
    wire       step_down  = window_end & ~frozen & (count > 7'd32) & (trim != 6'd0);
    wire       step_up    = window_end & ~frozen & (count < 7'd32) & (trim != 6'd63);

    always @(posedge gclk or posedge pd)
        if (pd) replica_q <= 1'b0;
        else    replica_q <= replica;

    always @(posedge gclk or posedge pd)
        if (pd) begin
            window <= 6'd0;
            above  <= 7'd0;
            frozen <= 1'b1;
        end else if (start | searching) begin
            window <= 6'd0;
            above  <= 7'd0;
        end else begin
            window <= window + 6'd1;
            above  <= window_end ? 7'd0 : count;
            if (window_end) frozen <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Trim code
    // ------------------------------------------------------------------------
    // The code has no reset: it is held through PD in the kept supply.

    always @(posedge gclk)
        if (start)
            trim <= 6'b100000;
        else if (searching)
            trim <= (replica ? trim & ~probe : trim) | (probe >> 1);
        else if (step_down)
            trim <= trim - 6'd1;
        else if (step_up)
            trim <= trim + 6'd1;

endmodule
