// alsis_ctrl_routed_wrap: the routed netlist of the OpenROAD flow (ORFS's 6_final.v, its module
// renamed alsis_ctrl_routed by benches/flow.py) under the RTL's name and ports, so that the flow
// bench runs the logic's own test bench (rtl/alsis_ctrl_tb.sv) on the routed gates with the
// kit's functional cell models. The netlist keeps the RTL's vector ports; it is hardened for
// N_SETTLE = 32 only.
`timescale 1ns / 1ps

module alsis_ctrl #(
    parameter int N_SETTLE = 32
) (
    input  logic        clk, rst_n, start, cmp,
    input  logic [3:0]  wcode,
    input  logic [2:0]  scode,
    output logic        rst_cap, en, en_ring,
    output logic [10:1] seg,
    output logic [7:0]  sel,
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
