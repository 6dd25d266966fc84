`timescale 1ns/1ps
// botla_seq: test sequencer of the BOTLA built-in gain test (32 MHz clock).
//
// One start runs, in clock cycles (each a parameter):
//   start synchronised       2 (two flops; the FSM leaves IDLE on the synchronised rising edge)
//   ZERO  det_en, zero       N_ZERO  = 12  both paths open, detector pre-charged, zero level stored;
//                                          hold rises for the last N_ZHOLD = 1 of them, so vhold
//                                          keeps the zero level; when zero falls the detector
//                                          kicks vhold up by its deliberate margin (about 5 mV)
//   PREW  det_en, sel_ref,   N_PREW  = 6   reference path, vhold held at zero level + margin,
//         hold                             the reference reading rises on vdet
//   PRES  det_en, sel_ref,   N_PRE   = 4   presence check: one comparator sample a cycle; the
//         hold, sample_en                  tone is present when at least N_PRE_PASS = 3 samples
//                                          say vdet > vhold, i.e. the reference reading clears
//                                          the zero level by more than the margin
//   REF   det_en, sel_ref    N_REF   = 4   hold = 0: vhold tracks the reference reading
//   HOLD  det_en, sel_ref,   N_HOLD  = 1   hold switch opens, sel_ref still 1
//         hold
//   INJ   det_en, sel_inj,   N_INJ   = 12  inject path, vhold held
//         hold
//   SAMP  det_en, sel_inj,   N_SAMP  = 16  one comparator sample a cycle: cmp_clk = sample_en & ~clk,
//         hold, sample_en                  so the StrongARM evaluates in the second half of the cycle
//                                          and cmp is read on the next rising edge
//   done  done = 1, pass = present & (votes >= N_PASS)   1 cycle to the flag, then idle:
//         12 + 6 + 4 + 4 + 1 + 12 + 16 = 55 cycles after the synchroniser, 1.79 us from start
//         (the zero phase is 12 cycles: at ss_cold the detector's output takes about 250 ns to
//         come up from its off-state clamp on the chip's own bias)
// Receive mode (idle): det_en = zero = sel_ref = sel_inj = hold = cmp_clk = 0.
// done and pass hold until the next start; a new start clears both. A start while running is ignored.
// Every output is a flop (cmp_clk is the AND of a flop and ~clk), so none glitches on a state change.
module botla_seq #(
    parameter int N_ZERO     = 12,
    parameter int N_ZHOLD    = 1,
    parameter int N_PREW     = 6,
    parameter int N_PRE      = 4,
    parameter int N_PRE_PASS = 3,
    parameter int N_REF      = 4,
    parameter int N_HOLD     = 1,
    parameter int N_INJ      = 12,
    parameter int N_SAMP     = 16,
    parameter int N_PASS     = 9
) (
    input  logic clk,
    input  logic rst_n,     // active-low, asynchronous
    input  logic start,     // asynchronous, rising edge starts a test
    input  logic cmp,       // comparator output, 1 = vdet > vhold at the last evaluation
    output logic det_en,
    output logic zero,
    output logic sel_ref,
    output logic sel_inj,
    output logic hold,
    output logic cmp_clk,
    output logic done,
    output logic pass
);

    typedef enum logic [2:0] {
        S_IDLE = 3'd0,
        S_ZERO = 3'd1,
        S_REF  = 3'd2,
        S_HOLD = 3'd3,
        S_INJ  = 3'd4,
        S_SAMP = 3'd5,
        S_PREW = 3'd6,
        S_PRES = 3'd7
    } state_t;

    // 6-bit phase counter: every N_* above must be 1 to 64 (N_ZHOLD under N_ZERO)
    localparam logic [5:0] C_ZERO  = 6'(N_ZERO - 1);
    localparam logic [5:0] C_ZHOLD = 6'(N_ZHOLD - 1);
    localparam logic [5:0] C_PREW  = 6'(N_PREW - 1);
    localparam logic [5:0] C_PRE   = 6'(N_PRE - 1);
    localparam logic [5:0] C_REF   = 6'(N_REF - 1);
    localparam logic [5:0] C_HOLD = 6'(N_HOLD - 1);
    localparam logic [5:0] C_INJ  = 6'(N_INJ - 1);
    localparam logic [5:0] C_SAMP = 6'(N_SAMP - 1);

    state_t     state;
    logic [5:0] cnt;        // cycles left in the phase, less one
    logic [6:0] votes;      // comparator ones counted so far in PRES, then in SAMP
    logic       present;    // the presence check passed: the reference reading clears the margin
    logic [2:0] start_s;    // [0], [1]: synchroniser; [2]: previous synchronised value
    logic       sample_en;

    // the vote including this edge's sample (used on the last SAMP edge)
    logic [6:0] votes_next;
    assign votes_next = votes + {6'd0, cmp};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_s   <= 3'b000;
            state     <= S_IDLE;
            cnt       <= 6'd0;
            votes     <= 7'd0;
            present   <= 1'b0;
            det_en    <= 1'b0;
            zero      <= 1'b0;
            sel_ref   <= 1'b0;
            sel_inj   <= 1'b0;
            hold      <= 1'b0;
            sample_en <= 1'b0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else begin
            start_s <= {start_s[1:0], start};
            case (state)
                S_IDLE: begin
                    if (start_s[1] && !start_s[2]) begin
                        state  <= S_ZERO;
                        cnt    <= C_ZERO;
                        votes   <= 7'd0;
                        present <= 1'b0;
                        done    <= 1'b0;
                        pass   <= 1'b0;
                        det_en <= 1'b1;
                        zero   <= 1'b1;
                    end
                end
                S_ZERO: begin
                    if (cnt == 6'd0) begin
                        state   <= S_PREW;
                        cnt     <= C_PREW;
                        zero    <= 1'b0;
                        sel_ref <= 1'b1;
                    end else begin
                        // hold the zero level for the last N_ZHOLD cycles of the zero phase
                        if (cnt == C_ZHOLD + 6'd1) hold <= 1'b1;
                        cnt <= cnt - 6'd1;
                    end
                end
                S_PREW: begin
                    if (cnt == 6'd0) begin
                        state     <= S_PRES;
                        cnt       <= C_PRE;
                        sample_en <= 1'b1;
                    end else begin
                        cnt <= cnt - 6'd1;
                    end
                end
                S_PRES: begin
                    // cmp holds the evaluation made in the second half of the cycle now ending
                    if (cnt == 6'd0) begin
                        state     <= S_REF;
                        cnt       <= C_REF;
                        sample_en <= 1'b0;
                        hold      <= 1'b0;
                        present   <= (votes_next >= 7'(N_PRE_PASS));
                        votes     <= 7'd0;
                    end else begin
                        votes <= votes_next;
                        cnt   <= cnt - 6'd1;
                    end
                end
                S_REF: begin
                    if (cnt == 6'd0) begin
                        state <= S_HOLD;
                        cnt   <= C_HOLD;
                        hold  <= 1'b1;
                    end else begin
                        cnt <= cnt - 6'd1;
                    end
                end
                S_HOLD: begin
                    if (cnt == 6'd0) begin
                        state   <= S_INJ;
                        cnt     <= C_INJ;
                        sel_ref <= 1'b0;
                        sel_inj <= 1'b1;
                    end else begin
                        cnt <= cnt - 6'd1;
                    end
                end
                S_INJ: begin
                    if (cnt == 6'd0) begin
                        state     <= S_SAMP;
                        cnt       <= C_SAMP;
                        sample_en <= 1'b1;
                    end else begin
                        cnt <= cnt - 6'd1;
                    end
                end
                S_SAMP: begin
                    // cmp holds the evaluation made in the second half of the cycle now ending
                    votes <= votes_next;
                    if (cnt == 6'd0) begin
                        state     <= S_IDLE;
                        sample_en <= 1'b0;
                        det_en    <= 1'b0;
                        sel_inj   <= 1'b0;
                        hold      <= 1'b0;
                        done      <= 1'b1;
                        pass      <= present && (votes_next >= 7'(N_PASS));
                    end else begin
                        cnt <= cnt - 6'd1;
                    end
                end
                default: begin
                    state     <= S_IDLE;
                    present   <= 1'b0;
                    det_en    <= 1'b0;
                    zero      <= 1'b0;
                    sel_ref   <= 1'b0;
                    sel_inj   <= 1'b0;
                    hold      <= 1'b0;
                    sample_en <= 1'b0;
                end
            endcase
        end
    end

    // The enable changes just after a rising edge, while clk is high, so the AND cannot glitch.
    assign cmp_clk = sample_en & ~clk;

endmodule
