// Channel sequencer of felt4: reads up to four sensors in turn through one felt_ctrl.
`timescale 1ns / 1ns

// A channel's ON path joins its sensor to the summing node, its PARK gate holds it at
// VPK. ON and PARK move only while felt_ctrl is idle with the integrator in reset, the
// old path and the new channel's PARK gate opening BREAK_CLOCKS before the new path and
// the old channel's PARK gate close.
//
// felt_ctrl starts SETTLE_CLOCKS after the new path has closed, so with its own 16-clock
// reset the first release comes at least 0.96 us after the switch. By then the channel's
// cable, up to 20 mV off after floating through the break (5 uA on 10 pF for 40 ns), has
// settled through the closed ON path and reset switch (about 2 kOhm and 10 pF, 20 ns a
// time constant), and the ON drivers' filtered supply (about 0.5 us), which lent the
// gate its charge, has recovered over two time constants, so that little of its slope
// couples through the gate into the integral.
//
// A channel that ends with err_short joins the fault mask, and the scan is read once more
// without it, RECOVER_CLOCKS after its path opened: while it was parked the short held VPK
// down, and VPK, which every open path's middle node follows, must be back at VG first.
//
// count, err_open and err_short hold the last complete scan. A scan in progress gathers
// its results apart and shows them, with scan_done, once every channel is read; a
// channel that the scan did not read shows count 0, no open flag and its fault mask bit
// as err_short. While rst_n is low every ON and PARK is open; the first clock after it
// parks the channels that no mask holds open.
module felt_scan #(
    parameter int SETTLE_CLOCKS  = 32,       // new path closed to felt_ctrl's start, 640 ns; 2 or more
    parameter int BREAK_CLOCKS   = 2,        // old path open to new path closed; 1 or more
    parameter int RECOVER_CLOCKS = 1000      // shorted path open to the repeat, 20 us; 1 or more
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,          // scan start, ignored while busy
    input  logic [3:0]       mask,           // channels to skip
    input  logic             single,         // one reading of channel instead of a scan
    input  logic [1:0]       channel,
    input  logic [5:0]       nramp,          // ramps a reading, less one
    input  logic             cmp,            // comparator, asynchronous
    output logic [3:0]       on,             // ON path closed, sensor to the summing node
    output logic [3:0]       park,           // PARK gate closed, sensor to VPK
    output logic [3:0][23:0] count,          // clocks summed over a channel's windows
    output logic [3:0]       err_open,
    output logic [3:0]       err_short,
    output logic [3:0]       fault_mask,     // channels found shorted since rst_n
    output logic             scan_done,
    output logic             busy,
    output logic             rst,            // integrator reset switch closed
    output logic             sel,            // comparator reference: 0 VSTART, 1 VSTOP
    output logic [1:0]       dly             // release delay taps
);

    typedef enum logic [2:0] {IDLE, PICK, BREAK, SETTLE, LAUNCH, READ, RECOVER} state_t;

    localparam int LONGEST    = RECOVER_CLOCKS > SETTLE_CLOCKS ?
                                (RECOVER_CLOCKS > BREAK_CLOCKS ? RECOVER_CLOCKS : BREAK_CLOCKS) :
                                (SETTLE_CLOCKS > BREAK_CLOCKS ? SETTLE_CLOCKS : BREAK_CLOCKS);
    localparam int TIMER_BITS = $clog2(LONGEST) + 1;
    localparam logic [TIMER_BITS-1:0] BREAK_LAST   = TIMER_BITS'(BREAK_CLOCKS - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST  = TIMER_BITS'(SETTLE_CLOCKS - 2);
    localparam logic [TIMER_BITS-1:0] RECOVER_LAST = TIMER_BITS'(RECOVER_CLOCKS - 1);

    state_t                  state;
    logic [TIMER_BITS-1:0]   timer;
    logic [3:0]              scan_mask;      // mask taken at the scan's start
    logic [3:0]              chosen;         // channels of this scan
    logic [3:0]              todo;           // channels still to read in this pass
    logic [1:0]              next;           // channel being closed or read
    logic                    going;          // a channel follows the break
    logic                    repeated;       // the pass without the shorted channels has begun
    logic                    found_short;
    logic [5:0]              ramps;
    logic [3:0][23:0]        got_count;      // this scan's results, shown once it is complete
    logic [3:0]              got_open, got_short;

    logic                    ctrl_start, ctrl_done, ctrl_busy, ctrl_open, ctrl_short;
    logic [23:0]             ctrl_count;

    felt_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (ctrl_start),
        .nramp     (ramps),
        .cmp       (cmp),
        .rst       (rst),
        .sel       (sel),
        .dly       (dly),
        .count     (ctrl_count),
        .done      (ctrl_done),
        .busy      (ctrl_busy),
        .err_open  (ctrl_open),
        .err_short (ctrl_short)
    );

    function automatic logic [3:0] onehot(input logic [1:0] k);
        return 4'b0001 << k;
    endfunction

    function automatic logic [1:0] lowest(input logic [3:0] set);
        logic [1:0] first;
        first = 2'd0;
        for (int k = 3; k >= 0; k--) if (set[k]) first = 2'(k);
        return first;
    endfunction

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            scan_mask   <= '0;
            chosen      <= '0;
            todo        <= '0;
            next        <= '0;
            going       <= 1'b0;
            repeated    <= 1'b0;
            found_short <= 1'b0;
            ramps       <= '0;
            got_count   <= '0;
            got_open    <= '0;
            got_short   <= '0;
            ctrl_start  <= 1'b0;
            on          <= '0;
            park        <= '0;
            count       <= '0;
            err_open    <= '0;
            err_short   <= '0;
            fault_mask  <= '0;
            scan_done   <= 1'b0;
            busy        <= 1'b0;
        end else begin
            case (state)
                // Every channel that no mask holds open is parked.
                IDLE: begin
                    on   <= '0;
                    park <= ~(mask | fault_mask);
                    if (start) begin
                        scan_mask   <= mask;
                        chosen      <= (single ? onehot(channel) : 4'b1111) & ~mask;
                        todo        <= (single ? onehot(channel) : 4'b1111) & ~mask & ~fault_mask;
                        ramps       <= nramp;
                        repeated    <= 1'b0;
                        found_short <= 1'b0;
                        got_count   <= '0;
                        got_open    <= '0;
                        got_short   <= '0;
                        scan_done   <= 1'b0;
                        busy        <= 1'b1;
                        state       <= PICK;
                    end
                end

                // BREAK: the path just read opens, and the next channel leaves VPK.
                // A short found in the first pass repeats the scan once without it.
                PICK: begin
                    timer <= '0;
                    if (|todo) begin
                        next  <= lowest(todo);
                        going <= 1'b1;
                        on    <= '0;
                        park  <= park & ~onehot(lowest(todo));
                        state <= BREAK;
                    end else if (found_short && !repeated) begin
                        repeated  <= 1'b1;
                        todo      <= chosen & ~fault_mask;
                        got_count <= '0;
                        got_open  <= '0;
                        got_short <= '0;
                        on        <= '0;
                        state     <= RECOVER;
                    end else begin
                        going <= 1'b0;
                        on    <= '0;
                        state <= BREAK;
                    end
                end

                // MAKE: the next channel's path closes and the old channel is parked,
                // unless a mask holds it open. After the last channel the idle parking
                // returns and the scan's results are shown.
                BREAK: begin
                    timer <= timer + 1'b1;
                    if (timer == BREAK_LAST) begin
                        timer <= '0;
                        if (going) begin
                            on    <= onehot(next);
                            park  <= ~(scan_mask | fault_mask) & ~onehot(next);
                            state <= SETTLE;
                        end else begin
                            park      <= ~(mask | fault_mask);
                            count     <= got_count;
                            err_open  <= got_open;
                            err_short <= got_short | fault_mask;
                            scan_done <= 1'b1;
                            busy      <= 1'b0;
                            state     <= IDLE;
                        end
                    end
                end

                // felt_ctrl sees start SETTLE_CLOCKS after the path closed.
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == SETTLE_LAST) begin
                        ctrl_start <= 1'b1;
                        state      <= LAUNCH;
                    end
                end

                LAUNCH: begin
                    ctrl_start <= 1'b0;
                    state      <= READ;
                end

                // The reading has ended and the integrator is back in reset.
                READ: begin
                    if (ctrl_done && !ctrl_busy && rst) begin
                        got_count[next] <= ctrl_count;
                        got_open[next]  <= ctrl_open;
                        got_short[next] <= ctrl_short;
                        todo[next]      <= 1'b0;
                        if (ctrl_short) begin
                            fault_mask[next] <= 1'b1;
                            found_short      <= 1'b1;
                        end
                        state <= PICK;
                    end
                end

                // The shorted channel's path is open. VPK, which the short held down while
                // it was parked, returns to VG before the repeat closes the first path.
                RECOVER: begin
                    timer <= timer + 1'b1;
                    if (timer == RECOVER_LAST) state <= PICK;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
