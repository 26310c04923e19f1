// ----------------------------------------------------------------------------
// digital_tb.sv  codes, bubbles, PD phases, trim search and tracking
// ----------------------------------------------------------------------------

module digital_tb;

    // ------------------------------------------------------------------------
    // Clock and device
    // ------------------------------------------------------------------------

    real    period = 10.0;
    logic   clk = 1'b0;
    logic   pd = 1'b1;
    logic   cal = 1'b0;
    logic [20:0] gate = '0;
    logic [9:0]  tail = '0;
    logic   replica = 1'b0;
    wire  [4:0] d;
    wire  [5:0] trim;

    int     errors = 0;
    int     target = 0;
    bit     model_on = 1'b0;

    digital dut (.clk(clk), .pd(pd), .cal(cal), .gate(gate), .tail(tail), .replica(replica), .d(d), .trim(trim));

    initial begin
        void'($value$plusargs("period_ns=%f", period));
        forever #(period / 2) clk = ~clk;
    end

    // Replica model: B lies above the replica threshold when the code
    // passes the target, and it settles 1 ns after the code moves. With
    // highs set, it is high in that many cycles of every 64 instead.
    int     highs = -1;
    int     phase = 0;

    always @(trim or target or model_on or highs)
        if (model_on && highs < 0) replica <= #1 (int'(trim) > target);

    always @(posedge clk) begin
        phase <= (phase + 1) % 64;
        if (highs >= 0) replica <= #1 (phase < highs);
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------

    initial begin
        #(200_000 * 1.0ns);
        $display("BENCH FAIL watchdog");
        $finish;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic logic [30:0] thermometer(int code);
        logic [30:0] bits = '0;
        for (int k = 0; k < code; k++) bits[k] = 1'b1;
        return bits;
    endfunction

    function automatic void fail(string what);
        errors++;
        $display("BENCH FAIL %s at %0t", what, $time);
    endfunction

    // Inputs change 1 ns after a rising edge, inside the port budget.
    task automatic apply(logic [30:0] bits);
        @(posedge clk);
        #1;
        {tail, gate} = bits;
    endtask

    // One pattern and its code two edges later: captured at the next edge,
    // the double-tail half at the falling edge after it, and registered at
    // the edge after that.
    task automatic check(logic [30:0] bits, int code, string what);
        apply(bits);
        @(posedge clk);
        @(posedge clk);
        #1;
        if (d !== 5'(code)) fail($sformatf("%s: D = %0d, expected %0d", what, d, code));
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------

    task automatic every_code;
        for (int code = 0; code <= 31; code++)
            check(thermometer(code), code, $sformatf("code %0d", code));
        for (int code = 31; code >= 0; code--)
            check(thermometer(code), code, $sformatf("code %0d falling", code));
    endtask

    // A flip of either bit at the transition, code - 1 or code, makes another
    // thermometer, not a bubble. A flip one further out, at code - 2 or
    // code + 1, is also a bubble of the code two away, so the reading
    // between the two is the right one there.
    task automatic every_bubble;
        logic [30:0] bits;
        int expected;
        for (int code = 0; code <= 31; code++)
            for (int place = 0; place < 31; place++) begin
                if (place == code - 1 || place == code) continue;
                expected = place == code + 1 ? code + 1 : place == code - 2 ? code - 1 : code;
                bits = thermometer(code);
                bits[place] = ~bits[place];
                check(bits, expected, $sformatf("code %0d with bubble at T%0d", code, place + 1));
            end
    endtask

    // PD asserted and released at a given phase after a rising edge.
    task automatic power_down(real rise_at, real fall_at, int held);
        logic [5:0] kept;
        apply(thermometer(17));
        cycles(3);
        if (d !== 5'd17) fail("code before PD");
        kept = trim;
        @(posedge clk);
        #(rise_at);
        pd = 1'b1;
        #0.5;
        if (d !== 5'd0) fail($sformatf("D not cleared 0.5 ns into PD at phase %.1f", rise_at));
        {tail, gate} = thermometer(23);
        repeat (held) begin
            @(posedge clk);
            #1;
            if (d !== 5'd0) fail("D not held clear in PD");
        end
        @(posedge clk);
        #(fall_at);
        pd = 1'b0;
        @(posedge clk);
        #1;
        if (d !== 5'd0) fail($sformatf("first edge after PD at phase %.1f gave %0d", fall_at, d));
        @(posedge clk);
        #1;
        if (d !== 5'd23) fail($sformatf("second edge after PD at phase %.1f gave %0d, expected 23", fall_at, d));
        if (trim !== kept) fail("trim code lost in PD");
    endtask

    task automatic pd_phases;
        real phases [4] = '{0.5, 2.5, 6.0, 8.0};
        foreach (phases[rise])
            foreach (phases[fall])
                power_down(phases[rise] * period / 10.0, phases[fall] * period / 10.0, 2 + rise);
    endtask

    task automatic search(int to, int expected);
        target = to;
        @(posedge clk);
        #1;
        cal = 1'b1;
        cycles(1);
        cal = 1'b0;
        // Two stages, the start and six trials
        cycles(9);
        if (trim !== 6'(expected)) fail($sformatf("search for %0d ended at %0d", to, trim));
    endtask

    // CAL held high starts one search, which ends while CAL is still high.
    task automatic long_cal;
        target = 45;
        @(posedge clk);
        #1;
        cal = 1'b1;
        cycles(10);
        if (trim !== 6'd45) fail($sformatf("search under a long CAL gave %0d", trim));
        cycles(10);
        if (trim !== 6'd45) fail("a long CAL started the search again");
        cal = 1'b0;
        cycles(3);
    endtask

    task automatic searches;
        model_on = 1'b1;
        search(37, 37);
        search(0, 0);
        search(63, 63);
        search(-1, 0);
        search(21, 21);
        search(42, 42);
    endtask

    // Tracking steps once a window of 64 cycles at most, and the code stays
    // within one step of the target once it has reached it.
    task automatic tracking;
        int last_change, changes, now;
        logic [5:0] seen;
        search(30, 30);
        seen = trim;
        last_change = -64;
        now = 0;
        changes = 0;
        for (int step = 0; step < 8; step++) begin
            target = 30 + step / 2;
            repeat (160) begin
                @(posedge clk);
                #1;
                now++;
                if (trim !== seen) begin
                    if (now - last_change < 64) fail("two trim steps inside one window");
                    if (changes > 0 && (now - last_change) % 64 != 0)
                        fail($sformatf("trim stepped %0d cycles after the last step", now - last_change));
                    if (trim - seen != 1 && seen - trim != 1) fail("trim stepped by more than one");
                    last_change = now;
                    seen = trim;
                    changes++;
                end
            end
            if (int'(trim) < target || int'(trim) > target + 1) fail($sformatf("trim %0d left target %0d", trim, target));
        end
        if (changes < 4) fail($sformatf("only %0d trim steps while tracking", changes));

        // At the ends of the range the code holds.
        search(63, 63);
        target = 70;
        cycles(140);
        if (trim !== 6'd63) fail("trim left the top of its range");
        search(-1, 0);
        cycles(140);
        if (trim !== 6'd0) fail("trim left the bottom of its range");
    endtask

    // The first window starts as the search ends, empty.
    task automatic first_window;
        int edges;
        search(30, 30);
        edges = 0;
        while (trim === 6'd30 && edges < 100) begin
            @(posedge clk);
            #1;
            edges++;
        end
        if (edges != 63 || trim !== 6'd31)
            fail($sformatf("first step after the search came %0d edges later, to %0d", edges, trim));
    endtask

    // A CAL that has passed its synchroniser when PD rises, and falls in PD,
    // starts nothing after PD.
    task automatic cal_into_pd;
        logic [5:0] kept;
        search(25, 25);
        target = 50;
        @(posedge clk);
        #1;
        cal = 1'b1;
        cycles(2);
        pd = 1'b1;
        kept = trim;
        cycles(4);
        cal = 1'b0;
        cycles(4);
        pd = 1'b0;
        cycles(20);
        if (trim !== kept) fail("a CAL cut short by PD started a search");
    endtask

    // The majority of a window decides: 33 highs of 64 step down, 31 step
    // up and 32 hold.
    task automatic majority;
        int counts [7] = '{33, 31, 32, 64, 0, 40, 24};
        int change;
        logic [5:0] held;
        search(30, 30);
        @(posedge clk iff phase == 0);
        cycles(140);
        foreach (counts[index]) begin
            change = counts[index] > 32 ? -1 : counts[index] < 32 ? 1 : 0;
            highs = counts[index];
            cycles(64);
            held = trim;
            cycles(64);
            if (int'(trim) - int'(held) != change)
                fail($sformatf("%0d highs of 64 moved trim by %0d, expected %0d", counts[index],
                               int'(trim) - int'(held), change));
        end
        highs = -1;
    endtask

    // No step during PD or in the first window after it falls.
    task automatic freeze;
        logic [5:0] kept;
        search(40, 40);
        cycles(5);
        target = 10;
        @(posedge clk);
        #2;
        pd = 1'b1;
        kept = trim;
        cycles(200);
        pd = 1'b0;
        repeat (64) begin
            @(posedge clk);
            #1;
            if (trim !== kept) fail("trim moved in the window after PD");
        end
        cycles(70);
        if (trim === kept) fail("trim did not track after the frozen window");
    endtask

    initial begin
        pd = 1'b1;
        cycles(3);
        pd = 1'b0;
        cycles(3);
        every_code;
        every_bubble;
        searches;
        long_cal;
        pd_phases;
        tracking;
        first_window;
        cal_into_pd;
        majority;
        freeze;
        if (errors == 0) $display("BENCH PASS");
        else $display("BENCH FAIL %0d errors", errors);
        $finish;
    end

endmodule
