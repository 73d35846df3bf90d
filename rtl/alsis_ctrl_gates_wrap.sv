// the synthesised netlist (flow/gates.tcl, vector ports split bit by bit) under the RTL's name
// and ports, for the logic bench's gate-level run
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
    initial if (N_SETTLE != 32) $fatal(1, "alsis_ctrl_gates is synthesised for N_SETTLE = 32");

    alsis_ctrl_gates g (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .\wcode[0] (wcode[0]), .\wcode[1] (wcode[1]), .\wcode[2] (wcode[2]), .\wcode[3] (wcode[3]),
        .\scode[0] (scode[0]), .\scode[1] (scode[1]), .\scode[2] (scode[2]), .\scode[3] (scode[3]),
        .rst_cap(rst_cap), .en(en), .en_ring(en_ring),
        .\seg[1] (seg[1]), .\seg[2] (seg[2]), .\seg[3] (seg[3]), .\seg[4] (seg[4]),
        .\seg[5] (seg[5]), .\seg[6] (seg[6]), .\seg[7] (seg[7]), .\seg[8] (seg[8]),
        .\seg[9] (seg[9]), .\seg[10] (seg[10]),
        .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]), .\sel[3] (sel[3]),
        .\count[0] (count[0]), .\count[1] (count[1]), .\count[2] (count[2]),
        .\count[3] (count[3]), .\count[4] (count[4]), .\count[5] (count[5]),
        .\count[6] (count[6]), .\count[7] (count[7]), .\count[8] (count[8]),
        .\count[9] (count[9]), .\count[10] (count[10]), .\count[11] (count[11]),
        .\count[12] (count[12]),
        .done(done), .overflow(overflow)
    );
endmodule
