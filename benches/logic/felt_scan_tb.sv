// Self-checking bench of felt_scan, with felt_ctrl inside, around the real-number model.
`timescale 1ns / 1ps

module felt_scan_tb;

    localparam real CLOCK_NS   = 20.0;               // 50 MHz
    localparam real OPEN_OHMS  = 1e30;               // no start crossing
    localparam int  OPEN       = 2 ** 16;            // clocks, longest wait or window
    localparam int  RESET      = 16;                 // felt_ctrl's least reset, clocks
    localparam int  BREAK      = 2;                  // clocks from a path opening to the next closing
    localparam real EDGE_NS    = 0.5;                // two events this close are one clock edge

    // A shorted sensor that is parked pulls VPK. The bench makes the channel read then
    // PULL long, far beyond its tolerance, so that a reading taken while it was parked
    // fails if it reaches the results.
    localparam real PULL       = 0.10;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             start = 1'b0;
    logic [3:0]       mask = '0;
    logic             single = 1'b0;
    logic [1:0]       channel = '0;
    logic [5:0]       nramp = '0;
    logic             cmp, rst, sel, scan_done, busy;
    logic [1:0]       dly;
    logic [3:0]       on, park, err_open, err_short, fault_mask;
    logic [3:0][23:0] count;
    real              r_ohm = OPEN_OHMS;

    felt_scan dut (
        .clk, .rst_n, .start, .mask, .single, .channel, .nramp, .cmp,
        .on, .park, .count, .err_open, .err_short, .fault_mask, .scan_done, .busy, .rst, .sel, .dly
    );

    felt_model model (.rst, .sel, .dly, .r_ohm, .cmp);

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
        if (ohms <= 0.0) return "short";
        if (ohms >= 1e6) return $sformatf("%0.4gM", ohms / 1e6);
        return $sformatf("%0.4gk", ohms / 1e3);
    endfunction

    // Icarus 13 misreads $isunknown of a concatenation inside an expression.
    function automatic bit known(input logic [127:0] v);
        return (^v) !== 1'bx;
    endfunction

    function automatic logic [3:0] onehot(input int k);
        return 4'b0001 << k;
    endfunction

    // SENSORS
    // The model sees the sensor of the one channel whose ON path is closed, an open
    // circuit with none or more than one.
    real  sensor[4] = '{100e3, 220e3, 470e3, 1e6};
    event moved;

    function automatic bit shorted(input int k);
        return sensor[k] <= 0.0;
    endfunction

    function automatic bit is_open(input int k);
        return sensor[k] >= 1e29;
    endfunction

    function automatic real seen();
        real r;
        bit  pulled;
        if (!known(on) || $countones(on) != 1) return OPEN_OHMS;
        r = OPEN_OHMS;
        pulled = 1'b0;
        for (int k = 0; k < 4; k++) begin
            if (on[k]) r = sensor[k];
            if (park[k] === 1'b1 && shorted(k)) pulled = 1'b1;
        end
        return (pulled && r > 0.0 && r < 1e29) ? r * (1.0 + PULL) : r;
    endfunction

    always @(on or park or moved) r_ohm = seen();

    task automatic sensors(input real r0, input real r1, input real r2, input real r3);
        sensor = '{r0, r1, r2, r3};
        -> moved;
    endtask

    `include "expected_count.svh"

    // PATH MONITOR
    // Sampled 1 ns after each rising clock edge: ON and PARK move only while felt_ctrl is
    // idle with rst high; a path closes BREAK clocks after the last ON and its own PARK
    // opened, a PARK gate BREAK clocks after its ON opened; never two ON, never ON and PARK
    // of one channel; a masked channel (the scan's mask, or the idle mask, or the fault
    // mask) is never closed.
    logic [3:0] on_was = '0, park_was = '0, scan_mask = '0;
    bit         idle_was = 1'b1;
    real        on_fell[4] = '{-1e9, -1e9, -1e9, -1e9};
    real        park_fell[4] = '{-1e9, -1e9, -1e9, -1e9};
    real        moved_ns = -1e9;
    real        rst_rose_ns = -1e9;

    always @(posedge rst) rst_rose_ns = $realtime;

    always @(posedge clk) if (rst_n === 1'b1 && start === 1'b1 && busy === 1'b0) scan_mask <= mask;

    always @(posedge clk) begin
        real        t, last_on;
        logic [3:0] held;
        #1;
        t = $realtime - 1.0;
        if (rst_n === 1'b1 && (on !== on_was || park !== park_was)) begin
            held = (busy ? scan_mask : mask) | fault_mask;
            check(known({on, park}), $sformatf("at %.0f ns: on %b park %b", t, on, park));
            check(rst === 1'b1 && rst_rose_ns < t - EDGE_NS && idle_was && dut.ctrl.busy === 1'b0,
                  $sformatf("at %.0f ns: on %b park %b moved with rst %b, felt_ctrl busy %b", t, on, park, rst,
                            dut.ctrl.busy));
            check($countones(on) <= 1, $sformatf("at %.0f ns: on %b, two paths closed", t, on));
            check((on & park) == 4'b0, $sformatf("at %.0f ns: on %b park %b, a channel closed both ways", t, on, park));
            for (int k = 0; k < 4; k++) begin
                if (on_was[k] && !on[k]) on_fell[k] = t;
                if (park_was[k] && !park[k]) park_fell[k] = t;
            end
            last_on = on_fell[0];
            for (int k = 1; k < 4; k++) if (on_fell[k] > last_on) last_on = on_fell[k];
            for (int k = 0; k < 4; k++) begin
                if (on[k] && !on_was[k]) begin
                    check(t - last_on >= BREAK * CLOCK_NS - EDGE_NS && t - park_fell[k] >= BREAK * CLOCK_NS - EDGE_NS,
                          $sformatf("at %.0f ns: ON %0d closed %.0f ns after the last ON opened, %.0f ns after its PARK opened",
                                    t, k, t - last_on, t - park_fell[k]));
                    check(!held[k], $sformatf("at %.0f ns: ON %0d closed on a masked channel (%b)", t, k, held));
                end
                if (park[k] && !park_was[k]) begin
                    check(t - on_fell[k] >= BREAK * CLOCK_NS - EDGE_NS,
                          $sformatf("at %.0f ns: PARK %0d closed %.0f ns after its ON opened", t, k, t - on_fell[k]));
                    check(!held[k], $sformatf("at %.0f ns: PARK %0d closed on a masked channel (%b)", t, k, held));
                end
            end
            moved_ns = t;
        end
        on_was   = on;
        park_was = park;
        idle_was = dut.ctrl.busy === 1'b0;
    end

    // READINGS
    // Each start of felt_ctrl comes a settling time after the last move of ON or PARK,
    // and each release a settling time and felt_ctrl's reset after it, with one path
    // closed and every other channel that no mask holds open parked.
    string reads = "";
    int    releases = 0;

    always @(posedge dut.ctrl.busy) begin
        int k;
        k = -1;
        for (int j = 0; j < 4; j++) if (on[j] === 1'b1) k = j;
        reads = {reads, $sformatf("%0d", k)};
        check($realtime - moved_ns >= dut.SETTLE_CLOCKS * CLOCK_NS - EDGE_NS,
              $sformatf("at %.0f ns: felt_ctrl started %.0f ns after ON or PARK moved", $realtime, $realtime - moved_ns));
    end

    always @(negedge rst) begin
        releases++;
        check($realtime - moved_ns >= (dut.SETTLE_CLOCKS + RESET) * CLOCK_NS - EDGE_NS,
              $sformatf("at %.0f ns: release %.0f ns after ON or PARK moved", $realtime, $realtime - moved_ns));
        check($countones(on) == 1 && park === ~(scan_mask | fault_mask | on),
              $sformatf("at %.0f ns: released with on %b park %b, mask %b, fault mask %b", $realtime, on, park,
                        scan_mask, fault_mask));
    end

    // RESULTS MONITOR
    // Sampled at each falling clock edge: the results move only as scan_done rises at
    // the end of a scan, the fault mask only during a scan, and done and busy exclude
    // each other.
    logic [3:0][23:0] count_was = '0;
    logic [3:0]       open_was = '0, short_was = '0, fault_was = '0;
    logic             busy_was = 1'b0, done_was = 1'b0;
    bit               awake_was = 1'b0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && awake_was) begin
            if (count !== count_was || err_open !== open_was || err_short !== short_was)
                check(busy_was && !busy && scan_done,
                      $sformatf("at %.0f ns: results moved with busy %b, scan_done %b", $realtime, busy, scan_done));
            if (fault_mask !== fault_was)
                check(busy_was, $sformatf("at %.0f ns: fault mask moved outside a scan", $realtime));
            if (busy !== busy_was || scan_done !== done_was)
                check(known({busy, scan_done}) && !(busy && scan_done),
                      $sformatf("at %.0f ns: busy %b, scan_done %b", $realtime, busy, scan_done));
        end
        count_was = count;
        open_was  = err_open;
        short_was = err_short;
        fault_was = fault_mask;
        busy_was  = busy;
        done_was  = scan_done;
        awake_was = rst_n === 1'b1;
    end

    // SCANS
    // A scan reads the channels that the masks leave in order, and once more without the
    // channels found shorted; each channel shows its last pass's result, and a channel
    // not read shows no count, no open flag and its fault mask bit.
    real begun_ns, took_ns;

    task automatic scan(input logic [3:0] m, input bit one, input int ch, input int ramps, input string what);
        logic [3:0] chosen, pass1, found, pass2, had;
        string      want;
        real        limit_ns, goal, slack;
        logic [23:0] got;
        had = fault_mask;
        chosen = (one ? onehot(ch) : 4'b1111) & ~m;
        pass1  = chosen & ~had;
        found  = '0;
        for (int k = 0; k < 4; k++) if (pass1[k] && shorted(k)) found[k] = 1'b1;
        pass2 = pass1 & ~found;
        want = "";
        for (int k = 0; k < 4; k++) if (pass1[k]) want = {want, $sformatf("%0d", k)};
        if (found != 0) for (int k = 0; k < 4; k++) if (pass2[k]) want = {want, $sformatf("%0d", k)};

        @(negedge clk);
        mask    = m;
        single  = one;
        channel = 2'(ch);
        nramp   = 6'(ramps - 1);
        reads = "";
        start = 1'b1;
        begun_ns = $realtime + CLOCK_NS / 2.0;
        @(negedge clk) start = 1'b0;
        check(busy === 1'b1 && scan_done === 1'b0, $sformatf("%s: busy %b, scan_done %b once started", what, busy,
                                                            scan_done));
        limit_ns = (8 + want.len() * (ramps * (256 + 2 * OPEN + 64) + 128)) * CLOCK_NS;
        fork
            wait (scan_done);
            #(limit_ns);
        join_any
        disable fork;
        took_ns = $realtime - begun_ns;
        if (!scan_done) begin
            check(1'b0, $sformatf("%s: no scan_done within %.0f us", what, limit_ns / 1e3));
            rst_n = 1'b0;
            #100 rst_n = 1'b1;
        end
        @(negedge clk);
        check(!busy, $sformatf("%s: busy after scan_done", what));

        check(reads == want, $sformatf("%s: read channels '%s', expected '%s'", what, reads, want));
        check(fault_mask === (had | found), $sformatf("%s: fault mask %b, expected %b", what, fault_mask,
                                                        had | found));
        for (int k = 0; k < 4; k++) begin
            if (!pass2[k]) begin
                check(count[k] === 24'd0 && err_open[k] === 1'b0 && err_short[k] === fault_mask[k],
                      $sformatf("%s: channel %0d not read shows count %0d, err_open %b, err_short %b", what, k,
                                count[k], err_open[k], err_short[k]));
            end else if (is_open(k)) begin
                check(err_open[k] === 1'b1 && err_short[k] === 1'b0,
                      $sformatf("%s: channel %0d open: err_open %b, err_short %b", what, k, err_open[k], err_short[k]));
            end else begin
                goal  = expected(sensor[k], ramps);
                slack = tolerance(sensor[k], ramps);
                got   = count[k];
                check(err_open[k] === 1'b0 && err_short[k] === 1'b0 && known(got) && mag(got - goal) <= slack,
                      $sformatf("%s: channel %0d (%s) count %0d, err_open %b, err_short %b, expected %.2f +- %.2f",
                                what, k, ohms_name(sensor[k]), count[k], err_open[k], err_short[k], goal, slack));
            end
        end

        // IDLE
        @(negedge clk);
        check(on === 4'b0 && park === ~(mask | fault_mask),
              $sformatf("%s, idle: on %b park %b, mask %b, fault mask %b", what, on, park, mask, fault_mask));
    endtask

    // RESET VALUES
    task automatic check_reset(input string what);
        check(on === 4'b0 && park === 4'b0 && count === '0 && err_open === 4'b0 && err_short === 4'b0
              && fault_mask === 4'b0 && scan_done === 1'b0 && busy === 1'b0 && rst === 1'b1 && sel === 1'b0
              && dly === 2'd0,
              $sformatf("%s: on %b park %b count %h err_open %b err_short %b fault %b done %b busy %b rst %b sel %b dly %b",
                        what, on, park, count, err_open, err_short, fault_mask, scan_done, busy, rst, sel, dly));
    endtask

    // rst_n falls during a scan of the four channels, once the named channel is closed
    // and a while after its settling began, its window began, or its path opened.
    task automatic reset_during(input int k, input int where, input real after_ns, input string what);
        @(negedge clk);
        mask   = 4'b0;
        single = 1'b0;
        nramp  = 6'd1;
        start  = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (on[k] === 1'b1);
        if (where == 1) wait (sel === 1'b1);
        if (where == 2) wait (on[k] === 1'b0);
        #(after_ns);
        check(busy === 1'b1, $sformatf("%s: busy before the reset", what));
        rst_n = 1'b0;
        #1 check_reset($sformatf("%s, at once", what));
        repeat (5) @(posedge clk);
        #1 check_reset($sformatf("%s, held 5 clocks", what));
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(on === 4'b0 && park === 4'b1111 && busy === 1'b0 && scan_done === 1'b0 && count === '0
              && fault_mask === 4'b0, $sformatf("%s, 2 clocks after: on %b park %b busy %b done %b fault %b", what,
                                                on, park, busy, scan_done, fault_mask));
        repeat (200) @(negedge clk);
        scan(4'b0, 1'b0, 0, 2, $sformatf("%s, next scan", what));
    endtask

    // SCAN TIME
    // Clocks from the start that felt_scan sees to scan_done, four channels.
    task automatic timing(input int ramps, input string what);
        scan(4'b0, 1'b0, 0, ramps, what);
        $display("scan time %s, %0d ramps: %0d clocks, %.2f us", what, ramps, $rtoi(took_ns / CLOCK_NS + 0.5),
                 took_ns / 1e3);
    endtask

    int          pulses;
    logic [23:0] reference[4];

    initial begin
        // WATCHDOG
        #100e6;
        check(1'b0, "the bench stopped after 100 ms");
        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        // RESET
        #15;
        check_reset("in reset");
        #80 rst_n = 1'b1;
        #100;
        check(on === 4'b0 && park === 4'b1111, $sformatf("idle after reset: on %b park %b", on, park));

        // EVERY MASK
        for (int m = 0; m < 16; m++) scan(4'(m), 1'b0, 0, 2, $sformatf("mask %b", 4'(m)));
        scan(4'b0, 1'b0, 0, 8, "8 ramps");
        scan(4'b0101, 1'b0, 0, 13, "mask 0101, 13 ramps");

        // SINGLE READINGS
        for (int k = 0; k < 4; k++) scan(4'b0, 1'b1, k, 2, $sformatf("single %0d", k));
        for (int k = 0; k < 4; k++) scan(~onehot(k), 1'b1, k, 2, $sformatf("single %0d, the others masked", k));
        for (int k = 0; k < 4; k++) scan(onehot(k), 1'b1, k, 2, $sformatf("single %0d, masked", k));
        scan(4'b0, 1'b0, 0, 2, "scan after single readings");

        // IDLE MASK
        // A change of mask while idle parks or opens the channels at the next clock.
        for (int m = 0; m < 16; m++) begin
            @(negedge clk) mask = 4'(m);
            @(negedge clk);
            check(on === 4'b0 && park === ~4'(m), $sformatf("idle mask %b: on %b park %b", 4'(m), on, park));
        end

        // SCAN TIME
        sensors(100e3, 100e3, 100e3, 100e3);
        timing(1, "4 x 100k");
        timing(8, "4 x 100k");
        sensors(1e6, 1e6, 1e6, 1e6);
        timing(1, "4 x 1M");
        sensors(100e3, 220e3, 470e3, 1e6);
        timing(2, "100k 220k 470k 1M");

        // SHORTED SENSOR, PARKED
        // Channel 2 pulls VPK while 0 and 1 are read: the scan is repeated without it.
        sensors(100e3, 220e3, 0.0, 470e3);
        scan(4'b0, 1'b0, 0, 2, "channel 2 shorted");
        scan(4'b0, 1'b0, 0, 2, "channel 2 in the fault mask");
        scan(4'b0, 1'b1, 2, 2, "single 2 in the fault mask");
        scan(4'b0, 1'b1, 1, 2, "single 1 beside the fault mask");
        check(park[2] === 1'b0, "channel 2 parked while in the fault mask");
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(fault_mask === 4'b0 && park === 4'b1111, $sformatf("after rst_n: fault mask %b park %b", fault_mask, park));
        scan(4'b0, 1'b0, 0, 2, "channel 2 shorted again after rst_n");
        sensors(100e3, 220e3, 330e3, 470e3);
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        scan(4'b0, 1'b0, 0, 2, "channel 2 mended");

        sensors(0.0, 220e3, 330e3, 470e3);
        scan(4'b0, 1'b0, 0, 2, "channel 0 shorted");
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        sensors(150e3, 0.0, 330e3, 0.0);
        scan(4'b0, 1'b0, 0, 2, "channels 1 and 3 shorted");
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        scan(4'b0, 1'b1, 3, 2, "single 3 shorted");
        scan(4'b0, 1'b0, 0, 2, "channels 1 and 3 shorted, 3 in the fault mask");
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;

        // SHORTED SENSOR, MASKED
        // Held open, it pulls nothing and is never read.
        sensors(100e3, 220e3, 0.0, 470e3);
        scan(4'b0100, 1'b0, 0, 2, "channel 2 shorted and masked");

        // OPEN SENSOR
        sensors(100e3, OPEN_OHMS, 220e3, 470e3);
        scan(4'b0, 1'b0, 0, 2, "channel 1 open");
        sensors(100e3, 220e3, 470e3, OPEN_OHMS);
        scan(4'b0, 1'b1, 3, 1, "single 3 open");

        // START WHILE BUSY
        // Pulses of start, and every other input moved, through a scan.
        sensors(100e3, 220e3, 470e3, 1e6);
        scan(4'b0, 1'b0, 0, 2, "reference");
        for (int k = 0; k < 4; k++) reference[k] = count[k];
        fork
            scan(4'b0, 1'b0, 0, 2, "start while busy");
            begin
                pulses = 0;
                repeat (3) @(negedge clk);
                while (busy) begin
                    mask    = 4'(pulses);
                    single  = pulses[0];
                    channel = 2'(pulses);
                    nramp   = 6'(63 - pulses);
                    start   = 1'b1;
                    @(negedge clk) start = 1'b0;
                    pulses++;
                    for (int j = 0; j < 37 && busy; j++) @(negedge clk);
                end
                mask    = 4'b0;
                single  = 1'b0;
                channel = 2'd0;
            end
        join
        check(pulses > 20, $sformatf("start while busy: %0d pulses", pulses));
        for (int k = 0; k < 4; k++)
            check(count[k] === reference[k], $sformatf("start while busy: channel %0d count %0d, %0d without the pulses", k,
                                                       count[k], reference[k]));

        // RESET DURING A SCAN
        reset_during(1, 0, 5 * CLOCK_NS + 3.0, "reset while channel 1 settles");
        reset_during(2, 1, 503.0, "reset in a window of channel 2");
        reset_during(0, 2, CLOCK_NS + 3.0, "reset in the break after channel 0");
        reset_during(3, 1, 7.0, "reset in the first window of channel 3");

        $display("releases %0d", releases);
        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
