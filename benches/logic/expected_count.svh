// The expected count of a reading from the model's parameters, shared by the logic
// benches (felt_logic_tb, felt_scan_tb), included inside each bench's module: it reads
// the bench's instance model of felt_model and its CLOCK_NS.

function automatic real mag(input real x);
    return x < 0.0 ? -x : x;
endfunction

// EXPECTED COUNT
// From the model's parameters: the ramp's slope at OUT = 1 V, midway between the
// thresholds, with the sensor current through the series resistances, the
// leakage and the lag's extra capacitance.
function automatic real slope(input real ohms);
    real path, drive, leak;
    path  = ohms + model.OTA_RS + model.BUF_RS;
    drive = model.VG + model.OTA_VOS - model.VSR - model.BUF_VOS;
    leak  = 0.5 * (model.LEAK_LO + model.LEAK_HI);
    return (drive / path - leak) / (model.CINT + model.T_LAG / path);
endfunction

function automatic real expected(input real ohms, input int ramps);
    return ramps * (model.VSTOP - model.VSTART) / slope(ohms) * 1e9 / CLOCK_NS;
endfunction

function automatic real wrap(input real t);
    return t - CLOCK_NS * $floor(t / CLOCK_NS);
endfunction

// Widest gap between the 8 release instants within a clock period, from the taps.
function automatic real widest_gap();
    real at[8];
    real taps[4];
    real gap, held;
    taps = '{model.TAP0, model.TAP1, model.TAP2, model.TAP3};
    for (int k = 0; k < 4; k++) begin
        at[k]     = wrap(taps[k] * 1e9);
        at[k + 4] = wrap(taps[k] * 1e9 + CLOCK_NS / 2.0);
    end
    for (int k = 1; k < 8; k++)
        for (int j = k; j > 0 && at[j - 1] > at[j]; j--) begin
            held      = at[j];
            at[j]     = at[j - 1];
            at[j - 1] = held;
        end
    gap = at[0] + CLOCK_NS - at[7];
    for (int k = 1; k < 8; k++) if (at[k] - at[k - 1] > gap) gap = at[k] - at[k - 1];
    return gap;
endfunction

// Tolerance, clocks: a ramp's window is counted within one clock. Over each full
// cycle of 8 phases whose widest gap is g, the sum is within 9 - T/g clocks (one
// for evenly spread phases). The comparator's delay at VSTOP against VSTART adds
// its skew (held beyond the slowest slope as the model holds the overdrive), and
// 0.01% covers the model's second-order terms.
function automatic real tolerance(input real ohms, input int ramps);
    real skew, quant;
    skew = mag(model.RISE_HI_FAST - model.RISE_LO_FAST);
    if (mag(model.RISE_HI_MID - model.RISE_LO_MID) > skew) skew = mag(model.RISE_HI_MID - model.RISE_LO_MID);
    if (mag(model.RISE_HI_SLOW - model.RISE_LO_SLOW) > skew) skew = mag(model.RISE_HI_SLOW - model.RISE_LO_SLOW);
    if (slope(ohms) < model.SLOPE_SLOW) skew = skew * model.SLOPE_SLOW / slope(ohms);
    quant = (ramps / 8) * (9.0 - CLOCK_NS / widest_gap()) + (ramps % 8);
    return quant + ramps * skew * 1e9 / CLOCK_NS + 1e-4 * expected(ohms, ramps);
endfunction
