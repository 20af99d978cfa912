// felt_ctrl for ngspice's d_cosim, every port a single bit.
`timescale 1ns / 1ns

// Icarus's d_cosim shim here drops the events of vector ports, so each bit is a
// port of its own, in the order that the deck's d_cosim instance lists them.
module felt_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    input  logic        nramp5,
    input  logic        nramp4,
    input  logic        nramp3,
    input  logic        nramp2,
    input  logic        nramp1,
    input  logic        nramp0,
    output logic        rst,
    output logic        sel,
    output logic        dly1,
    output logic        dly0,
    output logic        done,
    output logic        busy,
    output logic        err_open,
    output logic        err_short,
    output logic        count0,
    output logic        count1,
    output logic        count2,
    output logic        count3,
    output logic        count4,
    output logic        count5,
    output logic        count6,
    output logic        count7,
    output logic        count8,
    output logic        count9,
    output logic        count10,
    output logic        count11,
    output logic        count12,
    output logic        count13,
    output logic        count14,
    output logic        count15,
    output logic        count16,
    output logic        count17,
    output logic        count18,
    output logic        count19,
    output logic        count20,
    output logic        count21,
    output logic        count22,
    output logic        count23
);

    logic [23:0] count;

    felt_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .nramp     ({nramp5, nramp4, nramp3, nramp2, nramp1, nramp0}),
        .cmp       (cmp),
        .rst       (rst),
        .sel       (sel),
        .dly       ({dly1, dly0}),
        .count     (count),
        .done      (done),
        .busy      (busy),
        .err_open  (err_open),
        .err_short (err_short)
    );

    assign count0 = count[0];
    assign count1 = count[1];
    assign count2 = count[2];
    assign count3 = count[3];
    assign count4 = count[4];
    assign count5 = count[5];
    assign count6 = count[6];
    assign count7 = count[7];
    assign count8 = count[8];
    assign count9 = count[9];
    assign count10 = count[10];
    assign count11 = count[11];
    assign count12 = count[12];
    assign count13 = count[13];
    assign count14 = count[14];
    assign count15 = count[15];
    assign count16 = count[16];
    assign count17 = count[17];
    assign count18 = count[18];
    assign count19 = count[19];
    assign count20 = count[20];
    assign count21 = count[21];
    assign count22 = count[22];
    assign count23 = count[23];

endmodule
