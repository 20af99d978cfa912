// Real-number model of felt's analog blocks, which places each comparator edge by calculation.
`timescale 1ns / 1ps

module felt_model #(
    // LADDER
    parameter real VSTOP   = 1.25,      // V
    parameter real VSTART  = 0.75,      // V
    parameter real VG      = 0.70,      // V
    parameter real VSR     = 0.20,      // V

    // SENSOR DRIVE BUFFER
    parameter real BUF_VOS = 0.0,       // V, SNS_DRV - VSR with no sensor current
    parameter real BUF_RS  = 0.0,       // Ohm, rise of SNS_DRV per ampere of sensor current

    // INTEGRATOR
    parameter real CINT    = 10e-12,    // F, SNS_IN to OUT
    parameter real OTA_VOS = 0.0,       // V, SNS_IN - VG with OUT at 1 V and no sensor current
    parameter real OTA_RS  = 0.0,       // Ohm, fall of SNS_IN per ampere of sensor current
    parameter real OTA_A0  = 1e9,       // open-loop gain, OUT against SNS_IN
    parameter real T_LAG   = 0.0,       // s, the lag's time offset, about 1/(2 pi GBW)
    parameter real LEAK_LO = 0.0,       // A into SNS_IN with the switch open, OUT at 0.75 V
    parameter real LEAK_HI = 0.0,       // A into SNS_IN with the switch open, OUT at 1.25 V
    parameter real OUT_RAIL = 1.8,      // V, OUT with a shorted sensor

    // SENSOR MULTIPLEXER (felt4; none in felt)
    parameter real RON_MUX  = 0.0,      // Ohm, the selected channel's closed ON path, in series with the sensor
    parameter real LEAK_MUX = 0.0,      // A into SNS_IN from the multiplexer's junctions, a channel selected

    // RESET SWITCH
    parameter real RON     = 1.5e3,     // Ohm, closed
    parameter real TAU_RST = 25e-9,     // s, OUT settling with the switch closed
    parameter real TAP0    = 0.3e-9,    // s, RST falling to the switch opening, DLY = 0
    parameter real TAP1    = 2.8e-9,
    parameter real TAP2    = 5.3e-9,
    parameter real TAP3    = 7.8e-9,

    // COMPARATOR
    // Rising delay from OUT crossing REF, on ramps of three slopes at each threshold.
    parameter real SLOPE_FAST   = 0.5e6,    // V/s
    parameter real SLOPE_MID    = 50e3,
    parameter real SLOPE_SLOW   = 2.5e3,
    parameter real RISE_LO_FAST = 16e-9,    // s, at VSTART
    parameter real RISE_LO_MID  = 60e-9,
    parameter real RISE_LO_SLOW = 1e-6,
    parameter real RISE_HI_FAST = 16e-9,    // s, at VSTOP
    parameter real RISE_HI_MID  = 60e-9,
    parameter real RISE_HI_SLOW = 1e-6,
    parameter real TRIP_DN_LO   = -1e-3,    // V, falling trip point against VSTART
    parameter real TRIP_DN_HI   = -1e-3,    // V, falling trip point against VSTOP
    parameter real FALL_LO      = 13e-9,    // s, falling delay past TRIP_DN_LO
    parameter real SEL_FALL     = 11e-9     // s, sel rising to cmp falling, through felt_refsel
) (
    input  logic       rst,                 // reset switch closed
    input  logic       sel,                 // comparator reference: 0 VSTART, 1 VSTOP
    input  logic [1:0] dly,                 // release taps
    input  real        r_ohm,               // sensor: 0 is a short, infinity an open
    output logic       cmp
);

    localparam real NEVER = 1.0;            // s, a crossing further off is not scheduled

    real         t_reset;                   // s, the switch closed
    real         out_reset;                 // V, OUT when it closed
    real         t_release;                 // s, the switch opened
    real         out_release;               // V, OUT when it opened
    real         t_start_edge;              // s, the comparator's rise at VSTART
    bit          released;
    int unsigned ramp;                      // bumped at each change of plan, so stale edges are dropped

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    function automatic bit shorted();
        return r_ohm <= 0.0;
    endfunction

    // SENSOR CURRENT
    // SNS_IN sits at VG + OTA_VOS less OUT over the gain, SNS_DRV at VSR + BUF_VOS. Both
    // move with the sensor current as series resistances would. In felt4 the selected
    // ON path lies in series with the sensor.
    function automatic real loop_ohm();
        return r_ohm + RON_MUX + OTA_RS + BUF_RS;
    endfunction

    function automatic real current(input real out);
        real drive;
        drive = VG + OTA_VOS - (out - 1.0) / OTA_A0 - VSR - BUF_VOS;
        return drive / loop_ohm();
    endfunction

    // The reset switch's leakage moves with OUT; the multiplexer's sits on SNS_IN at VG.
    function automatic real leakage(input real out);
        return LEAK_LO + (LEAK_HI - LEAK_LO) * (out - 0.75) / 0.5 + LEAK_MUX;
    endfunction

    // RAMP
    // Cint carries the sensor current less the leakage. The lag holds SNS_IN low by
    // T_LAG times the slope, which acts as T_LAG / R of capacitance beside Cint.
    function automatic real slope(input real out);
        return (current(out) - leakage(out)) / (CINT + T_LAG / loop_ohm());
    endfunction

    // The current moves linearly with OUT, so the slope at the midpoint is exact to first order.
    function automatic real ramp_time(input real from, input real to);
        real rate;
        rate = slope(0.5 * (from + to));
        if (to <= from) return 0.0;
        return (rate > 0.0) ? (to - from) / rate : NEVER;
    endfunction

    // Reset level: SNS_IN held by the OTA, OUT above it by the sensor current through RON.
    function automatic real out_in_reset();
        real level;
        if (shorted()) return VG;
        level = VG + OTA_VOS - (VG - 1.0) / OTA_A0;
        return level + current(VG) * RON;
    endfunction

    function automatic real settled(input real t);
        return out_in_reset() + (out_reset - out_in_reset()) * $exp(-(t - t_reset) / TAU_RST);
    endfunction

    // OUT reaches a level one lag after the ideal ramp from its level at release.
    function automatic real out_time(input real level);
        return t_release + T_LAG + ramp_time(out_release, level);
    endfunction

    function automatic real out_at(input real t);
        real span, level;
        if (!released) return settled(t);
        if (shorted()) return OUT_RAIL;
        span = t - t_release - T_LAG;
        if (span <= 0.0) return out_release;
        level = out_release + slope(out_release) * span;
        level = out_release + slope(0.5 * (out_release + level)) * span;
        return (level < OUT_RAIL) ? level : OUT_RAIL;
    endfunction

    // COMPARATOR DELAY
    // The delay times the slope is the overdrive that the comparator needs. It is
    // interpolated on the logarithm of the slope, and held beyond the slowest ramp.
    function automatic real rise_delay(input real rate, input real fast, input real mid, input real slow);
        real overdrive;
        if (rate >= SLOPE_FAST) return fast;
        if (rate >= SLOPE_MID)
            overdrive = mid * SLOPE_MID + (fast * SLOPE_FAST - mid * SLOPE_MID)
                        * $ln(rate / SLOPE_MID) / $ln(SLOPE_FAST / SLOPE_MID);
        else if (rate >= SLOPE_SLOW)
            overdrive = slow * SLOPE_SLOW + (mid * SLOPE_MID - slow * SLOPE_SLOW)
                        * $ln(rate / SLOPE_SLOW) / $ln(SLOPE_MID / SLOPE_SLOW);
        else
            overdrive = slow * SLOPE_SLOW;
        return overdrive / rate;
    endfunction

    function automatic real start_edge();
        if (shorted()) return t_release + RISE_LO_FAST;
        return out_time(VSTART) + rise_delay(slope(VSTART), RISE_LO_FAST, RISE_LO_MID, RISE_LO_SLOW);
    endfunction

    function automatic real stop_edge();
        return out_time(VSTOP) + rise_delay(slope(VSTOP), RISE_HI_FAST, RISE_HI_MID, RISE_HI_SLOW);
    endfunction

    function automatic real tap(input logic [1:0] code);
        case (code)
            2'd0:    return TAP0;
            2'd1:    return TAP1;
            2'd2:    return TAP2;
            default: return TAP3;
        endcase
    endfunction

    task automatic edge_at(input real t, input logic level, input int unsigned plan);
        if (t - now() > NEVER) return;
        if (t > now()) #((t - now()) * 1e9);
        if (plan == ramp) cmp = level;
    endtask

    initial begin
        cmp         = 1'b0;
        released    = 1'b0;
        ramp        = 0;
        t_reset     = 0.0;
        out_reset   = VG;
        t_release   = 0.0;
        out_release = VG;
    end

    // RESET
    // OUT settles towards its reset level; the comparator falls once OUT passes
    // VSTART's falling trip point.
    always @(posedge rst) begin
        real level, trip;
        out_reset = out_at(now());
        t_reset   = now();
        released  = 1'b0;
        ramp++;
        level = out_in_reset();
        trip  = VSTART + TRIP_DN_LO;
        if (cmp) begin
            if (out_reset <= trip)
                fork edge_at(now() + FALL_LO, 1'b0, ramp); join_none
            else if (level < trip)
                fork edge_at(now() + TAU_RST * $ln((out_reset - level) / (trip - level)) + FALL_LO, 1'b0, ramp); join_none
        end
    end

    // RELEASE
    always @(negedge rst) begin
        t_release    = now() + tap(dly);
        out_release  = settled(t_release);
        released     = 1'b1;
        t_start_edge = start_edge();
        fork edge_at(t_start_edge, 1'b1, ramp); join_none
    end

    // REFERENCE SWITCH
    // With VSTOP selected the comparator falls, unless OUT is already past VSTOP's falling
    // trip point (a shorted sensor), and rises again at the stop crossing.
    always @(posedge sel) begin
        real fall;
        if (released) begin
            ramp++;
            fall = now() + SEL_FALL;
            if (!shorted() && fall < out_time(VSTOP + TRIP_DN_HI)) begin
                if (now() < t_start_edge) cmp = 1'b0;
                else fork edge_at(fall, 1'b0, ramp); join_none
                fork edge_at(stop_edge(), 1'b1, ramp); join_none
            end else if (shorted() && now() < t_start_edge) begin
                fork edge_at(t_start_edge, 1'b1, ramp); join_none
            end
        end
    end

endmodule
