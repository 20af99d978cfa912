// Controller and real-number model together: readings of a list of sensors, or bench-timed ramps.
`timescale 1ns / 1ps

`ifndef FELT_MODEL_PARAMS
`define FELT_MODEL_PARAMS .CINT(10e-12)
`endif

module felt_model_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [5:0]  nramp = '0;
    logic        cmp;
    logic        ctrl_rst, ctrl_sel, done, busy, err_open, err_short;
    logic [1:0]  ctrl_dly;
    logic [23:0] count;

    // The bench takes the model's inputs over for its own ramps.
    logic        bench = 1'b0;
    logic        bench_rst = 1'b1;
    logic        bench_sel = 1'b0;
    real         r_ohm = 1e6;

    felt_ctrl ctrl (
        .clk, .rst_n, .start, .nramp, .cmp,
        .rst(ctrl_rst), .sel(ctrl_sel), .dly(ctrl_dly),
        .count, .done, .busy, .err_open, .err_short
    );

    felt_model #(`FELT_MODEL_PARAMS) model (
        .rst(bench ? bench_rst : ctrl_rst),
        .sel(bench ? bench_sel : ctrl_sel),
        .dly(bench ? 2'd0 : ctrl_dly),
        .r_ohm,
        .cmp
    );

    always #10 clk = ~clk;

    // BENCH-TIMED RAMP
    // As the whole-circuit deck: release 0.5 us into a reset, VSTOP selected 0.3 R 10 pF
    // later; the ramp lies between the comparator's rising edges.
    real rises[$];

    always @(posedge cmp) if (bench) rises.push_back($realtime);

    task automatic bench_ramp(input real ohms);
        real begin_ns;
        r_ohm = ohms;
        rises.delete();
        bench_rst = 1'b1;
        bench_sel = 1'b0;
        begin_ns = $realtime;
        #500 bench_rst = 1'b0;
        #(0.3 * ohms * 10e-12 * 1e9) bench_sel = 1'b1;
        #(2.0 * ohms * 10e-12 * 1e9 + 5000);
        if (rises.size() != 2)
            $display("ramp %e edges %0d", ohms, rises.size());
        else
            $display("ramp %e %.6e", ohms, (rises[1] - rises[0]) * 1e-9);
        bench_rst = 1'b1;
        bench_sel = 1'b0;
        #2000;
    endtask

    // READING
    task automatic reading(input real ohms, input int ramps);
        r_ohm = ohms;
        nramp = 6'(ramps - 1);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        @(negedge clk);
        $display("reading %e %0d %0d %0d", ohms, count, err_open, err_short);
    endtask

    string list;
    int    handle, ramps;
    real   ohms;

    initial begin
        if (!$value$plusargs("list=%s", list)) begin
            $display("error: no +list=FILE of resistances");
            $finish;
        end
        if (!$value$plusargs("ramps=%d", ramps)) ramps = 32;
        handle = $fopen(list, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", list);
            $finish;
        end
        bench = $test$plusargs("bench");
        #95 rst_n = 1'b1;
        #100;
        while ($fscanf(handle, "%f", ohms) == 1) begin
            if (bench) bench_ramp(ohms);
            else reading(ohms, ramps);
        end
        $fclose(handle);
        $display("end");
        $finish;
    end

endmodule
