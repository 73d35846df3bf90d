// alsis_ctrl_cosim: alsis_ctrl with one input vector and two output vectors, the form that
// ngspice's d_cosim (Icarus, simulation="ivlng") maps onto its digital ports. ivlng hangs at
// time 0 on a vector wider than 32 bits, so the 36 outputs are split in two; d_cosim lists
// the ports in declaration order, each most significant bit first. The node order matches
// benches/lib/ctrl_cosim.sp.
`timescale 1ns / 1ps

module alsis_ctrl_cosim (
    input  logic [10:0] din,    // clk rst_n start cmp wcode[0..3] scode[0..2], MSB first
    output logic [22:0] dctl,   // rst_cap en en_ring seg[1..10] sel[0..7] done overflow, MSB first
    output logic [12:0] dcnt    // count[0..12], MSB first
);
    logic [10:1] seg;
    logic [7:0]  sel;
    logic [12:0] count;
    logic        rst_cap, en, en_ring, done, overflow;

    alsis_ctrl u (
        .clk     (din[10]),
        .rst_n   (din[9]),
        .start   (din[8]),
        .cmp     (din[7]),
        .wcode   ({din[3], din[4], din[5], din[6]}),
        .scode   ({din[0], din[1], din[2]}),
        .rst_cap (rst_cap),
        .en      (en),
        .en_ring (en_ring),
        .seg     (seg),
        .sel     (sel),
        .count   (count),
        .done    (done),
        .overflow(overflow)
    );

    // dctl[22] is the first output node, dcnt[0] the last
    assign dctl = {rst_cap, en, en_ring,
                   seg[1], seg[2], seg[3], seg[4], seg[5], seg[6], seg[7], seg[8], seg[9], seg[10],
                   sel[0], sel[1], sel[2], sel[3], sel[4], sel[5], sel[6], sel[7],
                   done, overflow};
    assign dcnt = {count[0], count[1], count[2], count[3], count[4], count[5], count[6],
                   count[7], count[8], count[9], count[10], count[11], count[12]};
endmodule
