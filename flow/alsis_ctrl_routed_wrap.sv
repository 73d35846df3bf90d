// the routed netlist (6_final.v, renamed alsis_ctrl_routed by benches/flow.py) under the RTL's
// name and ports, for the logic's test bench on the routed gates
`timescale 1ns / 1ps

module alsis_ctrl #(
    parameter int N_SETTLE = 32
) (
    input  logic        clk, rst_n, start, cmp,
    input  logic [3:0]  wcode,
    input  logic [3:0]  scode,
    output logic        rst_cap, en, en_ring,
    output logic [10:1] seg,
    output logic [3:0]  sel,
    output logic [12:0] count,
    output logic        done, overflow
);
    initial if (N_SETTLE != 32) $fatal(1, "alsis_ctrl_routed is hardened for N_SETTLE = 32");

    alsis_ctrl_routed r (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .wcode(wcode), .scode(scode),
        .rst_cap(rst_cap), .en(en), .en_ring(en_ring), .seg(seg), .sel(sel), .count(count),
        .done(done), .overflow(overflow)
    );
endmodule
