// alsis_ctrl: conversion control, 13-bit counter and trim decoders of the ALSIS sensor.
//
// Sequence (architecture, Logic and sequence; design review DR-2, DR-8):
//   idle     rst_cap high (VC held at 0), en and en_ring low: the ring is stopped.
//   request  a rising start sets the request flop `req` (clocked by start itself), so
//            en_ring = req | busy wakes the ring with no clock. req is held clear while busy
//            (start is ignored during a conversion) and re-arms on the next rising start: a
//            start held high past done does not restart, and start going low needs no clock.
//   sync     req reaches the FSM through two flops; the edge that sets busy also clears
//            count, done and overflow. done and overflow are gated with NOT req, so they
//            fall with the next start before any clock edge.
//   settle   N_SETTLE rising clk edges with rst_cap high, en high (reference and comparator
//            settle), then rst_cap falls on a FALLING clk edge: the count rounds.
//   ramp     the counter counts rising clk edges; its enable (the ramp flag) passes through
//            the same two flops as cmp, so the count is exactly the rising clk edges after
//            rst_cap's fall and before cmp's rise.
//   stop     at the trip, or when the counter at 8191 would count once more (overflow),
//            busy falls: rst_cap high, en and en_ring low at once, count held, done high.
//
// Flushing: the two synchroniser flops of req clock at least two rising and two falling
// edges before busy is set, which clears the stale ramp, cmp and enable flags of the
// previous conversion (the ring may stop before any further edge after a trip).
// rst_n low resets everything to idle, asynchronously.
`timescale 1ns / 1ps

module alsis_ctrl #(
    parameter int N_SETTLE = 32          // settle cycles, 2..32 (architecture: <= 32)
) (
    input  logic        clk,             // ring clock: runs only while en_ring is high
    input  logic        rst_n,           // asynchronous reset, active low
    input  logic        start,           // rising edge requests a conversion
    input  logic        cmp,             // comparator: high once VC > VREF (asynchronous)
    input  logic [3:0]  wcode,           // bank width code 0..10 (static trim; 11..15 act as 10)
    input  logic [2:0]  scode,           // reference stack code (static trim)
    output logic        rst_cap,         // high: VC held at VSS
    output logic        en,              // high: reference and comparator biased
    output logic        en_ring,         // high: ring oscillator runs
    output logic [10:1] seg,             // bank segments: seg[i] = (wcode >= i)
    output logic [7:0]  sel,             // stack code, one-hot: sel[i] = (scode == i)
    output logic [12:0] count,           // rising clk edges from reset release to trip
    output logic        done,            // conversion ended (trip or overflow)
    output logic        overflow         // the count passed 8191
);
    localparam logic [12:0] FULL = 13'h1fff;
    localparam logic [4:0]  SETTLE_LAST = 5'(N_SETTLE - 1);

    logic req;                           // request flop, clocked by start
    logic req_s1, req_s2;                // request synchroniser
    logic busy;                          // conversion running (settle and ramp)
    logic settled;                       // settle cycles done (rising-edge flop)
    logic ramp_q;                        // settled, retimed to the falling clk edge
    logic [4:0] settle_cnt;
    logic ramp;                          // VC ramping: rst_cap released
    logic ramp_s1, ramp_s2;              // ramp flag through the same two flops as cmp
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

    // rst_cap is released on a falling clk edge, half a period after `settled`.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) ramp_q <= 1'b0;
        else        ramp_q <= settled;

    assign ramp     = busy & ramp_q;
    assign rst_cap  = ~ramp;
    assign en       = busy;
    assign en_ring  = req | busy;
    assign done     = done_q & ~req;
    assign overflow = ovf_q & ~req;

    // Trim decoders (static pins).
    always_comb begin
        for (int i = 1; i <= 10; i++) seg[i] = (wcode >= 4'(i));
        for (int i = 0; i <= 7; i++) sel[i] = (scode == 3'(i));
    end
endmodule
