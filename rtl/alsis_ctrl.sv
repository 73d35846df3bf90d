// alsis_ctrl: conversion control, 13-bit counter and trim decoders
`timescale 1ns / 1ps

module alsis_ctrl #(
    parameter int N_SETTLE = 32          // settle cycles, 2..32
) (
    input  logic        clk,             // ring clock: runs only while en_ring is high
    input  logic        rst_n,           // asynchronous reset, active low
    input  logic        start,           // rising edge requests a conversion
    input  logic        cmp,             // comparator: high once VC > VREF (asynchronous)
    input  logic [3:0]  wcode,           // bank width code 0..10 (static trim; 11..15 act as 10)
    input  logic [3:0]  scode,           // reference stack code (static trim)
    output logic        rst_cap,         // high: VC held at VSS
    output logic        en,              // high: reference and comparator biased
    output logic        en_ring,         // high: ring oscillator runs
    output logic [10:1] seg,             // bank segments: busy & (wcode >= i), else parked low
    output logic [3:0]  sel,             // stack code, binary: sel = scode
    output logic [12:0] count,           // rising clk edges from reset release to trip
    output logic        done,            // conversion ended (trip or overflow)
    output logic        overflow         // the count passed 8191
);
    localparam logic [12:0] FULL = 13'h1fff;
    localparam logic [4:0]  SETTLE_LAST = 5'(N_SETTLE - 1);

    logic req;                           // request flop, clocked by start
    logic req_s1, req_s2;                // request synchroniser; its two edges also flush the
                                         // last conversion's ramp and cmp flags before busy
    logic busy;                          // conversion running (settle and ramp)
    logic settled;                       // settle cycles done (rising-edge flop)
    logic ramp_q;                        // settled, retimed to the falling clk edge
    logic [4:0] settle_cnt;
    logic ramp;                          // VC ramping: rst_cap released
    logic ramp_s1, ramp_s2;              // ramp flag through the same two flops as cmp: exact count
    logic cmp_s1, cmp_s2;                // comparator synchroniser
    logic done_q, ovf_q;
    logic req_clr_n;

    // Request: set by a rising start, held clear while busy and in reset.
    assign req_clr_n = rst_n & ~busy;
    always_ff @(posedge start or negedge req_clr_n)
        if (!req_clr_n) req <= 1'b0;
        else            req <= 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            req_s1 <= 1'b0;
            req_s2 <= 1'b0;
            cmp_s1 <= 1'b0;
            cmp_s2 <= 1'b0;
            ramp_s1 <= 1'b0;
            ramp_s2 <= 1'b0;
        end else begin
            req_s1 <= req;
            req_s2 <= req_s1;
            cmp_s1 <= cmp;
            cmp_s2 <= cmp_s1;
            ramp_s1 <= ramp;
            ramp_s2 <= ramp_s1;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;
            settled <= 1'b0;
            settle_cnt <= '0;
            count <= '0;
            done_q <= 1'b0;
            ovf_q <= 1'b0;
        end else if (!busy) begin
            if (req_s2) begin            // start: clear the last result
                busy <= 1'b1;
                settled <= 1'b0;
                settle_cnt <= '0;
                count <= '0;
                done_q <= 1'b0;
                ovf_q <= 1'b0;
            end
        end else if (!settled) begin
            settle_cnt <= settle_cnt + 5'd1;
            if (settle_cnt == SETTLE_LAST) settled <= 1'b1;
        end else if (ramp_s2) begin
            if (cmp_s2) begin            // trip: hold the count, power down
                busy <= 1'b0;
                settled <= 1'b0;
                done_q <= 1'b1;
            end else if (count == FULL) begin
                busy <= 1'b0;            // one edge more than 8191: overflow
                settled <= 1'b0;
                done_q <= 1'b1;
                ovf_q <= 1'b1;
            end else begin
                count <= count + 13'd1;
            end
        end

    // rst_cap falls on a falling clk edge, half a period after `settled`: the count rounds
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) ramp_q <= 1'b0;
        else        ramp_q <= settled;

    assign ramp     = busy & ramp_q;
    assign rst_cap  = ~ramp;
    assign en       = busy;
    assign en_ring  = req | busy;
    assign done     = done_q & ~req;     // done and overflow fall with start, no clock needed
    assign overflow = ovf_q & ~req;

    // trim decoders; the bank is parked at width 0 outside a conversion (idle leakage at u = VDD)
    always_comb
        for (int i = 1; i <= 10; i++) seg[i] = busy & (wcode >= 4'(i));
    assign sel = scode;
endmodule
