// Self-checking bench of felt_ctrl around a behavioural comparator.
`timescale 1ns / 1ns

module felt_ctrl_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [5:0]  nramp = '0;
    logic        cmp = 1'b0;
    logic        rst, sel, done, busy, err_open, err_short;
    logic [1:0]  dly;
    logic [23:0] count;

    int failures = 0;
    int checks = 0;

    felt_ctrl dut (.*);

    always #10 clk = ~clk;

    // COMPARATOR
    // The output rises start_ns after a release, falls once sel selects VSTOP, rises
    // again window_ns after the first rise, and falls recover_ns after a reset begins.
    real start_ns = 1000.0;
    real window_ns = 2000.0;
    real recover_ns = 100.0;
    bit  never_cross = 1'b0;
    bit  stuck_high = 1'b0;
    bit  past_stop = 1'b0;
    real releases[$];
    int  taps[$];

    always @(negedge rst) begin
        releases.push_back($realtime);
        taps.push_back(dly);
        if (!never_cross) begin
            #(start_ns) cmp = 1'b1;
            if (!past_stop) begin
                @(posedge sel) #15 cmp = 1'b0;
                #(releases[$] + start_ns + window_ns - $realtime) cmp = 1'b1;
            end
        end
    end

    always @(posedge rst) begin
        if (cmp && !stuck_high) #(recover_ns) cmp = 1'b0;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    task automatic reading(input int ramps);
        nramp = 6'(ramps - 1);
        releases.delete();
        taps.delete();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        @(negedge clk);
    endtask

    int  expected;
    real offset;

    initial begin
        // RESET
        // The asynchronous reset acts at the first edge that Icarus sees on it or the clock.
        #15;
        check(!$isunknown({rst, sel, dly, count, done, busy, err_open, err_short}), "outputs known in reset");
        check(rst && !sel && !busy && !done, "reset values");
        #80 rst_n = 1'b1;
        #100;

        // EIGHT RAMPS: every phase once, in order
        reading(8);
        expected = 8 * int'(window_ns / 20.0);
        check(!err_open && !err_short, "eight ramps: no error");
        check(count >= expected - 8 && count <= expected + 8, $sformatf("eight ramps: count %0d, expected %0d", count, expected));
        check(releases.size() == 8, $sformatf("eight ramps: %0d releases", releases.size()));
        foreach (releases[k]) begin
            offset = releases[k] - 20.0 * $floor(releases[k] / 20.0);
            check(taps[k] == k % 4, $sformatf("ramp %0d: tap %0d", k, taps[k]));
            check((k < 4) ? (offset > 9.0 && offset < 11.0) : (offset < 1.0 || offset > 19.0),
                  $sformatf("ramp %0d: released %.1f ns into the clock period", k, offset));
        end

        // COMPARATOR STILL HIGH WHEN THE RESET ENDS
        // 500 ns of recovery outlasts the 16-clock reset: no ramp may start early.
        recover_ns = 500.0;
        reading(4);
        expected = 4 * int'(window_ns / 20.0);
        check(!err_open && !err_short, "slow recovery: no error");
        check(count >= expected - 4 && count <= expected + 4, $sformatf("slow recovery: count %0d, expected %0d", count, expected));
        foreach (releases[k]) begin
            if (k > 0) check(releases[k] - releases[k - 1] > start_ns + window_ns + recover_ns,
                             $sformatf("slow recovery: ramp %0d released while the comparator was high", k));
        end
        recover_ns = 100.0;

        // START WHILE BUSY IS IGNORED
        nramp = 6'd1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        #3000 @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        expected = 2 * int'(window_ns / 20.0);
        check(count >= expected - 2 && count <= expected + 2, $sformatf("start while busy: count %0d, expected %0d", count, expected));

        // SHORTED SENSOR: a window under 32 clocks
        window_ns = 400.0;
        reading(2);
        check(err_short && !err_open && !busy, "short window sets err_short");
        window_ns = 2000.0;

        // SHORTED SENSOR: OUT already past VSTOP when sel switches, so the comparator never falls
        past_stop = 1'b1;
        reading(1);
        check(err_short && !err_open && !busy, "comparator high through the window sets err_short");
        past_stop = 1'b0;
        cmp = 1'b0;

        // OPEN SENSOR: no start crossing
        never_cross = 1'b1;
        reading(1);
        check(err_open && !err_short, "no crossing sets err_open");
        never_cross = 1'b0;

        // INTEGRATOR THAT CANNOT BE RESET
        stuck_high = 1'b1;
        cmp = 1'b1;
        reading(1);
        check(err_short && !err_open, "comparator high through the reset sets err_short");
        stuck_high = 1'b0;
        cmp = 1'b0;

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
