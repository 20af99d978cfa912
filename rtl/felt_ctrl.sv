// Ramp sequencer and window counter of the felt resistance-to-time converter.
`timescale 1ns / 1ns

module felt_ctrl #(
    parameter int RESET_CLOCKS = 16,         // least integrator reset
    parameter int RESET_LIMIT  = 256,        // reset that never sees cmp low
    parameter int SHORT_CLOCKS = 32,         // shortest valid window
    parameter int OPEN_BITS    = 16          // 2^16 clocks to a crossing or in a window
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,               // ignored while busy
    input  logic [5:0]  nramp,               // ramps a reading, less one
    input  logic        cmp,                 // comparator, asynchronous
    output logic        rst,                 // integrator reset switch closed
    output logic        sel,                 // comparator reference: 0 VSTART, 1 VSTOP
    output logic [1:0]  dly,                 // release delay taps
    output logic [23:0] count,               // clocks summed over the reading's windows
    output logic        done,
    output logic        busy,
    output logic        err_open,
    output logic        err_short
);

    typedef enum logic [2:0] {IDLE, RESET, ARM, COUNT_LOW, COUNT_HIGH} state_t;

    localparam logic [OPEN_BITS-1:0] RESET_LAST = OPEN_BITS'(RESET_CLOCKS - 1);
    localparam logic [OPEN_BITS-1:0] LIMIT_LAST = OPEN_BITS'(RESET_LIMIT - 1);
    localparam logic [OPEN_BITS-1:0] SHORT_LAST = OPEN_BITS'(SHORT_CLOCKS - 1);

    state_t                state;
    logic                  cmp_meta, cmp_sync;
    logic [OPEN_BITS-1:0]  timer;
    logic [5:0]            ramps_left;
    logic [2:0]            phase;
    logic                  rst_rise, rst_fall, use_fall;

    // SYNCHRONISER
    // Both crossings of a window pass these two flops, so their latency cancels.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            ramps_left <= '0;
            phase      <= '0;
            rst_rise   <= 1'b1;
            sel        <= 1'b0;
            count      <= '0;
            done       <= 1'b0;
            busy       <= 1'b0;
            err_open   <= 1'b0;
            err_short  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    rst_rise <= 1'b1;
                    sel      <= 1'b0;
                    if (start) begin
                        state      <= RESET;
                        timer      <= '0;
                        ramps_left <= nramp;
                        phase      <= '0;
                        count      <= '0;
                        done       <= 1'b0;
                        busy       <= 1'b1;
                        err_open   <= 1'b0;
                        err_short  <= 1'b0;
                    end
                end

                // Hold the reset until the comparator has recovered, so that an output
                // still high from the last stop crossing is never taken as a start.
                RESET: begin
                    rst_rise <= 1'b1;
                    sel      <= 1'b0;
                    timer    <= timer + 1'b1;
                    if (timer >= RESET_LAST && !cmp_sync) begin
                        state    <= ARM;
                        timer    <= '0;
                        rst_rise <= 1'b0;
                    end else if (timer == LIMIT_LAST) begin
                        err_short <= 1'b1;
                        finish();
                    end
                end

                ARM: begin
                    timer <= timer + 1'b1;
                    if (cmp_sync) begin
                        state <= COUNT_LOW;
                        timer <= '0;
                        sel   <= 1'b1;
                    end else if (&timer) begin
                        err_open <= 1'b1;
                        finish();
                    end
                end

                // sel has just selected VSTOP: the comparator must fall before it can stop
                // the window. Still high after the shortest valid window, OUT is already past
                // VSTOP, as with a shorted sensor.
                COUNT_LOW: begin
                    timer <= timer + 1'b1;
                    if (!cmp_sync) begin
                        state <= COUNT_HIGH;
                    end else if (timer == SHORT_LAST) begin
                        err_short <= 1'b1;
                        finish();
                    end
                end

                COUNT_HIGH: begin
                    timer <= timer + 1'b1;
                    if (cmp_sync) begin
                        count <= saturate(count + 24'(timer) + 24'd1, count);
                        sel   <= 1'b0;
                        if (timer < SHORT_LAST) begin
                            err_short <= 1'b1;
                            finish();
                        end else if (ramps_left == 0) begin
                            finish();
                        end else begin
                            ramps_left <= ramps_left - 1'b1;
                            phase      <= phase + 1'b1;
                            timer      <= '0;
                            rst_rise   <= 1'b1;
                            state      <= RESET;
                        end
                    end else if (&timer) begin
                        err_open <= 1'b1;
                        finish();
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // RELEASE PHASE
    // Eight start phases: the rising or the falling clock edge, then 0 to 3 taps of
    // the release delay in felt_rst. use_fall is stable before rst_rise falls.
    assign use_fall = phase[2];
    assign dly      = phase[1:0];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_fall <= 1'b1;
        else        rst_fall <= rst_rise;
    end

    assign rst = rst_rise | (use_fall & rst_fall);

    function automatic logic [23:0] saturate(input logic [23:0] sum, input logic [23:0] last);
        return (sum < last) ? 24'hFF_FFFF : sum;
    endfunction

    task automatic finish();
        state <= IDLE;
        done  <= 1'b1;
        busy  <= 1'b0;
    endtask

endmodule
