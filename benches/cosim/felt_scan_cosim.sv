// felt_scan, with felt_ctrl inside, for ngspice's d_cosim, every port a single bit.
`timescale 1ns / 1ns

// Icarus's d_cosim shim here drops the events of vector ports, so each bit is a
// port of its own, in the order that the deck's d_cosim instance lists them.
module felt_scan_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic mask3,
    input  logic mask2,
    input  logic mask1,
    input  logic mask0,
    input  logic single,
    input  logic channel1,
    input  logic channel0,
    input  logic nramp5,
    input  logic nramp4,
    input  logic nramp3,
    input  logic nramp2,
    input  logic nramp1,
    input  logic nramp0,
    input  logic cmp,
    output logic rst,
    output logic sel,
    output logic dly1,
    output logic dly0,
    output logic on0,
    output logic on1,
    output logic on2,
    output logic on3,
    output logic park0,
    output logic park1,
    output logic park2,
    output logic park3,
    output logic scan_done,
    output logic busy,
    output logic err_open0,
    output logic err_open1,
    output logic err_open2,
    output logic err_open3,
    output logic err_short0,
    output logic err_short1,
    output logic err_short2,
    output logic err_short3,
    output logic fault_mask0,
    output logic fault_mask1,
    output logic fault_mask2,
    output logic fault_mask3,
    output logic count0_0,
    output logic count0_1,
    output logic count0_2,
    output logic count0_3,
    output logic count0_4,
    output logic count0_5,
    output logic count0_6,
    output logic count0_7,
    output logic count0_8,
    output logic count0_9,
    output logic count0_10,
    output logic count0_11,
    output logic count0_12,
    output logic count0_13,
    output logic count0_14,
    output logic count0_15,
    output logic count0_16,
    output logic count0_17,
    output logic count0_18,
    output logic count0_19,
    output logic count0_20,
    output logic count0_21,
    output logic count0_22,
    output logic count0_23,
    output logic count1_0,
    output logic count1_1,
    output logic count1_2,
    output logic count1_3,
    output logic count1_4,
    output logic count1_5,
    output logic count1_6,
    output logic count1_7,
    output logic count1_8,
    output logic count1_9,
    output logic count1_10,
    output logic count1_11,
    output logic count1_12,
    output logic count1_13,
    output logic count1_14,
    output logic count1_15,
    output logic count1_16,
    output logic count1_17,
    output logic count1_18,
    output logic count1_19,
    output logic count1_20,
    output logic count1_21,
    output logic count1_22,
    output logic count1_23,
    output logic count2_0,
    output logic count2_1,
    output logic count2_2,
    output logic count2_3,
    output logic count2_4,
    output logic count2_5,
    output logic count2_6,
    output logic count2_7,
    output logic count2_8,
    output logic count2_9,
    output logic count2_10,
    output logic count2_11,
    output logic count2_12,
    output logic count2_13,
    output logic count2_14,
    output logic count2_15,
    output logic count2_16,
    output logic count2_17,
    output logic count2_18,
    output logic count2_19,
    output logic count2_20,
    output logic count2_21,
    output logic count2_22,
    output logic count2_23,
    output logic count3_0,
    output logic count3_1,
    output logic count3_2,
    output logic count3_3,
    output logic count3_4,
    output logic count3_5,
    output logic count3_6,
    output logic count3_7,
    output logic count3_8,
    output logic count3_9,
    output logic count3_10,
    output logic count3_11,
    output logic count3_12,
    output logic count3_13,
    output logic count3_14,
    output logic count3_15,
    output logic count3_16,
    output logic count3_17,
    output logic count3_18,
    output logic count3_19,
    output logic count3_20,
    output logic count3_21,
    output logic count3_22,
    output logic count3_23
);

    logic [3:0]       on, park, err_open, err_short, fault_mask;
    logic [3:0][23:0] count;

    felt_scan scan (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .mask       ({mask3, mask2, mask1, mask0}),
        .single     (single),
        .channel    ({channel1, channel0}),
        .nramp      ({nramp5, nramp4, nramp3, nramp2, nramp1, nramp0}),
        .cmp        (cmp),
        .on         (on),
        .park       (park),
        .count      (count),
        .err_open   (err_open),
        .err_short  (err_short),
        .fault_mask (fault_mask),
        .scan_done  (scan_done),
        .busy       (busy),
        .rst        (rst),
        .sel        (sel),
        .dly        ({dly1, dly0})
    );

    assign {on3, on2, on1, on0}                                 = on;
    assign {park3, park2, park1, park0}                         = park;
    assign {err_open3, err_open2, err_open1, err_open0}         = err_open;
    assign {err_short3, err_short2, err_short1, err_short0}     = err_short;
    assign {fault_mask3, fault_mask2, fault_mask1, fault_mask0} = fault_mask;

    assign count0_0 = count[0][0];
    assign count0_1 = count[0][1];
    assign count0_2 = count[0][2];
    assign count0_3 = count[0][3];
    assign count0_4 = count[0][4];
    assign count0_5 = count[0][5];
    assign count0_6 = count[0][6];
    assign count0_7 = count[0][7];
    assign count0_8 = count[0][8];
    assign count0_9 = count[0][9];
    assign count0_10 = count[0][10];
    assign count0_11 = count[0][11];
    assign count0_12 = count[0][12];
    assign count0_13 = count[0][13];
    assign count0_14 = count[0][14];
    assign count0_15 = count[0][15];
    assign count0_16 = count[0][16];
    assign count0_17 = count[0][17];
    assign count0_18 = count[0][18];
    assign count0_19 = count[0][19];
    assign count0_20 = count[0][20];
    assign count0_21 = count[0][21];
    assign count0_22 = count[0][22];
    assign count0_23 = count[0][23];

    assign count1_0 = count[1][0];
    assign count1_1 = count[1][1];
    assign count1_2 = count[1][2];
    assign count1_3 = count[1][3];
    assign count1_4 = count[1][4];
    assign count1_5 = count[1][5];
    assign count1_6 = count[1][6];
    assign count1_7 = count[1][7];
    assign count1_8 = count[1][8];
    assign count1_9 = count[1][9];
    assign count1_10 = count[1][10];
    assign count1_11 = count[1][11];
    assign count1_12 = count[1][12];
    assign count1_13 = count[1][13];
    assign count1_14 = count[1][14];
    assign count1_15 = count[1][15];
    assign count1_16 = count[1][16];
    assign count1_17 = count[1][17];
    assign count1_18 = count[1][18];
    assign count1_19 = count[1][19];
    assign count1_20 = count[1][20];
    assign count1_21 = count[1][21];
    assign count1_22 = count[1][22];
    assign count1_23 = count[1][23];

    assign count2_0 = count[2][0];
    assign count2_1 = count[2][1];
    assign count2_2 = count[2][2];
    assign count2_3 = count[2][3];
    assign count2_4 = count[2][4];
    assign count2_5 = count[2][5];
    assign count2_6 = count[2][6];
    assign count2_7 = count[2][7];
    assign count2_8 = count[2][8];
    assign count2_9 = count[2][9];
    assign count2_10 = count[2][10];
    assign count2_11 = count[2][11];
    assign count2_12 = count[2][12];
    assign count2_13 = count[2][13];
    assign count2_14 = count[2][14];
    assign count2_15 = count[2][15];
    assign count2_16 = count[2][16];
    assign count2_17 = count[2][17];
    assign count2_18 = count[2][18];
    assign count2_19 = count[2][19];
    assign count2_20 = count[2][20];
    assign count2_21 = count[2][21];
    assign count2_22 = count[2][22];
    assign count2_23 = count[2][23];

    assign count3_0 = count[3][0];
    assign count3_1 = count[3][1];
    assign count3_2 = count[3][2];
    assign count3_3 = count[3][3];
    assign count3_4 = count[3][4];
    assign count3_5 = count[3][5];
    assign count3_6 = count[3][6];
    assign count3_7 = count[3][7];
    assign count3_8 = count[3][8];
    assign count3_9 = count[3][9];
    assign count3_10 = count[3][10];
    assign count3_11 = count[3][11];
    assign count3_12 = count[3][12];
    assign count3_13 = count[3][13];
    assign count3_14 = count[3][14];
    assign count3_15 = count[3][15];
    assign count3_16 = count[3][16];
    assign count3_17 = count[3][17];
    assign count3_18 = count[3][18];
    assign count3_19 = count[3][19];
    assign count3_20 = count[3][20];
    assign count3_21 = count[3][21];
    assign count3_22 = count[3][22];
    assign count3_23 = count[3][23];

endmodule
