`timescale 1ns/1ps
// seq_tb: self-checking bench of the gain test's sequencer (rtl/botla_seq.sv) around the real-number
// model (model/botla.sv, botla_top = botla + botla_seq), in Icarus:
//   iverilog -g2012 rtl/botla_seq.sv model/botla.sv benches/seq_tb.sv; vvp
// (scripts/seq_tb.tcl runs it as the command bench seq_tb and reads its log).
//
// Two parts run the same stimulus side by side: u_hi with the model's gain set to GAIN_HI_DB = 16 dB
// and u_lo with GAIN_LO_DB = 12 dB, either side of the decision point 20 log10(5) = 13.98 dB.
// Every run is checked from the sequencer's outputs against the sequence defined in the header of
// rtl/botla_seq.sv (its numbers are copied below as the bench's own; the RTL's parameters are checked
// against them, so a changed default is a failure, not a new reference):
//   - the phases' order and length, one output vector a clock cycle (det_en zero sel_ref sel_inj hold
//     cmp_clk, read in the low half of the cycle, where cmp_clk = sample_en);
//   - done's rising edge on the (N_SYNC + 1 + 55)th clock edge after start, and the flag's time
//     against the 2 us row; cmp_clk's pulse count (4 + 16) and that it is high only while clk is low;
//   - done and pass held from the previous run until the new start is taken, then cleared, and
//     pass = (presence votes >= 3) & (decision votes >= 9), from the votes this bench reads itself
//     off cmp on the clock edges after each cmp_clk pulse;
//   - the case's own expected flag.
// The reset test counts outputs that are x or z after reset (figure unknown_outputs).
// Every check prints one line "seq_tb: ok CASE: WHAT" or "seq_tb: FAIL CASE: WHAT (...)"; every unknown
// output after reset also prints "seq_tb: UNKNOWN ...". The last line is
// "seq_tb: end, N checks, F failures, U unknown outputs". Waits are counted in clock cycles.

module seq_mon #(
    parameter int K_MAX = 128           // cycles recorded after a start
) (
    input logic clk,
    input logic det_en, zero, sel_ref, sel_inj, hold, cmp_clk, done, pass,
    input logic cmp
);
    // One vector a cycle: [7:2] = det_en zero sel_ref sel_inj hold cmp_clk, [1] done, [0] pass.
    logic [7:0] rec [0:K_MAX];
    int         cyc;                    // clock rising edges since the start rose
    bit         armed;
    int         done_edge, done_rises;
    int         pres_votes, samp_votes, pres_reads, samp_reads;
    int         n_cmpclk, n_cmpclk_high;
    realtime    t_start, t_done;
    logic       done_before, pass_before;

    task automatic arm();
        for (int k = 0; k <= K_MAX; k++) rec[k] = 8'hxx;
        cyc = 0;
        done_edge = -1;
        done_rises = 0;
        pres_votes = 0; samp_votes = 0; pres_reads = 0; samp_reads = 0;
        n_cmpclk = 0;
        n_cmpclk_high = 0;
        t_start = $realtime;
        t_done = -1.0;
        done_before = done;
        pass_before = pass;
        armed = 1;
    endtask

    // The vector of cycle k: after the k-th rising edge, read 2 ns into the low half.
    always @(negedge clk) begin
        #2;
        if (armed && cyc >= 1 && cyc <= K_MAX)
            rec[cyc] = {det_en, zero, sel_ref, sel_inj, hold, cmp_clk, done, pass};
    end

    // A comparator sample is read on the rising edge that ends a cycle with a cmp_clk pulse, as the
    // sequencer reads it: in a sel_ref cycle it is a presence vote, in a sel_inj cycle a decision vote.
    always @(posedge clk) if (armed) begin
        if (cyc >= 1 && cyc <= K_MAX && rec[cyc][2] === 1'b1) begin
            if (rec[cyc][5] === 1'b1) begin
                pres_reads++;
                if (cmp === 1'b1) pres_votes++;
            end else begin
                samp_reads++;
                if (cmp === 1'b1) samp_votes++;
            end
        end
        cyc++;
    end

    always @(posedge done) if (armed) begin
        done_rises++;
        if (done_edge < 0) begin
            done_edge = cyc;
            t_done = $realtime;
        end
    end

    always @(posedge cmp_clk) if (armed) begin
        n_cmpclk++;
        if (clk !== 1'b0) n_cmpclk_high++;
    end

    // The phase a vector shows. PREW and HOLD drive the same outputs (reference path, held): REF_HELD.
    function automatic string phase_of(input logic [7:2] v);
        if ((^v) === 1'bx) return "X";     // any bit x or z (Icarus 13's $isunknown misreads some operands)
        case (v)
            6'b000000: return "IDLE";
            6'b110000: return "ZERO";
            6'b110010: return "ZERO_HOLD";
            6'b101010: return "REF_HELD";
            6'b101011: return "PRES";
            6'b101000: return "REF";
            6'b100110: return "INJ";
            6'b100111: return "SAMP";
            default:   return $sformatf("BAD_%b", v);
        endcase
    endfunction

    // Run-length list "NAME:cycles ..." of cycles 1 .. k_end.
    function automatic string phases(input int k_end);
        string s = "", cur = "", p;
        int    n = 0;
        for (int k = 1; k <= k_end; k++) begin
            p = phase_of(rec[k][7:2]);
            if (p == cur) n++;
            else begin
                if (n > 0) s = {s, (s == "") ? "" : " ", $sformatf("%s:%0d", cur, n)};
                cur = p;
                n = 1;
            end
        end
        if (n > 0) s = {s, (s == "") ? "" : " ", $sformatf("%s:%0d", cur, n)};
        return s;
    endfunction
endmodule


module seq_tb;
    // ---- the sequence, as rtl/botla_seq.sv's header defines it
    localparam int N_SYNC = 2, N_ZERO = 12, N_ZHOLD = 1, N_PREW = 6, N_PRE = 4, N_PRE_PASS = 3;
    localparam int N_REF = 4, N_HOLD = 1, N_INJ = 12, N_SAMP = 16, N_PASS = 9;
    localparam int N_RUN = N_ZERO + N_PREW + N_PRE + N_REF + N_HOLD + N_INJ + N_SAMP;   // 55
    localparam int E_DONE = N_SYNC + 1 + N_RUN;     // done rises on this clock edge after start: 58
    localparam int TAIL = 8;                        // idle cycles checked after done
    localparam int K_END = E_DONE + TAIL;
    localparam real T_CLK = 31.25;                  // 32 MHz
    localparam real T_FLAG_MAX = 2000.0;            // row selftest_time: flag within 2 us of start

    // ---- the tone: -30 dBm available from 50 ohm is 20 mV EMF, 10 mV at a matched pin
    localparam real A_TONE = 0.010;                 // V peak at the antenna pin
    localparam real A_WEAK = A_TONE / 4.0;          // -42 dBm: reading K A^2 1/16 of the tone's,
                                                    // under the detector's presence margin
    localparam real F_TONE = 2.44e9;
    localparam real GAIN_HI_DB = 16.0;              // above the decision point, 13.98 dB
    localparam real GAIN_LO_DB = 12.0;              // below it

    real  ant = 0.0, f_hz = F_TONE, vdd = 1.2;
    real  outp_hi, outn_hi, outp_lo, outn_lo;
    logic clk = 1'b0, rst_n, start, rx_en;
    logic done_hi, pass_hi, done_lo, pass_lo;

    always #(T_CLK / 2.0) clk = ~clk;

    botla_top #(.GAIN_2G40_DB(GAIN_HI_DB), .GAIN_2G44_DB(GAIN_HI_DB), .GAIN_2G48_DB(GAIN_HI_DB)) u_hi (
        .ant(ant), .f_hz(f_hz), .vdd(vdd), .outp(outp_hi), .outn(outn_hi),
        .rx_en(rx_en), .clk(clk), .rst_n(rst_n), .start(start), .done(done_hi), .pass(pass_hi));
    botla_top #(.GAIN_2G40_DB(GAIN_LO_DB), .GAIN_2G44_DB(GAIN_LO_DB), .GAIN_2G48_DB(GAIN_LO_DB)) u_lo (
        .ant(ant), .f_hz(f_hz), .vdd(vdd), .outp(outp_lo), .outn(outn_lo),
        .rx_en(rx_en), .clk(clk), .rst_n(rst_n), .start(start), .done(done_lo), .pass(pass_lo));

    seq_mon #(.K_MAX(K_END + 4)) mon_hi (
        .clk(clk), .det_en(u_hi.u_seq.det_en), .zero(u_hi.u_seq.zero), .sel_ref(u_hi.u_seq.sel_ref),
        .sel_inj(u_hi.u_seq.sel_inj), .hold(u_hi.u_seq.hold), .cmp_clk(u_hi.u_seq.cmp_clk),
        .done(done_hi), .pass(pass_hi), .cmp(u_hi.u_seq.cmp));
    seq_mon #(.K_MAX(K_END + 4)) mon_lo (
        .clk(clk), .det_en(u_lo.u_seq.det_en), .zero(u_lo.u_seq.zero), .sel_ref(u_lo.u_seq.sel_ref),
        .sel_inj(u_lo.u_seq.sel_inj), .hold(u_lo.u_seq.hold), .cmp_clk(u_lo.u_seq.cmp_clk),
        .done(done_lo), .pass(pass_lo), .cmp(u_lo.u_seq.cmp));

    // ---- bookkeeping
    int n_checks = 0, n_failures = 0, n_unknown = 0;

    task automatic check(input string case_name, input string what, input bit ok, input string detail = "");
        n_checks++;
        if (ok) $display("seq_tb: ok %s: %s", case_name, what);
        else begin
            n_failures++;
            $display("seq_tb: FAIL %s: %s (%s)", case_name, what, detail);
        end
    endtask

    // The sequencer's eight outputs of one part: det_en zero sel_ref sel_inj hold cmp_clk done pass.
    function automatic logic [7:0] outs_hi();
        return {u_hi.u_seq.det_en, u_hi.u_seq.zero, u_hi.u_seq.sel_ref, u_hi.u_seq.sel_inj,
                u_hi.u_seq.hold, u_hi.u_seq.cmp_clk, done_hi, pass_hi};
    endfunction
    function automatic logic [7:0] outs_lo();
        return {u_lo.u_seq.det_en, u_lo.u_seq.zero, u_lo.u_seq.sel_ref, u_lo.u_seq.sel_inj,
                u_lo.u_seq.hold, u_lo.u_seq.cmp_clk, done_lo, pass_lo};
    endfunction

    function automatic int n_unknown_bits(input logic [7:0] v);
        int c = 0;
        for (int i = 0; i < 8; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) c++;
        return c;
    endfunction

    // After a reset: count unknown outputs of both parts (the figure), and check that they are idle.
    task automatic reset_sample(input string case_name, input string when);
        logic [7:0] v;
        string      name;
        for (int p = 0; p < 2; p++) begin
            v = p ? outs_lo() : outs_hi();
            for (int i = 7; i >= 0; i--)
                if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
                    n_unknown++;
                    case (i)
                        7: name = "det_en";
                        6: name = "zero";
                        5: name = "sel_ref";
                        4: name = "sel_inj";
                        3: name = "hold";
                        2: name = "cmp_clk";
                        1: name = "done";
                        default: name = "pass";
                    endcase
                    $display("seq_tb: UNKNOWN %s: %s, u_%s.%s is %b at %0.3f ns", case_name, when,
                             p ? "lo" : "hi", name, v[i], $realtime);
                end
            check(case_name, $sformatf("u_%s outputs idle (all 0) %s", p ? "lo" : "hi", when),
                  v === 8'b0, $sformatf("det_en zero sel_ref sel_inj hold cmp_clk done pass = %b", v));
        end
    endtask

    // ---- comparator votes forced through u_ana.cmp: bit i of a pattern is the i-th sample of its phase
    logic        cmp_pat = 1'b0;
    bit          forcing = 0;
    logic [3:0]  pres_pat;
    logic [15:0] samp_pat;
    int          pres_i, samp_i;

    always @(posedge u_hi.u_seq.cmp_clk) if (forcing) begin
        if (u_hi.u_seq.sel_ref === 1'b1) begin
            cmp_pat = (pres_i < N_PRE) ? pres_pat[pres_i] : 1'bx;
            pres_i++;
        end else begin
            cmp_pat = (samp_i < N_SAMP) ? samp_pat[samp_i] : 1'bx;
            samp_i++;
        end
    end

    task automatic force_votes(input logic [3:0] pres, input logic [15:0] samp);
        pres_pat = pres;
        samp_pat = samp;
        pres_i = 0;
        samp_i = 0;
        cmp_pat = 1'b0;
        forcing = 1;
        force u_hi.u_ana.cmp = cmp_pat;
        force u_lo.u_ana.cmp = cmp_pat;
    endtask

    task automatic release_votes();
        forcing = 0;
        release u_hi.u_ana.cmp;
        release u_lo.u_ana.cmp;
    endtask

    // ---- one run: start rises at_ns after a rising clock edge and stays high for 3 cycles; the
    // run is watched for K_END cycles, then checked on both parts.
    task automatic start_run(input real at_ns);
        @(posedge clk);
        #(at_ns);
        start = 1'b1;
        mon_hi.arm();
        mon_lo.arm();
    endtask

    task automatic wait_run();
        // start falls after 3 cycles; the run is watched to cycle K_END, read in its low half
        repeat (3) @(posedge clk);
        start = 1'b0;
        while (mon_hi.cyc < K_END) @(posedge clk);
        @(negedge clk);
        #3;
    endtask

    function automatic string expected_phases(input int tail);
        return $sformatf("IDLE:%0d ZERO:%0d ZERO_HOLD:%0d REF_HELD:%0d PRES:%0d REF:%0d REF_HELD:%0d INJ:%0d SAMP:%0d IDLE:%0d",
                         N_SYNC, N_ZERO - N_ZHOLD, N_ZHOLD, N_PREW, N_PRE, N_REF, N_HOLD, N_INJ, N_SAMP, tail);
    endfunction

    // The checks of one finished run on one part.
    task automatic check_part(input string case_name, input string side, input logic exp_pass);
        string   got, want;
        realtime t_flag;
        logic    ref_pass;
        bit      ok;
        int      k_bad;
        int      pres_votes, samp_votes, pres_reads, samp_reads, done_edge, done_rises, n_cmpclk, n_high;
        logic    done_before, pass_before, pass_end;
        string   c;
        logic [1:0] f, w;
        c = {case_name, " u_", side};
        if (side == "hi") begin
            got = mon_hi.phases(K_END);
            t_flag = mon_hi.t_done - mon_hi.t_start;
            {pres_votes, samp_votes, pres_reads, samp_reads} =
                {mon_hi.pres_votes, mon_hi.samp_votes, mon_hi.pres_reads, mon_hi.samp_reads};
            {done_edge, done_rises, n_cmpclk, n_high} =
                {mon_hi.done_edge, mon_hi.done_rises, mon_hi.n_cmpclk, mon_hi.n_cmpclk_high};
            {done_before, pass_before} = {mon_hi.done_before, mon_hi.pass_before};
        end else begin
            got = mon_lo.phases(K_END);
            t_flag = mon_lo.t_done - mon_lo.t_start;
            {pres_votes, samp_votes, pres_reads, samp_reads} =
                {mon_lo.pres_votes, mon_lo.samp_votes, mon_lo.pres_reads, mon_lo.samp_reads};
            {done_edge, done_rises, n_cmpclk, n_high} =
                {mon_lo.done_edge, mon_lo.done_rises, mon_lo.n_cmpclk, mon_lo.n_cmpclk_high};
            {done_before, pass_before} = {mon_lo.done_before, mon_lo.pass_before};
        end
        want = expected_phases(TAIL + 1);
        check(c, $sformatf("phases in order, cycles from start: %s", got), got == want,
              $sformatf("expected %s", want));
        check(c, $sformatf("done rises once, on clock edge %0d after start", E_DONE),
              done_rises == 1 && done_edge == E_DONE,
              $sformatf("%0d rises, the first on edge %0d", done_rises, done_edge));
        check(c, $sformatf("flag %0.2f ns after start, within %0.0f ns", t_flag, T_FLAG_MAX),
              done_edge > 0 && t_flag > 0.0 && t_flag <= T_FLAG_MAX, "");
        check(c, $sformatf("cmp_clk pulses %0d + %0d, only while clk is low", N_PRE, N_SAMP),
              n_cmpclk == N_PRE + N_SAMP && n_high == 0 && pres_reads == N_PRE && samp_reads == N_SAMP,
              $sformatf("%0d pulses, %0d while clk high, %0d presence and %0d decision reads",
                        n_cmpclk, n_high, pres_reads, samp_reads));
        // done and pass: the previous run's flags through the synchroniser's cycles, cleared from the
        // cycle the start is taken, then done = 1 and pass steady to the end of the watch.
        ok = 1;
        k_bad = 0;
        for (int k = 1; k <= K_END; k++) begin
            f = (side == "hi") ? mon_hi.rec[k][1:0] : mon_lo.rec[k][1:0];
            if (k <= N_SYNC) w = {done_before, pass_before};
            else if (k < E_DONE) w = 2'b00;
            else w = {1'b1, (side == "hi") ? mon_hi.rec[E_DONE][0] : mon_lo.rec[E_DONE][0]};
            if (f !== w && ok) begin
                ok = 0;
                k_bad = k;
            end
        end
        check(c, "done and pass held until the start is taken, cleared while running, steady after done",
              ok && (done_before === 1'b0 || done_before === 1'b1) && (pass_before === 1'b0 || pass_before === 1'b1),
              $sformatf("first wrong in cycle %0d; before the start done %b pass %b", k_bad,
                        done_before, pass_before));
        pass_end = (side == "hi") ? mon_hi.rec[K_END][0] : mon_lo.rec[K_END][0];
        ref_pass = (pres_votes >= N_PRE_PASS) && (samp_votes >= N_PASS);
        check(c, $sformatf("pass %b = presence votes %0d >= %0d and decision votes %0d >= %0d", pass_end,
                           pres_votes, N_PRE_PASS, samp_votes, N_PASS),
              pass_end === ref_pass, $sformatf("expected %b", ref_pass));
        check(c, $sformatf("pass is %b", exp_pass), pass_end === exp_pass, $sformatf("pass %b", pass_end));
    endtask

    task automatic run_case(input string case_name, input real at_ns, input logic exp_hi, input logic exp_lo);
        start_run(at_ns);
        wait_run();
        check_part(case_name, "hi", exp_hi);
        check_part(case_name, "lo", exp_lo);
    endtask

    // ---- the cases
    int unsigned seed = 32'd20261222;
    initial begin
        // reset test, part 1: reset asserted at time 0 with every input driven
        rst_n = 1'b0;
        start = 1'b0;
        rx_en = 1'b1;
        ant = A_TONE;

        // the bench's own x counter on known vectors
        check("x counter", "counts 2 unknown bits in 1x0z0000 and none in 10100101",
              n_unknown_bits(8'b1x0z_0000) == 2 && n_unknown_bits(8'b1010_0101) == 0,
              $sformatf("%0d and %0d", n_unknown_bits(8'b1x0z_0000), n_unknown_bits(8'b1010_0101)));

        #1;
        reset_sample("reset at time 0", "1 ns after rst_n fell, before the first clock edge");
        repeat (3) @(posedge clk);
        #1;
        reset_sample("reset at time 0", "3 clock edges into the reset");
        // part 2: start and cmp unknown, then floating, while reset is held
        start = 1'bx;
        force u_hi.u_ana.cmp = 1'bx;
        force u_lo.u_ana.cmp = 1'bx;
        repeat (3) @(posedge clk);
        #1;
        reset_sample("reset with start and cmp x", "3 clock edges into the reset");
        start = 1'bz;
        force u_hi.u_ana.cmp = 1'bz;
        force u_lo.u_ana.cmp = 1'bz;
        repeat (3) @(posedge clk);
        #1;
        reset_sample("reset with start and cmp z", "3 clock edges into the reset");
        // released with start low and cmp still floating: idle, nothing unknown
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        reset_sample("reset released, cmp z", "4 clock edges after rst_n rose");
        release u_hi.u_ana.cmp;
        release u_lo.u_ana.cmp;
        repeat (2) @(posedge clk);

        // the RTL's parameters are the sequence's
        check("parameters", "rtl/botla_seq.sv's parameters are the sequence's (12 1 6 4 3 4 1 12 16 9)",
              u_hi.u_seq.N_ZERO == N_ZERO && u_hi.u_seq.N_ZHOLD == N_ZHOLD && u_hi.u_seq.N_PREW == N_PREW &&
              u_hi.u_seq.N_PRE == N_PRE && u_hi.u_seq.N_PRE_PASS == N_PRE_PASS && u_hi.u_seq.N_REF == N_REF &&
              u_hi.u_seq.N_HOLD == N_HOLD && u_hi.u_seq.N_INJ == N_INJ && u_hi.u_seq.N_SAMP == N_SAMP &&
              u_hi.u_seq.N_PASS == N_PASS,
              $sformatf("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", u_hi.u_seq.N_ZERO, u_hi.u_seq.N_ZHOLD,
                        u_hi.u_seq.N_PREW, u_hi.u_seq.N_PRE, u_hi.u_seq.N_PRE_PASS, u_hi.u_seq.N_REF,
                        u_hi.u_seq.N_HOLD, u_hi.u_seq.N_INJ, u_hi.u_seq.N_SAMP, u_hi.u_seq.N_PASS));

        // the cases' premises, read off the model: the parts' gains at the tone, and the weak tone's
        // reading K A^2 under the no-tone margin while the tone's clears it
        ant = A_TONE;
        #1;
        check("premises", $sformatf("model gain at 2.44 GHz %0.3f dB (u_hi) and %0.3f dB (u_lo)",
                                    20.0 * $log10((outp_hi - outn_hi) / ant), 20.0 * $log10((outp_lo - outn_lo) / ant)),
              $abs(20.0 * $log10((outp_hi - outn_hi) / ant) - GAIN_HI_DB) < 0.01 &&
              $abs(20.0 * $log10((outp_lo - outn_lo) / ant) - GAIN_LO_DB) < 0.01, "");
        check("premises", $sformatf("reference reading %0.2f mV (tone) and %0.2f mV (weak tone) about the margin %0.2f mV",
                                    1e3 * u_hi.u_ana.K_DET * A_TONE * A_TONE, 1e3 * u_hi.u_ana.K_DET * A_WEAK * A_WEAK,
                                    1e3 * u_hi.u_ana.V_MARGIN),
              u_hi.u_ana.K_DET * A_WEAK * A_WEAK < u_hi.u_ana.V_MARGIN &&
              u_hi.u_ana.K_DET * A_TONE * A_TONE > u_hi.u_ana.V_MARGIN, "");

        // the tone at -30 dBm: 16 dB passes, 12 dB fails; start late and early in the clock cycle
        // (the latest start gives the longest flag time)
        run_case("tone, start 0.5 ns after an edge", 0.5, 1'b1, 1'b0);
        run_case("tone, start 30 ns after an edge", 30.0, 1'b1, 1'b0);
        run_case("tone, start 11 ns after an edge", 11.0, 1'b1, 1'b0);

        // restart after done: the 16 dB part's done and pass hold for 20 cycles, then a start with
        // every decision vote forced to 0 clears both, and the run ends with pass 0
        repeat (20) @(posedge clk);
        #1;
        check("restart after done", "u_hi done and pass still 1, 20 cycles after the run",
              done_hi === 1'b1 && pass_hi === 1'b1, $sformatf("done %b pass %b", done_hi, pass_hi));
        force_votes(4'b1111, 16'h0000);
        run_case("restart after done, decision votes 0", 7.0, 1'b0, 1'b0);
        release_votes();
        run_case("restart after a fail", 7.0, 1'b1, 1'b0);

        // no tone; a weak tone under the presence margin; the receiver off
        ant = 0.0;
        run_case("no tone", 5.0, 1'b0, 1'b0);
        ant = A_WEAK;
        run_case("weak tone, -42 dBm", 5.0, 1'b0, 1'b0);
        check("weak tone, -42 dBm", $sformatf("u_hi fails on presence: %0d of %0d presence votes",
                                               mon_hi.pres_votes, N_PRE),
              mon_hi.pres_votes < N_PRE_PASS, "");
        ant = A_TONE;
        rx_en = 1'b0;
        run_case("receiver off", 5.0, 1'b0, 1'b0);
        rx_en = 1'b1;

        // decision votes exactly 8 and 9, the last sample a one and a zero (presence votes all 1)
        force_votes(4'b1111, 16'b1000_0000_0111_1111);
        run_case("decision votes 8, last sample 1", 5.0, 1'b0, 1'b0);
        force_votes(4'b1111, 16'b0000_0000_1111_1111);
        run_case("decision votes 8, last sample 0", 5.0, 1'b0, 1'b0);
        force_votes(4'b1111, 16'b1000_0000_1111_1111);
        run_case("decision votes 9, last sample 1", 5.0, 1'b1, 1'b1);
        force_votes(4'b1111, 16'b0000_0001_1111_1111);
        run_case("decision votes 9, last sample 0", 5.0, 1'b1, 1'b1);
        force_votes(4'b1111, 16'b0101_1010_0110_1001);
        run_case("decision votes 8, spread", 5.0, 1'b0, 1'b0);
        // presence votes 2 and 3 of 4 (decision votes all 1)
        force_votes(4'b1001, 16'hffff);
        run_case("presence votes 2, last sample 1", 5.0, 1'b0, 1'b0);
        force_votes(4'b0011, 16'hffff);
        run_case("presence votes 2, last sample 0", 5.0, 1'b0, 1'b0);
        force_votes(4'b1101, 16'hffff);
        run_case("presence votes 3, last sample 1", 5.0, 1'b1, 1'b1);
        force_votes(4'b0111, 16'hffff);
        run_case("presence votes 3, last sample 0", 5.0, 1'b1, 1'b1);
        release_votes();

        // a start while running is ignored: start falls after 3 cycles (wait_run), rises again in
        // the inject phase and stays high past done; the run is unchanged and no second run follows
        fork
            run_case("start while running", 5.0, 1'b1, 1'b0);
            begin
                wait (mon_hi.cyc == 30);
                #7 start = 1'b1;
                wait (mon_hi.cyc == 40);
                #7 start = 1'b0;
                wait (mon_hi.cyc == 48);
                #7 start = 1'b1;
            end
        join
        start = 1'b0;

        // reset in mid-test: rst_n falls in the decision phase while cmp_clk is high (clock low),
        // every output goes idle at once; after release nothing resumes; then a run passes as before
        start_run(5.0);
        repeat (3) @(posedge clk);
        start = 1'b0;
        while (mon_hi.cyc < E_DONE - 8) @(posedge clk);
        @(negedge clk);
        #4;
        check("reset in mid-test", "the parts are sampling (cmp_clk 1) when rst_n falls",
              u_hi.u_seq.cmp_clk === 1'b1 && u_lo.u_seq.cmp_clk === 1'b1, "");
        rst_n = 1'b0;
        #0.5;
        reset_sample("reset in mid-test", "0.5 ns after rst_n fell, clock low");
        repeat (2) @(posedge clk);
        #1;
        reset_sample("reset in mid-test", "2 clock edges into the reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (E_DONE + 4) @(posedge clk);
        #1;
        reset_sample("reset in mid-test", $sformatf("%0d clock edges after rst_n rose (nothing resumed)", E_DONE + 4));
        run_case("run after a mid-test reset", 5.0, 1'b1, 1'b0);

        // reset with the flags set: done and pass of the 16 dB part go to 0
        check("reset after done", "u_hi done and pass 1 before the reset", done_hi === 1'b1 && pass_hi === 1'b1,
              $sformatf("done %b pass %b", done_hi, pass_hi));
        #3 rst_n = 1'b0;
        #0.5;
        reset_sample("reset after done", "0.5 ns after rst_n fell");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        $display("seq_tb: end, %0d checks, %0d failures, %0d unknown outputs", n_checks, n_failures, n_unknown);
        $finish;
    end

    // A run that never ends: the whole bench is about 50 runs' worth of clock cycles at most.
    initial begin
        repeat (50 * K_END) @(posedge clk);
        n_checks++;
        n_failures++;
        $display("seq_tb: FAIL watchdog: the bench did not finish within %0d clock cycles", 50 * K_END);
        $display("seq_tb: end, %0d checks, %0d failures, %0d unknown outputs", n_checks, n_failures, n_unknown);
        $finish;
    end
endmodule
