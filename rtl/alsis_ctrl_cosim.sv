// alsis_ctrl under d_cosim (Icarus, simulation="ivlng"): one input vector, outputs split in two
// (ivlng hangs at time 0 on a vector wider than 32 bits); ports in declaration order, each
// most significant bit first, nodes as benches/lib/ctrl_cosim.sp
`timescale 1ns / 1ps

module alsis_ctrl_cosim (
    input  logic [11:0] din,    // clk rst_n start cmp wcode[0..3] scode[0..3]
    output logic [18:0] dctl,   // rst_cap en en_ring seg[1..10] sel[0..3] done overflow
    output logic [12:0] dcnt    // count[0..12]
);
    logic [10:1] seg;
    logic [3:0]  sel;
    logic [12:0] count;
    logic        rst_cap, en, en_ring, done, overflow;

    alsis_ctrl u (
        .clk     (din[11]),
        .rst_n   (din[10]),
        .start   (din[9]),
        .cmp     (din[8]),
        .wcode   ({din[4], din[5], din[6], din[7]}),
        .scode   ({din[0], din[1], din[2], din[3]}),
        .rst_cap (rst_cap),
        .en      (en),
        .en_ring (en_ring),
        .seg     (seg),
        .sel     (sel),
        .count   (count),
        .done    (done),
        .overflow(overflow)
    );

    // dctl[18] is the first output node, dcnt[0] the last
    assign dctl = {rst_cap, en, en_ring,
                   seg[1], seg[2], seg[3], seg[4], seg[5], seg[6], seg[7], seg[8], seg[9], seg[10],
                   sel[0], sel[1], sel[2], sel[3],
                   done, overflow};
    assign dcnt = {count[0], count[1], count[2], count[3], count[4], count[5], count[6],
                   count[7], count[8], count[9], count[10], count[11], count[12]};
endmodule
