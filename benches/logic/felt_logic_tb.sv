// Self-checking bench of felt_ctrl around the real-number model of the analog blocks.
`timescale 1ns / 1ps

module felt_logic_tb;

    localparam real CLOCK_NS   = 20.0;                // 50 MHz
    localparam real TRIM_LIMIT = 1.5;                 // %, trimmed error of reading
    localparam int  SHORT      = 32;                  // clocks, shortest valid window
    localparam int  OPEN       = 2 ** 16;             // clocks, longest wait or window
    localparam real OPEN_OHMS  = 1e30;                // no start crossing
    localparam logic [23:0] FULL = 24'hFF_FFFF;
    localparam logic [23:0] LONG = 24'h90_0000;       // clocks, a window of 189 ms

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [5:0]  nramp = '0;
    logic        cmp, rst, sel, done, busy, err_open, err_short;
    logic [1:0]  dly;
    logic [23:0] count;
    real         r_ohm = 1e6;

    felt_ctrl ctrl (
        .clk, .rst_n, .start, .nramp, .cmp,
        .rst, .sel, .dly, .count, .done, .busy, .err_open, .err_short
    );

    felt_model model (.rst, .sel, .dly, .r_ohm, .cmp);

    // WIDE COUNTER
    // 2^24 clocks of window cannot fit in the stock 2^16-clock limits: a second
    // controller with 24-bit limits, whose window timer the bench moves on.
    logic        wide_start = 1'b0;
    logic        wide_cmp, wide_rst, wide_sel, wide_done, wide_busy, wide_open, wide_short;
    logic [1:0]  wide_dly;
    logic [23:0] wide_count;
    real         wide_ohm = 1e6;

    felt_ctrl #(.OPEN_BITS(24)) wide (
        .clk, .rst_n, .start(wide_start), .nramp(6'd2), .cmp(wide_cmp),
        .rst(wide_rst), .sel(wide_sel), .dly(wide_dly), .count(wide_count),
        .done(wide_done), .busy(wide_busy), .err_open(wide_open), .err_short(wide_short)
    );

    felt_model wide_model (.rst(wide_rst), .sel(wide_sel), .dly(wide_dly), .r_ohm(wide_ohm), .cmp(wide_cmp));

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // CHECKS
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    function automatic string ohms_name(input real ohms);
        if (ohms >= 1e29) return "open";
        if (ohms >= 1e6) return $sformatf("%0.4gM", ohms / 1e6);
        return $sformatf("%0.4gk", ohms / 1e3);
    endfunction

    // RELEASES
    // The time and the delay taps of each fall of rst. The clock rises 10 ns into
    // each period and falls at its start.
    real        release_ns[$];
    logic [1:0] release_dly[$];
    int         releases = 0;

    always @(negedge rst) begin
        release_ns.push_back($realtime);
        release_dly.push_back(dly);
        releases++;
    end

    function automatic bit on_falling(input real t);
        real offset;
        offset = t - CLOCK_NS * $floor(t / CLOCK_NS);
        return offset < 1.0 || offset > CLOCK_NS - 1.0;
    endfunction

    function automatic bit on_rising(input real t);
        real offset;
        offset = t - CLOCK_NS * $floor(t / CLOCK_NS);
        return offset > CLOCK_NS / 2.0 - 1.0 && offset < CLOCK_NS / 2.0 + 1.0;
    endfunction

    // Ramp k releases on the rising edge for phases 0 to 3, on the falling edge for
    // 4 to 7, with dly the phase's two low bits; 8 ramps or more use all 8 phases.
    task automatic check_phases(input string what, input int ramps);
        int uses[8];
        int phase, used;
        logic [1:0] taps;
        check(release_ns.size() == ramps, $sformatf("%s: %0d releases for %0d ramps", what, release_ns.size(), ramps));
        foreach (uses[p]) uses[p] = 0;
        foreach (release_ns[k]) begin
            phase = k % 8;
            check(phase < 4 ? on_rising(release_ns[k]) : on_falling(release_ns[k]),
                  $sformatf("%s: ramp %0d released at %.3f ns, not on the %s clock edge", what, k, release_ns[k],
                            phase < 4 ? "rising" : "falling"));
            taps = release_dly[k];
            check(taps === 2'(phase), $sformatf("%s: ramp %0d released with dly %b, not %0d", what, k, taps, phase % 4));
            if (!$isunknown(taps)) begin
                if (on_falling(release_ns[k])) uses[4 + taps]++;
                else if (on_rising(release_ns[k])) uses[taps]++;
            end
        end
        if (ramps >= 8) begin
            used = 0;
            foreach (uses[p]) if (uses[p] >= ramps / 8) used++;
            check(used == 8, $sformatf("%s: %0d of the 8 release phases used %0d times each", what, used, ramps / 8));
        end
    endtask

    `include "expected_count.svh"

    // READINGS
    // A reading ends within its ramps' limits: 256 clocks of reset, 2^16 to the start
    // crossing, 32 to the fall, 2^16 of window.
    real begun_ns, took_ns;

    task automatic run(input real ohms, input int ramps, input string what);
        real limit_ns;
        r_ohm = ohms;
        nramp = 6'(ramps - 1);
        release_ns.delete();
        release_dly.delete();
        @(negedge clk) start = 1'b1;
        begun_ns = $realtime;
        @(negedge clk) start = 1'b0;
        check(busy && !done && !err_open && !err_short, $sformatf("%s: busy, done and flags clear once started", what));
        limit_ns = ramps * (256 + 2 * OPEN + SHORT + 16) * CLOCK_NS;
        fork
            wait (done);
            #(limit_ns);
        join_any
        disable fork;
        took_ns = $realtime - begun_ns;
        if (!done) begin
            check(1'b0, $sformatf("%s: no done within %.0f us", what, limit_ns / 1e3));
            rst_n = 1'b0;
            #100 rst_n = 1'b1;
        end
        @(negedge clk);
        check(!busy, $sformatf("%s: busy after done", what));
    endtask

    // A valid reading: no flag, the count within its tolerance, the phases in order.
    task automatic reading(input real ohms, input int ramps, input string what);
        real want, slack;
        run(ohms, ramps, what);
        want  = expected(ohms, ramps);
        slack = tolerance(ohms, ramps);
        $display("reading %s %0d ramps: count %0d, expected %.2f +- %.2f", ohms_name(ohms), ramps, count, want, slack);
        check(done && !err_open && !err_short,
              $sformatf("%s: done %b, err_open %b, err_short %b", what, done, err_open, err_short));
        check(!$isunknown(count) && mag(count - want) <= slack,
              $sformatf("%s: count %0d, expected %.2f +- %.2f", what, count, want, slack));
        check_phases(what, ramps);
    endtask

    task automatic fault(input real ohms, input int ramps, input bit open, input string what);
        string flag;
        flag = open ? "err_open" : "err_short";
        run(ohms, ramps, what);
        check(done && err_open === open && err_short === !open,
              $sformatf("%s: done %b, err_open %b, err_short %b, expected %s alone", what, done, err_open,
                        err_short, flag));
    endtask

    // RESET VALUES
    task automatic check_reset(input string what);
        check(rst === 1'b1 && sel === 1'b0 && dly === 2'd0 && count === 24'd0 && done === 1'b0 && busy === 1'b0
              && err_open === 1'b0 && err_short === 1'b0,
              $sformatf("%s: rst %b sel %b dly %b count %h done %b busy %b err_open %b err_short %b", what,
                        rst, sel, dly, count, done, busy, err_open, err_short));
    endtask

    // rst_n falls a while after the release of a ramp of a reading, or after its sel rises.
    task automatic reset_during(input int ramp, input bit in_window, input real after_ns, input string what);
        int first;
        r_ohm = 1e6;
        nramp = 6'd7;
        first = releases;
        release_ns.delete();
        release_dly.delete();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (releases >= first + ramp + 1);
        if (in_window) wait (sel);
        #(after_ns);
        check(busy, $sformatf("%s: busy before the reset", what));
        rst_n = 1'b0;
        #1 check_reset($sformatf("%s, at once", what));
        repeat (5) @(posedge clk);
        #1 check_reset($sformatf("%s, held 5 clocks", what));
        @(negedge clk) rst_n = 1'b1;
        repeat (200) @(negedge clk);
        check_reset($sformatf("%s, 200 clocks after", what));
        reading(1e6, 8, $sformatf("%s, next reading", what));
    endtask

    // TRIM
    // count = a R + b through the 32-ramp readings at 100 kOhm and 10 MOhm.
    real trim_r[$], trim_c[$];
    real trim_a, trim_b, worst_pct;

    function automatic real trimmed_pct(input real c, input real ohms);
        return ((c - trim_b) / trim_a - ohms) / ohms * 100.0;
    endfunction

    real span[8] = '{100e3, 100.9e3, 150e3, 333e3, 1e6, 4.7e6, 10e6, 20e6};
    int  ramp_list[4] = '{1, 2, 32, 64};
    int  reference, pulses;
    real pct, at_ns;
    logic [23:0] after_first, after_second;

    initial begin
        // WATCHDOG
        // The bench takes 33 ms of simulated time.
        #250e6;
        check(1'b0, "the bench stopped after 250 ms");
        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        // RESET
        // The asynchronous reset acts at the first edge that Icarus sees on it or the clock.
        #15;
        check_reset("in reset");
        #80 rst_n = 1'b1;
        #200;

        // SPAN
        foreach (span[k]) begin
            reading(span[k], 32, $sformatf("%s, 32 ramps", ohms_name(span[k])));
            trim_r.push_back(span[k]);
            trim_c.push_back(count);
        end

        // TRIMMED ERROR
        trim_a = (trim_c[6] - trim_c[0]) / (trim_r[6] - trim_r[0]);
        trim_b = trim_c[0] - trim_a * trim_r[0];
        $display("trim a %.6g counts/MOhm, b %.4g counts", trim_a * 1e6, trim_b);
        check(trim_a > 0, $sformatf("trim: slope %.4g counts/MOhm", trim_a * 1e6));
        worst_pct = 0.0;
        foreach (span[k]) begin
            pct = trimmed_pct(trim_c[k], trim_r[k]);
            if (mag(pct) > worst_pct) worst_pct = mag(pct);
            check(mag(pct) <= TRIM_LIMIT, $sformatf("%s: trimmed error %.3f%%", ohms_name(trim_r[k]), pct));
        end

        // RAMPS
        // nramp 0, 1, 31 and 63, at a resistance of 50.65 clocks a ramp.
        foreach (ramp_list[k]) reading(101.3e3, ramp_list[k], $sformatf("nramp %0d", ramp_list[k] - 1));
        reading(1e6, 64, "1M, 64 ramps");
        reading(20e6, 64, "20M, 64 ramps");

        // RELEASE PHASES
        reading(333e3, 8, "8 ramps");
        reading(333e3, 13, "13 ramps");

        // SHORTEST VALID WINDOW
        // 36 clocks read, 28 clocks are a short.
        reading(72e3, 8, "72k, 36 clocks a ramp");
        fault(56e3, 8, 1'b0, "56k, 28 clocks a ramp");

        // SHORTED SENSOR
        fault(0.0, 1, 1'b0, "shorted sensor, 1 ramp");
        fault(0.0, 32, 1'b0, "shorted sensor, 32 ramps");

        // OPEN SENSOR
        // No start crossing, then a window over 2^16 clocks.
        fault(OPEN_OHMS, 1, 1'b1, "open sensor, 1 ramp");
        fault(OPEN_OHMS, 8, 1'b1, "open sensor, 8 ramps");
        fault(200e6, 2, 1'b1, "200M, window over 2^16 clocks");
        reading(1e6, 2, "1M after the faults");

        // INTEGRATOR THAT DOES NOT RESET
        // The model always recovers: the comparator is held high.
        force cmp = 1'b1;
        fault(1e6, 2, 1'b0, "comparator high through the reset");
        check(took_ns < (256 + 8) * CLOCK_NS, $sformatf("comparator high through the reset: took %.0f ns", took_ns));
        release cmp;
        reading(1e6, 2, "1M after the held comparator");

        // START WHILE BUSY
        // Pulses of start, and nramp moved to 63, through a 2-ramp reading.
        reading(1e6, 2, "reference, 1M, 2 ramps");
        reference = count;
        release_ns.delete();
        release_dly.delete();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        nramp = 6'd63;
        at_ns = $realtime;
        pulses = 0;
        while ($realtime - at_ns < 1e6) begin
            repeat (37) @(negedge clk);
            if (!busy) break;
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            pulses++;
        end
        check(pulses > 20, $sformatf("start while busy: %0d pulses", pulses));
        wait (done);
        @(negedge clk);
        check(!err_open && !err_short, "start while busy: a flag");
        check(count >= reference - 1 && count <= reference + 1,
              $sformatf("start while busy: count %0d, %0d without the pulses", count, reference));
        check(release_ns.size() == 2, $sformatf("start while busy: %0d releases for 2 ramps", release_ns.size()));

        // RESET DURING A READING
        // In the window of ramp 5 (dly 1, the falling edge), then after the release
        // of ramp 4, before its start crossing.
        reset_during(5, 1'b1, 3003.0, "reset in a window");
        reset_during(4, 1'b0, 503.0, "reset before a start crossing");
        reset_during(0, 1'b1, 7.0, "reset in the first window");

        // LOW RESISTANCE
        // 10k: a window of 5 clocks, then a reset level (I Ron over VG) above VSTART, so
        // the comparator stays high through the next reset. The model plans the fall at
        // the rise of rst for the sensor of that moment and misses a later change of
        // r_ohm, so this comes last on this model.
        fault(10e3, 4, 1'b0, "10k, 5 clocks a ramp");
        fault(10e3, 4, 1'b0, "10k, comparator high through the reset");
        check(took_ns < (256 + 8) * CLOCK_NS, $sformatf("10k, comparator high through the reset: took %.0f ns", took_ns));

        // SATURATION
        // The wide controller's timer is moved to 2^23 + 2^20 clocks in the first two
        // windows of a 3-ramp reading: the count passes 2^24 in the second and holds.
        @(negedge clk) wide_start = 1'b1;
        @(negedge clk) wide_start = 1'b0;
        for (int ramp = 0; ramp < 2; ramp++) begin
            wait (wide_sel);
            repeat (10) @(negedge clk);
            force wide.timer = LONG;
            @(negedge clk) release wide.timer;
            wait (!wide_sel);
            @(negedge clk);
            if (ramp == 0) after_first = wide_count;
            else after_second = wide_count;
        end
        fork
            wait (wide_done);
            #1e6;
        join_any
        disable fork;
        @(negedge clk);
        $display("saturation: %h after one long window, %h after two, %h after three", after_first, after_second, wide_count);
        check(after_first > LONG && after_first < LONG + 24'd600,
              $sformatf("saturation: count %h after one long window", after_first));
        check(after_second === FULL, $sformatf("saturation: count %h after two long windows, not %h", after_second, FULL));
        check(wide_done && wide_count === FULL, $sformatf("saturation: count %h at the end, not %h", wide_count, FULL));
        check(!wide_open && !wide_short, $sformatf("saturation: err_open %b, err_short %b", wide_open, wide_short));

        $display("summary checks=%0d failures=%0d trim_err_pct=%.4f", checks, failures, worst_pct);
        $finish;
    end

endmodule
