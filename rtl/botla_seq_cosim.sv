`timescale 1ns/1ps
// botla_seq_cosim: the top module that ngspice's d_cosim runs in Icarus (ivlng).
// ivlng takes the only root module and maps its ports by declaration order: the d_cosim
// instance's input vector is [clk rst_n start cmp], its output vector
// [det_en zero sel_ref sel_inj hold cmp_clk done pass]. Keep this port order.
module botla_seq_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    input  wire cmp,
    output wire det_en,
    output wire zero,
    output wire sel_ref,
    output wire sel_inj,
    output wire hold,
    output wire cmp_clk,
    output wire done,
    output wire pass
);

    botla_seq u_seq (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .det_en  (det_en),
        .zero    (zero),
        .sel_ref (sel_ref),
        .sel_inj (sel_inj),
        .hold    (hold),
        .cmp_clk (cmp_clk),
        .done    (done),
        .pass    (pass)
    );

endmodule
