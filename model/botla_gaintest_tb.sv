`timescale 1ns/1ps
// botla_gaintest_tb: the built-in gain test on the real-number model (botla_top: model/botla.sv
// with rtl/botla_seq.sv), as the whole-chain bench selftest runs it on the transistors: receiver
// on, a tone at the antenna pin, start, wait for done. Prints "name = number" lines.
//
// The parameters come from `include "botla_model_params.svh" (compiled in the folder that holds
// it): each line `parameter real P_<NAME> = value;` for every parameter of botla, plus P_ANT_V
// (the tone's amplitude at the antenna pin, V peak), P_VDD and P_F_HZ; -P overrides any of them.
// The `model` bench (scripts/model_bench.tcl) writes that file from its block runs at the
// corner. P_RX_EN = 0 runs the test with the receiver off; -DBOTLA_FORCE_VOTES=N forces the
// comparator to N ones of the 16 decision samples (a check of the vote count, not a model run).
// -DBOTLA_DEFAULTS compiles botla_top with no parameter given, so the model runs on the defaults
// written in model/botla.sv; the file then needs only P_ANT_V, P_VDD and P_F_HZ (a model
// parameter in it is not read), and a bare botla, also on its own defaults, runs beside it.
//
// Figures:
//   gain_db          20 log10(|outp - outn| / ant) of the model at P_F_HZ, read at the flag
//                    (not printed with no tone or no output)
//   bare_gain_db     the same of the bare botla (with -DBOTLA_DEFAULTS only)
//   pass_flag        the sequencer's pass at done
//   flag_us          done's rise less start's rise, us
//   read_ref_mv      the held reference reading: vhold at hold's rise before the inject phase,
//                    less the zero level (vdet when zero falls)
//   read_inj_mv      vdet at the first decision of the inject phase, less the zero level
//   gain_inferred_db 20 log10(5 sqrt(read_inj / read_ref)) (the test's estimate of the gain)
//   present          the presence check's result (the sequencer's flop)
//   votes            comparator ones counted in the 16 decisions
//   idd_rx_ma, idd_test_ma   the model's supply current before start and during the test
module botla_gaintest_tb;
`include "botla_model_params.svh"
    parameter bit P_RX_EN = 1'b1;   // the receiver's enable through the test (-P to run it off)

    real ant, f_hz, vdd, outp, outn;
    logic rx_en, clk, rst_n, start;
    logic done, pass;

`ifdef BOTLA_DEFAULTS
    botla_top dut (
        .ant(ant), .f_hz(f_hz), .vdd(vdd), .outp(outp), .outn(outn),
        .rx_en(rx_en), .clk(clk), .rst_n(rst_n), .start(start), .done(done), .pass(pass)
    );
    // the module alone on its own defaults: receive chain only, the test inputs low
    real outp_bare, outn_bare;
    botla u_bare (
        .ant(ant), .f_hz(f_hz), .outp(outp_bare), .outn(outn_bare), .rx_en(rx_en),
        .det_en(1'b0), .zero(1'b0), .sel_ref(1'b0), .sel_inj(1'b0), .hold(1'b0), .cmp_clk(1'b0),
        .cmp(), .vdd(vdd)
    );
`else
    botla_top #(
        .GAIN_2G40_DB(P_GAIN_2G40_DB), .GAIN_2G44_DB(P_GAIN_2G44_DB), .GAIN_2G48_DB(P_GAIN_2G48_DB),
        .INJ_RATIO(P_INJ_RATIO), .K_DET(P_K_DET), .V_ZERO(P_V_ZERO), .TAU_DET(P_TAU_DET),
        .TAU_ZERO(P_TAU_ZERO), .T_WAKE(P_T_WAKE),
        .VDET_MAX(P_VDET_MAX), .V_MARGIN(P_V_MARGIN), .HOLD_DROOP(P_HOLD_DROOP),
        .CMP_OFFSET(P_CMP_OFFSET), .CMP_NOISE(P_CMP_NOISE), .CMP_SEED(P_CMP_SEED),
        .I_RX(P_I_RX), .I_TEST(P_I_TEST), .I_OFF(P_I_OFF)
    ) dut (
        .ant(ant), .f_hz(f_hz), .vdd(vdd), .outp(outp), .outn(outn),
        .rx_en(rx_en), .clk(clk), .rst_n(rst_n), .start(start), .done(done), .pass(pass)
    );
`endif

    // 32 MHz clock
    initial clk = 1'b0;
    always #15.625 clk = ~clk;

    real t_start, t_done, v_zero, v_ref, v_inj, idd_rx, idd_test;
    integer votes, first_inj;

    initial begin
        ant = 0.0; f_hz = P_F_HZ; vdd = P_VDD;
        rx_en = P_RX_EN; rst_n = 1'b0; start = 1'b0;
        v_zero = -1.0; v_ref = -1.0; v_inj = -1.0; votes = 0; first_inj = 1;
        #40 rst_n = 1'b1;
        #60 ant = P_ANT_V;
        #100 idd_rx = dut.u_ana.idd;
        // start away from the clock's edges, as a tester's pin would
        #7.3 start = 1'b1; t_start = $realtime;
        #200 start = 1'b0;
        fork : wait_done
            begin @(posedge done); t_done = $realtime; disable wait_done; end
            begin #5000; $display("gaintest: done did not rise within 5 us"); $finish(1); end
        join
        #1;
        if (v_zero < 0.0 || v_ref < 0.0 || v_inj < 0.0) begin
            $display("gaintest: a reading was not taken (zero %f ref %f inj %f)", v_zero, v_ref, v_inj);
            $finish(1);
        end
        if (ant > 0.0 && outp - outn > 0.0)
            $display("gain_db = %.6f", 20.0 * $log10((outp - outn) / ant));
`ifdef BOTLA_DEFAULTS
        if (ant > 0.0 && outp_bare - outn_bare > 0.0)
            $display("bare_gain_db = %.6f", 20.0 * $log10((outp_bare - outn_bare) / ant));
`endif
        $display("pass_flag = %0d", pass);
        $display("flag_us = %.6f", (t_done - t_start) * 1e-3);
        $display("read_ref_mv = %.6f", 1e3 * (v_ref - v_zero));
        $display("read_inj_mv = %.6f", 1e3 * (v_inj - v_zero));
        if (v_ref > v_zero && v_inj > v_zero)
            $display("gain_inferred_db = %.6f", 20.0 * $log10(5.0 * $sqrt((v_inj - v_zero) / (v_ref - v_zero))));
        $display("present = %0d", dut.u_seq.present);
        $display("votes = %0d", votes);
        $display("idd_rx_ma = %.6f", 1e3 * idd_rx);
        $display("idd_test_ma = %.6f", 1e3 * idd_test);
        $finish;
    end

    // the readings, as the transistor bench takes them
    always @(negedge dut.zero) v_zero = dut.u_ana.vdet;
    always @(posedge dut.hold) if (dut.sel_ref === 1'b1 && dut.zero === 1'b0) begin
        v_ref = dut.u_ana.vhold;
        idd_test = dut.u_ana.idd;
    end
    always @(posedge dut.cmp_clk) if (dut.sel_inj === 1'b1 && first_inj) begin
        v_inj = dut.u_ana.vdet;
        first_inj = 0;
    end
    // count the decisions' ones as the sequencer reads them (rising clk after each evaluation)
    always @(posedge clk) if (dut.u_seq.state == 3'd5) votes = votes + (dut.cmp === 1'b1);

`ifdef BOTLA_FORCE_VOTES
    // exact vote counts: the first BOTLA_FORCE_VOTES decisions of the inject phase read 1, the rest 0
    integer forced = 0;
    always @(posedge dut.cmp_clk) if (dut.sel_inj === 1'b1) begin
        #1;
        force dut.u_ana.cmp = (forced < `BOTLA_FORCE_VOTES);
        forced = forced + 1;
    end
`endif
endmodule
